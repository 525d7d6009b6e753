# ==============================================================================================================
# test_linearity: the 1 dB compression point against known answers
# ==============================================================================================================
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sienca import linearity, ngspice, rf  # noqa: E402

CASES = ROOT / "tests" / "cases"
A1, A3 = 5.6, 22.4                                    # tests/cases/lin_cubic.sp
P1DB_CUBIC = 10 * math.log10(5 * (1 - 10 ** -0.05) / 3)   # -7.417 dBm: 4 A^2 / (8 x 100 ohm) in mW


@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    """Folder of tests/cases/lin_cubic.sp's raw files: the p1db deck's sweep through a cubic."""
    folder = tmp_path_factory.mktemp("lin")
    ngspice.run((CASES / "lin_cubic.sp").read_text(), folder, "lin_cubic")
    return folder


# ---------------------------------------------------------------- known answers

def test_levels_and_emf():
    assert linearity.emf_peak(-25) == pytest.approx(50.3e-3, rel=1e-3)      # benches/iip3.sp's tone
    assert linearity.available_dbm(linearity.emf_peak(-7.5)) == pytest.approx(-7.5, abs=1e-12)


def test_cubic_through_ngspice(cubic):
    r = linearity.p1db_figures(cubic)
    assert r["g_ac_db"] == pytest.approx(20 * math.log10(A1), abs=1e-6)
    assert r["g_ref_db"] == pytest.approx(20 * math.log10(A1), abs=1e-3)   # -40 dBm: 0.0005 dB compressed
    assert r["p1db_dbm"] == pytest.approx(P1DB_CUBIC, abs=0.05)           # linear in dB over 1 dB steps
    assert P1DB_CUBIC == pytest.approx(-7.417, abs=1e-3)
    a = linearity.emf_peak(r["p1db_dbm"]) / 2                          # v_in peak at P1dB
    assert r["vout_p1db_v"] == pytest.approx(A1 * a * 10 ** (-1 / 20), rel=1e-4)


def test_compression_point_piecewise():
    # target 15 - 1 = 14 between -10 dBm (14.5) and -5 dBm (13.5): -10 + 0.5 / 1.0 x 5 = -7.5
    pin, gain = [-30, -20, -10, -5, 0], [15.0, 15.0, 14.5, 13.5, 12.0]
    assert linearity.compression_point(pin, gain) == (pytest.approx(-7.5, abs=1e-12), 15.0, 3)


def test_compression_point_after_expansion():
    # expansion to 15.3 dB first; 14 dB crossed between -5 (14.2) and 0 (13.0): -5 + 0.2 / 1.2 x 5
    pin, gain = [-30, -20, -10, -5, 0], [15.0, 15.02, 15.3, 14.2, 13.0]
    p, g_ref, i = linearity.compression_point(pin, gain)
    assert p == pytest.approx(-5 + 5 / 6, abs=1e-12) and g_ref == 15.0 and i == 4


# ---------------------------------------------------------------- inputs that must fail

@pytest.mark.parametrize("pin, gain, match", [
    ([-30, -20, -10], [15.0, 15.0, 14.5], "ends"),                 # no 1 dB of compression
    ([-30, -20, -10, 0], [15.0, 14.8, 14.5, 13.0], "linear"),     # lowest two levels differ by 0.2 dB
    ([-30, -10, -20, 0], [15.0, 15.0, 14.5, 13.0], "increasing"),
    ([-30, -20, -10, 0], [15.0, 15.0, float("nan"), 13.0], "finite"),
    ([-30, -20], [15.0, 15.0], "three"),
])
def test_compression_point_refuses(pin, gain, match):
    with pytest.raises(rf.MeasurementError, match=match):
        linearity.compression_point(pin, gain)


def levels(**change):
    """A clean synthetic sweep, one level changed: {dbm: {key: value}}."""
    out = []
    for dbm, gain in zip((-30, -20, -10, -5, 0), (15.0, 15.0, 14.5, 13.5, 12.0)):
        out.append({"dbm": dbm, "pin": float(dbm), "gain": gain, "drift": 0.0, **change.get(f"l{-dbm}", {})})
    return out


def test_compression_checks_level_settling_and_ac():
    assert linearity.compression(levels(), 15.0)["p1db_dbm"] == pytest.approx(-7.5)
    assert linearity.compression(levels(l0={"drift": 0.5}), 15.0)["p1db_dbm"] == pytest.approx(-7.5)   # past it
    with pytest.raises(rf.MeasurementError, match="drifts"):
        linearity.compression(levels(l5={"drift": 0.06}), 15.0)
    with pytest.raises(rf.MeasurementError, match="drifts"):
        linearity.compression(levels(l5={"drift": -0.06}), 15.0)
    with pytest.raises(rf.MeasurementError, match="deck and post"):
        linearity.compression(levels(l10={"pin": -9.9}), 15.0)
    with pytest.raises(rf.MeasurementError, match=".ac"):
        linearity.compression(levels(), 15.1)


def test_missing_or_garbled_level_fails(cubic, tmp_path):
    for f in cubic.glob("p1db_*.raw"):
        shutil.copy(f, tmp_path / f.name)
    (tmp_path / "p1db_-8.raw").unlink()
    with pytest.raises(rf.MeasurementError, match="-8 dBm"):
        linearity.p1db_figures(tmp_path)
    shutil.copy(cubic / "p1db_-7.raw", tmp_path / "p1db_-8.raw")        # a level under another's name
    with pytest.raises(rf.MeasurementError, match="deck and post"):
        linearity.p1db_figures(tmp_path)
    data = (cubic / "p1db_-8.raw").read_bytes()
    (tmp_path / "p1db_-8.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(rf.RawFileError):
        linearity.p1db_figures(tmp_path)
    (tmp_path / "p1db_ac.raw").unlink()
    with pytest.raises(FileNotFoundError):
        linearity.p1db_figures(tmp_path)


def test_tone_gain_window_drift():
    # a tone whose amplitude grows 1 dB between the early (40-60 ns) and the late (80-100 ns) window
    t = np.linspace(0, 100e-9, 30001)
    emf = 0.1 * np.sin(2 * np.pi * 1.5e9 * t)
    out = np.where(t < 70e-9, 0.05, 0.05 * 10 ** (1 / 20)) * np.sin(2 * np.pi * 1.5e9 * t)
    lv = linearity.level(t, out, emf)
    assert lv["gain"] == pytest.approx(1.0, abs=1e-3) and lv["drift"] == pytest.approx(1.0, abs=1e-3)
    assert lv["pin"] == pytest.approx(linearity.available_dbm(0.1), abs=1e-4)
    with pytest.raises(rf.MeasurementError, match="no tone"):
        linearity.level(t, out, 0 * emf)
