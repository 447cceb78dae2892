"""ngspice runs of the command benches."""

import pytest

from scripts.spice import Runner, SimulationError

DECK = """* measure that finds no edge
V1 a 0 pulse(0 1 1n 1n 1n 10n 20n)
R1 a 0 1k
.control
set num_threads=1
tran 0.1n 30n
meas tran {name} when v(a)=0.5 rise=5
.endc
.end
"""

def test_expected_miss_passes(tmp_path):
    log = Runner(tmp_path).run("miss", DECK.format(name="rise_first"), may_fail=("rise_first", "rise_last"))
    assert "rise_first" in log


def test_unexpected_miss_fails(tmp_path):
    with pytest.raises(SimulationError, match="measure"):
        Runner(tmp_path).run("miss", DECK.format(name="edge_time"), may_fail=("rise_first",))


def test_miss_fails_without_a_list(tmp_path):
    with pytest.raises(SimulationError):
        Runner(tmp_path).run("miss", DECK.format(name="rise_first"))


TRANSIENT_OP_DECK = """* operating point by transient only
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
optran {flags} 1n 10n 0
op
print v(a)
.endc
.end
"""


def test_transient_operating_point_fails(tmp_path):
    # Skipping Newton, gmin and source stepping leaves ngspice only its transient fallback
    with pytest.raises(SimulationError, match="transient operating point"):
        Runner(tmp_path).run("optran", TRANSIENT_OP_DECK.format(flags="0 0 0"))


def test_direct_operating_point_passes(tmp_path):
    log = Runner(tmp_path).run("optran", TRANSIENT_OP_DECK.format(flags="1 1 1"))
    assert "v(a) = 1" in log
