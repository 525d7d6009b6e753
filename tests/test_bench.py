# ==============================================================================================================
# test_bench: a bench deck by hand, and the commit label
# ==============================================================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sienca import bench, ngspice  # noqa: E402


def test_hand_deck_has_the_corner_the_cells_and_absolute_includes():
    deck = bench.hand_deck("iip3", "fast", params={"va": "15.9m", "vb": "15.9m"}).splitlines()
    assert deck[0] == "* SIENCA iip3 bench by hand at fast"
    assert deck[1:1 + len(ngspice.header("fast").splitlines())] == ngspice.header("fast").splitlines()
    assert ".temp 85" in deck and ".param vdd=1.32" in deck
    assert f".include {ROOT / 'netlist' / 'sienca_core.sp'}" in deck
    includes = [line.split()[1] for line in deck if line.lower().startswith(".include")]
    assert includes and all(Path(p).is_absolute() and Path(p).is_file() for p in includes)
    i = deck.index(".control")
    assert deck[i + 1:i + 4] == ["alterparam va=15.9m", "alterparam vb=15.9m", "reset"]


def test_hand_deck_core_from_a_file():
    core = ROOT / "tests" / "cases" / "devices_extracted.spice"
    deck = bench.hand_deck("stab", "typical", core).splitlines()
    assert f".include {core}" in deck and f".include {ROOT / 'netlist' / 'sienca_core.sp'}" not in deck


def test_hand_deck_refuses_a_missing_include_or_control(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("* title\n.include benches/no_such_file.inc\n.control\n.endc\n.end\n")
    with pytest.raises(FileNotFoundError, match="no_such_file"):
        bench.hand_deck("bad", "typical", path=bad)
    bad.write_text("* title\n.include benches/fixture.inc\n.end\n")
    with pytest.raises(ValueError, match="no .control"):
        bench.hand_deck("bad", "typical", params={"va": "1m"}, path=bad)
    bench.hand_deck("bad", "typical", path=bad)                  # no params: no control block needed
    with pytest.raises(KeyError):
        bench.hand_deck("iip3", "nokit")
