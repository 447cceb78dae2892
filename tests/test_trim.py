"""Band trim procedure."""

import json
import math
from pathlib import Path

import pytest

from scripts.trim import TrimError, largest_step, trim

CASES = json.loads((Path(__file__).parent / "cases" / "band_tables.json").read_text())


def reader(table_mhz, log):
    def read(code):
        log.append(code)
        return table_mhz[code] * 1e6
    return read


@pytest.mark.parametrize("name", sorted(CASES))
def test_band_table(name):
    case = CASES[name]
    log = []
    result = trim(reader(case["table_mhz"], log), report=None)
    assert result.code == case["code"]
    assert result.out_of_range == case["out_of_range"]
    assert log == list(range(case["reads"])), "codes must be read upward from 0 and stop at the first above"


def test_both_directions_of_nearer():
    # Same neighbours, mirrored about the target
    above = trim(lambda c: [24.0e6, 24.9e6, 25.3e6][min(c, 2)], report=None)
    below = trim(lambda c: [24.0e6, 24.7e6, 25.1e6][min(c, 2)], report=None)
    assert above.code == 1
    assert below.code == 2


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -25e6, 0.0, "25e6", True])
def test_garbled_reading_fails(bad):
    table = [24.0e6, bad, 26.0e6]
    with pytest.raises(TrimError):
        trim(lambda c: table[c], report=None)


def test_missing_reading_fails():
    def read(code):
        raise TrimError("no div_out edge in the window")
    with pytest.raises(TrimError):
        trim(read, report=None)


def test_largest_step():
    assert largest_step({0: 24e6, 1: 24.6e6, 2: 25.5e6}) == pytest.approx(25.5 / 24.6 - 1)
    assert largest_step({3: 25e6}) == 0.0


def test_readings_are_kept():
    result = trim(lambda c: [24.0e6, 24.5e6, 25.5e6][c], report=None)
    assert result.readings == {0: 24.0e6, 1: 24.5e6, 2: 25.5e6}
    assert math.isclose(result.readings[2], 25.5e6)
