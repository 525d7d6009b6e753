# ==============================================================================================================
# test_crossings: figures, decks, judging and the model's pick of the crossings
# ==============================================================================================================
import numpy as np
import pytest

from sienca import board, crossings, model, ngspice, post, rf, trim


def test_read_figures_keeps_repeats_and_fails_on_garble():
    got = post.read_figures("start_ratio = 0.9986\nstart_ratio = 1\npower_mw = 19.37\n")
    assert got == {"start_ratio": [0.9986, 1.0], "power_mw": [19.37]}
    with pytest.raises(rf.MeasurementError):
        post.read_figures("power_mw = 19.37\nSegmentation fault\n")


def test_bench_deck_sets_the_code_and_absolute_includes():
    deck = crossings.bench_deck("supply", ["* header"], "1000")
    assert ".param t3=1 t2=0 t1=0 t0=0" in deck and ".param t3=1 t2=1 t1=1 t0=1" not in deck
    assert f".include {crossings.ROOT / 'netlist' / 'sienca.sp'}" in deck
    assert deck.index("* header") < deck.index(".include")


def test_bench_deck_without_a_trim_line_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "x.sp").write_text("* no trim\n.include netlist/sienca.sp\n.end\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        crossings.bench_deck("x", [], "1000")


def test_header_at_names_the_crossing_sections():
    h = ngspice.header_at("ff", 1.08, 85, "bcs")
    for line in ("cornerMOSlv.lib mos_ff", "cornerRES.lib res_bcs", "cornerCAP.lib cap_bcs", "cornerHBT.lib hbt_bcs",
                 ".temp 85", ".param vdd=1.08"):
        assert line in h
    assert "mos_sf" in ngspice.header_at("sf", 1.2, 27, "typ") and "dio_tt" in ngspice.header_at("sf", 1.2, 27, "typ")
    with pytest.raises(ValueError):
        ngspice.header_at("nokit", 1.2, 27, "typ")
    with pytest.raises(ValueError):
        ngspice.header_at("tt", 1.2, 27, "worst")


def test_a_corner_header_is_its_crossing_header():
    assert ngspice.header("fast") == ngspice.header_at("ff", 1.32, 85, "bcs")
    with pytest.raises(KeyError):
        ngspice.header("nokit")


def test_cell_includes_swap_only_the_core(tmp_path):
    core = tmp_path / "core.spice"
    plain, swapped = ngspice.cell_includes(), ngspice.cell_includes(core)
    assert len(plain) == len(swapped) == 1 + len(ngspice.LEAVES)
    assert f".include {ngspice.NETLIST / 'sienca_core.sp'}" in plain and f".include {core}" in swapped
    assert [a for a, b in zip(plain, swapped) if a != b] == [f".include {ngspice.NETLIST / 'sienca_core.sp'}"]


def good_code():
    return dict(nf_max_db=3.4, gain_min_db=12.5, s11_max_db=-8.0, headroom=(60.0, "M3"), start_ratio=[1.0, 0.999],
                pd_ua=0.7)


def good_bias(least=80.0, device="XMCB", code="0000"):
    """A trim run's bias margins: 100 mV at every code, `least` at one."""
    out = {c: (100.0, "XUD00") for c in trim.CODES}
    out[code] = (least, device)
    return out


def good_held():
    return dict(code="1010", model_nf_db=3.1, test_idd_ma=15.2, nf_pick_db=3.2, nf_gap_db=0.05, nf_max_db=3.4,
                gain_min_db=12.5, s11_max_db=-8.0, headroom=(60.0, "M3"), start_ratio=[1.0, 0.999], pd_ua=0.7)


def test_misses_judge_the_held_code_and_only_bench_rows_at_1111():
    r = {"crossing": "ff_1v08_85c_bcs", "errors": [], "codes": {"1111": good_code()}, "held": good_held(),
         "bias_codes": good_bias()}
    assert crossings.misses(r) == []
    r["codes"]["1111"].update(headroom=(-25.0, "M5"), nf_max_db=3.6)   # printed at 1111, not judged
    assert crossings.misses(r) == []
    r["held"]["headroom"] = (44.0, "M3")
    r["held"]["nf_gap_db"] = 0.25
    r["codes"]["1111"]["start_ratio"] = [0.0017, 1.0]
    got = " | ".join(crossings.misses(r))
    assert "held 1010: M3 44 mV" in got and "held 1010: NF 0.250 dB above the best code" in got
    assert "1111: start ratio after the ramp 0.0017" in got


def test_misses_count_a_bench_that_did_not_run():
    held = good_held()
    del held["pd_ua"]
    r = {"crossing": "x", "errors": ["off 1111: ngspice failed"], "codes": {"1111": good_code()}, "held": held}
    got = crossings.misses(r)
    assert "off 1111: ngspice failed" in got and "held 1010: no pd_ua (its bench did not run)" in got


def test_spec_limits_read_and_missing_row_fails(tmp_path):
    assert crossings.NF_MAX_DB == 3.5 and crossings.GAIN_MIN_DB == 12 and crossings.START_RATIO == (0.95, 1.05)
    bad = tmp_path / "limits.toml"
    bad.write_text('[[spec]]\nname = "nf"\nfigure = "trim.nf_max_db"\nmax = 3.5\n')
    with pytest.raises(KeyError):
        crossings.spec_limits(bad)


def test_misses_count_a_nan_figure():
    held = good_held()
    held["nf_max_db"] = float("nan")
    r = {"crossing": "x", "errors": [], "codes": {"1111": good_code()}, "held": held, "bias_codes": good_bias()}
    assert crossings.misses(r) == ["held 1010: nf_max_db is not a number: nan"]


def test_core_choice_needs_the_extraction(tmp_path, monkeypatch):
    from sienca import trim
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.setattr(trim, "EXTRACTED", tmp_path / "build" / "missing.spice")
    assert trim.core_choice("schematic")[0] is None
    with pytest.raises(FileNotFoundError):
        trim.core_choice("extracted")
    with pytest.raises(ValueError):
        trim.core_choice("nokit")


# ---------------------------------------------------------------- the held code at a crossing
def trim_fig(nf_model, test_ma, nf=(3.0, 3.2)):
    """A trim run of codes 1000 and 1111 over 0.8, 1.5 and 2.5 GHz: model NF at 1.5 GHz and supply current (mA) at
    the test phase; transistor NF (1.5 GHz) at the corner phase."""
    freq = np.array([0.8e9, 1.5e9, 2.5e9])
    test = {code: {"freq": freq, "idd": 1e-3 * i, "model": model.Result(freq, np.array([m + 0.3, m, m + 0.2]), {},
                                                                         np.zeros(3), {})}
            for code, m, i in zip(("1000", "1111"), nf_model, test_ma)}
    corner = {code: {"freq": freq, "nf": np.array([n - 0.2, n, n + 0.1]), "gain": np.array([14.0, 13.5, 12.8]),
                     "s11": np.array([-9.0, -10.0, -8.5]), "headroom": h, "worst": "XM5", "idd": 0.017}
              for code, n, h in zip(("1000", "1111"), nf, (100, 80))}
    return {"test": test, "corner": corner}


def test_held_figures_take_the_held_code_in_both_orders():
    p = crossings.held_figures(trim_fig((2.9, 2.8), (14.0, 16.0)))
    assert p["code"] == "1111" and p["model_nf_db"] == pytest.approx(2.8) and p["test_idd_ma"] == pytest.approx(16)
    assert p["nf_pick_db"] == pytest.approx(3.2) and p["nf_max_db"] == pytest.approx(3.3)
    assert p["nf_gap_db"] == pytest.approx(0.2)                 # 3.2 dB against 1000's 3.0 dB at the corner
    assert p["gain_min_db"] == pytest.approx(12.8) and p["s11_max_db"] == pytest.approx(-8.5)
    assert p["headroom"] == (80, "M5")
    p = crossings.held_figures(trim_fig((2.8, 2.9), (14.0, 16.0)))
    assert p["code"] == "1000" and p["nf_pick_db"] == pytest.approx(3.0) and p["nf_gap_db"] == pytest.approx(0)


def test_held_figures_skip_a_code_over_the_cap():
    p = crossings.held_figures(trim_fig((2.9, 2.8), (14.0, 1e3 * trim.I_MAX + 0.01)))
    assert p["code"] == "1000"


def test_held_figures_without_a_code_give_the_reason_and_a_miss():
    p = crossings.held_figures(trim_fig((2.9, 2.8), (17.0, 18.0)))
    assert set(p) == {"error"} and "no trim code draws at most 16.5 mA" in p["error"] and "17 mA at code 1000" in p["error"]
    r = {"crossing": "ff_1v08_85c_bcs", "errors": [], "codes": {"1111": good_code()}, "headroom_codes": {},
         "held": p, "bias_codes": good_bias()}
    assert crossings.misses(r) == [f"held code: {p['error']}"]
    cells = crossings.held_cells(r)
    assert cells[0] == f"none: {p['error']}" and set(cells[1:]) == {"-"}


def test_a_missing_held_code_is_a_miss():
    r = {"crossing": "x", "errors": ["trim: ngspice failed"], "codes": {"1111": good_code()}, "headroom_codes": {}}
    assert crossings.misses(r) == ["trim: ngspice failed", "held code: none (the trim run gave no figures)"]
    assert crossings.held_cells(r)[0].startswith("none made")
    r["held"] = {"model_nf_db": 3.0}                                       # garbled: no code, no figures
    got = crossings.misses(r)
    assert "held code: no code" in got and "held ?: no nf_max_db (its bench did not run)" in got


def test_the_held_code_is_judged_on_its_figures():
    p = good_held()
    p.update(nf_max_db=3.6, s11_max_db=-6.5, headroom=(45.0, "M6"), model_nf_db=float("nan"))
    r = {"crossing": "x", "errors": [], "codes": {"1111": good_code()}, "held": p}
    got = " | ".join(crossings.misses(r))
    assert "held 1010: NF 3.600 dB" in got and "held 1010: S11 -6.50 dB" in got and "held 1010: M6 45 mV" in got
    assert "held 1010: model_nf_db is not a number" in got and "gain" not in got


def test_doc_shows_the_held_code_and_its_failure(tmp_path):
    good = {"crossing": "tt_1v2_27c_wcs", "errors": [], "codes": {"1111": good_code()},
            "headroom_codes": {"1000": (60.0, "M3")}, "model_nf_codes": {"1000": 3.1},
            "test_idd_codes": {"1000": 15.2}, "held": good_held()}
    bad = dict(good, crossing="ff_1v08_85c_bcs", held={"error": "no trim code draws at most 16.5 mA"})
    out = tmp_path / "crossings.md"
    crossings.write_doc([good, bad], out, "abc1234", "schematic")
    text = out.read_text()
    assert ("| tt_1v2_27c_wcs | 1010 | 15.20 mA | 3.100 dB | 3.200 dB | 0.050 dB | 3.400 dB | 12.50 dB | -8.00 dB | "
            "60 mV (M3) |") in text
    assert "| ff_1v08_85c_bcs | none: no trim code draws at most 16.5 mA | - |" in text
    assert "held code: no trim code draws at most 16.5 mA" in text and "1000 3.100 dB" in text
    assert "| 18.24 mW |" in text                                # the trimmed die at test: 1.2 V x 15.2 mA


# ---------------------------------------------------------------- the board record's held code
def test_board_rows_add_the_held_code_or_leave_it_out():
    out, held = board.rows(trim_fig((2.9, 2.8), (14.0, 16.0)))
    assert list(out) == ["1000", "1111", "held 1111"] and held["code"] == "1111"
    assert out["held 1111"]["nf"] == pytest.approx([3.0, 3.2, 3.3]) and out["1000"]["model_nf_db"] == pytest.approx(2.9)
    assert out["1000"]["test_idd_ma"] == pytest.approx(14.0)
    out, held = board.rows(trim_fig((2.9, 2.8), (17.0, 18.0)))
    assert list(out) == ["1000", "1111"] and "no trim code draws" in held["error"]


def test_board_doc_names_a_run_without_a_held_code(tmp_path):
    out_a, held_a = board.rows(trim_fig((2.9, 2.8), (14.0, 16.0)))
    out_b, held_b = board.rows(trim_fig((2.9, 2.8), (17.0, 18.0)))
    path = tmp_path / "board.md"
    board.write_doc([("typical", "16n", out_a, held_a), ("fast", "16n", out_b, held_b)], path, "abc1234", "schematic")
    text = path.read_text()
    assert "| typical | 16 nH | 1111 (held) | 16.00 mA | 2.800 |" in text and "| typical | 1111, model NF 2.800 dB |" in text
    assert "| fast | none: no trim code draws at most 16.5 mA" in text and "| fast | 16 nH | 1111 (held)" not in text


# ---------------------------------------------------------------- mismatch seeds and the bias's margin
def test_mismatch_header_as_signoff_writes_a_sample():
    plain = ngspice.header_at("ss", 1.08, 85, "bcs").splitlines()
    assert crossings.mismatch_header(plain, 0) == plain
    got = crossings.mismatch_header(plain, 7)
    for section in ("mos_ss_mismatch", "res_bcs_mismatch", "cap_bcs_mismatch", "hbt_bcs_mismatch"):
        assert any(line.endswith(" " + section) for line in got)
    assert sum(line.endswith("mos_ss_mismatch") for line in got) == 2          # lv and hv
    assert any(line.endswith(" dio_ss") for line in got) and got[-1] == ".option seed=7"
    assert crossings.includes("ss_1v08_85c_bcs", seed=3)[:len(got)][-1] == ".option seed=3"


def test_mismatch_header_without_a_section_or_with_a_bad_seed_fails():
    plain = ngspice.header_at("tt", 1.2, 27, "typ").splitlines()
    with pytest.raises(ValueError, match="cornerCAP"):
        crossings.mismatch_header([l for l in plain if "cornerCAP" not in l], 1)
    for seed in (-1, 1.5):
        with pytest.raises(ValueError):
            crossings.mismatch_header(plain, seed)


@pytest.mark.parametrize("low, high", [("XMCB", "XUD07"), ("XUD07", "XMCB")])
def test_bias_least_over_the_codes_in_both_orders(low, high):
    codes = good_bias(least=62.0, device=low, code="0011")
    codes["1100"] = (71.0, high)
    assert crossings.bias_least({"bias_codes": codes}) == (62.0, low, "0011")
    assert crossings.bias_misses({"bias_codes": codes}) == []
    codes["1111"] = (49.9, high)
    assert crossings.bias_misses({"bias_codes": codes}) == [f"bias: {high} 49.9 mV over V_DSsat at code 1111, under 50 mV"]


def test_bias_misses_a_run_without_every_code():
    assert crossings.bias_least({}) is None
    assert "no margin" in crossings.bias_misses({})[0]
    codes = good_bias()
    del codes["0101"]
    assert "no margin" in crossings.bias_misses({"bias_codes": codes})[0]
    codes = good_bias(least=float("nan"))
    assert "not a number" in crossings.bias_misses({"bias_codes": codes})[0]


def test_bias_codes_from_the_corner_ops():
    from test_bias import known_op, set_margin
    op = known_op()
    set_margin(op, "XMNB15", 35.0)
    got = crossings.bias_codes({"corner": {"0000": {"op": known_op()}, "1111": {"op": op}}})
    assert got["1111"] == (pytest.approx(35.0), "XMNB15") and got["0000"] == (pytest.approx(40.0), "XPG")


def good_seed(k, least=80.0):
    return {"seed": k, "errors": [], "held": good_held(), "bias_codes": good_bias(least=least)}


def test_seed_misses_judge_held_code_and_bias_but_no_benches():
    assert crossings.seed_misses(good_seed(3)) == []                    # no start ratio or pd current on seeds
    s = good_seed(4, least=41.0)
    s["held"]["headroom"] = (47.0, "M5")
    got = crossings.seed_misses(s)
    assert got == ["seed 4 held 1010: M5 47 mV over V_DSsat, under 50 mV",
                   "seed 4 bias: XMCB 41.0 mV over V_DSsat at code 0000, under 50 mV"]
    dead = {"seed": 5, "errors": ["trim: ngspice failed"], "bias_codes": {}}
    assert crossings.seed_misses(dead) == ["seed 5: trim: ngspice failed",
                                           "seed 5: held code: none (the trim run gave no figures)"]
    r = {"crossing": "x", "errors": [], "codes": {"1111": good_code()}, "held": good_held(), "bias_codes": good_bias(),
         "seeds": [good_seed(1), s]}
    assert crossings.misses(r) == got


def test_doc_shows_the_bias_and_the_seeds(tmp_path):
    r = {"crossing": "ss_1v08_85c_bcs", "errors": [], "codes": {"1111": good_code()}, "headroom_codes": {},
         "model_nf_codes": {}, "test_idd_codes": {}, "held": dict(good_held(), bias_headroom=(90.0, "XUD02")),
         "bias_codes": good_bias(least=77.0, device="XMCB"), "seeds": [good_seed(1, 66.0), good_seed(2, 44.0)]}
    out = tmp_path / "crossings.md"
    crossings.write_doc([r], out, "abc1234", "schematic")
    text = out.read_text()
    assert "| 77.0 mV (XMCB, 0000) |" in text and "90 mV (XUD02)" in text
    assert "## 3. Mismatch seeds" in text
    assert "| ss_1v08_85c_bcs | 2 | 1010 | 60.0 mV M3 (1) | 44.0 mV XMCB at 0000 (2) |" in text
    assert "seed 2 bias: XMCB 44.0 mV over V_DSsat at code 0000" in text and "| 2 |\n" in text
