#!/usr/bin/env python3
import argparse
import re
import shlex
import sys
from pathlib import Path

VDD = "vdd"
VSS = "vss"
SUPPLY_PINS = {"VPWR": VDD, "VPB": VDD, "VGND": VSS, "VNB": VSS}

# Outputs may be left open (a flop's Q_N, the unused side of conb_1); an open input is an error.
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "COUT", "COUT_N", "SUM", "GCLK", "HI", "LO"}

UNSUPPORTED = {"reg", "supply0", "supply1", "tri", "parameter", "localparam", "defparam", "always",
               "initial", "integer", "genvar", "generate", "function", "task", "module", "endmodule"}

BUFFER = ("sky130_fd_sc_hd__buf_2", "A", "X")
TIE = ("sky130_fd_sc_hd__conb_1", "HI", "LO")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[bB][01xXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# KIT SUBCIRCUITS
def read_kit(path):
    pins = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        if len(words) < 2:
            raise NetlistError(f"{path}:{index}: .subckt line without a name")
        name = words[1]
        ports = [word for word in words[2:] if "=" not in word]
        if name in pins and pins[name] != ports:
            raise NetlistError(f"{path}: {name} is defined twice with different pins")
        pins[name] = ports
    if not pins:
        raise NetlistError(f"{path}: no .subckt lines")
    return pins


# VERILOG TOKENS
def strip_comments(text):
    # Comments and attributes become blanks of the same shape, so line numbers hold.
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", blank, text, flags=re.DOTALL)


def tokenize(text, path):
    tokens = []
    line = 1
    position = 0
    text = strip_comments(text)
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            bad = text[position:].split("\n", 1)[0]
            raise NetlistError(f"{path}:{line}: cannot parse '{bad.strip()}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            value = value[1:]
        if kind != "space":
            tokens.append((kind, value, line))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def fail(self, message):
        raise NetlistError(f"{self.path}:{self.peek()[2]}: {message}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            self.fail("unexpected end of file")
        if value is not None and (token[0] == "escaped" or token[1] != value):
            self.fail(f"expected '{value}', found '{token[1]}'")
        if kind is not None and token[0] not in kind:
            self.fail(f"expected a {' or '.join(kind)}, found '{token[1]}'")
        self.index += 1
        return token

    def accept(self, value):
        token = self.peek()
        if token[0] != "escaped" and token[1] == value:
            self.index += 1
            return True
        return False

    def identifier(self):
        return self.take(kind=("name", "escaped"))[1]

    def number(self):
        return int(self.take(kind=("number",))[1])


# MODULE
class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.order = []
        self.path = None
        self.assigns = []
        self.instances = []

    def declare(self, name, bounds, parser):
        if name in self.ranges and self.ranges[name] != bounds:
            parser.fail(f"'{name}' is declared twice with different widths")
        if name not in self.ranges:
            self.order.append(name)
        self.ranges[name] = bounds

    def bits(self, name, parser, select=None):
        if name not in self.ranges:
            parser.fail(f"'{name}' is not declared")
        bounds = self.ranges[name]
        if bounds is None:
            if select is not None:
                parser.fail(f"'{name}' is not a bus")
            return [("net", name)]
        msb, lsb = bounds
        low, high = min(msb, lsb), max(msb, lsb)
        first, last = select if select is not None else bounds
        for bit in (first, last):
            if not low <= bit <= high:
                parser.fail(f"bit {bit} of '{name}' is outside [{msb}:{lsb}]")
        step = -1 if first > last else 1
        return [("net", f"{name}[{bit}]") for bit in range(first, last + step, step)]


def parse_range(parser):
    if not parser.accept("["):
        return None
    msb = parser.number()
    parser.take(":")
    lsb = parser.number()
    parser.take("]")
    return (msb, lsb)


def parse_constant(text, parser):
    width, digits = text.split("'")
    digits = digits[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        parser.fail(f"undefined constant '{text}'")
    width = int(width) if width else len(digits)
    value = int(digits, 2)
    return [("const", (value >> bit) & 1) for bit in reversed(range(width))]


def parse_expression(parser, module):
    token = parser.peek()
    if token[0] == "const":
        parser.take()
        return parse_constant(token[1], parser)
    if parser.accept("{"):
        bits = parse_expression(parser, module)
        while parser.accept(","):
            bits += parse_expression(parser, module)
        parser.take("}")
        return bits
    name = parser.identifier()
    if parser.accept("["):
        first = parser.number()
        last = parser.number() if parser.accept(":") else first
        parser.take("]")
        return module.bits(name, parser, (first, last))
    return module.bits(name, parser)


def parse_declaration(parser, module, direction):
    parser.accept("wire")
    bounds = parse_range(parser)
    while True:
        name = parser.identifier()
        module.declare(name, bounds, parser)
        if direction:
            module.directions[name] = direction
        if not parser.accept(","):
            break
    parser.take(";")


def parse_instance(parser, module, cell):
    line = parser.peek()[2]
    name = parser.identifier()
    parser.take("(")
    pins = {}
    if not parser.accept(")"):
        while True:
            if not parser.accept("."):
                parser.fail(f"instance '{name}' connects a pin by position, not by name")
            pin = parser.identifier()
            if pin in pins:
                parser.fail(f"pin {pin} of '{name}' is connected twice")
            parser.take("(")
            pins[pin] = None if parser.peek()[:2] == ("punct", ")") else parse_expression(parser, module)
            parser.take(")")
            if not parser.accept(","):
                break
        parser.take(")")
    parser.take(";")
    for pin, bits in pins.items():
        if bits is not None and len(bits) != 1:
            parser.fail(f"pin {pin} of '{name}' is given {len(bits)} bits")
    module.instances.append((cell, name, {pin: bits and bits[0] for pin, bits in pins.items()}, line))


def parse_module(parser):
    module = Module()
    parser.take("module")
    module.name = parser.identifier()
    parser.take("(")
    if not parser.accept(")"):
        while True:
            direction = parser.peek()[1]
            if direction in ("input", "output", "inout") and parser.peek()[0] == "name":
                parser.take()
                parser.accept("wire")
                bounds = parse_range(parser)
                name = parser.identifier()
                module.declare(name, bounds, parser)
                module.directions[name] = direction
            else:
                name = parser.identifier()
            module.ports.append(name)
            if not parser.accept(","):
                break
        parser.take(")")
    parser.take(";")

    while not parser.accept("endmodule"):
        token = parser.peek()
        keyword = token[1] if token[0] == "name" else None
        if token[0] == "end":
            parser.fail("endmodule is missing")
        if keyword in ("input", "output", "inout"):
            parser.take()
            parse_declaration(parser, module, keyword)
        elif keyword == "wire":
            parser.take()
            parse_declaration(parser, module, None)
        elif keyword == "assign":
            parser.take()
            while True:
                line = parser.peek()[2]
                left = parse_expression(parser, module)
                parser.take("=")
                right = parse_expression(parser, module)
                if len(left) != len(right):
                    parser.fail(f"assign of {len(right)} bits to {len(left)} bits")
                module.assigns += [(target, source, line) for target, source in zip(left, right)]
                if not parser.accept(","):
                    break
            parser.take(";")
        elif token[0] in ("name", "escaped") and keyword not in UNSUPPORTED:
            parser.take()
            parse_instance(parser, module, token[1])
        else:
            parser.fail(f"unexpected '{token[1]}'")

    for port in module.ports:
        if port not in module.directions:
            parser.fail(f"port '{port}' has no direction")
    return module


def read_verilog(path):
    parser = Parser(tokenize(Path(path).read_text(), path), path)
    module = parse_module(parser)
    module.path = path
    if parser.peek()[0] != "end":
        parser.fail("one flat module is expected, found more after endmodule")
    bits = set()
    for name in module.order:
        for node in module.bits(name, parser):
            if node in bits:
                raise NetlistError(f"{path}: '{name}' declares {node[1]}, which another declaration holds")
            bits.add(node)
    return module


# CONNECTIVITY
class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def group(self, node):
        root = self.find(node)
        return [member for member in self.parent if self.find(member) == root]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_\[\]]", "_", name)


# SPICE is case-insensitive and takes fewer characters than Verilog, so every name is claimed once.
class Names:
    def __init__(self, module, nets, port_bits):
        self.nets = nets
        self.port_bits = port_bits
        self.rank = {}
        for position, name in enumerate(module.order):
            for kind, bit in module.bits(name, None):
                self.rank.setdefault(bit, position)
        self.by_root = {}
        self.owner = {VDD: "supply", VSS: "supply"}

    def claim(self, spice, owner, verilog):
        key = spice.lower()
        if self.owner.setdefault(key, owner) != owner:
            raise NetlistError(f"'{verilog}' would take the SPICE name {spice}, which is already used")
        return spice

    def of(self, node):
        root = self.nets.find(node)
        if root not in self.by_root:
            group = self.nets.group(root)
            ports = [port for port in self.port_bits if ("net", port) in group]
            if ports:
                name = self.claim(ports[0], root, ports[0])
            elif ("const", 0) in group:
                name = VSS
            elif ("const", 1) in group:
                name = VDD
            else:
                bits = [member[1] for member in group if member[0] == "net"]
                first = min(bits, key=lambda bit: (self.rank.get(bit, len(self.rank)), bit))
                name = self.claim(spice_name(first), root, first)
            self.by_root[root] = name
        return self.by_root[root]

    def open(self, instance, pin):
        name = f"{instance}_{pin}_open"
        return self.claim(spice_name(name), ("open", instance, pin), name)


def build(module, kit, port_order):
    port_bits = []
    for port in module.ports:
        port_bits += [bit for kind, bit in module.bits(port, None)]
    if {VDD, VSS} & {bit.lower() for bit in port_bits}:
        raise NetlistError(f"a port of {module.name} is named {VDD} or {VSS}")
    if port_order is None:
        port_order = port_bits + [VDD, VSS]
    elif sorted(port_order) != sorted(port_bits + [VDD, VSS]):
        raise NetlistError(f"ports of {module.name} are {' '.join(port_bits)} with {VDD} {VSS}, "
                           f"not {' '.join(port_order)}")

    nets = Nets()
    ports = {("net", bit) for bit in port_bits}

    def constant_of(node):
        values = [member[1] for member in nets.group(node) if member[0] == "const"]
        return values[0] if values else None

    def fixed(node):
        return constant_of(node) is not None or any(member in ports for member in nets.group(node))

    # ASSIGNS
    # A subcircuit cannot join two ports, nor a port and a supply, so such an assign becomes a kit cell.
    driven = []
    for target, source, line in module.assigns:
        if nets.find(target) == nets.find(source):
            continue
        if not (fixed(target) and fixed(source)):
            nets.join(target, source)
        elif constant_of(target) is not None:
            raise NetlistError(f"{module.path}:{line}: the assign drives a net that is tied to a constant")
        else:
            driven.append((target, source, line))

    names = Names(module, nets, port_bits)
    instances = [(cell, name, pins, line, None) for cell, name, pins, line in module.instances]
    for index, (target, source, line) in enumerate(driven):
        value = constant_of(source)
        if value is None:
            pins = {BUFFER[1]: source, BUFFER[2]: target}
            reason = (f"{names.of(target)} follows {names.of(source)} (line {line}), and a subcircuit "
                      f"cannot join two ports, so a kit buffer drives it")
            instances.append((BUFFER[0], f"assign{index}", pins, line, reason))
        else:
            pins = {TIE[1] if value else TIE[2]: target}
            reason = f"{names.of(target)} is a port tied to {value} (line {line}), so a kit tie cell drives it"
            instances.append((TIE[0], f"assign{index}", pins, line, reason))

    # INSTANCES
    lines = []
    used = {}
    for cell, name, pins, line, reason in instances:
        if cell not in kit:
            raise NetlistError(f"{module.path}:{line}: cell {cell} of '{name}' is not in the kit")
        kit_pins = kit[cell]
        for pin in pins:
            if pin not in kit_pins:
                raise NetlistError(f"{module.path}:{line}: pin {pin} of '{name}' is not a pin of {cell}")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"{module.path}:{line}: '{name}' connects supply pin {pin}, which is tied here")
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                nodes.append(names.of(pins[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(names.open(name, pin))
            else:
                raise NetlistError(f"{module.path}:{line}: pin {pin} of '{name}' ({cell}) is left unconnected")
        instance = "x" + spice_name(name)
        if used.setdefault(instance.lower(), name) != name:
            raise NetlistError(f"instances '{name}' and '{used[instance.lower()]}' share the SPICE name {instance}")
        if reason:
            lines.append(f"* {reason}")
        lines.append(" ".join([instance] + nodes + [cell]))
    return port_order, lines


# OUTPUT
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a flat sky130_fd_sc_hd gate-level Verilog netlist as a SPICE subcircuit of "
                    "kit cell instances, each written by pin name from the kit's .subckt lines.")
    parser.add_argument("netlist", help="gate-level Verilog netlist, one flat module")
    parser.add_argument("kit", help="the kit's SPICE with the cells' .subckt lines")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--ports", help="subcircuit port order, the module's ports with vdd and vss")
    arguments = parser.parse_args(argv)

    try:
        kit = read_kit(arguments.kit)
        module = read_verilog(arguments.netlist)
        port_order, lines = build(module, kit, arguments.ports.split() if arguments.ports else None)
    except (NetlistError, OSError) as error:
        print(f"write_spice: {error}", file=sys.stderr)
        return 1

    command = " ".join(shlex.quote(word) for word in ["python3"] + sys.argv)
    text = [f"* Generated from {arguments.netlist} by {command}",
            f".subckt {module.name} {' '.join(port_order)}"] + lines + [".ends"]
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
