#!/usr/bin/env python3
"""Generator of doc/datasheet.md (make datasheet), from the last signoff run
of both configurations and the files the project keeps beside them:

  build/signoff/digqpre/   report.json, spec/values.csv, spec/table.md and
                           each bench's run folders (signoff run signoff/digqpre.toml)
  build/signoff/fbcore/    the same for the drawn core (signoff run signoff/fbcore.toml)
  build/signoff/digqpre.sim.enc_cdet/   ENC against the detector capacitance (make enc_cdet)
  signoff/digqpre.toml, signoff/fbcore.toml and the limits they include (rows, limits, corners)
  signoff/pending          the open items, with their reasons
  model/README.md          how to use the model (its section "How to use the model")
  doc/*.png                the curves, drawn by scripts/plots.py from the same runs

Every figure in the datasheet is read from these files; none is typed in
here. A missing input, an unparsed value or a plot drawn from another run
stops the script with a message and a non-zero exit. A row that the run did
not measure is written "not measured"; a run that is not there (the model
bench, make enc_cdet) is written as not measured and listed under what the
datasheet lacks.
"""
import datetime
import hashlib
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import runfiles as rf  # noqa: E402

OUT = os.path.join("doc", "datasheet.md")
CH_CONFIG = os.path.join("signoff", "digqpre.toml")
CORE_CONFIG = os.path.join("signoff", "fbcore.toml")
PENDING = os.path.join("signoff", "pending")
MODEL_README = os.path.join("model", "README.md")
LAYOUT_PNG = "fbcore_layout.png"
# how a row's figure is read, where its words leave it open
RF_READING = ("Rf = t(90-10 %) / (2.2 Cf), with Cf the injected charge over pre's step in the same "
              "run (M2's junctions included), so the MIM corner divides out")
INL_READING = (" (linearity bench: 21 charges, 0, 1, 2 .. 20 fC, one every 4 us in one run; the largest "
               "residual from their least-squares line)")
READING = {"rf_largest": f" ({RF_READING})", "rf_smallest": f" ({RF_READING})",
           "rf_mismatch_largest": f" ({RF_READING})", "rf_mismatch_smallest": f" ({RF_READING})",
           "inl": INL_READING}
# the model bench's figures, as the model's interface names them
MODEL_FIGS = ["peak_err_pct", "peak_model_mv", "peak_tr_mv", "peak_err50_pct", "cf_ff", "k",
              "rf0_mohm", "rf50_mohm", "rf100_mohm", "kdc0", "kdc50", "kdc100", "tpre_ns", "rsh_kohm",
              "tau0_ns", "q", "tauz_ns", "tau1_ns", "sha0_v", "gbuf", "out0_v", "enc_e"]
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


class SheetError(RuntimeError):
    pass


# ---------------------------------------------------------------- formatting
def fmt(v):
    """A figure to three significant digits."""
    if v == 0:
        return "0"
    a = abs(v)
    if 100 <= a < 1e5:
        return f"{v:.0f}"
    return f"{v:.3g}"


def si(text):
    """A SPICE number (1p, 50n, 10u, 5e-08, 0)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise SheetError(f"unparsed SPICE number '{text}'")
    return float(f"{float(m.group(1)) * SUFFIX.get(m.group(2) or '', 1.0):.12g}")


def multiplicity(tokens):
    """An instance line's m= (1 where it has none), from its tokens."""
    mult = 1
    for p in tokens:
        if p.lower().startswith("m="):
            mult = int(si(p[2:]))
    return mult


def eng(v, unit):
    """A value with an SI prefix: 1e-12 F -> 1 pF."""
    if v == 0:
        return f"0 {unit}"
    for p, s in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")):
        if abs(v) < p * 1000:
            return f"{v / p:g} {s}{unit}"
    return f"{v:g} {unit}"


def span(vals):
    lo, hi = min(vals), max(vals)
    return fmt(lo) if fmt(lo) == fmt(hi) else f"{fmt(lo)} .. {fmt(hi)}"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(cell(c) for c in r) + " |" for r in rows]
    return out


