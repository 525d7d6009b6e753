"""Short tests of the bench post-processing (sienca/post.py): the time average, the AC point pick, and the enable
bench's gains, window steps and worse code on synthetic raw files."""
import math
from pathlib import Path

import numpy as np
import pytest

from sienca import ngspice, post, rf

ROOT = Path(__file__).resolve().parents[1]


def test_mean_over_known_answer():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = 2.0 * t + 1.0                      # a ramp: its average over [a, b] is 2 (a + b) / 2 + 1
    assert post.mean_over(t, y, 0.5, 3.5) == pytest.approx(5.0, rel=1e-12)
    assert post.mean_over(t, y, 2.0, 4.0) == pytest.approx(7.0, rel=1e-12)


def test_mean_over_window_outside_raises():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(rf.MeasurementError):
        post.mean_over(t, t, 0.5, 1.5)
    with pytest.raises(rf.MeasurementError):
        post.mean_over(t, t, -0.1, 0.5)


def test_ac_point_pick():
    p = rf.Plot("t", "AC Analysis", {"frequency": np.array([1e9, 1.5e9, 2e9], dtype=complex),
                                      "v(x)": np.array([1, 2, 3], dtype=complex)})
    assert post.at(p, p["v(x)"], 1.5e9) == 2
    with pytest.raises(rf.MeasurementError):
        post.at(p, p["v(x)"], 1.7e9)


def test_read_figures_leaves_sentences_aside_only_when_asked():
    text = "picked code 1111: least model NF\npicked_code = 15\nnf_max_db = 3.204\n"
    assert post.read_figures(text, sentences=True) == {"picked_code": [15.0], "nf_max_db": [3.204]}
    with pytest.raises(rf.MeasurementError):
        post.read_figures(text)
    with pytest.raises(rf.MeasurementError):
        post.read_figures("nf_max_db = 3.2x\n", sentences=True)


# ---------------------------------------------------------------- enable bench

