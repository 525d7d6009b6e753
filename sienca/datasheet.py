# ==============================================================================================================
# datasheet: doc/datasheet.md and its curves from the sign-off run
# ==============================================================================================================
"""`make datasheet`: doc/datasheet.md and doc/datasheet_*.png from the last `signoff run signoff/sienca.toml`.

The run is build/signoff/sienca/ (report.json, spec/table.md, spec/values.csv and each bench's run folder
spec/BENCH/CORNER/). Each figure's source (model, schematic or extracted layout) is read from the netlists that the
run simulated (each run folder's cells.spice), never from values.csv's netlist column. The run's commit is the last
one before its report.json, once every input that the report lists has HEAD's content (SHA-256) and nothing the run
reads has changed since. Records too long for CI are quoted from their committed documents. Anything missing (the
model bench, a record, a run folder) is named and fails the command; the draft, with each missing part named where
it would stand, goes to build/datasheet/ and never to doc/.
"""
import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from sienca import devices, montecarlo, ngspice, rf, trim

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "sienca"
DOC = ROOT / "doc" / "datasheet.md"
DRAFT = ROOT / "build" / "datasheet" / "datasheet.md"
CONFIG = ROOT / "signoff" / "sienca.toml"
CORE_PNG = "doc/sienca_core.png"
LAYOUT_SCRIPT = "layout/sienca_core.py"
# Files that shape a run's figures besides the inputs report.json lists (its commands and post scripts, the rows).
RUN_FILES = ("sienca/post.py", "sienca/rf.py", "sienca/trim.py", "sienca/devices.py", "sienca/ngspice.py",
             "sienca/model.py", "sienca/modelbench.py", "signoff/sienca.toml", "signoff/sienca.limits.toml",
             "signoff/pending")
NOT_REPRODUCIBLE = ("build/gds/sienca_core.gds",)    # gdstk writes the time into the GDS: not compared
LIN_NH = ngspice.fixture_param("lin").removesuffix("n")   # the board's L_IN (benches/fixture.inc), nH
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red", "slow_hot": "tab:orange"}

# The model bench's figures (sienca/model.py) and the trim command's model figures.
MODEL_FIGURES = ("model_nf_0p8_db", "model_nf_1p5_db", "model_nf_2p5_db", "nf_0p8_db", "nf_1p5_db", "nf_2p5_db",
                 "nf_error_db", "nf_error_0p8_db", "nf_error_2p5_db", "rin_p_ohm", "rin_n_ohm", "rin_min_ohm",
                 "rin_max_ohm", "cin_p_ff", "cin_n_ff", "cin_ac_p_ff", "cin_ac_n_ff", "k_p", "k_n", "kc_p", "kc_n",
                 "x_p", "x_n") + tuple(f"f_{t}_{at}" for t in ("cg", "cs", "l", "rg", "lin", "cas")
                                        for at in ("0p8", "1p5", "2p5", "1p5_noise"))
MODEL_TERMS = ("cg", "cs", "l", "rg", "lin", "cas")    # F_CG ... F_CAS, as the model bench prints them
MODEL_CSV = "model_nf.csv"
MODEL_CSV_COLUMNS = ("freq_hz", "model_nf_db", "nf_db")

# Records outside CI: (file, what it is, who writes it).
RECORDS = [("doc/montecarlo.md", "100 mismatch seeds at typical", "make montecarlo"),
           ("doc/crossings.md", "the corner crossings", "make crossings"),
           ("doc/board_inductor.md", "the board inductor 10 % off", "make board"),
           ("doc/gate_resistance.md", "NF with the drawn gate resistances", "make gate-r"),
           ("doc/linearity.md", "the full linearity record", "the linearity record's make target")]
S2P = "doc/sienca_*.s2p"

# Pins: (names as the top cell's ports, kind, function). Checked against netlist/sienca.sp.
PINS = [(("inp", "inn"), "RF input", "50 ohm each to ground (100 ohm differential) through the CG pair; DC near 0 V "
         "through the board's input inductors"),
        (("outp", "outn"), "RF output", "to the gates of the passive mixer's switches; DC about vdd - 0.45 V when "
         "on, vdd when off"),
        (("en",), "CMOS input", "high: on; low: power-down (bias off, every amplifier gate pulled low)"),
        (("trim3", "trim2", "trim1", "trim0"), "CMOS inputs", "static binary code of the common-source current, "
         "I_CS (24 + code) / 32 of nominal at 1.2 V; 1000 is nominal"),
        (("vdd",), "supply", "1.2 V nominal, 1.08-1.32 V"),
        (("vss",), "ground", "ground and substrate")]


class DatasheetError(ValueError):
    """An input of the datasheet is there but cannot be read, or disagrees with the run."""


class Missing(DatasheetError):
    """An input of the datasheet is not there (a run folder, a figure, a record, the model bench)."""


# ---------------------------------------------------------------- small readers

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise Missing(f"{what}: {Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path} "
                      "is not there") from err


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def git(*args):
    out = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if out.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)}: {out.stderr.strip()}")
    return out.stdout


def printed(folder, log):
    """'name = number' lines of a run folder's log, as montecarlo.printed reads them."""
    if not (Path(folder) / log).is_file():
        raise Missing(f"{folder}: no {log}")
    try:
        return montecarlo.printed(folder, log)
    except montecarlo.RecordError as err:
        raise DatasheetError(str(err)) from err


def one(figs, name, where):
    values = figs.get(name, [])
    if not values:
        raise Missing(f"{where}: prints no {name}")
    if len(values) != 1 or not math.isfinite(values[0]):
        raise DatasheetError(f"{where}: {len(values)} values for {name} ({values}), not one number")
    return values[0]


# ---------------------------------------------------------------- the configuration

def configuration(path=CONFIG):
    """(corners, rows): the corners and every [[spec]] row of the configuration and the files it includes."""
    cfg = tomllib.loads(read_text(path, "the sign-off configuration"))
    inc = cfg.get("include", [])
    corners, rows = [], []
    for p in ([inc] if isinstance(inc, str) else inc):
        sub = tomllib.loads(read_text(ROOT / p, "an included configuration"))
        corners += sub.get("corner", [])
        rows += sub.get("spec", [])
    corners += cfg.get("corner", [])
    rows += cfg.get("spec", [])
    names = [r["name"] for r in rows]
    if len(set(names)) != len(names) or not corners:
        raise DatasheetError(f"{path}: rows named twice or no corners")
    return corners, rows


# ---------------------------------------------------------------- the run

def read_report(run):
    """report.json of the run: its verdict, the spec check's items by name and the inputs' SHA-256."""
    path = Path(run) / "report.json"
    text = read_text(path, "the sign-off run's report")
    try:
        rep = json.loads(text)
        spec = rep["checks"]["spec"]
        return dict(verdict=rep["verdict"], version=rep["version"], name=rep["name"], inputs=dict(rep["inputs"]),
                    items={i["name"]: i for i in spec["items"]}, notes=list(spec["notes"]), path=path)
    except (ValueError, KeyError, TypeError) as err:
        raise DatasheetError(f"{path}: not a signoff report ({err})") from err


