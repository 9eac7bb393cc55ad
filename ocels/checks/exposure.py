# ------------------------------------------------------------------------------
# exposure.py    thin-oxide devices kept below VDDH levels
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ocels.devices import KINDS
from ocels.library import CELLS, GROUND, SUPPLY_MAXIMUM

CORE_LIMIT = SUPPLY_MAXIMUM["VDD"]
TERMINALS  = ("d", "g", "s", "b")
DEFINITION = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.I | re.M)
LOCATION   = re.compile(r"(.*) in (.+), line (\d+)$", re.S)


class ExposureError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name:   str
    model:  str
    drain:  str
    gate:   str
    source: str
    bulk:   str

    @property
    def polarity(self):
        return KINDS[self.model]

    @property
    def thick(self):
        return self.model.startswith("sg13_hv")

    @property
    def terminals(self):
        return dict(zip(TERMINALS, (self.drain, self.gate, self.source, self.bulk)))


@dataclass(frozen=True)
class Finding:
    device:  Device
    exposed: tuple

    def __str__(self):
        terminals = ", ".join(f"{terminal} on {net} at {level:.2f} V" for terminal, net, level in self.exposed)
        return f"{self.device.name} {self.device.model}: {terminals}"


# ------------------------------------------------------------------------------
# input
# ------------------------------------------------------------------------------
class KitDevices(db.NetlistSpiceReaderDelegate):
    """the four kit MOS devices and resistors, wiring capacitors dropped"""

    def __init__(self, defined):
        super().__init__()
        self.defined = defined

    # Calls to subcircuits that the file does not define are taken here as
    # devices, so that they fail with their line instead of becoming empty
    # black boxes, which is what klayout makes of them otherwise.
    def wants_subcircuit(self, name):
        return name.lower() in KINDS or name not in self.defined

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element == "C":
            return True
        if element == "R":
            return super().element(circuit, element, name, model, value, nets, parameters)

        kind = model.lower()
        if element != "X" or kind not in KINDS:
            self.error(f"unknown device type {kind or element} at {element}{name}")
        if len(nets) != len(TERMINALS):
            self.error(f"{element}{name} has {len(nets)} nets, {kind} needs drain, gate, source and bulk")
        for key, number in parameters.items():
            if not isinstance(number, (int, float)):
                self.error(f"{element}{name} has {key.lower()}={number}, which is not a number")

        # one device class per kit model
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(kind)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = kind
            netlist.add(device_class)
        device = circuit.create_device(device_class, f"{element}{name}")
        for terminal, net in zip("DGSB", nets):
            device.connect_terminal(terminal, net)
        return True


def read(netlist, cell):
    """the devices, resistors and pins of one subcircuit, flattened"""
    path = Path(netlist)
    if not path.is_file():
        raise ExposureError(f"{path}: no such netlist")
    defined = {name.upper() for name in DEFINITION.findall(path.read_text(errors="replace"))}

    spice = db.Netlist()
    try:
        spice.read(str(path), db.NetlistSpiceReader(KitDevices(defined)))
    except RuntimeError as problem:
        message = str(problem).removesuffix(" in Netlist.read")
        located = LOCATION.fullmatch(message)
        if located:
            where = path if Path(located[2]).resolve() == path.resolve() else located[2]
            raise ExposureError(f"{where}:{located[3]}: {located[1]}") from None
        raise ExposureError(f"{path}: {message}") from None

    circuit = spice.circuit_by_name(cell)
    if circuit is None:
        raise ExposureError(f"{path}: no subcircuit {cell}")
    # flatten any hierarchy
    while list(circuit.each_child()):
        for child in list(circuit.each_child()):
            spice.flatten_circuit(child)

    # kit devices and resistors
    devices, wires = [], []
    for device in circuit.each_device():
        kind = device.device_class().name
        if kind in KINDS:
            nets = (device.net_for_terminal(terminal).expanded_name() for terminal in "DGSB")
            devices.append(Device(device.name, kind, *nets))
        else:
            wires.append(tuple(device.net_for_terminal(terminal).expanded_name() for terminal in "AB"))
    pins = {pin.name() for pin in circuit.each_pin()}
    return circuit.name, devices, wires, pins


