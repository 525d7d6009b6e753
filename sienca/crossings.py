# ==============================================================================================================
# crossings: each block's shortest benches at the corner crossings
# ==============================================================================================================
"""Run the trim, supply and off benches at the specification's corner crossings; write doc/crossings.md."""
import argparse
import contextlib
import io
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sienca import devices, ngspice, post, rf, trim

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- crossings and limits
# name: (process, vdd V, temp C, passives: the res, cap and hbt sections of the kit's corner libraries)
CROSSINGS = {
    "ss_1v08_85c_bcs":  ("ss", 1.08, 85,  "bcs"),
    "ff_1v08_85c_bcs":  ("ff", 1.08, 85,  "bcs"),
    "ff_1v32_m40c_bcs": ("ff", 1.32, -40, "bcs"),
    "ss_1v32_m40c_wcs": ("ss", 1.32, -40, "wcs"),
    "tt_1v2_27c_wcs":   ("tt", 1.2,  27,  "wcs"),
    "tt_1v2_27c_bcs":   ("tt", 1.2,  27,  "bcs"),
    "sf_1v2_27c_typ":   ("sf", 1.2,  27,  "typ"),
    "fs_1v2_27c_typ":   ("fs", 1.2,  27,  "typ"),
}
CODES = ("1000", "1111")

# judged at every crossing: the specification's rows nf, gain, s11, startup and pd_current (limits read from
# signoff/sienca.limits.toml), and the plan's headroom at the nominal code 1000
# printed only: 1111's headroom; power (a limit at typical and 27 C only)
HEADROOM_MIN_MV = 50.0                 # V_DS - V_DSsat of M1-M8, at least 50 mV


def spec_limits(path=ROOT / "signoff" / "sienca.limits.toml"):
    """(min, max) of each [[spec]] row of the limits file, by name (None where a side has no limit)."""
    rows = {r["name"]: (r.get("min"), r.get("max")) for r in tomllib.loads(Path(path).read_text())["spec"]}
    for name in ("nf", "gain", "s11", "startup", "pd_current"):
        if name not in rows:
            raise KeyError(f"{path}: no [[spec]] row {name}")
    return rows


LIMITS = spec_limits()
NF_MAX_DB = LIMITS["nf"][1]
GAIN_MIN_DB = LIMITS["gain"][0]
S11_MAX_DB = LIMITS["s11"][1]
START_RATIO = LIMITS["startup"]
PD_MAX_UA = LIMITS["pd_current"][1]


# ---------------------------------------------------------------- decks
def includes(crossing, core=None):
    """Header lines of a crossing: the kit's corner sections, the standard cells and the leaf cells (the core from
    `core` when given, e.g. the extracted netlist)."""
    return ngspice.header_at(*CROSSINGS[crossing]).splitlines() + ngspice.cell_includes(core)


def bench_deck(bench, header_lines, code):
    """A plain bench deck (benches/BENCH.sp) for a run of our own: the header in front, the project's includes by
    absolute path, and the trim code set on its .param line."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m.group(1)}", text, flags=re.M)
    bits = " ".join(f"t{3 - i}={b}" for i, b in enumerate(code))
    text, n = re.subn(r"^\.param t3=\S+ t2=\S+ t1=\S+ t0=\S+$", f".param {bits}", text, flags=re.M)
    if n != 1:
        raise ValueError(f"benches/{bench}.sp: no single '.param t3= t2= t1= t0=' line to set the trim code")
    return "\n".join([f"* {bench} bench, trim {code}"] + header_lines) + "\n" + text


def printed_figures(text):
    """'name = number' lines of a post function's output, as a dict (a repeated name keeps every value)."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not m:
            raise rf.MeasurementError(f"unparsed figure line: {line!r}")
        out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def run_bench(bench, header_lines, code, folder):
    """One plain bench at one code; its figures from sienca/post.py."""
    ngspice.run(bench_deck(bench, header_lines, code), folder, bench)
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        post.BENCHES[bench](folder)
    return printed_figures(buf.getvalue())


