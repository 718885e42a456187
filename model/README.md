# How to use the model

`model/digqpre.sv` is a timed real-number SystemVerilog model of the channel:
charge in, the shaped pulse at `out`. It follows the channel's equations
(preamplifier with the feedback resistance that falls with its current,
pole-zero, shaper pair with its zero, the tau1 lowpass, the buffer) with
parameters taken from block simulations of the transistors at one corner. It
runs in Icarus Verilog 13 (`iverilog -g2012`, `vvp`).

## Instantiation

```systemverilog
`timescale 1ns/1ps
real i_in, out;
digqpre #(.DT(1e-9)) u_ch (.i_in(i_in), .out(out));
```

| port / parameter | type | unit | meaning |
|---|---|---|---|
| `i_in` | input real | A | current pulled OUT of the input `in`: collected electrons and the detector's leakage are both positive |
| `out` | output real | V | the channel's output into the 1 pF ADC capacitor: rests at `out0` less the leakage's shift, the pulse is negative-going |
| `DT` | parameter real | s | the fixed step (default 0.1 ns; the project's bench uses 1 ns, which keeps the peak within 0.1 % of the exact solution of the model's equations); a whole number of ps |

Signs are the transistors': a charge Q of collected electrons is `i_in`
positive for its duration; `out` falls by about gain x Q and comes back. A DC
leakage I moves out's baseline down by `gbuf * rsh * kdc(I) * I`. The model
integrates `i_in`'s charge over each step at every change of `i_in`, so an
event's charge is kept whole whatever its time. It starts at the DC point of
the current in its first step (a leakage present from time 0).

## Plusargs (read by the model)

| plusarg | default | meaning |
|---|---|---|
| `+params=PATH` | none (required) | the parameter file |
| `+noise=0\|1` | 1 | series noise on, scaled so that the model's ENC (rms of out over the peak per electron, at 0 nA) equals `enc` |
| `+seed=N` | 1 | seed of the noise (`$dist_normal`): the same seed, the same record |

The leakage's shot noise is not modelled.

## The parameter file

Plain text, one `name value` a line in SI units, `#` starts a comment. All 18
names must appear exactly once; a missing file, an unknown, missing or
repeated name, a value that is not a finite number or out of range stops the
run with `$fatal` (vvp exits with status 1). The model bench
(`signoff sim signoff/digqpre.toml model --corner C`) writes it, from block
simulations at corner C, as `model.params` in its run folder.

| name | unit | meaning |
|---|---|---|
| cf | F | effective feedback capacitance (charge over pre's step) |
| k | 1 | the pole-zero's fast path: charge into the shaper over the input charge |
| rf0, rf50, rf100 | ohm | small-signal feedback resistance at 0, 50, 100 nA (interpolated in conductance) |
| kdc0, kdc50, kdc100 | 1 | the pole-zero's slow path over the feedback's at 0, 50, 100 nA |
| tpre | s | preamp rise time constant at 1 pF |
| rsh | ohm | shaper transimpedance at DC |
| tau0, q, tauz | s, 1, s | the shaper pair: 1/omega0, its Q, its zero |
| tau1 | s | the lowpass after the pair |
| sha0 | V | the shaper's output level at rest |
| gbuf | 1 | buffer gain into 1 pF |
| out0 | V | out at rest with no leakage (any value) |
| enc | e- | ENC at 1 pF, no leakage (>= 0) |

Values must be > 0 except `out0` (any) and `enc` (>= 0).

## The bench and one command

`model/tb_digqpre.sv` drives `i_in` from an events file (lines `t_s q_C`, in
time order, each event a 1 ns rectangle of q / 1 ns, as the transistor
benches' injection) plus a DC leakage (`+ileak=A`, from time 0 or from
`+tleak=S`), runs to `+tstop=S` and writes `t_s out_V pre_V` every
`+decim=N` steps to `+wave=PATH`; for long runs `+rec=PATH` writes one line
per event instead (baseline, least out, out at `+recsamp` after the event).
From Python, `model/icarus.py` compiles and runs it:

```python
import sys; sys.path.insert(0, "model")
from icarus import run_model
r = run_model("model.params", [(1e-6, 10e-15)], 0.0, 2e-6, "build/run")  # 10 fC at 1 us, no leakage
peak = r["out"][0] - r["out"].min()
```

By hand, from the project's root:

```
iverilog -g2012 -o build/digqpre.vvp model/digqpre.sv model/tb_digqpre.sv
echo "1e-6 10e-15" > build/events.txt
vvp -n build/digqpre.vvp +params=model.params +events=build/events.txt +tstop=2e-6 +wave=build/wave.txt +noise=0
```

Long records on the model: `make model-transfer` (peak at out over 0..200
fC) and `make model-train` (a 1 MHz train of 5 fC events at 0 and 50 nA),
with the parameters of the model bench at `CORNER=` (default tt), or
`PARAMS=FILE`; each writes its record into build/records/.

## What the model leaves out

No swing limits, saturation or supply: beyond ~20 fC the channel's levels
limit it and the model's do not. The gain is linear in the charge except for
the pole-zero's slow path, (kdc(I) - k) times the feedback current. Noise is
series only, at its 0 nA level. Temperature and supply enter only through the
corner at which the parameters were taken.
