#!/usr/bin/env python3
import argparse
import os
import re
from pathlib import Path

POWER = "VDDD"
GROUND = "VSS"
RAIL_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}
RESERVED = {POWER.lower(), GROUND.lower(), "0", "gnd"}
LINE_LENGTH = 100

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];,.:={}#&|^~!?<>+\-*/%@])
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    pass


# TOKENS
def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            tokens.append(("name", match.group()[1:]))
        elif kind not in ("space", "comment"):
            tokens.append((kind, match.group()))
        position = match.end()
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of netlist")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError(f"expected an index, found {value!r}")
        return int(value)

    def skip_to(self, symbol):
        while self.take()[1] != symbol:
            pass


# VERILOG
class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []


def parse_range(reader):
    if reader.peek() != "[":
        return None
    reader.take("[")
    left = reader.integer()
    reader.take(":")
    right = reader.integer()
    reader.take("]")
    return left, right


def parse_expression(reader):
    """One bit: (name, index), (name, None), ('constant', '1'b0') or None when empty."""
    if reader.peek() == ")":
        return None
    if reader.peek() == "{":
        raise NetlistError("concatenation in a connection is not supported")
    kind, value = reader.take()
    if kind == "constant":
        return ("constant", value)
    if kind != "name":
        raise NetlistError(f"unexpected {value!r} in a connection")
    if reader.peek() == "[":
        reader.take("[")
        index = reader.integer()
        if reader.peek() == ":":
            raise NetlistError(f"part select of {value} in a connection is not supported")
        reader.take("]")
        return (value, index)
    return (value, None)


def parse_module(reader):
    reader.take("module")
    module = Module(reader.name())
    if reader.peek() == "(":
        reader.take("(")
        while reader.peek() != ")":
            module.port_order.append(reader.name())
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    while True:
        keyword = reader.peek()
        if keyword is None:
            raise NetlistError(f"module {module.name} has no endmodule")
        if keyword == "endmodule":
            reader.take()
            return module

        if keyword in ("input", "output", "inout", "wire", "reg"):
            reader.take()
            if reader.peek() in ("wire", "reg"):
                reader.take()
            width = parse_range(reader)
            while True:
                name = reader.name()
                if keyword in ("input", "output", "inout"):
                    module.directions[name] = keyword
                if width is not None:
                    module.widths[name] = width
                if reader.take()[1] == ";":
                    break

        elif keyword == "assign":
            reader.take()
            try:
                left = parse_expression(reader)
                reader.take("=")
                right = parse_expression(reader)
                reader.take(";")
            except NetlistError as error:
                raise NetlistError(f"cannot handle assign statement {len(module.assigns) + 1} of {module.name}: {error}")
            module.assigns.append((left, right))

        else:
            cell = reader.name()
            if reader.peek() == "#":
                raise NetlistError(f"parameters on cell {cell} are not supported")
            instance = reader.name()
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                pins[pin] = parse_expression(reader)
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            module.instances.append((cell, instance, pins))


def parse_verilog(text):
    reader = Reader(tokenize(text))
    modules = {}
    while reader.peek() is not None:
        if reader.peek() == "module":
            module = parse_module(reader)
            modules[module.name] = module
        else:
            raise NetlistError(f"unexpected {reader.peek()!r} outside a module")
    return modules


def format_bit(bit):
    if bit is None:
        return "nothing"
    name, index = bit
    return name if index is None else f"{name}[{index}]"


# KIT CELLS
def read_kit(path):
    cells = {}
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1].lower()] = (fields[1], pins)
    if not cells:
        raise NetlistError(f"{path} contains no .subckt")
    return cells


# NET NAMES
def bits_of(module, name):
    if name not in module.widths:
        return [(name, None)]
    left, right = module.widths[name]
    return [(name, index) for index in range(min(left, right), max(left, right) + 1)]


