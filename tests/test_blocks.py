"""Model parameters read from block runs."""

import numpy as np
import pytest

from scripts import blocks
from scripts.spice import SimulationError

VALUES = {"c1_f": 1.36e-12, "r2_ohm": 31.5e3, "c2_f": 21.3e-12, "r3_ohm": 26.9e3, "c3_f": 66e-15,
          "buffer_pole_hz": 56e6}


def network(values, probe=0.0, gain=0.97):
    """Node voltages of the filter for a unit current into vcp."""
    freq = np.logspace(4, 9, 201)
    s = 2j * np.pi * freq
    c3 = values["c3_f"] + probe
    branch2 = 1 / (values["r2_ohm"] + 1 / (s * values["c2_f"]))
    branch3 = 1 / (values["r3_ohm"] + 1 / (s * c3))
    vcp = 1 / (s * values["c1_f"] + branch2 + branch3)
    zero = vcp / (1 + s * values["r2_ohm"] * values["c2_f"])
    vctrl = vcp / (1 + s * values["r3_ohm"] * c3)
    vtune = vctrl * gain / (1 + s / (2 * np.pi * values["buffer_pole_hz"]))
    return freq, {"vcp": vcp, "zero": zero, "vctrl": vctrl, "vtune": vtune}


def test_filter_values_of_known_network():
    freq, nodes = network(VALUES)
    _, probed = network(VALUES, probe=blocks.PROBE_F)
    values, gain = blocks.filter_values(freq, nodes, probed)
    for name, expected in VALUES.items():
        assert values[name] == pytest.approx(expected, rel=1e-3), name
    assert gain == pytest.approx(0.97, rel=1e-4)


def test_filter_values_tell_the_branches_apart():
    # Swap the roles of R2 and R3 by scale; each value must follow its own branch
    changed = dict(VALUES, r2_ohm=2 * VALUES["r2_ohm"], c3_f=0.5 * VALUES["c3_f"])
    freq, nodes = network(changed)
    _, probed = network(changed, probe=blocks.PROBE_F)
    values, _ = blocks.filter_values(freq, nodes, probed)
    for name, expected in changed.items():
        assert values[name] == pytest.approx(expected, rel=1e-3), name


def test_filter_values_reject_an_unprobed_pair():
    freq, nodes = network(VALUES)
    with pytest.raises(SimulationError):
        blocks.filter_values(freq, nodes, nodes)
