"""Tests of sienca.rf against known answers: resistive pads simulated by ngspice (tests/cases/rf_*.sp), a cubic
two-tone fixture, synthetic signals and raw files damaged on purpose."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sienca import ngspice, rf  # noqa: E402

CASES = ROOT / "tests" / "cases"
K = 10 ** (6 / 20)                                # voltage ratio of the 6 dB pads
RSER, RSH = 50 * (K - 1) / (K + 1), 100 * K / (K * K - 1)   # per-leg series and half-shunt arms, as in the decks


def nf_pad_db(temp_c):
    """NF of a matched pad of power loss K^2 at temp_c with the source counted at 290 K."""
    return 10 * math.log10(1 + (K * K - 1) * (temp_c + 273.15) / 290)


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    """raw(deck, file=None): the plots of tests/cases/<deck>.sp's raw file, run once per module."""
    folder = tmp_path_factory.mktemp("rf")
    done = set()

    def read(deck, file=None):
        if deck not in done:
            ngspice.run((CASES / f"{deck}.sp").read_text(), folder, deck)
            done.add(deck)
        return rf.read_raw(folder / (file or f"{deck}.raw"))
    read.folder = folder
    return read


# ---------------------------------------------------------------- noise figure, gain, match

@pytest.mark.parametrize("deck, temp_c", [("rf_pad_t0", 16.85), ("rf_pad", 27), ("rf_pad_hot", 85)])
def test_pad_noise_figure_counts_the_source_at_290k(raw, deck, temp_c):
    freq, nf = rf.noise_figure_db(rf.plot(raw(deck), "noise"), temp_c=temp_c)
    assert len(freq) == 5 and freq[0] == pytest.approx(0.8e9) and freq[-1] == pytest.approx(2.5e9)
    assert nf == pytest.approx(nf_pad_db(temp_c), abs=1e-6)
    assert nf_pad_db(16.85) == pytest.approx(6.0, abs=1e-9)      # at 290 K the NF of a pad is its loss


def test_ascii_and_binary_give_the_same_plots(raw):
    binary, ascii_ = raw("rf_pad"), raw("rf_pad", "rf_pad_ascii.raw")
    assert [p.name for p in binary] == [p.name for p in ascii_] == ["AC Analysis", "Noise Spectral Density Curves"]
    for b, a in zip(binary, ascii_):
        assert list(b.vectors) == list(a.vectors) and b.scale == a.scale == "frequency"
        for name in b.vectors:
            assert np.iscomplexobj(b.vectors[name]) == (b.name == "AC Analysis")
            np.testing.assert_allclose(a.vectors[name], b.vectors[name], rtol=1e-12, atol=1e-30)


def test_matched_pad_gain_and_match(raw):
    ac = rf.plot(raw("rf_pad"), "AC")
    np.testing.assert_allclose(rf.gain_db(ac), -6.0, atol=1e-9)
    np.testing.assert_allclose(rf.zin(ac), 100.0, atol=1e-9)
    assert np.all(rf.s11_db(rf.zin(ac)) < -100)


def test_mismatched_pad_gain_and_s11(raw):
    ac = rf.plot(raw("rf_pad_mismatch"), "AC")
    r1, r2, rl = 2 * RSER, 2 * RSH, 300.0              # the pad's differential half circuit
    z = r1 + r2 * (r1 + rl) / (r2 + r1 + rl)
    vout = z / (z + 100) * (z - r1) / z * rl / (r1 + rl)  # emf 1 V
    np.testing.assert_allclose(rf.zin(ac), z, rtol=1e-9)
    np.testing.assert_allclose(rf.s11_db(rf.zin(ac)), 20 * math.log10((z - 100) / (z + 100)), atol=1e-9)
    assert rf.s11_db(rf.zin(ac))[0] == pytest.approx(-18.02, abs=0.01)
    np.testing.assert_allclose(rf.gain_db(ac), 20 * math.log10(vout / 0.5), atol=1e-9)
    _, nf = rf.noise_figure_db(rf.plot(raw("rf_pad_mismatch"), "noise"), temp_c=27)
    np.testing.assert_allclose(nf, nf_pad_db(27), atol=1e-6)   # a passive pad's NF does not depend on its load


