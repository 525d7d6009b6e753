# ==============================================================================================================
# test_model: the noise model's known answers, its inputs, its shares against .noise
# ==============================================================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from sienca import devices, model, ngspice, rf, trim

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_ideal_bias.sp"
T_AT_T0 = model.T0 - 273.15       # every resistor at the source's 290 K


# ---------------------------------------------------------------- a circuit with a closed form
def mosfet(name, d, g, s, gm):
    op = {p: 0.0 for p in devices.OP}
    op.update(gm=gm, sid=4 * model.K_B * model.T0 * gm)                # gamma = 1
    return model.Mosfet(name, name, d, g, s, op)


def ideal_lna(gm_cg, gm_cs, r_l=200.0, r_s=100.0, cs_from_own_input=False, cg_from_own_input=False):
    """CG pair cross-coupled with k = 1 (gates tied through 1 kS), CS pair with k_c = 1, loads r_l, no
    capacitance; 1 H from each input to ground sets the common mode and nothing else at 1 GHz."""
    one = np.ones(1, dtype=complex)
    wire = (1e3 * one, 0 * one)                                       # (to inp, to inn): a gate tied to inp
    c = model.Circuit(np.array([1e9]), T_AT_T0, ["inp", "inn", "outp", "outn", "gp", "gn", "sp", "sn"], r_s)
    c.passives = [("rlp", "r", "outp", "0", r_l, False), ("rln", "r", "outn", "0", r_l, False),
                  ("lp", "l", "inp", "0", 1.0, True), ("ln", "l", "inn", "0", 1.0, True)]
    c.mosfets = [mosfet("XM1", "outp", "gp", "inp", gm_cg), mosfet("XM2", "outn", "gn", "inn", gm_cg),
                 mosfet("XM3", "outp", "sp", "0", gm_cs), mosfet("XM4", "outn", "sn", "0", gm_cs)]
    c.gates = {"XM1": "gp", "XM2": "gn", "XM3": "sp", "XM4": "sn"}
    p, n = wire, wire[::-1]
    c.couplings = {"gp": p if cg_from_own_input else n, "gn": n if cg_from_own_input else p,
                   "sp": p if cs_from_own_input else n, "sn": n if cs_from_own_input else p}
    return c


@pytest.mark.parametrize("gm_cs", [0.005, 0.01, 0.02, 0.04])
def test_known_answer_matched(gm_cs):
    """gm_CG R_s = 1 (R_s = 100 ohm differential): Rin = 1/(2 gm_CG) (the reference's equation (1)); each part of
    F - 1 by hand: CG 4 gm (1/2 - gm_CS R_s/4)^2 / (R_s G^2), CS 4 gm_CS / (R_s G^2), load 4 / (r_l R_s G^2),
    G = 2 gm_CG + gm_CS; the CG part vanishes at gm_CS Z_s = 1, Z_s = R_s/2 (R4)."""
    gm, r_s, r_l = 0.01, 100.0, 200.0
    res = model.solve(ideal_lna(gm, gm_cs, r_l, r_s))
    big_g = 2 * gm + gm_cs
    want = {"XM1": 4 * gm * (0.5 - gm_cs * r_s / 4) ** 2 / (r_s * big_g ** 2),
            "XM3": 4 * gm_cs / (r_s * big_g ** 2), "rlp": 4 / (r_l * r_s * big_g ** 2)}
    for name, value in want.items():
        assert res.shares[name][0] == pytest.approx(value, rel=1e-4, abs=5e-6)
    assert res.shares["XM2"][0] == pytest.approx(want["XM1"], rel=1e-4, abs=5e-6)
    assert 10 ** (res.nf_db[0] / 10) - 1 == pytest.approx(2 * sum(want.values()), rel=1e-4)
    assert res.rin("inp")[0] == pytest.approx(1 / (2 * gm), rel=1e-4)
    assert res.rin("inn")[0] == pytest.approx(1 / (2 * gm), rel=1e-4)


