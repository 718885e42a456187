* shaper -- digqpre semi-Gaussian shaper (IHP SG13G2), fourth cut (release 0.2, the integrated channel)
*
* Figures: the schematic channel with the extracted fbcore (the front end's final cut of release 0.2),
* `signoff sim signoff/digqpre.toml BENCH --corner C -j 2` in the fourth cut's run (shaper2), and a scratch
* op deck of the same cells for levels and currents; listed tt / ss_cold / ss_hot / ff_cold / ff_hot.
*
* Ports (in this order):
*   shin  input, virtual ground at the DC level of the preamp input `in`: 16 fingers of M1's 2u x 0.4u
*         finger, their drain (fold) 34..41 mV above the preamp's fold, the current trimmed for the
*         DIBL of that difference. shin - in = +0.31 / -0.40 / +1.22 / -0.90 / +0.94 mV (pulse bench,
*         shin_in_mv; at tt +0.51 / +0.08 mV at vdd 1.08 / 1.32 V). Receives k*i_in from polezero.C1 and
*         fbcore.M3; signal current flows INTO shin.
*   sho   output to the buffer: rests at sha's rest level, NEGATIVE-going pulse.
*   ib    bias input: the bias block sinks 10 uA out of this pin, the gate and drain of the plain diode
*         XMpb: 0.743 / 0.554 / 0.603 / 0.889 / 0.942 V, so that the bias block's cascode xbias.xmc3
*         keeps 282 / 86 / 107 / 467 / 491 mV over V_DSsat (margins bench; the third cut's self-biased
*         cascode put this pin at 0.381 V at ss_cold, -76 mV).
*   vdd, vss  supplies.
*
* Levels (op): fold 217 / 202 / 209 / 225 / 228 mV below vdd (the preamp's 255 / 242 / 250 / 259 / 267 mV);
*   sha = sho rest 0.694 / 0.677 / 0.674 / 0.724 / 0.701 V (pulse bench: vdd - sha = 506 / 403 / 406 / 596 /
*   619 mV, row sha_room_rest >= 350); lowest sha with 20 fC at 50 nA 0.334 / 0.320 / 0.345 / 0.325 /
*   0.342 V (tail, row sha_room_pulse >= 0.30), in 20 mismatch samples at ss_hot 0.338..0.352 V, at tt
*   0.325..0.342 V, at ss_cold 0.311..0.328 V. sha's window at 1.08 V: XM3 needs fold - sha >= V_DSsat(XM3)
*   + 20 mV through the injection edge (V_DSsat ~4 UT = 0.139 V at 85 C, and ~18 mV more at the edge, when
*   the preamp's 1 ns edge lifts shin before the loop answers), while sha must keep 0.30 V + the 20 fC swing
*   at 50 nA below it; the fold 40 mV higher than the preamp's gives XM3 that room at 11 % more gain.
* Supply current ~0.32 mA at tt (op: PMOS 306 uA, the vcp branch 11 uA, the lift divider 5 uA); whole
*   channel 1.685 mW at tt (idle bench).
* Whole channel: 7.12 / 6.94 / 6.54 / 7.72 / 7.21 mV/fC at out, 5 fC peak 35.6 / 34.7 / 32.7 / 38.6 / 36.1 mV,
*   peaking 55.6 / 61.0 / 66.8 / 45.5 / 50.3 ns (pulse); Q 0.692 / 0.693 / 0.693 / 0.688 / 0.690 (shaper_q);
*   loop pm 81 / 79 / 84 / 80 / 84 deg at 225..327 MHz, loop gain 36 dB (loop_shaper).
*
* Structure: NMOS-input folded cascode (XM1 .. XM5), output sha. Bridged-T from sha to shin, unequal
* arms: R1 shin-mid, R2 mid-sha, C3 mid-vss, C2 shin-sha. V_sha/I_shin = (S + s P C3)/(1 + s C2 S +
* s^2 P C2 C3), S = R1 + R2, P = R1 R2: the split at fixed S and P C3 does not change the shape.
* Lift: a degenerated NMOS sink at mid (XMl), a 4:1 copy of a master (XMr) that is fed from a divider
* on vdd: sha = shin + I_L R2 = shin + alpha (b vdd - V_GS(XMr)), b = 0.4755, alpha = 4 R2 / R_m = 1.15
* (R_m = Rth + Rrep + Rsr, all rppd, so alpha is a resistor ratio). shin - V_GS(XMr) cancels most of
* shin's corner spread; alpha > 1 adds -0.15 shin, which raises sha at ff (where the swing is largest)
* against ss_hot (where XM3's ceiling is lowest). sha follows vdd at 0.35..0.39 V/V (op at vdd -+ 20 mV;
* supply bench at out: 0.37 / 0.37 / 0.35 / 0.39 / 0.36 V/V, row supply_dc 0.2 not met): a vdd-free level
* or one of 0.2 V/V does not fit the window (Design failures, the shaper's fourth cut).
* tau1: rppd/MIM lowpass sha -> sho (half MIM, half NMOS gate, so that the gain does not follow the MIM
* corner fully; design review of the plan, case 2).
* Every mirror gate that reaches the signal is filtered (rppd + capacitor, anti-parallel start-up
* diodes). Capacitors on PMOS gates that track vdd go to vdd, on NMOS gates to vss.
* The bias chain has no loop: ib's diode feeds the PMOS mirrors, XMp2 the NMOS reference, the NMOS
*   reference the cascode gate's branch; start-up 14.6 / 16.3 / 17.9 / 11.6 / 13.0 us, set by the preamp's
*   pre (sho 15.3 us at ss_hot).
* Noise (noise bench, ENC and shares from the per-device spectra): ENC 156 / 136 / 172 / 139 / 175 e-;
*   shaper 108 / 94 / 117 / 97 / 118 e-, the two RT 52 / 46 / 59 / 44 / 57 e-; at tt the lift 70 e- (XMl 55,
*   XRs 32, XMr 26, XRf 16), tau1's R 37, XM2 26, XRfa 23, XM1 21, XMpb 17 e-. Below ~100 kHz shin's own
*   error reaches out with gain ~1 (the shaper is DC-coupled), so 1/f and filter noise of the fold current
*   sources and of the lift count.
*
.subckt shaper shin sho ib vdd vss
* ---------------- amplifier ----------------
* input: the contract's 16 fingers of M1's 2u x 0.4u finger; 10.80 / 10.55 / 10.94 / 10.54 / 11.00 uA per
* finger against the preamp's M1 at 10.60 / 10.43 / 10.60 / 10.56 / 10.74 uA: ~2 % more, for the DIBL of its
* drain 34..41 mV higher than M1's (one finger: -1.2..-1.8 mV of V_GS per 50 mV, +5 % current = +3.0..+4.3 mV)
XM1   fold shin vss vss sg13_lv_nmos w=32u l=0.4u ng=16
* fold source: 114 fingers of XMpb's 4u/1u finger (plain mirror, 28.5:1): 274 / 268 / 274 / 274 / 279 uA =
* XM1 173 uA + the output branch 110 uA - XM5. The mirror's error from its V_SD (0.21 V against the diode's
* ~0.45 V) is -4..-6 %, larger at ss_cold and smaller at ff_hot, the same way as the preamp's M4, so XM1
* follows the preamp's M1 over corners (by hand, an exact cascoded copy would leave the preamp's own +-1.5 %,
* ~+-1 mV, and needs a cascode under the ib pin); the finger count is trimmed on shin - in. 2.4 uA per finger (half the density of a 3.3 uA finger):
* V_DSsat 0.172 V at ss_hot, margin 34 mV at V_SD 0.209 V (margins bench, least through the pulses);
* 3.3 uA per finger left 12 mV at a 197 mV drop (op). An L = 2u copy (same W/L) moved shin - in's spread from 1.9 to 2.2 mV
XM2   fold pbf vdd vdd sg13_lv_pmos w=456u l=1u ng=114
* output cascode: 80 fingers, weak inversion at 1.3..1.5 uA per finger (105..118 uA): V_DSsat 0.139 V at
* ss_hot, near the 4 UT floor; margin 58 mV at rest, 40.5 mV at the injection edge (ss_hot, margins bench)
XM3   sha vcpf fold vdd sg13_lv_pmos w=320u l=0.3u ng=80
* output sink: 18 fingers of XMnb's 6u/4u finger, 99..107 uA (drain at sha, ~10 % above the diode's ratio by
* DIBL); 100 uA rather than the third cut's 150 uA: with the fold 40 mV higher XM3 has room at the edge, and
* the smaller sink halves what its DIBL spread (7.8..11.4 % over corners, block deck with the drain at 0.65 V) moves XM1's current. L=4u: output
* resistance (loop gain 36 dB) and low gm
XM4   sha vbnf vss vss sg13_lv_nmos w=108u l=4u ng=18
* lift compensation: 4 units of XMpl = the lift current I_L into fold, so XM1's current does not follow I_L
* (5.2..13.3 uA against I_L 5.1..11.7 uA: DIBL of XMr2 against XMl, 0.1..1.5 uA)
XM5   fold vplf vdd vdd sg13_lv_pmos w=48u l=1u ng=12
* ---------------- bias from ib (10 uA sunk by the bias block) ----------------
* plain PMOS diode, 4 fingers 4u/1u at 2.5 uA: V_SG 0.526 V at ss_cold puts ib at 0.554 V (the bias mirror
* needs >= ~0.50 V); a diode has no loop and no cascode to start (the third cut's self-biased cascode put
* 10 uA x 14k below the diode, ib at 0.38 V at ss_cold)
XMpb  ib ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* 10 uA copy to the NMOS reference, plain (its V_SD 0.70..1.04 V against the diode's: the error is XM4's
* and goes into XM1 at 100/173 weight)
XMp2  vbn ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* NMOS reference diode, 10 uA in two fingers of 6u/4u: the finger of XM4 and XMnc (one finger = 5 uA; a 3u finger
* for XMnc read 4.1..5.4 uA over corners by its narrow-width threshold)
XMnb  vbn vbn vss vss sg13_lv_nmos w=12u l=4u ng=2
* cascode gate: the preamp's law (branch C), fold = vdd - drop, drop = (Rx I + vdd Rx/Ry)/(1 + Rx/Ry)
* = 0.9 I Rx + 0.1 vdd with I = XMnc's 5.0..5.9 uA and Rx/Ry = 0.11 as in the preamp: the vdd part is a
* resistor ratio and the rppd corner moves only the I Rx part (~80 mV), so the fold stays 34..41 mV above
* the preamp's at every corner and at every vdd (the third cut's 5 uA x R moved +-25 mV with the rppd corner,
* shin - in +1.7 / -2.7 mV at ss_cold / ff_hot). Rx = 20.2k, Ry = 183k. XMcr at XM3's current density
* (1.26..1.47 against 1.31..1.47 uA per finger), so fold = vdd - drop within a few mV
XRx   vdd sx vss rppd w=1u l=77.6u
XRy   sx vss vss rppd w=0.5u l=355.6u
XMcr  vcp vcp sx vdd sg13_lv_pmos w=16u l=0.3u ng=4
* 5 uA sink for the vcp branch (one finger of XMnb), on the unfiltered vbn (release 0.1, failure 26)
XMnc  vcp vbn vss vss sg13_lv_nmos w=6u l=4u ng=1
* ---------------- feedback: bridged-T, unequal arms ----------------
* R1 = 12.8k, R2 = 38.3k (S = 51.1k, R1 = 0.25 S): 1.1 x the third cut's, with C2 / 1.08 and C3 for the
* same tau0 and Q: S x 1.1 is the gain's DC transimpedance (rdc 50.6 kOhm at tt); mid dips with R1's share of
* the signal current, so XMl keeps 29 mV at ff_hot (20 fC at 50 nA; R1 = 0.3 S left the third cut 11 mV)
XRT1  shin mid vss rppd w=1u l=49.2u
XRT2  mid sha vss rppd w=1u l=147.4u
* C2 ~0.71 pF sets the gain: 11 % above the third cut (peak at 5 fC 32.7 mV at ss_hot, row function >= 30;
* gain_rise 1.085, gain_fall 0.919), now that the higher fold gives sha the room for the larger swing
* (at C2 = 0.70 pF the gain was +13 %: 33.0 mV at ss_hot, and 1.5 % more sha swing).
* C3 ~1.99 pF: Q 0.688..0.693 (shaper_q), tauz 18.7 ns at tt; the first C3 of this cut (x 1.1 / 1.21 of
* the third cut's) gave Q 0.710, tauz 19.6 ns (the amplifier's finite gain moves both)
XC2   sha shin cap_cmim w=21.68u l=21.68u
XC3   mid vss cap_cmim w=36.35u l=36.35u
* ---------------- lift: current sink at mid ----------------
* divider from vdd: b = 0.4755 (0.45 in the third cut: +22..29 mV of sha at every corner for the floor of the
* 11 % larger swing), Thevenin Rth = 62.6k (rppd only); Rrep + Rth + Rsr = R_m = 4 R2 / 1.15; all the lift's
* resistors 1.1 x the third cut's with R2, so alpha is kept and I_L is 1/1.1 of it for the same lift
XRda  vdd la vss rppd w=1u l=505.9u
XRdb  la vss vss rppd w=1u l=458.7u
XRrep la lb vss rppd w=1u l=246.7u
* master diode at I_L/4 (1.2..2.9 uA), one 4u/4u finger (W/L 1 per 1/4 of I_L, the density of XMl): moderate
* inversion, so sha moves -3 mV (ss) and -23 mV (ff) from -40 to 85 C while XM3's ceiling falls ~50 mV; a
* 4x wider master (weak inversion) raised sha 30..33 mV from ss_cold to ss_hot (Design failures). Degenerated
* by Rsr = 4 Rs.
XMr   lb lb lsr vss sg13_lv_nmos w=4u l=4u ng=1
XRsr  lsr vss vss rppd w=1u l=25.4u
* gate filter: 15k with ~40 pF of NMOS gate, ~1.4 us with the master's output resistance: sho settles by 15.3 us
* at ss_hot in the start-up bench (a second pole of 40 pF and 30k gave 33 us; 70 pF with 15k 22 us)
XRf   lb lg vss rppd w=0.5u l=28.8u
XCf   vss lg vss vss sg13_lv_nmos w=400u l=10u ng=10
* start-up diodes across Rf (off at small signal)
XMsl1 lb lb lg vss sg13_lv_nmos w=1u l=1u ng=1
XMsl2 lg lg lb vss sg13_lv_nmos w=1u l=1u ng=1
* lift sink: four fingers of XMr (W/L 4 at 5.1..11.7 uA); Rs = 1.65k: at ff_hot mid rests at 0.297 V and dips
* with R1's share of the signal (20 fC at 50 nA), V_DS - V_DSsat 29 mV there; wider sinks (W/L 6) lost the temperature slope of the
* master, more Rs the compliance
XMl   mid lg ls vss sg13_lv_nmos w=16u l=4u ng=4
XRs   ls vss vss rppd w=1u l=6.35u
* copy of the master current into a PMOS diode (unit of XMpl) for the compensation XM5 (4 units)
XMr2  vpl lb lsr2 vss sg13_lv_nmos w=4u l=4u ng=1
XRsr2 lsr2 vss vss rppd w=1u l=25.4u
XMpl  vpl vpl vdd vdd sg13_lv_pmos w=12u l=1u ng=3
* ---------------- tau1 lowpass sha -> sho ----------------
* R1t = 26.5k into ~1.45 pF (0.75 pF MIM + NMOS gate of XCg and of the buffer's follower): tau1 ~38 ns (~2 tauz).
* R1t twice release 0.1's 13.2k (and half the C): at 3..10 MHz R1t is the heaviest load on sha, and the lighter load
* stiffens the virtual ground (ss_hot tail 1.97 % -> 0.90 % at one state of the third cut, same tau1; now
* 0.15 %, in 20 mismatch samples <= 0.33 %); costs kT/C (tau1 R 37 e- at tt)
XR1   sha sho vss rppd w=1u l=102.2u
XCt1  sho vss cap_cmim w=22.3u l=22.3u
XCg   vss sho vss vss sg13_lv_nmos w=5u l=10u ng=1
* ---------------- gate filters: mirror noise kept out of the band ----------------
* XM2's gate: 100k + 15 pF MIM to vdd (and ~3 pF of XM2's gate): ~1.8 us; above the pole the noise at pbf goes as
* 1/(C sqrt R), so this filters better than 260k with 7.4 pF, which took 2.7 us and held start-up to 22 us at ss_hot
XRfa  ib pbf vss rppd w=0.5u l=192.3u
XCfa  vdd pbf cap_cmim w=100u l=100u
XMsa1 ib ib pbf vss sg13_lv_nmos w=1u l=1u ng=1
XMsa2 pbf pbf ib vss sg13_lv_nmos w=1u l=1u ng=1
* XM4's gate: 200k + 4.1 pF MIM (~1.2 us with XM4's gate)
XRfb  vbn vbnf vss rppd w=0.5u l=385u
XCfb  vbnf vss cap_cmim w=52u l=52u
XMsb1 vbn vbn vbnf vss sg13_lv_nmos w=1u l=1u ng=1
XMsb2 vbnf vbnf vbn vss sg13_lv_nmos w=1u l=1u ng=1
* XM3's cascode gate: 200k + 2 pF MIM to vdd (design review of release 0.1, RV5: vcp tracks vdd, so its capacitor
* goes to vdd)
XRfc  vcp vcpf vss rppd w=0.5u l=385u
XCfc  vdd vcpf cap_cmim w=36.5u l=36.5u
XMsc1 vcp vcp vcpf vss sg13_lv_nmos w=1u l=1u ng=1
XMsc2 vcpf vcpf vcp vss sg13_lv_nmos w=1u l=1u ng=1
* XM5's gate: 200k + 2 pF MIM to vdd
XRfd  vpl vplf vss rppd w=0.5u l=385u
XCfd  vdd vplf cap_cmim w=36.5u l=36.5u
.ends shaper
