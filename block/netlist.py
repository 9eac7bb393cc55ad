# ------------------------------------------------------------------------------
# netlist.py    structural Verilog of ocels_block
# ------------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ocels import library

MODULE       = "ocels_block"
BLOCK_ID     = 0xC5
ID_WIDTH     = 8
SHIFT_LENGTH = 16


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    name:      str
    direction: str
    supply:    str


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)


@dataclass
class Section:
    title:     str
    ports:     list = field(default_factory=list)
    instances: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# sections
# ------------------------------------------------------------------------------
def control():
    """ISO buffered onto the always-on net iso_buffered, with its inverse as status"""
    section = Section("always-on control")
    section.ports += [Port("ISO", "input", "VDDH"), Port("ISO_N", "output", "VDDH")]
    section.instances += [
        Instance("u_iso_buffer",   "BUF_X2", {"A": "ISO", "Y": "iso_buffered"}),
        Instance("u_iso_inverter", "INV_X1", {"A": "iso_buffered", "Y": "ISO_N"}),
    ]
    return section


def identity():
    """the block's ID code, one tie cell per bit"""
    section = Section("identity code")
    for bit in range(ID_WIDTH):
        net = f"ID[{bit}]"
        section.ports.append(Port(net, "output", "VDDH"))
        tie = "TIEHI_X1" if BLOCK_ID >> bit & 1 else "TIELO_X1"
        section.instances.append(Instance(f"u_id_{bit}", tie, {"Y": net}))
    return section


def level_up():
    """a core input shifted up to VDDH and buffered onto an always-on output"""
    section = Section("level-up")
    section.ports += [Port("CORE_IN", "input", "VDD"), Port("CORE_OUT", "output", "VDDH")]
    section.instances += [
        Instance("u_shifter",        "LSUP_XC_X1", {"A": "CORE_IN", "Y": "core_shifted"}),
        Instance("u_shifter_buffer", "BUF_X2",     {"A": "core_shifted", "Y": "CORE_OUT"}),
    ]
    return section


def level_up_latch():
    """a core bit latched onto an always-on output while the core clock is high"""
    section = Section("level-up latch")
    section.ports += [Port("LATCH_D", "input", "VDD"), Port("LATCH_CLK", "input", "VDD"),
                      Port("LATCH_Q", "output", "VDDH")]
    section.instances += [
        Instance("u_latch", "LSUP_LO_X1", {"D": "LATCH_D", "CLK": "LATCH_CLK", "Q": "LATCH_Q"}),
    ]
    return section


def shift_register(cell, prefix):
    """a chain of SHIFT_LENGTH flip-flops from core ports to a core port"""
    section = Section(f"{cell} shift register")
    data, clock, output = f"{prefix}_D", f"{prefix}_CLK", f"{prefix}_Q"
    section.ports += [Port(data, "input", "VDD"), Port(clock, "input", "VDD"), Port(output, "output", "VDD")]
    stage = data
    for bit in range(SHIFT_LENGTH):
        following = output if bit == SHIFT_LENGTH - 1 else f"{prefix.lower()}_bit{bit}"
        section.instances.append(Instance(f"u_{prefix.lower()}_{bit}", cell,
                                          {"D": stage, "CLK": clock, "Q": following}))
        stage = following
    return section


def lcrff_register():
    return shift_register("LCRFF_X1", "LCRFF")


# The shift registers of the other retention flip-flops and the isolated
# outputs join this list as sections of their own when their cells are drawn.
SECTIONS = (control, identity, level_up, level_up_latch, lcrff_register)