# ------------------------------------------------------------------------------
# levels
# ------------------------------------------------------------------------------
def start_levels(cell, pins, supplies=None):
    """supply nets and input pins at the maximum of their supply"""
    related = {pin.name: pin.supply for pin in CELLS[cell].inputs} if cell in CELLS else {}
    related.update({pin.upper(): supply.upper() for pin, supply in (supplies or {}).items()})

    level = dict(SUPPLY_MAXIMUM)
    for pin, supply in sorted(related.items()):
        if pin not in pins:
            raise ExposureError(f"{cell} has no pin {pin}")
        if supply not in SUPPLY_MAXIMUM:
            raise ExposureError(f"{pin}={supply} names no supply of {', '.join(SUPPLY_MAXIMUM)}")
        level[pin] = max(level.get(pin, SUPPLY_MAXIMUM[GROUND]), SUPPLY_MAXIMUM[supply])
    return level


def passed(device, far, level):
    """the highest level that a channel hands on from its far side"""
    if far is None or device is None or device.polarity == "p":
        return far
    gate = level.get(device.gate)

    # An nMOS hands on no more than its far side, so ground passes even
    # while the gate has no level yet. TIEHI_X1 needs this for its
    # self-biased gate.
    if gate is None:
        return far if far <= SUPPLY_MAXIMUM[GROUND] else None
    return min(far, gate)


def levels(devices, wires, start):
    """highest level of every net, grown to a fixed point"""
    level = dict(start)
    channels = [(device, device.drain, device.source) for device in devices]
    channels += [(None, one, other) for one, other in wires]

    changed = True
    while changed:
        changed = False
        for device, one, other in channels:
            for near, far in ((one, other), (other, one)):
                reached = passed(device, level.get(far), level)

                # Each rail is held by its own source, so a channel onto a
                # rail never raises it.
                if near in SUPPLY_MAXIMUM or reached is None:
                    continue
                if near not in level or reached > level[near]:
                    level[near] = reached
                    changed = True
    return level


# ------------------------------------------------------------------------------
# findings
# ------------------------------------------------------------------------------
def check(netlist, cell, supplies=None):
    """thin-oxide devices of the cell with a terminal that can rise above VDD"""
    name, devices, wires, pins = read(netlist, cell)
    level = levels(devices, wires, start_levels(name, pins, supplies))

    # A net that no supply or input pin reaches could sit at any level, so the
    # check stops rather than take it as ground.
    undecided = sorted({net for device in devices for net in device.terminals.values() if net not in level})
    if undecided:
        raise ExposureError(f"{name}: no supply or input pin reaches net {', '.join(undecided)}, "
                            f"its level cannot be decided")

    # thin devices above core level
    findings = []
    for device in devices:
        exposed = tuple((terminal, net, level[net]) for terminal, net in device.terminals.items()
                        if level[net] > CORE_LIMIT)
        if exposed and not device.thick:
            findings.append(Finding(device, exposed))
    return findings


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def pin_supplies(texts):
    supplies = {}
    for text in texts:
        pin, equals, supply = text.partition("=")
        if not (pin and equals and supply):
            raise ExposureError(f"--pin {text}: give the pin and its supply as PIN=SUPPLY")
        supplies[pin] = supply
    return supplies


def main(argv=None):
    parser = argparse.ArgumentParser(description="count thin-oxide devices that can see a level above VDD")
    parser.add_argument("netlist", type=Path, help="SPICE netlist, extracted or schematic")
    parser.add_argument("--cell", required=True, help="subcircuit to check")
    parser.add_argument("--pin", action="append", default=[], metavar="PIN=SUPPLY",
                        help="related supply of an input pin, over the library's own")
    args = parser.parse_args(argv)
    try:
        findings = check(args.netlist, args.cell, pin_supplies(args.pin))
    except ExposureError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    print(f"lv_on_vddh = {len(findings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
