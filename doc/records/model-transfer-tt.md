# Model record: transfer (peak at out over 0..200 fC), corner tt

Figures from the model (model/digqpre.sv in Icarus Verilog 13), not from the transistors.

- Run: `python3 model/records.py transfer --params build/signoff/digqpre.sim.model/spec/model/tt/model.params --corner tt --source the model bench at tt: signoff sim signoff/digqpre.toml model --corner tt -j 1 (build/signoff/digqpre.sim.model/spec/model/tt)`, project revision ddb35f7 (with uncommitted changes)
- Date: 2026-12-23 17:34
- Corner: tt
- Parameters: build/signoff/digqpre.sim.model/spec/model/tt/model.params (sha256 14fe83090983a181); source: the model bench at tt: signoff sim signoff/digqpre.toml model --corner tt -j 1 (build/signoff/digqpre.sim.model/spec/model/tt)
- Model step: 1 ns

What: the peak at out (baseline before the event less the least out within 18 us after it)
for 0, 2 .. 200 fC, one 1 ns event every 20 us, noise off, at each leakage below.

With kdc = k the model's path from charge to out is linear by construction (its
equations hold no swing limit, no saturation and no body effect), so the line is straight
and its residual is no linearity figure of the circuit: line_dev is the largest residual
from the least-squares line over 2..200 fC, in % of the line at 200 fC, and comes only from
the slow path (kdc(I_f) - k) I_f, which follows the feedback's nonlinear G(I_f). In a pulse
I_f grows nearly as exp(v / (n UT)) (G linear in I_f) and passes 100 nA within a few fC; kdc
there is the interface's straight extension of the 50..100 nA points, so with a kdc that
moves with the current the residual is that extension's, not a measured one. Beyond
~20 fC the circuit's levels limit it (the architecture, level table); the model's do not.
baseline_drift: the largest change of the baseline before an event over the sweep.

| figure | value |
|---|---|
| gain_0na_mv_fc | 7.36925 |
| peak200_0na_mv | 1459.22 |
| line_dev_0na_pct | 0.838332 |
| baseline_drift_0na_uv | 1.99996e-06 |
| gain_50na_mv_fc | 7.36953 |
| peak200_50na_mv | 1453.8 |
| line_dev_50na_pct | 0.966466 |
| baseline_drift_50na_uv | 0 |

Peaks (mV) at 0, 20, 50, 100, 200 fC:

- 0 nA: 0.0000, 144.9759, 371.2824, 744.1583, 1459.2168
- 50 nA: 0.0000, 149.8502, 377.3828, 747.6478, 1453.8004

Parameters (SI):

| cf | k | rf0 | rf50 | rf100 | kdc0 | kdc50 | kdc100 | tpre | rsh | tau0 | q | tauz | tau1 | sha0 | gbuf | out0 | enc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.10827e-13 | 14.7185 | 9.64151e+06 | 772841 | 451878 | 15.9843 | 16.0016 | 15.9985 | 4.22075e-09 | 50660.3 | 2.98051e-08 | 0.701042 | 1.79469e-08 | 4.22783e-08 | 0.693964 | 0.883217 | 0.468678 | 156.207 |