def read_table(run):
    """spec/table.md of the run: {about: {'limit', 'worst', 'unit', 'where', 'least', 'greatest', 'status'}}."""
    path = Path(run) / "spec" / "table.md"
    lines = [l for l in read_text(path, "the run's table").splitlines() if l.startswith("|")]
    head = [c.strip().lower() for c in lines[0].strip("|").split("|")] if lines else []
    if head != ["row", "limit", "worst", "unit", "where", "least", "greatest", "status"] or len(lines) < 3:
        raise DatasheetError(f"{path}: not signoff's table (header {head})")
    out = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a row of {len(cells)} cells: {line!r}")
        out[cells[0]] = dict(zip(head[1:], cells[1:]))
    return out


def read_values(run):
    """spec/values.csv of the run: [(row, where, value, unit)] (its netlist column is not read: R29)."""
    path = Path(run) / "spec" / "values.csv"
    text = read_text(path, "the run's values")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, not row, where, value, unit")
    out = []
    for r in reader:
        try:
            out.append((r["row"], r["where"], float(r["value"]), r["unit"]))
        except (TypeError, ValueError) as err:
            raise DatasheetError(f"{path}: not a number in {r}") from err
    return out


def stale_inputs(recorded, current):
    """Paths whose recorded SHA-256 differs from the current one (None: the file is not there)."""
    return sorted(p for p, h in recorded.items() if current.get(p) != h)


def run_commit(run, report):
    """The commit that the run was made at: HEAD's newest commit older than its report.json, once every input that
    report.json lists (but the GDS, which is not reproducible) has HEAD's content, nothing the run's commands read
    differs from HEAD, and no commit since the run has changed them (so that commit and HEAD run alike)."""
    inputs = {p: h for p, h in report["inputs"].items() if p not in NOT_REPRODUCIBLE}
    tracked = set(git("ls-files", "--", *inputs).split())
    current = {}
    for p in inputs:
        f = ROOT / p
        if p in tracked:
            current[p] = hashlib.sha256(subprocess.run(["git", "show", f"HEAD:{p}"], cwd=ROOT, capture_output=True,
                                                       check=True).stdout).hexdigest()
            if f.is_file() and sha256(f) != current[p]:
                current[p] = "changed in the tree"
        elif f.is_file():
            current[p] = sha256(f)
    stale = stale_inputs(inputs, current)
    if stale:
        raise DatasheetError(f"the run's inputs {stale} differ from HEAD's (or the built files'): run `make extract` "
                             "and `signoff run signoff/sienca.toml` again")
    files = [p for p in RUN_FILES if (ROOT / p).exists()]
    if git("status", "--porcelain", "--", *files).strip():
        raise DatasheetError(f"uncommitted changes in {files}: commit them, then run signoff again")
    last = git("log", "-1", "--format=%h %ct", "--", *files).split()
    if last and int(last[1]) > Path(report["path"]).stat().st_mtime:
        raise DatasheetError(f"commit {last[0]} changed {', '.join(files)} after the run: run signoff again")
    at = git("log", "-1", "--first-parent", "--format=%h", f"--until=@{int(Path(report['path']).stat().st_mtime)}")
    if not at.strip():
        raise DatasheetError("no commit of HEAD's history is older than the run")
    return at.strip()


def sources(folder):
    """{cell: 'extracted' or 'schematic'} of the leaf cells in a run folder's cells.spice."""
    text = read_text(Path(folder) / "cells.spice", "a run folder's netlist")
    return {cell: montecarlo.netlist_source(text, cell, Path(folder) / "cells.spice")
            if re.search(rf"^\.subckt {cell}\b", text, flags=re.M | re.I) else "absent" for cell in ngspice.LEAVES}


def source_label(srcs):
    """'extracted core' when sienca_core is its extraction (the other blocks schematics), else 'schematic'."""
    if any(v == "absent" for v in srcs.values()):
        raise DatasheetError(f"a run misses cells: {srcs}")
    ext = [c for c, v in srcs.items() if v == "extracted"]
    if ext == ["sienca_core"]:
        return "extracted core"
    if not ext:
        return "schematic"
    return "extracted " + ", ".join(ext)


def bench_source(run, bench):
    """The one source label of every corner folder of a bench in the run."""
    base = Path(run) / "spec" / bench
    folders = sorted(d for d in base.iterdir() if d.is_dir()) if base.is_dir() else []
    if not folders:
        raise Missing(f"the run has no folder for bench {bench} (spec/{bench}/)")
    labels = {source_label(sources(d)) for d in folders}
    if len(labels) != 1:
        raise DatasheetError(f"bench {bench}: its runs simulated different netlists: {labels}")
    return labels.pop()


def corner_folder(run, bench, corner):
    d = Path(run) / "spec" / bench / corner
    if not d.is_dir():
        raise Missing(f"the run has no folder spec/{bench}/{corner}/")
    return d


# ---------------------------------------------------------------- trim and model figures

def temp_of(folder, deck=None):
    """The .temp of a run folder: its header.spice (commands) or its deck (plain benches)."""
    text = read_text(Path(folder) / (deck or "header.spice"), "a run's header")
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, flags=re.M | re.I)
    if len(temps) != 1:
        raise DatasheetError(f"{folder}: {len(temps)} .temp lines")
    return float(temps[0])


def trim_corner(folder):
    """The trim command's figures at one corner: the held code, NF, gain and S11 against frequency at it at the
    corner's condition (from its raw files, checked against the log), the transistors' NF at 1.5 GHz of every code
    there and each code's supply current at the test condition."""
    figs = printed(folder, "command.log")
    code = one(figs, "held_code", folder)
    if code != int(code) or not 0 <= code < 16:
        raise DatasheetError(f"{folder}: held_code {code} is no trim code")
    held = trim.CODES[int(code)]
    try:
        ac = rf.plot(rf.read_raw(Path(folder) / f"trim_ac_corner_{held}.raw"), "ac analysis")
        noise = rf.plot(rf.read_raw(Path(folder) / f"trim_noise_corner_{held}.raw"), "noise spectral density")
        freq, nf = rf.noise_figure_db(noise, temp_c=temp_of(folder))
        if not np.allclose(freq, rf.frequency(ac)):
            raise rf.MeasurementError("AC and noise frequencies differ")
        gain, s11 = rf.gain_db(ac), rf.s11_db(rf.zin(ac))
    except FileNotFoundError as err:
        raise Missing(f"{folder}: {err.filename} is not there") from err
    except (rf.RawFileError, rf.MeasurementError) as err:
        raise DatasheetError(f"{folder}: {err}") from err
    for name, curve, sense in (("nf_max_db", nf, "max"), ("gain_min_db", gain, "min"), ("s11_max_db", s11, "max")):
        logged, got = one(figs, name, folder), rf.worst(curve, sense)
        if abs(logged - got) > 2e-3 * abs(got):
            raise DatasheetError(f"{folder}: the log prints {name} = {logged:.4g}, the raw files give {got:.4g}")
    nf_code = {c: one(figs, f"nf_code_{c}_db", folder) for c in trim.CODES}
    test_idd = {c: one(figs, f"test_idd_code_{c}_ma", folder) for c in trim.CODES}
    return dict(held=held, freq=freq, nf=nf, gain=gain, s11=s11, nf_code=nf_code, test_idd=test_idd, figs=figs)


