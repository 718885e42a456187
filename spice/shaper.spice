* shaper -- digqpre semi-Gaussian shaper (IHP SG13G2), second cut (schematic)
*
* Ports (in this order):
*   shin  input, virtual ground at the DC level of the preamp input `in`
*         (= V_GS of the M1 finger at 10.625 uA/finger, drain at vdd-0.20 V:
*         0.314 V tt, 0.415 V ss_cold, 0.218 V ff_hot; shin - in within +-1 mV at
*         every corner). Receives k*i_in from polezero.C1 and fbcore.M3; signal current flows INTO shin.
*   sho   output to the buffer: rests at sha's rest level, NEGATIVE-going pulse
*         (8.47 mV/fC at out at tt, whole channel).
*   ib    bias input: the bias block sinks 10 uA out of this pin (node at vdd - V_SG(XMpb)
*         ~0.55 V at ss_cold, >= 0.3 V at every corner).
*   vdd, vss  supplies.
* Figures: the signoff run of release 0.1 (schematic), unless a line names another run.
* Levels (channel, pulse/tail benches): sha = sho rest 0.723 ss_cold (limit vdd-0.35 = 0.73), 0.733 ss_hot,
*   0.762 tt, 0.799 ff_cold, 0.793 ff_hot: sha = Vth(divider, 0.553*vdd) + shin - V_GS(XMr).
*   sha falls ~2.2 x the sho peak plus k*Ileak*(R1+R2) with leakage (min 0.303 V at ss_cold, 20 fC, 50 nA).
* Supply current 0.347 mA at tt (transient, whole channel, scratch/ish.sp): fold source 275 uA, lift
*   divider + master + copy ~35 uA, bias branches incl. the 10 uA of ib.
* Whole channel at tt: 8.47 mV/fC at out, peaking 52.6 ns, Q = 0.706 from AC (shaper_q bench: v(sha)/i(shin),
*   2nd-order fit up to 5 MHz, lift included), shaper loop pm 74 deg (loop_shaper).
*
* Structure: NMOS-input folded cascode (input finger = M1's finger at M1's current per finger,
* fold node at vdd-0.20 V so that shin = in), output sha. Bridged-T from sha to shin, unequal arms:
* R1 shin-mid, R2 mid-sha, C3 mid-vss, C2 shin-sha. Transfer V_sha/I_shin =
* (S + s P C3)/(1 + s C2 S + s^2 P C2 C3), S = R1+R2, P = R1*R2: for fixed S and P*C3 the split R1/R2
* does not change the shape, so R1 = 0.3 S (small) keeps mid's dip during the pulse small and the lift's
* current I_L = (sha - shin)/R2 low (7 uA ss_cold .. 16 uA ff_hot). Lift: an rppd-degenerated NMOS sink at mid, mirrored 1:1 from a
* master that sees the rest level it must make (divider from vdd, Thevenin 20k; Rth + Rrep + Rsr = R2).
* Every mirror gate that reaches the signal is filtered (rppd + capacitor, anti-parallel start-up diodes).
* Lowpass R1t/(MIM + NMOS gate) from sha to sho, tau1 = 2.2*tauz.
* Noise (tt, whole channel, .noise at out 100 Hz..2 GHz, ENC 143 e-): shaper 90 e- (RT 47 e-); with the
*   first-cut preamp (helper run, ENC 155 e-) the shaper's 97 e- were: lift sink Rs 56 and
*   Ml 29 (mid -> sha is flat from 100 Hz, the floor is ~4kT*I_L/(V_Rs + 2nUT)), R2 33, R1 38, tau1 R 24,
*   fold source (XRfa 24, XMpb 21, XM2 19).
*
.subckt shaper shin sho ib vdd vss
* ---------------- amplifier ----------------
* input: 16 fingers of M1's 5u x 0.3u finger at ~10.6 uA/finger (~170 uA) -> shin = in at DC (+-1 mV over corners)
XM1   fold shin vss vss sg13_lv_nmos w=80u l=0.3u ng=16
* fold source: 27.5 units of Mpb (275 uA = input + XM4's ~105 uA), trimmed so that shin - in is centred; gate filtered (pbf)
XM2   fold pbf vdd vdd sg13_lv_pmos w=275u l=0.5u ng=55
* output cascode: 26 fingers at ~5 uA/finger (~105 uA + lift); weak inversion so it stays saturated at V_SD(fold-sha) >= 0.16 V
XM3   sha vcpf fold vdd sg13_lv_pmos w=104u l=0.3u ng=26
* output sink: 10 units of Mnb (~105 uA); L=4u: output resistance for ~39 dB DC loop gain and low gm (noise);
* gate filtered (vbnf): its noise enters as the amplifier's series noise, which reaches sha with gain >= 1 from 100 Hz
XM4   sha vbnf vss vss sg13_lv_nmos w=60u l=4u ng=10
* lift compensation: 1 unit of Mpl = the lift current into fold, so the input current does not follow I_L over corners
XM5   fold vplf vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
* ---------------- bias from ib (10 uA sunk by the bias block) ----------------
* low-voltage cascode pair: Mpb at V_SD = 0.2 V like XM2 (gate at ib = drain of Mpcr) -> ratio 27.5
XMpb  f2 ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMpcr ib vcp f2 vdd sg13_lv_pmos w=8u l=0.3u ng=2
* 10 uA copy to the NMOS reference (cascoded like Mpb so that the ratio holds)
XMp2  f3 ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMp2c vbn vcp f3 vdd sg13_lv_pmos w=8u l=0.3u ng=2
* NMOS reference diode, 10 uA, unit of XM4
XMnb  vbn vbn vss vss sg13_lv_nmos w=6u l=4u ng=1
* cascode gate: vcp = vdd - Ic*Rc - V_SG(replica at XM3's density) -> fold = vdd - 0.20 V
XRc   vdd c1 vss rppd w=1u l=171u
XMpcd vcp vcp c1 vdd sg13_lv_pmos w=4u l=0.3u ng=1
* 5 uA sink for the vcp branch (half unit of Mnb); on the UNFILTERED vbn: with vbnf the vcp/vbn loop (XMp2c's gate is vcp)
* took ~5 us to leave its low-current state at ss_cold start-up; its noise reaches XM3 only through the vcpf filter
XMnc  vcp vbn vss vss sg13_lv_nmos w=3u l=4u ng=1
* ---------------- feedback: bridged-T, unequal arms ----------------
* R1 = 16.7k, R2 = 39.1k (S = 55.8k, P = 0.65e9): mid dips only ~0.3 x S's share, so the lift sink stays nearly saturated
* (shaper-alone INL 0.95 % -> 0.27 % at ff_hot vs equal arms); I_L = (sha - shin)/R2 (7..16 uA)
XRT1  shin mid vss rppd w=1u l=65.0u
XRT2  mid sha vss rppd w=1u l=151.6u
* C2 ~0.66 pF sets the gain (7 % below the first cut at tt, so that sha fits 0.30..0.73 V at ss_cold);
* C3 ~1.7 pF: Q = sqrt(P*C3/C2)/S' = 0.706 measured with the sink's r_out (~0.4 MOhm, S' = 57.5k) and the amplifier
XC2   sha shin cap_cmim w=20.6u l=20.6u
XC3   mid vss cap_cmim w=33.4u l=33.4u
* ---------------- lift: current sink at mid ----------------
* divider from vdd: Vth = 0.553*vdd, Thevenin 20.0k (rppd only: no MOS noise in the level; ratio tracks exactly)
XRda  vdd la vss rppd w=1u l=140.4u
XRdb  la vss vss rppd w=1u l=173.7u
* Rrep = 12.5k: Rth + Rrep + Rsr = R2 (39.0k) -> with Ml = Mr, Rs = Rsr: sha = Vth + shin - V_GS(Mr)
XRrep la lb vss rppd w=1u l=48.6u
* master diode: 16 x 5u x 1u, weak inversion (V_GS follows shin's corner spread better than a short finger at high density,
* L=1u for 1/f; L=2u tracked worse: ss_cold sha +40 mV); degenerated by Rsr = Rs
XMr   lb lb lsr vss sg13_lv_nmos w=80u l=1u ng=16
XRsr  lsr vss vss rppd w=1u l=25.23u
* gate filter: Rf = 5k with an NMOS gate cap of 66..80 pF at lg = 0.25..0.35 V (AC, tt and ff_hot; 54..72 pF ss_cold):
* kT/C at the sink gate is what is left
* (mid -> sha is flat, so a filter pole only helps the master's noise above it); Rf small for start-up (sho <= 10 us ss_cold)
XRf   lb lg vss rppd w=1u l=19.4u
XCf   vss lg vss vss sg13_lv_nmos w=720u l=10u ng=18
* start-up diodes across Rf (off at small signal)
XMsl1 lb lb lg vss sg13_lv_nmos w=1u l=1u ng=1
XMsl2 lg lg lb vss sg13_lv_nmos w=1u l=1u ng=1
* lift sink: copy of Mr; Rs = 6.5k (ff_hot: ls 0.097, V_DS 0.12 V = 4 UT at 85 C at rest): larger Rs = less noise, less compliance
XMl   mid lg ls vss sg13_lv_nmos w=80u l=1u ng=16
XRs   ls vss vss rppd w=1u l=25.23u
* copy of the lift current into a PMOS diode for the compensation XM5
XMr2  vpl lb lsr2 vss sg13_lv_nmos w=80u l=1u ng=16
XRsr2 lsr2 vss vss rppd w=1u l=25.23u
XMpl  vpl vpl vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
* ---------------- tau1 lowpass sha -> sho ----------------
* R1t*Ct1 = 2.2*tauz: R1t = 13.2k, Ct1 ~3 pF = 1.5 pF MIM + 1.5 pF NMOS gate (the gate part does not follow the MIM corner
* and opposes the 1/C_MIM gain dependence, issue 4 case 2; gate at sho >= 0.45 V so in inversion). kT/Ct1 ~24 e-
XR1   sha sho vss rppd w=1u l=51.1u
XCt1  sho vss cap_cmim w=31.6u l=31.6u
XCg   vss sho vss vss sg13_lv_nmos w=12.5u l=10u ng=1
* ---------------- gate filters: mirror noise kept out of the band ----------------
* XM2's gate: 130k + 7.4 pF MIM to vdd (1 us): reference noise x27.5 would reach fold; tau set by start-up (2 us gave sho 14 us)
XRfa  ib pbf vss rppd w=0.5u l=250u
XCfa  vdd pbf cap_cmim w=70u l=70u
XMsa1 ib ib pbf vss sg13_lv_nmos w=1u l=1u ng=1
XMsa2 pbf pbf ib vss sg13_lv_nmos w=1u l=1u ng=1
* XM4's gate: 200k + 4.1 pF MIM (0.8 us)
XRfb  vbn vbnf vss rppd w=0.5u l=385u
XCfb  vbnf vss cap_cmim w=52u l=52u
XMsb1 vbn vbn vbnf vss sg13_lv_nmos w=1u l=1u ng=1
XMsb2 vbnf vbnf vbn vss sg13_lv_nmos w=1u l=1u ng=1
* XM3's cascode gate: 200k + 2 pF MIM (0.4 us)
XRfc  vcp vcpf vss rppd w=0.5u l=385u
XCfc  vcpf vss cap_cmim w=36.5u l=36.5u
XMsc1 vcp vcp vcpf vss sg13_lv_nmos w=1u l=1u ng=1
XMsc2 vcpf vcpf vcp vss sg13_lv_nmos w=1u l=1u ng=1
* XM5's gate: 200k + 2 pF MIM to vdd
XRfd  vpl vplf vss rppd w=0.5u l=385u
XCfd  vdd vplf cap_cmim w=36.5u l=36.5u
.ends shaper
