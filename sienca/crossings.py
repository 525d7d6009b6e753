# ==============================================================================================================
# crossings: each block's shortest benches at the corner crossings
# ==============================================================================================================
"""Run the trim, supply and off benches at the specification's corner crossings, and the trim bench on mismatch seeds
there (signoff's fixed draws: sample k is the kit's mismatch sections with seed k); write doc/crossings.md."""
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

from sienca import bias, devices, model, ngspice, post, rf, trim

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
TOP = "1111"           # the top code, run beside the held one (the power row's code)

# judged at every crossing, at the code the trim holds there (trim.pick at the crossing's own test condition,
# 1.2 V and 27 C with its process and passives): the specification's rows nf, gain, s11, trim_pick, startup and
# pd_current (limits read from signoff/sienca.limits.toml) and the headroom of M1-M8; startup and pd_current also
# at 1111. A crossing where no code qualifies misses the pick. Printed only: 1111's NF, gain, S11 and headroom;
# power (a limit at typical and 27 C only)
HEADROOM_MIN_MV = trim.HEADROOM_MIN    # V_DS - V_DSsat of M1-M8, at least 50 mV
SAMPLES = 20                           # mismatch seeds a crossing (make crossings), the rows' samples = 20


def spec_limits(path=ROOT / "signoff" / "sienca.limits.toml"):
    """(min, max) of each [[spec]] row of the limits file, by name (None where a side has no limit)."""
    rows = {r["name"]: (r.get("min"), r.get("max")) for r in tomllib.loads(Path(path).read_text())["spec"]}
    for name in ("nf", "gain", "s11", "startup", "pd_current", "trim_pick"):
        if name not in rows:
            raise KeyError(f"{path}: no [[spec]] row {name}")
    return rows


def project_min(name, path=ROOT / "signoff" / "sienca.toml"):
    """The min of one of the project's own [[spec]] rows (signoff/sienca.toml)."""
    rows = {r["name"]: r for r in tomllib.loads(Path(path).read_text()).get("spec", [])}
    if name not in rows or "min" not in rows[name]:
        raise KeyError(f"{path}: no [[spec]] row {name} with a min")
    return rows[name]["min"]


LIMITS = spec_limits()
BIAS_MIN_MV = project_min("bias_headroom")   # the bias's copies and feeds, least over the 16 codes (sienca/bias.py)
NF_MAX_DB = LIMITS["nf"][1]
GAIN_MIN_DB = LIMITS["gain"][0]
S11_MAX_DB = LIMITS["s11"][1]
START_RATIO = LIMITS["startup"]
PD_MAX_UA = LIMITS["pd_current"][1]
GAP_MAX_DB = LIMITS["trim_pick"][1]


# ---------------------------------------------------------------- decks
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def mismatch_header(lines, seed):
    """Header lines with mismatch: the MOS, res, cap and hbt sections turned to their _mismatch sections and
    .option seed=SEED, as signoff writes a sample's header (the diode section has none); seed 0: the lines as
    given. ValueError where a section is missing, so that no seed runs without its mismatch."""
    if seed == 0:
        return list(lines)
    if not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed {seed!r}: a positive integer or 0")
    out, found = [], set()
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] == ".lib" and Path(words[1]).name in MISMATCH_LIBS:
            found.add(Path(words[1]).name)
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        out.append(line)
    missing = [lib for lib in MISMATCH_LIBS if lib not in found]
    if missing:
        raise ValueError(f"no section of {', '.join(missing)} in the header to draw mismatch from")
    return out + [f".option seed={seed}"]


def includes(crossing, core=None, seed=0):
    """Header lines of a crossing: the kit's corner sections (with mismatch and its seed where seed > 0), the
    standard cells and the leaf cells (the core from `core` when given, e.g. the extracted netlist)."""
    return mismatch_header(ngspice.header_at(*CROSSINGS[crossing]).splitlines(), seed) + ngspice.cell_includes(core)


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


def run_bench(bench, header_lines, code, folder):
    """One plain bench at one code; its figures from sienca/post.py."""
    ngspice.run(bench_deck(bench, header_lines, code), folder, bench)
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        post.BENCHES[bench](folder)
    return post.read_figures(buf.getvalue())


