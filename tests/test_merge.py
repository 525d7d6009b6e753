# ==============================================================================================================
# test_merge: parallel fingers made one device
# ==============================================================================================================
"""Tests of sienca.merge on tests/cases/merge_fingers.spice (known sums, fingers in both orientations)."""
from pathlib import Path

import pytest

from sienca import devices, merge

CASE = (Path(__file__).resolve().parent / "cases" / "merge_fingers.spice").read_text()


def merged():
    return devices.parse_subckt(merge.merge(CASE), "cell")[1]


def test_fingers_add_up_on_their_own_nets():
    a = merged()["XA1"]
    assert a["nodes"] == ["d", "g", "s", "vss"]
    assert a["w"] == pytest.approx(10e-6) and a["ng"] == 3 and a["l"] == pytest.approx(0.13e-6)
    # drain d: XA1's ad, XA2's as (drawn the other way round), XA3's ad; source s: the others
    assert a["ad"] == pytest.approx((1 + 5 + 7) * 1e-12) and a["as"] == pytest.approx((2 + 3 + 11) * 1e-12)
    assert a["pd"] == pytest.approx((10 + 50 + 70) * 1e-6) and a["ps"] == pytest.approx((20 + 30 + 110) * 1e-6)
    assert a["pre_layout"] == 0


def test_other_length_multiplier_and_dummies():
    m = merged()
    assert set(m) == {"XA1", "XB1", "XD1", "XC1"}
    assert m["XB1"]["w"] == pytest.approx(4e-6) and m["XB1"]["ng"] == 1
    assert m["XC1"]["w"] == pytest.approx(8e-6) and m["XC1"]["ng"] == 2 and "m" not in m["XC1"]
    assert m["XD1"]["w"] == pytest.approx(8e-6) and m["XD1"]["ad"] + m["XD1"]["as"] == pytest.approx(12e-12)


def test_other_lines_are_kept():
    text = merge.merge(CASE)
    assert "C0 d vss 3.1f" in text and "R0 g g__1 1.2" in text
    assert text.count(".subckt cell d s g vss") == 1 and ".ends cell" in text


def test_the_groups_see_the_same_width():
    ext = devices.parse_subckt(CASE, "cell")[1]
    before = sum(v["w"] * v.get("m", 1) for v in ext.values())
    after = sum(v["w"] for v in merged().values())
    assert after == pytest.approx(before)


def test_a_finger_without_a_width_fails():
    with pytest.raises(devices.NetlistError, match="w and l"):
        merge.merge(CASE.replace(" w=2u l=0.13u", " l=0.13u"))


def test_fingers_that_differ_in_another_parameter_fail():
    with pytest.raises(devices.NetlistError, match="pre_layout"):
        merge.merge(CASE.replace("w=2u l=0.13u pre_layout=0", "w=2u l=0.13u pre_layout=1"))
