# ==============================================================================================================
# montecarlo: spread of the trim figures over mismatch seeds
# ==============================================================================================================
"""`make montecarlo`: the trim bench's figures over mismatch seeds at typical, from a `signoff sim` run folder.

`python -m sienca.montecarlo FOLDER --samples N` reads FOLDER/spec/trim/typical_sample_1 ... _N (each sample's
raw files through sienca/trim.py's figures(), M1-M8 found in that sample's own cells.spice) and writes
doc/montecarlo.md; `--stamp` writes FOLDER/made_at, the commit the run is made at, right after the run.
"""
import argparse
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np

from sienca import crossings, devices, post, rf, trim

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "montecarlo"
DOC = ROOT / "doc" / "montecarlo.md"
SAMPLES = 100
STAMP = "made_at"
TOP_CODE = "1111"
PRINT_REL = 2e-3                     # the command prints 4 significant digits


class RecordError(ValueError):
    """A run folder, a sample or one of its files cannot give the record's figures."""


# ---------------------------------------------------------------- a run folder

def sample_folders(run, samples, corner="typical"):
    """{sample: folder} of samples 1 ... samples of a corner under RUN/spec/trim; a missing one, or one more, raises.
    Other folders of the run (the nominal draw, the corner at another supply) are left aside."""
    base = Path(run) / "spec" / "trim"
    if not base.is_dir():
        raise RecordError(f"{base}: no trim runs (not a `signoff sim ... trim` folder)")
    found = {}
    for d in base.iterdir():
        m = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", d.name)
        if m and d.is_dir():
            found[int(m.group(1))] = d
    missing = [n for n in range(1, samples + 1) if n not in found]
    if missing:
        raise RecordError(f"{base}: no folder for samples {missing[:10]}{' ...' if len(missing) > 10 else ''}")
    extra = sorted(n for n in found if n > samples)
    if extra:
        raise RecordError(f"{base}: samples {extra[:10]} beyond the {samples} asked: a run of another size")
    return {n: found[n] for n in range(1, samples + 1)}


def header_figures(folder):
    """{'temp' C, 'vdd' V, 'seed' (None without mismatch), 'sections'} from the run's header.spice: its
    '.temp T', '.param vdd=V', '.option seed=N' and the corner sections of its '.lib' lines."""
    path = Path(folder) / "header.spice"
    try:
        text = path.read_text()
    except OSError as err:
        raise RecordError(f"{path}: {err}") from err
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, flags=re.M | re.I)
    vdds = re.findall(r"^\.param\b.*\bvdd=(\S+)", text, flags=re.M | re.I)
    seeds = re.findall(r"^\.option\b.*\bseed=(\d+)", text, flags=re.M | re.I)
    if len(temps) != 1 or len(vdds) != 1 or len(seeds) > 1:
        raise RecordError(f"{path}: {len(temps)} .temp, {len(vdds)} vdd and {len(seeds)} seed lines, "
                          "not one each (a seed at most)")
    try:
        temp, vdd = float(temps[0]), float(vdds[0])
    except ValueError as err:
        raise RecordError(f"{path}: {err}") from err
    sections = tuple(re.findall(r"^\.lib\s+\S+\s+(\S+)\s*$", text, flags=re.M | re.I))
    return dict(temp=temp, vdd=vdd, seed=int(seeds[0]) if seeds else None, sections=sections)


def printed(folder, log="command.log"):
    """{name: [numbers]} of the 'name = number' lines of a command's log (its sentences are left aside)."""
    path = Path(folder) / log
    try:
        text = path.read_text()
    except OSError as err:
        raise RecordError(f"{path}: {err}") from err
    try:
        return post.read_figures(text, sentences=True)
    except rf.MeasurementError as err:
        raise RecordError(f"{path}: {err}") from err