def test_swapped_input_pair_gives_the_same_figures(raw):
    straight, swapped = raw("rf_pad"), raw("rf_pad_swapped")
    a, b = rf.plot(straight, "AC"), rf.plot(swapped, "AC")
    np.testing.assert_allclose(b["v(outp)"] - b["v(outn)"], -(a["v(outp)"] - a["v(outn)"]), rtol=1e-12)
    np.testing.assert_allclose(rf.gain_db(b), rf.gain_db(a), atol=1e-9)
    np.testing.assert_allclose(rf.zin(b), rf.zin(a), rtol=1e-9)
    np.testing.assert_allclose(rf.noise_figure_db(rf.plot(swapped, "noise"), temp_c=27)[1],
                               rf.noise_figure_db(rf.plot(straight, "noise"), temp_c=27)[1], atol=1e-9)


def test_noise_shares_add_up_and_follow_the_arms(raw):
    noise = rf.plot(raw("rf_pad"), "noise")
    shares = rf.noise_shares(noise)
    assert sorted(shares) == [f"r.xpad.r{i}{s}" for i in (1, 2, 3) for s in "np"]
    np.testing.assert_allclose(sum(shares.values()), 1.0, rtol=1e-9)
    np.testing.assert_allclose(shares["r.xpad.r1p"], shares["r.xpad.r1n"], rtol=1e-9)
    # r3p's noise emf sees RL + Zout = 200 ohm, so it gives (1/2)^2 4kT RSER = kT RSER at the output; the source
    # (4kT 100 ohm, voltage gain 1/(2K)) gives 100 kT / K^2, and the pad (K^2 - 1) times that
    np.testing.assert_allclose(shares["r.xpad.r3p"], RSER * K ** 2 / (100 * (K ** 2 - 1)), rtol=1e-6)
    for name in [n for n in noise.vectors if n.startswith("onoise_r.xpad.r2n")]:
        del noise.vectors[name]                             # an element lost: the rest no longer adds up
    with pytest.raises(rf.MeasurementError, match="add up"):
        rf.noise_shares(noise)


def test_negative_density_or_missing_source_raises(raw):
    noise = rf.plot(raw("rf_pad"), "noise")
    for name in ("onoise_spectrum", "onoise_rsp"):
        flipped = rf.Plot(noise.title, noise.name, dict(noise.vectors))
        flipped.vectors[name] = -flipped.vectors[name]
        with pytest.raises(rf.MeasurementError, match="negative"):
            rf.noise_figure_db(flipped, temp_c=27)
    missing = rf.Plot(noise.title, noise.name, {k: v for k, v in noise.vectors.items() if k != "onoise_rsn"})
    with pytest.raises(rf.MeasurementError, match="onoise_rsn"):
        rf.noise_figure_db(missing, temp_c=27)
    with pytest.raises(rf.MeasurementError, match="onoise_rsn"):
        rf.noise_shares(missing)
    with pytest.raises(TypeError):
        rf.noise_figure_db(noise)                           # no silent default temperature


# ---------------------------------------------------------------- stability

def test_s11_of_known_loads_and_of_a_nan():
    # 300 and 33.3 ohm against 100 ohm: |Gamma| = 0.5 with either sign; a NaN must stay NaN, never -100 dB
    np.testing.assert_allclose(rf.s11_db(np.array([300.0, 100 / 3])), 20 * math.log10(0.5), atol=1e-12)
    assert rf.s11_db(np.array([[300.0]])).shape == (1, 1)
    with np.errstate(invalid="ignore"):
        assert np.isnan(rf.s11_db(np.array([np.nan + 0j, 120.0]))[0])


def test_z_to_s_takes_one_real_z0():
    z = np.tile(np.array([[150, 100], [100, 150]], dtype=complex), (2, 1, 1))
    with pytest.raises(ValueError):
        rf.z_to_s(z, 100 + 10j)
    with pytest.raises(ValueError):
        rf.z_to_s(z, -100)
    with pytest.raises(ValueError, match="shape"):
        rf.z_to_s(z[:, :1, :], 100)


