# ==============================================================================================================
# test_gate_path: the series gate resistors of the merged extraction and their check
# ==============================================================================================================
"""Tests of sienca.gate_path on the small extractions of tests/cases/ (devices_extracted.spice without resistors,
gate_path_extracted.spice with them: group R at 27 C of M1 1 ... M8 8 ohm, tc1 2e-3, tc2 -1e-6)."""
import shutil
from pathlib import Path

import pytest

from sienca import devices, gate_path, ngspice

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "devices_schematic.sp").read_text()
PLAIN = (CASES / "devices_extracted.spice").read_text()
WITH_R = (CASES / "gate_path_extracted.spice").read_text()
R27 = {f"M{i}": float(i) for i in range(1, 9)}
TC1, TC2 = 2e-3, -1e-6
# each temperature's factor by hand: 1 + 2e-3 dT - 1e-6 dT^2; dT = -67 K and +58 K
FACTOR = {-40.0: 1 - 0.134 - 0.004489, 27.0: 1.0, 85.0: 1 + 0.116 - 0.003364}
VALUES = {t: {d: r * k for d, r in R27.items()} for t, k in FACTOR.items()}


def resistors(text):
    return {w[0]: (w[1], w[2], float(w[3])) for w in (ln.split() for ln in text.splitlines())
            if w and w[0].startswith("RG_")}


# ---------------------------------------------------------------- the fit through three temperatures
def test_coefficients_through_three_figures():
    coeffs = gate_path.coefficients(VALUES)
    for d, r in R27.items():
        assert coeffs[d] == (pytest.approx(r), pytest.approx(TC1, rel=1e-9), pytest.approx(TC2, rel=1e-6))
    # unequal curvature in both orders: a device that rises less at 85 C than a line gets a negative tc2
    bent = {27.0: {"A": 1.0, "B": 1.0}, 85.0: {"A": 1.10, "B": 1.12}, -40.0: {"A": 0.88, "B": 0.88}}
    c = gate_path.coefficients(bent)
    assert c["A"][2] < 0 < c["B"][2]
    for t, figs in bent.items():
        for d, r in figs.items():
            assert devices.Resistor(d, (), *c[d]).at(t) == pytest.approx(r, rel=1e-12)


def test_coefficients_need_three_temperatures():
    with pytest.raises(gate_path.GatePathError):
        gate_path.coefficients({27.0: R27, 85.0: VALUES[85.0]})
    with pytest.raises(gate_path.GatePathError):
        gate_path.coefficients({-40.0: R27, 0.0: R27, 85.0: R27})          # no figure at tnom


# ---------------------------------------------------------------- insert, strip
def test_insert_gives_each_member_its_share():
    text = gate_path.insert(PLAIN, SCHEMATIC, gate_path.coefficients(VALUES))
    res = resistors(text)
    # M3: three 4 um fingers make 3 ohm, 9 ohm each; M4: 4 um and 8 um make 4 ohm, 12 and 6 ohm; M8 (m = 2) 8
    assert res["RG_X4"] == ("gcsp", "gcsp_rg_x4", pytest.approx(9.0))
    assert res["RG_X7"][2] == pytest.approx(12.0) and res["RG_X8"][2] == pytest.approx(6.0)
    assert res["RG_X14"][2] == pytest.approx(8.0)
    assert res["RG_X5"][0] == "gcsp__1"                    # a piece of the gate net keeps its name
    assert "RG_X20" not in res                             # the dummy gets none
    assert resistors(WITH_R) == {k: (a, b, pytest.approx(v)) for k, (a, b, v) in res.items()}
    assert "tc1=0.002 tc2=-1e-06" in text
    with pytest.raises(gate_path.GatePathError, match="already"):
        gate_path.insert(text, SCHEMATIC, gate_path.coefficients(VALUES))
    with pytest.raises(gate_path.GatePathError, match="M6"):
        gate_path.insert(PLAIN, SCHEMATIC, {k: v for k, v in gate_path.coefficients(VALUES).items() if k != "M6"})


def test_strip_takes_them_out():
    text = gate_path.strip(WITH_R, SCHEMATIC)
    assert not resistors(text) and "R0 gcsp gcsp__1 1.2" in text
    plain = devices.group(SCHEMATIC, PLAIN)
    back = devices.group(SCHEMATIC, text)
    assert {n: g.members for n, g in back.items()} == {n: g.members for n, g in plain.items()}
    assert devices.parse_subckt(text, "sienca_core")[1]["X5"]["nodes"][1] == "gcsp__1"


