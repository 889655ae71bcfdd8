#!/usr/bin/env python3
"""Convert a Yosys gate-level Verilog netlist of sky130_fd_sc_hd cells into one SPICE subcircuit."""

import argparse
import os
import pathlib
import re
import sys

CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[().,;:=\[\]{}])
""", re.VERBOSE)

DECLARATIONS = ("input", "output", "inout", "wire")


class NetlistError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"{self.text!r} (line {self.line})"


def tokenize(text):
    # drop comments but keep line numbers
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        if match.lastgroup != "space":
            tokens.append(Token(match.lastgroup, match[0], line))
        line += match[0].count("\n")
        position = match.end()
    return tokens


def statements(tokens):
    statement = []
    for token in tokens:
        if token.kind == "name" and token.text == "endmodule" and not statement:
            yield [token]
            continue
        statement.append(token)
        if token.text == ";":
            yield statement
            statement = []
    if statement:
        raise NetlistError(f"line {statement[0].line}: statement without a closing ';'")


class Stream:
    def __init__(self, statement):
        self.tokens = statement
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, kind=None, text=None):
        token = self.peek()
        if token is None:
            raise NetlistError(f"line {self.tokens[-1].line}: statement ends early")
        if (kind and token.kind != kind) or (text and token.text != text):
            raise NetlistError(f"line {token.line}: unexpected {token.text!r}")
        self.index += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.text == text:
            self.index += 1
            return True
        return False

    def identifier(self):
        token = self.peek()
        if token is None or token.kind not in ("name", "escaped"):
            where = token.line if token else self.tokens[-1].line
            raise NetlistError(f"line {where}: expected an identifier, found {token.text if token else 'nothing'!r}")
        self.index += 1
        return token.text

    def done(self):
        token = self.peek()
        if token is not None:
            raise NetlistError(f"line {token.line}: unexpected {token.text!r}")


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.assigns = []
        self.instances = []


def net_reference(stream, module):
    token = stream.peek()
    if token is not None and token.kind == "constant":
        raise NetlistError(f"line {token.line}: constant {token.text} needs a tie cell, which the kit's SPICE can't simulate")
    if token is not None and token.text == "{":
        raise NetlistError(f"line {token.line}: concatenations are not supported")
    line = token.line if token else stream.tokens[-1].line
    name = stream.identifier()
    if name not in module.widths:
        raise NetlistError(f"line {line}: net {name} is not declared")
    width = module.widths[name]
    if stream.accept("["):
        index = int(stream.take("number").text)
        stream.take(text="]")
        if width is None or not min(width) <= index <= max(width):
            raise NetlistError(f"line {line}: {name}[{index}] is outside its declaration")
        return f"{name}[{index}]"
    if width is not None:
        raise NetlistError(f"line {line}: vector {name} used without a bit select")
    return name


def declaration(stream, module):
    keyword = stream.take().text
    width = None
    if stream.accept("["):
        left = int(stream.take("number").text)
        stream.take(text=":")
        right = int(stream.take("number").text)
        stream.take(text="]")
        width = (left, right)
    while True:
        line = stream.peek().line if stream.peek() else stream.tokens[-1].line
        name = stream.identifier()
        if name in module.widths and module.widths[name] != width:
            raise NetlistError(f"line {line}: {name} is declared with two widths")
        module.widths[name] = width
        if keyword != "wire":
            if name not in module.ports:
                raise NetlistError(f"line {line}: {keyword} {name} is not in the module header")
            if width is not None:
                raise NetlistError(f"line {line}: vector port {name} is not supported")
            module.directions[name] = keyword
        if not stream.accept(","):
            break
    stream.take(text=";")


def instance(stream, module):
    line = stream.peek().line
    cell = stream.identifier()
    name = stream.identifier()
    connections = {}
    stream.take(text="(")
    if not stream.accept(")"):
        while True:
            stream.take(text=".")
            pin = stream.identifier()
            stream.take(text="(")
            if pin in connections:
                raise NetlistError(f"line {line}: {name} connects pin {pin} twice")
            connections[pin] = None if stream.accept(")") else net_reference(stream, module)
            if connections[pin] is not None:
                stream.take(text=")")
            if stream.accept(")"):
                break
            stream.take(text=",")
    stream.take(text=";")
    stream.done()
    module.instances.append((cell, name, connections, line))


def parse_verilog(text):
    modules = []
    module = None
    for statement in statements(tokenize(text)):
        stream = Stream(statement)
        first = statement[0]
        if first.text == "module":
            if module is not None:
                raise NetlistError(f"line {first.line}: module inside module {module.name}")
            stream.take()
            module = Module(stream.identifier())
            stream.take(text="(")
            if not stream.accept(")"):
                while True:
                    module.ports.append(stream.identifier())
                    if stream.accept(")"):
                        break
                    stream.take(text=",")
            stream.take(text=";")
            stream.done()
        elif module is None:
            raise NetlistError(f"line {first.line}: {first.text!r} outside a module")
        elif first.text == "endmodule":
            missing = [port for port in module.ports if port not in module.directions]
            if missing:
                raise NetlistError(f"module {module.name}: ports without a direction: {', '.join(missing)}")
            modules.append(module)
            module = None
        elif first.text in DECLARATIONS:
            declaration(stream, module)
        elif first.text == "assign":
            stream.take()
            left = net_reference(stream, module)
            stream.take(text="=")
            right = net_reference(stream, module)
            stream.take(text=";")
            stream.done()
            module.assigns.append((left, right, first.line))
        elif first.kind in ("name", "escaped") and len(statement) > 2 and statement[2].text == "(":
            instance(stream, module)
        else:
            raise NetlistError(f"line {first.line}: cannot parse statement starting with {first.text!r}")
    if module is not None:
        raise NetlistError(f"module {module.name} has no endmodule")
    return modules


def read_cells(path):
    cells = {}
    lines = pathlib.Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        following = number + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


class Nets:
    """Union of nets joined by assign, with one SPICE name for each group."""

    def __init__(self, module, power, ground):
        self.parent = {}
        self.module = module
        self.reserved = {power.lower(), ground.lower(), "0", "gnd"}
        self.names = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, left, right, line):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        if left in self.module.ports and right in self.module.ports:
            raise NetlistError(f"line {line}: assign shorts ports {left} and {right}, which a subcircuit can't express")
        if right in self.module.ports:
            left, right = right, left
        self.parent[right] = left

    def name_ports(self):
        for port in self.module.ports:
            if port.lower() in self.reserved or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", port):
                raise NetlistError(f"port {port} is not a usable SPICE name")
            self.reserved.add(port.lower())
            self.names[port] = port

    def spice(self, net):
        root = self.find(net)
        if root not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", root.lstrip("\\"))
            if not base[:1].isalpha():
                base = "n" + base
            name = base
            suffix = 1
            # ngspice folds case, so names must differ in more than case
            while name.lower() in self.reserved:
                name = f"{base}_{suffix}"
                suffix += 1
            self.reserved.add(name.lower())
            self.names[root] = name
        return self.names[root]


def convert(verilog, cells, power="VDDD", ground="VSS", ports=None, source="netlist"):
    modules = parse_verilog(verilog)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    module = modules[0]
    if ports is not None and module.ports != list(ports):
        raise NetlistError(f"module ports {' '.join(module.ports)} differ from {' '.join(ports)}")

    nets = Nets(module, power, ground)
    nets.name_ports()
    for left, right, line in module.assigns:
        nets.join(left, right, line)

    lines = [f"* {module.name} from {source}",
             f".subckt {module.name} {' '.join(module.ports + [power, ground])}"]
    instances = set()
    for cell, name, connections, line in module.instances:
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} of {name} is not in the kit's SPICE library")
        order = cells[cell]
        unknown = [pin for pin in connections if pin not in order]
        if unknown:
            raise NetlistError(f"line {line}: {cell} has no pin {', '.join(unknown)}")
        terminals = []
        for pin in order:
            if pin in POWER_PINS:
                terminals.append(power)
            elif pin in GROUND_PINS:
                terminals.append(ground)
            elif pin not in connections:
                raise NetlistError(f"line {line}: pin {pin} of {name} ({cell}) is not connected")
            elif connections[pin] is None:
                terminals.append(nets.spice(f"{name}.{pin}"))
            else:
                terminals.append(nets.spice(connections[pin]))
        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        while label.lower() in instances:
            label += "_"
        instances.add(label.lower())
        lines.append(f"{label} {' '.join(terminals)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", len(module.instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/seq/seq.v")
    parser.add_argument("--out", default="build/seq/seq.spice")
    parser.add_argument("--cells", default=str(CELLS), help="the kit's cell SPICE library")
    parser.add_argument("--ports", help="required module port order, separated by spaces")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args()
    try:
        text, count = convert(pathlib.Path(args.netlist).read_text(), read_cells(args.cells),
                              args.power, args.ground, args.ports.split() if args.ports else None,
                              args.netlist)
    except (NetlistError, OSError) as error:
        print(f"seq2spice: {args.netlist}: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {count} cells to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
