"""Test-mode top level written from the whole macro's top level."""

import pytest

from scripts import pll
from scripts.spice import SimulationError


def test_idle_blocks_left_out():
    text = pll.test_mode_top()
    instances = [line.split()[0].lower() for line in text.splitlines() if line[:1].lower() == "x"]
    for idle in pll.IDLE_IN_TEST:
        assert idle not in instances
    for acting in ("xbias", "xloop_filter", "xctrl_buf", "xvco", "xvco_buf", "xdiv5", "xdiv8"):
        assert acting in instances
    assert text.splitlines()[1].startswith(f".subckt {pll.TEST_MODE_TOP} vdd vss ref_clk")


def test_loads_follow_the_nets():
    lines = pll.test_mode_top().splitlines()
    loaded = {line.split()[1] for line in lines if line.startswith("Cw_")}
    # Nets of the idle blocks lose their wire loads, nets that stay keep them
    assert not loaded & {"ref", "rst_pfd", "up", "upb", "dn", "dnb"}
    assert {"vcp", "rst_div", "div_out", "clk_div", "ib_cp"} <= loaded
    assert any(line.startswith("xidle_cp_diode ib_cp ib_cp") for line in lines)
    assert any(line.startswith("Cidle_pfd_div div_out") for line in lines)


def test_missing_idle_block_fails(tmp_path, monkeypatch):
    top = (pll.ROOT / "spice" / "tulsyn.sp").read_text()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "tulsyn.sp").write_text(
        "\n".join(line for line in top.splitlines() if not line.startswith("Xcp ")))
    monkeypatch.setattr(pll, "ROOT", tmp_path)
    with pytest.raises(SimulationError, match="idle block"):
        pll.test_mode_top()
