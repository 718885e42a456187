"""Readers of the files that signoff leaves in build/signoff/ (report.json,
spec/values.csv, spec/table.md, each bench's run folder), shared by
scripts/plots.py and scripts/datasheet.py.

Every reader stops with RunFileError on a missing file or an unparsed
value; none returns a blank or a zero in place of a figure.
"""
import csv
import glob
import hashlib
import json
import math
import os
import re
import zlib

BUILD = os.path.join("build", "signoff")
CHANNEL = os.path.join(BUILD, "digqpre")          # signoff run signoff/digqpre.toml
CORE = os.path.join(BUILD, "fbcore")              # signoff run signoff/fbcore.toml
ENC_CDET = os.path.join(BUILD, "digqpre.sim.enc_cdet", "spec", "enc_cdet", "tt")   # make enc_cdet
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LOGS = ("run.log", "post.log", "command.log")     # where a bench prints "name = number"


class RunFileError(RuntimeError):
    """A run file that is missing or that can't be read."""


def need(path):
    if not os.path.exists(path):
        raise RunFileError(f"{path} is missing")
    return path


def sha256(path):
    with open(need(path), "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def run_id(run_dir):
    """A short name of one signoff run: the start of its report.json's sha256."""
    return sha256(os.path.join(run_dir, "report.json"))[:10]


def file_id(path):
    """A short name of a run that leaves no report.json (signoff sim): the
    start of the sha256 of the file given (its log)."""
    return sha256(path)[:10]


def report(run_dir):
    path = need(os.path.join(run_dir, "report.json"))
    try:
        with open(path) as f:
            rep = json.load(f)
    except (OSError, ValueError) as exc:
        raise RunFileError(f"{path}: unreadable ({exc})") from exc
    for key in ("verdict", "figures", "checks", "version"):
        if key not in rep:
            raise RunFileError(f"{path}: no '{key}'")
    return rep


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIG_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUM + r")\s*$")


def log_figures(folder):
    """Every 'name = number' line of a bench's logs in one run folder (the
    last line of a name wins, as signoff reads them). At least one log must
    be there."""
    found = [os.path.join(folder, n) for n in LOGS if os.path.isfile(os.path.join(folder, n))]
    if not found:
        raise RunFileError(f"{folder}: no log ({', '.join(LOGS)})")
    figs = {}
    for path in found:
        with open(path, errors="replace") as f:
            for line in f:
                m = FIG_LINE.match(line)
                if m:
                    v = float(m.group(2))
                    if not math.isfinite(v):
                        raise RunFileError(f"{path}: {m.group(1)} is not finite")
                    figs[m.group(1)] = v
    return figs


def figure(figs, name, where):
    if name not in figs:
        raise RunFileError(f"{where}: no line '{name} = number'")
    return figs[name]


def op_node(folder, node):
    """A node's voltage from the 'Initial Transient Solution' listing of a
    deck's run.log (the operating point that the transient starts from)."""
    path = need(os.path.join(folder, "run.log"))
    with open(path, errors="replace") as f:
        lines = f.read().splitlines()
    try:
        i = next(k for k, l in enumerate(lines) if l.strip() == "Initial Transient Solution")
    except StopIteration:
        raise RunFileError(f"{path}: no 'Initial Transient Solution' listing") from None
    for line in lines[i:]:
        parts = line.split()
        if len(parts) == 2 and parts[0] == node:
            try:
                return float(parts[1])
            except ValueError:
                raise RunFileError(f"{path}: unparsed value of {node}: {parts[1]}") from None
    raise RunFileError(f"{path}: node {node} is not in the initial transient solution")


def values(run_dir):
    """spec/values.csv as {row: [(where, value, unit, netlist)]}."""
    path = need(os.path.join(run_dir, "spec", "values.csv"))
    out = {}
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    for r in rows:
        try:
            v = float(r["value"])
        except (KeyError, TypeError, ValueError):
            raise RunFileError(f"{path}: unparsed value in {r}") from None
        if not math.isfinite(v):
            raise RunFileError(f"{path}: {r['row']} at {r['where']} is not finite")
        out.setdefault(r["row"], []).append((r["where"], v, r["unit"], r["netlist"]))
    return out


def table_status(run_dir):
    """spec/table.md's Status column, by the row's description (About)."""
    path = need(os.path.join(run_dir, "spec", "table.md"))
    with open(path) as f:
        lines = [l.rstrip("\n") for l in f if l.startswith("|")]
    if len(lines) < 2 or "Status" not in lines[0]:
        raise RunFileError(f"{path}: no table with a Status column")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    out = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise RunFileError(f"{path}: unparsed row: {line}")
        row = dict(zip(head, cells))
        out[row["Row"]] = row["Status"]
    return out