# ---------------------------------------------------------------- one crossing
def run_crossing(crossing, folder, core=None):
    """Every bench of one crossing. Returns a dict of figures by code, and the errors of benches that could not
    run or be measured (a bench that fails is recorded, never skipped)."""
    header_lines = includes(crossing, core)
    temp_c = CROSSINGS[crossing][2]
    result = {"crossing": crossing, "codes": {c: {} for c in CODES}, "errors": [], "headroom_codes": {}}
    try:
        fig = trim.measure(header_lines, core or ROOT / "netlist" / "sienca_core.sp", folder / "trim", temp_c)
        for code, f in fig.items():
            headroom = (f["headroom"], f["worst"][1:])
            result["headroom_codes"][code] = headroom
            if code in CODES:
                result["codes"][code].update(
                    nf_max_db=rf.worst(f["nf"], "max"), gain_min_db=rf.worst(f["gain"], "min"),
                    s11_max_db=rf.worst(f["s11"], "max"), headroom=headroom, idd_ma=1e3 * f["idd"])
    except (ngspice.SimulationError, rf.MeasurementError, rf.RawFileError, devices.NetlistError, OSError) as err:
        result["errors"].append(f"trim: {err}")
    for code in CODES:
        for bench in ("supply", "off"):
            try:
                got = run_bench(bench, header_lines, code, folder / f"{bench}_{code}")
                if bench == "supply":
                    if len(got["start_ratio"]) != 2:
                        raise rf.MeasurementError(f"{len(got['start_ratio'])} start ratios printed, not 2")
                    result["codes"][code].update(start_ratio=got["start_ratio"], power_mw=got["power_mw"][0])
                else:
                    result["codes"][code].update(pd_ua=got["idd_ua"][0], out_off_v=got["out_off_v"][0])
            except (ngspice.SimulationError, rf.MeasurementError, rf.RawFileError, OSError, KeyError) as err:
                result["errors"].append(f"{bench} {code}: {err}")
    return result


def misses(result):
    """The rows that a crossing's figures miss, as plain sentences (a missing figure is a miss too)."""
    out = list(result["errors"])
    for code, f in result["codes"].items():
        def need(key):
            if key not in f:
                out.append(f"{code}: no {key} (its bench did not run)")
                return False
            values = f[key][:1] if key == "headroom" else (f[key] if isinstance(f[key], list) else [f[key]])
            if not all(math.isfinite(v) for v in values):
                out.append(f"{code}: {key} is not a number: {f[key]}")
                return False
            return True
        if need("nf_max_db") and f["nf_max_db"] > NF_MAX_DB:
            out.append(f"{code}: NF {f['nf_max_db']:.3f} dB over {NF_MAX_DB} dB")
        if need("gain_min_db") and f["gain_min_db"] < GAIN_MIN_DB:
            out.append(f"{code}: gain {f['gain_min_db']:.2f} dB under {GAIN_MIN_DB} dB")
        if need("s11_max_db") and f["s11_max_db"] > S11_MAX_DB:
            out.append(f"{code}: S11 {f['s11_max_db']:.2f} dB over {S11_MAX_DB} dB")
        if need("headroom") and code == "1000" and f["headroom"][0] < HEADROOM_MIN_MV:
            out.append(f"{code}: {f['headroom'][1]} {f['headroom'][0]:.0f} mV over V_DSsat, under {HEADROOM_MIN_MV:.0f} mV")
        if need("start_ratio"):
            for run, r in zip(("ramp", "enable edge"), f["start_ratio"]):
                if not START_RATIO[0] <= r <= START_RATIO[1]:
                    out.append(f"{code}: start ratio after the {run} {r:.4f} outside {START_RATIO}")
        if need("pd_ua") and f["pd_ua"] > PD_MAX_UA:
            out.append(f"{code}: power-down current {f['pd_ua']:.3g} uA over {PD_MAX_UA} uA")
    return out


