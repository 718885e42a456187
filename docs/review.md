# digqpre: review table

The project's table of the design review of the plan (DR1 to DR10 of "digqpre:
design review of the plan"): each finding, the run that the review names,
the figure it gave and the finding's status. Every figure is from the
schematic (release 0.1; no layout is drawn or extracted yet). "signoff run"
is `signoff run signoff/digqpre.toml` of release 0.1 at its five corners
(tt 1.2 V 27 C; ss_cold 1.08 V -40 C; ss_hot 1.08 V 85 C; ff_cold 1.32 V
-40 C; ff_hot 1.32 V 85 C); "vdd sweep" is `signoff sim
signoff/digqpre.toml pulse|decay --corner tt --at vdd=1.08,1.32` (`make dr3`).
Figures are listed tt / ss_cold / ss_hot / ff_cold / ff_hot.

| id | finding | run | figure (schematic) | status |
|---|---|---|---|---|
| DR1 | vg below vss; the I2' sink drops out | pulse bench's operating point at 5 corners (op_vg_v, op_sink_margin_mv, op_m2p_ratio); decay; rf_spread | vg 0.172 / 0.136 / 0.223 / 0.126 / 0.191 V (>= 0.10 V at every corner); sink V_DS - V_DSsat 51 / 40 / 81 / 28 / 48 mV; I(M2')/I2' >= 0.998; rf_spread 1.90 | closed: vg >= 0.10 V and the sink saturated at every corner. The level table's 50 mV margin on vg is not reached (36 mV at ss_cold, 26 mV at ff_cold): a wider unit that raises vg lets M2' leave saturation at ff_hot (block designer's sweep) |
| DR2 | pre out of headroom at 1.08 V, -40 C | tail (20 fC, 50 nA) and linearity at ss_cold | max pre 0.594 V at ss_cold, vdd - max(pre) 486 mV (>= 300, row pre_room); output cascode about 0.18 V over saturation (block bench); INL 0.51 % / 0.19 % at 0 / 50 nA | closed |
| DR3 | va tracks in at one V_DS only | pulse at tt, vdd sweep | va - in +0.007 / +0.017 / +0.025 mV at 1.08 / 1.20 / 1.32 V; Rf 8.35 / 8.42 / 8.52 MOhm (2 % over vdd); at the other corners va - in +1.19 (ss_cold) .. -1.59 mV (ff_hot) | closed: within 2 mV and decay within 10 % over vdd |
| DR4 | a series R1 after M3 breaks the nonlinear pole-zero | linearity and tail at 0 and 50 nA, 5 corners; gain at 50 nA against 0 nA | no R1: C1 and M3 end at shin. INL <= 0.89 % (ff_hot, 0 nA); undershoot <= 1.40 % (ss_hot); linearity slope at 50 nA over 0 nA: +2.9 / +2.1 / +3.4 / +2.0 / +4.1 % | open: the gain at 50 nA is 2 to 4 % above the gain at 0 nA against the review's 1 %. Cause (scratch run at tt, 5 fC, the channel with 0 V probes on C1's and M3's ends): M3 carries k times M2's charge at both leakages (6.4 against 16 x 0.41 fC in the first 60 ns at 0 nA, 50.3 against 16 x 3.16 fC at 50 nA), but shin rises 5.6 mV while pre steps 45 mV, so C1's charge in the first 60 ns falls short (68 fC); at 50 nA more of the charge comes through M3, which does not see shin, and 77.1 fC against 74.5 fC reach shin within 60 ns (over 1 us both 79 fC). The fix is a stiffer virtual ground at shin (the shaper's loop gain is 13 to 20 dB at 3 to 10 MHz). The 100 nA stretch row (swing) reads 3.2 / 2.4 / 4.2 / 2.2 / 5.3 % |
| DR5 | shaper-side noise three times its allowance | noise at tt and ss_hot, ENC share of each leaf printed beside enc_e | ENC 143 e- at tt (<= 160), 160 e- at ss_hot; shares at tt: shaper 90 (the two RT 47), preamp 77, fbcore 63, buffer 51, bias 7 e- | open: RT and lift together ~78 e- at tt against 65 e- (the lift sink's noise sees the flat midpoint-to-sha path from 100 Hz; the shaper's designer puts the floor at ~4kT I_L/(V_Rs + 2nUT), above one RT's). ENC itself is met at every corner |
| DR6 | a PMOS follower shifts up while the pulse goes down | linearity and tail at ss_cold | NMOS source follower; min sha 0.303 V (>= 0.30), min out 0.166 V (>= 0.15), INL 0.51 % at 0 nA, 0.19 % at 50 nA | closed at its run; the margins are thin: sha rests at 0.733 V at ss_hot, 3 mV over the level table's margin (row sha_room_rest, pending) |
| DR7 | the gain row over its limit by physics | pulse at 5 corners; gain_rise, gain_fall in report.json | 8.47 / 8.13 / 7.76 / 9.15 / 8.80 mV/fC; gain_rise 1.080, gain_fall 0.916 | closed: an opposing dependence (half of tau1's capacitance is NMOS gate, which does not follow the MIM corner; hand ratio 1/0.9 x 0.965 = 1.07) keeps gain_rise under 1.10 |
| DR8 | undershoot_pct as first written measures the pulse | pytest on tests/cases/tail_1p5pct.dat; the planted fault M3 = 1 unit | the case reads 1.500 %; with the fault the tail bench reads 20.0 to 29.8 % at the five corners (limit 2 %), caught by signoff's faults check | closed |
| DR9 | peaking reaches 70 ns at ss_hot | pulse at ss_hot and ff_cold | tpeak 62.9 ns at ss_hot, 43.1 ns at ff_cold (window 38..65); 52.6 ns at tt | closed. The budget's preamp rise of <= 10 ns at ss_hot is 10.5 ns on the block designer's channel deck (not a bench of the project) |
| DR10 | recovery from pre below in is slow | startup at 5 corners | 14.9 / 17.4 / 18.3 / 11.7 / 11.1 us (<= 20 us), set by pre | closed, with 1.7 us to spare at ss_hot: no start-up path added |

Other figures of the same signoff run that the level table and the plan's
budgets ask for: ENC 143 / 125 / 160 / 124 / 171 e-; INL at 0 nA 0.54 /
0.51 / 0.47 / 0.64 / 0.89 %, at 50 nA 0.30 / 0.19 / 0.38 / 0.20 / 0.67 %;
undershoot 1.00 / 1.37 / 1.40 / 0.44 / 0.17 %; power 1.71 mW at tt; phase
margin of the preamp 93 to 96 deg at 0.5 and 1 pF, of the shaper 71 to 79 deg,
of fbbias's replica loop 88 deg at tt; Q of the shaper 0.706 at tt.

Shaper amplifier pole (budget <= 3 ns) and the preamp's open-loop gain
(>= 60 dB): loop_shaper crosses over at 400 to 600 MHz; loop_preamp's loop
gain at 1 kHz, a lower bound of the amplifier's open-loop gain, is 61.5 dB
(ff_hot) to 67.5 dB (ff_cold) at 1 pF.

## The level table at tt and at ss_cold

From the same signoff run (pulse bench's operating point at rest; tail bench,
20 fC at 50 nA, for the extremes). The limits are the architecture's level
table, each with its 50 mV margin.

| node | tt rest | tt extreme | ss_cold rest | ss_cold extreme | limit at ss_cold (with margin) | at ss_cold |
|---|---|---|---|---|---|---|
| in | 0.314 V | - | 0.414 V | - | <= 0.48 V (0.43 V) | met with margin |
| va - in, shin - in | +0.02, -0.18 mV | - | +1.19, +0.31 mV | - | within 2 mV | met |
| vg | 0.172 V | - | 0.136 V | - | >= 0.10 V (0.15 V) | limit met, margin 36 of 50 mV |
| pre | 0.314 V | max 0.527 V | 0.414 V | max 0.594 V | <= vdd - 0.30 = 0.78 V (0.73 V) | met with margin |
| sha | 0.762 V | min 0.331 V | 0.723 V | min 0.303 V | rest <= 0.78 V (0.73 V); min >= 0.25 V (0.30 V) | met with margin, by 7 and 3 mV |
| sho | 0.762 V | - | 0.723 V | - | - | - |
| out | 0.495 V | min 0.276 V | 0.380 V | min 0.166 V | >= 0.15 V (0.20 V) | limit met, margin 16 of 50 mV |
