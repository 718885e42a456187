* buffer: output source follower of the digqpre channel (IHP SG13G2, schematic, release 0.2)
* Ports:
*   sho  input, from the shaper's rppd/MIM lowpass (tau1); rests at sha's level, 0.694 / 0.677 / 0.674 /
*        0.724 / 0.701 V at tt / ss_cold / ss_hot / ff_cold / ff_hot; the pulse is negative-going,
*        ~0.19 V deep at 20 fC
*   out  output = sho - V_GS(MSF): rests at 0.469 / 0.366 / 0.455 / 0.486 / 0.558 V; drives the ADC
*        sampling capacitor (1 pF, outside); lowest out with 20 fC at 50 nA 0.280 / 0.180 / 0.277 /
*        0.286 / 0.368 V (tail bench, row out_room_pulse >= 0.15 V); in 20 mismatch samples 0.271..0.283 V
*        at ss_hot, 0.273..0.287 V at tt, 0.172..0.187 V at ss_cold
*   ib   bias input: the bias block SINKS 10 uA out of this pin (NMOS mirror drain);
*        the pin sits at vdd - V_SG(MPD): 0.53 V ss_cold, 0.71 V tt, 0.90 V ff_hot
*   vdd  supply 1.08..1.32 V
*   vss  ground, also the bulk of every NMOS (no isolated p-well for lv NMOS)
* Figures: the schematic channel with the extracted fbcore and the shaper's fourth cut (release 0.2),
* `signoff sim signoff/digqpre.toml BENCH --corner C -j 2` in the fourth cut's run (shaper2), and a
* scratch op deck for levels and currents. The devices are the third cut's; only the figures moved.
* Current from vdd: 10 uA (ib) + 10 uA (MPM -> MND) + 20 uA (sink MNS; 20.4..22.9 uA over corners) = 42 uA
* at tt (scratch op deck)
* Noise: 37 / 32 / 42 / 31 / 42 e- of ENC at tt / ss_cold / ss_hot / ff_cold / ff_hot (noise bench; at tt
* MSF 26, MNS 21, RF 14 e-); the
* follower and its sink make ~gamma kT/C of the output node, broadband (above 10 MHz), not shaped.
* Devices: sg13_lv_nmos / sg13_lv_pmos, one rppd and two cap_cmim. NMOS fingers are kept at 10 um, the
* widest finger the model scaling is trusted with (strong narrow-width term in the
* NMOS model: wider fingers would show a lower V_T that the fit does not back).
.subckt buffer sho out ib vdd vss
* receive the 10 uA from bias: PMOS diode, 5 um fingers, L=2u for matching to MPM;
* W=20u keeps V_SG ~0.55 V at ss_cold so ib stays >= 0.3 V above vss
XMPD ib  ib  vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* 1:1 PMOS mirror into the NMOS diode; same size and finger as MPD (matching)
XMPM nd  ib  vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* NMOS diode, 10 uA: 2 fingers 10u/4u, the unit of the sink (1:2); L=4u for output resistance of the sink
* (DIBL) and matching. Two fingers rather than four (release 0.1): at 5 uA per finger V_GS rises above the
* diode's V_DSsat, margin 19 mV -> 48 mV at ff_hot (margins bench)
XMND nd  nd  vss vss sg13_lv_nmos w=20u l=4u ng=2
* noise filter between the mirror and the sink gate: without it the noise of
* MPD, MPM and MND (x2 by the mirror ratio) is ~45 % of the output noise power;
* 200 kOhm (770 squares of 0.5u rppd) with 2 pF (36.5u x 36.5u MIM) puts the pole
* at ~0.4 MHz, below the 50 ns shaper band; C is large enough that R's own
* filtered noise (sqrt(4kT/R)/(wC)) stays small; no DC drop (no gate current)
XRF nd  ng  vss rppd w=0.5u l=385u
XCF ng  vss cap_cmim w=36.5u l=36.5u
* sink 20 uA = 2x MND (4 fingers of the same unit): V_DS - V_DSsat 62 mV at the lowest out (ss_cold, 20 fC at
* 50 nA; margins bench). Source degeneration (3k, 60 mV) cut its noise by only 2 e- and left it 52 mV under V_DSsat at ss_cold.
* 20 uA slews the 2.5 pF at out (XCO and the ADC's 1 pF) at 8 mV/ns; the 20 fC pulse falls at most 5.8 mV/ns
* (swing bench, ff_cold)
XMNS out ng  vss vss sg13_lv_nmos w=40u l=4u ng=4
* follower: 16 fingers 10u/1u in weak inversion at 20 uA. 160u (release 0.1: 60u) lowers V_GS by ~26 mV, so
* that out stays >= 0.15 V at ss_cold with sho's lower rest level of release 0.2 (third cut: 60u 0.144 V, 160u
* 0.175 V; with the fourth cut's sho 0.180 V).
* Its larger gate (~0.2 pF on sho) is part of tau1's capacitance and of its NMOS-gate half.
XMSF vdd sho out vss sg13_lv_nmos w=160u l=1u ng=16
* 1.5 pF MIM at out: the follower's noise is ~gamma kT/C of out; with 2.5 pF instead of the ADC's 1 pF alone the
* buffer's ENC share fell from 60 to 39 e- at tt; the output pole stays near 40 MHz, far above the shaper's band
* (1 pF here instead of 1.5 pF: +0.3 % gain, +4 e- at ss_hot)
XCO  out vss cap_cmim w=31.6u l=31.6u
.ends buffer
