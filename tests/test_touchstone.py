# ==============================================================================================================
# test_touchstone: a known two-port written and read back
# ==============================================================================================================
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sienca import rf, touchstone  # noqa: E402

FREQ = np.array([0.8e9, 1.5e9, 2.5e9])


def tee(r1, r2, r3):
    """Z of a resistive tee: r1 at port 1, r2 at port 2, r3 shared."""
    return np.tile(np.array([[r1 + r3, r3], [r3, r2 + r3]], dtype=complex), (len(FREQ), 1, 1))


def test_matched_pad_reads_back(tmp_path):
    # 6 dB matched tee at 100 ohm: series 100 (K - 1) / (K + 1), shunt 200 K / (K^2 - 1); S11 = 0, S21 = 1/K
    k = 10 ** (6 / 20)
    rs, rp = 100 * (k - 1) / (k + 1), 200 * k / (k * k - 1)
    path = tmp_path / "pad.s2p"
    touchstone.write(FREQ, tee(rs, rs, rp), path, ["line one", "line two"])
    text = path.read_text().splitlines()
    assert text[:2] == ["! line one", "! line two"]
    assert any(line.upper().startswith("# GHZ S RI R 100") for line in text)
    net = skrf.Network(str(path))
    np.testing.assert_allclose(net.f, FREQ, rtol=1e-9)
    np.testing.assert_allclose(net.z0, 100.0)
    np.testing.assert_allclose(net.s[:, 0, 0], 0, atol=1e-9)
    np.testing.assert_allclose(net.s[:, 1, 0], 1 / k, rtol=1e-9)


def test_unequal_arms_keep_their_ports(tmp_path):
    # tee 150 / 0 / 50 ohm, the other port in 100 ohm: port 1 sees 150 + 50 || 100 = 183.3 ohm, port 2 sees
    # 50 || 250 = 41.67 ohm
    z = tee(150.0, 0.0, 50.0)
    path = tmp_path / "tee.s2p"
    touchstone.write(FREQ, z, path, ["tee"])
    s = skrf.Network(str(path)).s
    np.testing.assert_allclose(s, rf.z_to_s(z), atol=1e-9)
    z1, z2 = 150 + 50 * 100 / 150, 50 * 250 / 300
    assert s[0, 0, 0].real == pytest.approx((z1 - 100) / (z1 + 100), abs=1e-9)     # +0.294
    assert s[0, 1, 1].real == pytest.approx((z2 - 100) / (z2 + 100), abs=1e-9)     # -0.412


@pytest.mark.parametrize("freq, z", [
    (FREQ[:2], tee(10.0, 10.0, 50.0)),                                 # frequencies and matrices differ
    (FREQ[::-1], tee(10.0, 10.0, 50.0)),                               # not increasing
    (FREQ, np.where(np.arange(3)[:, None, None] == 1, np.nan, tee(10.0, 10.0, 50.0))),
])
def test_garbled_two_port_fails(tmp_path, freq, z):
    with pytest.raises(rf.MeasurementError):
        touchstone.write(freq, z, tmp_path / "x.s2p", ["x"])
    assert not (tmp_path / "x.s2p").exists()


def test_wrong_shape_fails(tmp_path):
    with pytest.raises(ValueError, match="shape"):
        touchstone.write(FREQ, np.ones((3, 3, 3)), tmp_path / "x.s2p", ["x"])
