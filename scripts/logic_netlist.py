#!/usr/bin/env python3
"""Synthesise ottgmc_cal to the SG13G2 standard cells and write it as one SPICE subcircuit."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "ottgmc_cal"

PORTS = (
    ["clk", "en", "bias_ok", "dec", "trim_ovr", "mode1", "mode0"]
    + [f"trim_in{i}" for i in range(4, -1, -1)]
    + ["done"]
    + [f"code{i}" for i in range(4, -1, -1)]
    + ["rep_pd", "rep_rst", "rep_int", "swap", "strobe"]
    + [f"rep_code{i}" for i in range(6, -1, -1)]
    + [f"line{i}" for i in range(22, -1, -1)]
)
SUPPLIES = ["vdd", "vss"]
RESERVED = {"0", "gnd", "vdd", "vss"}

YOSYS_SCRIPT = """\
read_liberty -lib {liberty}
read_slang {rtl} --top {top}
hierarchy -check -top {top}
synth -flatten -top {top}
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
rename -enumerate
check -assert
tee -o {stat} stat -liberty {liberty}
write_verilog -noattr -noexpr {verilog}
write_json {json}
"""


class NetlistError(Exception):
    pass


def stdcell_paths(pdk_root):
    base = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = base / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    spice = base / "spice" / "sg13g2_stdcell.spice"
    for path in (liberty, spice):
        if not path.is_file():
            raise NetlistError(f"missing kit file {path}")
    return liberty, spice


def read_cell_ports(text):
    """Port order of every .subckt in a SPICE library, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            cells[words[1]] = ports
    if not cells:
        raise NetlistError("no .subckt found in the standard-cell SPICE")
    return cells


def sanitise(name):
    word = re.sub(r"[^a-z0-9_]+", "_", name.lower()).strip("_")
    return re.sub(r"_+", "_", word)


def port_bit_names(module):
    """Map each port bit id to its spelled-out SPICE name (mode[1] is mode1)."""
    names = {}
    for port, info in module["ports"].items():
        if info.get("upto"):
            raise NetlistError(f"port {port} is declared ascending, which the SPICE order does not cover")
        bits = info["bits"]
        offset = info.get("offset", 0)
        for i, bit in enumerate(bits):
            node = port if len(bits) == 1 else f"{port}{offset + i}"
            if isinstance(bit, str):
                raise NetlistError(f"port bit {node} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} are the same net")
            names[bit] = node
    return names


def net_names(module):
    """Name every net bit: port bits first, then public wires, then n<id>."""
    names = port_bit_names(module)
    taken = {n.lower() for n in names.values()} | RESERVED

    public = []
    for wire, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        offset = info.get("offset", 0)
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = sanitise(wire)
            if re.fullmatch(r"\d+", base):
                base = f"n{base}"
            candidate = base if len(bits) == 1 else f"{base}_{offset + i}"
            public.append((candidate, bit))

    for candidate, bit in sorted(public):
        if bit in names or not candidate or candidate in taken or candidate[0].isdigit():
            continue
        names[bit] = candidate
        taken.add(candidate)

    def name_of(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit} left on a cell pin after hilomap")
        if bit not in names:
            candidate = f"n{bit}"
            while candidate in taken:
                candidate += "_"
            names[bit] = candidate
            taken.add(candidate)
        return names[bit]

    return name_of


def instance_name(cell, used):
    digits = re.fullmatch(r"_?(\d+)_?", cell)
    base = "x" + (digits.group(1) if digits else sanitise(cell))
    name = base
    while name in used:
        name += "_"
    used.add(name)
    return name