# ------------------------------------------------------------------------------
# rules
# ------------------------------------------------------------------------------
def check(sections):
    """every pin a real one, every net one driver, every logic cell in use"""
    ports = [port for section in sections for port in section.ports]
    instances = [instance for section in sections for instance in section.instances]
    drivers, loads = {}, {}

    names = [port.name for port in ports]
    for name in names:
        if names.count(name) > 1:
            raise NetlistError(f"port {name} is declared twice")
    for port in ports:
        if port.direction not in ("input", "output"):
            raise NetlistError(f"port {port.name} has the direction {port.direction}")
        if port.supply not in library.POWER:
            raise NetlistError(f"port {port.name} has no supply of the library ({port.supply})")
        if port.direction == "input":
            drivers.setdefault(port.name, []).append(f"port {port.name}")
        else:
            loads.setdefault(port.name, []).append(f"port {port.name}")

    seen = set()
    for instance in instances:
        if instance.name in seen:
            raise NetlistError(f"instance {instance.name} is placed twice")
        seen.add(instance.name)
        try:
            cell = library.cell(instance.cell)
        except KeyError as error:
            raise NetlistError(f"{instance.name}: {error.args[0]}") from None
        if cell.physical:
            raise NetlistError(f"{instance.name}: {cell.name} is placed by the flow, not the netlist")
        for pin in instance.pins:
            try:
                cell.pin(pin)
            except KeyError as error:
                raise NetlistError(f"{instance.name}: {error.args[0]}") from None
        for pin in cell.pins:
            if pin.name not in instance.pins:
                raise NetlistError(f"{instance.name}: pin {pin.name} of {cell.name} is not connected")
            net = instance.pins[pin.name]
            side = drivers if pin.direction == "output" else loads
            side.setdefault(net, []).append(f"{instance.name}/{pin.name}")

    # SPICE and the LVS tools fold case, so two nets that differ only in case
    # would be one net in the layout's netlist.
    folded = {}
    for net in sorted(set(drivers) | set(loads)):
        other = folded.setdefault(net.lower(), net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} differ only in case")

    for net in sorted(set(drivers) | set(loads)):
        found = drivers.get(net, [])
        if len(found) != 1:
            raise NetlistError(f"net {net} has {len(found)} drivers ({', '.join(found) or 'none'})")
        if net not in loads:
            raise NetlistError(f"net {net} drives nothing ({found[0]})")

    used = {instance.cell for instance in instances}
    unused = [name for name, cell in library.CELLS.items() if not cell.physical and name not in used]
    if unused:
        raise NetlistError(f"cells not used in the block: {', '.join(unused)}")


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------
def bus(name):
    return name.split("[")[0]


def declarations(ports):
    widths = {}
    for port in ports:
        if "[" in port.name:
            index = int(port.name.split("[")[1].rstrip("]"))
            widths[bus(port.name)] = max(widths.get(bus(port.name), 0), index + 1)
    supplies = {}
    for port in ports:
        supplies.setdefault(bus(port.name), set()).add(port.supply)
    lines, done = [], set()
    for port in ports:
        name = bus(port.name)
        if name in done:
            continue
        done.add(name)
        if len(supplies[name]) != 1:
            raise NetlistError(f"bus {name} has bits on {' and '.join(sorted(supplies[name]))}")
        width = f"[{widths[name] - 1}:0] " if name in widths else ""
        attribute = f'(* supply = "{port.supply}" *)'
        lines.append(f"  {attribute:<22} {port.direction:<6} {width}{name};")
    return lines


def verilog(sections, generator="block/netlist.py"):
    check(sections)
    ports = [port for section in sections for port in section.ports]
    names = []
    for port in ports:
        if bus(port.name) not in names:
            names.append(bus(port.name))
    instances = [instance for section in sections for instance in section.instances]
    wires = sorted({net for instance in instances for net in instance.pins.values()} -
                   {port.name for port in ports})

    rule = "// " + "-" * 78
    lines = [rule, f"// {MODULE}.v    written by {generator}, do not edit", rule,
             f"module {MODULE} ({', '.join(names)});"]
    lines += declarations(ports)
    lines += [f"  wire   {wire};" for wire in wires]
    for section in sections:
        lines += ["", f"  // {section.title}"]
        for instance in section.instances:
            pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
            lines.append(f"  {instance.cell:<10} {instance.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def build():
    return [section() for section in SECTIONS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"writes the structural Verilog of {MODULE}")
    parser.add_argument("--out", required=True, help="Verilog file to write")
    args = parser.parse_args(argv)
    try:
        text = verilog(build())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
