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


def test_drawn_gate_resistances(drawing):
    cold, hot = core.gate_resistance(drawing), core.gate_resistance(drawing, hot=True)
    assert sorted(cold) == ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"]
    # M3 (140 fingers) above its poly alone (R_f/12/140 = 0.128 ohm), below the 0.4 ohm the plan allows
    assert 0.128 < cold["M3"] < 0.4
    assert cold["M3"] < cold["M7"] < cold["M5"] < cold["M1"]      # more fingers, less resistance
    assert cold["M3"] == pytest.approx(cold["M4"], rel=0.05)      # the pair drawn alike
    assert all(hot[d] > cold[d] for d in cold)


def test_outputs_mirror(drawing):
    core.check_mirror(drawing)
    broken = core.Layout()
    broken.rects = [r for r in drawing.rects if not (r[5] == "outn" and r[0] == core.M2)]
    with pytest.raises(ValueError):
        core.check_mirror(broken)
