# digqpre: review table

The project's table of the design reviews: DR1 to DR10 of "digqpre: design
review of the plan", RV1 to RV5 of its "Review of release 0.1" and RV6 to
RV9 of its "Review of release 0.3", and the faults found in the channel as
signed off (INL1). Each finding has the run that the
review names, the figure it gives and its status. The figures of RV6 to
RV9 are from release 0.4 (their section says which run); those of RV1 to
RV5 and DR1 to DR10 are from release 0.2: the leaves' schematics with
fbcore's extracted layout (C only, layout/fbcore.py), in `signoff run
signoff/digqpre.toml` at its five corners (tt 1.2 V 27 C; ss_cold 1.08 V
-40 C; ss_hot 1.08 V 85 C; ff_cold 1.32 V -40 C; ff_hot 1.32 V 85 C), unless a
line names another run. "vdd sweep" is `signoff sim signoff/digqpre.toml
pulse|decay --corner tt --at vdd=1.08,1.32` (`make dr3`). Figures are listed
tt / ss_cold / ss_hot / ff_cold / ff_hot.

## Review of release 0.3 (RV6 to RV9)

Figures from the signoff run of release 0.4 (`signoff run
signoff/digqpre.toml` in CI's `bash .ci/run` on a clean clone of main at
f6f7aa3, 2026-12-23 23:56 UTC; schematic leaves with fbcore's extracted
layout, the five corners, listed tt / ss_cold / ss_hot / ff_cold /
ff_hot), and
from make crossings (doc/records/crossings.md, the same leaves; the
circuits of release 0.3 in doc/records/crossings-0.3.md) where a line
says so. The tables further down keep the figures of the runs they name.

| id | finding | run | figure (schematic, extracted core) | status |
|---|---|---|---|---|
| RV6 | Rf varies from channel to channel more than over corners (va - in -4.8..+6.0 mV in mismatch) | decay with 20 fixed-seed samples at ss_hot and at ff_cold: rows va_in_mismatch (every sample's \|va - in\| at rest) and the goal rf_mismatch_spread (largest Rf over the smallest across both corners' samples) | \|va - in\| at most 3.33 mV at ss_hot and 2.68 mV at ff_cold (the same benches on release 0.3's circuits: -7.7..+12.2 mV); Rf 9.11..10.93 MOhm at ss_hot, 5.25..6.72 MOhm at ff_cold: 2.08 (3.29 on release 0.3's circuits, scratch bench of the same deck); nominal va - in -0.20 / -0.18 / -0.36 / -0.04 / -0.23 mV | open (pending, three attempts): the replica is 16 of M1's fingers on the preamp's own mirror chain, so only its fingers' thresholds mismatch M1; 2 mV in every sample needs ~48 fingers (0.5 mA more) |
| RV7 | the crossings eat the gain and level margins | make crossings: pulse, shaper_q, tail, margins, supply, decay at tt and twelve crossings (ss MOS at 1.32 V; ff MOS at 1.08 V; ss MOS with bcs and ff MOS with wcs passives; tt with wcs and bcs) | gain over tt's 0.912..1.099 (1.101 on release 0.3's circuits at ss MOS, bcs, -40 C, 1.32 V); the I2' sink >= 25.8 mV at every crossing (11.7 before); the shaper's XM2 29 mV (15.5 before); lowest sha (make crossings at commit 6b13a00, C1 at 17 units) 0.228 / 0.255 V at ff MOS 1.08 V cold / hot, 0.272 V at ss MOS bcs cold, 0.289 V at ff MOS wcs 1.08 V hot (row 0.30 V); the preamp's M4 8.5 mV at ss MOS bcs 85 C and 17.2 mV at ff MOS 1.08 V 85 C (20 mV) | open on the cases listed in signoff/pending (crossings-sha-room, crossings-margin, and the supply and pole-zero rows, which miss at every crossing as at the corners); the rest met. The passive crossings cannot be rows: a row's `at` sets vdd and temp, not the MOS or passive corner |
| RV8 | the pole-zero leaves ~10 % of the charge on a ~1 us tail | model bench (row pz_k: \|k / kdc0 - 1\|); pulse bench (row pz_residual: out 0.5 us after 5 fC, of the peak) | with C1 at 17 units (signoff run of the channel, 2026-12-24 17:06 UTC): k / kdc0 off by 2.55 / 0.68 / 2.90 / 2.37 / 5.60 %; pz_residual 0.36 / 0.22 / 0.45 / 0.27 / 0.53 % | open (pending, five attempts): C1 at 17 units answers cf_eff's mean excess over Cf; its spread over corners follows the preamp's open-loop gain (~50 dB), set by its one sink under pre (r_o (1 + gm Rsn) ~41 kOhm); halving the branch's current reaches 4.7 % but costs margin_min at ss_hot, 30 uA reaches 3.0 % but puts tpeak at 70.6 ns at ss_hot |
| RV9 | project files name who did the work; sources begin with stale figures and history | the before-stop check of project words (git grep over the tree); a read of every leaf, bench and document | no file names who did the work or why it was asked; every leaf (spice/*.spice) begins with its title line, ports on the .subckt line, short reasons beside the devices, no run figures; history moved to Design failures (items 77 to 93 for this release) | closed |

Other findings of the same run: margin_min 53.8 / 50.2 / 21.4 / 86.2 /
25.1 mV (met at every corner: the I2' sink sits at M2''s drains vd, held
4.3..4.7 UT below va by fbbias's vg loop, phase margin 65.8..69.4 deg,
row pm_vg; the I2' reference's own loop 89..93 deg, row pm_mr); supply_dc
0.35..0.39 V/V and supply_inband 0.147..0.211 fC (RV5, open); the gain at
tt over vdd 0.9857 / 1.0119 of its 1.2 V value at 1.08 / 1.32 V (goals
gain_vdd_fall and gain_vdd_rise, 0.99 / 1.01, open); ENC 156.5 / 137.2 /
172.4 / 138.8 / 175.4 e- (stretch 150 missed at tt, ss_hot, ff_hot);
power 1.88 mW at tt (fbbias's replica and loop ~0.21 mA, against the
architecture's 0.05 mA budget for the block; the channel's 2.4 mW holds).
The preamp's and fbbias's ports grew beyond the architecture's table:
preamp `in pre ib pbf nbf vcp vdd vss` (its filtered gates shared with the
replica), fbbias `va vg vd ib pbf nbf vcp vdd vss`, fbcore `in pre shin vg
va vd vss`.

## Faults found in the channel as signed off

| id | finding | run | figure (schematic, extracted core) | status |
|---|---|---|---|---|
| INL1 | low: INL 1.09 % with fast MOS, bcs passives, 1.08 V, -40 C | linearity, 1 fC grid (row inl_ff_1v08_cold) | 0.754 % (0.537 % at 50 nA) | closed: C1 at 17 units (Design failures, items 94, 95) |

## Review of release 0.1 (RV1 to RV5)

| id | finding | run | figure (schematic, extracted core) | status |
|---|---|---|---|---|
| RV1 | above full scale the output folds back | overload bench: 5, 10, 20, 40, 60, 100, 150, 200 fC 10 us apart, then 5 fC 5 us after 200 fC; rows overload_monotonic, overload_recovery | largest fall of the peak 0 at every corner (200 fC reads 435 mV at tt against 131 mV for 20 fC); the 5 fC pulse after 200 fC within 0.030 / 0.023 / 0.023 / 0.044 / 0.047 %; largest V_SG of M2 and M3 0.88 / 0.91 / 0.84 / 0.98 / 0.76 V | closed by its run: the 2u x 4u unit (W/L 0.5) sinks 71 to 157 uA at 200 fC, within what the output stage gives, and pre never falls below in. The architecture's "M2 and M3 stay out of strong inversion" is not met above ~60 fC: a clamp that is off at pre - in = 0.32 V (20 fC on 50 nA) and on by 0.45 V is beyond a MOS's 70 to 90 mV per decade (analysis in Design failures, item 31) |
| RV2 | M2' out of saturation at ff_hot; Rf follows the threshold there | margins bench: m2p_vsd_ut, vg_v; decay; rows m2p_saturation, vg_level, rf_spread | V_SD(M2') 9.3 / 17.3 / 7.4 / 12.6 / 4.28 UT (0.84 UT at ff_hot in release 0.1); vg 0.138 / 0.122 / 0.180 / 0.106 / 0.162 V; I2' from a sink of the reference's length; Rf 7.93 / 6.87 / 9.84 / 5.72 / 8.81 MOhm, rf_spread 1.72 (1.90 in release 0.1) | closed: M1's current density doubled (finger 2u x 0.4u, in up ~70 mV) and the unit cut to 2u x 4u. The I2' sink's own margin is open under RV3 |
| RV3 | gain-setting devices under V_DSsat at rest at ff_hot | margins bench: V_DS - V_DSsat of every signal and mirror device at rest and through 20 fC at 0 and 50 nA (table in its run folder); row margin_min; shaper_q at every corner | least margin 16.2 / 25.0 / 22.8 / 8.9 / 17.8 mV: the I2' sink (fbbias XMsk1) at every corner but ss_hot, where it is the preamp's Mc; every other device >= 20 mV (release 0.1: -79 mV at ff_hot); Q 0.692 / 0.693 / 0.693 / 0.688 / 0.690 | open on the I2' sink alone (pending, Attempts on rows still unmet: the window between V_SD(M2') >= 4 UT at ff_hot and vg at ff_cold is a few mV); the rest closed |
| RV4 | undershoot in mismatch up to 1.88 % at ss_hot | tail, and 20 mismatch samples at ss_hot (row undershoot_mismatch_ss_hot) and at tt (locked row) | nominal 0 / 0.28 / 0.15 / 0 / 0 %; 20 samples at ss_hot at most 0.33 %, at tt at most 0.10 % | closed: tau1's resistor doubled with half its capacitor and the gain scaled in the bridged-T (Design failures, item 51, 60) |
| RV5 | the baseline follows vdd; supply steps read as charge | supply bench: operating points at vdd -+ 20 mV, then +-20 mV steps with 10 ns edges; rows supply_dc, supply_inband | DC shift 0.37 / 0.37 / 0.35 / 0.39 / 0.36 V/V (0.42 in release 0.1); in band (largest change of out within 200 ns, four peaking times) 0.20 / 0.13 / 0.17 / 0.29 / 0.30 fC | open (pending, Attempts on rows still unmet): the DC shift is the shaper's lift divider, kept because no level source but vdd fits sha's window at 1.08 V; the preamp's share was halved by splitting Mc's gate capacitor between vss and vdd |

## Review of the plan (DR1 to DR10)

| id | finding | run | figure (schematic, extracted core) | status |
|---|---|---|---|---|
| DR1 | vg below vss; the I2' sink drops out | margins bench (vg_v, the sink's margin, m2p_vsd_ut); decay; rf_spread | vg 0.138 / 0.122 / 0.180 / 0.106 / 0.162 V (>= 0.10 V at every corner); the sink above V_DSsat at every corner, by 16.2 / 25.0 / 36.2 / 8.9 / 17.8 mV; rf_spread 1.72 | closed on its limits; the level table's 50 mV margin on vg is not reached (6 mV at ff_cold), and the sink's 20 mV (RV3) is open |
| DR2 | pre out of headroom at 1.08 V, -40 C | tail (20 fC, 50 nA) and linearity at ss_cold | max pre 0.696 V at ss_cold, vdd - max(pre) 384 mV (>= 300, row pre_room); INL 0.54 % / 0.38 % at 0 / 50 nA | closed. in rests at 0.468 V at ss_cold, inside the level table's 0.48 V but not its 50 mV margin (raised for RV2) |
| DR3 | va tracks in at one V_DS only | pulse at tt, vdd sweep; pulse at every corner | va - in -0.45 mV at tt; -0.42 / -0.45 / -0.47 mV and Rf 7.95 / 7.92 / 7.91 MOhm at 1.08 / 1.20 / 1.32 V (vdd sweep of the pulse and decay benches on the same cut); at the five corners -0.45 / +0.85 / -0.33 / -0.52 / -1.73 mV; shin - in +0.31 / -0.40 / +1.22 / -0.90 / +0.94 mV | closed |
| DR4 | a series R1 after M3 breaks the nonlinear pole-zero | linearity and tail at 0 and 50 nA; slope at 50 nA over 0 nA | no R1. INL <= 0.80 % (ff_cold, 0 nA); undershoot <= 0.28 %; linearity slope at 50 nA over 0 nA +4.8 / +3.5 / +4.4 / +4.4 / +6.3 %; the 100 nA stretch row (swing) 5.9 / 4.3 / 5.6 / 5.4 / 8.0 % | open: the review asks 1 %. A scratch run with an ideal shaper behind a preamp cut to the release 0.2 contract, gave +2.2 to 3.5 %, so the shaper's virtual ground is not the cause; the cause upstream is not found |
| DR5 | shaper-side noise three times its allowance | noise at tt and ss_hot, ENC share of each leaf beside enc_e | ENC 156 / 136 / 172 / 139 / 175 e- (<= 200); shares at tt: shaper 108 (the two RT 52), preamp 84, fbcore 66, buffer 37, bias 10 e- | open on its budget: RT and lift ~82 e- at tt against 65 e- (lift sink 55 and its resistor 32, RT1 38, RT2 35 e-, noise bench's per-device shares at tt). ENC is met at every corner; the stretch 150 e- is missed at tt, ss_hot and ff_hot |
| DR6 | a PMOS follower shifts up while the pulse goes down | tail at every corner | NMOS source follower; min sha 0.334 / 0.320 / 0.345 / 0.325 / 0.342 V (row >= 0.30), min out 0.280 / 0.180 / 0.277 / 0.286 / 0.368 V (row >= 0.15) | closed; out's margin at ss_cold is 30 of 50 mV |
| DR7 | the gain row over its limit by physics | pulse at every corner; gain_rise, gain_fall | 7.12 / 6.94 / 6.54 / 7.72 / 7.21 mV/fC; gain_rise 1.084, gain_fall 0.919 | closed on its goals. The preamp's open-loop gain is 51 / - / 50 / 53 / 48 dB (loop_preamp's low-frequency loop gain at 1 pF), under the plan's 60 dB: at ff_hot pre rests at 0.296 V, room for one saturated sink only |
| DR8 | undershoot_pct as first written measures the pulse | pytest on tests/cases/tail_1p5pct.dat; the planted fault M3 = 1 unit | the case reads 1.500 %; the fault (schematic and layout alike) reads 34.5 % at tt (tail bench on the patched copy) and is caught by signoff's faults check | closed |
| DR9 | peaking reaches 70 ns at ss_hot | pulse at every corner | tpeak 55.6 / 61.0 / 66.8 / 45.5 / 50.3 ns | closed on the row (35 to 70 ns); ss_hot is 1.8 ns over the review's 38..65 ns window |
| DR10 | recovery from pre below in is slow | startup at every corner | 14.6 / 16.3 / 17.9 / 11.6 / 13.0 us (<= 20 us) | closed |

Other figures of the same run: power 1.68 mW at tt; phase margin of the
preamp 94 to 98 deg at 0.5 and 1 pF, of the shaper 79 to 84 deg, of fbbias's
replica loop 90 to 91 deg; undershoot in 20 samples at tt at most 0.10 %.
The core alone (`signoff run signoff/fbcore.toml`): DRC clean, LVS matched,
core_ratio at most 6.1e-9 % (the row is 1 %; at DC with no mismatch it can
only catch a wrong unit count, size or wire), and the kit's KLayout LVS deck
matches (`make lvs-klayout`).

## The level table at tt and at ss_cold

From the same run (pulse bench's operating point at rest; tail bench, 20 fC
at 50 nA, for the extremes). The limits are the architecture's level table,
each with its 50 mV margin.

| node | tt rest | tt extreme | ss_cold rest | ss_cold extreme | limit at ss_cold (with margin) | at ss_cold |
|---|---|---|---|---|---|---|
| in | 0.380 V | - | 0.468 V | - | <= 0.48 V (0.43 V) | limit met, margin 12 of 50 mV |
| va - in, shin - in | -0.45, +0.31 mV | - | +0.85, -0.40 mV | - | within 2 mV | met |
| vg | 0.138 V | - | 0.122 V | - | >= 0.10 V (0.15 V) | limit met, margin 22 of 50 mV |
| pre | 0.380 V | max 0.639 V | 0.468 V | max 0.696 V | <= vdd - 0.30 = 0.78 V (0.73 V) | met with margin |
| sha | 0.694 V | min 0.334 V | 0.677 V | min 0.320 V | rest <= 0.78 V (0.73 V); min >= 0.25 V (0.30 V) | met with margin |
| sho | 0.694 V | - | 0.677 V | - | - | - |
| out | 0.469 V | min 0.280 V | 0.366 V | min 0.180 V | >= 0.15 V (0.20 V) | limit met, margin 30 of 50 mV |

## Findings of release 0.3 (the model bench's block runs)

From the model bench in the release run of release 0.3 (`signoff run
signoff/digqpre.toml --release`; schematic leaves with the extracted core),
tt / ss_cold / ss_hot / ff_cold / ff_hot. Neither is a row; both are open.

| finding | run | figure | status |
|---|---|---|---|
| The pole-zero's fast and slow paths differ: C1 reaches the shaper as k = C1 / cf_eff, while M3 carries kdc = 16 times M2's current. cf_eff (charge over pre's step, 1 pF) is Cf's 99.7 fF plus the loss of the preamp's finite open-loop gain (~46 dB between 0.1 and 1 MHz against ~1.7 pF at in) | model bench: cf_ff, k, kdc0 | cf 110.8 / 120.2 / 121.5 / 100.6 / 102.5 fF; k 14.72 / 14.91 / 14.74 / 14.63 / 14.29; kdc0 15.98 / 15.92 / 16.05 / 15.87 / 16.02 | open, now RV8 (C1 at 17 units since INL1): ~9..12 % of the charge reaches the shaper on the feedback's time constant (~1 us at tt), not in the pulse; after 5 fC, out stays ~1 % of the peak off its baseline five peaking times later (model record, train at tt: residual 0.95 %, baseline 0.18 mV below quiet at 1 MHz). The undershoot rows see no undershoot since the tail has the pulse's sign |
| The model at 50 nA reads the 10 fC peak 0.8..1.6 % low: the preamp's charge gain rises with leakage (in-band cf 110.7 fF at 0 nA, 105.9 fF at 50 nA at tt, AC), while the model has one cf and one k | model bench: peak_err50_pct | 1.26 / 1.21 / 0.78 / 1.63 / 1.29 % | open, printed only; the row (0 nA) reads 0.15 / 0.44 / 0.41 / 0.31 / 0.30 % |
