# ------------------------------------------------------------------------------
# levels.py    every load pin on its driver's supply
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ocels.views.liberty import parse_file

SUPPLY_ATTRIBUTE = "supply"
DIRECTIONS       = ("input", "output")
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<attribute_open>\(\*)
  | (?P<attribute_close>\*\))
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<string>"[^"\n]*")
  | (?P<mark>[()\[\]:;,.=])
""", re.X)


class LevelError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    direction: str
    supply:    str


@dataclass(frozen=True)
class Port:
    name:      str
    direction: str
    supply:    str
    line:      int


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name:      str
    ports:     dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Finding:
    net:    str
    detail: str

    def __str__(self):
        return f"net {self.net}: {self.detail}"


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
def plain(value):
    return str(value).strip().strip('"').strip()


def single(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise LevelError(f"{where}: {key} is given {len(values)} times")
    return plain(values[0])


def read_liberty(path):
    """each cell's signal pins with direction and related power pin, and the library's power pins"""
    path = Path(path)
    library = parse_file(path, LevelError)

    cells, powers = {}, set()
    for cell in library.get_groups("cell"):
        name = plain(cell.args[0]) if cell.args else ""
        for group in cell.get_groups("pg_pin"):
            where = f"{path.name}: {name} pg_pin {plain(group.args[0]) if group.args else ''}"
            if single(group, "pg_type", where) == "primary_power":
                powers.add(plain(group.args[0]))
        pins = {}
        for group in cell.get_groups("pin"):
            pin = plain(group.args[0]) if group.args else ""
            where = f"{path.name}: {name} pin {pin}"
            direction = single(group, "direction", where)
            if direction == "internal":
                continue
            if direction not in DIRECTIONS:
                raise LevelError(f"{where}: direction {direction} is not judged")
            pins[pin] = Pin(direction, single(group, "related_power_pin", where))
        cells[name] = pins
    if not cells:
        raise LevelError(f"{path}: no cell in the Liberty file")
    return cells, powers


def read_libraries(paths):
    """the cells of every file, which must agree wherever a cell appears twice"""
    cells, powers = {}, set()
    for path in paths:
        found, supplies = read_liberty(path)
        powers |= supplies
        for name, pins in found.items():
            if name in cells and cells[name] != pins:
                raise LevelError(f"{Path(path).name}: {name} has other pins or supplies than in an earlier file")
            cells[name] = pins
    return cells, powers


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------
def strip_comments(text):
    """comments blanked, with their line breaks kept for the line numbers"""
    def blank(match):
        return re.sub(r"[^\n]", " ", match[0])
    return re.sub(r"//[^\n]*|/\*.*?\*/", blank, text, flags=re.S)


def tokens(text, where):
    found, line, place = [], 1, 0
    while place < len(text):
        match = TOKEN.match(text, place)
        if not match:
            raise LevelError(f"{where}, line {line}: cannot read {text[place:place + 20].split()[0]!r}")
        if match.lastgroup != "space":
            found.append((match.lastgroup, match[0], line))
        line += match[0].count("\n")
        place = match.end()
    return found


class Reader:
    """structural Verilog of one module: ports, wires and cell instances by named pins"""

    def __init__(self, text, where):
        self.where  = where
        self.tokens = tokens(strip_comments(text), where)
        self.place  = 0

    def peek(self):
        if self.place >= len(self.tokens):
            return ("end", "end of file", self.tokens[-1][2] if self.tokens else 1)
        return self.tokens[self.place]

    def fail(self, wanted):
        kind, text, line = self.peek()
        raise LevelError(f"{self.where}, line {line}: {wanted} expected, {text!r} found")

    def take(self, kind, text=None, wanted=None):
        found = self.peek()
        if found[0] != kind or (text is not None and found[1] != text):
            self.fail(wanted or (repr(text) if text else kind))
        self.place += 1
        return found

    def accept(self, text):
        if self.peek()[1] == text and self.peek()[0] in ("mark", "name", "attribute_open"):
            self.place += 1
            return True
        return False

    def attributes(self):
        found = {}
        while self.accept("(*"):
            while True:
                key = self.take("name", wanted="an attribute name")[1]
                self.take("mark", "=")
                found[key] = self.take("string", wanted="a quoted attribute value")[1].strip('"')
                if not self.accept(","):
                    break
            self.take("attribute_close", wanted="'*)'")
        return found

    def width(self):
        """the bits of an optional [msb:lsb] range, most significant first"""
        if not self.accept("["):
            return None
        first = int(self.take("number", wanted="a bit index")[1])
        self.take("mark", ":")
        last = int(self.take("number", wanted="a bit index")[1])
        self.take("mark", "]")
        step = -1 if first >= last else 1
        return list(range(first, last + step, step))

    def names(self):
        found = [self.take("name", wanted="a name")]
        while self.accept(","):
            found.append(self.take("name", wanted="a name"))
        self.take("mark", ";")
        return found

    def net(self):
        name = self.take("name", wanted="a net name")[1]
        if self.accept("["):
            bit = self.take("number", wanted="a bit index")[1]
            self.take("mark", "]")
            return f"{name}[{bit}]"
        return name

    def instance(self, cell, line):
        name = self.take("name", wanted="an instance name")[1]
        found = Instance(cell, name, line)
        self.take("mark", "(")
        if not self.accept(")"):
            while True:
                self.take("mark", ".", wanted="a named connection '.PIN(net)'")
                pin = self.take("name", wanted="a pin name")[1]
                if pin in found.pins:
                    raise LevelError(f"{self.where}, line {line}: pin {pin} of {name} is connected twice")
                self.take("mark", "(")
                found.pins[pin] = None if self.peek()[1] == ")" else self.net()
                self.take("mark", ")")
                if not self.accept(","):
                    break
            self.take("mark", ")")
        self.take("mark", ";")
        return found

    def module(self):
        self.take("name", "module", "'module'")
        module = Module(self.take("name", wanted="the module name")[1])
        self.take("mark", "(")
        header = [] if self.peek()[1] == ")" else [self.take("name", wanted="a port name")[1]]
        while self.accept(","):
            header.append(self.take("name", wanted="a port name")[1])
        self.take("mark", ")")
        self.take("mark", ";")

        wires, buses = set(), set()
        while True:
            attributes = self.attributes()
            kind, text, line = self.peek()
            if kind != "name":
                self.fail("a declaration, an instance or 'endmodule'")
            self.place += 1
            if text == "endmodule":
                if attributes:
                    self.fail("a declaration after the attribute")
                break
            if text in DIRECTIONS:
                bits = self.width()
                for _, name, _ in self.names():
                    if name not in header:
                        raise LevelError(f"{self.where}, line {line}: {name} is not in the module's port list")
                    if bits is not None:
                        buses.add(name)
                    for bit in ([name] if bits is None else [f"{name}[{index}]" for index in bits]):
                        if bit in module.ports:
                            raise LevelError(f"{self.where}, line {line}: port {bit} is declared twice")
                        module.ports[bit] = Port(bit, text, attributes.get(SUPPLY_ATTRIBUTE), line)
            elif attributes:
                self.fail("a port declaration after the attribute")
            elif text in ("inout", "assign", "reg", "supply0", "supply1", "tri"):
                raise LevelError(f"{self.where}, line {line}: {text} is not read by the level check")
            elif text == "wire":
                bits = self.width()
                for _, name, _ in self.names():
                    wires.update([name] if bits is None else [f"{name}[{index}]" for index in bits])
                    if bits is not None:
                        buses.add(name)
            else:
                module.instances.append(self.instance(text, line))
        if self.peek()[0] != "end":
            self.fail("the end of the file after 'endmodule'")

        declared = {bus(port) for port in module.ports}
        missing = [name for name in header if name not in declared]
        if missing:
            raise LevelError(f"{self.where}: port {missing[0]} has no direction")
        known = set(module.ports) | wires
        for instance in module.instances:
            for pin, net in instance.pins.items():
                if net is None:
                    continue
                if net in buses:
                    raise LevelError(f"{self.where}, line {instance.line}: {instance.name}/{pin} takes the "
                                     f"whole bus {net}, one bit is read")
                if net not in known:
                    raise LevelError(f"{self.where}, line {instance.line}: net {net} of {instance.name}/{pin} "
                                     "is not declared")
        return module


def bus(name):
    return name.split("[")[0]


def read_verilog(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LevelError(f"{path}: cannot read the netlist ({error})") from None
    return Reader(text, path.name).module()


# ------------------------------------------------------------------------------
# check
# ------------------------------------------------------------------------------
def check(module, cells, powers):
    """findings of every net whose loads are not on its driver's supply"""
    drivers, loads, findings = {}, {}, []

    for port in module.ports.values():
        if port.supply is None:
            raise LevelError(f"{port.direction} port {port.name} has no declared supply")
        if port.supply not in powers:
            raise LevelError(f"port {port.name} is declared on {port.supply}, which no cell of the Liberty "
                             "file has as a power pin")
        side = drivers if port.direction == "input" else loads
        side.setdefault(port.name, []).append((f"port {port.name}", port.supply))

    for instance in module.instances:
        if instance.cell not in cells:
            raise LevelError(f"{instance.name}: cell {instance.cell} is not in the Liberty file")
        pins = cells[instance.cell]
        for pin in instance.pins:
            if pin not in pins:
                raise LevelError(f"{instance.name}: pin {pin} of {instance.cell} is not in the Liberty file")
        for pin, found in pins.items():
            net = instance.pins.get(pin)
            where = f"{instance.name}/{pin}"
            if net is None:
                if found.direction == "input":
                    findings.append(Finding(f"({where})", f"input {where} on {found.supply} is not connected"))
                continue
            side = drivers if found.direction == "output" else loads
            side.setdefault(net, []).append((where, found.supply))

    for net in sorted(set(drivers) | set(loads)):
        sources = drivers.get(net, [])
        if len(sources) != 1:
            names = ", ".join(name for name, _ in sources) or "none"
            findings.append(Finding(net, f"{len(sources)} drivers ({names})"))
            continue
        source, supply = sources[0]
        for load, level in loads.get(net, []):
            if level != supply:
                findings.append(Finding(net, f"{source} drives at {supply} level, {load} is on {level}"))
    return findings


def nets(module):
    return {net for instance in module.instances for net in instance.pins.values() if net} | set(module.ports)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="compare every load pin of a block with its driver's supply")
    parser.add_argument("netlist", type=Path, help="structural Verilog of the block")
    parser.add_argument("--liberty", type=Path, nargs="+", required=True, help="Liberty files of the cells")
    args = parser.parse_args(argv)
    try:
        cells, powers = read_libraries(args.liberty)
        module = read_verilog(args.netlist)
        findings = check(module, cells, powers)
    except LevelError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    print(f"{module.name}: {len(nets(module))} nets, {len(findings)} off their driver's level")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