def one(figs, name, where):
    """The single value printed under name; none or several raise."""
    values = figs.get(name, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise RecordError(f"{where}: {len(values)} values printed for {name} ({values}), not one number")
    return values[0]


def core_source(folder, cell=devices.CORE):
    """'extracted' or 'schematic': the core in the run's cells.spice, by the line signoff writes over it."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as err:
        raise RecordError(f"{path}: {err}") from err
    return netlist_source(text, cell, path)


def netlist_source(text, cell, where):
    """'extracted' where signoff marks the cell '* CELL, extracted ...', 'schematic' where it is '* CELL' alone."""
    if re.search(rf"^\* {cell}, extracted\b", text, flags=re.M):
        return "extracted"
    if re.search(rf"^\* {cell}\s*$", text, flags=re.M) and re.search(rf"^\.subckt {cell}\b", text, flags=re.M | re.I):
        return "schematic"
    raise RecordError(f"{where}: no .subckt {cell} under a '* {cell}' line")


# ---------------------------------------------------------------- one sample

def code_figures(f, test):
    """The record's figures of one code: the corner phase's (trim.figures) and the supply current at the test
    condition (test: that code's test-phase figures)."""
    return dict(nf=rf.worst(f["nf"], "max"), gain=rf.worst(f["gain"], "min"), s11=rf.worst(f["s11"], "max"),
                idd=1e3 * f["idd"], headroom=f["headroom"], headroom_device=f["worst"][1:], test_idd=1e3 * test["idd"])


def read_sample(folder):
    """Seed, held code, core source and the figures at the held code and at 1111 of one sample's run.

    The figures come from the raw files; the log's test_idd_code_XXXX_ma and nf_code_XXXX_db (all 16 codes) and
    nf_max_db (the held code) must agree with them, so a raw file of another run cannot pass unseen."""
    folder = Path(folder)
    head = header_figures(folder)
    figs = printed(folder)
    code = one(figs, "held_code", folder)
    if code != int(code) or not 0 <= code < len(trim.CODES):
        raise RecordError(f"{folder}: held_code {code} is no trim code")
    held = trim.CODES[int(code)]
    try:
        groups = devices.core_groups(folder / "cells.spice")
        fig = trim.figures(folder, trim.trim_phases(head["vdd"], head["temp"]), head["temp"], groups,
                           extra=trim.EXTRA)
    except (OSError, devices.NetlistError, rf.RawFileError, rf.MeasurementError) as err:
        raise RecordError(f"{folder}: {err}") from err
    for c, f in fig["corner"].items():
        check(folder, f"nf_code_{c}_db", one(figs, f"nf_code_{c}_db", folder), trim.at(f["freq"], f["nf"], 1.5e9))
    for c, f in fig["test"].items():
        check(folder, f"test_idd_code_{c}_ma", one(figs, f"test_idd_code_{c}_ma", folder), 1e3 * f["idd"])
    out = {"seed": head["seed"], "vdd": head["vdd"], "sections": head["sections"], "held": held,
           "core": core_source(folder), "folder": folder,
           "codes": {c: code_figures(fig["corner"][c], fig["test"][c]) for c in {held, TOP_CODE}}}
    check(folder, "nf_max_db", one(figs, "nf_max_db", folder), out["codes"][held]["nf"])
    return out


def check(folder, name, logged, measured):
    if not abs(logged - measured) <= PRINT_REL * abs(measured):
        raise RecordError(f"{folder}: the log prints {name} = {logged:.4g}, its raw files give {measured:.4g}")


# ---------------------------------------------------------------- statistics

def spread(values, labels, sense):
    """(mean, sigma, worst, label of the worst) of values: sigma with n - 1; worst the largest for 'max', the
    smallest for 'min', the first such in the order given."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 or len(labels) != v.size:
        raise RecordError(f"{v.size} values and {len(labels)} labels: a spread needs two or more, one label each")
    w = rf.worst(v, sense)
    i = int(np.argmax(v) if sense == "max" else np.argmin(v))
    return float(v.mean()), float(v.std(ddof=1)), w, labels[i]


# figure key, label, unit, format, worst sense
FIGURES = [("nf", "NF, worst over 0.8-2.5 GHz", "dB", "{:.3f}", "max"),
           ("gain", "gain, least over 0.8-2.5 GHz", "dB", "{:.2f}", "min"),
           ("s11", "S11, worst over 0.8-2.5 GHz", "dB", "{:.2f}", "max"),
           ("idd", "supply current at the operating point", "mA", "{:.2f}", "max"),
           ("test_idd", "supply current at the test condition", "mA", "{:.2f}", "max"),
           ("headroom", "least V_DS - V_DSsat of M1-M8", "mV", "{:.0f}", "min")]


def summary(samples, where):
    """{(figure, 'held' or '1111'): spread} over the samples; a sample's label is its seed."""
    labels = [s["seed"] for s in samples]
    if any(x is None for x in labels):
        raise RecordError("a sample has no seed in its header")
    out = {}
    for key, *_, sense in FIGURES:
        for which in ("held", TOP_CODE):
            values = [s["codes"][s["held"] if which == "held" else TOP_CODE][key] for s in samples]
            out[key, which] = spread(values, labels, sense)
    return out


def over_power(samples, code_of, vdd, limit_mw, key="idd"):
    """Seeds whose supply current (mA, key: 'idd' at the corner, 'test_idd' at the test condition) at the code
    code_of(sample) times vdd (V) is over limit_mw."""
    return [s["seed"] for s in samples if s["codes"][code_of(s)][key] * vdd > limit_mw]


def limits(path=ROOT / "signoff" / "sienca.limits.toml"):
    rows = {r["name"]: r for r in tomllib.loads(Path(path).read_text())["spec"]}
    try:
        return dict(nf=rows["nf_mismatch"]["max"], gain=rows["gain"]["min"], s11=rows["s11"]["max"],
                    power=rows["power"]["max"])
    except KeyError as err:
        raise RecordError(f"{path}: no row or limit {err}") from err


# ---------------------------------------------------------------- doc/montecarlo.md

def para(text, width=115):
    """Prose wrapped to width, then a blank line; a list item ('- ...') keeps its continuations indented."""
    text = " ".join(text.split())
    return textwrap.wrap(text, width, subsequent_indent="  " if text.startswith("- ") else "") + [""]


def seed_list(seeds):
    return "none" if not seeds else f"{plural(len(seeds), 'seed')} ({', '.join(map(str, seeds))})"


def plural(k, word):
    return f"{k} {word}" + ("" if k == 1 else "s")


def the_same(samples, key, what):
    """The one value of key that every sample has; samples that differ raise."""
    values = {s[key] for s in samples}
    if len(values) != 1:
        raise RecordError(f"the samples differ in {what}: {sorted(map(str, values))}")
    return values.pop()


def write_doc(samples, nominal, run, commit, path=DOC, reader=None):
    n = len(samples)
    stats = summary(samples, run)
    lim = limits()
    core, vdd = the_same(samples, "core", "their core netlist"), the_same(samples, "vdd", "vdd")
    sections = the_same(samples, "sections", "their model sections")
    helds = Counter(s["held"] for s in samples)
    seeds = sorted(s["seed"] for s in samples)
    code_of = {"held": lambda s: s["held"], TOP_CODE: lambda s: TOP_CODE}
    over = {w: over_power(samples, f, vdd, lim["power"]) for w, f in code_of.items()}
    over_test = {w: over_power(samples, f, trim.TEST_VDD, lim["power"], "test_idd") for w, f in code_of.items()}
    test_mw = [trim.TEST_VDD * s["codes"][s["held"]]["test_idd"] for s in samples]
    misses = [f"seed {s['seed']} ({s['held']}): {k}" for s in samples for k, bad in (
        ("NF", s["codes"][s["held"]]["nf"] > lim["nf"]), ("gain", s["codes"][s["held"]]["gain"] < lim["gain"]),
        ("S11", s["codes"][s["held"]]["s11"] > lim["s11"])) if bad]
    shown = Path(run).relative_to(ROOT) if Path(run).is_relative_to(ROOT) else Path(run)
    lines = [f"# SIENCA: mismatch spread over {n} seeds at typical", ""]
    read = f" (read again at {reader})" if reader and reader != commit else ""
    lines += para(f"""Made by `make montecarlo` (sienca/montecarlo.py) at commit {commit}{read}: `signoff sim
        signoff/sienca.toml trim --corner typical --samples {n}` into {shown}/, then each sample's run folder read
        again (its raw files through sienca/trim.py's figures(), M1-M8 found in its own cells.spice; the log's
        test_idd_code_XXXX_ma, nf_code_XXXX_db and nf_max_db must agree with them). Core netlist: sienca_core {core}
        (as each sample's cells.spice names it); the other four blocks are their schematics. Model sections:
        {", ".join(dict.fromkeys(sections))}; seeds {seeds[0]}-{seeds[-1]} as signoff numbers them. Each seed is one
        die: the trim command runs the 16 codes at the test condition ({trim.TEST_VDD:g} V, {trim.TEST_TEMP:g} C; at
        typical the corner's own), holds the code of least model NF among those drawing at most
        {1e3 * trim.I_MAX:g} mA there, and reads the corner's figures at it, all in one run (one draw). Every figure
        but the held code's model NF is from the transistors: .noise (source at 290 K), AC and operating points.
        Outside CI.""")
    lines += ["## 1. Trim codes held", ""]
    lines += para("The code that the trim command held (held_code) and the number of seeds that hold it.")
    lines += ["| code | seeds |", "|---|---|"] + [f"| {c} | {k} |" for c, k in sorted(helds.items())] + [""]
    lines += ["## 2. Power of each trimmed die at test", ""]
    lines += para(f"""The supply current at the test condition of the code each seed holds, times
        {trim.TEST_VDD:g} V: mean {np.mean(test_mw):.2f} mW, least {min(test_mw):.2f} mW, most {max(test_mw):.2f} mW
        (the cap I_max {1e3 * trim.I_MAX:g} mA is {1e3 * trim.I_MAX * trim.TEST_VDD:.2f} mW). Seeds over
        {lim['power']:g} mW: {seed_list(over_test['held'])} at the held code, {seed_list(over_test[TOP_CODE])} had
        they held {TOP_CODE}.""")
    lines += ["## 3. Spread at the held code and at 1111", ""]
    lines += para(f"""Mean, sigma (n - 1) and worst of each figure over the {n} seeds, with the seed of the worst,
        at the code each seed holds and at {TOP_CODE}; the nominal column is the same command's run without
        mismatch, at its own held code.""")
    lines += ["| figure | code | nominal | mean | sigma | worst | worst seed | row |",
              "|---|---|---|---|---|---|---|---|"]
    rows = {"nf": f"nf_mismatch: <= {lim['nf']:g} dB", "gain": f"gain_mismatch: >= {lim['gain']:g} dB",
            "s11": f"s11: <= {lim['s11']:g} dB (not judged on seeds)", "idd": "printed",
            "test_idd": f"printed (held: at most I_max {1e3 * trim.I_MAX:g} mA)",
            "headroom": "printed (headroom: >= 50 mV at the held code, nominal draw)"}
    for key, label, unit, fmt, _ in FIGURES:
        for which, code in code_of.items():
            mean, sigma, w, seed = stats[key, which]
            nom = nominal["codes"][code(nominal)][key]
            lines.append(f"| {label} | {which} | {fmt.format(nom)} {unit} ({code(nominal)}) | {fmt.format(mean)} "
                         f"{unit} | {fmt.format(sigma)} {unit} | {fmt.format(w)} {unit} | {seed} | "
                         f"{rows[key] if which == 'held' else 'printed'} |")
    lines += ["", "## 4. Against the rows", ""]
    lines += para("""What the seeds show against the specification's rows, which judge the held code (1111 is a
        record):""")
    for which, code in code_of.items():
        devs = Counter(s["codes"][code(s)]["headroom_device"] for s in samples)
        lines += para(f"- The least headroom at {'the held code' if which == 'held' else which}: "
                      + ", ".join(f"{d} in {plural(k, 'seed')}" for d, k in devs.most_common()) + ".")[:-1]
    lines += para("- Seeds that miss NF, gain or S11 at the held code: " + ("; ".join(misses) if misses else "none")
                  + ".")[:-1]
    lines += para(f"""- Seeds over {lim['power']:g} mW at the corner's operating point (supply current x {vdd:g} V):
        {seed_list(over['held'])} at the held code, {seed_list(over[TOP_CODE])} at {TOP_CODE}; the power row
        itself is the supply bench's at {TOP_CODE}, without mismatch.""")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
    return stats


# ---------------------------------------------------------------- command

def read_run(run, samples):
    """(samples' figures in order, the nominal run's figures) of a run folder."""
    folders = sample_folders(run, samples)
    nominal_folder = Path(run) / "spec" / "trim" / "typical"
    if not nominal_folder.is_dir():
        raise RecordError(f"{nominal_folder}: the nominal run is not there")
    got = [read_sample(folders[n]) for n in sorted(folders)]
    seeds = [s["seed"] for s in got]
    if len(set(seeds)) != len(seeds):
        raise RecordError(f"{run}: two samples share a seed")
    return got, read_sample(nominal_folder)


def reader_label(doc):
    """The commit of the reader, with '+ uncommitted changes' when the tree is dirty apart from the doc it writes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{Path(doc).resolve()}"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" + uncommitted changes" if dirty else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", nargs="?", default=str(RUN), help="the run folder (signoff sim --out)")
    ap.add_argument("--samples", type=int, default=SAMPLES, help="samples the run must hold")
    ap.add_argument("--stamp", action="store_true", help="write RUN/made_at with the commit, and nothing else")
    ap.add_argument("--commit", help="the commit of the run (default: RUN/made_at)")
    ap.add_argument("--out", default=str(DOC))
    a = ap.parse_args(argv)
    run = Path(a.run).resolve()
    if a.stamp:
        (run / STAMP).write_text(crossings.commit_label() + "\n")
        return 0
    try:
        commit = a.commit or (run / STAMP).read_text().strip()
    except OSError:
        ap.error(f"{run / STAMP} is not there: give --commit, or stamp the run right after it")
    try:
        got, nominal = read_run(run, a.samples)
        stats = write_doc(got, nominal, run, commit, a.out, reader_label(a.out))
    except RecordError as err:
        print(f"montecarlo: {err}", file=sys.stderr)
        return 1
    for key, label, unit, fmt, _ in FIGURES:
        for which in ("held", TOP_CODE):
            mean, sigma, w, seed = stats[key, which]
            print(f"{label} at {which}: mean {fmt.format(mean)}, sigma {fmt.format(sigma)}, worst {fmt.format(w)} "
                  f"{unit} (seed {seed})")
    print(f"held codes: {dict(Counter(s['held'] for s in got))}; written {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
