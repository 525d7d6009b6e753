# ==============================================================================================================
# test_model: the closed-form noise model's known answers, its inputs, its terms against .noise
# ==============================================================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from sienca import devices, model, modelbench, ngspice, rf, trim

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_ideal_bias.sp"
T_AT_T0 = model.T0 - 273.15       # devices at the source's 290 K
F1 = np.array([1e9])
W1 = 2 * np.pi * F1


# ---------------------------------------------------------------- ideal half circuits, by hand
def device(gm, gamma=1.0, **kw):
    """A device with channel noise 4 k T0 gamma gm."""
    return model.Device(gm, sid=4 * model.K_B * model.T0 * gamma * gm, **kw)


def half(gm_cg=0.01, gm_cs=0.02, k=1.0, k_c=1.0, r=50.0, r_l=100.0, y_lin=0.0, y_c=0.0, **kw):
    one = np.ones(F1.shape, dtype=complex)
    return model.Half(r=r, k=k * one, k_c=k_c * one, y_lin=y_lin * one, y_c=y_c * one, cg=device(gm_cg),
                      cs=device(gm_cs), r_l=r_l, **kw)


def solve(h_p, h_n=None, temp_c=T_AT_T0, freq=F1):
    return model.noise_factor({"inp": h_p, "inn": h_n or h_p}, freq, temp_c)


@pytest.mark.parametrize("gm_cs", [0.005, 0.01, 0.02, 0.04])
@pytest.mark.parametrize("k, k_c", [(1.0, 1.0), (0.6, 0.8)])
def test_ideal_terms_by_hand(gm_cs, k, k_c):
    """Real R, no C, ideal cascodes, gamma 1 at T0: g1 = gm (1 + k), G = k_c gm_CS, both halves alike:
        F_CG = gm_CG (1 - G R)^2 / (R (g1 + G)^2),  F_CS = gm_CS (1 + g1 R)^2 / (R (g1 + G)^2),
        F_L = (1 + g1 R)^2 / (R_L R (g1 + G)^2),    Rin = 1 / g1."""
    gm, r, r_l = 0.01, 50.0, 100.0
    res = solve(half(gm, gm_cs, k, k_c, r, r_l))
    g1, big_g = gm * (1 + k), k_c * gm_cs
    want = {"F_CG": gm * (1 - big_g * r) ** 2 / (r * (g1 + big_g) ** 2),
            "F_CS": gm_cs * (1 + g1 * r) ** 2 / (r * (g1 + big_g) ** 2),
            "F_L": (1 + g1 * r) ** 2 / (r_l * r * (g1 + big_g) ** 2), "F_RG": 0.0, "F_LIN": 0.0, "F_CAS": 0.0}
    for name, value in want.items():
        assert res.terms[name][0] == pytest.approx(value, rel=1e-9, abs=1e-15), name
    assert 10 ** (res.nf_db[0] / 10) - 1 == pytest.approx(sum(want.values()), rel=1e-9)
    for side in model.INPUTS:
        assert res.rin(side)[0] == pytest.approx(1 / (gm * (1 + k)), rel=1e-12)
        assert res.x(side)[0] == pytest.approx(big_g * r, rel=1e-12)


def test_ideal_matched_case_two_ways():
    """gm_CG 10 mS, k = 1 (Rin = 50 ohm a side, the reference's equation (1)), gm_CS 10 mS, R_L 100 ohm: the
    whole circuit by hand, R_s = 100 ohm differential and G = 2 gm_CG + gm_CS, gives for each of the two devices
    or loads CG 4 gm (1/2 - gm_CS R_s/4)^2 / (R_s G^2), CS 4 gm_CS / (R_s G^2), load 4 / (R_L R_s G^2)."""
    gm, gm_cs, r_s, r_l = 0.01, 0.01, 100.0, 100.0
    res = solve(half(gm, gm_cs, r_l=r_l))
    big_g = 2 * gm + gm_cs
    assert res.rin("inp")[0] == pytest.approx(50.0)
    assert res.terms["F_CG"][0] == pytest.approx(2 * 4 * gm * (0.5 - gm_cs * r_s / 4) ** 2 / (r_s * big_g ** 2))
    assert res.terms["F_CS"][0] == pytest.approx(2 * 4 * gm_cs / (r_s * big_g ** 2))
    assert res.terms["F_L"][0] == pytest.approx(2 * 4 / (r_l * r_s * big_g ** 2))


