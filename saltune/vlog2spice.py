"""Gate-level Verilog of sky130_fd_sc_hd cells to a SPICE subcircuit."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{}.,;:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# TOKENS

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value))
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"netlist ends early, expected {expected or 'more text'}")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r} (token {self.index})")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r} (token {self.index - 1})")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError(f"expected a number, found {value!r} (token {self.index - 1})")
        return int(value)


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)      # name -> (msb, lsb) or None
    assigns: list = field(default_factory=list)     # (lhs bits, rhs bits)
    instances: list = field(default_factory=list)   # (cell, name, {pin: bits})


# PARSER

def parse_range(parser):
    if parser.peek() != "[":
        return None
    parser.take("[")
    msb = parser.number()
    parser.take(":")
    lsb = parser.number()
    parser.take("]")
    return msb, lsb


def parse_constant(text):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", text)
    if not match or not match.group(1):
        raise NetlistError(f"constant {text!r} has no width")
    width = int(match.group(1))
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "").lower()
    if any(ch in "xz?" for ch in digits):
        raise NetlistError(f"constant {text!r} is undefined, run setundef before writing the netlist")
    value = int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[base])
    return [("const", (value >> bit) & 1) for bit in reversed(range(width))]


def parse_expression(parser, module):
    """Bits of an expression, most significant first."""
    token = parser.peek()
    if token == "{":
        parser.take("{")
        bits = []
        while True:
            bits += parse_expression(parser, module)
            if parser.peek() == ",":
                parser.take(",")
                continue
            parser.take("}")
            return bits
    kind, value = parser.take()
    if kind == "constant":
        return parse_constant(value)
    if kind != "name":
        raise NetlistError(f"expected a net, found {value!r} (token {parser.index - 1})")
    if value not in module.widths:
        raise NetlistError(f"net {value!r} is used but not declared")
    width = module.widths[value]
    if parser.peek() == "[":
        parser.take("[")
        high = parser.number()
        low = high
        if parser.peek() == ":":
            parser.take(":")
            low = parser.number()
        parser.take("]")
        if width is None:
            raise NetlistError(f"net {value!r} is a single bit but is indexed")
        step = 1 if low <= high else -1
        indices = list(range(high, low - step, -step))
        for index in indices:
            if not min(width) <= index <= max(width):
                raise NetlistError(f"bit {value}[{index}] is outside the declared range")
        return [("net", value, index) for index in indices]
    if width is None:
        return [("net", value, None)]
    msb, lsb = width
    step = 1 if msb >= lsb else -1
    return [("net", value, index) for index in range(msb, lsb - step, -step)]


def parse_declaration(parser, module, keyword):
    width = parse_range(parser)
    while True:
        net = parser.name()
        if net in module.widths and module.widths[net] != width:
            raise NetlistError(f"net {net!r} is declared twice with different widths")
        module.widths[net] = width
        if keyword in ("input", "output", "inout"):
            module.directions[net] = keyword
        if parser.peek() == ",":
            parser.take(",")
            continue
        parser.take(";")
        return


def parse_instance(parser, module, cell):
    instance = parser.name()
    parser.take("(")
    pins = {}
    while parser.peek() != ")":
        parser.take(".")
        pin = parser.name()
        parser.take("(")
        bits = [] if parser.peek() == ")" else parse_expression(parser, module)
        parser.take(")")
        if pin in pins:
            raise NetlistError(f"instance {instance}: pin {pin} connected twice")
        if len(bits) > 1:
            raise NetlistError(f"instance {instance}: pin {pin} gets {len(bits)} bits")
        pins[pin] = bits[0] if bits else None
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    module.instances.append((cell, instance, pins))


def parse_module(parser):
    parser.take("module")
    module = Module(parser.name(), [])
    parser.take("(")
    while parser.peek() != ")":
        module.ports.append(parser.name())
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    while True:
        word = parser.peek()
        if word is None:
            raise NetlistError(f"module {module.name} has no endmodule")
        if word == "endmodule":
            parser.take()
            break
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            parse_declaration(parser, module, word)
        elif word == "assign":
            parser.take()
            lhs = parse_expression(parser, module)
            parser.take("=")
            rhs = parse_expression(parser, module)
            parser.take(";")
            if len(lhs) != len(rhs):
                raise NetlistError(f"assign of {len(rhs)} bits to {len(lhs)} bits")
            module.assigns.append((lhs, rhs))
        else:
            parse_instance(parser, module, parser.name())
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port!r} of {module.name} has no direction")
    return module


def read_verilog(text):
    tokens = tokenize(text)
    if not tokens:
        raise NetlistError("the netlist is empty")
    parser = Parser(tokens)
    modules = {}
    while parser.peek() is not None:
        if parser.peek() != "module":
            raise NetlistError(f"expected 'module', found {parser.peek()!r}")
        module = parse_module(parser)
        modules[module.name] = module
    return modules


def read_cell_ports(path):
    """Port order of every .subckt in the kit's cell SPICE file."""
    ports = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        pins = fields[2:]
        follow = number + 1
        while follow < len(lines) and lines[follow].startswith("+"):
            pins += lines[follow][1:].split()
            follow += 1
        ports[fields[1]] = [pin for pin in pins if "=" not in pin]
    if not ports:
        raise NetlistError(f"{path} holds no .subckt")
    return ports


