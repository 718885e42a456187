# digqpre

digqpre is a charge-sensitive preamplifier and semi-Gaussian shaper channel
in IHP SG13G2 (1.2 V sg13_lv devices, MIM capacitors, rppd resistors) for
the readout chip of an X-ray imaging sensor whose pixel pads are 0.5 to 1 pF.
Its headline figure, from the specification: ENC at most 200 e- rms at 1 pF
and 50 ns peaking, untrimmed, from -40 to 85 C and 1.08 to 1.32 V.

Its feedback resistor is a PMOS whose gate is set by a replica of the input
NMOS and an array of n copies of the feedback device ("CMOS preamplifier for
low-capacitance detectors", sections 2.1 to 2.3): with M2, M3 and M2' in weak
inversion the resistance is R = n UT / I2', free of thresholds and mobility.
A scaled copy of the feedback device (M3, k units) with a capacitor C1 of k
times the preamp's effective Cf (k + 1 units of Cf's capacitor) cancels the
feedback pole, its nonlinearity included, straight into the shaper's virtual
ground.

This is release 0.4. Every block is transistors; the core, fbcore (M2, the
16 units of M3, the 100 units of M2' and their dummies), is drawn by
layout/fbcore.py on the kit's PCells, DRC and LVS clean, and every row of
the channel simulates its extraction; a timed real-number SystemVerilog
model (model/digqpre.sv, Icarus Verilog) takes its parameters from block
simulations at the corner judged. Release 0.4 answers the review of
release 0.3 (RV6 to RV9, the review table): M2' carries I2' from its own
drain node vd, held ~4.5 UT below va by a small loop in fbbias that drives
the gates vg, so the I2' sink no longer sits at vg and every device keeps
20 mV over V_DSsat at every corner; va comes from a replica of 16 of M1's
fingers on the preamp's own mirror chain; every leaf is written as the
project's style asks; and `make crossings` runs the shortest benches at the
twelve crossings of MOS, passive and supply corners
(the crossing record). What stays open is in signoff/pending: the
supply rows (RV5), the pole-zero's residual (RV8), va - in in mismatch
(RV6), the gain over vdd, four crossing cases, and the peak hold and the
column, not built yet.

## Block diagram

```
            vdd 1.08..1.32 V
  iref -->[bias]--ib_pre, ib_fb, ib_sh, ib_buf (10 uA sunk from each block)
  10 uA
                      Cf 100 fF                    C1 = 17 Cf (k = 16)
            +--------||--------+          +-----------||-----------+
            |   M2 (1 unit)    |          |  M3 (k units)          |
            +---<PMOS>---------+          +------<PMOS>------------+
            |     gate vg      |          |      gate vg           |
  in  ------+--[preamp: M1]----+-- pre ---+                        +-- shin --[shaper]-- sho --[buffer]-- out
  (virtual ground,  NMOS folded cascode      (rises for collected    (virtual     bridged-T,     NMOS source     Cadc 1 pF
   V_GS(M1) ~0.38 V)                          electrons)              ground      Q = 0.707,     follower
                                                                      = in)       tau1 lowpass
  va, vg, vd <-- [fbbias: 16-finger replica of M1's branch in unity feedback = V_GS(M1);
                  I2' = 0.26 uA through fbcore.M2' (n = 100 units of 2u x 4u) from va to vd;
                  a PMOS pair holds va - vd ~4.5 UT by driving the gates vg]
```

| port | direction | level (tt) | meaning |
|---|---|---|---|
| in | input | 0.38 V (V_GS of M1; 0.30 to 0.47 V over corners) | detector node; collected electrons pull charge out of it |
| out | output | baseline 0.48 V (0.37 V at ss_cold) | negative-going semi-Gaussian pulse, 7.5 mV/fC at tt, into a 1 pF ADC sampling capacitor |
| iref | input | ~0.64 V | 10 uA reference current into the channel |
| vdd, vss | supply | 1.2 V, 0 V | 1.08 to 1.32 V |

Leaves, one subcircuit a file in spice/: bias, preamp, fbcore, fbbias,
polezero, shaper, buffer; spice/digqpre.spice wires them with estimated wire
loads between blocks. fbcore's layout is layout/fbcore.py (`make gds` writes
build/gds/fbcore.gds; doc/fbcore_layout.png, made by `make layout-png`, shows
it): M2 in the middle of a row of 17 units with 8 M3 units on each side and a
dummy at each end, in one n-well tied to pre; M2' as 5 x 20 units in a ring of
dummies, in its own n-well tied to va; substrate rings on the port vss.

