# ==============================================================================================================
# linearity: two-tone IIP3 at four corners, P1dB at typical
# ==============================================================================================================
"""`make linearity`: IIP3 (benches/iip3.sp) and the input 1 dB compression point (benches/p1db.sp), by hand on
the extracted core; doc/linearity.md."""
import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from sienca import bench, crossings, ngspice, post, rf, trim

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "linearity.md"
R_SOURCE = 100.0                           # ohm, differential source (benches/source.inc)
F_TONE = 1.5e9                             # Hz, benches/p1db.sp
LEVELS_DBM = (-40, -30, -20, -16, -14, -12, -11, -10, -9, -8, -7, -6, -5, -4, -2, 0)   # benches/p1db.sp
CYCLES = 30                                # periods per gain window (20 ns)
T_END = 100e-9                             # s, gain window's end: the run's end
T_EARLY = 60e-9                            # s, settling window's end
DROP_DB = 1.0                              # compression of the 1 dB point
LINEAR_DB = 0.05                           # lowest two levels: the reference is linear
SETTLE_DB = 0.05                           # window drift, every level up to the 1 dB point
AC_DB = 0.05                               # lowest level's tone gain against .ac
LEVEL_DB = 0.01                            # measured level against the file's
IIP3_CORNERS = ("typical", "slow", "fast", "slow_hot")
IIP3_DBM = -25                             # each tone, benches/iip3.sp
IIP3_LOW_DBM = -35                         # slope check at typical


# ---------------------------------------------------------------- measurement

def emf_peak(dbm, r=R_SOURCE):
    """EMF peak of a tone of available power dbm from a source of r ohm: P = EMF^2 / (8 r)."""
    return math.sqrt(8 * r * 1e-3 * 10 ** (dbm / 10))


def available_dbm(emf, r=R_SOURCE):
    return 10 * math.log10(emf ** 2 / (8 * r) / 1e-3)


def tone_gain(t, out, emf, t_end, f=F_TONE, cycles=CYCLES):
    """(available input dBm, gain dB) of the tone at f in the `cycles` periods ending at t_end: the output's
    amplitude over half the EMF's, as the ac and enable benches' gain."""
    e = rf.tone_amplitude(t, emf, f, t_end, cycles)
    if not e > 0:
        raise rf.MeasurementError("the source has no tone")
    return available_dbm(e), 20 * math.log10(rf.tone_amplitude(t, out, f, t_end, cycles) / (e / 2))


def level(t, out, emf):
    """{pin, gain, drift} of one level: gain in the window ending at T_END, drift from the one ending at T_EARLY."""
    pin, gain = tone_gain(t, out, emf, T_END)
    return {"pin": pin, "gain": gain, "drift": gain - tone_gain(t, out, emf, T_EARLY)[1]}


def compression_point(pin, gain, drop_db=DROP_DB):
    """(input dBm, reference gain dB, index of the first level at or past it): where the gain first falls drop_db
    under the lowest level's, linear in dB between the two levels around it."""
    pin, gain = np.asarray(pin, dtype=float), np.asarray(gain, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape or len(pin) < 3:
        raise rf.MeasurementError(f"need three or more levels with a gain each, not {pin.shape}, {gain.shape}")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))) or np.any(np.diff(pin) <= 0):
        raise rf.MeasurementError("levels must be finite and increasing, gains finite")
    g_ref = gain[0]
    if abs(gain[1] - g_ref) > LINEAR_DB:
        raise rf.MeasurementError(f"gain moves {gain[1] - g_ref:+.3f} dB between the lowest two levels: "
                                  "no linear reference")
    past = np.nonzero(gain[1:] <= g_ref - drop_db)[0]
    if not past.size:
        raise rf.MeasurementError(f"the sweep ends at {pin[-1]:g} dBm before {drop_db:g} dB of compression")
    i = int(past[0]) + 1
    target = g_ref - drop_db
    p = pin[i - 1] + (target - gain[i - 1]) * (pin[i] - pin[i - 1]) / (gain[i] - gain[i - 1])
    return float(p), float(g_ref), i