def trim_model(figs, where):
    """The model's NF at 1.5 GHz of every code at the test condition and at the held code, as the trim command
    prints them."""
    got = {c: figs.get(f"model_nf_code_{c}_db") for c in trim.CODES}
    lacking = [c for c, v in got.items() if not v]
    if lacking:
        codes = "any code" if len(lacking) == 16 else "codes " + ", ".join(lacking)
        raise Missing(f"{where}: prints no model_nf_code_XXXX_db for {codes} (the model's NF at 1.5 GHz by code, "
                      "from sienca/model.py through the trim command)")
    return {c: one(figs, f"model_nf_code_{c}_db", where) for c in trim.CODES}, one(figs, "model_nf_held_db", where)


def read_model_csv(path):
    """model_nf.csv of the model bench: (freq Hz, model NF dB, transistor NF dB) arrays, frequency rising."""
    text = read_text(path, "the model bench's NF table")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or list(reader.fieldnames) != list(MODEL_CSV_COLUMNS):
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, not {', '.join(MODEL_CSV_COLUMNS)}")
    try:
        table = np.array([[float(r[c]) for c in MODEL_CSV_COLUMNS] for r in reader])
    except (TypeError, ValueError) as err:
        raise DatasheetError(f"{path}: a cell is not a number ({err})") from err
    if table.ndim != 2 or len(table) < 2 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: needs two or more finite rows with rising frequency")
    return table[:, 0], table[:, 1], table[:, 2]


def model_corner(run, corner):
    """The model bench at one corner: its printed figures (every one of MODEL_FIGURES) and model_nf.csv."""
    folder = Path(run) / "spec" / "model" / corner
    if not folder.is_dir():
        raise Missing(f"the run has no model bench at {corner} (spec/model/{corner}/): sienca/model.py and its "
                      "command bench `model` are not in signoff/sienca.toml yet")
    figs = printed(folder, "command.log")
    lacking = [n for n in MODEL_FIGURES if n not in figs]
    if lacking:
        raise Missing(f"{folder}: the model bench prints no {', '.join(lacking)}")
    return dict(figs={n: one(figs, n, folder) for n in MODEL_FIGURES}, curve=read_model_csv(folder / MODEL_CSV))


ENABLE_WAVE_CODE = "1111"          # of the enable bench's two codes, the one drawn


def enable_wave(folder):
    """(time s, en, outp, outn V) of the enable bench's transient at ENABLE_WAVE_CODE."""
    try:
        tran = rf.plot(rf.read_raw(Path(folder) / f"enable_{ENABLE_WAVE_CODE}_tran.raw"), "transient")
        return tuple(tran[v].real for v in ("time", "v(en)", "v(outp)", "v(outn)"))
    except FileNotFoundError as err:
        raise Missing(f"{folder}: enable_{ENABLE_WAVE_CODE}_tran.raw is not there") from err
    except (rf.RawFileError, rf.MeasurementError) as err:
        raise DatasheetError(f"{folder}: {err}") from err


# ---------------------------------------------------------------- records

def md_tables(text):
    """Every markdown table of a text: [(header cells, [row cells])]."""
    out, lines, i = [], text.splitlines(), 0
    while i < len(lines):
        if lines[i].startswith("|") and i + 1 < len(lines) and re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[i + 1]):
            head = [c.strip() for c in lines[i].strip().strip("|").split("|")]
            rows, i = [], i + 2
            while i < len(lines) and lines[i].startswith("|"):
                cells = [c.strip() for c in lines[i].strip().strip("|").split("|")]
                if len(cells) != len(head):
                    raise DatasheetError(f"a table row of {len(cells)} cells under {len(head)} columns: {lines[i]!r}")
                rows.append(cells)
                i += 1
            out.append((head, rows))
        else:
            i += 1
    return out


def parse_record(text, rel):
    """(commit, tables) of a record's text: the commit it names ('at commit ...') and its tables."""
    m = re.search(r"at commit ([0-9a-f]{7,40}(?: \+ uncommitted changes)?)", text)
    tables = md_tables(text)
    if not m or not tables:
        raise DatasheetError(f"{rel}: names no commit ('at commit ...') or holds no table")
    return m.group(1), tables


def read_record(rel, what, maker):
    """(commit, tables) of a committed record; a record that is not there, names no commit or has no table fails."""
    path = ROOT / rel
    if not path.is_file():
        raise Missing(f"{rel} ({what}, written by {maker}) is not there")
    got = parse_record(path.read_text(), rel)
    if rel not in git("ls-files", "--", rel).split():
        raise DatasheetError(f"{rel} is not committed")
    return got


def s2p_figures(path):
    """(f_min Hz, f_max Hz, S21 dB, S11 dB at 1.5 GHz) of a Touchstone two-port that spans 1.5 GHz."""
    import skrf
    try:
        net = skrf.Network(str(path))
    except Exception as err:                     # scikit-rf raises many kinds on a garbled file
        raise DatasheetError(f"{path}: not a Touchstone file ({err})") from err
    fr = net.f
    if net.nports != 2 or not fr[0] <= 1.5e9 <= fr[-1]:
        raise DatasheetError(f"{path}: {net.nports} ports, {fr[0]:g}-{fr[-1]:g} Hz: not a two-port over 1.5 GHz")
    s21 = np.interp(1.5e9, fr, np.abs(net.s[:, 1, 0]))
    s11 = np.interp(1.5e9, fr, np.abs(net.s[:, 0, 0]))
    if not (s21 > 0 and s11 > 0):
        raise DatasheetError(f"{path}: |S21| {s21:g} or |S11| {s11:g} at 1.5 GHz is zero")
    return float(fr[0]), float(fr[-1]), float(20 * np.log10(s21)), float(20 * np.log10(s11))


def read_s2p():
    """[(file, f_min, f_max, S21 dB, S11 dB)] of the committed S-parameter files doc/sienca_*.s2p."""
    files = sorted(ROOT.glob(S2P))
    if not files:
        raise Missing(f"no {S2P} (the S-parameters of the macro, written by the linearity record's helper)")
    return [(f.relative_to(ROOT).as_posix(), *s2p_figures(f)) for f in files]


def png_commit(rel):
    """The commit that last changed a committed file."""
    c = git("log", "-1", "--format=%h", "--", rel).strip()
    if not (ROOT / rel).is_file() or not c:
        raise Missing(f"{rel} is not there or not committed")
    return c


# ---------------------------------------------------------------- figures

def new_figure(title, width=6.4, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(width, height), dpi=100)
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    return plt, fig, ax


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_curves(curves, key, ylabel, limit, sense, path, title):
    """One curve a corner against frequency (GHz), and the limit line."""
    plt, fig, ax = new_figure(title)
    for corner, c in curves.items():
        ax.plot(c["freq"] / 1e9, c[key], color=COLOURS.get(corner), label=f"{corner} ({c['held']})")
    if limit is not None:
        ax.axhline(limit, color="k", ls="--", lw=1, label=f"limit ({'max' if sense == 'max' else 'min'})")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel(ylabel)
    ax.legend(fontsize=7)
    save(plt, fig, path)


