# ==============================================================================================================
# currents: the drawn core's device currents at the held trim code, the record that the layout script reads
# ==============================================================================================================
"""`make currents`: each device group's drain current at fast from a `signoff sim ... trim --samples 20` folder.

`python -m sienca.currents RUN` reads RUN/spec/trim/CORNER/command.log (the nominal draw) and
RUN/spec/trim/CORNER_sample_1 ... _N/command.log (the seeds): the lines m1_ids_ma ... m8_ids_ma, idd_ma and
held_code that the trim command prints for the code it holds, through post.read_figures. It writes
doc/core_currents.csv: per device the nominal, the mean and sigma over the seeds, and the design current
max(nominal, mean + 3 sigma). `--stamp` writes RUN/made_at (the commit), right after the run.
read_record() is the record's one reader (layout/sienca_core.py).
"""
import argparse
import csv
import io
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "core_currents.csv"
RUN = ROOT / "build" / "currents"
STAMP = "made_at"
CORNER = "fast"
SAMPLES = 20
DEVICES = tuple(f"M{i}" for i in range(1, 9))
SIGMAS = 3.0
COMMAND = ("signoff sim signoff/sienca.toml trim --corner {corner} --samples {samples} --out {run}")
COLUMNS = ["device", "nominal_ma", "mean_ma", "sigma_ma", "design_ma"]
PRINT_REL = 2e-3                     # the record's figures: 4 decimals of mA; the command prints 4 digits


class RecordError(ValueError):
    """A run folder, a sample's log or the record cannot give the currents."""


# ---------------------------------------------------------------- a run folder

def run_folders(run, corner=CORNER, samples=SAMPLES):
    """(nominal folder, {seed: folder}) under RUN/spec/trim (montecarlo.sample_folders for the seeds); a missing
    folder, or a sample beyond SAMPLES, raises."""
    from sienca import montecarlo     # the runs' readers
    nominal = Path(run) / "spec" / "trim" / corner
    if not nominal.is_dir():
        raise RecordError(f"{nominal}: no nominal trim run at {corner}")
    try:
        return nominal, montecarlo.sample_folders(run, samples, corner)
    except montecarlo.RecordError as err:
        raise RecordError(str(err)) from err


def log_currents(folder):
    """{'M1' ... 'M8': mA, 'idd': mA, 'code': held code} from FOLDER/command.log; a figure missing, printed
    twice, garbled or not positive raises."""
    from sienca import montecarlo     # the runs' readers: post.read_figures under them
    try:
        figs = montecarlo.printed(folder)
        out = {d: montecarlo.one(figs, f"{d.lower()}_ids_ma", folder) for d in DEVICES}
        out["idd"] = montecarlo.one(figs, "idd_ma", folder)
        code = montecarlo.one(figs, "held_code", folder)
    except montecarlo.RecordError as err:
        raise RecordError(str(err)) from err
    for name, value in out.items():
        if not value > 0:
            raise RecordError(f"{folder}: {name} current {value} mA is not positive")
    if code != int(code) or not 0 <= code <= 15:
        raise RecordError(f"{folder}: held_code {code} is no 4-bit code")
    out["code"] = f"{int(code):04b}"
    return out


def run_header(folder, seed):
    """The run's temperature, supply and sections; a sample must hold mismatch sections and its own seed, the
    nominal draw none."""
    from sienca import montecarlo
    try:
        h = montecarlo.header_figures(folder)
    except montecarlo.RecordError as err:
        raise RecordError(str(err)) from err
    mismatch = any(s.endswith("_mismatch") for s in h["sections"])
    if seed is None and mismatch:
        raise RecordError(f"{folder}: the nominal draw has mismatch sections {h['sections']}")
    if seed is not None and (not mismatch or h["seed"] != seed):
        raise RecordError(f"{folder}: sample {seed} has seed {h['seed']} and sections {h['sections']}")
    return h


def gather(run, corner=CORNER, samples=SAMPLES):
    """{'nominal': {...}, 'seeds': {n: {...}}, 'header': the nominal's header}; every run at one temperature and
    supply."""
    nominal, seeds = run_folders(run, corner, samples)
    head = run_header(nominal, None)
    out = {"nominal": log_currents(nominal), "seeds": {}, "header": head}
    for n, folder in seeds.items():
        h = run_header(folder, n)
        if (h["temp"], h["vdd"]) != (head["temp"], head["vdd"]):
            raise RecordError(f"{folder}: {h['temp']} C, {h['vdd']} V against the nominal's "
                              f"{head['temp']} C, {head['vdd']} V")
        out["seeds"][n] = log_currents(folder)
    return out


def statistics_of(runs):
    """[(device, nominal, mean, sigma, design)]: sigma over the seeds with n - 1, design = max(nominal,
    mean + 3 sigma)."""
    rows = []
    for d in DEVICES:
        xs = [s[d] for s in runs["seeds"].values()]
        if len(xs) < 2:
            raise RecordError(f"{d}: {len(xs)} seeds, a sigma needs two")
        mean, sigma = statistics.fmean(xs), statistics.stdev(xs)
        nom = runs["nominal"][d]
        rows.append((d, nom, mean, sigma, max(nom, mean + SIGMAS * sigma)))
    return rows


