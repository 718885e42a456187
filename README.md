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
A scaled copy of the feedback device (M3, k units) with k units of Cf's
capacitor (C1) cancels the feedback pole, its nonlinearity included, straight
into the shaper's virtual ground.

This is release 0.3. Every block is transistors and the review of release
0.1 (RV1 to RV5) is answered at every corner where it could be
(doc/review.md); the core, fbcore (M2, the 16 units of M3, the 100 units of
M2' and their dummies), is drawn by layout/fbcore.py on the kit's PCells,
DRC and LVS clean, and every row of the channel simulates its extraction.
Release 0.3 adds a timed real-number SystemVerilog model (model/digqpre.sv,
Icarus Verilog) whose parameters come from block simulations of the
transistors at the corner judged, held to the transistors on the 10 fC peak
at every corner, and the datasheet, doc/datasheet.md.

## Block diagram

```
            vdd 1.08..1.32 V
  iref -->[bias]--ib_pre, ib_fb, ib_sh, ib_buf (10 uA sunk from each block)
  10 uA
                      Cf 100 fF                    C1 = k Cf (k = 16)
            +--------||--------+          +-----------||-----------+
            |   M2 (1 unit)    |          |  M3 (k units)          |
            +---<PMOS>---------+          +------<PMOS>------------+
            |     gate vg      |          |      gate vg           |
  in  ------+--[preamp: M1]----+-- pre ---+                        +-- shin --[shaper]-- sho --[buffer]-- out
  (virtual ground,  NMOS folded cascode      (rises for collected    (virtual     bridged-T,     NMOS source     Cadc 1 pF
   V_GS(M1) ~0.38 V)                          electrons)              ground      Q = 0.707,     follower
                                                                      = in)       tau1 lowpass
  va, vg <-- [fbbias: one-finger replica of M1's branch in unity feedback = V_GS(M1);
              I2' = 0.26 uA through fbcore.M2' (n = 100 units of 2u x 4u) to vg]
```

| port | direction | level (tt) | meaning |
|---|---|---|---|
| in | input | 0.38 V (V_GS of M1; 0.30 to 0.47 V over corners) | detector node; collected electrons pull charge out of it |
| out | output | baseline 0.47 V (0.37 V at ss_cold) | negative-going semi-Gaussian pulse, 7.1 mV/fC at tt, into a 1 pF ADC sampling capacitor |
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

From `signoff run` of release 0.3 on both configurations, as CI runs it
(CI's `bash .ci/run` on a clean clone of main at ba8e837 with ../shared beside it and an empty HOME, 2026-12-23 18:19 to 18:25 UTC, exit 0; `signoff run --release` of ddb35f7, whose leaves differ from it only in comments, gave the same figures): the leaves bias, preamp, fbbias, polezero, shaper and buffer
are schematics with estimated wire loads between blocks; fbcore is its
extracted layout (C only) in every row; the model row compares the model with
that channel. signoff's table calls such rows "met on the schematic", since
not every block is extracted; its notes name fbcore as the extracted one.
Worst over the five corners (tt 1.2 V 27 C, ss 1.08 V at -40 and 85 C, ff
1.32 V at -40 and 85 C) unless a corner is named. doc/datasheet.md has every
row with its least, typical and greatest figure.

| row of the specification | limit | result (schematic, extracted core) | status |
|---|---|---|---|
| ENC at 1 pF, 50 ns peaking, no leakage | <= 200 e- (stretch 150) | 156 e- at tt, 175 e- at ff_hot | met (stretch missed at tt, ss_hot, ff_hot) |
| gain at 5 fC within 10 % of typical | 0.90 .. 1.10 | 7.12 mV/fC at tt; 0.919 .. 1.084 | met |
| feedback resistance, largest over smallest (extracted core) | <= 2.0 | 5.72 .. 9.84 MOhm, 1.72 | met |
| peaking time at 1 pF | 35 .. 70 ns | 45.5 .. 66.8 ns (55.6 at tt) | met |
| INL over 0 .. 20 fC at 0 and 50 nA | <= 1 % | 0.80 % (ff_cold, 0 nA) | met |
| undershoot after 20 fC at 50 nA, corners and 20 mismatch samples | <= 2 % | 0.28 % (ss_cold); samples <= 0.10 % at tt, <= 0.33 % at ss_hot | met |
| power at tt, 1.2 V | <= 2.4 mW | 1.68 mW | met |
| output peak at 5 fC (function) | >= 30 mV | 35.6 mV at tt, 32.7 mV at ss_hot | met |
| phase margin, preamp at 0.5 and 1 pF; shaper | >= 60 deg | 94 deg; 79 deg | met |
| start-up after a 1 us supply ramp | <= 20 us | 17.9 us (ss_hot) | met |
| 20 fC peak at 100 nA against none (stretch) | <= 2 % | 8.0 % (ff_hot) | missed (stretch) |
| model against transistors, 10 fC peak at 0 nA | <= 5 % | 0.15 % at tt, 0.44 % at ss_cold (at 50 nA, printed only: 0.78 .. 1.63 %) | met |

The core alone, `signoff run signoff/fbcore.toml` on its layout: DRC clean,
LVS matched, core_ratio (M3's current over 16 times M2's, pre 5 to 200 mV
above in, extracted) at most 6e-9 % against 1 %; the kit's KLayout LVS deck
matches too (`make lvs-klayout`). Rows of the project that stay open, with
their figures, are in signoff/pending (the I2' sink's saturation margin; the
supply rows of RV5), each with its attempts in doc/attempts.md; so
`signoff run --release` says SIGNOFF PASS for the core and SIGNOFF FAIL for
the channel (doc/records/release-0.3.md). The plots in doc/ are drawn by
scripts/plots.py from the same run (schematic leaves with the extracted core;
Rf against leakage from the model bench's block runs).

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
(needs matplotlib), `make enc_cdet` the ENC against detector capacitance.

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
- doc/review.md: the design reviews' findings (RV1 to RV5, DR1 to DR10),
  each with its run, figure and status.
- doc/attempts.md: the attempts on each row still unmet.
- doc/failures.md: design failures met, with cause and fix.
- doc/design_review.rst: cases from reviews of the plan that held.
- doc/records/: the model's long records and what `signoff run --release` said.
- model/README.md: how to use the model.
- benches/measure.py: the measurements (numpy, scipy); tests in tests/.
