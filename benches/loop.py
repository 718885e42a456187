#!/usr/bin/env python3
"""Loop gain and phase margin of the preamplifier's or the shaper's loop,
by Tian's injection (a voltage and a current injection at one break point,
two AC runs, the DC loop closed), on the whole channel.

usage: python3 benches/loop.py preamp|shaper|replica|vg|mr   (a signoff command bench)

The loops close inside their leaf (Cf and the bridged-T are in the leaf;
fbbias's replica of M1's branch is in unity feedback), so the only point
that every path of a loop crosses is the gate of its input device: XM1 in
preamp and shaper, XM1r in fbbias; fbbias's loop that sets vg (va against
vd through the pair XMpa, XMpb, the follower XMf and M2') at the gate of
XMpb, and the I2' reference's own loop (XMr's drain to its gate through
the divider R1, R2) at the gate of XMr. This script copies the netlist that signoff
wrote ($SIGNOFF_NETLIST) into the run folder, opens that one wire there (the
gate of XM1 in the leaf goes to tian_b; a 0 V source with the AC voltage
injection joins it to the original net, a current source injects into the
original net), and runs ngspice on the whole channel with the corner's
header ($SIGNOFF_HEADER). The leaf files are not changed.

With the voltage injection, Tv = -v(a)/v(b); with the current injection,
Ti = -(i_wire + 1)/i_wire; then T = (Tv Ti - 1)/(Tv + Ti + 2), the return
ratio (exact for a linear circuit; checked on a loop of known return ratio).
Prints pm_deg, the crossover in MHz and the low-frequency loop gain in dB.
The preamp's detector is the row's cdet ($SIGNOFF_CDET).
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, phase_margin, read_wrdata  # noqa: E402

LEAF = {"preamp": ("preamp", "xpre", "xm1"), "shaper": ("shaper", "xsh", "xm1"),
        "replica": ("fbbias", "xfbb", "xm1r"), "vg": ("fbbias", "xfbb", "xmpb"),
        "mr": ("fbbias", "xfbb", "xmr")}

DECK = """loop {which}: Tian injection at the gate of {dev} in {leaf}
.include {header}
.include {netlist}
.include {root}/spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Cdet in 0 {cdet}
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 0
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
save v(xdut.{inst}.tian_a) v(xdut.{inst}.tian_b) i(v.xdut.{inst}.vtian)
ac dec 40 1k 10g
let va1 = v(xdut.{inst}.tian_a)
let vb1 = v(xdut.{inst}.tian_b)
alter @v.xdut.{inst}.vtian[acmag] = 0
alter @i.xdut.{inst}.itian[acmag] = 1
ac dec 40 1k 10g
let iw = i(v.xdut.{inst}.vtian)
let tv = -ac1.va1/ac1.vb1
let ti = -(iw + 1)/iw
let tl = (tv*ti - 1)/(tv + ti + 2)
let tre = real(tl)
let tim = imag(tl)
let fr = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tre tim
.endc
.end
"""


def open_loop_netlist(text, leaf, dev="xm1"):
    """Return the netlist with the gate of device dev in .subckt leaf moved to
    tian_b, and the injection sources added inside that subcircuit."""
    lines = text.split("\n")
    start = next((i for i, l in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{leaf}\b", l, re.I)), None)
    if start is None:
        raise MeasureError(f"no .subckt {leaf} in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise MeasureError(f".subckt {leaf} has no .ends")
    hits = [i for i in range(start, end) if re.match(rf"\s*{dev}\s", lines[i], re.I)]
    if len(hits) != 1:
        raise MeasureError(f".subckt {leaf} has {len(hits)} instances {dev}, not one")
    tok = lines[hits[0]].split()
    gate = tok[2]
    tok[2] = "tian_b"
    lines[hits[0]] = " ".join(tok)
    lines[hits[0] + 1:hits[0] + 1] = [
        f"* Tian injection, added by benches/loop.py: gate net {gate} renamed tian_a",
        f"Vtian tian_b tian_a dc 0 ac 1",
        f"Itian 0 tian_a dc 0 ac 0",
        f"Vtian_a tian_a {gate} 0",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2 or argv[1] not in LEAF:
        print("usage: loop.py " + "|".join(LEAF), file=sys.stderr)
        return 2
    which = argv[1]
    leaf, inst, dev = LEAF[which]
    try:
        d = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError as exc:
        print(f"loop.py: {exc} is not set: run as a signoff command bench", file=sys.stderr)
        return 2
    cdet = os.environ.get("SIGNOFF_CDET", "1e-12")
    root = os.getcwd()
    try:
        with open(netlist) as f:
            opened = open_loop_netlist(f.read(), leaf, dev)
    except (OSError, MeasureError) as exc:
        print(f"loop.py: can't open the loop: {exc}", file=sys.stderr)
        return 1
    with open(os.path.join(d, "cells_tian.spice"), "w") as f:
        f.write(opened)
    with open(os.path.join(d, "loop.sp"), "w") as f:
        f.write(DECK.format(which=which, leaf=leaf, inst=inst, dev=dev.upper(), header=header,
                            netlist=os.path.join(d, "cells_tian.spice"), root=root, cdet=cdet))
    r = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "loop.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"(?im)^\s*error", r.stdout + r.stderr):
        print(f"loop.py: ngspice failed (exit {r.returncode}); see {d}/loop.log", file=sys.stderr)
        return 1
    try:
        w = read_wrdata(os.path.join(d, "loop.dat"))
        t = w["tre"] + 1j * w["tim"]
        pm, fc, t0 = phase_margin(w["frequency"], t)
    except (MeasureError, KeyError) as exc:
        print(f"loop.py: can't measure the loop: {exc}", file=sys.stderr)
        return 1
    print(f"pm_deg = {pm:.4g}")
    print(f"ugf_mhz = {fc / 1e6:.4g}")
    print(f"t0_db = {t0:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