def convert(design, cell_ports, top=TOP):
    """Return the SPICE text of the top module and its cell count."""
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"module {top} not in the synthesised design")

    port_names = port_bit_names(module)
    if sorted(port_names.values()) != sorted(PORTS):
        missing = sorted(set(PORTS) - set(port_names.values()))
        extra = sorted(set(port_names.values()) - set(PORTS))
        raise NetlistError(f"ports differ from the interface (missing {missing}, extra {extra})")
    inputs = set()
    for port, info in module["ports"].items():
        if info["direction"] == "input":
            inputs.update(info["bits"])

    name_of = net_names(module)
    drivers = {}
    loads = {}
    used = set()
    body = []
    for cell, info in sorted(module["cells"].items(), key=lambda item: natural_key(item[0])):
        kind = info["type"]
        if kind not in cell_ports:
            raise NetlistError(f"cell {cell} of type {kind} has no SPICE subcircuit in the kit")
        order = cell_ports[kind]
        if [p.upper() for p in order[-2:]] != ["VDD", "VSS"]:
            raise NetlistError(f"{kind} does not end its ports with VDD VSS")
        directions = info.get("port_directions", {})
        connections = info["connections"]
        unknown = set(connections) - set(order)
        if unknown:
            raise NetlistError(f"cell {cell} ({kind}) uses pins {sorted(unknown)} that its SPICE lacks")
        instance = instance_name(cell, used)
        nodes = []
        for pin in order[:-2]:
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"pin {pin} of {cell} is {len(bits)} bits wide")
            direction = directions.get(pin)
            if not bits:
                if direction != "output":
                    raise NetlistError(f"input {pin} of {cell} ({kind}) is not connected")
                nodes.append(f"nc_{instance}_{pin.lower()}")
                continue
            bit = bits[0]
            node = name_of(bit)
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net {node} is driven by {drivers[bit]} and {instance}")
                drivers[bit] = instance
            elif direction == "input":
                loads.setdefault(bit, []).append(instance)
            else:
                raise NetlistError(f"pin {pin} of {cell} has no direction; read the Liberty first")
            nodes.append(node)
        body.append(" ".join([instance] + nodes + SUPPLIES + [kind]))

    for bit in inputs:
        if bit in drivers:
            raise NetlistError(f"input {port_names[bit]} is driven by {drivers[bit]}")
    for bit, node in port_names.items():
        if bit not in inputs and bit not in drivers:
            raise NetlistError(f"output {node} has no driver")
    for bit in loads:
        if bit not in drivers and bit not in inputs:
            raise NetlistError(f"net {name_of(bit)} is read but never driven")

    lines = [f"* {top}, synthesised to sg13g2_stdcell from rtl/{top}.sv", ""]
    lines += wrap(f".subckt {top}", PORTS + SUPPLIES)
    lines += body
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(body)


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def wrap(head, words, width=100):
    lines = [head]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def synthesise(rtl, out_dir, liberty):
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = {
        "verilog": out_dir / f"{TOP}.v",
        "json": out_dir / f"{TOP}.json",
        "stat": out_dir / f"{TOP}.stat",
    }
    script = out_dir / f"{TOP}.ys"
    script.write_text(YOSYS_SCRIPT.format(liberty=liberty, rtl=rtl, top=TOP, **paths))

    # abc hangs when TMPDIR is long and TERM unset, so we give it a short TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    log = out_dir / "yosys.log"
    with open(log, "w") as handle:
        result = subprocess.run(["yosys", "-q", "-s", str(script)], stdout=handle, stderr=subprocess.STDOUT,
                                env=env, timeout=600)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed with code {result.returncode}, see {log}")
    return paths["json"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / f"{TOP}.sv")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic")
    args = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise NetlistError("PDK_ROOT is not set")
        liberty, cell_spice = stdcell_paths(pdk_root)
        json_path = synthesise(args.rtl.resolve(), args.out.resolve(), liberty)
        design = json.loads(json_path.read_text())
        cell_ports = read_cell_ports(cell_spice.read_text())
        text, count = convert(design, cell_ports)
    except (NetlistError, OSError, subprocess.SubprocessError, json.JSONDecodeError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1

    target = args.out / f"{TOP}.spice"
    target.write_text(text)
    print(f"{TOP}: {count} cells written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