def test_cg_term_vanishes_at_x_one():
    """F_CG is nil at x = Z_s G_cs = 1, Z_s complex (board inductor and C_IN), ideal cascodes; not at x = 2."""
    y_lin, y_c, r, gm_cs = 1 / (6.0 + 1j * W1[0] * 16e-9) + 1 / 3.3e3, 1j * W1[0] * 1.05e-12, 50.0, 0.05
    z_s = 1 / (1 / r + y_lin + y_c)
    at_one = solve(half(0.01, gm_cs, 0.8, 1 / (gm_cs * z_s), r, y_lin=y_lin, y_c=y_c))
    assert at_one.x("inp")[0] == pytest.approx(1.0)
    assert at_one.terms["F_CG"][0] < 1e-25
    at_two = solve(half(0.01, gm_cs, 0.8, 2 / (gm_cs * z_s), r, y_lin=y_lin, y_c=y_c))
    assert at_two.terms["F_CG"][0] > 0.01


def test_rin_with_the_gate_on_its_own_input():
    """Rin = 1 / (gm (1 + k) + gmb + gds): k = 0.8 gives 1/(1.8 gm); fault 1, the CG gate following its own source
    (k = -0.8), 1/(0.2 gm), nine times as much."""
    right = half(0.01, k=0.8)
    right.cg = model.Device(0.01, gmb=0.001, gds=0.0005)
    assert solve(right).rin("inp")[0] == pytest.approx(1 / (0.018 + 0.0015))
    wrong = solve(half(0.01, k=-0.8))
    assert wrong.rin("inp")[0] == pytest.approx(500.0)
    assert wrong.rin("inp")[0] / solve(half(0.01, k=0.8)).rin("inp")[0] == pytest.approx(9.0)


def test_inductor_loss_term_and_temperature():
    """F_LIN = (T / T0) R Re(Y_LIN); the load's term scales with T, the source stays at T0."""
    cold = solve(half(y_lin=1 / 3.3e3))
    hot = solve(half(y_lin=1 / 3.3e3), temp_c=85.0)
    assert cold.terms["F_LIN"][0] == pytest.approx(50 / 3.3e3, rel=1e-9)
    assert hot.terms["F_LIN"][0] == pytest.approx(358.15 / 290 * 50 / 3.3e3, rel=1e-9)
    assert hot.terms["F_L"][0] / cold.terms["F_L"][0] == pytest.approx(358.15 / 290, rel=1e-9)


def test_cascode_gains_by_hand():
    """CS cascode gm 50 mS, gds 5 mS over M3's gds 5 mS, no capacitance: a7 = 55 / 60; F_CS takes |a7|^2 and
    M7 |1 - a7|^2 of the signal's P = (g1 + a7 G) R / (1 + g1 R); its rg adds 4 k T rg gm^2 to its noise."""
    h = half(0.01, 0.02)
    h.cs = device(0.02, gds=0.005)
    h.csc = device(0.05, gds=0.005, rg=2.0)
    res = solve(h)
    a7 = 0.055 / 0.06
    g1, big_g, r = 0.02, 0.02, 50.0
    src = 4 * model.K_B * model.T0 * ((g1 + a7 * big_g) * r / (1 + g1 * r)) ** 2 / r
    s7 = 4 * model.K_B * model.T0 * (0.05 + 2.0 * 0.05 ** 2)
    assert res.terms["F_CS"][0] == pytest.approx(4 * model.K_B * model.T0 * 0.02 * a7 ** 2 / src, rel=1e-9)
    assert res.terms["F_CAS"][0] == pytest.approx(s7 * (1 - a7) ** 2 / src, rel=1e-9)


