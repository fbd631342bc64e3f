#!/usr/bin/env python3
"""Write a Yosys gate-level Verilog netlist as an ngspice subcircuit of kit cells."""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NETS = ("vdd", "vss")
GROUND_NAMES = {"0", "gnd"}
DIRECTIONS = {"input", "output", "inout"}
NET_KINDS = {"wire", "reg", "tri", "logic"}
KEYWORDS = {"module", "endmodule", "assign", "signed"} | DIRECTIONS | NET_KINDS

TOKEN_PATTERN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=])
    """,
    re.VERBOSE | re.DOTALL,
)


class NetlistError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if match is None:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{source}:{line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(Token(kind, value[1:], line))
        elif kind not in ("space", "line_comment", "block_comment", "attribute"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Instance:
    def __init__(self, cell, name, line):
        self.cell = cell
        self.name = name
        self.line = line
        self.pins = {}


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def fail(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def next(self):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        self.index += 1
        return token

    def expect(self, text):
        token = self.next()
        if token.kind == "escaped" or token.text != text:
            self.fail(f"expected '{text}', found '{token.text}'", token)
        return token

    def accept(self, text):
        if self.at(text):
            self.index += 1
            return True
        return False

    def at(self, text):
        token = self.peek()
        return token is not None and token.kind != "escaped" and token.text == text

    def identifier(self):
        token = self.next()
        if token.kind == "escaped" or (token.kind == "name" and token.text not in KEYWORDS):
            return token.text
        self.fail(f"expected a name, found '{token.text}'", token)

    def integer(self):
        token = self.next()
        if token.kind != "number":
            self.fail(f"expected a number, found '{token.text}'", token)
        return int(token.text)

    def parse(self):
        modules = []
        while self.peek() is not None:
            token = self.next()
            if token.kind != "name" or token.text != "module":
                self.fail(f"expected 'module', found '{token.text}'", token)
            modules.append(self.module())
        return modules

    def module(self):
        module = Module(self.identifier())
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    if any(self.at(direction) for direction in DIRECTIONS):
                        self.fail("ANSI port declarations are not supported")
                    module.ports.append(self.identifier())
                    if self.accept(")"):
                        break
                    self.expect(",")
        self.expect(";")

        while True:
            token = self.next()
            if token.kind == "escaped":
                self.instance(module, token)
            elif token.kind != "name":
                self.fail(f"unexpected '{token.text}'", token)
            elif token.text == "endmodule":
                break
            elif token.text in DIRECTIONS or token.text in NET_KINDS:
                self.declaration(module, token)
            elif token.text == "assign":
                self.assignment(module)
            elif token.text in KEYWORDS:
                self.fail(f"unexpected '{token.text}'", token)
            else:
                self.instance(module, token)

        for port in module.ports:
            if port not in module.directions:
                self.fail(f"port '{port}' of module '{module.name}' has no direction")
        return module

    def declaration(self, module, keyword):
        if keyword.text in DIRECTIONS and any(self.at(kind) for kind in NET_KINDS):
            self.next()
        self.accept("signed")
        bits = None
        if self.accept("["):
            msb = self.integer()
            self.expect(":")
            lsb = self.integer()
            self.expect("]")
            bits = (msb, lsb)
        while True:
            name = self.identifier()
            if name in module.ranges and module.ranges[name] != bits:
                self.fail(f"'{name}' is declared with two different widths")
            module.ranges[name] = bits
            if keyword.text in DIRECTIONS:
                if name not in module.ports:
                    self.fail(f"'{name}' is declared {keyword.text} but is not in the port list")
                module.directions[name] = keyword.text
            if self.accept(";"):
                break
            self.expect(",")

    def assignment(self, module):
        while True:
            start = self.peek()
            left = self.expression(module)
            self.expect("=")
            right = self.expression(module)
            for bit in left + right:
                if isinstance(bit, str):
                    self.fail(f"constant {bit} in assign; constants must come from conb tie cells", start)
            if len(left) != len(right):
                self.fail(f"assign joins {len(left)} bits to {len(right)} bits", start)
            module.assigns.extend(zip(left, right))
            if self.accept(";"):
                break
            self.expect(",")

    def instance(self, module, cell_token):
        instance = Instance(cell_token.text, self.identifier(), cell_token.line)
        self.expect("(")
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"instance '{instance.name}' must connect its pins by name")
                pin = self.identifier()
                self.expect("(")
                if self.at(")"):
                    self.fail(f"pin {pin} of instance '{instance.name}' is left unconnected")
                bits = self.expression(module)
                self.expect(")")
                for bit in bits:
                    if isinstance(bit, str):
                        self.fail(
                            f"constant {bit} on pin {pin} of instance '{instance.name}'; "
                            "constants must come from conb tie cells"
                        )
                if len(bits) != 1:
                    self.fail(f"pin {pin} of instance '{instance.name}' is connected to {len(bits)} bits")
                if pin in instance.pins:
                    self.fail(f"pin {pin} of instance '{instance.name}' is connected twice")
                instance.pins[pin] = bits[0]
                if self.accept(")"):
                    break
                self.expect(",")
        self.expect(";")
        module.instances.append(instance)

    def expression(self, module):
        """Bits of a net expression, most significant first; constants as their text."""
        token = self.next()
        if token.kind == "constant":
            width = token.text.partition("'")[0]
            count = int(width) if width.strip() else 1
            return [token.text] * count
        if token.kind == "symbol" and token.text == "{":
            bits = []
            while True:
                bits.extend(self.expression(module))
                if self.accept("}"):
                    return bits
                self.expect(",")
        if token.kind not in ("name", "escaped") or (token.kind == "name" and token.text in KEYWORDS):
            self.fail(f"expected a net, found '{token.text}'", token)
        name = token.text
        if name not in module.ranges:
            self.fail(f"net '{name}' is not declared", token)
        declared = module.ranges[name]
        if declared is None:
            if self.at("["):
                self.fail(f"net '{name}' is a single bit and cannot be indexed", token)
            return [(name, None)]
        msb, lsb = declared
        low, high = min(msb, lsb), max(msb, lsb)
        if self.accept("["):
            first = self.integer()
            last = self.integer() if self.accept(":") else first
            self.expect("]")
        else:
            first, last = msb, lsb
        for index in (first, last):
            if not low <= index <= high:
                self.fail(f"bit {index} is outside {name}[{msb}:{lsb}]", token)
        step = -1 if first > last else 1
        return [(name, index) for index in range(first, last + step, step)]


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{what} {path} is not a text file") from None


def read_cells(path):
    text = read_text(path, "cell file")

    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    cells = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        pins = []
        for field in fields[2:]:
            if "=" in field or field.lower() == "params:":
                break
            pins.append(field)
        key = fields[1].lower()
        if key in cells and cells[key][1] != pins:
            raise NetlistError(f"{path}: {fields[1]} is defined twice with different pins")
        cells[key] = (fields[1], pins)
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def legal_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]+", "_", name) or "n"
    if cleaned[0].isdigit():
        cleaned = "n" + cleaned
    return cleaned


class Namer:
    """Case-insensitive unique names, as ngspice folds case."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}

    def take(self, wanted):
        name = wanted
        suffix = 1
        while name.lower() in self.used:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.used.add(name.lower())
        return name