def plot_codes(curves, models, path, title):
    """NF at 1.5 GHz against the trim code: transistors (solid) and the model (dashed) at each corner."""
    plt, fig, ax = new_figure(title)
    x = np.arange(16)
    for corner, c in curves.items():
        ax.plot(x, [c["nf_code"][k] for k in trim.CODES], "o-", ms=3, color=COLOURS.get(corner),
                label=f"{corner}, transistors")
        if corner in models:
            ax.plot(x, [models[corner][0][k] for k in trim.CODES], "--", color=COLOURS.get(corner),
                    label=f"{corner}, model")
        p = trim.CODES.index(c["held"])
        ax.plot([p], [c["nf_code"][c["held"]]], "k*", ms=8)
    ax.set_xticks(x, trim.CODES, rotation=90, fontsize=7)
    ax.set_xlabel("trim code (star: held)")
    ax.set_ylabel("NF at 1.5 GHz (dB)")
    ax.legend(fontsize=6, ncol=2)
    save(plt, fig, path)


def plot_model(models, path, title):
    plt, fig, ax = new_figure(title)
    for corner, m in models.items():
        f, model_nf, nf = m["curve"]
        ax.plot(f / 1e9, nf, color=COLOURS.get(corner), label=f"{corner}, transistors")
        ax.plot(f / 1e9, model_nf, "--", color=COLOURS.get(corner), label=f"{corner}, model")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("NF (dB)")
    ax.legend(fontsize=6, ncol=2)
    save(plt, fig, path)


def envelope(t, v, n=1500):
    """(t, low, high) of v in n equal slices of time: the shape of a long transient in a small plot."""
    edges = np.linspace(t[0], t[-1], n + 1)
    idx = np.clip(np.searchsorted(t, edges), 0, len(t) - 1)
    lo = np.array([v[a:max(b, a + 1)].min() for a, b in zip(idx[:-1], idx[1:])])
    hi = np.array([v[a:max(b, a + 1)].max() for a, b in zip(idx[:-1], idx[1:])])
    return 0.5 * (edges[:-1] + edges[1:]), lo, hi


def plot_enable(wave, path, title, edge=0.1e-6):
    """en and both outputs (top), and the differential output with its tone bursts (bottom), against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, en, outp, outn = wave
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    top.set_title(title, fontsize=9)
    tt, lo, hi = envelope(t, en)
    top.plot(tt * 1e6, hi, color="k", lw=1, label="en")
    for v, name, colour in ((outp, "outp", "tab:blue"), (outn, "outn", "tab:red")):
        tt, lo, hi = envelope(t, v)
        top.fill_between(tt * 1e6, lo, hi, color=colour, alpha=0.5, lw=0.8, label=name)
    top.set_ylabel("V")
    tt, lo, hi = envelope(t, 1e3 * (outp - outn))
    bottom.fill_between(tt * 1e6, lo, hi, color="tab:purple", lw=0.8, label="v(outp, outn), 1.5 GHz tone bursts")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (us)")
    for ax in (top, bottom):
        ax.axvline((edge + 1e-6) * 1e6, color="grey", ls=":", lw=1, label="1 us after the edge")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7, loc="center right")
        ax.set_xlim(0, t[-1] * 1e6)
    save(plt, fig, path)


# ---------------------------------------------------------------- the document

def para(text, width=115):
    """Prose wrapped to width, then a blank line."""
    text = " ".join(text.split())
    return textwrap.wrap(text, width, subsequent_indent="  " if text.startswith("- ") else "") + [""]


def table(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
        ["| " + " | ".join(str(c) for c in r) + " |" for r in rows] + [""]


def fmt(v, digits=4):
    return f"{v:.{digits}g}"


class Sheet:
    """The datasheet's parts as they are read; what is missing is named in `missing` and in the text."""

    def __init__(self, run):
        self.run = Path(run)
        self.missing = []

    def need(self, fn, *args):
        """fn(*args), or None with the reason kept, when an input is missing."""
        try:
            return fn(*args)
        except Missing as err:
            self.missing.append(str(err))
            return None

    def gap(self, what):
        """The text that stands where a missing part would be."""
        return para(f"**Missing:** {what}. The datasheet is not complete without it (see the list at its end).")


def pins_rows():
    """The pin table, checked against the top cell's ports."""
    ports, _ = devices.parse_subckt(read_text(ROOT / "netlist" / "sienca.sp", "the top netlist"), "sienca")
    listed = [p for names, *_ in PINS for p in names]
    if sorted(listed) != sorted(ports):
        raise DatasheetError(f"the pin table lists {sorted(listed)}, netlist/sienca.sp has {sorted(ports)}")
    return [(", ".join(names) if len(names) < 4 else "trim[3:0]", kind, text) for names, kind, text in PINS]


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{unit}"
    if lo is not None:
        return f">= {lo:g}{unit}"
    if hi is not None:
        return f"<= {hi:g}{unit}"
    return "reported"


def row_status(row, tab, report):
    """Status of a row: signoff's word for it (met, missed, measured...), and the pending reason where it has one."""
    entry = tab.get(row["about"])
    if entry is None:
        raise DatasheetError(f"row {row['name']}: not in the run's table.md")
    word = re.split(r" on the | \(", entry["status"])[0]
    if row.get("stretch"):
        word += " (stretch)"
    item = report["items"].get(row["name"], {})
    if item.get("pending"):
        word = f"open: {item['pending']}"
    return word, entry


def row_source(run, row, bench_sources):
    bench = row["figure"].split(".")[0]
    if bench == "sienca_core":
        return "layout (GDS)"
    if bench == "model":
        return "model against extracted core" if "model" in bench_sources else "model (not run)"
    if bench not in bench_sources:
        raise DatasheetError(f"row {row['name']}: no bench {bench} in the run")
    return bench_sources[bench]


def spec_rows(run, rows, values, tab, report, bench_sources, which, corner_names):
    """Table rows of the specification's rows of one kind: 'binding', 'project' or 'stretch'."""
    limits = tomllib.loads(read_text(ROOT / "signoff" / "sienca.limits.toml", "the locked limits"))
    locked = {r["name"] for r in limits["spec"]}
    out = []
    for r in rows:
        kind = "stretch" if r.get("stretch") else ("binding" if r["name"] in locked else "project")
        if kind != which:
            continue
        status, entry = row_status(r, tab, report)
        typ = [v for name, where, v, _ in values if name == r["name"] and where == "typical"]
        unit = f" {r['unit']}" if r.get("unit") else ""
        if typ:
            typical = ", ".join(fmt(v) for v in typ) + unit
        elif "sample" in entry["where"]:
            n = sum(1 for name, where, *_ in values if name == r["name"])
            typical = f"{n} seeds: {entry['least']} to {entry['greatest']}{unit}"
        elif entry["where"] and entry["where"].split()[0] in corner_names:
            typical = f"(judged at {entry['where']} only)"
        elif entry["where"]:
            typical = f"({entry['where']})"
        else:
            typical = "not measured"
        worst = f"{entry['worst']}{unit} ({entry['where']})" if entry["worst"] else "not measured"
        out.append((r["name"], r["about"], limit_text(r), typical, worst, row_source(run, r, bench_sources), status))
    return out


def quote_table(tables, index=0, keep=None):
    head, rows = tables[index]
    return table(head, [r for r in rows if keep is None or keep(r)])


