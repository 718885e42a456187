* buffer: output source follower of the digqpre channel (IHP SG13G2, schematic)
* Ports:
*   sho  input, from the shaper's rppd/MIM lowpass (tau1); rests at 0.72 V (ss_cold),
*        0.76 V (tt), 0.80 V (ff_cold) in the channel (signoff run of release 0.1);
*        the pulse is negative-going, up to ~0.25 V deep
*   out  output = sho - V_GS(MSF); drives the ADC sampling capacitor (1 pF, outside)
*   ib   bias input: the bias block SINKS 10 uA out of this pin (NMOS mirror drain);
*        the pin sits at vdd - V_SG(MPD): 0.53 V ss_cold, 0.71 V tt, 0.91 V ff_hot
*   vdd  supply 1.08..1.32 V
*   vss  ground, also the bulk of every NMOS (no isolated p-well for lv NMOS)
* Current from vdd: 10 uA (ib) + 10 uA (MPM -> MND) + 20 uA (sink MNS) = 40 uA nominal
* Devices: sg13_lv_nmos / sg13_lv_pmos, one rppd and one cap_cmim (noise filter). NMOS fingers are kept at 10 um, the
* widest finger the model scaling is trusted with (strong narrow-width term in the
* NMOS model: wider fingers would show a lower V_T that the fit does not back).
.subckt buffer sho out ib vdd vss
* receive the 10 uA from bias: PMOS diode, 5 um fingers, L=2u for matching to MPM;
* W=20u keeps V_SG ~0.55 V at ss_cold so ib stays >= 0.3 V above vss
XMPD ib  ib  vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* 1:1 PMOS mirror into the NMOS diode; same size and finger as MPD (matching)
XMPM nd  ib  vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* NMOS diode, 10 uA: 4 fingers 10u/4u, the unit of the sink (1:2); L=4u for
* output resistance of the sink (DIBL) and matching
XMND nd  nd  vss vss sg13_lv_nmos w=40u l=4u ng=4
* noise filter between the mirror and the sink gate: without it the noise of
* MPD, MPM and MND (x2 by the mirror ratio) is ~45 % of the output noise power;
* 200 kOhm (770 squares of 0.5u rppd) with 2 pF (36.5u x 36.5u MIM) puts the pole
* at ~0.4 MHz, below the 50 ns shaper band; C is large enough that R's own
* filtered noise (sqrt(4kT/R)/(wC)) stays small; no DC drop (no gate current)
XRF nd  ng  vss rppd w=0.5u l=385u
XCF ng  vss cap_cmim w=36.5u l=36.5u
* sink 20 uA = 2x MND (8 fingers of the same unit): weak inversion, V_DSsat ~0.10 V
* at ss_cold (PSP vdss), so V_DS >= V_DSsat + 50 mV down to out ~0.155 V; 20 uA slews 1 pF at 20 mV/ns (the
* 50 ns semi-Gaussian at 0.25 V needs ~9 mV/ns on its falling edge)
XMNS out ng  vss vss sg13_lv_nmos w=80u l=4u ng=8
* follower: wide and moderately long (6 fingers 10u/1u) so that it runs in weak
* inversion at 20 uA (V_GS ~0.32 V at ss_cold with V_SB = 0.2 V) while its gate
* area (60 um2) keeps the input capacitance ~0.09 pF; L=1u rather than longer:
* longer L costs input capacitance faster than it lowers V_GS
XMSF vdd sho out vss sg13_lv_nmos w=60u l=1u ng=6
.ends buffer
