#!/usr/bin/env python3
"""Write the synthesised ottgmc_cal as an event-driven ngspice subcircuit, one digital primitive a cell."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_netlist as netlist  # noqa: E402

ROOT = netlist.ROOT
TOP = netlist.TOP

# Every output of the subcircuit is a source at the supply behind the driving cell's own resistance, which
# is read from the slope of its Liberty delay table (a step response reaches half way in R C ln 2).
SUPPLY_SENSE = "v(vdd,vss)"


class DigitalError(Exception):
    pass


# Liberty

def group_end(text, start):
    """Index just past the brace that closes the group whose body begins at start."""
    depth = 1
    i = start
    while depth:
        if i >= len(text):
            raise DigitalError("unbalanced braces in the Liberty")
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
        i += 1
    return i


def liberty_group(text, kind, name):
    """Text inside the braces of the group `kind (name) {`, or None."""
    match = re.search(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*{{", text)
    if not match:
        return None
    return text[match.end():group_end(text, match.end()) - 1]


def top_groups(body, kind):
    """(argument, text) of each group of one kind directly inside body."""
    groups = []
    depth = 0
    i = 0
    pattern = re.compile(rf"\b{kind}\s*\(([^)]*)\)\s*{{")
    while i < len(body):
        match = pattern.match(body, i) if depth == 0 else None
        if match:
            end = group_end(body, match.end())
            groups.append((match.group(1).strip().strip('"'), body[match.end():end - 1]))
            i = end
            continue
        if body[i] == "{":
            depth += 1
        elif body[i] == "}":
            depth -= 1
        i += 1
    return groups


def attribute(body, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", body)
    return match.group(1).strip() if match else None


def table_slope_and_delay(timing, table):
    """Delay at the smallest load and its slope against load (ns/pF = kohm), smallest input slew."""
    match = re.search(rf"\b{table}\s*\([^)]*\)\s*{{(.*?)}}", timing, re.S)
    if not match:
        return None
    group = match.group(1)
    loads = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", group)
    values = re.search(r"values\s*\(\s*\\?\s*\"([^\"]*)\"", group)
    if not loads or not values:
        raise DigitalError(f"{table} table without index_2 or values")
    load = [float(x) for x in loads.group(1).split(",")]
    delay = [float(x) for x in values.group(1).split(",")]
    if len(load) != len(delay) or len(load) < 2:
        raise DigitalError(f"{table} table rows differ in length")
    return delay[0], (delay[-1] - delay[0]) / (load[-1] - load[0])


class Cell:
    def __init__(self, name, body):
        self.name = name
        self.inputs = {}
        self.outputs = {}
        self.flop = None
        self.delay_ns = []
        self.slope_kohm = []
        for pin, text in top_groups(body, "pin"):
            direction = attribute(text, "direction")
            if direction == "input":
                capacitance = attribute(text, "capacitance")
                if capacitance is None:
                    raise DigitalError(f"{name} pin {pin} has no capacitance")
                self.inputs[pin] = float(capacitance)
            elif direction == "output":
                function = attribute(text, "function")
                if function is None:
                    raise DigitalError(f"{name} output {pin} has no function")
                self.outputs[pin] = function
                for _, timing in top_groups(text, "timing"):
                    for table in ("cell_rise", "cell_fall"):
                        found = table_slope_and_delay(timing, table)
                        if found:
                            self.delay_ns.append(found[0])
                            self.slope_kohm.append(found[1])
            else:
                raise DigitalError(f"{name} pin {pin} has direction {direction}")
        flops = top_groups(body, "ff")
        if flops:
            _, text = flops[0]
            self.flop = {key: attribute(text, key) for key in ("clocked_on", "next_state", "clear", "preset")}
        if top_groups(body, "latch"):
            raise DigitalError(f"{name} is a latch, which has no model here")

    @property
    def delay(self):
        return sum(self.delay_ns) / len(self.delay_ns) if self.delay_ns else 0.0

    @property
    def resistance_kohm(self):
        if not self.slope_kohm:
            raise DigitalError(f"{self.name} has no delay table to give its drive")
        return sum(self.slope_kohm) / len(self.slope_kohm) / math.log(2)


def read_cells(liberty_text, names):
    cells = {}
    for name in names:
        body = liberty_group(liberty_text, "cell", name)
        if body is None:
            raise DigitalError(f"cell {name} is not in the Liberty")
        cells[name] = Cell(name, body)
    return cells


# Boolean functions: ! before ^ before * before +, as Liberty writes them

def parse_function(text):
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!*+^()]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise DigitalError(f"function {text!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            inner = primary()
            return lambda env: not inner(env)
        if token == "(":
            inner = either()
            if take() != ")":
                raise DigitalError(f"unbalanced function {text!r}")
            return inner
        if token in ("0", "1"):
            return lambda env, value=token == "1": value
        if token and re.fullmatch(r"[A-Za-z_]\w*", token):
            return lambda env, pin=token: env[pin]
        raise DigitalError(f"cannot read function {text!r}")

    def chain(operand, symbol, combine):
        def parse():
            left = operand()
            while peek() == symbol:
                take()
                right = operand()
                left = lambda env, a=left, b=right: combine(a(env), b(env))
            return left
        return parse

    xor = chain(primary, "^", lambda a, b: a != b)
    both = chain(xor, "*", lambda a, b: a and b)
    either = chain(both, "+", lambda a, b: a or b)

    tree = either()
    if position != len(tokens):
        raise DigitalError(f"trailing text in function {text!r}")
    return tree


def truth_table(function, pins):
    """d_lut table: the first pin is the least significant bit of the row index."""
    tree = parse_function(function)
    rows = []
    for index in range(2 ** len(pins)):
        env = {pin: bool(index >> bit & 1) for bit, pin in enumerate(pins)}
        try:
            rows.append("1" if tree(env) else "0")
        except KeyError as error:
            raise DigitalError(f"function {function!r} reads pin {error} that is not an input") from error
    return "".join(rows)


# Netlist

def convert(design, cells, top=TOP):
    module = design["modules"].get(top)
    if module is None:
        raise DigitalError(f"module {top} not in the synthesised design")
    port_names = netlist.port_bit_names(module)
    if sorted(port_names.values()) != sorted(netlist.PORTS):
        raise DigitalError("ports differ from the interface")
    inputs = [bit for port, info in module["ports"].items() if info["direction"] == "input" for bit in info["bits"]]
    outputs = [bit for port, info in module["ports"].items() if info["direction"] == "output" for bit in info["bits"]]
    name_of = netlist.net_names(module)

    def digital(bit):
        return f"d_{name_of(bit)}"

    models = {}
    body = []
    load = {}
    driver = {}
    used = set()
    for cell, info in sorted(module["cells"].items(), key=lambda item: netlist.natural_key(item[0])):
        kind = info["type"]
        model = cells[kind]
        connections = info["connections"]
        instance = "a" + netlist.instance_name(cell, used)[1:]

        def net(pin):
            bits = connections.get(pin, [])
            if len(bits) != 1:
                raise DigitalError(f"pin {pin} of {cell} ({kind}) is not one bit")
            return bits[0]

        for pin, capacitance in model.inputs.items():
            load[net(pin)] = load.get(net(pin), 0.0) + capacitance
        for pin in model.outputs:
            if connections.get(pin):
                if net(pin) in driver:
                    raise DigitalError(f"net {name_of(net(pin))} has two drivers")
                driver[net(pin)] = kind

        if model.flop:
            flop = model.flop
            if flop["clocked_on"] not in model.inputs or flop["next_state"] not in model.inputs:
                raise DigitalError(f"{kind}: clock or data is not a plain pin")
            clear = re.fullmatch(r"!\s*(\w+)", flop["clear"] or "")
            if flop["preset"] or not clear or list(model.outputs.values()) != ["IQ"]:
                raise DigitalError(f"{kind}: only a flop with an active-low clear and a Q output has a model")
            output = next(iter(model.outputs))
            name = f"logic_{kind}"
            models[name] = (f".model {name} d_dff(clk_delay={model.delay:.3g}n reset_delay={model.delay:.3g}n "
                            f"rise_delay=1p fall_delay=1p ic=0)")
            body.append(f"{instance} {digital(net(flop['next_state']))} {digital(net(flop['clocked_on']))} null "
                        f"~{digital(net(clear.group(1)))} {digital(net(output))} null {name}")
            continue

        if len(model.outputs) != 1:
            raise DigitalError(f"{kind} has {len(model.outputs)} outputs")
        (output, function), = model.outputs.items()
        if not connections.get(output):
            raise DigitalError(f"output {output} of {cell} is not connected")
        pins = list(model.inputs)
        if not pins:
            if function not in ("0", "1"):
                raise DigitalError(f"{kind} has no inputs but function {function}")
            body.append(f"{instance} {digital(net(output))} logic_{'pullup' if function == '1' else 'pulldown'}")
            models["logic_pullup"] = ".model logic_pullup d_pullup"
            models["logic_pulldown"] = ".model logic_pulldown d_pulldown"
            continue
        name = f"logic_{kind}"
        table = truth_table(function, pins)
        models[name] = (f".model {name} d_lut(table_values=\"{table}\" rise_delay={model.delay:.3g}n "
                        f"fall_delay={model.delay:.3g}n)")
        body.append(f"{instance} [{' '.join(digital(net(pin)) for pin in pins)}] {digital(net(output))} {name}")

    for bit in outputs:
        if bit not in driver:
            raise DigitalError(f"output {port_names[bit]} has no driver")
    for bit in load:
        if bit not in driver and bit not in inputs:
            raise DigitalError(f"net {name_of(bit)} is read but never driven")

    lines = [f"* {top} as digital primitives, written by scripts/logic_digital.py from the synthesised netlist", ""]
    lines += netlist.wrap(f".subckt {top}", netlist.PORTS + netlist.SUPPLIES)

    lines += ["", "* inputs, switching at half the supply"]
    for bit in inputs:
        port = port_names[bit]
        lines.append(f"bsense_{port} sense_{port} 0 v=v({port},vss)-0.5*{SUPPLY_SENSE}")
        lines.append(f"cload_{port} {port} vss {load.get(bit, 0.0):.4g}p")
    lines += netlist.wrap("asense [", [f"sense_{port_names[b]}" for b in inputs] + ["]"])
    lines += netlist.wrap("+ [", [digital(b) for b in inputs] + ["]", "logic_sense"])
    lines.append(".model logic_sense adc_bridge(in_low=0 in_high=0)")

    lines += ["", "* cells"]
    lines += body
    lines += sorted(models.values())

    lines += ["", "* outputs, a source at the supply behind each driving cell's resistance"]
    lines += netlist.wrap("aout [", [digital(b) for b in outputs] + ["]"])
    lines += netlist.wrap("+ [", [f"level_{port_names[b]}" for b in outputs] + ["]", "logic_level"])
    lines.append(".model logic_level dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)")
    for bit in outputs:
        port = port_names[bit]
        lines.append(f"bdrive_{port} drive_{port} vss v=v(level_{port})*{SUPPLY_SENSE}")
        lines.append(f"rdrive_{port} drive_{port} {port} {cells[driver[bit]].resistance_kohm:.3g}k")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", type=Path, default=ROOT / "build" / "logic" / f"{TOP}.json")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic" / f"{TOP}_digital.spice")
    args = parser.parse_args(argv)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise DigitalError("PDK_ROOT is not set")
        liberty, _ = netlist.stdcell_paths(pdk_root)
        design = json.loads(args.json.read_text())
        module = design["modules"].get(TOP)
        if module is None:
            raise DigitalError(f"module {TOP} not in {args.json}")
        kinds = sorted({info["type"] for info in module["cells"].values()})
        cells = read_cells(liberty.read_text(), kinds)
        text, count = convert(design, cells)
    except (DigitalError, netlist.NetlistError, OSError, json.JSONDecodeError) as error:
        print(f"logic_digital: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"{TOP}: {count} digital cells written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
