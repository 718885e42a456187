"""Runner of the digqpre model (model/digqpre.sv) in Icarus Verilog 13.

run_model(params_path, events, ileak, tstop, workdir, noise=False, seed=1,
decim=1) -> dict(t=..., out=..., pre=...) is the model's interface (the
interface of the model, Runner); benches/model.py and the tests import it.
It compiles model/digqpre.sv and model/tb_digqpre.sv with `iverilog -g2012`
into workdir on every call (no cache), runs vvp there and reads the
waveform. Any failure raises ModelError: a tool that is missing, a non-zero
exit, a FATAL, ERROR or WARNING line in the tools' output (vvp reads a
plusarg value it can't parse as 0 and only warns), a missing or short
output file.

vvp of Icarus 13 exits with status 1 on $fatal (checked on this machine);
the runner also fails on a "FATAL" line in case a build of vvp does not.
vvp also prints run-time faults as "VVP ERROR: ..." and goes on with status
0, hence the ERROR check.

Keyword arguments beyond the interface's (for the tests and the long
records): dt (the model's step, s; default DT below), tleak (time at which
the leakage steps on; default 0, present from the start), records (a
window in s: per-event records instead of, or with, the waveform),
recsamp (the records' sampling delay, s), wave (False: no waveform).
"""
import os
import re
import shutil
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(HERE, "digqpre.sv"), os.path.join(HERE, "tb_digqpre.sv")]

# The model's step in this bench (the module's own default, 0.1 ns, is the
# interface's). 1 ns keeps the 10 fC peak within 0.03 % of the closed form of
# the model's poles at any event time (tests/test_model.py checks 0.1 %), and
# the 10 ms event trains take ~4 minutes a run.
DT = 1e-9


class ModelError(RuntimeError):
    """The model could not be run or its output can't be read."""


def read_params(path):
    """{name: value} of a parameter file as the model reads it (for benches
    and records that need the values; the model itself checks the file)."""
    p = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and not w[0].startswith("#"):
                p[w[0]] = float(w[1])
    return p


def _num(x):
    """A number as vvp reads it (also numpy's floats, whose repr is not one)."""
    x = float(x)
    if not np.isfinite(x):
        raise ModelError(f"not a finite number: {x!r}")
    return f"{x:.17g}"


def _plusarg_path(path):
    path = os.path.abspath(path)
    if re.search(r"\s", path):
        raise ModelError(f"path with white space can't be passed as a plusarg: {path!r}")
    return path


def _run(cmd, cwd):
    try:
        res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise ModelError(f"{cmd[0]} is not on this machine: {exc}") from exc
    text = res.stdout + res.stderr
    with open(os.path.join(cwd, os.path.basename(cmd[0]) + ".log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + text)
    if res.returncode != 0:
        raise ModelError(f"{cmd[0]} exited with {res.returncode}:\n{text.strip()}")
    # vvp reads a plusarg value it can't parse as 0 and only warns: any
    # warning fails the run as an error does
    bad = [ln for ln in text.splitlines() if re.search(r"\b(FATAL|ERROR|WARNING)\b|\b[Ww]arning:", ln)]
    if bad:
        raise ModelError(f"{cmd[0]} reported:\n" + "\n".join(bad))
    return text


def compile_model(workdir, dt=DT):
    """Compile the model and its bench into workdir; returns the vvp file."""
    os.makedirs(workdir, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on this machine (Icarus Verilog 13 is needed)")
    vvp = os.path.join(workdir, "digqpre.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    _run(["iverilog", "-g2012", f"-Ptb_digqpre.DT={_num(dt)}", "-o", vvp] + SOURCES, workdir)
    return vvp


def write_events(path, events):
    """Events file of the bench: "t_s q_C" a line, in time order."""
    ev = np.asarray(list(events), dtype=float).reshape(-1, 2)
    if ev.size and (not np.all(np.isfinite(ev)) or np.any(np.diff(ev[:, 0]) < 0)):
        raise ModelError("events must be finite and in time order")
    with open(path, "w") as f:
        f.write("# t_s q_C: each event a 1 ns rectangle of q / 1 ns\n")
        for t, q in ev:
            f.write(f"{t:.15e} {q:.15e}\n")
    return len(ev)


def run_model(params_path, events, ileak, tstop, workdir, noise=False, seed=1, decim=1,
              *, dt=DT, tleak=0.0, records=None, recsamp=0.0, wave=True):
    """Run the model on events (list of (t_s, q_C)) with a DC leakage ileak (A)
    up to tstop (s), in workdir. Returns dict(t, out, pre) with the waveform
    every decim steps (pre: pre above its rest level) and, with records, also
    rec (per-event rows: t, q, base, min, tmin, samp, done) and mean_out."""
    if not os.path.isfile(params_path):
        raise ModelError(f"parameter file {params_path} does not exist")
    if int(decim) != decim or decim < 1:
        raise ModelError(f"decim must be a whole number >= 1, not {decim!r}")
    if not (tstop > 0):
        raise ModelError(f"tstop must be > 0, not {_num(tstop)}")
    workdir = os.path.abspath(workdir)
    vvp = compile_model(workdir, dt)
    evpath = os.path.join(workdir, "events.txt")
    write_events(evpath, events)
    wpath = os.path.join(workdir, "wave.txt")
    rpath = os.path.join(workdir, "records.txt")
    for p in (wpath, rpath):
        if os.path.exists(p):
            os.remove(p)
    cmd = ["vvp", "-n", vvp, f"+params={_plusarg_path(params_path)}", f"+events={evpath}",
           f"+ileak={_num(ileak)}", f"+tleak={_num(tleak)}", f"+tstop={_num(tstop)}",
           f"+noise={1 if noise else 0}", f"+seed={int(seed)}", f"+decim={int(decim)}"]
    if wave:
        cmd.append(f"+wave={wpath}")
    if records is not None:
        cmd += [f"+rec={rpath}", f"+recwin={_num(records)}", f"+recsamp={_num(recsamp)}"]
    log = _run(cmd, workdir)
    if "tb_digqpre: done at" not in log:
        raise ModelError(f"vvp ended before the end of the run:\n{log.strip()}")
    result = {"log": log}
    if wave:
        if not os.path.isfile(wpath):
            raise ModelError(f"no waveform written ({wpath})")
        try:
            d = np.loadtxt(wpath, comments="#", ndmin=2)
        except ValueError as exc:
            raise ModelError(f"waveform {wpath} can't be read: {exc}") from exc
        if d.shape[0] == 0 or d.shape[1] != 3:
            raise ModelError(f"waveform {wpath} is empty or not 3 columns")
        # the last sample must be within two output intervals of tstop
        if d[-1, 0] < tstop - 2 * decim * dt - 1e-15:
            raise ModelError(f"waveform {wpath} is short: ends at {d[-1, 0]:g} s, run to {tstop:g} s")
        result.update(t=d[:, 0], out=d[:, 1], pre=d[:, 2])
    if records is not None:
        if not os.path.isfile(rpath):
            raise ModelError(f"no records written ({rpath})")
        with open(rpath) as f:
            text = f.read()
        m = re.search(r"^# mean_out_V (\S+) (\d+)\s*$", text, re.M)
        if not m:
            raise ModelError(f"records {rpath} are short: no closing line")
        rows = [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
        try:
            rec = np.array(rows, dtype=float).reshape(-1, 7)
        except ValueError as exc:
            raise ModelError(f"records {rpath} can't be read: {exc}") from exc
        result.update(rec=rec, mean_out=float(m.group(1)), steps=int(m.group(2)))
    return result