# ---------------------------------------------------------------- the run's identity
def git(*args):
    try:
        return subprocess.run(["git", *args], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None


def commit_of(path, digest):
    """The newest commit whose version of path has this sha256, or None."""
    log = git("log", "--format=%h", "--", path)
    for c in (log or b"").decode().split():
        blob = git("show", f"{c}:{path}")
        if blob is not None and hashlib.sha256(blob).hexdigest() == digest:
            return c
    return None


def inputs_line(rep):
    """How the run's inputs (report.json's sha256 of each) compare with the tree."""
    inputs = rep.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise SheetError("report.json lists no inputs")
    same, differ = 0, []
    for path, digest in sorted(inputs.items()):
        if os.path.isfile(path) and rf.sha256(path) == digest:
            same += 1
            continue
        if path.startswith("build/"):
            differ.append(f"{path} (built, not committed: each build differs)")
            continue
        c = commit_of(path, digest)
        differ.append(f"{path} (the run's is that of commit {c})" if c else f"{path} (in no commit of this clone)")
    text = f"{same} of {len(inputs)} as in this tree"
    if differ:
        text += "; differing: " + "; ".join(differ)
    return text


def run_line(name, run_dir, rep):
    path = os.path.join(run_dir, "report.json")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    dated = [k for k in rep if re.search(r"date|time|when", k, re.I)]
    date = (", ".join(f"{k} {rep[k]}" for k in dated) if dated else
            f"report.json holds no date; its file time {stamp:%Y-%m-%d %H:%M} UTC")
    rel = "a release run" if rep.get("release") else "not a release run"
    return [name, f"{run_dir}/ (run {rf.run_id(run_dir)})", f"SIGNOFF {rep['verdict']} ({rel}, signoff "
            f"{rep['version']})", date, inputs_line(rep)]


# ---------------------------------------------------------------- rows
def where_parts(where):
    """'tt', 'tt ileak=0', 'ff_cold ileak=0 vdd=1.08', 'ss_hot sample 12' ->
    (corner, at, sample); at holds one or more NAME=VALUE, space-separated."""
    parts = where.split()
    corner, at, sample = parts[0], None, None
    rest = parts[1:]
    if len(rest) == 2 and rest[0] == "sample":
        sample = int(rest[1])
    elif rest and all(p.count("=") == 1 for p in rest):
        at = " ".join(rest)
    elif rest:
        raise SheetError(f"unparsed place '{where}' in values.csv")
    if corner not in rf.CORNERS:
        raise SheetError(f"unknown corner in '{where}'")
    return corner, at, sample


def over(entries):
    corners, ats, samples = [], [], 0
    for where, *_ in entries:
        c, a, s = where_parts(where)
        if c not in corners:
            corners.append(c)
        if a and a not in ats:
            ats.append(a)
        samples += s is not None
    what = f"{len(corners)} corners" if len(corners) > 1 else corners[0]
    if samples:
        what = f"{samples} mismatch samples at {what}"
    values = {}
    for a in ats:
        for part in a.split():
            key, value = part.split("=")
            if value not in values.setdefault(key, []):
                values[key].append(value)
    for key, vals in values.items():
        what += f" x {key} = " + ", ".join(vals)
    return what


def typical(entries):
    tt = [(w, v) for w, v, *_ in entries if where_parts(w)[0] == "tt" and where_parts(w)[2] is None]
    if not tt:
        return "-"
    if len(tt) == 1:
        return fmt(tt[0][1])
    return "; ".join(f"{fmt(v)} ({where_parts(w)[1]})" for w, v in tt)


def limit_text(row, recorders):
    if row["name"] in recorders:
        return "figure for " + ", ".join(recorders[row["name"]])
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} .. {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    raise SheetError(f"row {row['name']} has no bound")


def status_word(status):
    """signoff's status, less 'on the schematic' (the source column says
    what was simulated)."""
    return status.replace(" on the schematic", "")


class Sheet:
    def __init__(self):
        self.lacks = []          # what the datasheet does not hold, with the reason
        self.ch_cfg = rf.config(CH_CONFIG)
        self.core_cfg = rf.config(CORE_CONFIG)
        self.ch_rep = rf.report(rf.CHANNEL)
        self.core_rep = rf.report(rf.CORE)
        self.ch_vals = rf.values(rf.CHANNEL)
        self.core_vals = rf.values(rf.CORE)
        self.ch_status = rf.table_status(rf.CHANNEL)
        self.core_status = rf.table_status(rf.CORE)
        self.pending = self.read_pending()
        self.recorders = {}
        for g in self.ch_cfg["goal"]:
            for name in re.findall(r"spec\.(\w+)", g.get("value", "")):
                self.recorders.setdefault(name, []).append(f"goal {g['figure']}")
        self.model_dirs = rf.bench_folders(rf.CHANNEL, "model")
        self.labels = {}

    # -- inputs
    @staticmethod
    def read_pending():
        rows = []
        with open(rf.need(PENDING)) as f:
            for line in f:
                s = line.strip()
                if not s or s.startswith("#"):
                    continue
                parts = s.split(None, 1)
                if len(parts) != 2:
                    raise SheetError(f"{PENDING}: a row with no reason: {s}")
                rows.append((parts[0], parts[1]))
        return rows

    def label(self, run_dir, bench):
        key = (run_dir, bench)
        if key not in self.labels:
            folders = rf.bench_folders(run_dir, bench)
            self.labels[key] = rf.netlist_label(folders) if folders else None
        return self.labels[key]

    def source(self, run_dir, row, entries):
        bench = row["figure"].split(".")[0]
        lab = self.label(run_dir, bench)
        if lab is None:
            if entries:
                raise SheetError(f"row {row['name']} has figures but no run folder of bench {bench}")
            return "model against transistors" if bench == "model" else "-"
        nets = {e[3] for e in entries}
        if "layout" in nets and lab != "extracted":
            raise SheetError(f"row {row['name']}: values.csv says layout, the run folders {lab}")
        return f"model against transistors ({lab})" if bench == "model" else lab

    def rows(self, cfg, run_dir, vals, status):
        out = []
        for row in cfg["spec"]:
            name = row["name"]
            about = row["about"]
            shown = about + READING.get(name, "")
            if about not in status:
                raise SheetError(f"row {name} ('{about}') is not in {run_dir}/spec/table.md")
            st = status_word(status[about])
            entries = vals.get(name, [])
            kind = "locked" if cfg["where"][name].endswith(".limits.toml") else "project"
            mark = ""
            if row.get("stretch") and name not in self.recorders:
                mark = " (stretch)"
            elif name in self.recorders:
                mark = " (figure of a goal)"
            src = self.source(run_dir, row, entries)
            if not entries:
                if st != "not measured":
                    raise SheetError(f"row {name} has no figure in values.csv but its status is '{st}'")
                out.append([f"`{name}`{mark}", shown, kind, limit_text(row, self.recorders), "not measured",
                            "not measured", "not measured", row.get("unit", ""), "-", src, st])
                self.lacks.append(f"row `{name}` ({about}): not measured in {run_dir}/")
                continue
            vs = [e[1] for e in entries]
            out.append([f"`{name}`{mark}", shown, kind, limit_text(row, self.recorders), fmt(min(vs)),
                        typical(entries), fmt(max(vs)), row.get("unit", ""), over(entries), src, st])
        return out

    def goal_rows(self):
        items = {i["name"]: i for i in self.ch_rep["checks"].get("goals", {}).get("items", [])}
        out = []
        for g in self.ch_cfg["goal"]:
            name = g["figure"]
            if name not in self.ch_rep["figures"] or name not in items:
                raise SheetError(f"goal {name} is not in {rf.CHANNEL}/report.json")
            v = float(self.ch_rep["figures"][name])
            st = {"pass": "met", "fail": "missed"}.get(items[name]["status"], items[name]["status"])
            srcs = set()
            for r in re.findall(r"spec\.(\w+)", g["value"]):
                row = rf.spec_row(self.ch_cfg, r)
                srcs.add(self.source(rf.CHANNEL, row, self.ch_vals.get(r, [])))
            bound = limit_text(dict(g, name=name), {})
            out.append([f"`{name}` (goal)", g["value"].replace("spec.", ""), "locked", bound, fmt(v), "-", fmt(v),
                        "", "over the corners", " / ".join(sorted(srcs)), st])
        return out

    # -- figures of one bench
    def figs(self, bench, where, run_dir=rf.CHANNEL):
        d = os.path.join(run_dir, "spec", bench, where)
        return d, rf.log_figures(rf.need(d))

    def per_corner(self, bench, name):
        out = {}
        for c in rf.CORNERS:
            d, f = self.figs(bench, c)
            out[c] = rf.figure(f, name, d)
        return out

    def row_values(self, name):
        vals = [v for _, v, *_ in self.ch_vals.get(name, [])]
        if not vals:
            raise SheetError(f"row {name} has no figure in {rf.CHANNEL}/spec/values.csv")
        return vals

    def row_tt(self, name):
        tt = [v for w, v, *_ in self.ch_vals.get(name, []) if w == "tt"]
        if len(tt) != 1:
            raise SheetError(f"row {name} has {len(tt)} figures at tt in values.csv")
        return tt[0]

    # -- sections
    def header(self):
        enc = [rf.ENC_CDET + "/ (make enc_cdet, a signoff sim at tt: ENC against the detector capacitance)"
               ] if os.path.isdir(rf.ENC_CDET) else []
        lines = [
            "<!-- Generated by scripts/datasheet.py (make datasheet); do not edit by hand. -->",
            "",
            "# digqpre datasheet",
            "",
            "**Generated** by `scripts/datasheet.py` (`make datasheet`) from the signoff runs in "
            f"`{rf.CHANNEL}/` and `{rf.CORE}/`" + (f" and `{rf.ENC_CDET}/`" if enc else "") +
            ", the configurations `signoff/digqpre.toml` and `signoff/fbcore.toml` with the locked limits "
            "they include, and `signoff/pending`. **Do not edit it by hand**: change the design or the "
            "generator, run signoff, and run `make datasheet` again. Every figure below is read from "
            "those files; each says whether it comes from the model, the schematic or an extracted layout.",
            "",
        ]
        lines += table(["run", "folder", "verdict (report.json)", "date", "inputs (report.json's sha256 against this tree)"],
                       [run_line("the channel", rf.CHANNEL, self.ch_rep),
                        run_line("the drawn core", rf.CORE, self.core_rep)])
        lines.append("")
        if enc:
            log = os.path.join(rf.ENC_CDET, "run.log")
            lines.append(f"ENC against the detector capacitance: `{rf.ENC_CDET}/` (signoff sim "
                         f"{rf.file_id(log)}, the start of its run.log's sha256; not a sign-off).")
            lines.append("")
        return lines

    def intro(self):
        n, k, m2 = self.core_counts()
        c1 = self.c1_units()
        rf_v = self.row_values("rf_largest")
        q = self.per_corner("shaper_q", "shaper_q")
        tp = self.row_values("tpeak")
        gain = self.row_tt("gain_tt")
        spread = float(self.ch_rep["figures"]["rf_spread"])
        cf = self.per_corner("decay", "cf_eff_ff")
        lab = self.label(rf.CHANNEL, "pulse")
        return [
            "## What it is",
            "",
            "digqpre is a charge-sensitive preamplifier and semi-Gaussian shaper channel in IHP SG13G2 "
            "(sg13_lv MOS, cap_cmim, rppd). Its feedback resistor is a PMOS, M2, in weak inversion, whose "
            "gate is set by self-adaptive bias: a replica of the input NMOS's branch (fbbias) holds va at the "
            "input's level, and a sink draws I2' from va through "
            f"n = {n} diode-connected copies of M2 (M2') to the common gate vg, so that Rf = n UT / I2', "
            "free of thresholds and mobility. A scaled copy of M2 "
            f"(M3, k = {k} units sharing its gate and source) and C1, {c1} units of the feedback capacitor's "
            "MIM (about k times the preamp's effective Cf, which holds M2's junctions and the finite gain's share), "
            "send k times the input charge into the shaper's virtual ground: the feedback pole is "
            "cancelled with its nonlinearity, whatever the leakage. The shaper is a folded cascode with "
            "bridged-T feedback and a lowpass, and an NMOS source follower drives the ADC's sampling "
            f"capacitor. In the signoff run ({lab}; M2, M3 and M2' counted in the extracted core: "
            f"{m2}, {k} and {n} units), Rf reads {span(rf_v)} MOhm over the five corners (largest over "
            f"smallest {fmt(spread)}; {RF_READING}: Cf reads {span(cf.values())} fF in the decay bench), "
            f"the shaper's Q {span(q.values())}, the gain {fmt(gain)} mV/fC at tt "
            f"and the peaking time {span(tp)} ns.",
            "",
        ]

    def c1_units(self):
        """Units of Cf's MIM in C1, from the run's polezero netlist."""
        path = rf.need(os.path.join(rf.CHANNEL, "netlists", "polezero.schematic.spice"))
        units = 0
        with open(path) as f:
            for line in f:
                t = line.split(";")[0].split()
                if t and t[0].upper().startswith("X") and "cap_cmim" in t:
                    units += multiplicity(t)
        if not units:
            raise SheetError(f"{path}: no cap_cmim (C1) found")
        return units

    def core_counts(self):
        """M2', M3 and M2 units in the run's extracted fbcore."""
        path = rf.need(os.path.join(rf.CHANNEL, "netlists", "fbcore.spice"))
        n = k = m2 = 0
        with open(path) as f:
            for line in f:
                t = line.split()
                if not t or not t[0].upper().startswith("X") or "sg13_lv_pmos" not in t:
                    continue
                d, g, s = t[1], t[2], t[3]
                mult = multiplicity(t)
                if g != "vg":
                    continue
                ds = {d, s}
                if ds == {"vd", "va"}:
                    n += mult
                elif ds == {"shin", "pre"}:
                    k += mult
                elif ds == {"in", "pre"}:
                    m2 += mult
        if not (n and k and m2):
            raise SheetError(f"{path}: M2 ({m2}), M3 ({k}) or M2' ({n}) not found")
        return n, k, m2

    def pins(self):
        lab = self.label(rf.CHANNEL, "pulse")
        lv = {}
        for c in rf.CORNERS:
            d, f = self.figs("pulse", c)
            lv[c] = {"in": rf.figure(f, "op_in_v", d), "out": rf.figure(f, "op_out_v", d),
                     "iref": rf.op_node(d, "iref")}
        gains = self.row_values("gain_largest")
        vdds = [float(c["vdd"]) for c in self.ch_cfg["corner"]]
        iref = self.deck_values(r"^Iref\s+vdd\s+iref\s+(\S+)")
        rows = []
        for pin, direction, meaning in (
                ("in", "input", "detector node, a virtual ground at the input NMOS's V_GS; collected electrons "
                 "and the detector's leakage pull charge out of it (pre rises)"),
                ("out", "output", f"baseline at rest; the pulse is negative-going from it: {fmt(self.row_tt('gain_tt'))} "
                 f"mV/fC at tt, {span(gains)} mV/fC over the corners; drives the ADC's sampling capacitor"),
                ("iref", "input", f"reference current pushed into the pin from vdd ({', '.join(eng(v, 'A') for v in iref)} "
                 "in the run's decks); sets every bias current and I2'")):
            vals = [lv[c][pin] for c in rf.CORNERS]
            rows.append([pin, direction, f"{fmt(lv['tt'][pin])} V at tt; {span(vals)} V", meaning])
        rows.append(["vdd", "supply", f"{span(vdds)} V", "the corners' supply"])
        rows.append(["vss", "ground", "0 V", "ground and substrate"])
        return (["## Pins, levels and polarity", "",
                 f"Levels at rest from the pulse bench's operating point at each corner ({lab}), tt and "
                 "the least .. greatest over the five corners.", ""]
                + table(["pin", "direction", "level", "polarity and meaning"], rows) + [""])

    def deck_values(self, pattern):
        """Distinct values that a pattern finds in the run decks (run.sp) of the channel's run."""
        return sorted(self.deck_benches(pattern))

    def deck_benches(self, pattern):
        """{value: [benches]} of what a pattern finds in the run decks (run.sp) of the channel's run."""
        pat = re.compile(pattern, re.I | re.M)
        found = {}
        decks = sorted(os.path.join(root, "run.sp") for root, _dirs, files in os.walk(os.path.join(rf.CHANNEL, "spec"))
                       if "run.sp" in files)
        if not decks:
            raise SheetError(f"{rf.CHANNEL}/spec holds no run.sp")
        for path in decks:
            with open(path) as f:
                text = f.read()
            params = dict((k.lower(), v) for k, v in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M))
            for m in pat.finditer(text):
                v = m.group(1)
                if v.startswith("{") and v.endswith("}"):
                    key = v[1:-1].lower()
                    if key not in params:
                        raise SheetError(f"{path}: {v} is set by no .param")
                    v = params[key]
                bench = os.path.relpath(path, os.path.join(rf.CHANNEL, "spec")).split(os.sep)[0]
                benches = found.setdefault(si(v), [])
                if bench not in benches:
                    benches.append(bench)
        if not found:
            raise SheetError(f"no run deck of {rf.CHANNEL} matches {pattern}")
        return found

    def conditions(self):
        cs = self.ch_cfg["corner"]
        vdds = [float(c["vdd"]) for c in cs]
        temps = [float(c["temp"]) for c in cs]
        cdet = self.deck_values(r"^Cdet\s+in\s+0\s+(\S+)")
        at_rows = {r["name"]: r["at"]["cdet"] for r in self.ch_cfg["spec"] if "cdet" in r.get("at", {})}
        at_cdet = sorted({float(x) for v in at_rows.values() for x in v})
        leak = self.deck_benches(r"^Ileak\s+in\s+0\s+(\S+)")
        for v, b in self.deck_benches(r"^\s*alter\s+ileak\s+dc\s*=\s*(\S+)").items():
            leak.setdefault(v, []).extend(x for x in b if x not in leak.get(v, []))
        iref = self.deck_values(r"^Iref\s+vdd\s+iref\s+(\S+)")
        load = self.deck_values(r"^XCadc\s+out\s+0\s+cap_cmim\s+w=(\S+)")
        load_l = self.deck_values(r"^XCadc\s+out\s+0\s+cap_cmim\s+w=\S+\s+l=(\S+)")
        corner_rows = [[c["name"], c.get("process", ""), f"{c['vdd']:g} V", f"{c['temp']:g} C",
                        c.get("res", "typical"), c.get("cap", "typical")] for c in cs]
        cd = ", ".join(eng(x, "F") for x in sorted(set(cdet) | set(at_cdet)))
        enc_cd = ""
        if os.path.isdir(rf.ENC_CDET):
            f = rf.log_figures(rf.ENC_CDET)
            pfs = [rf.figure(f, f"cdet_pf_{i}", rf.ENC_CDET) for i in range(4)]
            enc_cd = f"; {', '.join(f'{p:g}' for p in pfs)} pF in the ENC curve (make enc_cdet, tt)"
        rows = [
            ["supply vdd", f"{span(vdds)} V", "the corners of the specification (below)"],
            ["temperature", f"{span(temps)} C", "the corners"],
            ["detector capacitance", cd + enc_cd, "Cdet, a plain capacitor, in the run's decks; " + "; ".join(
                f"row {n} runs at " + ", ".join(eng(float(x), "F") for x in v) for n, v in at_rows.items())],
            ["detector leakage", ", ".join(eng(x, "A") for x in sorted(leak)),
             "Ileak, pulling current out of in: " + "; ".join(
                 f"{eng(x, 'A')} in {', '.join(sorted(leak[x]))}" for x in sorted(leak))],
            ["reference current", ", ".join(eng(x, "A") for x in iref), "into iref, from vdd, in the run's decks"],
            ["load at out", f"cap_cmim {', '.join(eng(x, 'm') for x in load)} x {', '.join(eng(x, 'm') for x in load_l)}",
             "the ADC's sampling capacitor, in the run's decks"],
        ]
        return (["## Operating conditions", ""] + table(["condition", "value", "in the runs"], rows) +
                ["", "Corners of every row (process of the MOS, supply, temperature, resistor and capacitor corners):", ""]
                + table(["corner", "MOS", "vdd", "temperature", "resistors", "capacitors"], corner_rows) + [""])

    def performance(self):
        head = ["row", "what", "limit from", "limit", "least", "typical (tt)", "greatest", "unit", "over",
                "from", "status"]
        ch = self.rows(self.ch_cfg, rf.CHANNEL, self.ch_vals, self.ch_status)
        goals = self.goal_rows()
        core = self.rows(self.core_cfg, rf.CORE, self.core_vals, self.core_status)
        checks = []
        for name in ("drc", "lvs", "pex"):
            c = self.core_rep["checks"].get(name)
            if c is None:
                raise SheetError(f"{rf.CORE}/report.json has no check {name}")
            for it in c["items"]:
                checks.append([name.upper(), it["name"], it["status"], it["text"]])
        return (["## Performance", "",
                 f"Every row of the channel's configuration (`{CH_CONFIG}`: the locked limits of the "
                 "specification and the project's own rows), its goals, and the drawn core's row "
                 f"(`{CORE_CONFIG}`). Least and greatest are over every corner, leakage, detector capacitance "
                 "and mismatch sample the row runs; typical is tt's figure. \"from\" is what the run simulated, "
                 "read from each run folder's cells.spice: the channel's rows simulate the leaves' schematics "
                 "with fbcore's extracted layout (signoff's own table says \"on the schematic\" for them, since "
                 "not every block is extracted); the core's row runs on its extraction alone. Stretch rows are "
                 "printed and gate nothing; a \"figure of a goal\" row only records what its goal divides.", "",
                 "### The channel (signoff/digqpre.toml)", ""]
                + table(head, ch + goals) +
                ["", "### The drawn core (signoff/fbcore.toml)", ""]
                + table(head, core) + [""]
                + table(["check", "cell", "status", "result"], checks) + [""])

    def power(self):
        d, f = self.figs("idle", "tt")
        p = rf.figure(f, "power_mw", d)
        with open(rf.need(os.path.join(d, "run.log"))) as fh:
            m = re.search(r"^iavg\s*=\s*(" + rf.NUM + r")", fh.read(), re.M)
        if not m:
            raise SheetError(f"{d}/run.log: no 'iavg = number' line")
        i_ma = -1e3 * float(m.group(1))
        row = rf.spec_row(self.ch_cfg, "power")
        tt = [c for c in self.ch_cfg["corner"] if c["name"] == "tt"][0]
        return ["## Power", "",
                f"{fmt(p)} mW at tt ({tt['vdd']:g} V, {tt['temp']:g} C), the whole channel with its reference "
                f"branch: a mean supply current of {fmt(i_ma)} mA over 1 us of a transient with no signal (idle "
                f"bench, {self.label(rf.CHANNEL, 'idle')}); the limit is {limit_text(row, {})} mW. The row runs "
                "at " + ", ".join(row.get("corners", rf.CORNERS)) + " only (" + row.get("reason", "") + ").", ""]

    def noise(self):
        lab = self.label(rf.CHANNEL, "noise")
        shares = {}
        keys = []
        for c in rf.CORNERS:
            d, f = self.figs("noise", c)
            shares[c] = f
            for k in f:
                if re.fullmatch(r"enc_\w+_e", k) and k not in keys:
                    keys.append(k)
        order = ["enc_preamp_e", "enc_fbcore_e", "enc_shaper_e", "enc_rt_e", "enc_buffer_e", "enc_bias_e",
                 "enc_fbbias_e", "enc_polezero_e", "enc_bench_e"]
        keys = [k for k in order if k in keys] + [k for k in keys if k not in order]
        names = {"enc_rt_e": "of it the bridged-T R", "enc_bench_e": "bench (its source resistor)"}
        rows = []
        for c in rf.CORNERS:
            d = os.path.join(rf.CHANNEL, "spec", "noise", c)
            rows.append([c, fmt(rf.figure(shares[c], "enc_e", d))] +
                        [fmt(rf.figure(shares[c], k, d)) for k in keys])
        lines = ["## Noise", "",
                 f"ENC at 1 pF, no leakage, by .noise at out (the noise bench: output noise from 100 Hz to 2 GHz "
                 f"over the output per electron of a 5 fC pulse; {lab}), and each leaf's part of it, e- rms "
                 "(parts add in quadrature).", ""]
        lines += table(["corner", "ENC"] + [names.get(k, k[4:-2]) for k in keys], rows)
        lines.append("")
        if os.path.isdir(rf.ENC_CDET):
            f = rf.log_figures(rf.ENC_CDET)
            rows = []
            for i in range(4):
                pf = rf.figure(f, f"cdet_pf_{i}", rf.ENC_CDET)
                tag = f"{pf:g}pf".replace(".", "p")
                rows.append([f"{pf:g}", fmt(rf.figure(f, f"enc_{tag}_e", rf.ENC_CDET)),
                             fmt(rf.figure(f, f"gain_{tag}_mv_fc", rf.ENC_CDET))])
            lines += [f"ENC against the detector capacitance at tt, no leakage (make enc_cdet: the noise bench's "
                      f"method at each capacitance; {rf.netlist_label([rf.ENC_CDET])}):", ""]
            lines += table(["Cdet (pF)", "ENC (e-)", "gain (mV/fC)"], rows) + [""]
        else:
            lines += [f"ENC against the detector capacitance: not measured ({rf.ENC_CDET}/ is missing: "
                      "run make enc_cdet).", ""]
            self.lacks.append(f"ENC against the detector capacitance: no run in {rf.ENC_CDET}/ (make enc_cdet)")
        return lines

    def model(self):
        lines = ["## The model against the transistors", ""]
        if not self.model_dirs:
            lines += [f"Not measured: the signoff run holds no model bench ({rf.CHANNEL}/spec/model/ is missing), "
                      "so the model's parameters and its agreement with the transistors (row `model`) are not "
                      "in this datasheet.", ""]
            self.lacks.append(f"the model's parameters at each corner: no run folder in {rf.CHANNEL}/spec/model/")
            return lines
        lab = self.label(rf.CHANNEL, "model")
        figs = {}
        for c in rf.CORNERS:
            d = os.path.join(rf.CHANNEL, "spec", "model", c)
            f = rf.log_figures(rf.need(d))
            figs[c] = [rf.figure(f, n, d) for n in MODEL_FIGS]
        rows = [[n] + [fmt(figs[c][i]) for c in rf.CORNERS] for i, n in enumerate(MODEL_FIGS)]
        lines += [f"The model bench's figures at each corner: its parameters from block simulations at that "
                  f"corner ({lab}), and the 10 fC peak of the model against the transistor channel "
                  "(peak_err_pct is the row; peak_err50_pct the same at 50 nA, printed only).", ""]
        lines += table(["figure"] + rf.CORNERS, rows) + [""]
        return lines

    def curves(self):
        ch_tag = f"{rf.CHANNEL} report.json {rf.run_id(rf.CHANNEL)}"
        run = f"signoff run {rf.run_id(rf.CHANNEL)} ({rf.CHANNEL}/)"
        items = [
            ("pulse.png", "pulse", "out after 5 fC into 1 pF at the five corners, less its baseline"),
            ("tail.png", "tail", "the tail after 20 fC at 50 nA at the five corners, % of the peak, with the "
             "undershoot row's limit"),
            ("linearity.png", "linearity", "the output peak against charge at tt, 0 and 50 nA"),
            ("inl.png", "linearity", "INL at tt, 0 and 50 nA: each point's residual from the least-squares line, "
             "% of full scale, with the inl row's limit"),
            ("noise.png", "noise", "the output noise density at out at tt, 1 pF, total and by leaf (.noise)"),
        ]
        lines = ["## Main curves", "",
                 "Drawn by scripts/plots.py (make datasheet) from the runs named; each PNG records its run, "
                 "which this generator checks.", ""]
        for png, bench, what in items:
            self.check_png(png, ch_tag)
            lines += [f"![{what}]({png})", "",
                      f"*{what}. {bench} bench of {run}; {self.label(rf.CHANNEL, bench)}.*", ""]
        what = "Rf against leakage (0, 50 and 100 nA) at the five corners, from the model bench's block runs"
        if self.model_dirs:
            self.check_png("rf_leakage.png", ch_tag)
            lines += [f"![{what}](rf_leakage.png)", "",
                      f"*{what}. model bench of {run}; {self.label(rf.CHANNEL, 'model')}.*", ""]
        else:
            lines += [f"{what}: not drawn: the signoff run holds no model bench ({rf.CHANNEL}/spec/model/).", ""]
            self.lacks.append("the curve of Rf against leakage (doc/rf_leakage.png): no model bench in the signoff run")
        what = "ENC against the detector capacitance at tt, no leakage"
        if os.path.isdir(rf.ENC_CDET):
            log = os.path.join(rf.ENC_CDET, "run.log")
            self.check_png("enc_cdet.png", f"{rf.ENC_CDET} run.log {rf.file_id(log)}")
            lines += [f"![{what}](enc_cdet.png)", "",
                      f"*{what}. enc_cdet bench, signoff sim {rf.file_id(log)} ({rf.ENC_CDET}/, make enc_cdet); "
                      f"{rf.netlist_label([rf.ENC_CDET])}.*", ""]
        else:
            lines += [f"{what}: not drawn: no run in {rf.ENC_CDET}/ (make enc_cdet).", ""]
        comment = rf.png_text(os.path.join("doc", LAYOUT_PNG)).get("Comment")
        if not comment:
            raise SheetError(f"doc/{LAYOUT_PNG} carries no Comment saying how it was made (make layout-png)")
        m = re.search(r"drawn by (\S+) at commit (\w+)", comment)
        if not m:
            raise SheetError(f"doc/{LAYOUT_PNG}: its Comment names no script and commit: {comment}")
        script, commit = m.group(1), m.group(2)
        blob = git("show", f"{commit}:{script}")
        if blob is None or hashlib.sha256(blob).hexdigest() != rf.sha256(script):
            raise SheetError(f"doc/{LAYOUT_PNG} was drawn by {script} of commit {commit}, which is not the "
                             f"{script} of this tree (or git can't show it): run make layout-png")
        checks = "; ".join(f"{n.upper()} {it['text']}" for n in ("drc", "lvs")
                           for it in self.core_rep["checks"][n]["items"])
        lines += [f"![the drawn core, fbcore]({LAYOUT_PNG})", "",
                  f"*fbcore's layout: {comment}. In signoff run {rf.run_id(rf.CORE)} ({rf.CORE}/): {checks}.*", ""]
        return lines

    @staticmethod
    def check_png(png, tag):
        path = os.path.join("doc", png)
        src = rf.png_text(path).get("Source")
        if src != tag:
            raise SheetError(f"{path} was drawn from '{src}', not from '{tag}': run make plots "
                             "(or make enc_cdet) first")

    def how_to_use(self):
        lines = ["## How to use the model", ""]
        if not os.path.isfile(MODEL_README):
            lines += [f"{MODEL_README} is missing: the model's use is not described in this datasheet yet.", ""]
            self.lacks.append(f"how to use the model: {MODEL_README} is missing")
            return lines
        with open(MODEL_README) as f:
            text = f.read().splitlines()
        start = next((i for i, l in enumerate(text) if re.match(r"^#+\s+how to use the model", l, re.I)), None)
        if start is None:
            body, base = text, 0
            lines += [f"(the whole of {MODEL_README}, which has no section \"How to use the model\")", ""]
        else:
            level = len(text[start]) - len(text[start].lstrip("#"))
            end = next((i for i in range(start + 1, len(text))
                        if re.match(r"^#{1,%d}\s" % level, text[i])), len(text))
            body, base = text[start + 1:end], level
            lines += [f"From {MODEL_README}, its section \"{text[start].lstrip('#').strip()}\":", ""]
        for line in body:
            m = re.match(r"^(#+)(\s.*)$", line)
            lines.append("#" * (len(m.group(1)) - base + 2) + m.group(2) if m else line)
        lines.append("")
        return lines

    def limits(self):
        lines = ["## Known limits", "", "### Open items (signoff/pending)", "",
                 "Every row of signoff/pending, as written there: items that signoff fails now "
                 "(NAME:CHECK:ITEM) and parts not built yet (no colon).", ""]
        lines += table(["item", "reason"], [[f"`{k}`", r] for k, r in self.pending]) + [""]
        missed, stretch = [], []
        for cfg, run_dir, vals, status in ((self.ch_cfg, rf.CHANNEL, self.ch_vals, self.ch_status),
                                           (self.core_cfg, rf.CORE, self.core_vals, self.core_status)):
            for row in cfg["spec"]:
                st = status_word(status[row["about"]])
                entries = vals.get(row["name"], [])
                if st == "not measured":
                    missed.append([f"`{row['name']}`", row["about"], limit_text(row, {}), "not measured",
                                   self.source(run_dir, row, entries)])
                    continue
                if "missed" not in st:
                    continue
                vs = [e[1] for e in entries]
                worst = max(vs) if "max" in row else min(vs)
                where = [e[0] for e in entries if e[1] == worst][0]
                line = [f"`{row['name']}`", row["about"], limit_text(row, {}), f"{fmt(worst)} {row.get('unit', '')} at {where}",
                        self.source(run_dir, row, entries)]
                (stretch if row.get("stretch") else missed).append(line)
        head = ["row", "what", "limit", "worst figure", "from"]
        lines += ["### Rows not met or not measured", ""]
        lines += (table(head, missed) if missed else ["None."]) + [""]
        lines += ["### Stretch rows missed", ""]
        lines += (table(head, stretch) if stretch else ["None."]) + [""]
        return lines

    def lacking(self):
        lines = ["### What this datasheet lacks", ""]
        lines += [f"- {x}" for x in self.lacks] if self.lacks else ["Nothing: every part was found."]
        return lines + [""]

    def write(self):
        body = (self.header() + self.intro() + self.pins() + self.conditions() + self.performance() +
                self.power() + self.noise() + self.model() + self.curves() + self.how_to_use() + self.limits())
        body += self.lacking()
        text = re.sub(r"\n{3,}", "\n\n", "\n".join(body)).rstrip("\n") + "\n"
        with open(OUT, "w") as f:
            f.write(text)
        return text


def main():
    try:
        Sheet().write()
    except (SheetError, rf.RunFileError, KeyError, ValueError, OSError) as exc:
        what = f"missing key {exc}" if isinstance(exc, KeyError) else str(exc)
        print(f"datasheet.py: FAIL: {what}", file=sys.stderr)
        return 1
    print(f"datasheet.py: wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