# ---------------------------------------------------------------- doc/crossings.md
def commit_label():
    """The short commit, with '+ uncommitted changes' when the tree is dirty."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.strip()
    return head + (" + uncommitted changes" if dirty else "")


def cell(f, key, fmt):
    if key not in f:
        return "not run"
    v = f[key]
    if key == "headroom":
        return f"{v[0]:.0f} mV ({v[1]})"
    if key == "start_ratio":
        return ", ".join(fmt.format(x) for x in v)
    return fmt.format(v)


ROWS = [("least V_DS - V_DSsat of M1-M8", "headroom", "", f">= {HEADROOM_MIN_MV:g} mV at 1000"),
        ("NF max over 0.8-2.5 GHz", "nf_max_db", "{:.3f} dB", f"<= {NF_MAX_DB:g} dB"),
        ("gain min over 0.8-2.5 GHz", "gain_min_db", "{:.2f} dB", f">= {GAIN_MIN_DB:g} dB"),
        ("S11 max over 0.8-2.5 GHz", "s11_max_db", "{:.2f} dB", f"<= {S11_MAX_DB:g} dB"),
        ("start ratio (ramp, enable edge)", "start_ratio", "{:.4f}", f"{START_RATIO[0]:g}-{START_RATIO[1]:g}"),
        ("power (supply bench, run 2)", "power_mw", "{:.2f} mW", "printed (limit at typical only)"),
        ("supply current at the operating point (trim bench)", "idd_ma", "{:.2f} mA", "printed"),
        ("power-down current, 10-12 us after en falls", "pd_ua", "{:.3g} uA", f"<= {PD_MAX_UA:g} uA"),
        ("output level when off", "out_off_v", "{:.3f} V", "printed")]


def write_doc(results, path, commit, core_label):
    lines = ["# SIENCA: corner crossings", "",
             f"Made by `make crossings` (sienca/crossings.py) at commit {commit}, core netlist: {core_label}.",
             "Each crossing runs the trim command's deck once (all 16 codes: headroom, NF, gain, S11), and the supply",
             "and off benches at trim 1000 and 1111, with the kit's MOS, res, cap and hbt corner sections named.",
             "Outside CI; the core is the one the line above names, the other blocks are their schematics.", "",
             "## 1. Summary", "",
             "Each crossing with the rows it misses (none: every row met), the trim codes left with less than",
             f"{HEADROOM_MIN_MV:g} mV of headroom (judged at 1000 only; a trim that picks by headroom must skip the others),",
             "and the power at 1111, a record: the power row holds at typical with typical passives, while the",
             "constant-gm bias's current follows 1/R_S^2, so bcs passives (rppd 10 % low) raise it.",
             "", "| crossing | process, vdd, temp, passives | misses | codes under the headroom | power at 1111 |",
             "|---|---|---|---|---|"]
    for r in results:
        process, vdd, temp, passives = CROSSINGS[r["crossing"]]
        m = misses(r)
        short = [c for c, v in sorted(r["headroom_codes"].items()) if v[0] < HEADROOM_MIN_MV]
        lines.append(f"| {r['crossing']} | {process}, {vdd:g} V, {temp:g} C, {passives} | "
                     f"{'; '.join(m) if m else 'none'} | {', '.join(short) if short else 'none'} | "
                     f"{cell(r['codes']['1111'], 'power_mw', '{:.2f} mW')} |")
    for i, r in enumerate(results, start=2):
        process, vdd, temp, passives = CROSSINGS[r["crossing"]]
        lines += ["", f"## {i}. {r['crossing']}: {process}, {vdd:g} V, {temp:g} C, {passives} passives", "",
                  "The figures at trim 1000 and 1111, with the row each is held to.", "",
                  "| figure | 1000 | 1111 | row |", "|---|---|---|---|"]
        for label, key, fmt, row in ROWS:
            lines.append(f"| {label} | {cell(r['codes']['1000'], key, fmt)} | "
                         f"{cell(r['codes']['1111'], key, fmt)} | {row} |")
        if r["headroom_codes"]:
            lines += ["", "Least headroom of every code (trim run): " + ", ".join(
                f"{c} {v[0]:.0f} mV ({v[1]})" for c, v in sorted(r["headroom_codes"].items())) + "."]
        m = misses(r)
        lines += ["", "Misses: " + ("; ".join(m) + "." if m else "none.")]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- command
def _one(args):
    crossing, folder, core = args
    return run_crossing(crossing, Path(folder), core)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--core", choices=("schematic", "extracted"), default="extracted",
                    help=f"the core's netlist: netlist/sienca_core.sp, or {trim.EXTRACTED.relative_to(ROOT)}")
    ap.add_argument("--only", default="", help="crossings to run, with commas between them (default: all)")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="crossings run at once (default 2)")
    ap.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"), help="the document to write")
    a = ap.parse_args(argv)
    names = [n for n in a.only.split(",") if n] or list(CROSSINGS)
    unknown = [n for n in names if n not in CROSSINGS]
    if unknown:
        ap.error(f"unknown crossings {unknown}; known: {', '.join(CROSSINGS)}")
    try:
        core, core_label = trim.core_choice(a.core)
    except FileNotFoundError as err:
        ap.error(str(err))
    commit = commit_label()
    base = ROOT / "build" / "crossings"
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(_one, [(n, base / n, core) for n in names]))
    write_doc(results, a.out, commit, core_label)
    bad = 0
    for r in results:
        for m in misses(r):
            print(f"{r['crossing']}: {m}")
            bad += 1
    print(f"{len(results)} crossings, {bad} misses; written {a.out}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