def build(run=RUN, fig_dir=ROOT / "doc", png_prefix="doc/", core_link="sienca_core.png"):
    """(lines, missing, figures written) of the datasheet from a run folder."""
    s = Sheet(run)
    report = read_report(run)
    commit = run_commit(run, report)
    corners, rows = configuration()
    names = [c["name"] for c in corners]
    values, tab = read_values(run), read_table(run)
    benches = sorted(d.name for d in (Path(run) / "spec").iterdir() if d.is_dir())
    bench_sources = {b: bench_source(run, b) for b in benches}
    core_src = bench_sources.get("trim")
    if core_src is None:
        raise Missing("the run has no trim bench (spec/trim/)")
    runlabel = f"signoff run at {commit}"
    figs = []

    def png(name):
        figs.append(fig_dir / f"datasheet_{name}.png")
        return figs[-1], f"{png_prefix}datasheet_{name}.png"

    L = ["# SIENCA: wideband noise-cancelling differential LNA on IHP SG13G2", ""]
    L += para(f"""Datasheet made by `make datasheet` (sienca/datasheet.py) from `signoff run signoff/sienca.toml` at
        commit {commit} (signoff {report['version']}, verdict SIGNOFF {report['verdict']}; every input that the
        run's report.json lists, the GDS aside, has that commit's content, checked by its SHA-256, and nothing
        that the run's commands read has changed since), and from the
        records committed under doc/. Each figure and table names its source: the **extracted core** (sienca_core
        from Magic's capacitance-only extraction, parallel fingers merged, the drawn gate path resistances of M1-M8
        in series with their gates; the other four blocks, sienca_couple,
        sienca_load, sienca_bias and sienca_pd, from their schematics with estimated wire loads), the
        **schematic**, the **model** (sienca/model.py) or the **layout**. The source is read from the netlists
        that each run folder simulated (section 12).""")

    # 1 description
    L += ["## 1. Description", ""]
    L += para("""SIENCA is a hard-macro low-noise amplifier for a multi-band cellular and broadcast receiver, in IHP
        SG13G2 with sg13_lv devices at 1.2 V. A common-gate pair, cross-coupled through cap_cmim capacitors,
        matches each input to 50 ohm from 0.8 to 2.5 GHz with Rin = 1/(gm (1 + k)); a common-source pair with
        cross-connected gates senses the same inputs and cancels the common-gate pair's channel noise; both paths
        sum through cascodes into shared rppd loads that drive a passive mixer's switch gates. A constant-gm bias
        with an en-gated start-up and a 4-bit trim of the common-source current, and a power-down network,
        complete it.""")
    L += ["```", f" board: L_IN ({LIN_NH} nH, Q = 10) to ground on each input",
          " inp ──┬─────── S M1 (CG, gate ← Cx ← inn) D ─ M5 (cascode) ─┬─ outp ── mixer gates; R_L to vdd",
          "       │        M3 (CS, gate ← Cc ← inn)   D ─ M7 (cascode) ─┘",
          " inn ──┼─────── S M2 (CG, gate ← Cx ← inp) D ─ M6 (cascode) ─┬─ outn ── mixer gates; R_L to vdd",
          "       │        M4 (CS, gate ← Cc ← inp)   D ─ M8 (cascode) ─┘",
          " sienca_bias: constant-gm reference + start-up (en) → vbcg, vbcs (trim[3:0]), vcas",
          " sienca_pd:   en → enb, ena; pulls every amplifier gate and the bias lines low", "```", ""]

    # 2 pins
    L += ["## 2. Pins", ""] + para("The macro's pins, as the top cell netlist/sienca.sp names its ports:")
    L += table(["pin", "kind", "function"], pins_rows())

    # 3 conditions
    L += ["## 3. Operating conditions", ""]
    L += para("""The corners at which every row is judged (signoff/sienca.limits.toml); passives are the kit's rppd,
        cap_cmim and HBT corner sections:""")
    L += table(["corner", "process", "vdd", "temperature", "passives"],
               [(c["name"], c["process"], f"{c['vdd']:g} V", f"{c['temp']:g} C", c.get("res", "typ"))
                for c in corners])
    L += para(f"""Every bench drives the macro from a floating differential source with two 50 ohm resistors
        (counted at 290 K for NF), returns each input to ground through a {LIN_NH} nH board inductor with Q = 10 at 0.8
        and 2.5 GHz (benches/fixture.inc), loads each output with the gates of a passive mixer's switch pair (two
        sg13_lv nMOS of 20 um), drives en through the kit's sg13g2_buf_1 and the trim pins through 1 kohm. Gain is
        v(outp, outn) over half the source EMF; S11 is differential, 100 ohm.""")

    # 4 rows
    L += ["## 4. Electrical characteristics", ""]
    L += para(f"""The specification's rows, after trim, from the {runlabel}: limit, the figure at typical, the worst
        figure and where the run found it, its source and its status (met, missed, measured, or open with its
        reason from signoff/pending).""")
    head = ["row", "condition", "limit", "typical", "worst (where)", "source", "status"]
    L += ["### 4.1 Binding rows", ""]
    L += table(head, spec_rows(run, rows, values, tab, report, bench_sources, "binding", names))
    L += ["### 4.2 The project's own rows", ""]
    L += para("Rows that the design review added (signoff/sienca.toml), judged in the same run:")
    L += table(head, spec_rows(run, rows, values, tab, report, bench_sources, "project", names))
    L += ["### 4.3 Stretch rows", ""] + para("Printed and gating nothing:")
    L += table(head, spec_rows(run, rows, values, tab, report, bench_sources, "stretch", names))

    trims = {c: trim_corner(corner_folder(run, "trim", c)) for c in names}
    L += ["### 4.4 Other figures of the run", ""]
    L += para(f"""Figures that the benches print beside their rows, at each corner ({runlabel}; the ac and supply
        benches at trim 1000 or 1111 as named, the stab bench the worse of 0000 and 1111, the trim figures at the
        held code at the corner's own supply and temperature).""")
    other = []
    for label, bench, name, unit, digits in (
            ("Rin at 1.5 GHz, differential (ac, 1000)", "ac", "rin_ohm", "ohm", 4),
            ("output DC level when on (ac, 1000)", "ac", "out_dc_v", "V", 3),
            ("supply current (ac, 1000)", "ac", "idd_ma", "mA", 4),
            ("power (supply, 1111)", "supply", "power_mw", "mW", 4),
            ("least mu, 10 MHz-20 GHz (stab, 0000)", "stab", "mu_min_0000", "", 4),
            ("least mu, 10 MHz-20 GHz (stab, 1111)", "stab", "mu_min_1111", "", 4),
            ("held code (trim)", "trim", "held_code", "", 2),
            ("supply current at the test condition (trim, held)", "trim", "test_idd_held_ma", "mA", 4),
            ("NF at 0.8 GHz (trim, held)", "trim", "nf_0p8_db", "dB", 4),
            ("NF at 1.5 GHz (trim, held)", "trim", "nf_1p5_db", "dB", 4),
            ("NF at 2.5 GHz (trim, held)", "trim", "nf_2p5_db", "dB", 4),
            ("supply current at the corner (trim, held)", "trim", "idd_ma", "mA", 4),
            ("least V_DS - V_DSsat of M1-M8 (trim, held)", "trim", "headroom_mv", "mV", 4)):
        cells = []
        for c in names:
            f = trims[c]["figs"] if bench == "trim" else printed(corner_folder(run, bench, c), "post.log")
            cells.append(f"{fmt(one(f, name, f'{bench} at {c}'), digits)} {unit}".strip())
        other.append((label, *cells, bench_sources[bench]))
    L += table(["figure", *names, "source"], other)

    # 5 curves
    L += ["## 5. Typical performance curves", ""]
    L += para(f"""NF, gain and S11 against frequency at every corner, at the code that the trim holds there (in
        brackets), from the trim bench's raw files in each corner's run folder ({runlabel}; source: {core_src}).
        NF counts the source at 290 K.""")
    lim = {r["name"]: r for r in rows}
    curves = (("nf", "NF", "dB", "nf"), ("gain", "Differential gain", "dB", "gain"),
              ("s11", "S11 (100 ohm differential)", "dB", "s11"))
    for i, (key, label, unit, row) in enumerate(curves, start=1):
        path, rel = png(key)
        sense = "max" if "max" in lim[row] else "min"
        plot_curves(trims, key, f"{label} ({unit})", lim[row].get(sense), sense, path,
                    f"{label} at the held code, {core_src}, {runlabel}")
        L += [f"### 5.{i} {label} against frequency", ""]
        L += para(f"Figure 5.{i}: {label} at every corner, at the held code ({core_src}, {runlabel}).")
        L += [f"![{label} against frequency, {core_src}, {runlabel}]({Path(rel).name})", ""]

    # 6 trim
    L += ["## 6. Trim", ""]
    L += para(f"""The trim pins set the common-source current in 16 steps: (18 + code) units of 5 uA into the CS
        replica, with a resistor share from vdd that stands for six units at 1.2 V (+7 to +10 % of the replica's
        current from 1.08 to 1.32 V, while the reference stays within 1 %: the bias_supply bench). A die's code is chosen once, at test, and held over supply and temperature. The procedure uses
        what a tester measures, the supply current of each of the 16 codes at the test condition (the die's own
        process and passives at {trim.TEST_VDD:g} V and {trim.TEST_TEMP:g} C), and the noise model's NF at 1.5 GHz on
        that condition's operating points; it holds the code of least predicted NF among the codes whose supply
        current is at most I_max = {1e3 * trim.I_MAX:g} mA, and where no code qualifies the procedure fails and says
        so. The trim command does both runs in one ngspice run per corner and mismatch sample (one draw): the 16
        codes at the test condition, then the 16 codes at the corner's own supply and temperature, where the rows
        after trim are judged at the held code and trim_pick compares its transistor NF at 1.5 GHz with the best of
        the 16 there.""")
    L += para(f"""I_max is a design constant, {1e3 * trim.I_MAX:g} mA, set by the least of its reasons:""")
    L += [f"- Power: 20 mW at {trim.TEST_VDD:g} V is {20 / trim.TEST_VDD:.2f} mA; {1e3 * trim.I_MAX:g} mA leaves 1 % "
          f"for the tester's current reading, so every trimmed die draws at most {1e3 * trim.I_MAX * trim.TEST_VDD:.1f} "
          "mW at test (doc/montecarlo.md, section 2).",
          "- Metal current at 85 C: the core's wires are sized for the currents of a recorded run at fast, 1.32 V, "
          "85 C, at the code held there, plus three sigma of mismatch (doc/core_currents.csv, read by the layout "
          "script; section 9).",
          "- Headroom at 1.08 V and 85 C: at the fast process the cap holds a code below 1111, which leaves the load "
          "drop and M3's and M5's V_DS their room at the low-supply crossing (row headroom_low_supply, on 20 seeds; "
          "doc/crossings.md).", ""]
    models = {}
    for c in names:
        got = s.need(trim_model, trims[c]["figs"], f"trim at {c}")
        if got:
            models[c] = got
    pick_rows = []
    for c in names:
        t = trims[c]
        best = min(t["nf_code"], key=t["nf_code"].get)
        model_pick = fmt(models[c][1]) + " dB" if c in models else "missing"
        pick_rows.append((c, t["held"], f"{fmt(t['test_idd'][t['held']])} mA", model_pick,
                          f"{fmt(t['nf_code'][t['held']])} dB", best, f"{fmt(t['nf_code'][best])} dB",
                          f"{fmt(one(t['figs'], 'nf_gap_db', c))} dB"))
    L += para(f"""The held code at each corner: its supply current and the model's predicted NF at the test
        condition, the transistors' NF at the corner and the best of the 16 codes there by the transistors
        ({core_src}), {runlabel}:""")
    L += table(["corner", "held", "current at test", "model NF at 1.5 GHz (test)", "transistor NF at 1.5 GHz",
                "best code", "its NF", "gap (row trim_pick)"], pick_rows)
    if len(models) < len(names):
        L += s.gap("the model's NF by code (model_nf_code_XXXX_db, model_nf_held_db) from the trim command at "
                   + ", ".join(c for c in names if c not in models))
    path, rel = png("nf_code")
    plot_codes(trims, models, path, f"NF at 1.5 GHz by code: transistors ({core_src})"
               + (", model" if models else "") + f", {runlabel}")
    L += para(f"""Figure 6.1: NF at 1.5 GHz against the trim code at every corner, transistors ({core_src},
        nf_code_XXXX_db) {'and the model (model_nf_code_XXXX_db, dashed)' if models else '(the model missing)'},
        {runlabel}.""")
    L += [f"![NF by trim code, {runlabel}]({Path(rel).name})", ""]

    # 7 model
    L += ["## 7. Noise model against the transistors", ""]
    L += para("""The model (sienca/model.py) is the closed-form noise factor of the reference paper on the
        wideband noise-cancelling LNA with capacitive cross-coupling (section 2, equations (1)-(6)), one half
        circuit a side under differential drive, with the differential cancellation condition of review case R4
        in place of the paper's half-circuit one. Its inputs are each device group's operating point (gm, gmb,
        gds, sid, sfl, rg and the capacitances at the input and drain nets), the passives' values (R_L, L_IN with
        its loss, the gate-bias resistors, Cx, Cc) and, from the differential AC run of the same corner and
        netlist, k and k_c per side and the far-end voltages of the capacitances at the input and drain nets:""")
    L += ["```",
          "k, k_c = -v(CG gate)/v(inp), -v(CS gate)/v(inp)      G_cs = k_c gm3",
          "g1 = gm1 (1 + k) + gmb1 + gds1 (1 - v(n1p)/v(inp))  a5, a7: the cascodes' current gains",
          "Y_LIN = 1/(R_ls + jwL) + 1/R_p    Y_C = jw C_IN, C_IN = sum C (1 - v(far end)/v(inp))",
          "Z_s = 1/(1/R + Y_LIN + Y_C)       Z_IN = 1/(g1 + Y_LIN + Y_C)       R = R_s/2 = 50 ohm",
          "A = (a5 g1 + a7 G_cs) Z_IN/(R + Z_IN)                          the paper's (2)",
          "F_CG = S_M1 |(a5 - a7 b1 G_cs Z_s)/(1 + b1 g1 Z_s)|^2 / (4 k T0 R |A|^2)   (3): nil near x = Z_s G_cs = 1",
          "F_CS = S_M3 |a7|^2 / (4 k T0 R |A|^2)                          (4)",
          "F_L = (4 k T/R_L) / (4 k T0 R |A|^2)        F_LIN = (T/T0) R Re(Y_LIN)",
          "F_RG: gate-bias resistors, PSP's rg and the drawn gate paths     F_CAS: M5-M8 through 1 - a",
          "F = 1 + F_CG + F_CS + F_L + F_RG + F_LIN + F_CAS    Rin = 1/Re(g1 + Y_C) per side",
          "```", ""]
    L += para("""With a5 = a7 = 1, Y_C = Y_LIN = 0 and the drain nets held, these reduce to the paper's equation
        (5) with R4's condition; the steps from there to the committed form and the error each left are in
        doc/attempts/model.md (the paper's form alone reads 0.13-0.26 dB high). Its command bench `model`, at
        trim 1000 at each corner's own condition, prints the model's NF beside the transistors' .noise NF (rows
        model_nf, model_nf_0p8, model_nf_2p5: within 0.3 dB), its Rin per side (rows model_rin_min,
        model_rin_max: 19-131 ohm), each term beside .noise's per-element list, and x per side; the trim command
        evaluates it at the test condition to pick the code.""")
    mods = {c: s.need(model_corner, run, c) for c in names}
    if all(mods.values()):
        model_src = bench_sources.get("model", "?")
        mrows = [(n, *[fmt(mods[c]["figs"][n]) for c in names]) for n in MODEL_FIGURES]
        L += para(f"The model bench's figures at each corner (model_*: model; nf_*, cin_ac_*: {model_src}), "
                  f"{runlabel}:")
        L += table(["figure", *names], mrows)
        term_rows = []
        for term in MODEL_TERMS:
            cells = []
            for c in ("typical", "fast"):
                if c not in mods:
                    continue
                f = mods[c]["figs"]
                cells += [" / ".join(fmt(f[f"f_{term}_{at}"]) for at in ("0p8", "1p5", "2p5")),
                          fmt(f[f"f_{term}_1p5_noise"])]
            term_rows.append((f"F_{term.upper()}", *cells))
        L += para(f"""Each term as a part of F, at 0.8 / 1.5 / 2.5 GHz at typical and at fast, beside .noise's
            per-element list at 1.5 GHz ({model_src}, {runlabel}):""")
        L += table(["term", "typical, model", "typical, .noise", "fast, model", "fast, .noise"], term_rows)
        xs = {c: (mods[c]["figs"]["x_p"], mods[c]["figs"]["x_n"]) for c in names}
        L += para("""Where the design sits against cancellation: x = Z_s G_cs (its real part at 1.5 GHz, inp / inn) is
            """ + ", ".join(f"{fmt(a, 3)} / {fmt(b, 3)} at {c}" for c, (a, b) in xs.items()) + """, far past x = 1,
            where M1's channel noise would cancel. So F_CG is the residue of an over-cancelled CG noise, and F_CS,
            the largest term, falls only as 1/gm_CS once G_cs dominates the output current: the noise falls with
            every trim code, and the trim's pick is the highest code under its current cap.""")
        path, rel = png("model")
        plot_model(mods, path, f"NF: model (dashed) and transistors ({model_src}), {runlabel}")
        L += para(f"Figure 7.1: NF against frequency, model and transistors ({model_src}), {runlabel}.")
        L += [f"![NF, model and transistors, {runlabel}]({Path(rel).name})", ""]
    else:
        L += s.gap("the model bench's figures and model_nf.csv at "
                   + ", ".join(c for c in names if not mods[c]))

    # 8 special cases: enable, start-up, power-down
    L += ["## 8. Enable, start-up and power-down", ""]
    L += para("""en rises at 0.1 us through the kit's buffer; the enable bench reads a small 1.5 GHz tone's gain in
        the 20 cycles ending 1 us after the edge (row enable) and 4 us after it (row enable_final), each against
        the AC gain at the started operating point, at both ends of the trim range, 0000 and 1111; the rows judge
        the worse.""")
    erows = []
    for c in names:
        f = printed(corner_folder(run, "enable", c), "post.log")
        for code in ("0000", "1111"):
            erows.append((c, code, *[f"{fmt(one(f, n, f'enable at {c}'))} dB" for n in
                                     (f"gain_ac_{code}_db", f"gain_1us_{code}_db", f"settle_{code}_db",
                                      f"final_{code}_db")]))
    L += para(f"The enable figures at each corner ({bench_sources['enable']}, {runlabel}):")
    L += table(["corner", "code", "AC gain", "gain 1 us after en", "settle (row enable)", "4 us (row enable_final)"],
               erows)
    strows = []
    for c in names:
        f = printed(corner_folder(run, "stab", c), "post.log")
        strows.append((c, *[fmt(one(f, n, f"stab at {c}")) for n in ("mu_min_0000", "mu_min_1111", "mu_min")],
                       f"{fmt(one(f, 'mu_min_at_ghz', c))} GHz"))
    L += para(f"""Stability (row stability): the least Edwards-Sinsky mu of the differential two-port with its
        mixer load over 10 MHz-20 GHz at codes 0000 and 1111, and the worse with its frequency
        ({bench_sources['stab']}, {runlabel}):""")
    L += table(["corner", "mu at 0000", "mu at 1111", "worse (row)", "at"], strows)
    path, rel = png("enable")
    plot_enable(enable_wave(corner_folder(run, "enable", "typical")), path,
                f"Enable at typical: en and the outputs, {bench_sources['enable']}, {runlabel}")
    L += para(f"""Figure 8.1: the enable transient at typical (the enable bench's raw file; the outputs drawn as
        their envelope, the tone bursts included), {bench_sources['enable']}, {runlabel}.""")
    L += [f"![enable transient at typical, {runlabel}]({Path(rel).name})", ""]
    srows = []
    for c in names:
        f = printed(corner_folder(run, "supply", c), "post.log")
        ratios = f.get("start_ratio", [])
        if len(ratios) != 2:
            raise DatasheetError(f"supply at {c}: {len(ratios)} start ratios, not 2")
        srows.append((c, fmt(ratios[0]), fmt(ratios[1]), f"{fmt(one(f, 'power_mw', c))} mW"))
    L += para(f"""Start-up (row startup): the supply current 1 us after a 100 us supply ramp and 1 us after an en
        edge, over the operating point's, at trim 1111, with the power of the second run ({bench_sources['supply']},
        {runlabel}):""")
    L += table(["corner", "after the ramp", "after en", "power"], srows)
    L += para(f"""The power row is the supply bench's at 1111 without mismatch. With mismatch the supply current
        of a code spreads; the trim's cap holds each die's code at or under I_max = {1e3 * trim.I_MAX:g} mA at test,
        so no trimmed die draws more than {1e3 * trim.I_MAX * trim.TEST_VDD:.1f} mW at {trim.TEST_VDD:g} V
        (doc/montecarlo.md, section 2; doc/design_review.rst R34, R37).""")
    off_dir = Path(run) / "spec" / "off"
    offs = sorted(d.name for d in off_dir.iterdir() if d.is_dir()) if off_dir.is_dir() else []
    if not offs:
        raise Missing("the run has no off bench (spec/off/)")
    orows = [(c, f"{fmt(one(printed(corner_folder(run, 'off', c), 'post.log'), 'idd_ua', c))} uA",
              f"{fmt(one(printed(corner_folder(run, 'off', c), 'post.log'), 'out_off_v', c), 3)} V") for c in offs]
    L += para(f"""Power-down (row pd_current): the supply current 10-12 us after en falls, and the outputs' level
        ({bench_sources['off']}, {runlabel}):""")
    L += table(["corner", "supply current", "outputs"], orows)

    # 9 layout
    L += ["## 9. Layout", ""]
    area = [v for name, where, v, _ in values if name == "core_area"]
    if len(area) != 1:
        raise DatasheetError(f"the run holds {len(area)} core_area figures, not one")
    png_at = s.need(png_commit, CORE_PNG)
    L += para(f"""The drawn core (M1-M8, layout/sienca_core.py): {area[0]:.1f} um2 by its bounding box ({runlabel},
        row core_area), DRC clean and LVS matched in signoff/sienca_core.toml. Coupling capacitors, loads, bias and
        power-down sit beside it in the macro. Every wire of the core is checked against the kit's current limits
        (its process specification, section 2.15) at the currents of doc/core_currents.csv, which `make currents`
        records at fast, 1.32 V, 85 C at the held code, nominal and 20 seeds, mean plus three sigma; the layout
        script reads that record and fails on a wire over its limit (doc/core_currents.md). `make extract` checks
        the extraction's differential pairs (inp/inn, outp/outn, the gate nets, n1 and n3) for symmetry against
        tolerances that are not yet derived from a stated figure: the core is not mirror-symmetric (n3p's wiring is
        57 fF over n3n's) and those tolerances cannot fail on it (signoff/pending, layout_core_symmetry).""")
    if png_at:
        if git("status", "--porcelain", "--", CORE_PNG).strip():     # make datasheet renders it first
            raise DatasheetError(f"{CORE_PNG} as {LAYOUT_SCRIPT} draws it now differs from the committed one: "
                                 "commit it")
        L += para(f"Figure 9.1: the core's layout (layout, {CORE_PNG} at commit {png_at}, made by "
                  "`make layout-png`; the current drawing renders the same file).")
        L += [f"![core layout, layout at {png_at}]({core_link})", ""]
    else:
        L += s.gap(f"{CORE_PNG}")

    # 10 records
    L += ["## 10. Records outside CI", ""]
    L += para("""Longer runs are make targets whose results are committed under doc/; their figures are quoted
        here with the commit that each record names.""")
    for i, (rel, what, maker) in enumerate(RECORDS, start=1):
        L += [f"### 10.{i} {what[0].upper() + what[1:]} ({rel})", ""]
        got = s.need(read_record, rel, what, maker)
        if not got:
            L += s.gap(f"{rel} ({what})")
            continue
        at, tables = got
        L += record_quote(rel, at, tables, maker)
    L += [f"### 10.{len(RECORDS) + 1} S-parameters ({S2P})", ""]
    s2p = s.need(read_s2p)
    if s2p:
        L += para("The committed Touchstone files, with |S21| and |S11| at 1.5 GHz as scikit-rf reads them:")
        L += table(["file", "frequencies", "S21 at 1.5 GHz", "S11 at 1.5 GHz"],
                   [(f"[{Path(f).name}]({Path(f).name})", f"{a / 1e9:g}-{b / 1e9:g} GHz", f"{s21:.2f} dB",
                     f"{s11:.2f} dB") for f, a, b, s21, s11 in s2p])
    else:
        L += s.gap(f"{S2P}")

    # 11 no logic
    L += ["## 11. No logic", ""]
    L += para("""SIENCA has no clock or register: en and trim[3:0] are static CMOS pins, decoded by transistor
        inverters inside sienca_pd and sienca_bias. So it has no logic bench, OpenROAD flow, Liberty view or logic
        fault; its rows are judged on its analog benches (signoff's logic, liberty, arcs and reference checks are
        N/A for that reason).""")

    # 12 sources
    L += ["## 12. Sources of the figures", ""]
    L += para("""Each bench's source is read from the cells.spice of its run folders, where signoff writes each
        cell under a line that names it ('* sienca_core, extracted by the project' for the extraction); signoff
        1.6c's values.csv labels every row 'schematic' (signoff/pending, tool_values_netlist_label), so its
        netlist column is not used. The benches of this run:""")
    L += table(["bench", "source", "corners run"],
               [(b, bench_sources[b], ", ".join(sorted(d.name for d in (Path(run) / "spec" / b).iterdir()
                                                       if d.is_dir() and "sample" not in d.name)))
                for b in benches])
    if s.missing:
        L += ["## Missing", ""] + para("What this datasheet lacks, each named where it would stand:")
        L += [f"- {m}" for m in s.missing] + [""]
    return L, s.missing, figs