def compression(levels, g_ac):
    """Figures of a sweep, levels [{dbm, pin, gain, drift}] in the deck's order, g_ac the .ac gain: P1dB, the
    reference, the output at P1dB (V peak, differential). Raise where the sweep cannot give them."""
    for lv in levels:
        if abs(lv["pin"] - lv["dbm"]) > LEVEL_DB:
            raise rf.MeasurementError(f"level {lv['dbm']:g} dBm measures {lv['pin']:.3f} dBm: deck and post differ")
    p1db, g_ref, i = compression_point([lv["pin"] for lv in levels], [lv["gain"] for lv in levels])
    if abs(g_ref - g_ac) > AC_DB:
        raise rf.MeasurementError(f"lowest level's gain {g_ref:.3f} dB against .ac {g_ac:.3f} dB")
    for lv in levels[:i + 1]:
        if abs(lv["drift"]) > SETTLE_DB:
            raise rf.MeasurementError(f"level {lv['dbm']:g} dBm: gain drifts {lv['drift']:+.3f} dB between windows")
    v_out = 10 ** ((g_ref - DROP_DB) / 20) * emf_peak(p1db) / 2
    return {"p1db_dbm": p1db, "g_ref_db": g_ref, "g_ac_db": g_ac, "vout_p1db_v": v_out, "levels": levels,
            "past": i}


def p1db_figures(folder, levels=LEVELS_DBM):
    """compression() of the p1db deck's raw files in folder: p1db_ac.raw and p1db_<dBm>.raw per level."""
    folder = Path(folder)
    ac = rf.plot(rf.read_raw(folder / "p1db_ac.raw"), "ac analysis")
    g_ac = float(post.at(ac, rf.gain_db(ac), F_TONE))
    out = []
    for dbm in levels:
        path = folder / f"p1db_{dbm:g}.raw"
        if not path.is_file():
            raise rf.MeasurementError(f"no raw file for level {dbm:g} dBm ({path.name})")
        tran = rf.plot(rf.read_raw(path), "transient")
        t = tran["time"].real
        out.append({"dbm": dbm, **level(t, (tran["v(outp)"] - tran["v(outn)"]).real,
                                        (tran["v(sp)"] - tran["v(sn)"]).real)})
    return compression(out, g_ac)


# ---------------------------------------------------------------- runs

def job(args):
    """One run by hand: ('iip3', corner, tone dBm) or ('p1db', corner, None), on the core given."""
    kind, corner, dbm, core = args
    if kind == "iip3":
        params = None if dbm == IIP3_DBM else {"va": f"{emf_peak(dbm):.6g}", "vb": f"{emf_peak(dbm):.6g}"}
        folder = bench.run("iip3", corner, core, params, f"_{dbm:g}dbm" + ("_ext" if core else ""))
        return kind, corner, dbm, post.iip3_figures(folder)
    folder = bench.run("p1db", corner, core, tag="_ext" if core else "")
    return kind, corner, dbm, p1db_figures(folder)


JOBS = [("p1db", "typical", None)] + [("iip3", c, IIP3_DBM) for c in IIP3_CORNERS] \
    + [("iip3", "typical", IIP3_LOW_DBM)]


# ---------------------------------------------------------------- record

def fixed(x, fmt):
    """x in fmt, a rounded -0 written as 0."""
    return format(round(x, 3) + 0.0, fmt)


def corner_text(corner):
    process, vdd, temp, passives = ngspice.CORNERS[corner]
    return f"{process}, {vdd:g} V, {temp:g} C, {passives}"


