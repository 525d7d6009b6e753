# ==============================================================================================================
# test_gate_r: the gate resistance record's readers
# ==============================================================================================================
"""Tests of sienca.gate_r: the kit's card and PSP's defaults (tests/cases/gate_r_kit.lib), and ngspice's value of
the series gate resistor lines of tests/cases/gate_path_extracted.spice (group R at 27 C: M1 1 ... M8 8 ohm,
tc1 2e-3, tc2 -1e-6)."""
import shutil
from pathlib import Path

import pytest

from sienca import gate_r

CASES = Path(__file__).resolve().parent / "cases"
KIT = (CASES / "gate_r_kit.lib").read_text()
SCHEMATIC = (CASES / "devices_schematic.sp").read_text()
WITH_R = (CASES / "gate_path_extracted.spice").read_text()
FACTOR = {-40.0: 1 - 0.134 - 0.004489, 27.0: 1.0, 85.0: 1 + 0.116 - 0.003364}


def test_card_values_of_one_card():
    card = gate_r.card_values(KIT)
    assert card["rint"] == "2.5e-11" and card["rvpoly"] == "1e-12" and card["swgeo"] == "1.0"
    assert "rshg" not in card and "rgo" not in card                  # the next card's are not this one's
    rf = gate_r.card_values(KIT, "sg13g2_lv_nmos_psp_rf")
    assert rf["rint"] == "3e-11" and rf["rshg"] == "rfmode * 3.0"
    with pytest.raises(gate_r.RecordError):
        gate_r.card_values(KIT, "sg13g2_lv_pmos_psp")


def test_psp_defaults_and_rfmode():
    assert gate_r.psp_defaults(KIT) == {"rshg": "0.25", "rint": "0.0", "rvpoly": "0.0", "rgo": "0.5",
                                        "swgeo": "1"}
    with pytest.raises(gate_r.RecordError, match="XGWE"):
        gate_r.psp_defaults(KIT, ("xgwe",))
    assert gate_r.rfmode_default(KIT) == 1
    with pytest.raises(gate_r.RecordError):
        gate_r.rfmode_default(KIT.replace("rfmode=1", ""))


def test_ngspice_takes_each_group_as_written(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    got = gate_r.ngspice_values(WITH_R, SCHEMATIC, folder=tmp_path)
    assert sorted(got) == [f"M{i}" for i in range(1, 9)]
    for i in range(1, 9):
        for t, k in FACTOR.items():
            assert got[f"M{i}"][t] == pytest.approx(i * k, rel=1e-6), (i, t)
    assert "TNOM = 27" in (tmp_path / "rg.log").read_text()


def test_ngspice_against_the_layout():
    layout = {t: {"M1": 2.0 * k, "M3": 0.2 * k} for t, k in FACTOR.items()}
    sim = {d: {t: layout[t][d] for t in FACTOR} for d in ("M1", "M3")}
    gate_r.same_as_layout(sim, layout)
    for d in ("M1", "M3"):                                            # either device off, the other exact
        off = {**sim, d: {**sim[d], 85.0: 2 * sim[d][85.0]}}
        with pytest.raises(gate_r.RecordError, match=f"{d} as"):
            gate_r.same_as_layout(off, layout)
    with pytest.raises(gate_r.RecordError, match="M3 as None"):
        gate_r.same_as_layout({"M1": sim["M1"]}, layout)