# ---------------------------------------------------------------- the check
def test_check_passes_with_the_layout_figures():
    got = gate_path.check(WITH_R, SCHEMATIC, VALUES)
    for t, figs in VALUES.items():
        for d, r in figs.items():
            assert got[d][t] == pytest.approx(r, rel=1e-12)
    assert got["M3"][85.0] == pytest.approx(3 * 1.112636)


def test_check_fails_on_a_missing_resistor():
    cut = WITH_R.replace("RG_X11 vcas vcas_rg_x11 6 tc1=2e-3 tc2=-1e-6\n", "").replace(
        "X11 outn vcas_rg_x11", "X11 outn vcas")
    with pytest.raises(gate_path.GatePathError, match="M6: no resistor in series with the gate of X11"):
        gate_path.check(cut, SCHEMATIC, VALUES)
    with pytest.raises(gate_path.GatePathError, match="M1"):
        gate_path.check(PLAIN, SCHEMATIC, VALUES)


@pytest.mark.parametrize("old, new, device", [
    ("RG_X9 vcas vcas_rg_x9 10 ", "RG_X9 vcas vcas_rg_x9 20 ", "M5"),              # twice its share
    ("RG_X2 gcgn gcgn_rg_x2 4 tc1=2e-3", "RG_X2 gcgn gcgn_rg_x2 4 tc1=-2e-3", "M2"),   # tc1's sign swapped
    ("RG_X8 gcsn gcsn_rg_x8 6 tc1=2e-3 tc2=-1e-6", "RG_X8 gcsn gcsn_rg_x8 6 tc1=2e-3", "M4"),   # tc2 dropped
    ("RG_X7 gcsn gcsn_rg_x7 12 ", "RG_X7 gcsn gcsn_rg_x7 6 ", "M4"),               # X7 and X8's shares swapped
])
def test_check_fails_on_another_value(old, new, device):
    bad = WITH_R.replace(old, new)
    if device == "M4" and "12" in old:
        bad = bad.replace("RG_X8 gcsn gcsn_rg_x8 6 ", "RG_X8 gcsn gcsn_rg_x8 12 ")
    assert bad != WITH_R
    with pytest.raises(gate_path.GatePathError, match=device):
        gate_path.check(bad, SCHEMATIC, VALUES)


def test_check_fails_on_a_garbled_value_or_a_missing_figure():
    with pytest.raises(gate_path.GatePathError, match="RG_X0"):
        gate_path.check(WITH_R.replace("RG_X0 gcgp gcgp_rg_x0 2 ", "RG_X0 gcgp gcgp_rg_x0 2x1 "), SCHEMATIC,
                        VALUES)
    with pytest.raises(gate_path.GatePathError, match="M8"):
        gate_path.check(WITH_R, SCHEMATIC, {t: {k: v for k, v in f.items() if k != "M8"} for t, f in VALUES.items()})


def test_command_fails_on_a_missing_file(tmp_path):
    assert gate_path.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert gate_path.main(["--check", str(tmp_path / "none.spice")]) == 1
    assert gate_path.main([]) == 2


# ---------------------------------------------------------------- ngspice takes them as the check does
def test_ngspice_takes_the_written_values(tmp_path):
    """1 A through each resistor line as written (the case's RG_X7, 12 ohm at 27 C), an op run at -40, 27 and
    85 C: v = R(T) of the check, and ngspice's tnom is devices.TNOM."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    line = next(ln for ln in WITH_R.splitlines() if ln.startswith("RG_X7 "))
    r = devices.Resistor("RG_X7", (), 12.0, TC1, TC2)
    deck = ["* gate resistor over temperature", "I1 0 gcsn dc 1", "R9 gcsn_rg_x7 0 1e-9", line, ".control"]
    for t in FACTOR:
        deck += ["reset", f"option temp={t:g}", "op", "print v(gcsn)"]
    log = ngspice.run("\n".join(deck + [".endc", ".end"]) + "\n", tmp_path, "rg")
    got = [float(ln.split("=")[1]) for ln in log.splitlines() if ln.strip().startswith("v(gcsn)")]
    assert got == [pytest.approx(r.at(t) + 1e-9, rel=1e-6) for t in FACTOR]
    assert got[0] == pytest.approx(12 * FACTOR[-40.0], rel=1e-6)
    tnom = [ln for ln in log.splitlines() if "TNOM" in ln]
    assert len(tnom) == 3 and all(f"TNOM = {devices.TNOM:f}" in ln for ln in tnom)
