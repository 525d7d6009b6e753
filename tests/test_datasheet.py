# ==============================================================================================================
# test_datasheet: what the datasheet reads from a run, the model and the records
# ==============================================================================================================
"""Short tests of sienca/datasheet.py: the model's files (tests/cases/datasheet_*), a trim folder written here, the
run's tables, the records, and parts that are missing or garbled."""
import math
import shutil

import numpy as np
import pytest

from sienca import datasheet, trim
from test_montecarlo import figures_of, write_sample

CASES = datasheet.ROOT / "tests" / "cases"


# ---------------------------------------------------------------- the model's parts

def test_model_csv_known_answer():
    f, model_nf, nf = datasheet.read_model_csv(CASES / "datasheet_model_nf.csv")
    assert list(f) == [0.8e9, 1.5e9, 2.5e9]
    assert list(model_nf) == [2.91, 2.70, 2.83] and list(nf) == [2.866, 2.661, 2.794]


@pytest.mark.parametrize("text", ["freq_hz,nf_db,model_nf_db\n1e9,2,3\n2e9,2,3\n",      # columns swapped
                                  "freq_hz,model_nf_db,nf_db\n1e9,2.9,x\n2e9,2,3\n",    # not a number
                                  "freq_hz,model_nf_db,nf_db\n2e9,2.9,2.8\n1e9,2,3\n",  # frequency falling
                                  "freq_hz,model_nf_db,nf_db\n1e9,nan,2.8\n2e9,2,3\n",
                                  "freq_hz,model_nf_db,nf_db\n1e9,2.9,2.8\n"])          # one row
def test_garbled_model_csv_fails(tmp_path, text):
    (tmp_path / "m.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_csv(tmp_path / "m.csv")


def test_missing_model_csv_is_named(tmp_path):
    with pytest.raises(datasheet.Missing, match="model bench's NF table"):
        datasheet.read_model_csv(tmp_path / "model_nf.csv")


def test_trim_model_figures_known_answer():
    figs = datasheet.printed(CASES, "datasheet_trim_model.log")
    by_code, held = datasheet.trim_model(figs, "case")
    assert by_code["0000"] == 3.05 and by_code["1111"] == pytest.approx(3.05 - 0.3)
    assert held == pytest.approx(2.83)


def test_trim_model_names_the_codes_it_lacks():
    figs = datasheet.printed(CASES, "datasheet_trim_model.log")
    del figs["model_nf_code_0110_db"]
    with pytest.raises(datasheet.Missing, match="codes 0110 "):
        datasheet.trim_model(figs, "case")
    with pytest.raises(datasheet.Missing, match="any code"):
        datasheet.trim_model({k: v for k, v in figs.items() if not k.startswith("model_")}, "case")
    figs = datasheet.printed(CASES, "datasheet_trim_model.log")
    del figs["model_nf_held_db"]
    with pytest.raises(datasheet.Missing, match="model_nf_held_db"):
        datasheet.trim_model(figs, "case")


def model_run(tmp_path, corner="typical"):
    folder = tmp_path / "spec" / "model" / corner
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_model_command.log", folder / "command.log")
    shutil.copy(CASES / "datasheet_model_nf.csv", folder / "model_nf.csv")
    return folder


def test_model_bench_known_answer(tmp_path):
    model_run(tmp_path)
    m = datasheet.model_corner(tmp_path, "typical")
    assert m["figs"]["nf_error_db"] == 0.039 and m["figs"]["rin_p_ohm"] == 57.1 and m["figs"]["cin_ac_n_ff"] == 657.0
    assert list(m["curve"][1]) == [2.91, 2.70, 2.83]
    assert m["figs"]["x_n"] == 3.23 and m["figs"]["f_cs_1p5"] == 0.52 and m["figs"]["f_lin_0p8"] == 0.0319


def test_model_bench_missing_or_short_is_named(tmp_path):
    with pytest.raises(datasheet.Missing, match="no model bench at slow"):
        datasheet.model_corner(tmp_path, "slow")
    log = model_run(tmp_path) / "command.log"
    log.write_text("".join(l + "\n" for l in log.read_text().splitlines() if not l.startswith("cin_ac_p_ff")))
    with pytest.raises(datasheet.Missing, match="prints no cin_ac_p_ff"):
        datasheet.model_corner(tmp_path, "typical")
    (log.parent / "model_nf.csv").unlink()
    log.write_text((CASES / "datasheet_model_command.log").read_text())
    with pytest.raises(datasheet.Missing, match="NF table"):
        datasheet.model_corner(tmp_path, "typical")


def test_a_model_figure_printed_twice_fails(tmp_path):
    log = model_run(tmp_path) / "command.log"
    log.write_text(log.read_text() + "nf_error_db = 0.5\n")
    with pytest.raises(datasheet.DatasheetError, match="nf_error_db"):
        datasheet.model_corner(tmp_path, "typical")


# ---------------------------------------------------------------- the trim bench at a corner

def trim_folder(tmp_path, held="1011"):
    """A trim run folder (tests/test_montecarlo.py writes its raw files) with the figures the command prints."""
    folder = write_sample(tmp_path / "spec" / "trim" / "typical", None, held)
    k = figures_of(held, 1.0)
    gain = 20 * math.log10(2 * k["g"] * (1 - 0.05 * 1.7))                 # least at 2.5 GHz
    s11 = 20 * math.log10((k["z"] - 100) / (k["z"] + 100))
    with open(folder / "command.log", "a") as log:
        log.write(f"gain_min_db = {gain:.4g}\ns11_max_db = {s11:.4g}\n")
    return folder, k


def test_trim_corner_known_curves(tmp_path):
    folder, k = trim_folder(tmp_path)
    t = datasheet.trim_corner(folder)
    assert t["held"] == "1011"
    assert t["test_idd"]["0011"] == pytest.approx(9.81)           # 0.9 x (10 + 0.3 x 3) mA, the test phase
    i15 = int(np.argmin(abs(t["freq"] - 1.5e9)))
    assert t["nf"][i15] == pytest.approx(10 * math.log10(1 + k["a"]), abs=1e-9)
    assert t["nf"][-1] == pytest.approx(10 * math.log10(1 + 2 * k["a"]), abs=1e-9)
    assert t["gain"][0] == pytest.approx(20 * math.log10(2 * k["g"]), abs=1e-9)
    assert t["gain"][-1] < t["gain"][0]
    assert t["nf_code"]["0000"] == pytest.approx(10 * math.log10(1 + figures_of("0000", 1.0)["a"]), abs=1e-3)


def test_trim_corner_log_against_raw_fails(tmp_path):
    folder, _ = trim_folder(tmp_path)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("gain_min_db = ", "gain_min_db = 1"))
    with pytest.raises(datasheet.DatasheetError, match="gain_min_db"):
        datasheet.trim_corner(folder)