def test_cascode_gate_resistor_by_hand():
    """The same cascode with its gate's capacitances, rg 20 ohm: e behind rg reaches the internal gate as
    e / (1 + j w rg C_gg), draws (gm - j w C_dg) e from the output (i_od +1) and puts (gm + j w C_sg) e into M3's
    drain net (i_od -a7): 4 k T rg |(gm - j w C_dg) - a7 (gm + j w C_sg)|^2 / |1 + j w rg C_gg|^2 beside the
    channel's; without capacitances, 4 k T rg gm^2 |1 - a7|^2."""
    c_dg, c_sg, c_gg, rg, gm = 0.05e-12, 0.3e-12, 0.4e-12, 20.0, 0.05
    jw = 1j * W1[0]
    a7 = 0.055 / 0.06
    g1, big_g, r = 0.02, 0.02, 50.0
    src = 4 * model.K_B * model.T0 * ((g1 + a7 * big_g) * r / (1 + g1 * r)) ** 2 / r
    kt = model.K_B * model.T0
    channel = 4 * kt * gm * abs(1 - a7) ** 2 / src
    for caps in ((0.0, 0.0, 0.0), (c_dg, c_sg, c_gg), (c_sg, c_dg, c_gg)):      # drain and source swapped too
        h = half(0.01, 0.02)
        h.cs = device(0.02, gds=0.005)
        h.csc = device(gm, gds=0.005, rg=rg, c_dg=caps[0], c_sg=caps[1], c_gg=caps[2])
        res = solve(h)
        e = ((gm - jw * caps[0]) - a7 * (gm + jw * caps[1])) / (1 + jw * rg * caps[2])
        assert res.parts["csc"][0] == pytest.approx(channel + 4 * kt * rg * abs(e) ** 2 / src, rel=1e-9)
    assert abs(e) != pytest.approx(gm * abs(1 - a7), rel=0.05)                # the capacitances matter here


def gate_by_hand(y_ext, y_dev, rg, i_b, e):
    """The gate net (g) and the device's internal gate (i), G = 1/rg between them: [v_g, v_i] for a current i_b
    into g and a voltage e behind rg (a current e G from i to g), solved as a 2x2 system."""
    big_g = 1 / rg
    y = np.array([[y_ext + big_g, -big_g], [-big_g, y_dev + big_g]])
    return np.linalg.solve(y, np.array([i_b + e * big_g, -e * big_g]))


@pytest.mark.parametrize("rg", [0.0, 0.5])
def test_cs_gate_network_by_hand(rg):
    """The CS gate of each side: Cc 9 pF to the opposite input, 1 pF of device, 8 kohm to AC ground. A current i
    into the net moves it by v_g and the internal gate by v_i; i_od = gm3 v_i + j w Cc v_g P (through Cc into the
    opposite input, which under differential drive is a current out of this side's input: + P), and rg's voltage
    the same way; ideal cascodes, no drain feedback; the board inductor and C_IN make P complex, so that the
    sign of the path through Cc shows."""
    cc, cg, rb, gm3 = 9e-12, 1e-12, 8e3, 0.075
    jw = 1j * W1[0]
    y_lin, y_c = 1 / (6.0 + jw * 16e-9) + 1 / 3.3e3, jw * 1.05e-12
    halves = {}
    for side, opp in (("inp", "inn"), ("inn", "inp")):
        h = half(0.01, gm3, 0.8, cc / (cc + cg), y_lin=y_lin, y_c=y_c)
        h.cs = device(gm3, rg=rg)
        h.gates = {"cs": model.Gate(jw * cg * np.ones(1), (jw * cc + 1 / rb) * np.ones(1), rb,
                                    {opp: jw * cc * np.ones(1)})}
        halves[side] = h
    res = solve(halves["inp"], halves["inn"])
    h = halves["inp"]
    g1, big_g, r = 0.01 * 1.8, gm3 * cc / (cc + cg), 50.0
    z_s = 1 / (1 / r + y_lin + y_c)
    p = (g1 + big_g) * z_s / (1 + g1 * z_s)
    src = 4 * model.K_B * model.T0 * abs(p) ** 2 / r
    kt = model.K_B * model.T0
    if rg == 0:
        v = 1 / (jw * (cc + cg) + 1 / rb)
        v_g, v_i = v, v
    else:
        v_g, v_i = gate_by_hand(jw * cc + 1 / rb, jw * cg, rg, 1.0, 0.0)
        e_g, e_i = gate_by_hand(jw * cc + 1 / rb, jw * cg, rg, 0.0, 1.0)
        want_rg = 4 * kt * rg * abs(gm3 * e_i + jw * cc * e_g * p) ** 2 / src
        assert res.parts["rg_cs"][0] == pytest.approx(want_rg, rel=1e-9)
    want = 4 * kt / rb * abs(gm3 * v_i + jw * cc * v_g * p) ** 2 / src
    assert res.parts["rb_cs"][0] == pytest.approx(want, rel=1e-9)
    wrong = 4 * kt / rb * abs(gm3 * v_i - jw * cc * v_g * p) ** 2 / src          # Cc to its own input
    assert abs(res.parts["rb_cs"][0] / wrong - 1) > 0.1
    assert h.gates["cs"].r_bias == rb


