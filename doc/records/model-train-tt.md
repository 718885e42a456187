# Model record: event train (1 MHz Poisson, 5 fC), corner tt

Figures from the model (model/digqpre.sv in Icarus Verilog 13), not from the transistors.

- Run: `python3 model/records.py train --params build/signoff/digqpre.sim.model/spec/model/tt/model.params --corner tt --source the model bench at tt: signoff sim signoff/digqpre.toml model --corner tt -j 1 (build/signoff/digqpre.sim.model/spec/model/tt)`, project revision ddb35f7 (with uncommitted changes)
- Date: 2026-12-23 17:38
- Corner: tt
- Parameters: build/signoff/digqpre.sim.model/spec/model/tt/model.params (sha256 14fe83090983a181); source: the model bench at tt: signoff sim signoff/digqpre.toml model --corner tt -j 1 (build/signoff/digqpre.sim.model/spec/model/tt)
- Model step: 1 ns

What: a 1 MHz Poisson train of 5 fC events at each leakage below; the bench writes one
record per event (model/tb_digqpre.sv, +rec), so no waveform of the 10 ms is kept.

Definitions:

- Events: a Poisson train, 5 fC each as a 1 ns rectangle, 1 MHz mean rate,
  10000 events from 2 us on, times from numpy's default_rng(1); the
  model's series noise on (ENC = its parameter enc, seed 1). The leakage's own shot noise is
  not in the model.
- tpeak: from the event's edge midpoint (start + 0.5 ns) to the minimum of out, for one
  5 fC event alone, noise off, at the same leakage. P1: that lone event's peak.
- N = 5. Residual: the largest departure of that lone pulse from its baseline later than
  N tpeak after its start, in % of P1 (what an isolated event's neighbour can leave, at most).
- Reading of an event (as an ADC sampling at a fixed time): base = out at the event's start,
  sample = out at start + 0.5 ns + tpeak; peak = base - sample.
- Isolated: no other event within N tpeak before or after the event's start. Piled-up: not
  isolated (another event within N tpeak before or after).
- Spread: rms of the isolated events' peaks (population), and that rms over their mean, in %.
- Disturbed: an event whose peak is off P1 by more than 2 % (about 4 x the
  noise's own spread at 5 fC and ENC ~150 e-; counted over all events).
- Baseline shift: the mean of base over the isolated events less out's quiet level at the
  same leakage (no events, noise off), in mV and as charge (over P1 per 5 fC);
  negative: below the quiet level, the pulse's direction. For comparison, slow_path: the mean
  that the pole-zero's slow path gives at DC, -gbuf rsh (kdc(I) - k) Q rate (0 when kdc = k).
  Leakage shift: the quiet level less out0 (= gbuf rsh kdc(I) I by the model's equations).
- Mean shift: out averaged over every step of the run less the quiet level: it holds the
  pulses' own area, as the shaper is DC-coupled.

| figure | value |
|---|---|
| rate_0na_mhz | 0.998806 |
| tpeak_0na_ns | 51.5 |
| residual_0na_pct | 0.947333 |
| lone_peak_0na_mv | 35.7419 |
| isolated_0na | 6003 |
| piled_0na_pct | 39.97 |
| disturbed_0na_pct | 22.59 |
| disturbed_isolated_0na_pct | 1.11611 |
| peak_mean_0na_mv | 35.7976 |
| peak_mean_err_0na_pct | 0.155941 |
| spread_0na_mv | 0.271112 |
| spread_0na_pct | 0.757347 |
| spread_0na_e | 236.718 |
| leak_shift_0na_mv | 0 |
| base_shift_0na_mv | -0.182095 |
| base_shift_0na_fc | -0.0254737 |
| mean_shift_0na_mv | -3.57056 |
| slow_path_0na_mv | -0.282863 |
| rate_50na_mhz | 0.998806 |
| tpeak_50na_ns | 52.5 |
| residual_50na_pct | 0.775598 |
| lone_peak_50na_mv | 36.8168 |
| isolated_50na | 5955 |
| piled_50na_pct | 40.45 |
| disturbed_50na_pct | 23.09 |
| disturbed_isolated_50na_pct | 0.738875 |
| peak_mean_50na_mv | 36.7962 |
| peak_mean_err_50na_pct | -0.0559211 |
| spread_50na_mv | 0.272345 |
| spread_50na_pct | 0.740144 |
| spread_50na_e | 230.851 |
| leak_shift_50na_mv | 35.7988 |
| base_shift_50na_mv | -0.0324379 |
| base_shift_50na_fc | -0.00440531 |
| mean_shift_50na_mv | -3.57235 |
| slow_path_50na_mv | -0.286728 |

Steps simulated: 10016027, 10016027.
spread_*_e is the spread as charge (electrons): at 0 nA it should be near sqrt(2) x enc
(base and sample each carry the series noise, nearly uncorrelated 50 ns apart) plus what
neighbours further than the window leave.

Parameters (SI):

| cf | k | rf0 | rf50 | rf100 | kdc0 | kdc50 | kdc100 | tpre | rsh | tau0 | q | tauz | tau1 | sha0 | gbuf | out0 | enc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.10827e-13 | 14.7185 | 9.64151e+06 | 772841 | 451878 | 15.9843 | 16.0016 | 15.9985 | 4.22075e-09 | 50660.3 | 2.98051e-08 | 0.701042 | 1.79469e-08 | 4.22783e-08 | 0.693964 | 0.883217 | 0.468678 | 156.207 |