def test_trim_corner_missing_or_cut_raw_fails(tmp_path):
    folder, _ = trim_folder(tmp_path)
    raw = folder / "trim_noise_corner_1011.raw"
    raw.write_text(raw.read_text()[:300])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_corner(folder)
    raw.unlink()
    with pytest.raises(datasheet.Missing, match="trim_noise_corner_1011.raw"):
        datasheet.trim_corner(folder)


def test_missing_run_sections_are_named(tmp_path):
    with pytest.raises(datasheet.Missing, match="spec/enable/fast"):
        datasheet.corner_folder(tmp_path, "enable", "fast")
    with pytest.raises(datasheet.Missing, match="bench stab"):
        datasheet.bench_source(tmp_path, "stab")
    with pytest.raises(datasheet.Missing, match="report"):
        datasheet.read_report(tmp_path)
    with pytest.raises(datasheet.Missing):
        datasheet.png_commit("doc/datasheet_nothing.png")


def test_main_fails_on_a_run_that_is_not_there(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "none"), "--draft", str(tmp_path / "d" / "ds.md"),
                           "--out", str(tmp_path / "ds.md")]) == 1
    assert "report" in capsys.readouterr().err and not (tmp_path / "ds.md").exists()


# ---------------------------------------------------------------- sources

def cells(core_mark):
    return "".join(f"* {c}{core_mark if c == 'sienca_core' else ''}\n.subckt {c} a b\n.ends\n"
                   for c in ("sienca_core", "sienca_couple", "sienca_load", "sienca_bias", "sienca_pd"))