# ---------------------------------------------------------------- the held code
def code_figures(f):
    """One code of a trim run's corner phase (trim.figures): transistor NF max and at F_PICK, gain min and S11 max
    over the band (dB), the least headroom (mV, device), the supply current (mA)."""
    return dict(nf_max_db=rf.worst(f["nf"], "max"), nf_pick_db=trim.at(f["freq"], f["nf"], trim.F_PICK),
                gain_min_db=rf.worst(f["gain"], "min"), s11_max_db=rf.worst(f["s11"], "max"),
                headroom=(f["headroom"], f["worst"][1:]), idd_ma=1e3 * f["idd"])


def held_figures(fig):
    """The code a die holds (trim.pick on the test phase) with its predicted NF, its supply current at the test
    condition, code_figures() at the corner and the NF gap to the best of the 16 codes there (row trim_pick);
    {'error': NoCodeError's reason} where no code qualifies (never a fallback code)."""
    try:
        code, predicted = trim.pick(fig["test"])
    except trim.NoCodeError as err:
        return {"error": str(err)}
    corner = fig["corner"]
    nf15 = {c: trim.at(f["freq"], f["nf"], trim.F_PICK) for c, f in corner.items()}
    return dict(code=code, model_nf_db=predicted, test_idd_ma=1e3 * fig["test"][code]["idd"],
                nf_gap_db=nf15[code] - min(nf15.values()), **code_figures(corner[code]))


# ---------------------------------------------------------------- one crossing
TRIM_ERRORS = (ngspice.SimulationError, rf.MeasurementError, rf.RawFileError, devices.NetlistError,
               model.ModelError, bias.BiasError, OSError)


def bias_codes(fig):
    """{code: (least V_DS - V_DSsat in mV, device)} of the bias's copies and feeds (sienca/bias.py) at the corner."""
    return {code: bias.headroom_mv(f["op"]) for code, f in fig["corner"].items()}


def run_trim(crossing, folder, core=None, seed=0):
    """The trim procedure at one crossing and draw: {'seed', 'errors', 'headroom_codes', 'bias_codes', 'held'} plus
    the test phase's figures and the run ('fig'); the held code's bias margin under held['bias_headroom']."""
    _, vdd, temp_c, _ = CROSSINGS[crossing]
    result = {"seed": seed, "errors": [], "headroom_codes": {}, "bias_codes": {}, "model_nf_codes": {},
              "test_idd_codes": {}}
    try:
        fig = trim.measure_trim(includes(crossing, core, seed), core or ROOT / "netlist" / "sienca_core.sp",
                                folder / "trim", vdd, temp_c)
        for code, f in fig["corner"].items():
            result["headroom_codes"][code] = (f["headroom"], f["worst"][1:])
        for code, f in fig["test"].items():
            result["model_nf_codes"][code] = trim.at(f["freq"], f["model"].nf_db, trim.F_PICK)
            result["test_idd_codes"][code] = 1e3 * f["idd"]
        result["bias_codes"] = bias_codes(fig)
        result["fig"] = fig
        result["held"] = held_figures(fig)
        if "code" in result["held"]:
            result["held"]["bias_headroom"] = result["bias_codes"][result["held"]["code"]]
    except TRIM_ERRORS as err:
        result["errors"].append(f"trim: {err}")
    return result


def bench_figures(bench, header_lines, code, folder):
    """The supply or off bench's figures at one code: start ratios and power, or power-down current and level."""
    got = run_bench(bench, header_lines, code, folder)
    if bench == "supply":
        if len(got["start_ratio"]) != 2:
            raise rf.MeasurementError(f"{len(got['start_ratio'])} start ratios printed, not 2")
        return dict(start_ratio=got["start_ratio"], power_mw=got["power_mw"][0])
    return dict(pd_ua=got["idd_ua"][0], out_off_v=got["out_off_v"][0])


def run_crossing(crossing, folder, core=None):
    """Every bench of one crossing: the trim procedure (the held code, 'held'; {'error': ...} where no code
    qualifies, absent where the trim run gave no figures), each code's headroom, test current and model NF, and
    the supply and off benches at the held code and at 1111. Benches that could not run or be measured are listed
    in 'errors' (recorded, never skipped)."""
    header_lines = includes(crossing, core)
    result = dict(run_trim(crossing, folder, core), crossing=crossing, codes={TOP: {}}, seeds=[])
    fig = result.pop("fig", None)
    if fig is not None:
        result["codes"][TOP].update(code_figures(fig["corner"][TOP]))
    held = result.get("held", {})
    runs = [(TOP, result["codes"][TOP])] + ([(held["code"], held)] if "code" in held else [])
    for code, into in runs:
        for bench in ("supply", "off"):
            try:
                into.update(bench_figures(bench, header_lines, code, folder / f"{bench}_{code}"))
            except (ngspice.SimulationError, rf.MeasurementError, rf.RawFileError, OSError, KeyError) as err:
                result["errors"].append(f"{bench} {code}: {err}")
    return result


