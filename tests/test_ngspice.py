# ==============================================================================================================
# test_ngspice: a failed ngspice command fails the run
# ==============================================================================================================
"""sienca.ngspice.run raises on an error line, also one that ngspice prints without stopping."""
import pytest

from sienca import ngspice

DECK = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
{write}
.endc
.end
"""


def test_a_good_deck_runs(tmp_path):
    ngspice.run(DECK.format(write="write good.raw v(b)"), tmp_path, "good")
    assert (tmp_path / "good.raw").stat().st_size > 0


def test_a_write_with_too_many_vectors_fails(tmp_path):
    # ngspice prints 'write: too many args.' and goes on to exit 0 without the file
    with pytest.raises(ngspice.SimulationError, match="too many args"):
        ngspice.run(DECK.format(write="write bad.raw " + " ".join(["v(b)"] * 1000)), tmp_path, "bad")
