#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit."""

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"Q", "Q_N", "Y", "X", "HI", "LO", "COUT", "SUM"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
BUFFER_CELL = "sky130_fd_sc_hd__buf_1"
RAILS = ("vdd", "vss")

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
    | (?P<line_comment>//[^\n]*)
    | (?P<block_comment>/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{},;.=:#])
    """,
    re.VERBOSE | re.DOTALL,
)


class NetlistError(Exception):
    pass


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "line_comment", "block_comment", "attribute"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        elif kind == "constant":
            value = re.sub(r"\s+", "", value)
        tokens.append((kind, value))
    return tokens


def constant_bits(text):
    size_text, _, rest = text.partition("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    bits_per_digit = {"b": 1, "o": 3, "h": 4}
    if base == "d":
        if not digits.isdigit():
            raise NetlistError(f"unsupported constant {text}")
        value = int(digits)
        width = int(size_text) if size_text else max(value.bit_length(), 1)
        return [str((value >> shift) & 1) for shift in reversed(range(width))]
    bits = []
    for digit in digits:
        if digit in "xz?":
            bits.extend(["x"] * bits_per_digit[base])
        else:
            bits.extend(format(int(digit, 16), f"0{bits_per_digit[base]}b"))
    if size_text:
        width = int(size_text)
        bits = (["0"] * width + bits)[-width:]
    return bits


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset]
        return ("end", "")

    def take(self, expected=None):
        kind, value = self.peek()
        if kind == "end":
            raise NetlistError("unexpected end of netlist")
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def take_name(self):
        kind, value = self.peek()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        self.index += 1
        return value

    def take_range(self):
        self.take("[")
        high = int(self.take())
        self.take(":")
        low = int(self.take())
        self.take("]")
        return high, low

    def skip_statement(self):
        while self.take() != ";":
            pass


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def declare(self, name, bit_range):
        if bit_range is not None:
            self.ranges[name] = bit_range
        else:
            self.ranges.setdefault(name, None)

    def indices(self, name):
        if name not in self.ranges:
            raise NetlistError(f"{self.name}: undeclared net {name}")
        bit_range = self.ranges[name]
        if bit_range is None:
            return [None]
        high, low = bit_range
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))


def parse_expression(parser, module):
    kind, value = parser.peek()
    if value == "{":
        parser.take("{")
        bits = []
        while True:
            bits.extend(parse_expression(parser, module))
            if parser.take() == "}":
                return bits
    if kind == "constant":
        return [("const", bit) for bit in constant_bits(parser.take())]
    if kind == "number":
        return [("const", bit) for bit in constant_bits("32'd" + parser.take())]
    name = parser.take_name()
    if parser.peek()[1] == "[":
        parser.take("[")
        high = int(parser.take())
        low = high
        if parser.peek()[1] == ":":
            parser.take(":")
            low = int(parser.take())
        parser.take("]")
        step = -1 if high >= low else 1
        return [("net", name, index) for index in range(high, low + step, step)]
    return [("net", name, index) for index in module.indices(name)]


def parse_module(parser):
    parser.take("module")
    module = Module(parser.take_name())
    if parser.peek()[1] == "(":
        parser.take("(")
        while parser.peek()[1] != ")":
            if parser.peek()[1] in ("input", "output", "inout"):
                raise NetlistError("ANSI port declarations are not supported")
            module.ports.append(parser.take_name())
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    while True:
        kind, value = parser.peek()
        if value == "endmodule":
            parser.take()
            return module
        if value in ("input", "output", "inout", "wire", "reg"):
            parser.take()
            bit_range = parser.take_range() if parser.peek()[1] == "[" else None
            while True:
                name = parser.take_name()
                module.declare(name, bit_range)
                if value != "wire" and value != "reg":
                    module.directions[name] = value
                if parser.take() == ";":
                    break
            continue
        if value == "assign":
            parser.take()
            target = parse_expression(parser, module)
            parser.take("=")
            source = parse_expression(parser, module)
            parser.take(";")
            if len(source) < len(target):
                source = [("const", "0")] * (len(target) - len(source)) + source
            module.assigns.extend(zip(target, source[-len(target):]))
            continue
        if kind == "name":
            cell = parser.take_name()
            if parser.peek()[1] == "#":
                raise NetlistError(f"parameterised cell {cell} is not supported")
            instance = parser.take_name()
            parser.take("(")
            connections = {}
            while parser.peek()[1] != ")":
                if parser.peek()[1] != ".":
                    found = parser.peek()[1]
                    raise NetlistError(f"{instance}: expected a named connection, found {found!r}")
                parser.take(".")
                pin = parser.take_name()
                parser.take("(")
                bits = [] if parser.peek()[1] == ")" else parse_expression(parser, module)
                parser.take(")")
                if len(bits) > 1:
                    raise NetlistError(f"{instance}.{pin}: {len(bits)} bits on one pin")
                connections[pin] = bits[0] if bits else None
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module.instances.append((cell, instance, connections))
            continue
        raise NetlistError(f"unexpected {value!r} in module {module.name}")


def read_cell_pins(spice_path):
    pins = {}
    current = None
    with open(spice_path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                current = None
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = words[2:]
            elif words[0] == "+" and current is not None:
                pins[current].extend(words[1:])
            else:
                current = None
    return pins


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def bit_name(name, index):
    return name if index is None else f"{name}[{index}]"


def spice_name(text, used):
    base = re.sub(r"[^A-Za-z0-9_]+", "_", text).strip("_").lower() or "net"
    if base[0].isdigit():
        base = "n" + base
    candidate, count = base, 1
    while candidate in used:
        count += 1
        candidate = f"{base}_{count}"
    used.add(candidate)
    return candidate


def convert(module, cell_pins):
    nets = Nets()
    constants = {}

    # Port bits first so they name their nets
    port_bits = []
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        for index in module.indices(port):
            port_bits.append((port, index))
            nets.find(("net", port, index))

    # Merge assigned nets and note constants
    driven_ports = []
    for target, source in module.assigns:
        if target[0] != "net":
            raise NetlistError("assignment to a constant")
        if source[0] == "const":
            if source[1] not in "01":
                raise NetlistError(f"{bit_name(*target[1:])} is assigned x or z")
            constants.setdefault(nets.find(target), set()).add(source[1])
            continue
        target_is_port = target[1] in module.directions
        source_is_port = source[1] in module.directions
        if target_is_port and source_is_port:
            driven_ports.append((target, source))
            continue
        first, second = nets.find(target), nets.find(source)
        if first != second:
            merged = constants.pop(first, set()) | constants.pop(second, set())
            nets.union(first, second)
            if merged:
                constants.setdefault(nets.find(second), set()).update(merged)

    # Name every net class once
    used = set(RAILS)
    names = {}
    port_nodes = []
    for port, index in port_bits:
        root = nets.find(("net", port, index))
        if root in names:
            raise NetlistError(f"ports {names[root]} and {bit_name(port, index)} are shorted")
        label = spice_name(port if index is None else f"{port}_{index}", used)
        names[root] = label
        port_nodes.append(label)

    def node(bit):
        if bit[0] == "const":
            if bit[1] not in "01":
                raise NetlistError("x or z on a cell pin")
            return "vdd" if bit[1] == "1" else "vss"
        root = nets.find(bit)
        values = constants.get(root)
        if values:
            if len(values) > 1:
                raise NetlistError(f"{bit_name(*bit[1:])} is tied both high and low")
            if root not in names:
                return "vdd" if "1" in values else "vss"
        if root not in names:
            names[root] = spice_name(bit_name(bit[1], bit[2]), used)
        return names[root]

    lines = []

    # Cells
    for cell, instance, connections in module.instances:
        if cell not in cell_pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE library")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif connections.get(pin) is not None:
                nodes.append(node(connections[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(spice_name(f"open_{instance}_{pin}", used))
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        unknown = set(connections) - set(cell_pins[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        lines.append(f"X{spice_name(instance, used)} {' '.join(nodes)} {cell}")

    # Tie cells for ports held at a constant
    for port, index in port_bits:
        root = nets.find(("net", port, index))
        values = constants.get(root)
        if not values:
            continue
        if len(values) > 1:
            raise NetlistError(f"{bit_name(port, index)} is tied both high and low")
        level, unused = ("HI", "LO") if "1" in values else ("LO", "HI")
        instance = spice_name("tie_" + names[root], used)
        pins = {level: names[root], unused: spice_name(f"open_{instance}_{unused}", used)}
        nodes = [POWER_PINS.get(pin) or pins[pin] for pin in cell_pins[TIE_CELL]]
        lines.append(f"X{instance} {' '.join(nodes)} {TIE_CELL}")

    # Buffers between ports assigned to ports
    for target, source in driven_ports:
        pins = {"A": node(source), "X": node(target)}
        nodes = [POWER_PINS.get(pin) or pins[pin] for pin in cell_pins[BUFFER_CELL]]
        lines.append(f"X{spice_name('feed_' + pins['X'], used)} {' '.join(nodes)} {BUFFER_CELL}")

    return port_nodes, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys gate netlist (Verilog)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default=None, help="module to convert")
    parser.add_argument("--cells", default=None, help="kit standard-cell SPICE library")
    arguments = parser.parse_args()

    cells = arguments.cells
    if cells is None:
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        cells = os.path.join(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    try:
        # Read netlist and kit pin order
        print(f"gates_to_spice: reading {arguments.netlist}")
        with open(arguments.netlist) as handle:
            tokens = tokenize(handle.read())
        parser_state = Parser(tokens)
        modules = {}
        while parser_state.peek()[0] != "end":
            if parser_state.peek()[1] != "module":
                raise NetlistError(f"unexpected {parser_state.peek()[1]!r} outside a module")
            module = parse_module(parser_state)
            modules[module.name] = module
        if not modules:
            raise NetlistError("no module found")
        top = arguments.top or list(modules)[-1]
        if top not in modules:
            raise NetlistError(f"module {top} not found")
        print(f"gates_to_spice: reading cell pins from {cells}")
        cell_pins = read_cell_pins(cells)

        # Convert and write
        port_nodes, lines = convert(modules[top], cell_pins)
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    script_path = os.path.abspath(__file__)
    script = os.path.relpath(script_path, os.path.dirname(os.path.dirname(script_path)))
    with open(arguments.output, "w") as handle:
        handle.write(f"* {top}: generated by {script} from {arguments.netlist}, do not edit\n")
        handle.write(f"* {len(lines)} kit cells, VPWR and VPB on vdd, VGND and VNB on vss\n\n")
        handle.write(f".include {cells}\n\n")
        handle.write(f".subckt {top} vdd vss {' '.join(port_nodes)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {top}\n")
    print(f"gates_to_spice: wrote {arguments.output} with {len(lines)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