def test_unequal_halves_sum_in_power():
    """Mismatch: each half's noise over both halves' source noise, F - 1 = sum N / sum 4 k T0 |P|^2 / R."""
    p_half, n_half = half(0.01, 0.02), half(0.01, 0.03)
    res = solve(p_half, n_half)
    kt0 = 4 * model.K_B * model.T0
    total_n, total_src = 0.0, 0.0
    for gm_cs in (0.02, 0.03):
        g1, r = 0.02, 50.0
        p = (g1 + gm_cs) * r / (1 + g1 * r)
        total_src += kt0 * p ** 2 / r
        total_n += kt0 * 0.01 * (1 - gm_cs * r) ** 2 / (1 + g1 * r) ** 2 + kt0 * gm_cs + kt0 / 100
    assert 10 ** (res.nf_db[0] / 10) - 1 == pytest.approx(total_n / total_src, rel=1e-9)
    assert res.rin("inp")[0] == pytest.approx(res.rin("inn")[0])


# ---------------------------------------------------------------- inputs that must fail
def test_garbled_half_fails():
    for change in (dict(r=0.0), dict(r_l=-1.0), dict(k=np.array([np.nan])), dict(y_c=np.array([np.inf]))):
        h = half()
        for key, value in change.items():
            setattr(h, key, value)
        with pytest.raises(model.ModelError):
            solve(h)
    for key, value in (("gm", 0.0), ("gm", np.nan), ("sid", -1e-22), ("gds", -1e-3), ("rg", -1.0)):
        h = half()
        setattr(h.cs, key, value)
        with pytest.raises(model.ModelError):
            solve(h)


def test_bad_conditions_fail():
    with pytest.raises(model.ModelError):
        solve(half(), temp_c=-300.0)
    with pytest.raises(model.ModelError):
        solve(half(), freq=np.array([0.0]))
    with pytest.raises(model.ModelError):
        model.noise_factor({"inp": half()}, F1, 27.0)


def test_missing_operating_point_value_fails():
    with pytest.raises(model.ModelError):
        model._value({"@x[gm]": np.array([1.0])}, "@x[gds]")
    with pytest.raises(model.ModelError):
        model._value({"@x[gm]": np.array([np.nan])}, "@x[gm]")


# ---------------------------------------------------------------- against .noise, typical, a deck of its own
CORES = {"schematic": ROOT / "netlist" / "sienca_core.sp",
         "wired": ROOT / "tests" / "cases" / "model_core_wired.sp",     # the schematic and the extraction's wiring
         "gate_r": ROOT / "tests" / "cases" / "model_core_gate_r.sp"}   # the wiring with series gate resistors


