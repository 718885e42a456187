* preamp -- charge-sensitive preamplifier core of digqpre (IHP SG13G2, lv devices)
* NMOS-input folded cascode. M1 (contract size, 0.85 mA) drives the fold node, held at
* vdd - 5uA*Rx = vdd - 0.19 V by the PMOS cascode Mc (gate from a Mc/22 replica diode under Rx);
* M4 (rppd-degenerated PMOS mirror, 0.96 mA) feeds the fold node; Mc (0.11 mA) carries the
* difference to pre; an NMOS sink Mns with a REGULATED cascode Mnc takes it: Ma (5 uA) holds
* ns at V_GS(Ma) (0.11 V ff_hot, 0.20 V tt, 0.29 V ss_cold: tracks V(in)), so the sink keeps
* its output resistance with pre down to 0.21 V (ff_hot rest). Cf = 100 fF MIM from in to pre.
* All currents come from the 10 uA at ib (no ideal source); gate filters (rppd + MIM, ~1 us)
* keep the bias-branch noise out of the signal.
* Ports:
*   in   charge input (virtual ground). DC = V_GS(M1): 0.314 V tt, 0.415 V ss_cold, 0.218 V ff_hot
*   pre  output. Rests at V(in) (DC path through fbcore.M2); RISES by ~Q/Cf for collected
*        electrons; + ~0.1 V with 50 nA leakage. Must stay <= vdd - 0.30 V.
*   ib   bias input: the bias block SINKS 10 uA out of this pin (node 0.55 V tt, 0.35 V ss_cold)
*   vdd  supply 1.08..1.32 V;  vss  ground
* Supply current ~0.98 mA at tt (M4 0.96 mA + 10 + 5 + 5 + 5 uA bias branches); budget 1.0 mA (+0.2).
* Channel (schematic, signoff run of release 0.1): loop gain t0 61.5 dB ff_hot, 66.7 dB tt at 1 pF
* (loop_preamp, Tian), phase margin 93..96 deg; preamp share of ENC 77 e- at tt (noise bench; in a
* helper run: M1 43, M4 31, Mns 29, Rfp 22, Mc 21, R4 19, Rfn 17).
.subckt preamp in pre ib vdd vss
* --- input branch: takes the 10 uA; diode of the M4 mirror at M4's V_SD ---
XRb   vdd sb vss rppd w=1u l=15.3u               ; 4 kohm, 40 mV: 94 x R4, the mirror ratio is set by resistors
XMb   qb pb sb vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; one M4 finger at 10 uA: diode of the x94 mirror
XMbc  pb ib qb vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; self-biased cascode (gate at ib): Mb at V_SD ~0.15 V like M4, no start-up loop
XRs   pb ib vss rppd w=1u l=44.7u                ; 11.6 kohm: V_SD(Mb) = V_SG(Mb) + 116 mV - V_SG(Mbc) ~ V_SD(M4)
XRfp  pb pbf vss rppd w=0.5u l=196.5u            ; 100 kohm: low-pass (1.2 us with Cpb): the x94 mirror noise must not reach M4; R kept low for start-up
XMsp1 pb pb pbf vss sg13_lv_nmos w=1u l=1u ng=1  ; start-up speed-up diode across Rfp (off at small signal)
XMsp2 pbf pbf pb vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCpb  vdd pbf cap_cmim w=89u l=89u               ; 12 pF (+ M4 gate) to vdd: Rfp's noise at M4's gate falls as 1/(C sqrt(R)) (37 -> 22 e-)
* --- fold current source: 0.96 mA = M1 0.85 mA + cascode 0.11 mA ---
XR4   vdd s4 vss rppd w=1u l=15.3u m=94          ; 43 ohm, 40 mV degeneration: what the 0.2 V fold headroom allows
XM4   fold pbf s4 vdd sg13_lv_pmos w=752u l=0.5u ng=94 ; 94 fingers of Mb, moderate inversion at V_SD 0.15 V
* --- input device (contract) ---
XM1   fold in vss vss sg13_lv_nmos w=400u l=0.3u ng=80 ; contract: 80 x 5u fingers at 10.6 uA, gm 17 mS, drain at vdd-0.19 V
* --- output cascode and sink ---
XMc   pre vcp fold vdd sg13_lv_pmos w=352u l=0.5u ng=44 ; 0.11 mA near weak inversion: gm 2.2 mS against fold gds, V_SDsat 0.12 V
XMnc  pre vcn ns vss sg13_lv_nmos w=176u l=0.5u ng=22 ; sink cascode, gate regulated by Ma (holds ns): gm/gds x A(Ma) ~20 even at V_DS 0.10 V (ff_hot rest)
XMa   vcn ns vss vss sg13_lv_nmos w=40u l=1u ng=8 ; regulating amp (gain ~25): ns = V_GS(Ma) at 5 uA, ~0.1 V under V(in) = V_GS(M1) at every corner
XRal  vdd sal vss rppd w=1u l=30.6u              ; 8 kohm, 40 mV: as Rb at half current
XMal  vcn pbf sal vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; Mb/2 on the quiet M4 gate: 5 uA load of Ma
XMns  ns nbf vss vss sg13_lv_nmos w=220u l=1u ng=44 ; 22 x Mnd = 0.11 mA sink, long L; V_DS = V_GS(Ma) 0.11..0.29 V
* --- Cf ---
XCf   in pre cap_cmim w=8.1u l=8.1u              ; Cf = 99.7 fF: THE MIM unit (polezero's C1 = 16 copies)
* --- branch B: 5 uA copy -> NMOS reference nb and the replica cascode gate vcr ---
XRb2  vdd sb2 vss rppd w=1u l=30.6u              ; 2 x Rb (half current, same 40 mV)
XMb2  qb2 pb sb2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; Mb/2: 5 uA copy
XMbc2 vcr ib qb2 vdd sg13_lv_pmos w=5u l=0.3u ng=1 ; Mbc/2: same V_SD as Mb, exact copy
XRc   vcr nb vss rppd w=1u l=154.6u              ; 40 kohm x 5 uA: vcr = nb + 0.20 V, gate of Mnxc (Mnx at V_DS ~0.18 V)
XMnd  nb nb vss vss sg13_lv_nmos w=10u l=1u ng=2 ; NMOS reference diode, 5 uA
XRfn  nb nbf vss rppd w=0.5u l=98u               ; 50 kohm: low-pass (0.8 us with Cnb), the x22 mirror noise must not reach pre
XMsn1 nb nb nbf vss sg13_lv_nmos w=1u l=1u ng=1  ; start-up speed-up diode across Rfn
XMsn2 nbf nbf nb vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCnb  nbf vss cap_cmim w=103u l=103u             ; 16 pF: Mns (2.3 mS straight into pre) needs the quietest gate (Rfn 28 -> 17 e-)
XCcn  vcr vss cap_cmim w=26u l=26u               ; 1 pF: quiet gate for Mnxc (vcp0 branch)
* --- branch C: 5 uA: vcp = vdd - 5uA*Rx - V_SG(Mcr) -> fold = vdd - 5uA*Rx ---
XRx   vdd sx vss rppd w=1u l=154.6u              ; 40 kohm x 5 uA = 0.19..0.20 V: fold level below vdd (tracks vdd)
XMcr  vcp0 vcp0 sx vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; Mc/22 diode at Mc's current density
XRfc  vcp0 vcp vss rppd w=0.5u l=393.5u          ; 200 kohm: low-pass on Mc's gate (1.5 us with Ccp, kept short for start-up)
XMsc1 vcp0 vcp0 vcp vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode across Rfc
XMsc2 vcp vcp vcp0 vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCcp  vcp vss cap_cmim w=71u l=71u               ; 7.6 pF: holds Mc's gate against its 1.5 pF Cgs (gm_c, INL) and filters Rfc; to vss so Mc is on at power-up
XMnxc vcp0 vcr nx vss sg13_lv_nmos w=8u l=0.5u ng=1 ; cascode of the 5 uA vcp0 sink
XMnx  nx nbf vss vss sg13_lv_nmos w=10u l=1u ng=2 ; 5 uA sink (= Mnd) of the vcp0 branch
.ends preamp
