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
   (block deck and margins bench of the release 0.2 cut): L = 4 um left the reference diode
   19 mV at ff_hot; L = 4.2 um (kept) gives the sink 9 / 16 / 18 mV at
   ff_cold / tt / ff_hot and the diode 20 mV; L = 5 um took the sink 2 to
   3 mV lower at every corner.
2. A wider fbcore unit, 2.3u x 4u (vg up, schematic run of the margins
   bench): the sink reads 11.5 / 20.0 / 22.2 mV at ff_cold / tt /
   ff_hot, and V_SD(M2') at ff_hot falls to 4.14 UT (from 4.28), eating the
   other row's room; not kept.
3. Sink and reference four times wider (8u x 4.2u units, deeper in weak
   inversion; margins and decay benches at ff_cold, tt, ff_hot): the
   sink reads 16.4 / 24.4 / 24.1 mV, but the diode reference falls 50 mV
   under V_DSsat at ff_hot (its V_GS 0.076 V) and I2' rises: Rf at ff_hot
   7.73 against 8.80 MOhm. A reference held at a V_DS of its own would need
   a level-shifting loop, and a long-L NMOS mirror whose drains sit far
   apart errs by about 10 % (Design failures, item 55); not kept.

Best figure: 8.9 mV at ff_cold; the sink stays above V_DSsat at every corner
(margins bench).

## supply_dc and supply_inband: the supply rows of RV5

The rows ask a DC shift of out of at most 0.2 V/V of vdd and an in-band
disturbance of a 20 mV supply step of at most 0.1 fC (the design review of
release 0.1, RV5). The last signoff run reads 0.35 to 0.39 V/V and 0.13 to
0.30 fC. With the shaper's lift divider on a quiet supply (supply bench,
scratch run) the DC shift is 0.001 to 0.004 V/V: the DC shift is
the lift's alone. Analysis: sha's window at 1.08 V is ceilinged by the
output cascode under the fold (vdd referred) and floored by the output
sink and the 20 fC swing (vss referred); every level source but vdd
(an NMOS V_GS, a PMOS V_SG, iref x rppd) reads high at the slow corners,
where the window needs the level low.

1. Mc's gate capacitor in the preamp returned wholly to vdd (supply bench,
   scratch run): the preamp's own in-band charge doubled, 2.05 fC per 20 mV
   at tt against 0.93 fC with it to vss; kept split 1/3 to vdd, 2/3 to vss:
   0.10 to 0.19 fC from the preamp alone (Design failures, item 39).
2. The lift's master four times wider, in weak inversion, divider ratio
   0.39 (supply bench, scratch run): 0.33 V/V, but sha moved 33 mV between ss_cold
   and ss_hot: 0.647 V at ss_cold and 0.688 V at ff_cold, under their
   floors of 0.667 and 0.709 V.
3. A 5 uA copy of the bias current into the divider node, ratio 0.26
   (supply bench, scratch run): 0.22 to 0.25 V/V, but iref x rppd reads 10 % high at
   the wcs resistor corner: with ss_hot under its ceiling, ff_cold lands
   51 mV under its floor.
4. A linear fit of the level over the five corners from vdd, an NMOS V_GS,
   a PMOS V_SG and iref x rppd (operating points of a scratch deck): at 0.2 V/V it misses the
   window by 10 to 22 mV; at 0.30 V/V it fits with 2 to 14 mV to spare.
5. A level free of vdd with the present swing (analysis on the tail,
   pulse and margins benches at the five corners and the crossings of
   benches/crossings.toml, schematic fbcore, release 0.4). sha's rest must
   sit above 0.30 V plus its excursion with 20 fC at 50 nA (0.33..0.40 V:
   about twice the final peak, since tau1 follows the amplifier, plus the
   leakage's k I_leak S) and under both vdd - 0.35 V and XM3's room under
   the fold through the injection edge. At 1.08 V this leaves ss_cold
   0.657..0.730, ss_hot 0.629..0.694, ff MOS cold (bcs) 0.690..0.730, ff
   MOS hot (bcs) 0.648..0.704, ss MOS with bcs cold 0.687..0.730 and hot
   0.643..0.715, ff MOS hot with wcs 0.633..0.682 V; at 1.32 V the cold
   floors reach 0.698 V. A level free of vdd must then lie within
   0.698..0.730 V cold and 0.648..0.682 V hot at every MOS and passive
   corner: 32 and 34 mV for the whole process spread of its reference,
   against a 3 sigma of ~13 mV of sha's lowest level in 20 mismatch
   samples (ff MOS, 1.08 V, 85 C). Not built: the window is the swing's,
   and the present level misses it at ff MOS and 1.08 V (lowest sha 0.236
   and 0.262 V, row sha_room_pulse) whatever its vdd slope.
6. Gain after sha, so that sha swings about half (analysis, not built):
   the bridged-T at half S and twice C2 and C3 (same tau0, Q, and sha's
   swing halved), then a non-inverting stage of gain 2 set by a resistor
   ratio, before tau1 so that tau1 filters its noise. Its cost by hand: RT's
   share x sqrt 2 (52 -> ~74 e- at tt), the stage's own white noise through
   tau1 alone ~25..40 e- at 1 mS of input gm, ~0.1 mA; an input pair must
   take sha from ~0.50 V down to 0.30 V at 1.08 V, which an NMOS pair
   (V_GS + V_DSsat ~0.55 V at ss_cold) misses and a wide PMOS pair (at
   most vdd - V_SG - V_DSsat ~0.43..0.51 V) meets with no margin; its loop is not crossed by the loop
   bench's break point (the gate of XM1), so its stability would need a
   bench of its own. Not built in this release.
7. tau1 before the amplifier, so that sha is the final shape (built in a
   scratch copy and run: pulse, tail and noise benches at tt, release 0.4's
   leaves with the extracted fbcore): a 23.4 kOhm rppd in series with C1
   (R C1 = 38 ns) in the pole-zero, the shaper's tau1 resistor and
   capacitors taken out (sho = sha). sha's swing per mV at out fell by
   ~20 % (lowest sha 0.375 V at tt with 20 fC at 50 nA, out's 20 fC peak
   234 mV against ~142 mV), but ENC rose from 157 to 181 e- at tt: the
   series resistor adds 55 e- (its noise drives C1 = k Cf, an input series
   noise of e_n Cf / C_in), and RT's share rose from 52 to 79 e- since
   nothing filters the shaper's own noise after sha any more; and the
   undershoot after 20 fC at 50 nA read 6.9 %: at 50 nA M3 carries the
   charge within ~80 ns, straight into shin past the new pole, so the
   shaper's zero shows. Not kept (ENC would pass 200 e- at ff_hot; the
   undershoot row fails).

In-band: with the lift quiet the channel still reads 0.118 fC at tt and
0.221 fC at ff_hot, mostly the front end's (attempt 1). Best figures: 0.35
V/V (tt, ss_hot) and 0.13 fC (ss_cold). Reaching 0.2 V/V needs a
process-free reference of about 0.5 V within 15 mV, which the channel does
not have.
