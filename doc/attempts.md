# Attempts on rows still unmet

Each row of signoff/pending that stays open after design work has its
attempts here: what was tried, on which run, the figure it gave and why it
was not kept. Figures are from the schematic channel with the extracted
fbcore (release 0.2) unless a line says otherwise; corners are named.

## margin_min: the I2' sink (fbbias XMsk1) under the 20 mV margin

The row asks V_DS - V_DSsat >= 20 mV of every signal and mirror device (the
architecture, level table; the design review of release 0.1, RV3). The I2'
sink's V_DS is vg, and vg = va - V_SG(M2'); at ff_cold vg is 0.106 V while
the sink's V_DSsat is 0.097 V. Analysis: with M2' a diode, V_SD(M2') >= 4 UT
at ff_hot (row m2p_saturation) fixes the unit's W/L; V_SG(M2') then falls
0.12 V from ff_cold to ff_hot while in falls 0.065 V, so vg at ff_cold sits
0.056 V under vg at ff_hot. PSP's V_DSsat of an NMOS does not fall under
about 4.3 UT however deep in weak inversion (0.087 V at -40 C, 0.13 V at
85 C: block deck, sg13_lv_nmos at 0.26 uA, widths 2 to 16 um at L = 4.2 um).

1. Sink length matched to a 19-unit diode reference of the same unit
   (front-end designer, release 0.2 cut): L = 4 um left the reference diode
   19 mV at ff_hot; L = 4.2 um (kept) gives the sink 9 / 16 / 18 mV at
   ff_cold / tt / ff_hot and the diode 20 mV; L = 5 um took the sink 2 to
   3 mV lower at every corner.