def record_quote(rel, at, tables, maker):
    """The figures of a record that the datasheet quotes: its summary table, with its commit."""
    name = Path(rel).name
    if rel == "doc/montecarlo.md":
        out = para(f"""The trim command on 100 mismatch seeds at typical ({maker}, at commit {at}); the spread at
            the held code and at 1111, quoted from [{name}]({name}) section 3:""")
        return out + quote_table(tables, 1)
    if rel == "doc/crossings.md":
        out = para(f"""The trim, supply and off benches at the corner crossings outside CI ({maker}, at commit {at}),
            quoted from the summary of [{name}]({name}):""")
        return out + quote_table(tables, 0)
    if rel == "doc/board_inductor.md":
        out = para(f"""NF, S11 and gain with the board's L_IN 10 % low and high ({maker}, at commit {at}), quoted
            from [{name}]({name}):""")
        return out + quote_table(tables, 0)
    if rel == "doc/gate_resistance.md":
        out = para(f"""NF at the held code with each device's drawn gate resistance in series, as every bench
            holds it, and on a copy with them taken out ({maker}, at commit {at}), quoted from [{name}]({name});
            the kit's own gate term is the silicide-to-poly interface alone, so nothing is counted twice:""")
        return out + quote_table(tables, 1)
    out = para(f"The record's first table ({maker}, at commit {at}), quoted from [{name}]({name}):")
    return out + quote_table(tables, 0)


