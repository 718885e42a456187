* buffer -- output source follower of digqpre
.subckt buffer sho out ib vdd vss
* sho: from the shaper's tau1 lowpass; out: sho - V_GS(XMSF), drives the ADC's 1 pF; ib: the bias
* block sinks 10 uA out of this pin
* PMOS diode for the 10 uA from ib; L = 2u to match XMPM, W = 20u keeps V_SG low at ss_cold
XMPD ib  ib  vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* 1:1 copy into the NMOS diode, same finger as XMPD
XMPM nd  ib  vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* NMOS diode, two 10u/4u fingers at 5 uA (the sink's unit): at this density V_GS stays above the
* diode's V_DSsat at ff_hot; L = 4u for the sink's output resistance and matching
XMND nd  nd  vss vss sg13_lv_nmos w=20u l=4u ng=2
* gate filter of the sink: 200k + 2 pF MIM, ~0.4 MHz, keeps the noise of XMPD, XMPM and XMND (x2 by
* the mirror) out of the band; C large enough that R's own filtered noise stays small
XRF nd  ng  vss rppd w=0.5u l=385u
XCF ng  vss cap_cmim w=36.5u l=36.5u
* sink, 2 x XMND = 20 uA: slews out's 2.5 pF faster than the 20 fC pulse falls; undegenerated,
* for room at the lowest out
XMNS out ng  vss vss sg13_lv_nmos w=40u l=4u ng=4
* follower: 16 fingers 10u/1u, weak inversion at 20 uA: low V_GS, so that out keeps room above
* the sink at the lowest sho; its gate is part of tau1's NMOS-gate half. NMOS fingers at most
* 10 um, the widest the model's narrow-width fit backs
XMSF vdd sho out vss sg13_lv_nmos w=160u l=1u ng=16
* 1.5 pF MIM at out: with the ADC's 1 pF, 2.5 pF sets the follower's kT/C noise; the output pole
* stays far above the shaper's band
XCO  out vss cap_cmim w=31.6u l=31.6u
.ends buffer