# ---------------------------------------------------------------- the record

def record_text(runs, commit, run_name, corner=CORNER, samples=SAMPLES):
    rows = statistics_of(runs)
    h = runs["header"]
    codes = sorted({runs["nominal"]["code"]} | {s["code"] for s in runs["seeds"].values()})
    idd = [s["idd"] for s in runs["seeds"].values()]
    out = io.StringIO()
    out.write("# generated by `python -m sienca.currents " + run_name + "` (sienca/currents.py, `make currents`): "
              "the drawn core's device currents, do not edit\n")
    out.write(f"# run: {COMMAND.format(corner=corner, samples=samples, run=run_name)}, at commit {commit}\n")
    out.write(f"# corner {corner}: {h['temp']:g} C, {h['vdd']:g} V, sections {' '.join(h['sections'])}; "
              f"{samples} mismatch seeds\n")
    out.write(f"# each device group's drain current at the code the trim command holds: {', '.join(codes)} "
              f"(nominal draw and every seed)\n")
    out.write(f"# supply current idd_ma: nominal {runs['nominal']['idd']:.4g}, seeds {min(idd):.4g}-{max(idd):.4g}\n")
    out.write("# design_ma = max(nominal_ma, mean_ma + 3 sigma_ma); sigma over the seeds, n - 1\n")
    w = csv.writer(out, lineterminator="\n")
    w.writerow(COLUMNS)
    for d, nom, mean, sigma, design in rows:
        w.writerow([d, f"{nom:.4f}", f"{mean:.4f}", f"{sigma:.4f}", f"{design:.4f}"])
    return out.getvalue()


def read_record(path=DOC):
    """{'M1' ... 'M8': design mA} and the record's comment lines: ({device: {column: mA}}, [comments]). A missing
    file, a row missing or twice, a garbled number or a design figure that is not max(nominal, mean + 3 sigma)
    raises."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise RecordError(f"{path}: {err} (make currents writes it)") from err
    lines = text.splitlines()
    comments = [ln for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    if not comments or not lines[0].startswith("#") or "generated" not in lines[0]:
        raise RecordError(f"{path}: the first line does not name the generator")
    if not body or body[0].split(",") != COLUMNS:
        raise RecordError(f"{path}: the header row is not {','.join(COLUMNS)}")
    out = {}
    for ln in body[1:]:
        cells = ln.split(",")
        if len(cells) != len(COLUMNS) or cells[0] not in DEVICES or cells[0] in out:
            raise RecordError(f"{path}: garbled row {ln!r}")
        try:
            vals = dict(zip(COLUMNS[1:], (float(c) for c in cells[1:])))
        except ValueError as err:
            raise RecordError(f"{path}: not a number in {ln!r}") from err
        if not all(math.isfinite(v) for v in vals.values()) or not vals["nominal_ma"] > 0 or vals["sigma_ma"] < 0:
            raise RecordError(f"{path}: row {ln!r}: a current not positive or a sigma under zero")
        want = max(vals["nominal_ma"], vals["mean_ma"] + SIGMAS * vals["sigma_ma"])
        if abs(vals["design_ma"] - want) > PRINT_REL * want:
            raise RecordError(f"{path}: row {ln!r}: design {vals['design_ma']} mA is not max(nominal, mean + 3 "
                              f"sigma) = {want:.4f}")
        out[cells[0]] = vals
    missing = [d for d in DEVICES if d not in out]
    if missing:
        raise RecordError(f"{path}: no row for {missing}")
    return out, comments


def design_currents(path=DOC):
    """{'M1' ... 'M8': design mA} of the record."""
    rows, _ = read_record(path)
    return {d: rows[d]["design_ma"] for d in DEVICES}


# ---------------------------------------------------------------- entry

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("run", nargs="?", default=str(RUN), help="the signoff sim folder (default build/currents)")
    ap.add_argument("--corner", default=CORNER)
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--out", default=str(DOC), help="the record to write")
    ap.add_argument("--stamp", action="store_true", help="write RUN/made_at with the commit, and nothing else")
    ap.add_argument("--commit", help="the commit of the run (default: RUN/made_at)")
    a = ap.parse_args(argv)
    run = Path(a.run)
    if a.stamp:
        from sienca import crossings
        run.mkdir(parents=True, exist_ok=True)
        (run / STAMP).write_text(crossings.commit_label() + "\n")
        return 0
    if a.commit:
        commit = a.commit
    elif (run / STAMP).exists():
        commit = (run / STAMP).read_text().strip()
    else:
        ap.error(f"{run / STAMP} is not there: give --commit, or stamp the run right after it")
    try:
        runs = gather(run, a.corner, a.samples)
    except RecordError as err:
        sys.exit(f"currents: {err}")
    try:
        name = str(run.resolve().relative_to(ROOT))
    except ValueError:
        name = str(run)
    text = record_text(runs, commit, name, a.corner, a.samples)
    Path(a.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
