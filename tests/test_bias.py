# ==============================================================================================================
# test_bias: headroom of the bias's copy devices, M1's current against the CG replica
# ==============================================================================================================
"""Tests of sienca.bias on a hand-made operating point (tests/cases/bias_op_known.csv)."""
from pathlib import Path

import numpy as np
import pytest

from sienca import bias, rf

CASE = Path(__file__).resolve().parent / "cases" / "bias_op_known.csv"


def known_op():
    """{vector: array} of the case: 0.40 / 0.20 V on every covered device, the listed rows instead."""
    rows = {}
    for line in CASE.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, vds, vdss, ids = (w.strip() for w in line.split(","))
            rows[name] = (float(vds), float(vdss), float(ids) if ids else None)
    op = {}
    for name, model in bias.MODELS.items():
        vds, vdss, ids = rows.get(name, (0.40, 0.20, None))
        op[bias.probe(name, "vds", model)] = np.array([vds])
        op[bias.probe(name, "vdss", model)] = np.array([vdss])
        if ids is not None:
            op[bias.probe(name, "ids", model)] = np.array([ids])
    return op


def set_margin(op, name, mv):
    model = bias.MODELS[name]
    op[bias.probe(name, "vds", model)] = np.array([0.20 + mv * 1e-3])
    op[bias.probe(name, "vdss", model)] = np.array([0.20])


# ---------------------------------------------------------------- probes

def test_probes_by_schematic_name():
    assert "@n.xdut.xbias.xmca.nsg13_lv_nmos[vds]" in bias.PROBES
    assert "@n.xdut.xbias.xpg.nsg13_lv_pmos[vdss]" in bias.PROBES
    assert "@n.xdut.xbias.xmcg1.nsg13_lv_nmos[ids]" in bias.PROBES
    assert len(bias.PROBES) == len(set(bias.PROBES)) == 2 * len(bias.COVERED) + 2
    assert set(bias.CASCODES) <= set(bias.MODELS) and bias.MODELS["XUD19"] == "sg13_lv_pmos"
    assert "XUD20" not in bias.MODELS                               # 20 always-on units: six became XRV's share


def test_missing_device_in_netlist(tmp_path):
    netlist = tmp_path / "bias.sp"
    netlist.write_text(".subckt sienca_bias a b\nXMCA a b b b sg13_lv_nmos w=1u l=1u ng=1\n.ends\n")
    with pytest.raises(bias.BiasError, match="XMCB"):
        bias._models(("XMCA", "XMCB"), netlist)


# ---------------------------------------------------------------- headroom

def test_known_headroom():
    least, device = bias.headroom_mv(known_op())
    assert device == "XPG" and least == pytest.approx(40.0, abs=1e-9)      # |-0.30| - |-0.26|
    m = bias.margins_mv(known_op())
    assert m["XMCB"] == pytest.approx(70.0, abs=1e-9) and m["XMCA"] == pytest.approx(200.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [("XMCA", "XMCSC"), ("XMCSC", "XMCA"), ("XMNB15", "XUD00"),
                                       ("XUD00", "XMNB15")])
def test_least_in_both_orders(low, high):
    op = known_op()
    set_margin(op, "XPG", 500)
    set_margin(op, low, -12.5)
    set_margin(op, high, -12.0)
    least, device = bias.headroom_mv(op)
    assert device == low and least == pytest.approx(-12.5, abs=1e-9)


def test_missing_vector_fails():
    op = known_op()
    del op[bias.probe("XMCGC", "vdss", "sg13_lv_nmos")]
    with pytest.raises(bias.BiasError, match="xmcgc"):
        bias.headroom_mv(op)
    with pytest.raises(bias.BiasError, match="xmcgc"):           # as sienca.trim's rf.Plot of the op chunks
        bias.headroom_mv(rf.Plot("op", "operating point", op))


@pytest.mark.parametrize("garble", [np.array([np.nan]), np.array([np.inf]), np.array([]), None, "0.4"])
def test_garbled_vector_fails(garble):
    op = known_op()
    op[bias.probe("XMCB", "vds", "sg13_lv_nmos")] = garble
    with pytest.raises(bias.BiasError, match="xmcb"):
        bias.headroom_mv(op)


# ---------------------------------------------------------------- replica ratio

def test_width_ratio_from_the_schematics():
    assert bias.WIDTH_RATIO == pytest.approx(44 / 8)


def test_known_replica_ratio():
    op = known_op()                                       # replica 80 + 70 uA
    assert bias.replica_ratio(op, 0.75e-3) == pytest.approx(0.75e-3 / (150e-6 * 5.5), rel=1e-12)
    assert bias.replica_ratio(op, 0.825e-3) == pytest.approx(1.0, rel=1e-12)
    assert bias.replica_ratio(op, 0.3e-3, width_ratio=2.0) == pytest.approx(1.0, rel=1e-12)


def test_replica_ratio_fails_on_bad_input():
    op = known_op()
    for bad in (float("nan"), float("inf")):
        with pytest.raises(bias.BiasError):
            bias.replica_ratio(op, bad)
    with pytest.raises(bias.BiasError):
        bias.replica_ratio(op, 1e-3, width_ratio=0)
    del op[bias.probe("XMCG1", "ids", "sg13_lv_nmos")]
    with pytest.raises(bias.BiasError, match="xmcg1"):
        bias.replica_ratio(op, 1e-3)
    op = known_op()
    for name in bias.CG_REPLICA:
        op[bias.probe(name, "ids", "sg13_lv_nmos")] = np.array([0.0])
    with pytest.raises(bias.BiasError, match="no current"):
        bias.replica_ratio(op, 1e-3)