def write_raw(path, plotname, names, columns):
    """An ascii ngspice raw file of one plot: names[0] is the scale; complex columns are written 're,im'."""
    cplx = any(np.iscomplexobj(c) for c in columns)
    kinds = {"time": "time", "frequency": "frequency"}
    lines = ["Title: enable case", "Date: none", f"Plotname: {plotname}", f"Flags: {'complex' if cplx else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{kinds.get(n, 'voltage')}" for i, n in enumerate(names)]
    lines.append("Values:")
    fmt = (lambda x: f"{complex(x).real!r},{complex(x).imag!r}") if cplx else (lambda x: repr(float(x)))
    for p in range(len(columns[0])):
        lines.append(f" {p}\t{fmt(columns[0][p])}")
        lines += [f"\t{fmt(c[p])}" for c in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def enable_case(folder, code, gain_ac_db, amps, fine=50e-12):
    """The enable deck's two raw files for one code: AC gain gain_ac_db; a 1 mV EMF tone at F_RF and an output tone
    of amps[us] peak in the window ending `us` after the edge; steps of `fine` in the windows (or {us: step}), 1 ns
    elsewhere."""
    v_ac = 0.5 * 10 ** (gain_ac_db / 20)
    write_raw(folder / f"enable_{code}_ac.raw", "AC Analysis", ["frequency", "v(outp)", "v(outn)"],
              [np.array([post.F_RF], dtype=complex), np.array([v_ac / 2 + 0j]), np.array([-v_ac / 2 + 0j])])
    fine = fine if isinstance(fine, dict) else {us: fine for us in amps}
    t = [np.arange(0, 4.1e-6, 1e-9)]
    for us in amps:
        t_end = 0.1e-6 + us * 1e-6
        t.append(np.arange(t_end - 15e-9, t_end, fine[us]))
    t = np.unique(np.round(np.concatenate(t + [[4.1e-6]]), 18))
    a = np.select([t < 2e-6, t < 3.5e-6], [amps[1], amps[3]], amps[4])
    tone = np.sin(2 * np.pi * post.F_RF * t)
    write_raw(folder / f"enable_{code}_tran.raw", "Transient Analysis",
              ["time", "v(outp)", "v(outn)", "v(sp)", "v(sn)", "v(en)"],
              [t, 0.9 + a * tone / 2, 0.9 - a * tone / 2, 0.5e-3 * tone, -0.5e-3 * tone, np.full(len(t), 1.2)])


def test_longest_step_counts_the_steps_across_the_ends():
    t = np.array([0.0, 1.0, 2.0, 4.0, 5.0, 6.0])
    assert post.longest_step(t, 0.5, 1.5) == 1.0
    assert post.longest_step(t, 2.5, 3.5) == 2.0           # a window inside one step
    assert post.longest_step(t, 4.5, 6.0) == 1.0
    assert post.longest_step(t, 1.5, 4.5) == 2.0
    with pytest.raises(rf.MeasurementError):
        post.longest_step(t, 6.5, 7.0)


def test_enable_gains_known_answer(tmp_path):
    # EMF 1 mV: an output of 1 mV peak is 6.02 dB, 2 mV 12.04 dB; AC 18 dB
    enable_case(tmp_path, "0000", 18.0, {1: 1e-3, 3: 2e-3, 4: 2e-3})
    g = post.enable_gains(tmp_path, "0000")
    assert g["ac"] == pytest.approx(18.0, abs=1e-9)
    assert g[1] == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert g[3] == pytest.approx(20 * np.log10(4), abs=1e-3)
    assert g[4] == pytest.approx(20 * np.log10(4), abs=1e-3)


def test_enable_window_at_a_longer_step_or_missing_file_fails(tmp_path):
    enable_case(tmp_path, "0000", 18.0, {1: 1e-3, 3: 2e-3, 4: 2e-3}, fine={1: 50e-12, 3: 60e-12, 4: 50e-12})
    with pytest.raises(rf.MeasurementError, match="step in the window ending 3.1e-06"):
        post.enable_gains(tmp_path, "0000")
    with pytest.raises(FileNotFoundError):
        post.enable_gains(tmp_path, "1111")


@pytest.mark.parametrize("late", ["0000", "1111"])
def test_enable_judges_the_worse_code_either_way(tmp_path, capsys, late):
    # the late code reads 3 dB low at 1 us (its settle_db 3 dB), the other 0.5 dB; both 0.1 dB low at 4 us
    for code in post.ENDS:
        low = 3.0 if code == late else 0.5
        enable_case(tmp_path, code, 14.0, {us: 2e-3 * 10 ** ((14.0 - 12.0412 - d) / 20)
                                           for us, d in ((1, low), (3, 0.1), (4, 0.1))})
    post.enable(tmp_path)
    fig = post.read_figures(capsys.readouterr().out)
    assert fig["settle_db"][0] == pytest.approx(3.0, abs=2e-3)
    assert fig["settle_code"][0] == int(late, 2)
    assert fig["final_db"][0] == pytest.approx(0.1, abs=2e-3)
    assert fig[f"drift_{late}_db"][0] == pytest.approx(0.0, abs=1e-3)


# the enable deck's gate, step pilot, method and transient, on an RC of tau = 100 ps in place of the macro
PILOT_LINES = (".func onramp", "BGATE", "BPIL", "RPILS", "OPIL", "RPILL", ".model pilot", ".option method", "tran ")
STEP_DECK = """* the enable deck's time step on an RC
.param fa={fa}
{lines}
BT    in 0    v = 1m * v(gate) * sin(2 * 3.14159265358979 * {fa} * time)
R1    in out  100
C1    out 0   1p
.control
save v(in) v(out)
{tran}
write step.raw v(in) v(out)
.endc
.end
"""


def test_enable_deck_steps_50_ps_by_trapezoids_in_the_bursts_only(tmp_path):
    lines = [ln for ln in (ROOT / "benches" / "enable.sp").read_text().splitlines() if ln.startswith(PILOT_LINES)]
    assert [ln.split()[0] for ln in lines] == [".func", "BGATE", ".option", "BPIL", "RPILS", "OPIL", "RPILL",
                                               ".model", "tran", "tran"]
    deck = STEP_DECK.format(fa=post.F_RF, lines="\n".join(lines[:-2]), tran=lines[-1])
    ngspice.run(deck, tmp_path, "step")
    tran = rf.plot(rf.read_raw(tmp_path / "step.raw"), "transient")
    t, v_in, v_out = tran["time"].real, tran["v(in)"].real, tran["v(out)"].real
    # trapezoids at a step h answer an RC at tan: |H| = 1 / sqrt(1 + (tau (2 / h) tan(w h / 2))^2), 0.7213 here;
    # the RC itself 0.7277, backward Euler 0.658
    w, h, tau = 2 * math.pi * post.F_RF, post.ENABLE_STEP, 100e-12
    trap = 1 / math.sqrt(1 + (tau * 2 / h * math.tan(w * h / 2)) ** 2)
    for us in (1, 3, 4):
        t_end = 0.1e-6 + us * 1e-6
        assert post.longest_step(t, t_end - 70e-9, t_end) == pytest.approx(h, rel=1e-6)
        ratio = rf.tone_amplitude(t, v_out, post.F_RF, t_end) / rf.tone_amplitude(t, v_in, post.F_RF, t_end)
        assert ratio == pytest.approx(trap, rel=1e-3)
    assert post.longest_step(t, 0.1e-6, 0.2e-6) == pytest.approx(h, rel=1e-6)     # the start-up
    assert post.longest_step(t, 1.5e-6, 2.5e-6) == pytest.approx(1e-9, rel=1e-6)  # between bursts: tmax


# ---------------------------------------------------------------- bias_supply: the reference's supply sensitivity

def supply_op(vdd, iref, cg=150e-6, cs=180e-6):
    """{vector: array} of the bias_supply deck at one supply: I_ref in XMNA, the replicas split over their fingers
    (PSP's sign: the nMOS drain current positive)."""
    op = {"v(vdd)": np.array([vdd])}
    for group, total in (("iref", iref), ("cg", cg), ("cs", cs)):
        names = post.SUPPLY_GROUPS[group]
        for n in names:
            op[f"@n.xdut.xbias.{n.lower()}.nsg13_lv_nmos[ids]"] = np.array([total / len(names)])
    return op


def test_supply_figures_known_answer():
    got = post.supply_figures(supply_op(1.08, 70e-6), supply_op(1.32, 77e-6, cs=198e-6))
    assert got["iref_lo_ua"] == pytest.approx(70.0) and got["iref_hi_ua"] == pytest.approx(77.0)
    assert got["iref_supply_pct"] == pytest.approx(10.0)               # 77 / 70 - 1
    assert got["iref_supply_pct_per_v"] == pytest.approx(10.0 / 0.24)
    assert got["cg_supply_pct"] == pytest.approx(0.0, abs=1e-9)
    assert got["cs_supply_pct"] == pytest.approx(10.0)                 # 198 / 180 - 1, over the four fingers
    assert got["iref_supply_abs_pct"] == pytest.approx(10.0)


def test_supply_figures_sign_follows_the_current():
    got = post.supply_figures(supply_op(1.08, 77e-6), supply_op(1.32, 70e-6))
    assert got["iref_supply_pct"] == pytest.approx(-100 * 7 / 77)
    assert got["iref_supply_abs_pct"] == pytest.approx(100 * 7 / 77)      # a fall judged as a rise of its size


@pytest.mark.parametrize("lo, hi", [(supply_op(1.08, 0.1e-6), supply_op(1.32, 70e-6)),      # never started
                                    (supply_op(1.08, 70e-6), supply_op(1.32, 0.1e-6)),
                                    (supply_op(1.2, 70e-6), supply_op(1.2, 71e-6)),          # one supply twice
                                    (supply_op(1.32, 70e-6), supply_op(1.08, 71e-6))])       # ends swapped
def test_supply_figures_refuse_a_run_they_cannot_judge(lo, hi):
    with pytest.raises(rf.MeasurementError):
        post.supply_figures(lo, hi)


@pytest.mark.parametrize("garble", [None, np.array([]), np.array([np.nan])])
def test_supply_figures_missing_or_garbled_vector_fails(garble):
    hi = supply_op(1.32, 70e-6)
    key = "@n.xdut.xbias.xmcs2.nsg13_lv_nmos[ids]"
    if garble is None:
        del hi[key]
    else:
        hi[key] = garble
    with pytest.raises(rf.MeasurementError):
        post.supply_figures(supply_op(1.08, 70e-6), hi)


def test_bias_supply_missing_raw_fails(tmp_path):
    with pytest.raises((rf.MeasurementError, rf.RawFileError, OSError)):
        post.bias_supply(tmp_path)