## Results

From `signoff run` on both configurations of release 0.4 with C1 at 17
units and the lift's divider at b = 0.4835 (the channel 2026-12-24 17:06
to 17:14 UTC, the core 16:51 UTC, on the circuits, benches and rows of
commit 6b13a00; the datasheet and plots were drawn from that run): the leaves bias, preamp, fbbias, polezero, shaper and buffer
are schematics with estimated wire loads between blocks; fbcore is its
extracted layout (C only) in every row; the model row compares the model with
that channel. signoff's table calls such rows "met on the schematic", since
not every block is extracted; its notes name fbcore as the extracted one.
Worst over the five corners (tt 1.2 V 27 C, ss 1.08 V at -40 and 85 C, ff
1.32 V at -40 and 85 C) unless a corner is named. doc/datasheet.md has every
row with its least, typical and greatest figure.

| row of the specification | limit | result (schematic, extracted core) | status |
|---|---|---|---|
| ENC at 1 pF, 50 ns peaking, no leakage | <= 200 e- (stretch 150) | 152.5 e- at tt, 171.0 e- at ff_hot | met (stretch missed at tt, ss_hot, ff_hot) |
| gain at 5 fC within 10 % of typical | 0.90 .. 1.10 | 7.46 mV/fC at tt; 0.921 .. 1.082 | met |
| feedback resistance Rf = t(90-10 %) / (2.2 Cf), Cf the injected charge over pre's step in the same run (M2's junctions included, so the MIM corner divides out), largest over smallest (extracted core) | <= 2.0 | 5.96 .. 10.03 MOhm, 1.68 | met |
| peaking time at 1 pF | 35 .. 70 ns | 45.6 .. 67.0 ns (55.8 at tt) | met |
| INL over 0 .. 20 fC at 0 and 50 nA (21 charges, 1 fC apart) | <= 1 % | 0.63 % (ff_cold, 0 nA); 0.75 % with fast MOS, bcs passives at 1.08 V, -40 C | met |
| undershoot after 20 fC at 50 nA, corners and 20 mismatch samples | <= 2 % | 0.83 % (ss_hot); samples <= 0.61 % at tt, <= 1.01 % at ss_hot | met |
| power at tt, 1.2 V | <= 2.4 mW | 1.88 mW | met |
| output peak at 5 fC (function) | >= 30 mV | 37.3 mV at tt, 34.4 mV at ss_hot | met |
| phase margin, preamp at 0.5 and 1 pF; shaper | >= 60 deg | 94.7 deg; 78.6 deg | met |
| start-up after a 1 us supply ramp | <= 20 us | 18.2 us (ss_hot) | met |
| 20 fC peak at 100 nA against none (stretch) | <= 2 % | 6.0 % (ff_hot) | missed (stretch) |
| model against transistors, 10 fC peak at 0 nA | <= 5 % | 0.07 % at tt, 0.58 % at ss_cold | met |