def spice_name(bit):
    name, index = bit
    text = name if index is None else f"{name}{index}"
    text = re.sub(r"\[(\d+)\]", r"\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Nets:
    def __init__(self, module):
        self.module = module
        self.parent = {}
        self.names = {}
        self.used = set(RESERVED)
        self.ports = []

        for port in module.port_order:
            if port not in module.directions:
                raise NetlistError(f"port {port} of {module.name} has no direction")
            for bit in bits_of(module, port):
                name = spice_name(bit)
                if name.lower() in self.used:
                    raise NetlistError(f"port {format_bit(bit)} maps to {name}, which is already taken")
                self.used.add(name.lower())
                self.names[bit] = name
                self.ports.append(bit)

    def check(self, bit):
        name, index = bit
        if index is None and name in self.module.widths:
            raise NetlistError(f"bus {name} is connected to a single-bit pin")
        if index is not None:
            if name not in self.module.widths:
                raise NetlistError(f"{name} is indexed but not declared as a bus")
            left, right = self.module.widths[name]
            if not min(left, right) <= index <= max(left, right):
                raise NetlistError(f"{format_bit(bit)} is out of range")
        return bit

    def root(self, bit):
        while self.parent.get(bit, bit) != bit:
            bit = self.parent[bit]
        return bit

    def join(self, left, right):
        left, right = self.root(self.check(left)), self.root(self.check(right))
        if left == right:
            return
        if right in self.ports:
            left, right = right, left
        if right in self.ports:
            raise NetlistError(f"assign joins ports {format_bit(left)} and {format_bit(right)}")
        self.parent[right] = left

    def tie(self, bit, constant):
        bit = self.root(self.check(bit))
        if bit in self.ports:
            raise NetlistError(f"port {format_bit(bit)} is tied to a constant")
        self.names[bit] = rail(constant)

    def node(self, bit):
        if bit[0] == "constant":
            return rail(bit[1])
        bit = self.root(self.check(bit))
        if bit not in self.names:
            base = spice_name(bit)
            name = base
            suffix = 1
            while name.lower() in self.used:
                name = f"{base}_{suffix}"
                suffix += 1
            self.used.add(name.lower())
            self.names[bit] = name
        return self.names[bit]


def rail(constant):
    value = constant.split("'")[1].lstrip("sS")[1:].replace("_", "")
    if value in ("0",):
        return GROUND
    if value in ("1",):
        return POWER
    raise NetlistError(f"constant {constant} is neither 0 nor 1")


# SPICE
def wrap(fields):
    lines = [fields[0]]
    for field in fields[1:]:
        if len(lines[-1]) + 1 + len(field) > LINE_LENGTH:
            lines.append("+ " + field)
        else:
            lines[-1] += " " + field
    return lines


def convert(verilog_path, kit_path, top, label):
    for path in (verilog_path, kit_path):
        if not path.is_file():
            raise NetlistError(f"missing input file {path}")
    modules = parse_verilog(verilog_path.read_text())
    kit = read_kit(kit_path)

    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{verilog_path} holds {len(modules)} modules, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} is not in {verilog_path}")
    module = modules[top]
    nets = Nets(module)

    # Assigns
    # Aliases are merged before constants are placed, so a constant reaches every alias of its net.
    for left, right in module.assigns:
        if left is None or left[0] == "constant" or right is None:
            raise NetlistError(f"cannot handle assign {format_bit(left)} = {format_bit(right)}")
    for left, right in module.assigns:
        if right[0] != "constant":
            nets.join(left, right)
    for left, right in module.assigns:
        if right[0] == "constant":
            nets.tie(left, right[1])

    # Instances
    cards = []
    instance_names = set()
    for cell, instance, pins in module.instances:
        if cell.lower() not in kit:
            raise NetlistError(f"instance {instance}: cell {cell} is not in {kit_path}")
        kit_cell, kit_pins = kit[cell.lower()]
        for pin in pins:
            if pin not in kit_pins:
                raise NetlistError(f"instance {instance}: {kit_cell} has no pin {pin}")
            if pin in RAIL_PINS:
                raise NetlistError(f"instance {instance}: power pin {pin} is connected in the netlist")

        nodes = []
        for pin in kit_pins:
            if pin in RAIL_PINS:
                nodes.append(RAIL_PINS[pin])
            elif pins.get(pin) is None:
                raise NetlistError(f"instance {instance}: pin {pin} of {kit_cell} is unconnected")
            else:
                nodes.append(nets.node(pins[pin]))

        name = "X" + spice_name((instance, None))
        base = name
        suffix = 1
        while name.lower() in instance_names:
            name = f"{base}_{suffix}"
            suffix += 1
        instance_names.add(name.lower())
        cards.extend(wrap([name] + nodes + [kit_cell]))

    ports = [POWER, GROUND] + [nets.names[bit] for bit in nets.ports]
    lines = [f"* Generated by rtl/gate_spice.py from the synthesised netlist {label}", ""]
    lines += wrap([".subckt", module.name] + ports)
    lines += cards
    lines += [f".ends {module.name}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write a gate-level Verilog netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--kit", type=Path, help="kit cell SPICE file (default from PDK_ROOT)")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    arguments = parser.parse_args()

    kit = arguments.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            parser.exit(1, "gate_spice.py: error: PDK_ROOT is not set and --kit is not given\n")
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    try:
        text = convert(arguments.verilog, kit, arguments.top, arguments.verilog.as_posix())
    except NetlistError as error:
        parser.exit(1, f"gate_spice.py: error: {error}\n")

    arguments.spice.parent.mkdir(parents=True, exist_ok=True)
    arguments.spice.write_text(text)


if __name__ == "__main__":
    main()
