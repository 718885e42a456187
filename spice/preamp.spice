* preamp -- charge-sensitive preamplifier core of digqpre (IHP SG13G2, lv devices)
* NMOS-input folded cascode, release 0.2 cut (issue 6: the review of release 0.1, RV2, RV3, RV5).
* M1 (the contract's 2u x 0.4u finger, 80 of them at 10.6 uA) drives the fold node, which the
* PMOS cascode Mc holds at vdd - 0.25 V (+-20 mV, the contract) through a replica diode Mcr
* under a divider law (branch C); M4 (rppd-degenerated PMOS mirror of the 10 uA at ib) feeds
* the fold; Mc carries the 0.11 mA difference to pre; a single degenerated NMOS Mns takes it.
* Cf = 100 fF MIM from in to pre. All currents come from the 10 uA at ib (no ideal source);
* gate filters (rppd + MIM) keep the bias-branch noise out of the band.
* Figures: schematic, channel runs of this cut (signoff sim BENCH --corner C, and op/transient
* scratch decks of the same cells) with the shaper's input finger set to the contract in a
* scratch commit; listed tt / ss_cold / ss_hot / ff_cold / ff_hot.
* Ports:
*   in   charge input (virtual ground). DC = V_GS(M1): 0.380 / 0.468 / 0.408 / 0.359 / 0.296 V
*   pre  output. Rests at V(in) (DC path through fbcore.M2); RISES by ~Q/Cf for collected
*        electrons; 20 fC on 50 nA: max pre 0.641 / 0.698 / 0.675 / 0.611 / 0.583 V (tail bench)
*   ib   bias input: the bias block SINKS 10 uA out of this pin, the gate and drain of the
*        diode Mb: vdd - V_R - V_SG(Mb) = 0.724 / 0.526 / 0.585 / 0.867 / 0.931 V
*   vdd  supply 1.08..1.32 V;  vss  ground
* Supply current 0.98 mA at tt (M4 0.96 mA + 10 + 5 + 5 uA + 3.7 uA in Ry); whole
* channel 1.68 mW at tt (idle bench).
* Levels (margins bench, V_DS - V_DSsat least over rest and 20 fC at 0 and 50 nA): every
* device of this leaf >= 21 mV at every corner; the tight ones are M4 at ss_hot (23 mV in
* the pulse edge, 50 mV at rest) and Mc at ss_hot (21 mV at the 20 fC / 50 nA peak of pre).
* Loop (loop_preamp, Tian, 1 pF): low-frequency loop gain 51.1 / - / 49.6 / 52.7 / 48.0 dB,
* phase margin 94 to 97 deg at 0.5 and 1 pF. The architecture's 60 dB is not reached: under
* the 20 mV margin rule pre (0.296 V at ff_hot) has room for one saturated NMOS only, and a
* lone sink at 0.11 mA gives ~40 kOhm (PSP lv NMOS: gm/gds 20..35 at any L); the charge into
* an ideal virtual ground at shin is 0.986..0.992 k Q with INL <= 0.27 % at 0 and 50 nA at
* every corner (scratch deck, shaper replaced by a 0 V source at va).
* Noise (noise bench, ENC shares at tt / ff_hot, e-): M1 54 / 64, M4 42 / 55, Rfp 33 / 41,
* R4 28 / 34, Rsn 15 / 19, Mc 14 / 17; preamp 84 / 104 of the channel's 156 / 175 (release 0.3 run).
.subckt preamp in pre ib pbf nbf vcp vdd vss
* pbf, nbf, vcp: the filtered gates of M4, Mns and Mc, shared with fbbias's replica of this branch
* --- input branch: a plain PMOS diode takes the 10 uA from ib ---
* Mb = 2 fingers of M4's 8u x 0.5u finger at 5 uA each; with the same 42 mV degeneration a
* plain diode mirrors to M4 within -2.5..-4.5 % over the five corners (block deck), steadier
* than a cascoded diode, which needs V_SG(Mb) >= V_SD(M4) + 2 V_DSsat and failed at ss_hot
* and ff_hot (Mb 8..11 mV); the offset is taken by M4's finger count (198, not 192) and is the
* same in fbbias's replica
XRb   vdd sb vss rppd w=1u l=15.98u              ; 4.2 kohm: 42 mV at 10 uA, = 99 x R4
XMb   ib ib sb vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; diode of the x99 mirror (8u fingers: wider ones leave the model's smooth range)
* M4's gate filter: 100 kOhm + 12 pF to vdd (1.2 us); 24 pF halved Rfp's share (33 -> 19 e-)
* but start-up took 26 us at ss_hot (limit 20)
XRfp  ib pbf vss rppd w=0.5u l=196.5u            ; 100 kohm
XMsp1 ib ib pbf vss sg13_lv_nmos w=1u l=1u ng=1  ; start-up speed-up diode across Rfp (off at small signal)
XMsp2 pbf pbf ib vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCpb  vdd pbf cap_cmim w=89u l=89u               ; 12 pF to vdd: M4's V_SG holds on a supply step
* --- fold current source: 0.96 mA = M1 0.85 mA + cascode 0.11 mA ---
* 8u x 0.5u fingers at 5 uA (half the release 0.1 density): V_DSsat 0.155 V at 85 C against
* 0.175 V, which the 0.25 V fold drop needs: V_SD(M4) = 0.214 / 0.198 / 0.205 / 0.223 / 0.229 V,
* margin 80 / 88 / 50 / 112 / 75 mV at rest; the pulse edge takes ~25 mV more (M1 cut off by
* the charge on in, Mc's current up to 0.18 mA lifts the fold)
XR4   vdd s4 vss rppd w=1u l=15.98u m=99         ; 42 ohm, 42 mV degeneration: the most the fold drop leaves M4 at ss_hot
XM4   fold pbf s4 vdd sg13_lv_pmos w=1584u l=0.5u ng=198 ; 198 fingers: M4 0.960 / 0.944 / 0.959 / 0.959 / 0.973 mA
* --- input device (contract) ---
XM1   fold in vss vss sg13_lv_nmos w=160u l=0.4u ng=80 ; contract: 80 x 2u x 0.4u fingers, 10.6 uA each (848 uA at tt, 834..859 over corners), drain at the fold
* --- output cascode and sink ---
* Mc: 0.11 mA near weak inversion (8u fingers, 3.2 um/uA): V_DSsat 0.142 V at 85 C; at ss_hot
* its room is fold - max(pre) = 0.830 - 0.675 V; the current of 0.11 mA sets the preamp's
* rise (10.0 ns 10-90 % at ss_hot, 5 fC) and the fold's lift in the pulse edge: 30 uA gave
* 16 ns and M4 4 mV from triode (scratch run)
XMc   pre vcp fold vdd sg13_lv_pmos w=352u l=0.5u ng=44
* Mns: one degenerated NMOS (no cascode: two saturated NMOS need 0.35 V at ff_hot, where pre
* rests at 0.296 V); 22 x Mnd at 5 uA, L = 2u, weak inversion; Rsn drops 0.11 V, so
* V_DS(Mns) = 0.269 / 0.349 / 0.286 / 0.258 / 0.191 V, margin 37 mV at ff_hot; the degeneration
* also cuts the sink's noise share (29 e- in release 0.1 to Mns 9 + Rsn 15 e- at tt)
XMns  pre nbf sn vss sg13_lv_nmos w=220u l=2u ng=44
XRsn  sn vss vss rppd w=1u l=84.9u m=22          ; 22 x 22 kohm = 1 kohm: 0.11 V at 0.11 mA, = Rnd/22
* --- Cf ---
XCf   in pre cap_cmim w=8.1u l=8.1u              ; Cf = 99.7 fF: THE MIM unit (polezero's C1 = 16 copies)
* --- branch B: 5 uA copy -> the NMOS reference nb of the sink ---
XRb2  vdd sb2 vss rppd w=1u l=32.24u             ; 2 x Rb: 42 mV at 5 uA
XMb2  nb ib sb2 vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; one finger of Mb: 5 uA
XMnd  nb nb snd vss sg13_lv_nmos w=10u l=2u ng=2 ; NMOS reference diode, 5 uA, the unit of Mns (22x)
XRnd  snd vss vss rppd w=1u l=84.9u              ; 22 kohm: 0.11 V, as Rsn per unit
XRfn  nb nbf vss rppd w=0.5u l=98u               ; 50 kohm: low-pass (0.8 us with Cnb), the x22 mirror noise must not reach pre
XMsn1 nb nb nbf vss sg13_lv_nmos w=1u l=1u ng=1  ; start-up speed-up diode across Rfn
XMsn2 nbf nbf nb vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
XCnb  nbf vss cap_cmim w=103u l=103u             ; 16 pF: Mns (0.7 mS with its degeneration, straight into pre) needs a quiet gate
* --- branch C: 5 uA through Mcr: vcp = vdd - drop - V_SG(Mcr) -> fold = vdd - drop ---
* drop = (Rx I + vdd Rx/Ry)/(1 + Rx/Ry) = 0.9 x 5uA x Rx + 0.1 x vdd: the vdd part is a ratio of
* rppd, so the rppd corner moves only the first part, against the move of the vdd part at
* the ss (wcs, 1.08 V) and ff (bcs, 1.32 V) corners; fold = vdd - 0.255 / 0.242 / 0.250 / 0.259 / 0.267 V (pure 5uA x Rx
* would give -10 % / +10 % at wcs / bcs, leaving Mc no room at ss_hot)
XRx   vdd sx vss rppd w=1u l=110.3u              ; 28.6 kohm
XRy   sx vss vss rppd w=0.5u l=505.5u            ; 260 kohm: ~3.3 uA, Rx/Ry = 0.11
XMcr  vcp0 vcp0 sx vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; Mc/22 diode at Mc's current density
XRfc  vcp0 vcp vss rppd w=0.5u l=393.5u          ; 200 kohm: low-pass on Mc's gate (1.5 us)
XMsc1 vcp0 vcp0 vcp vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode across Rfc
XMsc2 vcp vcp vcp0 vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up speed-up diode, other direction
* Mc's gate capacitor split 2/3 to vss, 1/3 to vdd (RV5): on a supply step the fold then moves
* ~45 % of it at once, where the in-band charge from M1's drain (Cgd, DIBL) and from M4's
* output conductance cancel; the rest follows in ~1.5 us. In-band disturbance of a 20 mV step
* from these blocks alone (shaper and buffer on a quiet supply, scratch deck): 0.13 fC at tt
* (0.10..0.19 fC over the corners) against 2.05 fC all to vdd and 0.93 fC all to vss. vcp also
* starts up through Rfc and the speed-up diodes (start-up <= 17.9 us, startup bench)
XCcp  vcp vss cap_cmim w=58.1u l=58.1u           ; 5.1 pF to vss
XCcq  vdd vcp cap_cmim w=40.8u l=40.8u           ; 2.5 pF to vdd
XMnx  vcp0 nbf snx vss sg13_lv_nmos w=10u l=2u ng=2 ; 5 uA sink (= Mnd) of the vcp0 branch
XRnx  snx vss vss rppd w=1u l=84.9u              ; 22 kohm, as Rnd
.ends preamp
