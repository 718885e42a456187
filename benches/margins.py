#!/usr/bin/env python3
"""Saturation margins of the channel: V_DS - V_DSsat of every signal and
mirror device at rest and through 20 fC pulses at 0 and 50 nA, and the
levels of the adaptive gate bias (the architecture, level table; the design
review of release 0.1, RV2 and RV3).

usage: python3 benches/margins.py   (a signoff command bench)

The script reads the cells that signoff wrote ($SIGNOFF_NETLIST), lists every
sg13_lv MOS instance of every leaf that the top (spice/digqpre.spice) places,
and writes one deck on the whole channel with the corner's header
($SIGNOFF_HEADER): two transients, 20 fC at 0 nA and then at 50 nA, saving
PSP's vds and vdss of each listed device (PMOS values come with the device's
own sign, positive in saturation). For each device the margin is the least
vds - vdss over the record, which starts at the operating point (rest, at
that leakage) and runs 5 us past the pulse.

Devices left out, each for a reason printed in the table:
- drain and source on one net: a MOS capacitor or a shorted dummy;
- a diode across a resistor of its own leaf: a start-up speed-up diode, off
  (|V_DS| = I R ~ 0) except when the filter is far from its level;
- fbcore: M2 and M3 are triode by design (the feedback resistor and its
  scaled copy at V_DS ~ 0), M2' is the replica array whose V_SD is printed
  as m2p_vsd_ut, its dummies are off; with an extracted core its devices
  are renumbered, so its nets are read instead (va - vd).

Figures: margin_min_mv (least margin of any listed device, anywhere in the
records), margin_rest_mv (least at rest with no leakage), m2p_vsd_ut (V_SD of
M2', va - vd, at rest over UT at the corner's temperature, RV2: >= 4), vg_v
(the common gate at rest, >= 0.10 V for the I2' sink), vg_min_v (its lowest
in the records). The device with the least margin is named in a comment line
and the whole table is written to margins.txt in the run folder.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KB_Q = 8.617333262e-5   # Boltzmann constant over the electron charge, V/K

DECK = """margins: V_DS - V_DSsat of every listed device, 20 fC at 0 and 50 nA
.include {header}
.include {netlist}
.include {root}/spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 PWL(0 0 2u 0 2.001u -0.4)
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
set wr_singlescale
set wr_vecnames
save v(src) v(xdut.va) v(xdut.vg) v(xdut.vd) {saves}
tran 1n 7.2u 0 2n
wrdata margins0.dat v(src) v(xdut.va) v(xdut.vg) v(xdut.vd) {saves}
alter ileak dc = 50n
tran 1n 7.2u 0 2n
wrdata margins50.dat v(src) v(xdut.va) v(xdut.vg) v(xdut.vd) {saves}
.endc
.end
"""


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subcircuits(text):
    """{name: (ports, [element lines])} of every .subckt in a netlist."""
    subs, cur = {}, None
    for line in logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1].lower()
            subs[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif key == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(line)
    return subs


def instances(lines):
    """(name, nodes, model) of each X element: the model is the last token
    without '=' (IHP's devices and the leaves are subcircuits)."""
    out = []
    for line in lines:
        tok = line.split()
        if not tok[0].lower().startswith("x"):
            continue
        plain = [t.lower() for t in tok[1:] if "=" not in t]
        if not plain:
            continue
        out.append((tok[0].lower(), plain[:-1], plain[-1]))
    return out


def resistor_pairs(lines):
    """Unordered node pairs joined by a resistor: rppd/rsil/rhigh instances
    and plain R elements."""
    pairs = set()
    for line in lines:
        tok = line.split()
        name = tok[0].lower()
        plain = [t.lower() for t in tok[1:] if "=" not in t]
        if name.startswith("r") and len(plain) >= 2:
            pairs.add(frozenset(plain[:2]))
        elif name.startswith("x") and plain and plain[-1] in ("rppd", "rsil", "rhigh"):
            pairs.add(frozenset(plain[:2]))
    return pairs


def listed_devices(netlist_text, top_text):
    """Every MOS of every leaf that the top places: a list of dicts with the
    hierarchical probe, or the reason it is left out."""
    cells = subcircuits(netlist_text)
    top = subcircuits(top_text).get("digqpre")
    if top is None:
        raise MeasureError("spice/digqpre.spice has no .subckt digqpre")
    devices = []
    for inst, _nodes, leaf in instances(top[1]):
        if leaf not in cells:
            raise MeasureError(f"the top places {inst} of {leaf}, which the netlist lacks")
        lines = cells[leaf][1]
        res = resistor_pairs(lines)
        for name, nodes, model in instances(lines):
            if model not in MOS:
                continue
            if len(nodes) != 4:
                raise MeasureError(f"{leaf}.{name}: {len(nodes)} terminals, not 4")
            d, g, s, _b = nodes
            dev = {"leaf": leaf, "name": name, "path": f"xdut.{inst}.{name}",
                   "probe": f"@n.xdut.{inst}.{name}.n{model}", "why": ""}
            if leaf == "fbcore":
                dev["why"] = "fbcore: M2, M3 triode by design, M2' read as m2p_vsd_ut, dummies off"
            elif d == s:
                dev["why"] = "drain and source on one net: MOS capacitor or shorted dummy"
            elif g == d and frozenset((d, s)) in res:
                dev["why"] = "diode across a resistor: start-up speed-up diode, off at small signal"
            devices.append(dev)
    if not any(not d["why"] for d in devices):
        raise MeasureError("no device left to judge")
    return devices


def least_margins(w, devices, t_from):
    """{path: (least vds - vdss, time)} over the record from t_from on."""
    t = w["time"]
    sel = t >= t_from
    out = {}
    for dev in devices:
        if dev["why"]:
            continue
        kv, ks = f"{dev['probe']}[vds]", f"{dev['probe']}[vdss]"
        if kv not in w or ks not in w:
            raise MeasureError(f"{dev['path']}: vds or vdss not in the record")
        m = (w[kv] - w[ks])[sel]
        if not np.all(np.isfinite(m)):
            raise MeasureError(f"{dev['path']}: non-finite vds or vdss")
        k = int(np.argmin(m))
        out[dev["path"]] = (float(m[k]), float(t[sel][k]))
    return out


def rest_window(w, t_edge):
    """Samples of the rest before the injection edge (the last 0.5 us)."""
    t = w["time"]
    sel = (t >= t_edge - 0.5e-6) & (t <= t_edge - 20e-9)
    if sel.sum() < 3:
        raise MeasureError("too few samples of the rest before the injection")
    return sel


def main():
    try:
        d = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as exc:
        print(f"margins.py: {exc} is not set: run as a signoff command bench", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        with open(netlist) as f:
            net_text = f.read()
        with open(os.path.join(root, "spice", "digqpre.spice")) as f:
            top_text = f.read()
        devices = listed_devices(net_text, top_text)
    except (OSError, MeasureError) as exc:
        print(f"margins.py: can't list the devices: {exc}", file=sys.stderr)
        return 1
    saves = " ".join(f"{dv['probe']}[vds] {dv['probe']}[vdss]" for dv in devices if not dv["why"])
    with open(os.path.join(d, "margins.sp"), "w") as f:
        f.write(DECK.format(header=header, netlist=netlist, root=root, saves=saves))
    r = subprocess.run(["ngspice", "-b", "margins.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "margins.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"(?im)^\s*error", r.stdout + r.stderr):
        print(f"margins.py: ngspice failed (exit {r.returncode}); see {d}/margins.log", file=sys.stderr)
        return 1
    try:
        w0 = read_wrdata(os.path.join(d, "margins0.dat"))
        w50 = read_wrdata(os.path.join(d, "margins50.dat"))
        t_edge = 2.0005e-6
        if not (w0["time"][-1] > t_edge + 5e-6 and w50["time"][-1] > t_edge + 5e-6):
            raise MeasureError("a record ends before 5 us after the pulse")
        # rest at 0 nA: the last 0.5 us before the edge
        rest = {}
        sel = rest_window(w0, t_edge)
        for dev in devices:
            if not dev["why"]:
                m = w0[f"{dev['probe']}[vds]"][sel] - w0[f"{dev['probe']}[vdss]"][sel]
                rest[dev["path"]] = float(np.min(m))
        # both records from 0.2 us on (the first samples hold the operating point)
        all0 = least_margins(w0, devices, 0.2e-6)
        all50 = least_margins(w50, devices, 0.2e-6)
        ut = KB_Q * (temp + 273.15)
        vsd = float(np.mean(w0["v(xdut.va)"][sel] - w0["v(xdut.vd)"][sel]))
        vg = float(np.mean(w0["v(xdut.vg)"][sel]))
        vg_min = float(min(np.min(w0["v(xdut.vg)"]), np.min(w50["v(xdut.vg)"])))
    except (MeasureError, KeyError) as exc:
        print(f"margins.py: can't measure: {exc}", file=sys.stderr)
        return 1
    rows = []
    worst = None
    for dev in devices:
        p = dev["path"]
        if dev["why"]:
            rows.append(f"{p:34s} {'':>9s} {'':>9s} {'':>9s}  left out: {dev['why']}")
            continue
        (m0, t0), (m50, t50) = all0[p], all50[p]
        least, where = (m0, f"0 nA at {t0 * 1e6:.3f} us") if m0 <= m50 else (m50, f"50 nA at {t50 * 1e6:.3f} us")
        rows.append(f"{p:34s} {1e3 * rest[p]:9.1f} {1e3 * m0:9.1f} {1e3 * m50:9.1f}  least {where}")
        if worst is None or least < worst[0]:
            worst = (least, p, where)
    with open(os.path.join(d, "margins.txt"), "w") as f:
        f.write("V_DS - V_DSsat in mV: rest (0 nA), least with 20 fC at 0 nA, least with 20 fC at 50 nA\n")
        f.write(f"{'device':34s} {'rest':>9s} {'0 nA':>9s} {'50 nA':>9s}\n")
        f.write("\n".join(rows) + "\n")
    print(f"# least margin: {worst[1]}, {1e3 * worst[0]:.1f} mV, with 20 fC at {worst[2]} (table: margins.txt)")
    print(f"margin_min_mv = {1e3 * worst[0]:.4g}")
    print(f"margin_rest_mv = {1e3 * min(rest.values()):.4g}")
    print(f"m2p_vsd_ut = {vsd / ut:.4g}")
    print(f"vg_v = {vg:.4g}")
    print(f"vg_min_v = {vg_min:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
