# ==============================================================================================================
# test_trim: the held code's pick and the trim deck's two phases
# ==============================================================================================================
import numpy as np
import pytest

from sienca import model, trim


# ---------------------------------------------------------------- the pick at the test condition
def phases_of(nf_model, test_ma):
    """The test phase of codes 1000 and 1111: model NF at 1.5 GHz, supply current in mA."""
    f = np.array([1.5e9])
    return {code: {"freq": f, "idd": 1e-3 * i, "model": model.Result(f, np.array([nf]), {}, np.zeros(1), {})}
            for code, nf, i in zip(("1000", "1111"), nf_model, test_ma)}


def test_pick_least_model_nf_in_both_orders():
    assert trim.pick(phases_of((3.0, 2.9), (14.0, 16.0))) == ("1111", 2.9)
    assert trim.pick(phases_of((2.9, 3.0), (14.0, 16.0))) == ("1000", 2.9)


def test_pick_skips_codes_over_the_cap():
    over = 1e3 * trim.I_MAX * 1.001
    assert trim.pick(phases_of((3.0, 2.9), (14.0, over))) == ("1000", 3.0)
    assert trim.pick(phases_of((3.0, 2.9), (over, 14.0))) == ("1111", 2.9)
    at_cap = 1e3 * trim.I_MAX                        # at or under the cap qualifies
    assert trim.pick(phases_of((3.0, 2.9), (14.0, at_cap)))[0] == "1111"


def test_pick_fails_where_no_code_qualifies_and_says_why():
    with pytest.raises(trim.NoCodeError, match=r"the least is 17 mA at code 1000"):
        trim.pick(phases_of((3.0, 2.9), (17.0, 18.0)))


def test_the_cap_keeps_power_at_test_under_20_mw():
    assert trim.I_MAX * trim.TEST_VDD <= 20e-3
    assert (trim.TEST_VDD, trim.TEST_TEMP) == (1.2, 27.0)


# ---------------------------------------------------------------- the deck
class Net:
    gates = {}

    def probes(self):
        return ["@model[probe]"]

    def ac_vectors(self):
        return ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vsrc)"]


def test_deck_sets_each_phase_after_each_reset():
    text = trim.deck(["* header"], {}, trim.trim_phases(1.08, 85.0), net=Net(), codes=["0000", "1111"])
    lines = text.splitlines()
    resets = [i for i, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 4                                    # two phases of two codes
    for i, (vdd, temp) in zip(resets, [("1.2", "27")] * 2 + [("1.08", "85")] * 2):
        assert lines[i - 1] == f"alterparam vdd={vdd}" and lines[i + 1] == f"option temp={temp}"
    test_part, corner_part = text.split("write trim_op_corner_0000.raw", 1)
    assert "@model[probe]" in test_part and "noise" not in test_part.split(".control", 1)[1]
    assert "noise v(outp,outn) vsrc" in corner_part and "@model[probe]" not in corner_part
    assert "alterparam t3=1\nalterparam t2=1\nalterparam t1=1\nalterparam t0=1" in corner_part


def test_deck_of_a_phase_that_keeps_the_header():
    text = trim.deck(["* header"], {}, [trim.Phase("corner")], codes=["1000"])
    assert "alterparam vdd" not in text and "option temp" not in text and "write trim_noise_corner_1000.raw" in text
