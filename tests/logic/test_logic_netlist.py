"""Tests of the gate-level SPICE writer on small hand-made designs."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "logic_netlist.py"
spec = importlib.util.spec_from_file_location("logic_netlist", SCRIPT)
logic_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_netlist)

CELL_SPICE = """\
.subckt sg13g2_inv_1 Y A VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A
+ B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
"""


def ports_of(names):
    """Interface ports as yosys JSON, ids from 2 on, in the contract's bit order."""
    ports = {}
    next_id = 2
    groups = {}
    for name in names:
        base = name.rstrip("0123456789")
        if base in ("mode", "trim_in", "code", "rep_code", "line"):
            groups.setdefault(base, []).append(name)
        else:
            groups[name] = [name]
    outputs = {"done", "code", "rep_pd", "rep_rst", "rep_int", "swap", "strobe", "rep_code", "line"}
    for base, members in groups.items():
        bits = list(range(next_id, next_id + len(members)))
        next_id += len(members)
        ports[base] = {"direction": "output" if base in outputs else "input", "bits": bits}
    return ports, next_id


def small_design():
    """Every output driven by an inverter of clk, except done, which is a flop of en."""
    ports, next_id = ports_of(logic_netlist.PORTS)
    cells = {}
    clk = ports["clk"]["bits"][0]
    for name, info in ports.items():
        if info["direction"] != "output" or name == "done":
            continue
        for bit in info["bits"]:
            cells[f"$abc$inv{bit}"] = {
                "type": "sg13g2_inv_1",
                "port_directions": {"A": "input", "Y": "output"},
                "connections": {"A": [clk], "Y": [bit]},
            }
    cells["_7_"] = {
        "type": "sg13g2_dfrbpq_1",
        "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
        "connections": {"CLK": [clk], "D": [ports["en"]["bits"][0]], "RESET_B": [next_id],
                        "Q": ports["done"]["bits"]},
    }
    cells["_8_"] = {
        "type": "sg13g2_tiehi",
        "port_directions": {"L_HI": "output"},
        "connections": {"L_HI": [next_id]},
    }
    netnames = {"hold": {"hide_name": 0, "bits": [next_id]}}
    return {"modules": {"ottgmc_cal": {"ports": ports, "cells": cells, "netnames": netnames}}}


def test_cell_ports_follow_continuation_lines():
    cells = logic_netlist.read_cell_ports(CELL_SPICE)
    assert cells["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_cell_ports_of_an_empty_library_fail():
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.read_cell_ports("* nothing here\n")


def test_subcircuit_ports_and_pin_order():
    text, count = logic_netlist.convert(small_design(), logic_netlist.read_cell_ports(CELL_SPICE))
    joined = text.replace("\n+", "")
    header = next(line for line in joined.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == logic_netlist.PORTS + ["vdd", "vss"]
    assert header.split()[2:9] == ["clk", "en", "bias_ok", "dec", "trim_ovr", "mode1", "mode0"]
    assert "x7 done clk en hold vdd vss sg13g2_dfrbpq_1" in joined
    assert "x8 hold vdd vss sg13g2_tiehi" in joined
    assert count == 5 + 5 + 7 + 23 + 2
    assert ".include" not in text and "sg13_lv_nmos" not in text
    assert all(line.split()[0].startswith("x") for line in joined.splitlines()
               if line and not line.startswith((".", "*")))


def test_interface_order():
    expected = (
        "clk en bias_ok dec trim_ovr mode1 mode0 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 done "
        "code4 code3 code2 code1 code0 rep_pd rep_rst rep_int swap strobe "
        "rep_code6 rep_code5 rep_code4 rep_code3 rep_code2 rep_code1 rep_code0 "
        + " ".join(f"line{i}" for i in range(22, -1, -1))
    )
    assert logic_netlist.PORTS == expected.split()


def test_port_bits_are_spelled_out_from_the_lsb():
    ports, _ = ports_of(logic_netlist.PORTS)
    names = logic_netlist.port_bit_names({"ports": ports})
    assert names[ports["mode"]["bits"][0]] == "mode0"
    assert names[ports["line"]["bits"][22]] == "line22"


def test_wire_names_become_plain_words():
    assert logic_netlist.sanitise("\\state[3]") == "state_3"
    assert logic_netlist.sanitise("$abc$12$n.x") == "abc_12_n_x"


def test_constant_on_a_pin_fails():
    design = small_design()
    design["modules"]["ottgmc_cal"]["cells"]["_7_"]["connections"]["D"] = ["1"]
    with pytest.raises(logic_netlist.NetlistError, match="constant"):
        logic_netlist.convert(design, logic_netlist.read_cell_ports(CELL_SPICE))


def test_cell_without_spice_fails():
    design = small_design()
    design["modules"]["ottgmc_cal"]["cells"]["_7_"]["type"] = "sg13g2_dfrbp_9"
    with pytest.raises(logic_netlist.NetlistError, match="no SPICE"):
        logic_netlist.convert(design, logic_netlist.read_cell_ports(CELL_SPICE))


def test_two_drivers_fail():
    design = small_design()
    cells = design["modules"]["ottgmc_cal"]["cells"]
    cells["_8_"]["connections"]["L_HI"] = cells["_7_"]["connections"]["Q"]
    with pytest.raises(logic_netlist.NetlistError, match="driven by"):
        logic_netlist.convert(design, logic_netlist.read_cell_ports(CELL_SPICE))


def test_undriven_output_fails():
    design = small_design()
    del design["modules"]["ottgmc_cal"]["cells"]["_7_"]
    with pytest.raises(logic_netlist.NetlistError, match="no driver|never driven"):
        logic_netlist.convert(design, logic_netlist.read_cell_ports(CELL_SPICE))


def test_aliased_ports_fail():
    design = small_design()
    ports = design["modules"]["ottgmc_cal"]["ports"]
    ports["rep_pd"]["bits"] = ports["done"]["bits"]
    with pytest.raises(logic_netlist.NetlistError, match="same net"):
        logic_netlist.convert(design, logic_netlist.read_cell_ports(CELL_SPICE))


def test_missing_port_fails():
    design = small_design()
    del design["modules"]["ottgmc_cal"]["ports"]["strobe"]
    with pytest.raises(logic_netlist.NetlistError, match="missing"):
        logic_netlist.convert(design, logic_netlist.read_cell_ports(CELL_SPICE))