def _need(label, f, out):
    """need(key): True where f holds a finite figure under key; a miss recorded otherwise."""
    def need(key):
        if key not in f:
            out.append(f"{label}: no {key} (its bench did not run)")
            return False
        values = f[key][:1] if key == "headroom" else (f[key] if isinstance(f[key], list) else [f[key]])
        if not all(math.isfinite(v) for v in values):
            out.append(f"{label}: {key} is not a number: {f[key]}")
            return False
        return True
    return need


def _bench_misses(label, f, out, need):
    if need("start_ratio"):
        for run, r in zip(("ramp", "enable edge"), f["start_ratio"]):
            if not START_RATIO[0] <= r <= START_RATIO[1]:
                out.append(f"{label}: start ratio after the {run} {r:.4f} outside {START_RATIO}")
    if need("pd_ua") and f["pd_ua"] > PD_MAX_UA:
        out.append(f"{label}: power-down current {f['pd_ua']:.3g} uA over {PD_MAX_UA} uA")


def _trim_misses(label, p, out, need):
    """The trim run's figures of a held code against nf, gain, s11, trim_pick and the headroom of M1-M8."""
    if need("nf_max_db") and p["nf_max_db"] > NF_MAX_DB:
        out.append(f"{label}: NF {p['nf_max_db']:.3f} dB over {NF_MAX_DB} dB")
    if need("gain_min_db") and p["gain_min_db"] < GAIN_MIN_DB:
        out.append(f"{label}: gain {p['gain_min_db']:.2f} dB under {GAIN_MIN_DB} dB")
    if need("s11_max_db") and p["s11_max_db"] > S11_MAX_DB:
        out.append(f"{label}: S11 {p['s11_max_db']:.2f} dB over {S11_MAX_DB} dB")
    if need("nf_gap_db") and p["nf_gap_db"] > GAP_MAX_DB:
        out.append(f"{label}: NF {p['nf_gap_db']:.3f} dB above the best code, over {GAP_MAX_DB} dB")
    if need("headroom") and p["headroom"][0] < HEADROOM_MIN_MV:
        out.append(f"{label}: {p['headroom'][1]} {p['headroom'][0]:.0f} mV over V_DSsat, under {HEADROOM_MIN_MV:.0f} mV")


def held_misses(result):
    """Misses of the held code: none made (no trim figures), no code qualifies (NoCodeError's reason), or the
    held code's figures against nf, gain, s11, trim_pick, the headroom, startup and pd_current."""
    p = result.get("held")
    if p is None:
        return ["held code: none (the trim run gave no figures)"]
    if "error" in p:
        return [f"held code: {p['error']}"]
    out = [] if "code" in p else ["held code: no code"]
    label = f"held {p.get('code', '?')}"
    need = _need(label, p, out)
    _trim_misses(label, p, out, need)
    need("model_nf_db")
    _bench_misses(label, p, out, need)
    return out


def bias_least(result):
    """(mV, device, code) of the least bias margin over the codes of a trim run; None where there are none."""
    codes = result.get("bias_codes") or {}
    if not codes:
        return None
    code = min(codes, key=lambda c: codes[c][0])
    return codes[code][0], codes[code][1], code


def bias_misses(result, label="bias"):
    """The bias's copies and feeds against BIAS_MIN_MV, least over the 16 codes (row bias_headroom's reading); a
    run that gave no bias figures, or not all 16 codes, is a miss."""
    least = bias_least(result)
    if least is None or len(result["bias_codes"]) != len(trim.CODES):
        return [f"{label}: no margin of the bias's copies for every code (the trim run gave no figures)"]
    if not math.isfinite(least[0]):
        return [f"{label}: bias margin is not a number: {least[0]}"]
    if least[0] < BIAS_MIN_MV:
        return [f"{label}: {least[1]} {least[0]:.1f} mV over V_DSsat at code {least[2]}, under {BIAS_MIN_MV:g} mV"]
    return []