def bit_label(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def bit_spice_name(bit):
    name, index = bit
    return legal_name(name if index is None else f"{name}_{index}")


def module_bits(module, name):
    declared = module.ranges[name]
    if declared is None:
        return [(name, None)]
    msb, lsb = declared
    step = -1 if msb > lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


def build_subcircuit(module, cells, source):
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        parent[find(left)] = find(right)

    # port nets
    port_bits = [bit for port in module.ports for bit in module_bits(module, port)]
    namer = Namer(SUPPLY_NETS + tuple(GROUND_NAMES))
    names = {}
    port_names = []
    for bit in port_bits:
        wanted = bit_spice_name(bit)
        if wanted.lower() in SUPPLY_NETS or wanted.lower() in GROUND_NAMES:
            raise NetlistError(f"{source}: port '{bit_label(bit)}' clashes with the supply or ground name {wanted}")
        root = find(bit)
        if root in names:
            other = next(label for label, net in port_names if net == names[root])
            raise NetlistError(
                f"{source}: ports '{other}' and '{bit_label(bit)}' are joined by an assign; "
                "a buffer is needed between them"
            )
        names[root] = namer.take(wanted)
        port_names.append((bit_label(bit), names[root]))

    # internal nets, public names first
    members = {}
    for bit in list(parent):
        members.setdefault(find(bit), []).append(bit)
    for instance in module.instances:
        for bit in instance.pins.values():
            members.setdefault(find(bit), [find(bit)])

    def preference(bit):
        return (bit_label(bit).startswith(("_", "$")), bit_label(bit))

    for root in sorted(members, key=lambda root: preference(min(members[root], key=preference))):
        if root not in names:
            names[root] = namer.take(bit_spice_name(min(members[root], key=preference)))

    # instances
    instance_namer = Namer()
    lines = []
    used_roots = set()
    for instance in module.instances:
        entry = cells.get(instance.cell.lower())
        if entry is None:
            raise NetlistError(f"{source}:{instance.line}: cell {instance.cell} of instance '{instance.name}' is not in the cell file")
        cell_name, kit_pins = entry
        kit_lookup = {pin.lower(): pin for pin in kit_pins}
        connections = {}
        for pin, bit in instance.pins.items():
            kit_pin = kit_lookup.get(pin.lower())
            if kit_pin is None:
                raise NetlistError(f"{source}:{instance.line}: cell {cell_name} has no pin {pin} (instance '{instance.name}')")
            if kit_pin in SUPPLY_PINS:
                raise NetlistError(
                    f"{source}:{instance.line}: supply pin {kit_pin} of instance '{instance.name}' is connected in the netlist; "
                    "supplies are tied here"
                )
            connections[kit_pin] = bit
        nets = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pin in connections:
                root = find(connections[pin])
                used_roots.add(root)
                nets.append(names[root])
            else:
                raise NetlistError(f"{source}:{instance.line}: pin {pin} of instance '{instance.name}' ({cell_name}) is missing")
        label = instance_namer.take("x" + legal_name(instance.name))
        lines.append(" ".join([label] + nets + [cell_name]))

    for bit in port_bits:
        if find(bit) in used_roots:
            continue
        direction = module.directions[bit[0]]
        if direction != "input":
            raise NetlistError(f"{source}: {direction} '{bit_label(bit)}' is not connected to any cell")
        print(f"seq_spice: warning: input '{bit_label(bit)}' is not connected to any cell", file=sys.stderr)

    subcircuit = legal_name(module.name)
    header = " ".join([".subckt", subcircuit] + [name for _, name in port_names] + list(SUPPLY_NETS))
    return "\n".join(
        [f"* {subcircuit}, sky130_fd_sc_hd cells with supplies on vdd and vss", header]
        + lines
        + [f".ends {subcircuit}", ""]
    )


def convert(netlist, cell_file):
    text = read_text(netlist, "netlist")

    modules = Parser(tokenize(text, netlist), netlist).parse()
    if not modules:
        raise NetlistError(f"{netlist}: no module found")
    if len(modules) > 1:
        found = ", ".join(module.name for module in modules)
        raise NetlistError(f"{netlist}: expected one flattened module, found {len(modules)} ({found})")
    cells = read_cells(cell_file)
    return modules[0].name, build_subcircuit(modules[0], cells, netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate-level Verilog from Yosys write_verilog -noattr")
    parser.add_argument("--cells", required=True, help="kit SPICE file with the cell subcircuits")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    arguments = parser.parse_args(argv)

    try:
        name, deck = convert(arguments.netlist, arguments.cells)
        output = Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(deck)
    except NetlistError as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"seq_spice: error: cannot write {arguments.output}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"seq_spice: wrote subcircuit {name} to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