def bench_folders(run_dir, bench):
    """The run folders of a bench (one per corner, leakage, sample ...)."""
    return sorted(d for d in glob.glob(os.path.join(run_dir, "spec", bench, "*")) if os.path.isdir(d))


def netlist_cells(folder):
    """(schematic cells, extracted cells) of a run folder, from its
    cells.spice, where signoff heads each cell's .subckt with '* NAME' or
    '* NAME, extracted by TOOL'."""
    path = need(os.path.join(folder, "cells.spice"))
    schem, extr = [], []
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise RunFileError(f"{path}: no header '* The cells of bench'")
    for prev, line in zip(lines, lines[1:]):
        m = re.match(r"^\.subckt\s+(\w+)", line, re.IGNORECASE)
        if not m:
            continue
        name = m.group(1)
        h = re.match(r"^\* (\w+)(, extracted by \w+)?$", prev)
        if not h or h.group(1) != name:
            continue            # a subcircuit inside a cell, not a cell
        (extr if h.group(2) else schem).append(name)
    if not schem and not extr:
        raise RunFileError(f"{path}: lists no cell")
    return schem, extr


def netlist_label(folders):
    """What a bench simulated, over its run folders: 'schematic',
    'extracted', or 'schematic + extracted core' (fbcore, the drawn core)
    / 'schematic + extracted X, Y'."""
    labels = set()
    for d in folders:
        schem, extr = netlist_cells(d)
        if not extr:
            labels.add("schematic")
        elif not schem:
            labels.add("extracted")
        elif extr == ["fbcore"]:
            labels.add("schematic + extracted core")
        else:
            labels.add("schematic + extracted " + ", ".join(extr))
    if not labels:
        raise RunFileError("no run folder to tell the netlist by")
    if len(labels) > 1:
        raise RunFileError(f"run folders of one bench simulated different netlists: {sorted(labels)}")
    return labels.pop()


# ---------------------------------------------------------------- PNG text
def png_text(path):
    """The text chunks (tEXt, zTXt, iTXt) of a PNG: where plots.py records
    the run a plot was drawn from."""
    with open(need(path), "rb") as f:
        data = f.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise RunFileError(f"{path}: not a PNG")
    out, i = {}, 8
    while i + 8 <= len(data):
        n = int.from_bytes(data[i:i + 4], "big")
        kind = data[i + 4:i + 8]
        body = data[i + 8:i + 8 + n]
        i += 12 + n
        if kind == b"tEXt":
            k, _, v = body.partition(b"\0")
            out[k.decode("latin-1")] = v.decode("latin-1")
        elif kind == b"zTXt":
            k, _, v = body.partition(b"\0")
            out[k.decode("latin-1")] = zlib.decompress(v[1:]).decode("latin-1")
        elif kind == b"iTXt":
            k, _, rest = body.partition(b"\0")
            flag, _method, rest = rest[0], rest[1], rest[2:]
            _lang, _, rest = rest.partition(b"\0")
            _tkey, _, text = rest.partition(b"\0")
            out[k.decode("latin-1")] = (zlib.decompress(text) if flag else text).decode("utf-8")
        elif kind == b"IEND":
            break
    return out


# ---------------------------------------------------------------- configuration
def config(path):
    """A signoff configuration with the files it includes: {'spec': [...],
    'goal': [...], 'corner': [...], 'bench': [...], 'kind': ..., 'files':
    {row name: file that holds it}}."""
    import tomllib
    out = {"spec": [], "goal": [], "corner": [], "bench": [], "fault": [], "kind": None, "where": {}}

    def read(p):
        try:
            with open(need(p), "rb") as f:
                t = tomllib.load(f)
        except tomllib.TOMLDecodeError as exc:
            raise RunFileError(f"{p}: unreadable ({exc})") from exc
        inc = t.get("include", [])
        for q in [inc] if isinstance(inc, str) else inc:
            read(q)
        if "kind" in t:
            out["kind"] = t["kind"]
        for key in ("spec", "goal", "corner", "bench", "fault"):
            for item in t.get(key, []):
                out[key].append(item)
                if key == "spec":
                    out["where"][item["name"]] = p

    read(path)
    return out


def spec_row(cfg, name):
    rows = [r for r in cfg["spec"] if r["name"] == name]
    if len(rows) != 1:
        raise RunFileError(f"{len(rows)} rows named {name} in the configuration")
    return rows[0]
