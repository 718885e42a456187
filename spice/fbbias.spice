* fbbias -- va (replica of V(in)) and vg (I2' sink through fbcore.M2') for digqpre
* va: a 1/80 replica of the preamp's input branch: one 5u x 0.3u M1 finger at 10.6 uA with its
*     drain at the fold level vdd - 0.20 V, fed like the preamp (degenerated PMOS M4', PMOS
*     cascode Mc' from a replica vcp, NMOS cascoded sink), in unity feedback (pre' = va), so
*     that va = V_GS(M1) at M1's current density and V_DS. |va - in| < 0.1 mV at tt, 1.08..1.32 V.
*     Loop: 54 dB, PM 88 deg tt (1 pF MIM at va is the dominant pole).
* vg: I2' = 0.26 uA (1u x 2u NMOS mirrored from the 10 uA diode) sunk at vg, fed by fbcore's
*     M2' diodes from va: vg = va - V_SG(M2') = 0.17 V tt, 0.14 V ss_cold. 5.4 pF MIM to vss.
* Ports: va (out, replica of in, ~0.31 V tt), vg (I2' sink node), ib (the bias block sinks
*        10 uA out of it, node 0.55 V tt), vdd, vss.
* Supply current 41 uA at tt (budget 50 uA).
.subckt fbbias va vg ib vdd vss
* --- input branch: as preamp's (Rb, Mb, Mbc, Rs) ---
XRb   vdd sb vss rppd w=1u l=15.3u               ; 4 kohm, 40 mV, as preamp Rb
XMb   qb pb sb vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; M4 finger at 10 uA: diode of the mirror
XMbc  pb ib qb vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; self-biased cascode (gate at ib): Mb at M4's V_SD
XRs   pb ib vss rppd w=1u l=44.7u                ; 11.6 kohm, as preamp
* --- replica of M1's branch (1/80 of the preamp) ---
XR4r  vdd s4r vss rppd w=1.175u l=15.3u          ; Rb/1.175 = 80 x R4: 40 mV at 11.75 uA
XM4r  foldr pb s4r vdd sg13_lv_pmos w=9.4u l=0.5u ng=1 ; M4/80: 11.75 uA at M4's V_SD
XM1r  foldr va vss vss sg13_lv_nmos w=5u l=0.3u ng=1 ; one M1 finger at M1's 10.6 uA, drain at the fold level
XMccr va vcp foldr vdd sg13_lv_pmos w=4.4u l=0.5u ng=1 ; Mc/80 (1.4 uA): closes the unity-feedback loop into va
XMncr va vcn nsr vss sg13_lv_nmos w=2.2u l=0.5u ng=1 ; Mnc/80: sink cascode
XMnsr nsr nb vss vss sg13_lv_nmos w=2.75u l=1u ng=1 ; Mns/80 at the same nb density (1.4 uA)
XCva  va vss cap_cmim w=26u l=26u                ; 1 pF: dominant pole of the replica loop
* --- branch B: 10 uA copy -> NMOS reference nb and cascode gate vcn ---
XRb2  vdd sb2 vss rppd w=1u l=15.3u              ; as Rb
XMb2  qb2 pb sb2 vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; copy of Mb, 10 uA
XMbc2 vcn ib qb2 vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; as Mbc: same V_SD, exact copy
XRc   vcn nb vss rppd w=1u l=77.2u               ; 20 kohm x 10 uA: vcn = nb + 0.20 V, as preamp
XMnd  nb nb vss vss sg13_lv_nmos w=20u l=1u ng=4 ; NMOS reference diode, 10 uA (same density as preamp's Mnd)
* --- branch C: vcp = vdd - 0.20 V - V_SG(Mcr) ---
XRx   vdd sx vss rppd w=1u l=77.2u               ; 20 kohm x 10 uA = 0.20 V, as preamp (40 kohm x 5 uA)
XMcr  vcp vcp sx vdd sg13_lv_pmos w=32u l=0.5u ng=4 ; diode at Mc's current density
XMnxc vcp vcn nx vss sg13_lv_nmos w=16u l=0.5u ng=2 ; cascode, as preamp
XMnx  nx nb vss vss sg13_lv_nmos w=20u l=1u ng=4 ; 10 uA sink (= Mnd)
* --- I2' sink and vg decoupling ---
XMsk1 vg nb vss vss sg13_lv_nmos w=1u l=2u ng=1  ; I2' = 0.26 uA from Mnd's 10 uA: R_f = n*UT/I2' ~10 Mohm
XCvg  vg vss cap_cmim w=60u l=60u                ; 5.4 pF: holds vg against M3/M2 gate charge (2-3 mV at 20 fC)
.ends fbbias
