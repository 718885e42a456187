* fbbias -- va (replica of V(in)) and vg (I2' sink through fbcore.M2') for digqpre
* Release 0.2 cut (issue 6: the review of release 0.1, RV2, RV3). Figures: schematic, channel
* runs of this cut (signoff sim and op scratch decks of the same cells), listed
* tt / ss_cold / ss_hot / ff_cold / ff_hot.
* va: a replica of the preamp's input branch: one contract finger of M1 (2u x 0.4u) at the
*     preamp's current per finger, its drain at the preamp's fold level (same branch-C law),
*     fed like the preamp (plain-diode mirror Mb, degenerated M4 slice, PMOS cascode from a
*     replica vcp, degenerated NMOS sink), in unity feedback (pre' = va).
*     va - in = -0.5 / +0.9 / -0.3 / -0.5 / -1.7 mV; at tt -0.42 / -0.45 / -0.47 mV at vdd
*     1.08 / 1.2 / 1.32 V (pulse bench, DR3). Loop (loop_replica): 38.2..43.2 dB, phase margin
*     90.2..90.8 deg (1 pF MIM at va is the dominant pole).
* vg: I2' = 0.255 / 0.233 / 0.259 / 0.251 / 0.276 uA (one unit mirrored from a 19-unit diode
*     at 5 uA, same L) sunk at vg, fed by fbcore's M2' diodes from va:
*     vg = va - V_SG(M2') = 0.138 / 0.122 / 0.180 / 0.106 / 0.162 V (>= 0.10 V),
*     V_SD(M2') = 9.3 / 17.3 / 7.4 / 12.6 / 4.28 UT (>= 4 UT; margins bench, m2p_vsd_ut).
* Ports: va (out, replica of in), vg (I2' sink node), ib (the bias block sinks 10 uA out of it,
*        node 0.724 / 0.526 / 0.585 / 0.867 / 0.931 V), vdd, vss.
* Supply current 45 uA at tt (ib 10, M4r 15.9, B1 5, B2 5, C 5 + 3.7 in Ry; budget 50 uA).
* Levels (margins bench): every device >= 20 mV except the I2' sink XMsk1, whose V_DS is vg:
*   16 / 23 / 37 / 9 / 18 mV (still saturated everywhere). Its reference diode XMr must stay
*   saturated at ff_hot (its V_GS is 0.164 V there, 20 mV over V_DSsat), which forbids a unit
*   deep enough in weak inversion to give the sink 20 mV at ff_cold and tt; see the report of
*   issue 6 (the window is set by the contract's V_GS(M1) and M2's threshold tempco).
.subckt fbbias va vg vd ib vdd vss
* --- input branch: as preamp's (Rb, Mb) ---
XRb   vdd sb vss rppd w=1u l=15.98u              ; 4.2 kohm, 42 mV, as preamp Rb
XMb   ib ib sb vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; plain diode, as preamp's Mb (2 x 8u fingers at 5 uA)
* --- replica of M1's branch ---
* M4r: 3 of M4's fingers; its resistor trimmed (2.28 kohm, not 42 mV/15 uA) so that
* M4r = M1's 10.6 uA per finger + the 5.1 uA sink + I2' drawn from va: 15.90 uA at tt
XR4r  vdd s4r vss rppd w=1u l=15.98u m=18
XM4r  foldr ib s4r vdd sg13_lv_pmos w=288u l=0.5u ng=36 ; V_SD 0.217 / 0.201 / 0.208 / 0.225 / 0.231 V, as M4
XM1r  foldr va vss vss sg13_lv_nmos w=32u l=0.4u ng=16 ; one contract finger: 10.54 / 10.57 / 10.58 / 10.48 / 10.53 uA, drain at the fold level
XMccr va vcp foldr vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; Mcr's density: foldr = fold within 2.3 mV at every corner; closes the unity-feedback loop into va
* replica sink: one unit of the preamp's sink (Mnd-like, 22 kohm) from the degenerated
* reference nb; a weak-inversion mirror from nr gave +15..27 % (DIBL at V_DS = va against the
* diode's V_GS) and va 5 mV under in
XMnsr va nb sr vss sg13_lv_nmos w=10u l=2u ng=2  ; 5.1 uA, V_DS = va: 36 mV margin at ff_hot, as the preamp's Mns
XRsr  sr vss vss rppd w=1u l=84.9u               ; 22 kohm
XCva  va vss cap_cmim w=52u l=52u                ; 4 pF: dominant pole of the replica loop
* --- branch B1: 5 uA -> the I2' reference diode nr ---
XRb1  vdd sb1 vss rppd w=1u l=32.24u             ; 2 x Rb: 42 mV at 5 uA
XMb1  nr ib sb1 vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; one finger of Mb: 5 uA
* 19 units of the sink's unit (2u x 4.2u, the same L as the sink: the release 0.1 sink
* 1u x 2u mirrored a 1 um-long diode, I2' 0.221..0.295 uA; now 0.233..0.276 uA). L 4.2u keeps
* this diode saturated at ff_hot (V_GS 0.164 V, V_DSsat 0.143 V, 20 mV); 4u gave 19 mV, 5u
* took the sink's margin down 2..3 mV at every corner
XMr   nr ng vss vss sg13_lv_nmos w=152u l=4.2u ng=76
XR1   nr ng vss rppd w=0.5u l=673u               ; 350 kohm
XR2   ng vss vss rppd w=0.5u l=962u              ; 500 kohm
XC1   nr ng cap_cmim w=36.5u l=36.5u             ; 2 pF
* --- branch B2: 5 uA -> degenerated NMOS reference nb (as the preamp's Mnd) ---
XRb2  vdd sb2 vss rppd w=1u l=32.24u
XMb2  nb ib sb2 vdd sg13_lv_pmos w=8u l=0.5u ng=1
XMnd  nb nb snd vss sg13_lv_nmos w=10u l=2u ng=2 ; 5 uA reference of Mnsr and Mnx
XRnd  snd vss vss rppd w=1u l=84.9u              ; 22 kohm: 0.11 V
* --- branch C: 5 uA: vcp = vdd - drop - V_SG(Mcr), the preamp's law (fold = vdd - 0.25 V) ---
XRx   vdd sx vss rppd w=1u l=110.3u              ; 28.6 kohm, as preamp
XRy   sx vss vss rppd w=0.5u l=505.5u            ; 260 kohm, as preamp
XMcr  vcp vcp sx vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; as preamp's Mcr
XMnx  vcp nb snx vss sg13_lv_nmos w=10u l=2u ng=2 ; 5 uA sink, as preamp's Mnx
XRnx  snx vss vss rppd w=1u l=84.9u
* --- I2' sink at vd, and the vg loop ---
XMsk1 vd ng vss vss sg13_lv_nmos w=8u l=4.2u ng=4
* vg loop: a PMOS pair, Mpa (gate va) 24 times Mpb (gate vd), balances at va - vd ~ n UT ln 24
XRt   vdd st vss rppd w=1u l=15.98u              ; 4.2 kohm, as Rb
XMt   t ib st vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; tail 10 uA, a copy of Mb
XMpa  vg va t t sg13_lv_pmos w=272u l=0.5u ng=34
XMpb  vss vd t t sg13_lv_pmos w=32u l=0.5u ng=4
XRg   vg vss vss rppd w=0.5u l=127.5u            ; 65 kohm
XCvg  vg vss cap_cmim w=60u l=60u                ; 5.4 pF
XRzd  vd zd vss rppd w=0.5u l=155u               ; 80 kohm
XCvd  zd vss cap_cmim w=57.7u l=57.7u            ; 5 pF
.ends fbbias
