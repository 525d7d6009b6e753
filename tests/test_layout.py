# ==============================================================================================================
# test_layout: gate path resistance and mirror check of the core's layout script
# ==============================================================================================================
"""Tests of layout/sienca_core.py: the resistor network solver on fingers of known answer, and the drawing."""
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
    cold, hot = core.gate_resistance(drawing), core.gate_resistance(drawing, hot=True)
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
