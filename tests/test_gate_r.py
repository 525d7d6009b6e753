# ==============================================================================================================
# test_gate_r: the gate-resistance copy of the core
# ==============================================================================================================
"""Tests of sienca.gate_r's netlist copy on the small extraction of tests/cases/."""
from pathlib import Path

import pytest

from sienca import devices, gate_r

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "devices_schematic.sp").read_text()
EXTRACTED = (CASES / "devices_extracted.spice").read_text()
R = {"M1": 1.0, "M2": 2.0, "M3": 3.0, "M4": 4.0, "M5": 5.0, "M6": 6.0, "M7": 7.0, "M8": 8.0}


def resistors(text):
    return {w[0]: (w[1], w[2], float(w[3])) for w in (ln.split() for ln in text.splitlines())
            if w and w[0].startswith("RG_")}


def test_each_finger_gets_its_share():
    groups = devices.group(SCHEMATIC, EXTRACTED)
    copy = gate_r.with_gate_r(EXTRACTED, groups, R)
    res = resistors(copy)
    # M3: three 4 um fingers of 12 um make 3 ohm: 9 ohm each; M4: 4 um and 8 um make 4 ohm: 12 and 6 ohm.
    assert res["RG_X4"] == ("gcsp", "gcsp_rg_x4", pytest.approx(9.0))
    assert res["RG_X7"][2] == pytest.approx(12.0) and res["RG_X8"][2] == pytest.approx(6.0)
    assert res["RG_X14"][2] == pytest.approx(8.0)                    # M8 alone (m = 2 counts in its width)
    assert res["RG_X5"][0] == "gcsp__1"                              # a piece of the gate net keeps its name
    for name, gr in groups.items():                                  # parallel fingers give the group's R
        assert 1 / sum(1 / res[f"RG_{m}"][2] for m in gr.members) == pytest.approx(R[name[1:]])
    assert "RG_X20" not in res                                       # the dummy gets none


def test_the_copy_keeps_the_groups():
    groups = devices.group(SCHEMATIC, EXTRACTED)
    copy = gate_r.with_gate_r(EXTRACTED, groups, R)
    _, ext = devices.parse_subckt(copy, "sienca_core")
    assert ext["X0"]["nodes"] == ["a_10_20#", "gcgp_rg_x0", "inp", "vss"]
    assert len(ext) == 16


def test_a_device_without_resistance_fails():
    groups = devices.group(SCHEMATIC, EXTRACTED)
    with pytest.raises(KeyError):
        gate_r.with_gate_r(EXTRACTED, groups, {k: v for k, v in R.items() if k != "M6"})
