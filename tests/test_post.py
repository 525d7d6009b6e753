"""Short tests of the bench post-processing (sienca/post.py): the time average and the AC point pick."""
import numpy as np
import pytest

from sienca import post, rf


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