def seed_misses(s):
    """One seed's misses: its trim run's errors, the held code against nf, gain, s11, trim_pick and the headroom of
    M1-M8 (no supply and off benches on seeds), and the bias's margin over the 16 codes."""
    label = f"seed {s['seed']}"
    out = [f"{label}: {e}" for e in s["errors"]]
    p = s.get("held")
    if p is None:
        out.append(f"{label}: held code: none (the trim run gave no figures)")
    elif "error" in p:
        out.append(f"{label}: held code: {p['error']}")
    else:
        held = f"{label} held {p.get('code', '?')}"
        _trim_misses(held, p, out, _need(held, p, out))
    return out + ([] if s["errors"] else bias_misses(s, f"{label} bias"))


def misses(result):
    """The rows that a crossing's figures miss, as plain sentences (a missing figure is a miss too): the nominal
    draw's, then each seed's."""
    trim_failed = any(e.startswith("trim:") for e in result["errors"])      # counted once, as its error
    out = list(result["errors"]) + held_misses(result) + ([] if trim_failed else bias_misses(result))
    top = result["codes"][TOP]
    _bench_misses(TOP, top, out, _need(TOP, top, out))
    for s in result.get("seeds", []):
        out += seed_misses(s)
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
    if key in ("headroom", "bias_headroom"):
        return f"{v[0]:.0f} mV ({v[1]})"
    if key == "start_ratio":
        return ", ".join(fmt.format(x) for x in v)
    return fmt.format(v)


ROWS = [("least V_DS - V_DSsat of M1-M8", "headroom", "", f">= {HEADROOM_MIN_MV:g} mV at the held code"),
        ("NF max over 0.8-2.5 GHz", "nf_max_db", "{:.3f} dB", f"<= {NF_MAX_DB:g} dB at the held code"),
        ("gain min over 0.8-2.5 GHz", "gain_min_db", "{:.2f} dB", f">= {GAIN_MIN_DB:g} dB at the held code"),
        ("S11 max over 0.8-2.5 GHz", "s11_max_db", "{:.2f} dB", f"<= {S11_MAX_DB:g} dB at the held code"),
        ("start ratio (ramp, enable edge)", "start_ratio", "{:.4f}", f"{START_RATIO[0]:g}-{START_RATIO[1]:g}"),
        ("power (supply bench, run 2)", "power_mw", "{:.2f} mW", "printed (limit at typical only)"),
        ("supply current at the operating point (trim bench)", "idd_ma", "{:.2f} mA", "printed"),
        ("power-down current, 10-12 us after en falls", "pd_ua", "{:.3g} uA", f"<= {PD_MAX_UA:g} uA"),
        ("output level when off", "out_off_v", "{:.3f} V", "printed")]


HELD_COLUMNS = [("test current", "test_idd_ma", "{:.2f} mA"), ("model NF 1.5 GHz", "model_nf_db", "{:.3f} dB"),
                ("NF 1.5 GHz", "nf_pick_db", "{:.3f} dB"), ("gap to the best code", "nf_gap_db", "{:.3f} dB"),
                ("NF max", "nf_max_db", "{:.3f} dB"), ("gain min", "gain_min_db", "{:.2f} dB"),
                ("S11 max", "s11_max_db", "{:.2f} dB"), ("least headroom", "headroom", ""),
                ("bias's least margin", "bias_headroom", "")]


def held_cells(r):
    """The held code of a crossing as table cells: its code, then HELD_COLUMNS; where there is none, the reason
    in the code's cell and '-' in the others."""
    p = r.get("held")
    if p is None:
        return ["none made (the trim run gave no figures)"] + ["-"] * len(HELD_COLUMNS)
    if "error" in p:
        return [f"none: {p['error']}"] + ["-"] * len(HELD_COLUMNS)
    return [p.get("code", "no code")] + [cell(p, key, fmt) for _, key, fmt in HELD_COLUMNS]


def held_short(r):
    p = r.get("held")
    if p is None or "error" in p or "code" not in p:
        return "none (section 2)"
    return f"{p['code']} ({cell(p, 'test_idd_ma', '{:.2f} mA')} at test)"


