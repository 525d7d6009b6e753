# ==============================================================================================================
# test_devices: M1-M8 found by their terminal nets
# ==============================================================================================================
"""Tests of sienca.devices on a small schematic and its extraction (tests/cases/devices_*)."""
from pathlib import Path

import numpy as np
import pytest

from sienca import devices, rf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = (CASES / "devices_schematic.sp").read_text()
EXTRACTED = (CASES / "devices_extracted.spice").read_text()


# ---------------------------------------------------------------- netlist text

@pytest.mark.parametrize("text, value", [("44u", 44e-6), ("0.13u", 0.13e-6), ("5.1p", 5.1e-12), ("8f", 8e-15),
                                         ("10k", 1e4), ("1meg", 1e6), ("2.5e9", 2.5e9), ("77fF", 77e-15),
                                         ("1.5M", 1.5e-3), ("4e-06", 4e-6)])
def test_spice_number(text, value):
    assert devices.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_garble():
    for bad in ("", "u44", "4..4u", "{w}"):
        with pytest.raises(ValueError):
            devices.spice_number(bad)


NETLIST = """* a cell
.subckt other a b
XM1 a b a a sg13_lv_nmos w=1u l=1u ng=1
.ends other
.subckt cell inp out
+ vss
* CG device
XM1 n1 g inp vss sg13_lv_nmos w=44u l=0.13u ng=11 $ trailing comment
XM3 out g
+ vss vss sg13_lv_nmos
+ w=560u l=0.13u ng=140
XCX g inp cap_cmim w=20u l=20u
.ends cell
"""


def test_parse_subckt():
    ports, devs = devices.parse_subckt(NETLIST, "cell")
    assert ports == ["inp", "out", "vss"]
    assert set(devs) == {"XM1", "XM3", "XCX"}
    assert devs["XM1"]["w"] == pytest.approx(44e-6)
    assert devs["XM1"]["nodes"] == ["n1", "g", "inp", "vss"]
    assert devs["XM3"]["model"] == "sg13_lv_nmos" and devs["XM3"]["ng"] == 140
    with pytest.raises(devices.NetlistError, match="no .subckt"):
        devices.parse_subckt(NETLIST, "missing")
    with pytest.raises(devices.NetlistError, match="without nodes"):
        devices.parse_subckt(".subckt cell a\nXM1 a\n.ends\n", "cell")


# ---------------------------------------------------------------- groups

EXPECTED = {"XM1": ["X0", "X1"], "XM2": ["X2", "X3"], "XM3": ["X4", "X5", "X6"], "XM4": ["X7", "X8"],
            "XM5": ["X10", "X9"], "XM6": ["X11"], "XM7": ["X12", "X13"], "XM8": ["X14"]}


def test_groups_of_a_small_extraction():
    groups = devices.group(SCHEMATIC, EXTRACTED)
    assert {n: sorted(g.members) for n, g in groups.items()} == {n: sorted(m) for n, m in EXPECTED.items()}
    # X3 (M2) and X7 (M4) have drain and source swapped; X13 (M7) too; X5's gate is a piece gcsp__1 of gcsp;
    # X14 carries m=2; the dummy X20 joins no group.
    assert "X20" not in {m for g in groups.values() for m in g.members}


WITH_R = (CASES / "gate_path_extracted.spice").read_text()


def test_groups_through_series_gate_resistors():
    """Every member's gate behind RG_<member> (tests/cases/gate_path_extracted.spice): the same groups, each
    member's resistor in its group's series with its value at 27 C and its tc."""
    groups = devices.group(SCHEMATIC, WITH_R)
    assert {n: sorted(g.members) for n, g in groups.items()} == {n: sorted(m) for n, m in EXPECTED.items()}
    assert groups["XM3"].nets[1] == "gcsp" and groups["XM5"].nets[1] == "vcas"
    for gr in groups.values():
        assert sorted(gr.series) == sorted(gr.members)
        assert all(r.name == f"RG_{m}" for m, r in gr.series.items())
    r = groups["XM4"].series
    assert (r["X7"].r, r["X8"].r) == (12.0, 6.0) and r["X7"].nodes == ("gcsn", "gcsn_rg_x7")
    assert r["X7"].tc1 == pytest.approx(2e-3) and r["X7"].tc2 == pytest.approx(-1e-6)
    assert r["X7"].at(85.0) == pytest.approx(12 * (1 + 0.116 - 0.003364))
    assert groups["XM3"].series["X5"].nodes == ("gcsp__1", "gcsp__1_rg_x5")     # a piece of gcsp, then its own
    # without the resistors, the groups are those of the plain extraction; X5 behind the piece R0 alone
    plain = devices.group(SCHEMATIC, EXTRACTED)
    assert {n: g.series for n, g in plain.items() if n != "XM3"} == {n: {} for n in plain if n != "XM3"}
    assert list(plain["XM3"].series) == ["X5"] and plain["XM3"].series["X5"].name == "R0"


