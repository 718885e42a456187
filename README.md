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

This is release 0.1: every block is transistors (schematics; preamp and
shaper in their second cut), the channel shapes 5 fC pulses at the typical
corner, and every row of the specification has its bench and is measured at
every corner it names. The drawn and extracted core, the model and the
datasheet come in releases 0.2 and 0.3.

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
   V_GS(M1) ~0.32 V)                          electrons)              ground      Q = 0.707,     follower
                                                                      = in)       tau1 lowpass
  va, vg <-- [fbbias: 1/80 replica of M1's branch in unity feedback = V_GS(M1);
              I2' = 0.26 uA through fbcore.M2' (n = 100 units) to vg]
```

| port | direction | level (tt) | meaning |
|---|---|---|---|
| in | input | ~0.32 V (V_GS of M1) | detector node; collected electrons pull charge out of it |
| out | output | baseline 0.49 V (0.38 V at ss_cold) | negative-going semi-Gaussian pulse, 8.5 mV/fC, into a 1 pF ADC sampling capacitor |
| iref | input | ~0.48 V | 10 uA reference current into the channel |
| vdd, vss | supply | 1.2 V, 0 V | 1.08 to 1.32 V |

Leaves, one subcircuit a file in spice/: bias, preamp, fbcore, fbbias,
polezero, shaper, buffer; spice/digqpre.spice wires them with estimated wire
loads.

## Results

From the signoff run of release 0.1 (`signoff run signoff/digqpre.toml`, as
CI runs it), on the schematics of every leaf with estimated wire loads: no
layout is drawn or extracted yet. Worst over the five corners (tt 1.2 V 27 C,
ss 1.08 V at -40 and 85 C, ff 1.32 V at -40 and 85 C) unless a corner is named.

| row of the specification | limit | result (schematic) | status |
|---|---|---|---|
| ENC at 1 pF, 50 ns peaking, no leakage | <= 200 e- (stretch 150) | 143 e- at tt, 171 e- at ff_hot | met (stretch missed); the row asks the extracted core: release 0.2 |
| gain at 5 fC within 10 % of typical | 0.90 .. 1.10 | 8.47 mV/fC at tt; 0.916 .. 1.080 | met |
| feedback resistance, largest over smallest | <= 2.0 | 5.15 .. 9.79 MOhm, 1.90 | met (schematic) |
| peaking time at 1 pF | 35 .. 70 ns | 43.1 .. 62.9 ns (52.6 at tt) | met |
| INL over 0 .. 20 fC at 0 and 50 nA | <= 1 % | 0.89 % (ff_hot, 0 nA) | met |
| undershoot after 20 fC at 50 nA, corners and 20 mismatch samples | <= 2 % | 1.40 % (ss_hot); samples <= 1.37 % | met |
| power at tt, 1.2 V | <= 2.4 mW | 1.71 mW | met |
| output peak at 5 fC (function) | >= 30 mV | 42.4 mV at tt, 38.8 mV at ss_hot | met |
| phase margin, preamp at 0.5 and 1 pF; shaper | >= 60 deg | 93 deg; 71 deg | met |
| start-up after a 1 us supply ramp | <= 20 us | 18.3 us (ss_hot) | met |
| 20 fC peak at 100 nA against none (stretch) | <= 2 % | 5.3 % (ff_hot) | missed (stretch) |
| model against transistors, 10 fC peak | <= 5 % | no model yet | pending (release 0.3) |

signoff/pending lists what is open, with reasons; docs/review.md gives the
design review's findings with their runs and figures. The plots in docs/
(pulse.png, tail.png, linearity.png, drawn by scripts/plots.py from the same
run) are of the schematic.

## Set up and run

On a machine with ngspice, the IHP SG13G2 kit under $PDK_ROOT and signoff:

    python3 -m pip install -r requirements.txt && make sim     # the main job: 5 fC at tt, gain, peaking, ENC, power
    bash .ci/run                                               # the tests: pytest, then signoff run, whole

`make BENCH CORNER=ss_cold` runs one bench at one corner (`make linearity`,
`make loop_preamp` take the rows' leakage and detector values).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine: it
runs every bench at the corners of the specification (signoff/digqpre.toml,
which includes the locked limits) and judges each figure. Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed stands in signoff/pending, each row with its reason.

## Documents

- docs/review.md: the design review's findings (DR1 to DR10), each with its
  run, figure and status.
- docs/failures.md: design failures met, with cause and fix.
- doc/design_review.rst: cases from reviews of the plan that held.
- benches/measure.py: the measurements (numpy, scipy); tests in tests/.