def test_mu_of_the_matched_pad_is_k_squared(raw):
    z = rf.z_from_runs(*raw("rf_mu_pad"))
    np.testing.assert_allclose(z[:, 0, 0], 2 * RSER + 2 * RSH, rtol=1e-9)
    np.testing.assert_allclose(z[:, 1, 0], 2 * RSH, rtol=1e-9)
    np.testing.assert_allclose(rf.z_to_s(z), skrf.network.z2s(z, 100.0), atol=1e-12)
    np.testing.assert_allclose(rf.mu_from_z(z), K ** 2, rtol=1e-6)   # S11 = S22 = 0, |S21 S12| = 1/K^2


def test_mu_of_a_negative_resistance_is_below_one(raw):
    plots = raw("rf_mu_negres")
    with pytest.raises(rf.MeasurementError):
        rf.plot(plots, "AC")                                 # two AC plots: picking one by name is ambiguous
    mu = rf.mu_from_z(rf.z_from_runs(*plots))
    assert np.all(mu < 1) and mu[0] == pytest.approx(0.7962, abs=1e-4)


def test_mu_with_ports_exchanged_is_mu_seen_from_port_2():
    # S11 = 0.5, S12 = 0.1, S21 = 2, S22 = 0: Delta = -0.2, by hand
    # mu  = (1 - 0.25) / (|0 - 0.5 (-0.2)| + 0.2) = 0.75 / 0.3 = 2.5
    # mu' = (1 - 0) / (|0.5 - 0| + 0.2) = 1 / 0.7
    s = np.array([[[0.5, 0.1], [2.0, 0.0]]], dtype=complex)
    z = 100 * (np.eye(2) + s) @ np.linalg.inv(np.eye(2) - s)
    exchanged = z[:, ::-1, ::-1]
    assert rf.mu_from_z(z)[0] == pytest.approx(2.5, rel=1e-12)
    assert rf.mu_from_z(exchanged)[0] == pytest.approx(1 / 0.7, rel=1e-12)


# ---------------------------------------------------------------- tones

def stepped_tone(first, second, f=1e9, seed=1):
    """0.2 V DC + a tone at f whose amplitude steps from `first` to `second` at 25 periods, plus 10 % second
    harmonic, on a seeded non-uniform time grid (steps of 0.02 to 0.1 period) from 0 to 50 periods."""
    period = 1 / f
    steps = np.random.default_rng(seed).uniform(0.02, 0.1, 1000) * period
    t = np.concatenate([[0], np.cumsum(steps)])
    t = np.append(t[t < 50 * period], 50 * period)
    a = np.where(t < 25 * period, first, second)
    return t, 0.2 + a * np.sin(2 * np.pi * f * t) + 0.1 * a * np.cos(4 * np.pi * f * t)


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_tone_amplitude_in_two_windows_either_order(first, second):
    t, v = stepped_tone(first, second)
    ends = {25e-9: first, 50e-9: second}
    for order in (list(ends), list(ends)[::-1]):
        for t_end in order:
            assert rf.tone_amplitude(t, v, 1e9, t_end) == pytest.approx(ends[t_end], rel=1e-3)


def test_tone_window_outside_the_data_or_too_sparse_raises():
    t, v = stepped_tone(0.3, 0.7)
    with pytest.raises(rf.MeasurementError, match="not inside"):
        rf.tone_amplitude(t, v, 1e9, 15e-9, cycles=20)      # would start at -5 ns
    with pytest.raises(rf.MeasurementError, match="not inside"):
        rf.tone_amplitude(t, v, 1e9, 51e-9)
    with pytest.raises(rf.MeasurementError, match="points per period"):
        rf.tone_amplitude(t[::4], v[::4], 1e9, 50e-9)


def test_iip3_of_a_cubic_from_ngspice(raw):
    tran = rf.plot(raw("rf_twotone"), "Transient")
    iip3, amp = rf.iip3_dbm(tran["time"], tran["v(out)"], 1.00e9, 1.01e9, 0, 100e-9, pin_dbm=-10)
    assert iip3 == pytest.approx(-10 + 10 * math.log10(0.0955 / 0.0015), abs=1e-3)
    assert amp["f1"] == pytest.approx(0.0955, rel=1e-5) and amp["2f2-f1"] == pytest.approx(0.0015, rel=1e-5)
    with pytest.raises(rf.MeasurementError, match="whole number"):
        rf.iip3_dbm(tran["time"], tran["v(out)"], 1.00e9, 1.01e9, 0, 95e-9, pin_dbm=-10)