@pytest.fixture(scope="module", params=sorted(CORES))
def case_run(request, tmp_path_factory):
    """Code 1000 of tests/cases/model_ideal_bias.sp at typical, each core: (trim figures, the run's folder)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp(f"model_case_{request.param}")
    cells = [CORES[request.param]] + [ROOT / "netlist" / f"{c}.sp" for c in ("sienca_couple", "sienca_load")]
    includes = ngspice.header("typical").splitlines() + [f".include {ngspice.STDCELL_SPICE}"] + \
        [f".include {c}" for c in cells]
    return trim.measure(includes, cells[0], folder, 27.0, codes=[trim.NOMINAL], top=CASE)[trim.NOMINAL], folder


def operating_point(folder):
    op = rf.plot(rf.read_raw(folder / "trim_op_corner_1000.raw"), "operating point")
    for path in sorted(folder.glob("trim_op_corner_1000_*.raw")):
        op.vectors.update(rf.plot(rf.read_raw(path), "operating point").vectors)
    return dict(op.vectors)


# Tolerances against .noise's per-element list, relative: the terms F_CG, F_CS, F_L and F_RG within 3 %, F_LIN
# within 0.1 % (exact in the half circuit), F_CAS within 10 %; their parts (cg, cs, load) within 3 %, the gate
# networks' (rb_, rg_) within 6 %, the cascodes' within 10 %. The closed form leaves out second-order paths (the
# loop from a drain net through its gate net beyond first order, the drain nets' couplings to the other half,
# the gates' transcapacitance into the drains), each under 1 % of a term; in the cascodes' h = 1 - a, the
# difference of two near-equal numbers, they show tenfold. Measured: every term within 1.3 % on this case, at
# 0.8, 1.5 and 2.5 GHz, the parts within 5.7 % (the case with ten times the drawn gate paths: its cascodes' within
# 5.5 %, its rg parts within 4 %); on the extracted core with the drawn gate paths at 1.5 GHz (model bench at fast
# and slow_hot on the model of commit a0a1223) the terms within 0.6 % and F_CAS within 7.7 %. A factor of 2, a
# swapped sign or a dropped path of a term (the CS drain's feedback is 7 % of F_CS) would exceed them.
TERM_TOL = {"F_CG": 0.03, "F_CS": 0.03, "F_L": 0.03, "F_RG": 0.03, "F_LIN": 0.001, "F_CAS": 0.10}
PART_TOL = {"cg": 0.03, "cs": 0.03, "load": 0.03, "lin": 0.001, "cgc": 0.10, "csc": 0.10, "rb_cg": 0.06,
            "rb_cs": 0.06, "rg_cg": 0.06, "rg_cs": 0.06}


def test_terms_against_noise_list(case_run):
    """Each term and each part of F against .noise's per-element list (modelbench.noise_parts) at 0.8, 1.5 and
    2.5 GHz, within TERM_TOL and PART_TOL; NF within 0.05 dB; what no term models under 0.5 % of F - 1."""
    p, _ = case_run
    res = p["model"]
    listed, rest = modelbench.noise_parts(p["noise"], res.run.owners(), 27.0)
    freq = p["freq"]
    for f in (0.8e9, 1.5e9, 2.5e9):
        for part, tol in PART_TOL.items():
            want, got = trim.at(freq, listed[part], f), trim.at(freq, res.parts[part], f)
            assert got == pytest.approx(want, rel=tol), (part, f)
        for term, tol in TERM_TOL.items():
            want = trim.at(freq, sum(listed[q] for q, t in model.PARTS.items() if t == term), f)
            assert trim.at(freq, res.terms[term], f) == pytest.approx(want, rel=tol), (term, f)
        assert trim.at(freq, res.nf_db, f) == pytest.approx(trim.at(freq, p["nf"], f), abs=0.05)
        assert trim.at(freq, rest / (10 ** (p["nf"] / 10) - 1), f) < 0.005
    assert all(len(v) >= 2 for v in res.run.owners().values())


def test_rin_and_cin_against_the_ac_run(case_run):
    """Rin per side within 1 % of the AC run's (the source's current less the board's), Im(g1 + Y_C) / w within
    2 %; k and k_c as the CG and CS gates' dividers give them (0.6-0.85 with Cx 0.5 pF, where the case reads 0.68;
    0.85-0.95); x far past 1."""
    p, _ = case_run
    res, run = p["model"], p["model"].run
    i = int(np.argmin(abs(p["freq"] - 1.5e9)))
    for side in model.INPUTS:
        y_ac = run.y_ac(side)[i]
        assert res.rin(side)[i] == pytest.approx(1 / y_ac.real, rel=0.01)
        assert res.halves[side].y_in[i].imag == pytest.approx(y_ac.imag, rel=0.02)
        h = res.inputs[side]
        assert 0.6 < h.k[i].real < 0.85 and 0.85 < h.k_c[i].real < 0.95
        assert 2.5 < res.x(side)[i].real < 4.5
    assert 0.9e-12 < res.cin("inp")[i] < 1.5e-12


def test_trim_interface(case_run):
    """One AC run: no gate drives; the vectors the deck writes hold the inputs, outputs and gate nets."""
    p, folder = case_run
    net = p["model"].run.net
    assert net.gates == {}
    vectors = net.ac_vectors()
    for v in ("v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vsrc)", "v(xdut.gcgp)", "v(xdut.gcsn)"):
        assert v in vectors
    assert not list(folder.glob("trim_acse_*.raw"))


def test_missing_run_inputs_fail(case_run):
    """An operating point or AC run without one of the model's vectors, or with a garbled one, fails."""
    p, folder = case_run
    net, freq = p["model"].run.net, p["freq"]
    op = operating_point(folder)
    ac = dict(p["ac"].vectors)
    assert model.evaluate(net, op, [ac], 27.0, freq).nf_db.shape == freq.shape
    for vector in ("v(xdut.gcgp)", "i(vsrc)"):
        broken = {k: v for k, v in ac.items() if k != vector}
        with pytest.raises(model.ModelError):
            model.evaluate(net, op, [broken], 27.0, freq)
    garbled = dict(ac, **{"v(xdut.gcsp)": ac["v(xdut.gcsp)"] * np.nan})
    with pytest.raises(model.ModelError):
        model.evaluate(net, op, [garbled], 27.0, freq)
    loud = dict(ac, **{"v(xdut.gcsp)": ac["v(inp)"] * 3})        # a gate at three times the inputs
    with pytest.raises(model.ModelError):
        model.evaluate(net, op, [loud], 27.0, freq)
    dead = dict(ac, **{"v(inp)": ac["v(inp)"] * 0})
    with pytest.raises(model.ModelError):
        model.evaluate(net, op, [dead], 27.0, freq)
    gm = next(k for k in op if k.endswith("xm3.nsg13_lv_nmos[gm]"))
    with pytest.raises(model.ModelError):
        model.evaluate(net, {k: v for k, v in op.items() if k != gm}, [ac], 27.0, freq)
    with pytest.raises(model.ModelError):
        model.evaluate(net, dict(op, **{gm: op[gm] * -1}), [ac], 27.0, freq)
    with pytest.raises(model.ModelError):
        model.evaluate(net, op, [], 27.0, freq)