# ---------------------------------------------------------------- command

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=str(RUN), help="the sign-off run folder (default build/signoff/sienca)")
    ap.add_argument("--out", default=str(DOC), help="the datasheet when nothing is missing")
    ap.add_argument("--draft", default=str(DRAFT), help="where the draft goes when something is missing")
    a = ap.parse_args(argv)
    run = Path(a.run)
    draft = Path(a.draft)
    draft.parent.mkdir(parents=True, exist_ok=True)
    draft_link = os.path.relpath(ROOT / CORE_PNG, draft.parent)
    try:
        lines, missing, figs = build(run, fig_dir=draft.parent, png_prefix="", core_link=draft_link)
    except DatasheetError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    text = "\n".join(lines).rstrip() + "\n"
    if missing:
        draft.write_text(text)
        print(f"datasheet: not written, {len(missing)} parts missing (draft in {draft}):", file=sys.stderr)
        for m in missing:
            print(f"  - {m}", file=sys.stderr)
        return 1
    out = Path(a.out)
    out.write_text(text.replace(f"]({draft_link})", f"]({os.path.relpath(ROOT / CORE_PNG, out.parent)})"))
    for f in figs:
        (out.parent / f.name).write_bytes(f.read_bytes())
    print(f"written {out} and {', '.join(f.name for f in figs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
