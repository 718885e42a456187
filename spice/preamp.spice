* preamp -- charge-sensitive preamplifier of digqpre: NMOS-input folded cascode, Cf 100 fF
.subckt preamp in pre ib pbf nbf vcp vdd vss
* ports: in (charge input, virtual ground at V_GS(M1)), pre (output, rests at in, rises by Q/Cf
* for collected electrons), ib (the bias block sinks 10 uA out of it), pbf, nbf, vcp (the
* filtered gates of M4, Mns and Mc, shared with fbbias's replica of this branch), vdd, vss
* --- input branch: a plain PMOS diode takes the 10 uA from ib ---
* Mb = 2 fingers of M4's 8u x 0.5u finger at 5 uA each, with M4's degeneration: a plain diode
* (a cascoded one needs V_SG(Mb) >= V_SD(M4) + 2 V_DSsat); its offset is taken by M4's finger count
XRb   vdd sb vss rppd w=1u l=15.98u              ; 4.2 kohm: 42 mV at 10 uA, = 99 x R4
XMb   ib ib sb vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; diode of the x99 mirror (8u fingers: wider ones leave the model's smooth range)
* M4's gate filter: 100 kOhm + 12 pF to vdd (1.2 us): Rfp's noise out of the band; more C is
* slower start-up
XRfp  ib pbf vss rppd w=0.5u l=196.5u            ; 100 kohm
XMsp1 ib ib pbf vss sg13_lv_nmos w=1u l=1u ng=1  ; start-up speed-up diode across Rfp (off at small signal)
XMsp2 pbf pbf ib vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCpb  vdd pbf cap_cmim w=89u l=89u               ; 12 pF to vdd: M4's V_SG holds on a supply step
* --- fold current source: 0.96 mA = M1 0.85 mA + cascode 0.11 mA ---
* 8u x 0.5u fingers at 5 uA: V_DSsat under what the 0.25 V fold drop leaves after the 42 mV
* degeneration; the pulse edge lifts the fold (M1 cut off by the charge on in, Mc's current up)
XR4   vdd s4 vss rppd w=1u l=15.98u m=99         ; 42 ohm, 42 mV degeneration: the most the fold drop leaves M4 at ss_hot
XM4   fold pbf s4 vdd sg13_lv_pmos w=1584u l=0.5u ng=198 ; 198 fingers: 0.96 mA, 99 x Mb with the diode's offset
* --- input device (contract) ---
XM1   fold in vss vss sg13_lv_nmos w=160u l=0.4u ng=80 ; contract: 80 x 2u x 0.4u fingers at 10.6 uA, drain at the fold (the shaper's input copies its density)
* --- output cascode and sink ---
* Mc: 0.11 mA near weak inversion (8u fingers): the least V_DSsat for its room, fold - max(pre),
* when slow and hot; its current sets the preamp's rise and the fold's lift in the pulse edge
XMc   pre vcp fold vdd sg13_lv_pmos w=352u l=0.5u ng=44
* Mns: one degenerated NMOS (no cascode: two saturated NMOS need more than pre's rest when fast
* and hot); 22 x Mnd at 5 uA, weak inversion; Rsn's 0.09 V drop cuts the sink's noise share;
* its output resistance, r_o (1 + gm Rsn), sets most of the preamp's at pre, hence its open-loop gain
XMns  pre nbf sn vss sg13_lv_nmos w=220u l=2u ng=44
XRsn  sn vss vss rppd w=1u l=69.4u m=22          ; 22 x 18 kohm = 0.82 kohm: 0.09 V at 0.11 mA, = Rnd/22 (more drop leaves Mns no room when fast, hot, wcs)
* --- Cf ---
XCf   in pre cap_cmim w=8.1u l=8.1u              ; Cf = 100 fF: the MIM unit (polezero's C1 = 17 copies)
* --- branch B: 5 uA copy -> the NMOS reference nb of the sink ---
XRb2  vdd sb2 vss rppd w=1u l=32.24u             ; 2 x Rb: 42 mV at 5 uA
XMb2  nb ib sb2 vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; one finger of Mb: 5 uA
XMnd  nb nb snd vss sg13_lv_nmos w=10u l=2u ng=2 ; NMOS reference diode, 5 uA, the unit of Mns (22x)
XRnd  snd vss vss rppd w=1u l=69.4u              ; 18 kohm: 0.09 V, as Rsn per unit
XRfn  nb nbf vss rppd w=0.5u l=98u               ; 50 kohm: low-pass (0.8 us with Cnb), the x22 mirror noise must not reach pre
XMsn1 nb nb nbf vss sg13_lv_nmos w=1u l=1u ng=1  ; start-up speed-up diode across Rfn
XMsn2 nbf nbf nb vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCnb  nbf vss cap_cmim w=103u l=103u             ; 16 pF: Mns (0.7 mS with its degeneration, straight into pre) needs a quiet gate
* --- branch C: 5 uA through Mcr: vcp = vdd - drop - V_SG(Mcr) -> fold = vdd - drop ---
* drop = (Rx I + vdd Rx/Ry)/(1 + Rx/Ry) = 0.9 x 5uA x Rx + 0.1 x vdd: the vdd part is a ratio of
* rppd, so the rppd corner moves only the first part, against the move of the vdd part at
* the ss (wcs, 1.08 V) and ff (bcs, 1.32 V) corners (a pure 5uA x Rx leaves Mc no room when
* slow and hot)
XRx   vdd sx vss rppd w=1u l=110.3u              ; 28.6 kohm
XRy   sx vss vss rppd w=0.5u l=505.5u            ; 260 kohm: ~3.3 uA, Rx/Ry = 0.11
XMcr  vcp0 vcp0 sx vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; Mc/22 diode at Mc's current density
XRfc  vcp0 vcp vss rppd w=0.5u l=393.5u          ; 200 kohm: low-pass on Mc's gate (1.5 us)
XMsc1 vcp0 vcp0 vcp vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode across Rfc
XMsc2 vcp vcp vcp0 vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
* Mc's gate capacitor split 3/5 to vss, 2/5 to vdd: on a supply step the fold then moves part
* of it at once, where the in-band charge from M1's drain (Cgd, DIBL), from M4's output
* conductance and from the replica on the same gates (fbbias) cancel; the rest follows in
* ~1.5 us. vcp starts up through Rfc and the speed-up diodes
XCcp  vcp vss cap_cmim w=58.1u l=58.1u           ; 5.1 pF to vss
XCcq  vdd vcp cap_cmim w=46.2u l=46.2u           ; 3.2 pF to vdd
XMnx  vcp0 nbf snx vss sg13_lv_nmos w=10u l=2u ng=2 ; 5 uA sink (= Mnd) of the vcp0 branch
XRnx  snx vss vss rppd w=1u l=69.4u              ; 18 kohm, as Rnd
.ends preamp