def test_a_resistor_that_is_no_series_gate_is_not_followed():
    """A gate net that also holds a drain, or two resistors, or is a port, stays where it is."""
    shared = WITH_R.replace("X13 a_50_60# vcas_rg_x13 outp", "X13 vcas_rg_x13 vcas_rg_x13 outp")
    assert "X13" not in devices.gate_resistors(shared)
    with pytest.raises(devices.NetlistError, match="XM7"):
        devices.group(SCHEMATIC, shared)
    double = WITH_R.replace("R0 gcsp gcsp__1 1.2", "R0 gcsp gcsp__1 1.2\nR1 gcsp_rg_x4 vss 1e6")
    assert "X4" not in devices.gate_resistors(double)
    assert devices.gate_resistors(WITH_R.replace("RG_X0 gcgp gcgp_rg_x0 2 ", "RG_X0 gcgp inp 2 ")).get("X0") is None
    with pytest.raises(devices.NetlistError, match="RG_X0"):
        devices.gate_resistors(WITH_R.replace("gcgp_rg_x0 2 tc1", "gcgp_rg_x0 two tc1"))


def test_a_missing_series_resistor_leaves_a_device_unfound():
    """A gate on its own net with no resistor to the labelled one (the resistor line lost): no group for it."""
    cut = WITH_R.replace("RG_X11 vcas vcas_rg_x11 6 tc1=2e-3 tc2=-1e-6\n", "")
    with pytest.raises(devices.NetlistError, match="XM6"):
        devices.group(SCHEMATIC, cut)


def test_schematic_groups_itself():
    groups = devices.group(SCHEMATIC, SCHEMATIC)
    assert {n: g.members for n, g in groups.items()} == {f"XM{i}": [f"XM{i}"] for i in range(1, 9)}
    real = (ROOT / "netlist" / "sienca_core.sp").read_text()
    groups = devices.group(real, real)
    assert sorted(groups) == [f"XM{i}" for i in range(1, 9)]


def test_a_missing_finger_fails():
    cut = EXTRACTED.replace("X6 a_50_60# gcsp vss vss sg13_lv_nmos w=4u l=0.13u ng=1\n", "")
    with pytest.raises(devices.NetlistError, match="XM3 is 8.000 um wide"):
        devices.group(SCHEMATIC, cut)


def test_a_finger_too_many_fails():
    extra = EXTRACTED.replace("X20 ", "X21 outn vcas a_30_20# vss sg13_lv_nmos w=4u l=0.13u ng=1\nX20 ")
    with pytest.raises(devices.NetlistError, match="XM6 is 12.000 um wide"):
        devices.group(SCHEMATIC, extra)


def test_an_empty_group_fails():
    gone = "\n".join(ln for ln in EXTRACTED.splitlines() if not (ln.startswith("X") and " gcgn " in ln)) + "\n"
    with pytest.raises(devices.NetlistError, match="XM2"):
        devices.group(SCHEMATIC, gone)


def test_other_ports_fail():
    with pytest.raises(devices.NetlistError, match="ports"):
        devices.group(SCHEMATIC, EXTRACTED.replace("+ vss\n", "+ vss vdd\n", 1))


def test_probe_names_follow_the_core_path():
    assert devices.probe("X12", "gm") == "@n.xdut.xcore.x12.nsg13_lv_nmos[gm]"


# ---------------------------------------------------------------- operating-point figures

def op_plot(groups, values):
    """An operating-point plot with every probe: values(member, param) gives each number."""
    vec = {"i(vdd)": np.array([-0.01])}
    for g in groups.values():
        for m in g.members:
            for p in devices.OP:
                vec[devices.probe(m, p)] = np.array([values(m, p)])
    return rf.Plot("t", "Operating Point", vec)


def test_group_sums_and_least_headroom():
    groups = devices.group(SCHEMATIC, EXTRACTED)
    gm = {"X4": 1e-3, "X5": 2e-3, "X6": 4e-3}

    def values(m, p):
        if p == "gm":
            return gm.get(m, 1e-4)
        if p == "vds":
            return {"X9": 0.30, "X10": 0.25}.get(m, 0.5)
        if p == "vdss":
            return 0.10
        return 1e-15
    fig = devices.figures(groups, op_plot(groups, values))
    assert fig["XM3"]["gm"] == pytest.approx(7e-3)               # 1 + 2 + 4 mS: no member counted twice
    assert fig["XM5"]["headroom"] == pytest.approx(0.15)         # the worse of X9 (0.20) and X10 (0.15)
    assert devices.headroom_mv(groups, op_plot(groups, values)) == (pytest.approx(150.0), "XM5")

    def values_other_order(m, p):                                # now X9 is the worse one, and M1 worse still
        if p == "vds":
            return {"X9": 0.22, "X10": 0.30, "X0": 0.18}.get(m, 0.5)
        return values(m, p)
    assert devices.headroom_mv(groups, op_plot(groups, values_other_order)) == (pytest.approx(80.0), "XM1")


def test_a_missing_probe_fails():
    groups = devices.group(SCHEMATIC, EXTRACTED)
    op = op_plot(groups, lambda m, p: 0.5)
    del op.vectors[devices.probe("X13", "gm")]
    with pytest.raises(rf.MeasurementError):
        devices.figures(groups, op)