# fundamentals 1 V at f1 and 0.5 V at f2; each side is Pin + 20 log10(fund / im3) / 2 with its adjacent tone:
# 2f1-f2 against f1, 2f2-f1 against f2; the lower side is the answer
@pytest.mark.parametrize("im3_low, im3_high, worst_db", [(1e-2, 1e-3, 20.0), (1e-3, 1e-2, 10 * math.log10(50)),
                                                          (1e-3, 1e-4, 30.0), (1e-4, 1e-3, 10 * math.log10(500))])
def test_iip3_takes_the_lower_side(im3_low, im3_high, worst_db):
    f1, f2 = 1.00e9, 1.01e9
    t = np.linspace(0, 200e-9, 40001)
    v = (np.cos(2 * np.pi * f1 * t) + 0.5 * np.cos(2 * np.pi * f2 * t)
         + im3_low * np.cos(2 * np.pi * (2 * f1 - f2) * t) + im3_high * np.sin(2 * np.pi * (2 * f2 - f1) * t))
    iip3, amp = rf.iip3_dbm(t, v, f1, f2, 50e-9, 150e-9, pin_dbm=-30)
    assert iip3 == pytest.approx(-30 + worst_db, abs=1e-6)
    assert amp["f2"] == pytest.approx(0.5, rel=1e-6)
    assert amp["2f1-f2"] == pytest.approx(im3_low, rel=1e-6) and amp["2f2-f1"] == pytest.approx(im3_high, rel=1e-6)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_in_both_orders(values):
    assert rf.worst(values, "max") == 3.0 and rf.worst(values, "min") == 1.0
    with pytest.raises(rf.MeasurementError):
        rf.worst(values + [float("nan")], "max")
    with pytest.raises(ValueError):
        rf.worst(values, "mean")


# ---------------------------------------------------------------- damaged raw files

def damaged(data, how):
    """The raw file bytes `data` damaged one way."""
    binary = b"Binary:\n" in data
    start = data.index(b"Binary:\n" if binary else b"Values:\n") + 8
    points = data[data.index(b"No. Points:"):].split(b"\n")[0]
    return {
        "cut at the end": data[:-5],
        "cut in the data": data[:start + 30],
        "cut in the header": data[:start - 30],
        "one point more": data.replace(points, points[:-1] + str(int(points[-1:]) + 1).encode(), 1),
        "one point less": data.replace(points, points[:-1] + str(int(points[-1:]) - 1).encode(), 1),
        "flags": data.replace(b"Flags: complex", b"Flags: compleks", 1),
        "variable line": data.replace(b"\t1\tv(inp)", b"\t2\tv(inp)", 1),
        "header word": data.replace(b"Variables:\n", b"Variable:\n", 1),
        "a number": (data[:start + 8] + b"\xff" * 8 + data[start + 16:]) if binary
        else data[:start].__add__(data[start:].replace(b"e+08", b"x+08", 1)),
        "trailing garbage": data + b"Garbage\n",
    }[how]


HOWS = ["cut at the end", "cut in the data", "cut in the header", "one point more", "one point less", "flags",
        "variable line", "header word", "a number", "trailing garbage"]


@pytest.mark.parametrize("how", HOWS)
@pytest.mark.parametrize("file", ["rf_pad.raw", "rf_pad_ascii.raw"])
def test_damaged_raw_file_raises(raw, tmp_path, file, how):
    raw("rf_pad")
    data = (raw.folder / file).read_bytes()
    assert len(rf.read_raw(raw.folder / file)) == 2             # the undamaged file reads
    bad = damaged(data, how)
    assert bad != data
    (tmp_path / file).write_bytes(bad)
    with pytest.raises(rf.RawFileError):
        rf.read_raw(tmp_path / file)