def test_netlist_without_its_parts_fails():
    core = ROOT / "netlist" / "sienca_core.sp"
    groups = devices.core_groups(core)
    cells = [ROOT / "netlist" / f"{c}.sp" for c in ("sienca_core", "sienca_couple", "sienca_load")]
    with pytest.raises(model.ModelError):
        model.netlist_for_run(cells, {k: v for k, v in groups.items() if k != "XM5"}, CASE)
    with pytest.raises(model.ModelError):
        model.netlist_for_run(cells, groups, CASE, bench=(ROOT / "benches" / "fixture.inc",))


# ---------------------------------------------------------------- series gate resistors (the drawn gate path)
R_CASE = {"XM1": 24.0, "XM3": 2.2, "XM5": 28.0, "XM7": 13.0}      # tests/cases/model_core_gate_r.sp, at 27 C


@pytest.fixture(scope="module")
def gate_r_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_case_gate_r_read")
    cells = [CORES["gate_r"]] + [ROOT / "netlist" / f"{c}.sp" for c in ("sienca_couple", "sienca_load")]
    includes = ngspice.header("typical").splitlines() + [f".include {ngspice.STDCELL_SPICE}"] + \
        [f".include {c}" for c in cells]
    p = trim.measure(includes, cells[0], folder, 27.0, codes=[trim.NOMINAL], top=CASE)[trim.NOMINAL]
    return p, folder


def test_series_gate_resistors_are_read(gate_r_run):
    """Each group's gate on its labelled net, its resistor an rg element, in series with PSP's rg: the group's
    rg is the two summed (one member each here)."""
    p, _ = gate_r_run
    run = p["model"].run
    rgs = [e for e in run.net.elements if e.kind == "rg"]
    assert len(rgs) == 8 and not any(e.kind == "r" and "rg_xm" in e.name for e in run.net.elements)
    assert run.nets("XM3")[1] == "xdut.gcsp" and run.nets("XM7")[1] == "xdut.vcas"
    for name, r in R_CASE.items():
        kit, drawn = run.gate_parts(name)
        assert drawn == pytest.approx(r, rel=1e-9)
        assert 0 < kit < r / 5                                      # PSP's interface term: 2.28 ohm on M1
        assert run.group(name).rg == pytest.approx(kit + r, rel=1e-9)
    owners = dict(run.owners())
    assert ("r.xdut.xcore.rg_xm3", None) in owners["rg_cs"] and ("r.xdut.xcore.rg_xm7", None) in owners["csc"]


def test_series_gate_resistor_at_another_temperature(gate_r_run):
    """The run's value at its own temperature from ngspice's value at tnom and its tc: at 85 C the factor
    1 + 2e-3 58 - 1e-6 58^2 = 1.112636; a missing tc fails."""
    p, folder = gate_r_run
    op = operating_point(folder)
    hot = dict(op, **{k: np.array([85.0]) for k in op if k.startswith("@r.xdut.xcore.rg_") and k.endswith("[temp]")})
    net, freq = p["model"].run.net, p["freq"]
    run = model.evaluate(net, hot, [dict(p["ac"].vectors)], 27.0, freq).run
    assert run.gate_parts("XM1")[1] == pytest.approx(24.0 * 1.112636, rel=1e-9)
    with pytest.raises(model.ModelError, match="tc1"):
        model.evaluate(net, {k: v for k, v in op.items() if k != "@r.xdut.xcore.rg_xm5[tc1]"},
                       [dict(p["ac"].vectors)], 27.0, freq)