2. A wider fbcore unit, 2.3u x 4u (vg up, schematic run of the margins
   bench, lead): the sink reads 11.5 / 20.0 / 22.2 mV at ff_cold / tt /
   ff_hot, and V_SD(M2') at ff_hot falls to 4.14 UT (from 4.28), eating the
   other row's room; not kept.
3. Sink and reference four times wider (8u x 4.2u units, deeper in weak
   inversion; margins and decay benches at ff_cold, tt, ff_hot, lead): the
   sink reads 16.4 / 24.4 / 24.1 mV, but the diode reference falls 50 mV
   under V_DSsat at ff_hot (its V_GS 0.076 V) and I2' rises: Rf at ff_hot
   7.73 against 8.80 MOhm. A reference held at a V_DS of its own would need
   a level-shifting loop, and a long-L NMOS mirror whose drains sit far
   apart errs by about 10 % (Design failures, item 55); not kept.

Best figure: 8.9 mV at ff_cold; the sink stays above V_DSsat at every corner
(margins bench).

4. The I2' sink off vg (release 0.4, schematic runs with fbcore's schematic;
   margins bench at the five corners, the crossings of benches/crossings.toml
   named): M2''s drains on their own net vd; the sink (4 units of 2u x 4.2u, off
   a 76-unit reference held at its own V_DS) sits at vd; vg is Rg times the share
   of a PMOS pair (va against vd, ratio 8.5) that holds va - vd at 4.29 / 4.97 /
   4.35 / 5.09 / 4.37 UT (tt / ss_cold / ss_hot / ff_cold / ff_hot). margin_min
   52.5 / 50.0 / 21.3 / 84.7 / 22.8 mV (ss_hot: the preamp's Mc; ff_hot: the sink
   in the 50 nA pulse). Kept. Open at the crossings: the preamp's M4 in the
   20 fC edge (7.9 mV at ss MOS with bcs passives, 85 C; 15.9 mV at ff 1.08 V
   85 C), the sink at ff MOS with wcs passives, 1.32 V, 85 C (14.3 mV: the pair's
   rest point follows Rg's corner), and the preamp's and replica's NMOS sinks
   there (16.2, 16.9 mV).
   Crossings after the replica's change (margins bench, schematic): every
   crossing >= 20 mV but ff_1v08_hot (M4 15.8 mV in the 20 fC edge), ss_bcs_hot
   (M4 7.7 mV; the shaper's XM2 15.5 mV), ff_wcs_hot (the I2' sink 14.0 mV in
   the 50 nA pulse, the replica sink 15.7, the preamp's Mns 16.1: the NMOS sinks'
   degeneration drops 10 % more with wcs passives where pre rests lowest).
   V_SD(M2') 4.06..5.48 UT over all twelve crossings.

## supply_dc and supply_inband: the supply rows of RV5

The rows ask a DC shift of out of at most 0.2 V/V of vdd and an in-band
disturbance of a 20 mV supply step of at most 0.1 fC (the design review of
release 0.1, RV5). The last signoff run reads 0.35 to 0.39 V/V and 0.13 to
0.30 fC. With the shaper's lift divider on a quiet supply (shaper
designer's scratch run) the DC shift is 0.001 to 0.004 V/V: the DC shift is
the lift's alone. Analysis: sha's window at 1.08 V is ceilinged by the
output cascode under the fold (vdd referred) and floored by the output
sink and the 20 fC swing (vss referred); every level source but vdd
(an NMOS V_GS, a PMOS V_SG, iref x rppd) reads high at the slow corners,
where the window needs the level low.

1. Mc's gate capacitor in the preamp returned wholly to vdd (front-end
   designer): the preamp's own in-band charge doubled, 2.05 fC per 20 mV
   at tt against 0.93 fC with it to vss; kept split 1/3 to vdd, 2/3 to vss:
   0.10 to 0.19 fC from the preamp alone (Design failures, item 39).
2. The lift's master four times wider, in weak inversion, divider ratio
   0.39 (shaper designer): 0.33 V/V, but sha moved 33 mV between ss_cold
   and ss_hot: 0.647 V at ss_cold and 0.688 V at ff_cold, under their
   floors of 0.667 and 0.709 V.
3. A 5 uA copy of the bias current into the divider node, ratio 0.26
   (shaper designer): 0.22 to 0.25 V/V, but iref x rppd reads 10 % high at
   the wcs resistor corner: with ss_hot under its ceiling, ff_cold lands
   51 mV under its floor.
4. A linear fit of the level over the five corners from vdd, an NMOS V_GS,
   a PMOS V_SG and iref x rppd (shaper designer): at 0.2 V/V it misses the
   window by 10 to 22 mV; at 0.30 V/V it fits with 2 to 14 mV to spare.

In-band: with the lift quiet the channel still reads 0.118 fC at tt and
0.221 fC at ff_hot, mostly the front end's (attempt 1). Best figures: 0.35
V/V (tt, ss_hot) and 0.13 fC (ss_cold). Reaching 0.2 V/V needs a
process-free reference of about 0.5 V within 15 mV, which the channel does
not have.

## rf_spread and va - in in mismatch (RV6)

The review of release 0.3 found va - in spanning -4.8..+6.0 mV over mismatch
samples and Rf 11.77 / 4.91 MOhm over the samples of ss_hot and ff_cold. The
target: every sample |va - in| <= 2 mV, and the largest Rf over the smallest
over both corners' samples <= 2.0 (decay bench, 20 samples at each corner,
schematic with fbcore's schematic).

1. The release 0.3 replica (one M1 finger), with the I2' sink of attempt 4 on
   margin_min: va - in sigma 3.1 mV (-6.8..+6.0), Rf 11.0 / 4.74 = 2.32.
2. 16 of M1's fingers fed by 36 of M4's fingers at M4's degeneration per
   finger, the I2' sink four units (kept): va - in sigma 1.82 mV (ss_hot) and
   1.64 mV (ff_cold), -3.6..+2.8 mV; Rf 10.76 / 5.37 = 2.00 (Rf's sigma is
   mostly va - in: 4.3 % at ss_hot, 6.3 % at ff_cold). Nominal va - in within
   0.4 mV at the five corners; power 1.89 mW at tt (idle bench).
   Analysis: the threshold mismatch of 16 fingers (3.9 mV / sqrt(16 x 0.8 um2)
   = 1.09 mV) against M1 (0.49 mV), and each chain's own diode Mb (8 um2 PMOS,
   ~0.7 % of M4's current, ~0.66 mV each in va and in), add to ~1.6 mV. Every
   sample within 2 mV needs sigma <= ~0.8 mV: about 48 fingers (0.5 mA) and the
   replica fed from the preamp's own Mb (its M4 gate), or va taken from in itself
   through a DC buffer with large input devices.
3. The replica of attempt 2 on the preamp's own mirror chain (kept): the
   preamp's filtered gates of M4, Mns and Mc (pbf, nbf, vcp) wired to fbbias's
   M4r, Mnsr and Mccr, so that only the replica's devices mismatch M1's branch:
   va - in sigma 1.22 mV (ss_hot) and 1.14 mV (ff_cold), -2.63..+1.42 mV; Rf
   10.74 / 5.53 = 1.94 over both corners' samples. What is left is the threshold
   mismatch of the 16 fingers against M1 (1.09 and 0.49 mV): every sample within
   2 mV needs about 48 fingers (0.5 mA more, beyond the power the peak hold of
   release 0.5 leaves), or va from in itself through a DC buffer.

## pole-zero: k = C1 / cf_eff within 2 % of kdc0 (RV8)

The model bench reads k = 14.67 against kdc0 = 15.99 at tt (cf_eff 110 fF):
the preamp's open-loop gain is 51 dB at tt, 48 dB at ff_hot (loop_preamp).
Cause, from the operating point at tt (schematic): gm(M1) = 11.3 mS; the fold
node's conductance (M1 and M4, 0.72 mS) against Mc's 2.35 mS passes 77 % of
M1's current into Mc; at pre, Mc's cascode gives ~290 kOhm and the sink Mns
r_o (1 + gm Rsn) = 13.6 kOhm x 3.04 = 41.5 kOhm: the sink sets the output
resistance (36 kOhm together), so a cascode on M1 or a stiffer fold adds
little (~1 dB by the same figures).

1. Mns, Mnd and their units at L = 6 um (width x3, same density; op at tt and
   ff_hot, scratch deck): gds(Mns) 73 -> 52 uS (DIBL-limited), ~+2.5 dB, the
   sink's margin at ff_hot 37 -> 35 mV. Not kept: far from the 60 dB.
   By the same figures, half the output branch's current gives ~+4 dB. A
   cascoded or gain-boosted sink needs more than pre's 0.30 V rest at ff_hot
   (two saturated NMOS with 20 mV each), so the sink's stack, not a device
   size, is what stands between the preamp and 60 dB.
