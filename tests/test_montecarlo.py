# ==============================================================================================================
# test_montecarlo: the mismatch record's reading and statistics
# ==============================================================================================================
"""Short tests of sienca/montecarlo.py on run folders written here: known figures, worst seeds, broken runs."""
import math
import shutil

import numpy as np
import pytest

from sienca import devices, montecarlo, trim

ROOT = montecarlo.ROOT
FREQ = np.linspace(*trim.BAND[:2], trim.BAND[2])
T290 = 290.0 - 273.15                    # C: the source is at T0, so NF is (N_tot / N_src) in dB


# ---------------------------------------------------------------- a run folder written here

def raw_text(plotname, names, columns, complex_=False):
    """An ngspice ascii raw file of one plot: names[0] is the scale; columns are arrays of one length."""
    n = len(columns[0])
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}", f"Flags: {'complex' if complex_ else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    fmt = (lambda v: f"{complex(v).real!r},{complex(v).imag!r}") if complex_ else (lambda v: repr(float(v)))
    for p in range(n):
        for i, col in enumerate(columns):
            lines.append((f" {p}\t" if i == 0 else "\t") + fmt(col[p]))
    return "\n".join(lines) + "\n"


def figures_of(code, scale):
    """The known figures of one code of a sample: F - 1 = a (1 + ((f - 1.5 GHz) / 1 GHz)^2), so the worst NF is
    at 2.5 GHz, 10 log10(1 + 2a); gain 20 log10(2 g) with g falling with f; Rin constant; idd; headroom."""
    c = int(code, 2)
    return dict(a=scale * (0.8 - 0.02 * c), g=3.0 + 0.1 * c, z=150.0 - c, idd=10e-3 + 0.3e-3 * c,
                vds3=0.30 - 0.005 * c * scale)


def write_sample(folder, seed, held, scale=1.0, log_nf_error=0.0):
    """A sample folder as signoff and the trim command leave it, with known figures for each code: the test
    phase's supply current (0.9 of the corner's) and AC run, the corner phase's operating point, AC and noise."""
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(
        f"* typical sample {seed}\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib "
        f"res_typ_mismatch\n" + (f".option seed={seed} \n" if seed else "") + f".temp {T290!r}\n.param vdd=1.2\n")
    core = (ROOT / "netlist" / "sienca_core.sp").read_text()
    (folder / "cells.spice").write_text("* The cells of bench trim\n* sienca_core, extracted by the project\n" + core)
    groups = devices.core_groups(folder / "cells.spice")
    log = ["held code: a sentence the reader leaves aside"]
    chunks = trim.probe_chunks(devices.probes(groups) + list(trim.EXTRA))
    for code in trim.CODES:
        k = figures_of(code, scale)
        g = k["g"] * (1 - 0.05 * (FREQ - FREQ[0]) / 1e9)
        ac = raw_text("AC Analysis", ["frequency", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vsrc)"],
                      [FREQ, k["z"] / 2 * np.ones_like(FREQ), -k["z"] / 2 * np.ones_like(FREQ), g / 2, -g / 2,
                       -np.ones_like(FREQ)], complex_=True)
        (folder / f"trim_op_test_{code}.raw").write_text(raw_text("Operating Point", ["v(vdd)", "i(vdd)"],
                                                                  [[1.2], [-0.9 * k["idd"]]]))
        (folder / f"trim_ac_test_{code}.raw").write_text(ac)
        (folder / f"trim_op_corner_{code}.raw").write_text(raw_text("Operating Point", ["v(vdd)", "i(vdd)"],
                                                                    [[1.2], [-k["idd"]]]))
        for i, chunk in enumerate(chunks):
            values = []
            for name in chunk:
                if name.endswith("[vds]"):
                    values.append([k["vds3"] if ".xm3." in name else 0.3])
                elif name.endswith("[vdss]"):
                    values.append([0.1])
                else:
                    values.append([1e-3])
            (folder / f"trim_op_corner_{code}_{i}.raw").write_text(raw_text("Operating Point", chunk, values))
        (folder / f"trim_ac_corner_{code}.raw").write_text(ac)
        n_src = 1e-18
        f_minus_1 = k["a"] * (1 + ((FREQ - 1.5e9) / 1e9) ** 2)
        noise = [FREQ, np.sqrt(n_src * (1 + f_minus_1)), np.sqrt(n_src / 2) * np.ones_like(FREQ),
                 np.sqrt(n_src / 2) * np.ones_like(FREQ)]
        (folder / f"trim_noise_corner_{code}.raw").write_text(raw_text(
            "Noise Spectral Density Curves", ["frequency", "onoise_spectrum", "onoise_rsp", "onoise_rsn"], noise))
        log.append(f"test_idd_code_{code}_ma = {0.9e3 * k['idd']:.4g}")
        log.append(f"nf_code_{code}_db = {10 * math.log10(1 + k['a']) + log_nf_error:.4g}")
    log.append(f"held_code = {int(held, 2)}")
    log.append(f"nf_max_db = {10 * math.log10(1 + 2 * figures_of(held, scale)['a']):.4g}")
    (folder / "command.log").write_text("\n".join(log) + "\n")
    return folder


def write_run(base, scales, held="1000"):
    """A run folder: the nominal run and one sample a scale (seeds 1, 2 ...)."""
    trims = base / "spec" / "trim"
    write_sample(trims / "typical", None, held)
    for seed, scale in enumerate(scales, start=1):
        write_sample(trims / f"typical_sample_{seed}", seed, held, scale)
    return base


# ---------------------------------------------------------------- one sample

def test_a_sample_reads_its_known_figures(tmp_path):
    s = montecarlo.read_sample(write_sample(tmp_path / "s", 7, "1011"))
    assert (s["seed"], s["held"], s["core"], s["vdd"]) == (7, "1011", "extracted", 1.2)
    assert s["sections"] == ("mos_tt_mismatch", "res_typ_mismatch")
    p, top = s["codes"]["1011"], s["codes"]["1111"]
    k, kt = figures_of("1011", 1.0), figures_of("1111", 1.0)
    assert p["nf"] == pytest.approx(10 * math.log10(1 + 2 * k["a"]), abs=1e-6)        # at 2.5 GHz
    assert top["nf"] == pytest.approx(10 * math.log10(1 + 2 * kt["a"]), abs=1e-6)
    assert p["gain"] == pytest.approx(20 * math.log10(2 * k["g"] * (1 - 0.05 * 1.7)), abs=1e-6)   # at 2.5 GHz
    assert p["s11"] == pytest.approx(20 * math.log10((k["z"] - 100) / (k["z"] + 100)), abs=1e-6)
    assert p["idd"] == pytest.approx(1e3 * k["idd"], rel=1e-9)
    assert p["test_idd"] == pytest.approx(0.9e3 * k["idd"], rel=1e-9)
    assert (p["headroom"], p["headroom_device"]) == (pytest.approx(1e3 * (k["vds3"] - 0.1)), "M3")


def test_a_log_that_disagrees_with_the_raw_files_fails(tmp_path):
    folder = write_sample(tmp_path / "s", 1, "1000", log_nf_error=0.05)
    with pytest.raises(montecarlo.RecordError, match="nf_code_0000_db"):
        montecarlo.read_sample(folder)


@pytest.mark.parametrize("how", ["cut", "garble", "remove"])
def test_an_unreadable_raw_file_fails(tmp_path, how):
    folder = write_sample(tmp_path / "s", 1, "1000")
    raw = folder / "trim_noise_corner_1111.raw"
    text = raw.read_text()
    if how == "cut":
        raw.write_text(text[: len(text) // 2])
    elif how == "garble":
        raw.write_text(text.replace("Values:", "Valeurs:"))
    else:
        raw.unlink()
    with pytest.raises(montecarlo.RecordError):
        montecarlo.read_sample(folder)


def test_a_log_without_one_held_code_fails(tmp_path):
    folder = write_sample(tmp_path / "s", 1, "1000")
    log = folder / "command.log"
    log.write_text(log.read_text().replace("held_code = 8\n", ""))
    with pytest.raises(montecarlo.RecordError, match="held_code"):
        montecarlo.read_sample(folder)
    log.write_text(log.read_text() + "held_code = 8\nheld_code = 9\n")
    with pytest.raises(montecarlo.RecordError, match="held_code"):
        montecarlo.read_sample(folder)


def test_a_log_whose_test_current_disagrees_fails(tmp_path):
    folder = write_sample(tmp_path / "s", 1, "1000")
    log = folder / "command.log"
    log.write_text(log.read_text().replace("test_idd_code_0011_ma = 9.81", "test_idd_code_0011_ma = 10.9"))
    with pytest.raises(montecarlo.RecordError, match="test_idd_code_0011_ma"):
        montecarlo.read_sample(folder)


def test_header_needs_one_temperature(tmp_path):
    folder = write_sample(tmp_path / "s", 1, "1000")
    head = folder / "header.spice"
    head.write_text(head.read_text().replace(".temp", "* temp"))
    with pytest.raises(montecarlo.RecordError, match="temp"):
        montecarlo.header_figures(folder)


def test_netlist_source_reads_the_cell_marker():
    core = "* sienca_core\n.subckt sienca_core a b\n.ends\n"
    assert montecarlo.netlist_source("* sienca_core, extracted by the project\n" + core, "sienca_core", "x") == \
        "extracted"
    assert montecarlo.netlist_source(core, "sienca_core", "x") == "schematic"
    with pytest.raises(montecarlo.RecordError):
        montecarlo.netlist_source("* sienca_bias\n.subckt sienca_bias a\n.ends\n", "sienca_core", "x")


# ---------------------------------------------------------------- statistics

def test_spread_known_answer():
    mean, sigma, worst, label = montecarlo.spread([1.0, 2.0, 3.0, 4.0], [11, 12, 13, 14], "max")
    assert (mean, worst, label) == (2.5, 4.0, 14)
    assert sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)        # n - 1: sum of squares 5 over 3


@pytest.mark.parametrize("values, labels", [([3.1, 2.9, 3.4], [1, 2, 3]), ([3.4, 2.9, 3.1], [3, 2, 1])])
def test_spread_worst_in_both_orders(values, labels):
    assert montecarlo.spread(values, labels, "max")[2:] == (3.4, 3)
    assert montecarlo.spread(values, labels, "min")[2:] == (2.9, 2)


def test_spread_needs_two_finite_values():
    with pytest.raises(montecarlo.RecordError):
        montecarlo.spread([3.0], [1], "max")
    with pytest.raises(ValueError):
        montecarlo.spread([3.0, float("nan")], [1, 2], "max")


@pytest.mark.parametrize("scales, worst_seed", [((1.0, 1.2, 0.9), 2), ((1.2, 0.9, 1.0), 1)])
def test_run_worst_seeds_in_both_orders(tmp_path, scales, worst_seed):
    samples, nominal = montecarlo.read_run(write_run(tmp_path / "run", scales), len(scales))
    stats = montecarlo.summary(samples, "run")
    best_seed = 1 + scales.index(min(scales))
    assert stats["nf", "held"][3] == worst_seed                     # the largest a: the worst NF
    assert stats["headroom", "1111"][3] == worst_seed                 # and the least vds of M3
    assert stats["nf", "1111"][2] == pytest.approx(10 * math.log10(1 + 2 * figures_of("1111", max(scales))["a"]))
    assert stats["gain", "held"][2] == pytest.approx(samples[0]["codes"]["1000"]["gain"])   # equal on every seed
    assert nominal["seed"] is None and best_seed != worst_seed


def test_run_with_a_missing_or_extra_sample_fails(tmp_path):
    run = write_run(tmp_path / "run", (1.0, 1.1, 0.9))
    with pytest.raises(montecarlo.RecordError, match="beyond"):
        montecarlo.read_run(run, 2)
    (run / "spec" / "trim" / "typical_sample_2" / "header.spice").rename(run / "moved")
    with pytest.raises(montecarlo.RecordError, match="header.spice"):
        montecarlo.read_run(run, 3)
    shutil.rmtree(run / "spec" / "trim" / "typical_sample_2")
    with pytest.raises(montecarlo.RecordError, match=r"samples \[2\]"):
        montecarlo.read_run(run, 3)


def test_the_record_names_its_run_and_held_codes(tmp_path):
    run = write_run(tmp_path / "run", (1.0, 1.2), held="1011")
    samples, nominal = montecarlo.read_run(run, 2)
    doc = tmp_path / "mc.md"
    montecarlo.write_doc(samples, nominal, run, "abc1234", doc, "abc1234")
    text = doc.read_text()
    assert "at commit abc1234:" in text and "(read again at" not in text
    assert "| 1011 | 2 |" in text and "sienca_core extracted" in " ".join(text.split())
    assert "| NF, worst over 0.8-2.5 GHz | held |" in text
    # the test condition's power of each die: 1.2 V x 0.9 x (10 + 0.3 x 11) mA = 14.36 mW
    assert "most 14.36 mW" in text


def test_power_count_in_milliwatts():
    samples = [{"seed": 1, "held": "1000", "codes": {"1000": {"idd": 16.0}, "1111": {"idd": 17.0}}},
               {"seed": 2, "held": "1000", "codes": {"1000": {"idd": 15.0}, "1111": {"idd": 16.5}}}]
    at_top = montecarlo.over_power(samples, lambda s: "1111", 1.2, 20.0)          # 20.4 and 19.8 mW
    assert at_top == [1]
    assert montecarlo.over_power(samples, lambda s: s["held"], 1.2, 20.0) == []   # 19.2 and 18 mW
    assert montecarlo.over_power(samples, lambda s: "1111", 1.2, 19.0) == [1, 2]
