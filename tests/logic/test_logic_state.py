import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import logic_state  # noqa: E402

NETLIST = """.subckt ottgmc_cal clk d q vdd vss
x1 q clk d rst vdd vss sg13g2_dfrbpq_1
x2 qb q vdd vss sg13g2_inv_1
x3 r
+ clk q rst vdd vss sg13g2_dfrbpq_1
.ends
"""


def test_storage_nodes_of_every_flop():
    assert logic_state.storage_nodes(NETLIST, "xdut.xlogic") == [
        "xdut.xlogic.x1.net5", "xdut.xlogic.x1.net2", "xdut.xlogic.x3.net5", "xdut.xlogic.x3.net2"]


def test_unknown_flop_fails():
    with pytest.raises(logic_state.StateError, match="sg13g2_sdfbbp_1"):
        logic_state.storage_nodes(NETLIST + "x4 a b c d vdd vss sg13g2_sdfbbp_1\n", "xdut")


def test_netlist_without_flops_fails():
    with pytest.raises(logic_state.StateError, match="no flop"):
        logic_state.storage_nodes(".subckt a b vdd vss\nx1 b a vdd vss sg13g2_inv_1\n.ends\n", "xdut")


def test_files_written(tmp_path):
    logic_state.write(["xdut.x1.net5"], tmp_path, "cal")
    assert ".nodeset v(xdut.x1.net5)={logic_state0}" in (tmp_path / "cal_state.spice").read_text()
    assert "save xdut.x1.net5" in (tmp_path / "cal_save.control").read_text()
    assert "alterparam logic_state0 = $&logic_state0" in (tmp_path / "cal_keep.control").read_text()