The project's own rows from the reviews hold in the same run but for those
in signoff/pending: every device >= 20 mV over V_DSsat at rest and through
20 fC at 0 and 50 nA (least 22.1 mV, ss_hot), V_SD(M2') >= 4.33 UT, vg >=
0.108 V, the loops of fbbias at 65.8 deg (vg) and 77.9 deg (replica) or
more; open, with their figures and attempts ("Attempts on rows still unmet"): supply_dc
0.36..0.40 V/V and supply_inband 0.149..0.209 fC (RV5), the pole-zero's k
off kdc0 by 0.7..5.6 % and its residual 0.22..0.53 % of the peak 0.5 us
after 5 fC (RV8), va - in up to 3.33 mV and Rf's spread 2.08 over 20
samples at ss_hot and ff_cold (RV6), and the gain over vdd at tt, 0.986 /
1.012 of its 1.2 V value. make crossings (the crossing record) holds
every row at the twelve crossings but for the supply and pole-zero rows,
sha's lowest level at four crossings and the preamp's M4 at two.

The core alone, `signoff run signoff/fbcore.toml` on its layout: DRC clean,
LVS matched, core_ratio (M3's current over 16 times M2's, pre 5 to 200 mV
above in, extracted) at most 7.3e-9 % against 1 %; the kit's KLayout LVS deck matches too
(`make lvs-klayout`). So `signoff run` says SIGNOFF PASS for the core and
SIGNOFF OPEN for the channel, whose open items are all in signoff/pending;
a release run of the channel (`--release`) would say SIGNOFF FAIL while
they stand. The plots in doc/ are drawn by scripts/plots.py from the same
run (schematic leaves with the extracted core; Rf against leakage from the
model bench's block runs).

## The model

model/digqpre.sv follows the channel's equations: the input current into
Cf with a feedback conductance that follows the feedback current, the
pole-zero (k i_in plus the slow path of M3), the shaper's pair (tau0, Q, its
zero) and tau1, the buffer's gain and level, and seeded series noise scaled
to the ENC of .noise. The model bench (`signoff sim signoff/digqpre.toml
model --corner C`) takes its 18 parameters from block simulations at corner
C and compares the model with the transistor channel on a 10 fC event.
model/README.md says how to use it. One command runs it on the parameters of
a corner, with a long record:

    make model-train CORNER=tt      # the model bench at tt, then a 1 MHz Poisson train of 10,000 5 fC events at 0 and 50 nA

`make model-transfer` records the peak over 0..200 fC. Their records of
release 0.3 are in doc/records/ (model, tt): a train of 10,000 events at
1 MHz leaves 40 % of the events piled up within five peaking times, the
isolated peaks spread by 0.76 % (237 e-, base and sample each carrying the
noise), and the baseline 0.18 mV below its quiet level.

## Set up and run

On a machine with ngspice, KLayout, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT and signoff:

    python3 -m pip install -r requirements.txt && make sim     # the main job: the core's GDS, then 5 fC at tt, gain, peaking, ENC, power
    bash .ci/run                                               # the tests: pytest (the model in Icarus too), the kit's KLayout LVS, then signoff run, whole, on both configurations

`make BENCH CORNER=ss_cold` runs one bench at one corner (`make linearity`,
`make loop_preamp` take the rows' leakage and detector values); `make gds`,
`make lvs-klayout` and `make layout-png` serve the drawn core; `make
datasheet` redraws the plots and doc/datasheet.md from the last signoff run
(needs matplotlib), `make enc_cdet` the ENC against detector capacitance;
`make crossings` runs pulse, shaper_q, tail, margins, supply and decay at tt
and the twelve crossings of benches/crossings.toml (outside CI, ~5 minutes
on 6 cores) and writes doc/records/crossings.md, misses included.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. It
judges two configurations: signoff/digqpre.toml (the channel: every bench at
the corners of the specification, including the locked limits, with fbcore's
layout key so that the rows run on its extraction) and signoff/fbcore.toml
(the drawn core alone: DRC, LVS, extraction and its row core_ratio). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that all that failed stands in signoff/pending, each row with its reason.

## Documents

- doc/datasheet.md: the datasheet, generated by scripts/datasheet.py.
- doc/review.md (the review table): the design reviews' findings (RV1 to RV9, DR1 to DR10),
  each with its run, figure and status.
- doc/attempts.md: the attempts on each row still unmet.
- doc/failures.md: design failures met, with cause and fix.
- doc/design_review.rst: cases from reviews of the plan that held.
- doc/records/: the model's long records, what `signoff run --release` said,
  and the crossing records (crossings.md of this release, crossings-0.3.md
  of release 0.3's circuits; make crossings).
- model/README.md: how to use the model.
- benches/measure.py: the measurements (numpy, scipy); tests in tests/.