def test_cancellation_needs_the_opposite_input():
    """At gm_CS Z_s = 1 the CG noise cancels; with the CS gates on their own inputs it does not."""
    right = model.solve(ideal_lna(0.01, 0.02))
    wrong = model.solve(ideal_lna(0.01, 0.02, cs_from_own_input=True))
    assert right.shares["XM1"][0] < 5e-6            # the tie of 1 kS leaves 1e-6
    assert wrong.shares["XM1"][0] > 0.05


def test_cg_gate_on_its_own_input_loses_the_match():
    """Fault 1 in the model's own terms: the CG gate following its own source draws no current (v_gs = 0)."""
    res = model.solve(ideal_lna(0.01, 0.02, cg_from_own_input=True))
    assert res.rin("inp")[0] > 1e4


# ---------------------------------------------------------------- inputs that must fail
def test_missing_couplings_fail():
    c = ideal_lna(0.01, 0.02)
    c.couplings = {}
    with pytest.raises(model.ModelError):
        model.solve(c)


def test_garbled_device_figure_fails():
    c = ideal_lna(0.01, 0.02)
    c.mosfets[0].op["gm"] = float("nan")
    with pytest.raises(model.ModelError):
        model.check(c)
    c.mosfets[0].op["gm"] = 0.01
    c.mosfets[0].op["sid"] = -1e-22
    with pytest.raises(model.ModelError):
        model.check(c)


def test_missing_operating_point_value_fails():
    with pytest.raises(model.ModelError):
        model._value({"@x[gm]": np.array([1.0])}, "@x[gds]")
    with pytest.raises(model.ModelError):
        model._value({"@x[gm]": np.array([np.nan])}, "@x[gm]")


def test_one_ac_run_is_not_enough():
    c = ideal_lna(0.01, 0.02)
    with pytest.raises(model.ModelError):
        model.couplings(c, [{}])


# ---------------------------------------------------------------- against .noise, typical, a deck of its own
@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("model_case")
    cells = [ROOT / "netlist" / f"{c}.sp" for c in ("sienca_core", "sienca_couple", "sienca_load")]
    includes = ngspice.header("typical").splitlines() + [f".include {ngspice.STDCELL_SPICE}"] + \
        [f".include {c}" for c in cells]
    return trim.measure(includes, cells[0], folder, 27.0, codes=[trim.NOMINAL], top=CASE)[trim.NOMINAL]


def test_shares_against_noise_list(case_run):
    """Each device's, load's and resistor's part of F - 1 within 5 % (or 0.002) of .noise's, at 0.8, 1.5 and
    2.5 GHz; NF within 0.05 dB."""
    res = case_run["model"]
    groups = {m.lower(): g for g, gr in devices.core_groups(ROOT / "netlist" / "sienca_core.sp").items()
              for m in gr.members}
    noise = rf.noise_shares(case_run["noise"])
    f_minus_1 = 10 ** (case_run["nf"] / 10) - 1
    listed = {}
    for name, share in noise.items():
        parts = name.split(".")
        key = groups.get(parts[3], name) if name.startswith("n.xdut.xcore.") else name
        listed[key] = listed.get(key, 0) + share * f_minus_1
    freq = case_run["freq"]
    checked = 0
    for key, part in res.shares.items():
        for f in (0.8e9, 1.5e9, 2.5e9):
            want, got = trim.at(freq, listed[key], f), trim.at(freq, part, f)
            assert got == pytest.approx(want, rel=0.05, abs=0.002), (key, f)
            checked += 1
    assert {"XM1", "XM3", "XM5", "XM7", "n.xdut.xload.xrlp.nr1", "rinps", "rinpp"} <= set(res.shares)
    assert checked >= 3 * 20
    for f in (0.8e9, 1.5e9, 2.5e9):
        assert trim.at(freq, res.nf_db, f) == pytest.approx(trim.at(freq, case_run["nf"], f), abs=0.05)