def test_sources_read_each_cell(tmp_path):
    (tmp_path / "cells.spice").write_text(cells(", extracted by the project"))
    src = datasheet.sources(tmp_path)
    assert src["sienca_core"] == "extracted" and src["sienca_bias"] == "schematic"
    assert datasheet.source_label(src) == "extracted core"
    (tmp_path / "cells.spice").write_text(cells(""))
    assert datasheet.source_label(datasheet.sources(tmp_path)) == "schematic"
    (tmp_path / "cells.spice").write_text(cells("").replace(".subckt sienca_pd", ".subckt other"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_label(datasheet.sources(tmp_path))


def test_a_bench_on_two_netlists_fails(tmp_path):
    for corner, mark in (("typical", ", extracted by the project"), ("fast", "")):
        d = tmp_path / "spec" / "ac" / corner
        d.mkdir(parents=True)
        (d / "cells.spice").write_text(cells(mark))
    with pytest.raises(datasheet.DatasheetError, match="different netlists"):
        datasheet.bench_source(tmp_path, "ac")


# ---------------------------------------------------------------- the run's tables and inputs

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NF over the band | at most 3.5 | 3.327 | dB | fast | 2.323 | 3.327 | met on the schematic |
| Gain | at least 12 | 13.96 | dB | fast | 13.96 | 14.33 | missed on the schematic |
"""


def test_table_known_and_garbled(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(TABLE)
    tab = datasheet.read_table(tmp_path)
    assert tab["NF over the band"]["worst"] == "3.327" and tab["Gain"]["status"] == "missed on the schematic"
    (tmp_path / "spec" / "table.md").write_text(TABLE.replace("| fast | 13.96 |", "| fast |"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(tmp_path)


def test_values_known_and_garbled(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnf,fast,3.327,dB,schematic\n")
    assert datasheet.read_values(tmp_path) == [("nf", "fast", 3.327, "dB")]
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnf,fast,,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_stale_inputs_in_both_orders(order):
    recorded = dict(list({"a.sp": "1", "b.sp": "2", "c.sp": "3"}.items())[::order])
    current = {"a.sp": "1", "b.sp": "9"}
    assert datasheet.stale_inputs(recorded, current) == ["b.sp", "c.sp"]
    assert datasheet.stale_inputs(recorded, dict(recorded)) == []


def test_pins_are_the_top_cells_ports(monkeypatch):
    assert [r[0] for r in datasheet.pins_rows()][:2] == ["inp, inn", "outp, outn"]
    monkeypatch.setattr(datasheet, "PINS", datasheet.PINS[:-1])
    with pytest.raises(datasheet.DatasheetError, match="pin table"):
        datasheet.pins_rows()


# ---------------------------------------------------------------- records and curves

RECORD = """# A record

Made by `make x` at commit abc1234 + uncommitted changes.

| a | b |
|---|---|
| 1 | 2 |
| 3 | 4 |

text

| c |
|---|
| 5 |
"""


def test_record_commit_and_tables():
    at, tables = datasheet.parse_record(RECORD, "x.md")
    assert at == "abc1234 + uncommitted changes"
    assert tables == [(["a", "b"], [["1", "2"], ["3", "4"]]), (["c"], [["5"]])]
    with pytest.raises(datasheet.DatasheetError, match="no commit"):
        datasheet.parse_record(RECORD.replace("at commit", "at"), "x.md")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_record(RECORD.replace("| 3 | 4 |", "| 3 |"), "x.md")


def test_a_missing_record_is_named():
    with pytest.raises(datasheet.Missing, match="doc/nothing.md"):
        datasheet.read_record("doc/nothing.md", "a record", "make nothing")


def test_s2p_known_answer_and_garble(tmp_path):
    f0, f1, s21, s11 = datasheet.s2p_figures(CASES / "datasheet_pad.s2p")
    assert (f0, f1) == (0.5e9, 3e9)
    assert s21 == pytest.approx(20 * math.log10(0.4), abs=1e-9) and s11 == pytest.approx(-20.0, abs=1e-9)
    (tmp_path / "bad.s2p").write_text("# GHz S MA R 50\n1 0.1 0 0.5\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.s2p_figures(tmp_path / "bad.s2p")


def test_envelope_keeps_the_extremes():
    t = np.linspace(0, 1, 10001)
    v = np.sin(2 * np.pi * 200 * t) * (t > 0.5)
    tt, lo, hi = datasheet.envelope(t, v, n=10)
    assert len(tt) == 10 and np.all(hi[:4] == 0) and np.all(lo[:4] == 0)
    assert hi[-1] == pytest.approx(1, abs=3e-3) and lo[-1] == pytest.approx(-1, abs=3e-3)   # 50 points a period
