* fbbias -- replica of in (va), the I2' sink at M2''s drains (vd) and the loop that sets vg, for digqpre
.subckt fbbias va vg vd ib pbf nbf vcp vdd vss
* ports: va (replica of in, source and well of fbcore.M2'), vg (the fbcore gates), vd (M2''s
* drains, where I2' is sunk), ib (the bias block sinks 10 uA out of it), pbf, nbf, vcp (the
* preamp's filtered gates of M4, Mns and Mc: the replica shares the preamp's mirror chain, so
* only its own devices mismatch M1's branch), vdd, vss
* --- input branch: as the preamp's (Rb, Mb) ---
XRb   vdd sb vss rppd w=1u l=15.98u              ; 4.2 kohm, 42 mV, as preamp Rb
XMb   ib ib sb vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; plain diode, as preamp's Mb (2 x 8u fingers at 5 uA)
* --- replica of M1's branch in unity feedback (pre' = va) ---
* 16 of M1's fingers at its current per finger, drain at the fold level; M4r = 36 of M4's
* fingers with M4's degeneration per finger carries 16 x 10.6 uA + the replica sink + I2'
XR4r  vdd s4r vss rppd w=1u l=15.98u m=18        ; 233 ohm, M4's 8.4 kohm per finger
XM4r  foldr pbf s4r vdd sg13_lv_pmos w=288u l=0.5u ng=36 ; 36 of M4's fingers
XM1r  foldr va vss vss sg13_lv_nmos w=32u l=0.4u ng=16 ; 16 contract fingers: the replica's threshold mismatch against M1 sets va - in
XMccr va vcp foldr vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; Mcr's density: foldr at the fold's level; closes the loop into va
* replica sink: one unit of the preamp's sink on the preamp's sink gate
XMnsr va nbf sr vss sg13_lv_nmos w=10u l=2u ng=2  ; 5 uA, as a unit of the preamp's Mns
XRsr  sr vss vss rppd w=1u l=69.4u               ; 18 kohm, as Rsn per unit
XCva  va vss cap_cmim w=52u l=52u                ; 4 pF: dominant pole of the replica loop
* --- branch B1: 5 uA -> the I2' reference Mr ---
XRb1  vdd sb1 vss rppd w=1u l=32.24u             ; 2 x Rb: 42 mV at 5 uA
XMb1  nr ib sb1 vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; one finger of Mb: 5 uA
* Mr: 76 units of the sink's 2u x 4.2u finger at the sink's density, deep in weak inversion
* (the sink's V_DSsat near its floor of ~4.3 UT); its gate V_GS is then under its own V_DSsat
* when hot, so the divider R1/R2 holds its drain at 1.7 x V_GS, near vd (the mirror's DIBL
* is ~0.7 % per 10 mV of drain difference); C1 makes it a plain diode at high frequency
XMr   nr ng vss vss sg13_lv_nmos w=152u l=4.2u ng=76
XR1   nr ng vss rppd w=0.5u l=673u               ; 350 kohm: with R2, V_DS(Mr) = 1.7 V_GS(Mr)
XR2   ng vss vss rppd w=0.5u l=962u              ; 500 kohm: 0.2..0.5 uA of Mb1's 5 uA
XC1   nr ng cap_cmim w=36.5u l=36.5u             ; 2 pF across R1
* --- I2' sink at vd and the loop that sets vg ---
* I2' = 4/76 of Mr's current, sunk at M2''s drains: the sink sits at vd, not at vg
XMsk1 vd ng vss vss sg13_lv_nmos w=8u l=4.2u ng=4 ; 4 units: mismatch of I2' halved, V_DSsat ~4.3 UT
* vg loop: the pair compares va with vd; Mpa, 8 times Mpb, must pass the fixed 2.5 uA of
* My at y, a quarter of the tail, so the pair rests at va - vd = n UT ln(8 x 3) whatever vg
* and Rg are: V_SD(M2') >= 4 UT and vd room for the sink's V_DSsat when hot. vd up -> Mpa's
* share up -> y and vg up -> M2' less current -> vd down. Dominant pole at y (Cy); vd's
* capacitor through Rzd gives the zero
XRt   vdd st vss rppd w=1u l=15.98u              ; 4.2 kohm, as Rb
XMt   t ib st vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; tail 10 uA, a copy of Mb
XMpa  y va t t sg13_lv_pmos w=256u l=0.5u ng=32  ; weak inversion, well at the common source
XMpb  vss vd t t sg13_lv_pmos w=32u l=0.5u ng=4  ; drain to vss: only Mpa's share reaches y
XMy   y ng vss vss sg13_lv_nmos w=76u l=4.2u ng=38 ; 38 units of Mr: 2.5 uA, half of Mb1's 5 uA
XCy   y vss cap_cmim w=81.6u l=81.6u             ; 10 pF: the loop's dominant pole
XMf   vdd y vg vss sg13_lv_nmos w=80u l=1u ng=8  ; follower: vg = y - V_GS, no MOS sinks at vg
XRg   vg vss vss rppd w=0.5u l=38.7u             ; 20 kohm: the follower's 5..9 uA
XCvg  vg vss cap_cmim w=60u l=60u                ; 5.4 pF: holds vg against M2/M3's gate charge in a pulse
XRzd  vd zd vss rppd w=0.5u l=155u               ; 80 kohm: the loop's zero
XCvd  zd vss cap_cmim w=115.5u l=115.5u          ; 20 pF: puts the zero well under the crossover
.ends fbbias