# NET NAMES

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def spice_name(bit):
    if bit[0] == "const":
        return "tie_hi" if bit[1] else "tie_lo"
    text = bit[1] if bit[2] is None else f"{bit[1]}_{bit[2]}"
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return text if re.match(r"[A-Za-z_]", text) else "n" + text


def port_bits(module):
    bits = []
    for port in module.ports:
        width = module.widths[port]
        if width is None:
            bits.append(("net", port, None))
        else:
            bits += [("net", port, index) for index in range(min(width), max(width) + 1)]
    return bits


def port_name(bit):
    return bit[1] if bit[2] is None else f"{bit[1]}{bit[2]}"


def convert(verilog_text, cell_ports, top=None, subckt=None):
    """SPICE text of one flat module of kit cells."""
    modules = read_verilog(verilog_text)
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"several modules ({', '.join(modules)}), name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top!r} is not in the netlist")
    module = modules[top]
    subckt = subckt or f"{top}_cells"

    nets = Nets()
    for lhs, rhs in module.assigns:
        for a, b in zip(lhs, rhs):
            nets.join(a, b)

    # Every group of joined bits is named after its port, its constant or
    # its first member, in that order of preference.
    ports = port_bits(module)
    names = {}
    for bit in ports:
        root = nets.find(bit)
        if root in names:
            raise NetlistError(f"ports {names[root]} and {port_name(bit)} are the same net")
        names[root] = port_name(bit)
    for value in (0, 1):
        root = nets.find(("const", value))
        if root in names and root[0] != "const":
            raise NetlistError(f"port {names[root]} is tied to a constant, add a tie cell in synthesis")
        names.setdefault(root, spice_name(("const", value)))
    taken = set(names.values()) | {"vdd", "vss"}

    def node(bit):
        root = nets.find(bit)
        if root not in names:
            base = spice_name(root)
            text = base
            count = 2
            while text in taken:
                text = f"{base}_{count}"
                count += 1
            names[root] = text
            taken.add(text)
        return names[root]

    lines = [f"* {subckt}: sky130_fd_sc_hd netlist of {top}, written by saltune.vlog2spice",
             f".subckt {subckt} {' '.join(port_name(b) for b in ports)} vdd vss"]
    constants = set()
    instance_names = set()
    for cell, instance, pins in module.instances:
        if cell in modules:
            raise NetlistError(f"instance {instance} is a module of the netlist ({cell}), flatten it first")
        if cell not in cell_ports:
            raise NetlistError(f"instance {instance}: cell {cell} is not in the kit's SPICE")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"instance {instance}: {cell} has no pin {pin}")
        connections = []
        for pin in order:
            if pin in POWER_PINS:
                connections.append(POWER_PINS[pin])
            elif pins.get(pin) is not None:
                bit = pins[pin]
                if bit[0] == "const" or nets.find(bit)[0] == "const":
                    constants.add(bit[1] if bit[0] == "const" else nets.find(bit)[1])
                connections.append(node(bit))
            elif pin in OUTPUT_PINS:
                connections.append(f"nc_{spice_name(('net', instance, None))}_{pin}")
            else:
                raise NetlistError(f"instance {instance}: input {pin} of {cell} is not connected")
        name = "X" + spice_name(("net", instance, None))
        if name in instance_names:
            raise NetlistError(f"instance name {name} occurs twice")
        instance_names.add(name)
        lines.append(f"{name} {' '.join(connections)} {cell}")

    if constants:
        if TIE_CELL not in cell_ports:
            raise NetlistError(f"constants need {TIE_CELL}, which the kit's SPICE lacks")
        tie = {"HI": names[nets.find(("const", 1))], "LO": names[nets.find(("const", 0))]}
        connections = [POWER_PINS.get(pin) or tie[pin] for pin in cell_ports[TIE_CELL]]
        lines.append(f"Xtie_constants {' '.join(connections)} {TIE_CELL}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog written by Yosys")
    parser.add_argument("--cells", required=True, help="SPICE file of the sky130_fd_sc_hd cells")
    parser.add_argument("--top", help="module to convert, needed when the file holds several")
    parser.add_argument("--name", help="subcircuit name, TOP_cells if not given")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        verilog = Path(args.netlist).read_text()
        cells = read_cell_ports(args.cells)
        text = convert(verilog, cells, args.top, args.name)
    except (OSError, NetlistError) as error:
        print(f"vlog2spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