def write_doc(results, path, commit, core_label):
    iip3 = {(c, d): r for kind, c, d, r in results if kind == "iip3"}
    p = next(r for kind, c, d, r in results if kind == "p1db")
    low, base = iip3[("typical", IIP3_LOW_DBM)], iip3[("typical", IIP3_DBM)]
    lines = [
        "# SIENCA: linearity record", "",
        f"Made by `make linearity` (sienca/linearity.py) at commit {commit}.",
        f"Core netlist: {core_label}; the other four blocks from their schematics, with the wire loads of",
        "netlist/sienca.sp. Trim code 1000. A record outside CI: the stretch row iip3 (typical, -25 dBm tones) is",
        "CI's, and nothing here gates a row. Each run is a bench of benches/ by hand (sienca/bench.py): the kit's",
        "corner sections and the leaf cells ahead of the deck's own lines, as signoff runs it.", "",
        "## 1. Two-tone IIP3", "",
        "benches/iip3.sp: two tones at 1.5 and 1.51 GHz, each of equal available power from the 100 ohm",
        "differential source, read over one beat period (40-140 ns, 5 ps steps); IIP3 = Pin + (P_fund - P_IM3) / 2",
        "on each side (2f1 - f2 against f1, 2f2 - f1 against f2), the lower side given (sienca/rf.py iip3_dbm).",
        "Corners: typical, and the specification's extremes slow (cold, low supply) and fast (hot, high supply) that",
        "CI runs every bench at, with slow_hot, the corner of least headroom among the four (the README's results),",
        "where the output stack has the least room to swing. The table gives each corner's figures at the",
        "bench's own tone level.", "",
        "| corner | process, vdd, temp, passives | each tone | IIP3 | IM3 (worse side) |",
        "|---|---|---|---|---|"]
    for c in IIP3_CORNERS:
        r = iip3[(c, IIP3_DBM)]
        lines.append(f"| {c} | {corner_text(c)} | {r['pin_dbm']:.2f} dBm | {r['iip3_dbm']:+.2f} dBm "
                     f"| {r['im3_dbc']:.2f} dBc |")
    lines += [
        "", "The same bench at typical with each tone 10 dB lower (alterparam va, vb) checks that the products are",
        "third-order (IIP3 the same at both levels):", "",
        "| corner | each tone | IIP3 | IM3 (worse side) |", "|---|---|---|---|"]
    for r in (base, low):
        lines.append(f"| typical | {r['pin_dbm']:.2f} dBm | {r['iip3_dbm']:+.2f} dBm | {r['im3_dbc']:.2f} dBc |")
    lines += [
        "", f"IIP3 moves {low['iip3_dbm'] - base['iip3_dbm']:+.2f} dB over those 10 dB of tone level.", "",
        "## 2. Input 1 dB compression point", "",
        "benches/p1db.sp at typical: one tone at 1.5 GHz through the 50 ohm source resistors and the fixture (L_IN,",
        "mixer gate load), swept by alterparam in one run; each level starts from the operating point and runs",
        f"100 ns (5 ps steps). Gain is the output's amplitude over half the EMF's in the {CYCLES} periods ending at",
        "100 ns (sienca/rf.py tone_amplitude), the input level the tone's available power read from the EMF in the",
        f"same run. The reference is the lowest level's gain, held to the .ac gain within {AC_DB:g} dB and to the",
        f"next level's within {LINEAR_DB:g} dB; P1dB is the first level where the gain falls {DROP_DB:g} dB under it,",
        "linear in dB between the two levels around it. Every level up to that one must agree within "
        f"{SETTLE_DB:g} dB with the", "window ending at 60 ns (settling). On a pure cubic with these levels the "
        "method reads", "0.02 dB low (tests/test_linearity.py). The figures come first, then the sweep.", "",
        "| figure | typical |", "|---|---|",
        f"| input P1dB | {p['p1db_dbm']:.2f} dBm |",
        f"| small-signal gain (lowest level; .ac) | {p['g_ref_db']:.3f} dB; {p['g_ac_db']:.3f} dB |",
        f"| output at P1dB, differential peak | {p['vout_p1db_v']:.3f} V |",
        f"| IIP3 (section 1) - P1dB | {base['iip3_dbm'] - p['p1db_dbm']:.2f} dB (9.6 dB for a pure cubic) |", "",
        "The sweep, level by level (compression against the lowest level; drift: the 100 ns window against the",
        "60 ns one):", "",
        "| tone | gain | compression | drift |", "|---|---|---|---|"]
    for lv in p["levels"]:
        lines.append(f"| {lv['dbm']:g} dBm | {lv['gain']:.3f} dB | {fixed(p['g_ref_db'] - lv['gain'], '.3f')} dB "
                     f"| {fixed(lv['drift'], '+.3f')} dB |")
    lines += [
        "", "## 3. What was not run", "",
        "- P1dB at corners other than typical, and at the band edges (0.8, 2.5 GHz); IIP3 at the band edges.",
        "- Other trim codes (1000 only), mismatch samples, and the schematic core (`make linearity CORE=schematic`",
        "  runs it).",
        "- Out-of-band blockers (desensitisation, the notch of later work).",
        "- The model: the specification has records too long for CI use it, but the noise model (sienca/model.py)",
        "  is linear and gives no IIP3 or compression, so these runs are on transistors (doc/design_review.rst R32).",
        ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--core", choices=("schematic", "extracted"), default="extracted")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    ap.add_argument("--out", default=str(DOC))
    a = ap.parse_args(argv)
    try:
        core, core_label = trim.core_choice(a.core)
    except FileNotFoundError as err:
        ap.error(str(err))
    commit = crossings.commit_label()
    with ProcessPoolExecutor(max_workers=min(2, max(1, a.jobs))) as ex:
        results = list(ex.map(job, [(*j, core) for j in JOBS]))
    write_doc(results, a.out, commit, core_label)
    print(Path(a.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
