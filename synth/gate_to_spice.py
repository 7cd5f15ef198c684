#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit."""

import argparse
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

SUPPLY = {"VDD": "vddd", "VSS": "vssd"}


def bus(name, width, spice=None):
    """(Verilog bit, SPICE name) of every bit of a bus, bit 0 first."""
    return [(f"{name}[{i}]", f"{spice or name}{i}") for i in range(width)]


def single(*names):
    return [(name, name) for name in names]


# Inputs and outputs of each block, in the order of its SPICE ports after the supplies
Module = namedtuple("Module", "name inputs outputs")
MODULES = {
    "front_end": Module(
        "front_end",
        single("clk", "rst_n", "pd") + bus("code", 10) + single("cal_busy"),
        bus("seg", 15, "t") + bus("bin", 4, "b") + bus("sub", 2, "s") + single("sleep", "hold", "ready"),
    ),
    "cal_engine": Module(
        "cal_engine",
        single("clk", "rst_n", "pd", "ready", "cal") + bus("trim_sel", 5) + bus("trim_wdata", 6)
        + single("trim_we", "cmp_out"),
        single("cal_busy", "cal_valid") + bus("trim_rdata", 6) + bus("trim", 102) + bus("park", 18)
        + bus("cal_switch", 20) + single("chop", "cmp_en"),
    ),
}


def ports(module):
    """SPICE port names of a block, supplies first."""
    return list(SUPPLY.values()) + [spice for _, spice in module.inputs + module.outputs]


def port_bits(module):
    """SPICE name of each Verilog port bit."""
    return dict(module.inputs + module.outputs)


TOKEN = re.compile(
    r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)|(\S))"
)


class NetlistError(Exception):
    pass


def fail(message):
    raise NetlistError(message)