def write_doc(results, path, commit, core_label):
    lines = ["# SIENCA: corner crossings", "",
             f"Made by `make crossings` (sienca/crossings.py) at commit {commit}, core netlist: {core_label}.",
             "Each crossing runs the trim command's deck once: the 16 codes at the crossing's test condition (its",
             f"process and passives at {trim.TEST_VDD:g} V and {trim.TEST_TEMP:g} C: each code's supply current and the noise "
             "model's NF, sienca/model.py),",
             f"which gives the held code (trim.pick: least model NF at 1.5 GHz among the codes drawing at most "
             f"{1e3 * trim.I_MAX:g} mA),",
             "then the 16 codes at the crossing's own supply and temperature (headroom, NF, gain, S11), where the",
             "held code is judged; the supply and off benches run at the held code and at 1111, with the kit's MOS,",
             "res, cap and hbt corner sections named. Outside CI; the core is the one the line above names, the other",
             "blocks are their schematics.", "",
             "## 1. Summary", "",
             "Each crossing with the rows it misses (none: every row met at the held code), the held code with its",
             f"supply current at the test condition, the codes left with less than {HEADROOM_MIN_MV:g} mV of headroom at the",
             "crossing (judged at the held code only), the power of the trimmed die at the test condition, and the",
             "supply bench's power at the crossing at the held code and at 1111, records: the power row holds at",
             "typical with typical passives.",
             f"The bias column is the least margin of the bias's copies and feeds (sienca/bias.py) over the 16 codes,",
             f"row bias_headroom's reading (at least {BIAS_MIN_MV:g} mV).",
             "", "| crossing | process, vdd, temp, passives | misses | held code | codes under the headroom | "
                 "bias, 16 codes | power at test, held | power, held | power, 1111 |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        process, vdd, temp, passives = CROSSINGS[r["crossing"]]
        m = misses(r)
        short = [c for c, v in sorted(r["headroom_codes"].items()) if v[0] < HEADROOM_MIN_MV]
        held = r.get("held", {})
        test_mw = (f"{trim.TEST_VDD * held['test_idd_ma']:.2f} mW" if "test_idd_ma" in held else "-")
        lines.append(f"| {r['crossing']} | {process}, {vdd:g} V, {temp:g} C, {passives} | "
                     f"{'; '.join(m) if m else 'none'} | {held_short(r)} | {', '.join(short) if short else 'none'} | "
                     f"{bias_cell(bias_least(r))} | {test_mw} | {cell(held, 'power_mw', '{:.2f} mW') if 'code' in held else '-'} | "
                     f"{cell(r['codes'][TOP], 'power_mw', '{:.2f} mW')} |")
    lines += ["", "## 2. The held code", "",
              "At each crossing, the code the trim holds, its supply current at the test condition, its predicted NF",
              "(model NF, at the test condition) and its transistor figures at the crossing: NF at 1.5 GHz and its gap",
              "to the best of the 16 codes there (row trim_pick), NF max, gain min and S11 max over 0.8-2.5 GHz, and",
              "the least V_DS - V_DSsat of M1-M8. Where no code qualifies the reason stands in place of a code.", "",
              "| crossing | held code | " + " | ".join(c for c, _, _ in HELD_COLUMNS) + " |",
              "|---|---|" + "---|" * len(HELD_COLUMNS)]
    for r in results:
        lines.append(f"| {r['crossing']} | " + " | ".join(held_cells(r)) + " |")
    lines += seed_section(results)
    for i, r in enumerate(results, start=4):
        process, vdd, temp, passives = CROSSINGS[r["crossing"]]
        held = r.get("held", {})
        name = f"held ({held['code']})" if "code" in held else "held (none)"
        lines += ["", f"## {i}. {r['crossing']}: {process}, {vdd:g} V, {temp:g} C, {passives} passives", "",
                  f"The figures at the held code and at {TOP}, with the row each is held to.", "",
                  f"| figure | {name} | {TOP} | row |", "|---|---|---|---|"]
        for label, key, fmt, row in ROWS:
            lines.append(f"| {label} | {cell(held, key, fmt) if 'code' in held else '-'} | "
                         f"{cell(r['codes'][TOP], key, fmt)} | {row} |")
        if r["test_idd_codes"]:
            lines += ["", "Supply current of every code at the test condition: " + ", ".join(
                f"{c} {v:.2f} mA" for c, v in sorted(r["test_idd_codes"].items())) + "."]
        if r.get("model_nf_codes"):
            lines += ["", "Model NF at 1.5 GHz of every code at the test condition: " + ", ".join(
                f"{c} {v:.3f} dB" for c, v in sorted(r["model_nf_codes"].items())) + "."]
        if r["headroom_codes"]:
            lines += ["", "Least headroom of every code at the crossing: " + ", ".join(
                f"{c} {v[0]:.0f} mV ({v[1]})" for c, v in sorted(r["headroom_codes"].items())) + "."]
        if r.get("bias_codes"):
            lines += ["", "Least margin of the bias's copies and feeds at every code: " + ", ".join(
                f"{c} {v[0]:.0f} mV ({v[1]})" for c, v in sorted(r["bias_codes"].items())) + "."]
        m = misses(r)
        lines += ["", "Misses: " + ("; ".join(m) + "." if m else "none.")]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def bias_cell(least):
    return "none" if least is None else f"{least[0]:.1f} mV ({least[1]}, {least[2]})"


def seed_section(results):
    """Section 3: each crossing's mismatch seeds, the least over them of the held code's figures and of the bias's
    margin, with the seed that gave it."""
    lines = ["", "## 3. Mismatch seeds", ""]
    if not any(r.get("seeds") for r in results):
        return lines + ["No seeds were run (`python -m sienca.crossings --samples 0`)."]
    lines += ["The trim bench on the seeds 1-N at each crossing (signoff's draws: the kit's mismatch sections and",
              ".option seed=k), the supply and off benches on the nominal draw only. Each cell: the worst over the",
              "seeds, (seed); the bias's margin as its least over the 16 codes and at the held code.", "",
              "| crossing | seeds | held codes | M1-M8 least, held | bias, 16 codes | bias, held | NF max | gain min | "
              "S11 max | seeds with misses |", "|---|---|---|---|---|---|---|---|---|---|"]

    def worst(seeds, get, how):
        vals = [(get(s), s["seed"]) for s in seeds if get(s) is not None]
        if not vals:
            return None
        return (min if how == "min" else max)(vals, key=lambda v: v[0] if not isinstance(v[0], tuple) else v[0][0])

    for r in results:
        seeds = r.get("seeds", [])
        if not seeds:
            lines.append(f"| {r['crossing']} | 0 | - | - | - | - | - | - | - | - |")
            continue
        held = [s for s in seeds if "code" in s.get("held", {})]
        codes = sorted({s["held"]["code"] for s in held})
        h = worst(held, lambda s: s["held"]["headroom"], "min")
        b = worst(seeds, lambda s: bias_least(s), "min")
        bh = worst(held, lambda s: s["held"].get("bias_headroom"), "min")
        nf = worst(held, lambda s: s["held"].get("nf_max_db"), "max")
        g = worst(held, lambda s: s["held"].get("gain_min_db"), "min")
        s11 = worst(held, lambda s: s["held"].get("s11_max_db"), "max")
        bad = [str(s["seed"]) for s in seeds if seed_misses(s)]
        fmt = lambda w, f: "-" if w is None else f(w[0]) + f" ({w[1]})"
        lines.append(f"| {r['crossing']} | {len(seeds)} | {', '.join(codes) or 'none'} | "
                     f"{fmt(h, lambda v: f'{v[0]:.1f} mV {v[1]}')} | "
                     f"{fmt(b, lambda v: f'{v[0]:.1f} mV {v[1]} at {v[2]}')} | "
                     f"{fmt(bh, lambda v: f'{v[0]:.1f} mV {v[1]}')} | {fmt(nf, lambda v: f'{v:.3f} dB')} | "
                     f"{fmt(g, lambda v: f'{v:.2f} dB')} | {fmt(s11, lambda v: f'{v:.2f} dB')} | "
                     f"{', '.join(bad) if bad else 'none'} |")
    return lines


# ---------------------------------------------------------------- command
def _one(args):
    crossing, folder, core = args
    return run_crossing(crossing, Path(folder), core)


def _seed(args):
    crossing, folder, core, seed = args
    s = run_trim(crossing, Path(folder), core, seed)
    s.pop("fig", None)                     # the runs' figures stay in their folders, not in the pool's pickles
    return s


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--core", choices=("schematic", "extracted"), default="extracted",
                    help=f"the core's netlist: netlist/sienca_core.sp, or {trim.EXTRACTED.relative_to(ROOT)}")
    ap.add_argument("--only", default="", help="crossings to run, with commas between them (default: all)")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="runs at once (default 2)")
    ap.add_argument("--samples", type=int, default=SAMPLES,
                    help=f"mismatch seeds 1-N of the trim bench at each crossing (default {SAMPLES}; 0: none)")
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
    if a.samples < 0:
        ap.error("--samples: 0 or more")
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(_one, [(n, base / n, core) for n in names]))
        jobs = [(n, base / n / f"sample_{k}", core, k) for n in names for k in range(1, a.samples + 1)]
        for (n, _, _, _), s in zip(jobs, ex.map(_seed, jobs)):
            next(r for r in results if r["crossing"] == n)["seeds"].append(s)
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
