# ==============================================================================================================
# test_layout: gate path resistance, mirror, metal current and symmetry checks of the core's layout script
# ==============================================================================================================
"""Tests of layout/sienca_core.py: the resistor network solver on fingers of known answer, the drawing, the metal
current check on small networks of known answer and on the drawing, and the extraction's symmetry check."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("sienca_core_layout", ROOT / "layout" / "sienca_core.py")
core = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(core)

R_F = 215.4        # ohm: 7 ohm/sq over 4 um / 0.13 um


def one_finger(ends, r_end=1e-6, name="M"):
    res, mids = core.finger(("f", 0), R_F)
    res += [(("f", 0, end), "pin", r_end) for end in ends]
    return core.solve(res, {name: mids})[name]


def test_finger_driven_at_both_ends_is_a_twelfth():
    assert one_finger(["bottom", "top"]) == pytest.approx(R_F / 12, rel=0.01)


def test_finger_driven_at_one_end_is_a_third():
    assert one_finger(["top"]) == pytest.approx(R_F / 3, rel=0.01)
    assert one_finger(["bottom"]) == pytest.approx(R_F / 3, rel=0.01)


def test_series_end_resistance_adds_in_parallel_pairs():
    # 10 ohm at each end: the two ends in parallel add 5 ohm
    assert one_finger(["bottom", "top"], r_end=10.0) == pytest.approx(R_F / 12 + 5.0, rel=0.01)


def test_fingers_in_parallel_halve():
    res, loads = [], []
    for k in range(2):
        r, mids = core.finger(("f", k), R_F)
        res += r + [(("f", k, "bottom"), "pin", 1e-6), (("f", k, "top"), "pin", 1e-6)]
        loads += mids
    assert core.solve(res, {"M": loads})["M"] == pytest.approx(R_F / 24, rel=0.01)


def test_gate_with_no_path_to_the_pin_fails():
    res, mids = core.finger(("f", 0), R_F)
    res += [(("f", 1, "top"), "pin", 1.0)]          # the finger itself reaches no pin
    with pytest.raises(ValueError):
        core.solve(res, {"M": mids})


def test_zero_resistor_fails():
    res, mids = core.finger(("f", 0), R_F)
    res += [(("f", 0, "top"), "pin", 0.0)]
    with pytest.raises(ValueError):
        core.solve(res, {"M": mids})


@pytest.fixture(scope="module")
def drawing():
    return core.build()[0]


def test_head_known_answer():
    # one row of one contact in a 0.51 um share: neck 7 * 0.07 / 0.13, entry 7 * 0.15 / 0.32, contact 15
    assert core.head_r(1, 510, 1) == pytest.approx(3.769 + 3.281 + 15.0, rel=1e-3)
    # a second row 0.34 um further (4.67 ohm of bar) adds a contact in parallel: 15 || 19.67
    assert core.head_r(2, 510, 1) == pytest.approx(3.769 + 3.281 + 1 / (1 / 15 + 1 / 19.667), rel=1e-3)
    assert core.head_r(3, 510, 1) < core.head_r(2, 510, 1) < core.head_r(2, 300, 1)
    assert core.head_r(1, 510, 1, k=1.2) > core.head_r(1, 510, 1)


def test_drawn_gate_resistances(drawing):
    cold, hot = core.gate_resistance(drawing), core.gate_resistance(drawing, temp=85.0)
    assert sorted(cold) == ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"]
    # M3 (140 fingers): its poly alone is R_f/12/140 = 0.128 ohm; heads, vias and lanes bring 0.220
    assert 0.20 < cold["M3"] < 0.24
    # M1 (11 fingers): poly alone 1.63 ohm, 2.42 drawn; M5 (13 fingers) 2.82; M7 (70 fingers) 1.29
    assert 2.2 < cold["M1"] < 2.6
    assert 2.6 < cold["M5"] < 3.1
    assert 1.1 < cold["M7"] < 1.5
    for a, b in (("M3", "M4"), ("M1", "M2"), ("M5", "M6"), ("M7", "M8")):
        assert cold[a] == pytest.approx(cold[b], rel=0.05)     # each pair drawn alike
    assert all(hot[d] > cold[d] for d in cold)
    assert core.gate_resistance(drawing, temp=27.0) == cold                 # 27 C: the sheet figures' own


def test_gate_resistance_over_temperature(drawing):
    """Each part linear in T: a finger's poly (3100 ppm/K) alone rises 18 % from 27 to 85 C, metal (3500 ppm/K)
    20 %, contacts and vias not at all; every device's path rises 5-20 % and falls about as much below 27 C at
    -40 C (a 67 K step against 58 K; within 5 %: the network's curvature, 3.2 % on M7)."""
    r = {t: core.gate_resistance(drawing, temp=t) for t in (-40.0, 27.0, 85.0)}
    for d in r[27.0]:
        up, down = r[85.0][d] / r[27.0][d] - 1, 1 - r[-40.0][d] / r[27.0][d]
        assert 0.05 < up < core.TC_M * 58, d
        assert down == pytest.approx(up * 67 / 58, rel=0.05), d
    # M3: most of its path is poly (0.128 of 0.220 ohm), so it rises faster than M7, whose path is mostly vias
    assert r[85.0]["M3"] / r[27.0]["M3"] > r[85.0]["M7"] / r[27.0]["M7"]


def test_cs_pair_common_centroid(drawing):
    # M3 and M4 fingers: equal counts, each device's centroid on the mirror axis and between the rows
    fingers = {}
    rows = {r.name: r for r in core.build()[1]}
    for (_, row, slot), dev in drawing.fingers:
        if dev in ("M3", "M4"):
            fingers.setdefault(dev, []).append((core.x_slot(slot), rows[row].y0))
    assert len(fingers["M3"]) == len(fingers["M4"]) == 140
    for dev, pts in fingers.items():
        assert sum(x for x, _ in pts) / len(pts) == pytest.approx(core.XC2 / 2, abs=1)
        assert sum(y for _, y in pts) / len(pts) == pytest.approx((core.Y_R1 + core.Y_R2) / 2, abs=1)


def test_outputs_mirror(drawing):
    core.check_mirror(drawing)
    broken = core.Layout()
    broken.rects = [r for r in drawing.rects if not (r[5] == "outn" and r[0] == core.M2)]
    with pytest.raises(ValueError):
        core.check_mirror(broken)


# ---------------------------------------------------------------- metal currents

def test_wire_limits_known_answer():
    assert core.wire_limit(core.M1, 210) == pytest.approx(0.36)
    assert core.wire_limit(core.M1, 500) == pytest.approx(0.5)
    assert core.wire_limit(core.M2, 250) == pytest.approx(0.6)
    assert core.wire_limit(core.M3, 1800) == pytest.approx(3.6)
    assert core.wire_limit(core.TM1, 1640) == pytest.approx(24.6)


def strip_to_pin(widths, ma=1.0, length=9000):
    """A strip (Metal1, the row's contacts) at x = 0, Via1 to Metal2 tracks of WIDTHS (nm) side by side, each to
    a Metal3 pin bar at x = LENGTH through Via2: the currents of every wire with MA into the strip."""
    L = core.Layout()
    L.rect(core.M1, -105, core.STRIP_Y[0], 105, core.STRIP_Y[1], "a")
    y = 550
    for w in widths:
        L.rect(core.M2, -300, y, length + 1000, y + w, "a")
        L.vias(core.VIA1, -105, y, 105, y + w, "a", enc=10, encx=10)
        L.vias(core.VIA2, length, y, length + 1000, y + w, "a")
        y += w + 240
    pin = (core.M3, (length, 550, length + 1000, y - 240))
    L.rect(core.M3, *pin[1], "a")
    return {name: ma_ for _, name, ma_, _ in core.net_currents(L, "a", [(0, 0, ma)], pin)}


def test_one_track_carries_the_strip_current():
    got = strip_to_pin([800])
    track = [v for k, v in got.items() if k.startswith("Metal2 a 0.80 um")]
    assert track == [pytest.approx(1.0, rel=1e-6)]
    assert got[next(k for k in got if k.startswith("contacts"))] == pytest.approx(1 / len(core.CONT_Y), rel=1e-6)
    assert got[next(k for k in got if k.startswith("pin bar"))] == pytest.approx(1.0, rel=1e-6)
    assert strip_to_pin([800], ma=-2.0)[next(k for k in got if k.startswith("Metal2"))] == pytest.approx(2.0)


def test_parallel_tracks_share_by_width():
    # 0.8 um and 0.4 um of Metal2 between the same points: 2/3 and 1/3 of the current (vias and strip aside)
    got = strip_to_pin([800, 400], ma=3.0)
    wide = next(v for k, v in got.items() if k.startswith("Metal2 a 0.80"))
    narrow = next(v for k, v in got.items() if k.startswith("Metal2 a 0.40"))
    assert wide + narrow == pytest.approx(3.0, rel=1e-3)
    assert wide / narrow == pytest.approx(2.0, rel=0.05)


def test_strip_with_no_path_to_the_pin_fails():
    L = core.Layout()
    L.rect(core.M1, -105, core.STRIP_Y[0], 105, core.STRIP_Y[1], "a")
    L.rect(core.M2, 2000, 550, 9000, 1350, "a")                 # a track the strip never reaches
    L.rect(core.M3, 8000, 550, 9000, 1350, "a")
    L.vias(core.VIA2, 8000, 550, 9000, 1350, "a")
    with pytest.raises(core.CurrentError):
        core.net_currents(L, "a", [(0, 0, 1.0)], (core.M3, (8000, 550, 9000, 1350)))


def test_region_beside_a_device_of_other_nets_fails():
    row = core.Row("X", 0, [], 1, 1)
    row.island(0, ["vcas"], ["outp", "n3n"], ["M7"])           # M7's source is n3p, not n3n
    with pytest.raises(core.CurrentError):
        core.region_currents([row], {"M7": 1.0}, {"M7": 1})


def test_region_currents_known_answer():
    row = core.Row("X", 0, [], 1, 1)
    row.island(0, ["vcas"] * 2, ["n3p", "outp", "n3p"], ["M7"] * 2)
    got = [ma for _, _, _, ma in core.region_currents([row], {"M7": 4.0}, {"M7": 2})]
    assert got == pytest.approx([2.0, -4.0, 2.0])             # sources give the finger's 2 mA, the drain takes 4


def test_drawn_wires_within_their_limits(drawing):
    rows = core.build()[1]
    entries = core.check_currents(drawing, rows, show=False)
    assert len(entries) > 1000
    assert max(e[0] for e in entries) <= 1.0
    # every strip's contact row, every via array and the pins of the DC nets are in the check
    names = [e[1] for e in entries]
    assert sum(n.startswith("contacts") for n in names) > 400
    assert {n.split()[3] for n in names if n.startswith("pin bar")} == {"inp", "inn", "outp", "outn", "vss"}


def test_drawn_wires_over_their_limit_fail_by_name(drawing, tmp_path):
    from sienca import currents
    rows_, comments = currents.read_record()
    text = "\n".join(comments) + "\n" + ",".join(currents.COLUMNS) + "\n"
    for d in currents.DEVICES:
        r = {k: 1.5 * v for k, v in rows_[d].items()}               # 50 % more current everywhere
        text += f"{d},{r['nominal_ma']:.4f},{r['mean_ma']:.4f},{r['sigma_ma']:.4f},{r['design_ma']:.4f}\n"
    path = tmp_path / "core_currents.csv"
    path.write_text(text)
    # the most loaded wires carry 80 % of their limit at the record's currents: 50 % more puts several over
    with pytest.raises(core.CurrentError, match=r"Metal\d (n1|n3|out)[pn] .* mA against .* mA"):
        core.check_currents(drawing, core.build()[1], path, show=False)


def test_missing_record_fails(drawing, tmp_path):
    with pytest.raises(core.CurrentError, match="make currents"):
        core.check_currents(drawing, core.build()[1], tmp_path / "none.csv", show=False)


# ---------------------------------------------------------------- symmetry of the extraction

CASES = ROOT / "tests" / "cases"


def pair(rows, p):
    return next(r for r in rows if r["pair"][0] == p)


def test_symmetry_known_imbalance_both_orders():
    a = core.symmetry((CASES / "symmetry_pairs.spice").read_text())
    b = core.symmetry((CASES / "symmetry_swapped.spice").read_text())
    assert pair(a, "n3p")["c"] == pytest.approx((33.0, 24.0))
    assert pair(a, "n3p")["imbalance"] == pytest.approx(9.0)
    assert pair(a, "n3p")["pct"] == pytest.approx(31.58, abs=0.01)
    assert pair(b, "n3p")["imbalance"] == pytest.approx(-9.0)
    assert pair(a, "n3p")["coupling"] == pytest.approx(5.0)
    for p in ("inp", "outp", "gcgp", "gcsp", "n1p"):
        assert pair(a, p)["imbalance"] == pytest.approx(0.0, abs=1e-9)
    assert pair(a, "gcsp")["c"] == pytest.approx((55.0, 55.0))
    assert pair(a, "gcgp")["coupling"] == pytest.approx(8.0)


def test_symmetry_over_tolerance_fails_both_orders():
    tol = {**core.SYM_TOL_FF, ("n3p", "n3n"): 8.0}
    for case in ("symmetry_pairs.spice", "symmetry_swapped.spice"):
        with pytest.raises(core.SymmetryError, match="n3p/n3n"):
            core.check_symmetry(CASES / case, tol, show=False)
        core.check_symmetry(CASES / case, {**tol, ("n3p", "n3n"): 9.5}, show=False)


def test_symmetry_missing_net_fails():
    text = "\n".join(ln for ln in (CASES / "symmetry_pairs.spice").read_text().splitlines()
                     if not (ln.startswith("C") and "gcsn" in ln))
    with pytest.raises(core.SymmetryError, match="gcsn"):
        core.symmetry(text)


@pytest.mark.parametrize("change", [
    lambda t: t.replace("C22 n3p n3n 5f", "C22 n3p n3n x5f"),       # not a number
    lambda t: t.replace("C22 n3p n3n 5f", "C22 n3p n3n"),           # no value
    lambda t: t.replace(".subckt sienca_core", ".subckt other"),     # another cell
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("C")),   # no C line
])
def test_symmetry_garbled_extraction_fails(change):
    text = (CASES / "symmetry_pairs.spice").read_text()
    with pytest.raises(core.SymmetryError):
        core.symmetry(change(text))


def test_symmetry_missing_extraction_fails(tmp_path):
    with pytest.raises(core.SymmetryError, match="make extract"):
        core.check_symmetry(tmp_path / "none.spice", show=False)
