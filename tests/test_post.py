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


def test_supply_figures_sign_follows_the_current():
    got = post.supply_figures(supply_op(1.08, 77e-6), supply_op(1.32, 70e-6))
    assert got["iref_supply_pct"] == pytest.approx(-100 * 7 / 77)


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