def read_kit_cells(path):
    """Pin order of every .subckt in the kit's cell netlist."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        fail(f"no .subckt found in {path}")
    return cells


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                fail(f"cannot read the netlist near '{text[position:position + 40]}'")
            break
        position = match.end()
        escaped, name, number, symbol = match.groups()
        if escaped:
            tokens.append(("id", escaped[1:]))
        elif name:
            tokens.append(("id", name))
        elif number:
            tokens.append(("num", number))
        elif symbol:
            tokens.append(("sym", symbol))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset]
        return ("end", "")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            fail("unexpected end of the Verilog netlist")
        if (kind and token[0] != kind) or (value and token[1] != value):
            fail(f"expected {value or kind}, found '{token[1]}'")
        self.index += 1
        return token

    def skip_to(self, value):
        while self.take()[1] != value:
            pass

    def bit(self):
        """One net bit, as name or name[i]; constants are refused."""
        kind, name = self.take()
        if kind == "num":
            fail(f"constant {name} on a net; constants must come from tie cells")
        if kind != "id":
            fail(f"expected a net name, found '{name}'")
        if self.peek()[1] == "[":
            self.take()
            index = self.take("num")[1]
            if self.peek()[1] == ":":
                fail(f"part select of {name} on a single pin")
            self.take("sym", "]")
            return f"{name}[{index}]"
        return name


def parse_range(parser):
    if parser.peek()[1] != "[":
        return None
    parser.take()
    high = int(parser.take("num")[1])
    parser.take("sym", ":")
    low = int(parser.take("num")[1])
    parser.take("sym", "]")
    return high, low


def bits_of(name, span):
    if span is None:
        return [name]
    high, low = span
    step = 1 if high >= low else -1
    return [f"{name}[{i}]" for i in range(low, high + step, step)]


def parse_module(text):
    parser = Parser(tokenize(text))
    while parser.peek()[0] != "end" and parser.peek()[1] != "module":
        parser.take()
    parser.take("id", "module")
    name = parser.take("id")[1]
    if name not in MODULES:
        fail(f"module is '{name}', expected one of {', '.join(MODULES)}")
    module = MODULES[name]
    parser.skip_to(";")

    directions = {}
    aliases = []
    instances = []
    while True:
        kind, word = parser.peek()
        if kind == "end":
            fail("no endmodule")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            span = parse_range(parser)
            while True:
                net = parser.take("id")[1]
                if word != "wire":
                    for bit in bits_of(net, span):
                        directions[bit] = word
                if parser.take("sym")[1] == ";":
                    break
        elif word == "assign":
            parser.take()
            left = parser.bit()
            parser.take("sym", "=")
            right = parser.bit()
            parser.take("sym", ";")
            aliases.append((left, right))
        elif kind == "id":
            cell = parser.take()[1]
            instance = parser.take("id")[1]
            parser.take("sym", "(")
            pins = {}
            while parser.peek()[1] != ")":
                parser.take("sym", ".")
                pin = parser.take("id")[1]
                parser.take("sym", "(")
                if parser.peek()[1] == ")":
                    fail(f"{instance} ({cell}): pin {pin} is unconnected")
                if parser.peek()[1] == "{":
                    fail(f"{instance} ({cell}): concatenation on pin {pin}")
                if pin in pins:
                    fail(f"{instance} ({cell}): pin {pin} connected twice")
                pins[pin] = parser.bit()
                parser.take("sym", ")")
                if parser.peek()[1] == ",":
                    parser.take()
            parser.take("sym", ")")
            parser.take("sym", ";")
            instances.append((cell, instance, pins))
        else:
            fail(f"unexpected '{word}' in module {name}")
    return module, directions, aliases, instances


def spice_name(net):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


def node_names(module, directions, aliases, instances):
    """Resolve assigns and give every net bit one SPICE-safe node name."""
    bits = port_bits(module)
    reserved = {name.lower() for name in ports(module)}
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in aliases:
        parent[root(left)] = root(right)
    nets = set(parent) | {n for _, _, pins in instances for n in pins.values()}
    nets |= set(directions)

    groups = {}
    for net in nets:
        groups.setdefault(root(net), []).append(net)

    names = {}
    taken = {}
    for members in groups.values():
        found = sorted(bits[m] for m in members if m in bits)
        if len(found) > 1:
            fail(f"ports {', '.join(found)} are shorted by an assign")
        name = found[0] if found else spice_name(sorted(members)[0])
        if not found and name.lower() in reserved:
            name = "n_" + name
        key = name.lower()
        if key in taken:
            fail(f"nets {taken[key]} and {members[0]} both become node {name}")
        taken[key] = members[0]
        for member in members:
            names[member] = name
    return names


def check_ports(module, directions):
    expected = {bit: "input" for bit, _ in module.inputs}
    expected.update({bit: "output" for bit, _ in module.outputs})
    for bit, direction in expected.items():
        if directions.get(bit) != direction:
            fail(f"port bit {bit} should be an {direction} of {module.name}")
    extra = sorted(set(directions) - set(expected))
    if extra:
        fail(f"unexpected port bits: {', '.join(extra)}")


def convert(verilog_path, spice_path, kit_path):
    Path(spice_path).unlink(missing_ok=True)
    kit = read_kit_cells(kit_path)
    module, directions, aliases, instances = parse_module(Path(verilog_path).read_text())
    check_ports(module, directions)
    if not instances:
        fail("no cell instances found")
    names = node_names(module, directions, aliases, instances)

    lines = [
        f"* {module.name} gate netlist, generated by synth/gate_to_spice.py from {verilog_path}",
        ".subckt " + " ".join([module.name] + ports(module)),
    ]
    used = set()
    for cell, instance, pins in instances:
        if cell not in kit:
            fail(f"{instance}: cell {cell} has no subcircuit in {kit_path}")
        order = kit[cell]
        signal_pins = [p for p in order if p not in SUPPLY]
        if len(signal_pins) != len(pins) or len(order) - len(signal_pins) != len(SUPPLY):
            fail(
                f"{instance} ({cell}): {len(pins)} pins connected, "
                f"the kit's subcircuit has {len(signal_pins)} signal pins and supplies {order}"
            )
        nodes = []
        for pin in order:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in pins:
                nodes.append(names[pins[pin]])
            else:
                fail(f"{instance} ({cell}): pin {pin} is unconnected")
        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if label.lower() in used:
            fail(f"instance name {label} is not unique")
        used.add(label.lower())
        lines.append(" ".join([label] + nodes + [cell]))
    lines.append(f".ends {module.name}")
    Path(spice_path).write_text("\n".join(lines) + "\n")
    return len(instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", help="the kit's sg13g2_stdcell.spice")
    args = parser.parse_args()

    kit_path = args.cells
    if kit_path is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("gate_to_spice: PDK_ROOT is not set and --cells is not given")
        kit_path = os.path.join(
            os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        )
    for path in (args.verilog, kit_path):
        if not os.path.isfile(path):
            sys.exit(f"gate_to_spice: missing {path}")

    print(f"gate_to_spice: converting {args.verilog}")
    try:
        count = convert(args.verilog, args.spice, kit_path)
    except NetlistError as error:
        sys.exit(f"gate_to_spice: {error}")
    print(f"gate_to_spice: wrote {args.spice} ({count} cells)")


if __name__ == "__main__":
    main()
