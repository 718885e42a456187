* preamp -- charge-sensitive preamplifier core of digqpre (IHP SG13G2, lv devices)
* NMOS-input folded cascode. M1 (contract size, 0.85 mA) drives the fold node, held at
* vdd - 5uA*Rx = vdd - 0.19 V by the PMOS cascode Mc (gate from a Mc/22 replica diode under Rx);
* M4 (rppd-degenerated PMOS mirror, 0.96 mA) feeds the fold node; Mc (0.11 mA) carries the
* difference to pre; an NMOS cascoded sink (Mnc/Mns) takes it. Cf = 100 fF MIM from in to pre.
* All currents come from the 10 uA at ib (no ideal source); gate filters (rppd + MIM) keep the
* bias-branch noise out of the signal (ENC 104 e- tt, CR-RC^2 50 ns, 1 pF, at pre, schematic).
* Ports:
*   in   charge input (virtual ground). DC = V_GS(M1): 0.314 V tt, 0.415 V ss_cold, 0.218 V ff_hot
*   pre  output. Rests at V(in) (DC path through fbcore.M2); RISES by ~Q/Cf for collected
*        electrons; + ~0.1 V with 50 nA leakage. Must stay <= vdd - 0.30 V.
*   ib   bias input: the bias block SINKS 10 uA out of this pin (node 0.55 V tt, 0.35 V ss_cold)
*   vdd  supply 1.08..1.32 V;  vss  ground
* Supply current 0.97 mA at tt (M4 0.96 mA + 10 + 5 + 5 uA bias branches); budget 1.0 mA.
* tt: A_ol 61 dB at 1 kHz (51 dB at 100 kHz) with C1 + fbcore on pre, PM >= 90 deg at 0.5/1 pF,
* 10-90% rise 8.5 ns tt, 9.9 ns ss_hot (1 pF). Start-up (1 us vdd ramp): pre within 1 mV by ~16 us.
.subckt preamp in pre ib vdd vss
* --- input branch: takes the 10 uA; diode of the M4 mirror at M4's V_SD ---
XRb   vdd sb vss rppd w=1u l=15.3u               ; 4 kohm, 40 mV: 94 x R4, the mirror ratio is set by resistors
XMb   qb pb sb vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; one M4 finger at 10 uA: diode of the x94 mirror
XMbc  pb ib qb vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; self-biased cascode (gate at ib): Mb at V_SD ~0.15 V like M4, no start-up loop
XRs   pb ib vss rppd w=1u l=44.7u                ; 11.6 kohm: V_SD(Mb) = V_SG(Mb) + 116 mV - V_SG(Mbc) ~ V_SD(M4)
XRfp  pb pbf vss rppd w=0.5u l=393u              ; 200 kohm: low-pass (1.3 us), the x94 mirror noise must not reach M4
XMsp1 pb pb pbf vss sg13_lv_nmos w=1u l=1u ng=1  ; start-up speed-up diode across Rfp (off at small signal)
XMsp2 pbf pbf pb vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCpb  vdd pbf cap_cmim w=50u l=50u               ; 3.8 pF (+ M4 gate) to vdd: filter cap of Rfp
* --- fold current source: 0.96 mA = M1 0.85 mA + cascode 0.11 mA ---
XR4   vdd s4 vss rppd w=1u l=15.3u m=94          ; 43 ohm, 40 mV degeneration: what the 0.2 V fold headroom allows
XM4   fold pbf s4 vdd sg13_lv_pmos w=752u l=0.5u ng=94 ; 94 fingers of Mb, moderate inversion at V_SD 0.15 V
* --- input device (contract) ---
XM1   fold in vss vss sg13_lv_nmos w=400u l=0.3u ng=80 ; contract: 80 x 5u fingers at 10.6 uA, gm 17 mS, drain at vdd-0.19 V
* --- output cascode and sink ---
XMc   pre vcp fold vdd sg13_lv_pmos w=352u l=0.5u ng=44 ; 0.11 mA near weak inversion: gm 2.2 mS against fold gds, V_SDsat 0.12 V
XMnc  pre vcn ns vss sg13_lv_nmos w=176u l=0.5u ng=22 ; sink cascode: output resistance, L 0.5u for gm*ro
XMns  ns nbf vss vss sg13_lv_nmos w=220u l=1u ng=44 ; 22 x Mnd = 0.11 mA sink, long L; V_DS ~0.18 V (from Rc)
* --- Cf ---
XCf   in pre cap_cmim w=8.1u l=8.1u              ; Cf = 99.7 fF: THE MIM unit (polezero's C1 = 16 copies)
* --- branch B: 5 uA copy -> NMOS reference nb and cascode gate vcn ---
XRb2  vdd sb2 vss rppd w=1u l=30.6u              ; 2 x Rb (half current, same 40 mV)
XMb2  qb2 pb sb2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; Mb/2: 5 uA copy
XMbc2 vcn ib qb2 vdd sg13_lv_pmos w=5u l=0.3u ng=1 ; Mbc/2: same V_SD as Mb, exact copy
XRc   vcn nb vss rppd w=1u l=154.6u              ; 40 kohm x 5 uA: vcn = nb + 0.20 V, sinks at V_DS ~0.18 V
XMnd  nb nb vss vss sg13_lv_nmos w=10u l=1u ng=2 ; NMOS reference diode, 5 uA
XRfn  nb nbf vss rppd w=0.5u l=196u              ; 100 kohm: low-pass (0.85 us), the x22 mirror noise must not reach pre
XMsn1 nb nb nbf vss sg13_lv_nmos w=1u l=1u ng=1  ; start-up speed-up diode across Rfn
XMsn2 nbf nbf nb vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCnb  nbf vss cap_cmim w=71u l=71u               ; 7.6 pF: Mns (2.3 mS straight into pre) needs the quietest gate
XCcn  vcn vss cap_cmim w=26u l=26u               ; 1 pF: holds Mnc's gate against pre's swing
* --- branch C: 5 uA: vcp = vdd - 5uA*Rx - V_SG(Mcr) -> fold = vdd - 5uA*Rx ---
XRx   vdd sx vss rppd w=1u l=154.6u              ; 40 kohm x 5 uA = 0.19..0.20 V: fold level below vdd (tracks vdd)
XMcr  vcp0 vcp0 sx vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; Mc/22 diode at Mc's current density
XRfc  vcp0 vcp vss rppd w=0.5u l=787u            ; 400 kohm: low-pass on Mc's gate (the fold node is not low impedance)
XMsc1 vcp0 vcp0 vcp vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode across Rfc
XMsc2 vcp vcp vcp0 vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCcp  vcp vss cap_cmim w=50u l=50u               ; 3.8 pF: filter cap of Rfc; to vss so Mc is on at power-up
XMnxc vcp0 vcn nx vss sg13_lv_nmos w=8u l=0.5u ng=1 ; Mnc/22: Mnx at the sink's V_DS
XMnx  nx nbf vss vss sg13_lv_nmos w=10u l=1u ng=2 ; 5 uA sink (= Mnd)
.ends preamp
