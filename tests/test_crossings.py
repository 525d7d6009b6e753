"""Short tests of the crossings command (sienca/crossings.py): figures, decks, judging."""
import pytest

from sienca import crossings, ngspice, rf


def test_printed_figures_keeps_repeats_and_fails_on_garble():
    got = crossings.printed_figures("start_ratio = 0.9986\nstart_ratio = 1\npower_mw = 19.37\n")
    assert got == {"start_ratio": [0.9986, 1.0], "power_mw": [19.37]}
    with pytest.raises(rf.MeasurementError):
        crossings.printed_figures("power_mw = 19.37\nSegmentation fault\n")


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


def test_misses_judge_each_row_and_headroom_at_1000_only():
    r = {"crossing": "ff_1v08_85c_bcs", "errors": [], "codes": {"1000": good_code(), "1111": good_code()}}
    assert crossings.misses(r) == []
    r["codes"]["1111"]["headroom"] = (-25.0, "M5")             # printed at 1111, not judged
    assert crossings.misses(r) == []
    r["codes"]["1000"]["headroom"] = (44.0, "M3")
    r["codes"]["1111"]["nf_max_db"] = 3.51
    r["codes"]["1000"]["start_ratio"] = [0.0017, 1.0]
    got = " | ".join(crossings.misses(r))
    assert "1000: M3 44 mV" in got and "1111: NF 3.510 dB" in got and "1000: start ratio after the ramp 0.0017" in got


def test_misses_count_a_bench_that_did_not_run():
    code = good_code()
    del code["pd_ua"]
    r = {"crossing": "x", "errors": ["off 1111: ngspice failed"], "codes": {"1000": code, "1111": good_code()}}
    got = crossings.misses(r)
    assert "off 1111: ngspice failed" in got and "1000: no pd_ua (its bench did not run)" in got


def test_spec_limits_read_and_missing_row_fails(tmp_path):
    assert crossings.NF_MAX_DB == 3.5 and crossings.GAIN_MIN_DB == 12 and crossings.START_RATIO == (0.95, 1.05)
    bad = tmp_path / "limits.toml"
    bad.write_text('[[spec]]\nname = "nf"\nfigure = "trim.nf_max_db"\nmax = 3.5\n')
    with pytest.raises(KeyError):
        crossings.spec_limits(bad)


def test_misses_count_a_nan_figure():
    code = good_code()
    code["nf_max_db"] = float("nan")
    r = {"crossing": "x", "errors": [], "codes": {"1000": code, "1111": good_code()}}
    assert crossings.misses(r) == ["1000: nf_max_db is not a number: nan"]


def test_core_choice_needs_the_extraction(tmp_path, monkeypatch):
    from sienca import trim
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.setattr(trim, "EXTRACTED", tmp_path / "build" / "missing.spice")
    assert trim.core_choice("schematic")[0] is None
    with pytest.raises(FileNotFoundError):
        trim.core_choice("extracted")
    with pytest.raises(ValueError):
        trim.core_choice("nokit")
