* shaper -- digqpre semi-Gaussian shaper (IHP SG13G2), third cut (schematic, release 0.2)
*
* Ports (in this order):
*   shin  input, virtual ground at the DC level of the preamp input `in`. The input device is the
*         contract's: 16 fingers of M1's 2u x 0.4u finger at 10.6 uA each, drain (fold) at vdd - 0.25 V,
*         so shin = V_GS of that finger: 0.380 / 0.470 / 0.409 / 0.359 / 0.294 V at tt / ss_cold /
*         ss_hot / ff_cold / ff_hot, within +0.9..-0.3 mV of an ideal contract finger (one 2u x 0.4u
*         device at 10.6 uA with its drain at vdd - 0.25 V, scratch op deck). Receives k*i_in from
*         polezero.C1 and fbcore.M3; signal current flows INTO shin.
*   sho   output to the buffer: rests at sha's rest level, NEGATIVE-going pulse.
*   ib    bias input: the bias block sinks 10 uA out of this pin (0.38 V at ss_cold, 0.58 V tt).
*   vdd, vss  supplies.
*
* Figures: schematic, the channel with the preamp and fbbias at the contract of release 0.2 (the
* shaper designer's scratch cut of those two leaves: M1 = 80 fingers 2u x 0.4u, fold at vdd - 0.25 V),
* `signoff sim signoff/digqpre.toml BENCH --corner C -j 2`; corners listed tt / ss_cold / ss_hot /
* ff_cold / ff_hot. A scratch op deck gives the levels and currents.
* Levels (op): fold 250 / 253 / 259 / 242 / 238 mV below vdd (contract 250 +- 20); sha = sho rest
*   0.660 / 0.651 / 0.644 / 0.688 / 0.660 V (pulse bench: vdd - sha = 540 / 429 / 436 / 632 / 660 mV,
*   row sha_room_rest >= 350); lowest sha with 20 fC at 50 nA 0.316 / 0.316 / 0.329 / 0.309 / 0.311 V
*   (tail, row sha_room_pulse >= 0.30). sha's rest is squeezed from both sides at 1.08 V: XM3 needs
*   fold - sha >= V_DSsat(XM3) + 20 mV (V_DSsat ~4 UT = 0.137 V at 85 C, and ~17 mV more at the
*   injection edge, when the preamp's 1 ns edge lifts shin before the loop answers), while sha must
*   keep 0.30 V + 20 fC swing + 50 nA shift below it.
* Supply current 0.361 mA at tt (scratch op deck, shaper alone on its own supply).
* Whole channel at tt: 6.72 mV/fC at out, peaking 55 ns; Q 0.693 (shaper_q), loop pm 89 deg at 274 MHz.
*
* Structure: NMOS-input folded cascode (XM1 .. XM5), output sha. Bridged-T from sha to shin, unequal
* arms: R1 shin-mid, R2 mid-sha, C3 mid-vss, C2 shin-sha. V_sha/I_shin = (S + s P C3)/(1 + s C2 S +
* s^2 P C2 C3), S = R1 + R2, P = R1 R2: the split at fixed S and P C3 does not change the shape.
* Lift: a degenerated NMOS sink at mid (XMl), a 4:1 copy of a master (XMr) that is fed from a divider
* on vdd: sha = shin + I_L R2 = shin + alpha (b vdd - V_GS(XMr)), b = 0.45, alpha = 4 R2 / R_m = 1.15
* (R_m = Rth + Rrep + Rsr, all rppd, so alpha is a resistor ratio). shin - V_GS(XMr) cancels most of
* shin's corner spread; alpha > 1 adds -0.15 shin, which raises sha at ff (where the swing is largest)
* against ss_hot (where XM3's ceiling is lowest). The lift follows vdd at 0.52 V/V; behind the buffer
* the supply bench reads 0.34 V/V (release 0.1: 0.42). No vdd-free level fits: see the report of the
* shaper's cut (the window at 1.08 V is 0.30 V + swing .. fold - 4 UT, the swing grows 13 % from ss to
* ff, and iref x rppd moves 10 % the wrong way).
* tau1: rppd/MIM lowpass sha -> sho (half MIM, half NMOS gate, so that the gain does not follow the MIM
* corner fully; design review of the plan, case 2).
* Every mirror gate that reaches the signal is filtered (rppd + capacitor, anti-parallel start-up
* diodes). Capacitors on PMOS gates that track vdd go to vdd, on NMOS gates to vss.
* Noise (noise bench, ENC and shares from the per-device spectra): ENC 159 / 138 / 176 / 140 / 188 e-;
*   shaper 109 / 96 / 119 / 97 / 118 e-; at tt RT 52 e-, lift 68 e- (XMl, XRs, XMr below 100 kHz,
*   XRf), tau1 R 39 e-. Below ~100 kHz shin's own error reaches out with gain ~1 (the shaper is
*   DC-coupled), so 1/f and filter noise of the fold current sources and of the lift count.
*
.subckt shaper shin sho ib vdd vss
* ---------------- amplifier ----------------
* input: the contract's 16 fingers of M1's 2u x 0.4u finger at 10.6 uA per finger (170 uA; op: 10.61..10.73 uA)
XM1   fold shin vss vss sg13_lv_nmos w=32u l=0.4u ng=16
* fold source: 31.3 units of XMpb (12u/1u = three 4u/1u fingers at 10 uA): 313 uA = input 170 uA + output branch
* 150 uA - XM5's share; trimmed so that XM1 carries 10.6 uA per finger. W/L 12 at 10 uA: V_DSsat <= 0.21 V at
* the fold's 0.24..0.26 V, margin 51 mV (ff_hot) .. 114 mV (ss_cold); a 4u/1u unit (W/L 4) left 4 mV at ss_hot
* and -9 mV at ff_hot. gm/Id ~8: the source's own noise stays below XM1's
XM2   fold pbf vdd vdd sg13_lv_pmos w=376u l=1u ng=94
* output cascode: 104 fingers, weak inversion at ~155 uA: V_DSsat 0.137 V at ss_hot, near the 4 UT floor
* (832u gives only 5 mV less and adds fold capacitance); margin 37 mV at rest, 20.5 mV at the injection edge (ss_hot)
XM3   sha vcpf fold vdd sg13_lv_pmos w=416u l=0.3u ng=104
* output sink: 27 fingers of XMnb's 6u/4u finger, 146..153 uA (drain at sha, 10 % above the diode's ratio by DIBL);
* 150 uA rather than 100 uA: the preamp's fast edge lifts shin ~26 mV in 1.5 ns at 20 fC, XM1 takes that current
* from XM3, and the fold dips; with more standing current XM3's margin dips 17 mV instead of 21 mV. L=4u: output
* resistance (loop gain 33..34 dB) and low gm
XM4   sha vbnf vss vss sg13_lv_nmos w=162u l=4u ng=27
* lift compensation: 4 units of XMpl = the lift current I_L into fold, so XM1's current does not follow I_L
XM5   fold vplf vdd vdd sg13_lv_pmos w=48u l=1u ng=12
* ---------------- bias from ib (10 uA sunk by the bias block) ----------------
* self-biased low-voltage cascode (gate of XMpcr at ib, 14k from the diode's gate): V_SD(XMpb) = V_SG(XMpb) +
* 10 uA x 14k - V_SG(XMpcr) ~ the fold's 0.25 V, and no loop: the vcp-biased cascode of release 0.1 locked at zero
* current in the start-up bench at ss_cold (vcp at vdd held both cascodes off)
XMpb  f2 pbd vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XMpcr pbd ib f2 vdd sg13_lv_pmos w=36u l=0.3u ng=9
XRsb  pbd ib vss rppd w=1u l=53.8u
* 10 uA copy to the NMOS reference, cascoded like XMpb
XMp2  f3 pbd vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XMp2c vbn ib f3 vdd sg13_lv_pmos w=36u l=0.3u ng=9
* NMOS reference diode, 10 uA in two fingers of 6u/4u: the finger of XM4 and XMnc (one finger = 5 uA; a 3u finger
* for XMnc read 4.1..5.4 uA over corners by its narrow-width threshold)
XMnb  vbn vbn vss vss sg13_lv_nmos w=12u l=4u ng=2
* cascode gate: vcp = vdd - Ic Rc - V_SG(XMpcd), fold = vdd - Ic Rc + V_SG(XM3) - V_SG(XMpcd). XMpcd runs at ~1/3 of
* XM3's current density, so V_SG(XM3) - V_SG(XMpcd) ~ n UT ln 3 grows with T and offsets Rc's 170 ppm/K and Ic's
* rise at hot (fold at ss: 17 mV deeper at hot with a copy at XM3's density, 6 mV with this one). Rc = 55.9k.
XRc   vdd c1 vss rppd w=1u l=215u
XMpcd vcp vcp c1 vdd sg13_lv_pmos w=48u l=0.3u ng=12
* 5 uA sink for the vcp branch (one finger of XMnb); on the unfiltered vbn (release 0.1, failure 26)
XMnc  vcp vbn vss vss sg13_lv_nmos w=6u l=4u ng=1
* ---------------- feedback: bridged-T, unequal arms ----------------
* R1 = 11.6k, R2 = 34.8k (S = 46.4k, R1 = 0.25 S): mid dips ~40..60 mV at 20 fC, so XMl keeps 35 mV at ff_hot
* (R1 = 0.3 S left 11 mV); I_L = (sha - shin)/R2 = 4.8..11.7 uA over corners
XRT1  shin mid vss rppd w=1u l=44.7u
XRT2  mid sha vss rppd w=1u l=134.0u
* C2 ~0.78 pF sets the gain: 15 % below release 0.1 so that sha's 20 fC swing at 50 nA fits between 0.30 V and
* XM3's ceiling at 1.08 V (ss_hot); the 5 fC peak at ss_hot is 30.9 mV (row function >= 30).
* C3 ~2.3 pF: Q 0.688..0.695 from AC (shaper_q); a C3 for 0.70..0.71 raised the ss_hot tail from 0.84 to 1.19 %
XC2   sha shin cap_cmim w=22.57u l=22.57u
XC3   mid vss cap_cmim w=39.0u l=39.0u
* ---------------- lift: current sink at mid ----------------
* divider from vdd: b = 0.45, Thevenin Rth = 56.9k (rppd only); Rrep + Rth + Rsr = R_m = 121k = 4 R2 / 1.15
XRda  vdd la vss rppd w=1u l=486u
XRdb  la vss vss rppd w=1u l=397.6u
XRrep la lb vss rppd w=1u l=224.3u
* master diode at I_L/4, one 4u/4u finger (W/L 1 per 1/4 of I_L, the density of XMl): moderate inversion, so
* sha falls 7 mV from -40 to 85 C at ss (XM3's ceiling falls ~45 mV there); with weak-inversion masters sha rose
* 20..50 mV, with short (0.4u) ones 12 mV. Degenerated by Rsr = 4 Rs.
XMr   lb lb lsr vss sg13_lv_nmos w=4u l=4u ng=1
XRsr  lsr vss vss rppd w=1u l=23.1u
* gate filter: 15k with ~40 pF of NMOS gate, ~1.4 us with the master's output resistance: sho settles by 14.8 us at
* ss_hot in the start-up bench (a second pole of 40 pF and 30k gave 33 us; 70 pF with 15k, and XM2's slower gate
* filter, 22 us).
* In band a 20 mV supply step moves out 2.6 mV within 1 us through this path (0.39 fC, shaper and buffer alone)
XRf   lb lg vss rppd w=0.5u l=28.8u
XCf   vss lg vss vss sg13_lv_nmos w=400u l=10u ng=10
* start-up diodes across Rf (off at small signal)
XMsl1 lb lb lg vss sg13_lv_nmos w=1u l=1u ng=1
XMsl2 lg lg lb vss sg13_lv_nmos w=1u l=1u ng=1
* lift sink: four fingers of XMr (W/L 4 at 4.8..11.7 uA); Rs = 1.5k: at ff_hot mid rests at 0.294 V and dips ~55 mV
* (20 fC at 50 nA),
* V_DS - V_DSsat 35 mV there; wider sinks (W/L 6) lost the temperature slope of the master, more Rs the compliance
XMl   mid lg ls vss sg13_lv_nmos w=16u l=4u ng=4
XRs   ls vss vss rppd w=1u l=5.77u
* copy of the master current into a PMOS diode (unit of XMpb) for the compensation XM5 (4 units)
XMr2  vpl lb lsr2 vss sg13_lv_nmos w=4u l=4u ng=1
XRsr2 lsr2 vss vss rppd w=1u l=23.1u
XMpl  vpl vpl vdd vdd sg13_lv_pmos w=12u l=1u ng=3
* ---------------- tau1 lowpass sha -> sho ----------------
* R1t = 26.5k into ~1.45 pF (0.75 pF MIM + NMOS gate of XCg and of the buffer's follower): tau1 ~38 ns (~2 tauz).
* R1t twice release 0.1's 13.2k (and half the C): at 3..10 MHz R1t is the heaviest load on sha, and the lighter load
* stiffens the virtual ground: ss_hot tail 1.97 % -> 0.90 % at one state of the design (same tau1); costs kT/C
* (tau1 R 27 -> 39 e- at tt)
XR1   sha sho vss rppd w=1u l=102.2u
XCt1  sho vss cap_cmim w=22.3u l=22.3u
XCg   vss sho vss vss sg13_lv_nmos w=5u l=10u ng=1
* ---------------- gate filters: mirror noise kept out of the band ----------------
* XM2's gate: 100k + 15 pF MIM to vdd (and ~3 pF of XM2's gate): ~1.8 us; above the pole the noise at pbf goes as
* 1/(C sqrt R), so this filters better than 260k with 7.4 pF, which took 2.7 us and held start-up to 22 us at ss_hot
XRfa  pbd pbf vss rppd w=0.5u l=192.3u
XCfa  vdd pbf cap_cmim w=100u l=100u
XMsa1 pbd pbd pbf vss sg13_lv_nmos w=1u l=1u ng=1
XMsa2 pbf pbf pbd vss sg13_lv_nmos w=1u l=1u ng=1
* XM4's gate: 200k + 4.1 pF MIM (~1.2 us with XM4's gate)
XRfb  vbn vbnf vss rppd w=0.5u l=385u
XCfb  vbnf vss cap_cmim w=52u l=52u
XMsb1 vbn vbn vbnf vss sg13_lv_nmos w=1u l=1u ng=1
XMsb2 vbnf vbnf vbn vss sg13_lv_nmos w=1u l=1u ng=1
* XM3's cascode gate: 200k + 2 pF MIM to vdd (design review of release 0.1, RV5: vcp tracks vdd, so its capacitor
* goes to vdd; the self-biased bias chain starts the cascode, start-up 11..18 us)
XRfc  vcp vcpf vss rppd w=0.5u l=385u
XCfc  vdd vcpf cap_cmim w=36.5u l=36.5u
XMsc1 vcp vcp vcpf vss sg13_lv_nmos w=1u l=1u ng=1
XMsc2 vcpf vcpf vcp vss sg13_lv_nmos w=1u l=1u ng=1
* XM5's gate: 200k + 2 pF MIM to vdd
XRfd  vpl vplf vss rppd w=0.5u l=385u
XCfd  vdd vplf cap_cmim w=36.5u l=36.5u
.ends shaper
