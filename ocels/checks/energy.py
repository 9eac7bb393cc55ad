# ------------------------------------------------------------------------------
# energy.py    Liberty energy per edge against a second simulation
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function
from sympy import Symbol

from ocels.library import CELLS
from ocels.views.liberty import parse_file

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ocels.limits.toml"

# Input transition in ns and load in pF, a grid point of both drive strengths
SLEW      = 0.02
LOAD      = 0.001
TOLERANCE = 0.10

# window in ns
QUIET     = 0.2
WINDOW    = 4.0
TAIL      = 0.5
LAST      = 0.1
STEP      = 0.001
SETTLED   = 0.01
VOLTS     = 0.001

# Latch timing in ns. Q falls up to 20 ns after CLK at the slow corner, and the
# weak pull-up then takes about 50 ns more to bring the held node to its rail.
# Closing the latch couples that node down by 0.1 V, so the enable arc's edge
# waits until the pull-up has restored it. A step of 5 ps moves the latch's
# figures by less than 0.01% against 1 ps.
LATCH_WINDOW = 80.0
LATCH_STEP   = 0.005
HOLD         = 1.0
CLOSED       = 40.0

# A flip-flop's slave needs some 9 ns of active clock to be written at slow, so
# the opposite state is written by a clock pulse of twice that and more. The
# long pull-up then keeps raising the written high node, and at slow the
# supplies were still busy 40 ns after the clock fell, so the measured edge
# waits longer than it does after a latch closes.
WRITE   = 20.0
WRITTEN = 80.0

UNITS       = {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": "1pf"}
AXES        = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINTS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
PULSE       = "min_pulse_width"
OSDI        = ("psp103.osdi", "psp103_nqs.osdi")
NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT      = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")
WANTED      = ("energy", "before", "after", "tail", "initial", "final")


class EnergyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:     str
    process:  str
    temp:     float
    supplies: dict


@dataclass(frozen=True)
class Latch:
    state:   str
    inverse: str
    data:    str
    enable:  str
    opens:   bool


@dataclass(frozen=True)
class FlipFlop:
    state:   str
    inverse: str
    data:    str
    clock:   str
    rises:   bool


@dataclass(frozen=True)
class Edge:
    library:  str
    corner:   Corner
    cell:     str
    ports:    tuple
    netlist:  Path
    pin:      str
    output:   str
    out_rise: bool
    in_rise:  bool
    swing:    float
    out_high: float
    rails:    dict
    table:    float
    stimulus: tuple
    start:    float
    window:   float
    step:     float

    @property
    def name(self):
        edge = "rise" if self.out_rise else "fall"
        return f"{self.corner.name}_{self.cell}_{self.pin}_{self.output}_{edge}"


@dataclass(frozen=True)
class Result:
    edge:      Edge
    simulated: float

    @property
    def difference(self):
        return difference(self.edge.table, self.simulated)

    @property
    def passed(self):
        return abs(self.difference) <= TOLERANCE


def difference(table, simulated):
    """the table's error as a share of the simulated energy's magnitude"""
    if simulated == 0:
        raise EnergyError("the simulated energy is zero, so no share can be taken of it")
    return (table - simulated) / abs(simulated)


# ------------------------------------------------------------------------------
# specification corners
# ------------------------------------------------------------------------------
def read_corners(path=LIMITS):
    try:
        with open(path, "rb") as stream:
            entries = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EnergyError(f"{path}: {error}") from None

    corners = {}
    for entry in entries:
        try:
            supplies = {"VDD": float(entry["vdd"]), "VSS": 0.0}
            supplies.update({name.upper(): float(value) for name, value in entry.get("params", {}).items()})
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]), supplies)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise EnergyError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    return corners


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
def plain(value):
    return str(value).strip().strip('"').strip()


def attribute(group, key, where, default=None):
    values = group.get_attributes(key)
    if not values:
        if default is None:
            raise EnergyError(f"{where}: no {key}")
        return default
    if len(values) > 1:
        raise EnergyError(f"{where}: {key} is given {len(values)} times")
    value = values[0]
    return " ".join(plain(item) for item in value) if isinstance(value, list) else plain(value)


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise EnergyError(f"{where}: {text!r} is not a number") from None


def read_library(path):
    path = Path(path)
    library = parse_file(path, EnergyError)

    for key, needed in UNITS.items():
        found = attribute(library, key, path.name).replace(" ", "")
        if found.casefold() != needed.casefold():
            raise EnergyError(f"{path.name}: {key} is {found}, {needed} is needed")
    return library


def library_corner(library, corners, where):
    """the specification corner that the library's name gives, with its supplies checked"""
    name  = plain(library.args[0]) if library.args else ""
    found = re.fullmatch(r"ocels_([a-z]+)_.*", name)
    if not found or found[1] not in corners:
        raise EnergyError(f"{where}: library {name!r} names no corner of the specification")
    corner = corners[found[1]]

    mapped = {}
    for entry in library.get_attributes("voltage_map"):
        net, value = (plain(item) for item in entry)
        mapped[net] = number(value, where)
    for net, value in mapped.items():
        if net not in corner.supplies or abs(corner.supplies[net] - value) > VOLTS:
            raise EnergyError(f"{where}: voltage_map {net} {value:g} V is not the {corner.name} corner's")
    temperature = number(attribute(library, "nom_temperature", where), where)
    if temperature != corner.temp:
        raise EnergyError(f"{where}: nom_temperature {temperature:g} is not the {corner.name} corner's")
    return corner


def ramp(library, rising, where):
    """the full input ramp whose transition between the slew thresholds is SLEW"""
    edge  = "rise" if rising else "fall"
    lower = number(attribute(library, f"slew_lower_threshold_pct_{edge}", where), where)
    upper = number(attribute(library, f"slew_upper_threshold_pct_{edge}", where), where)
    derate = number(attribute(library, "slew_derate_from_library", where, "1"), where)
    if not 0 <= lower < upper <= 100:
        raise EnergyError(f"{where}: slew thresholds {lower:g} and {upper:g} % of the {edge}")
    return SLEW * derate / ((upper - lower) / 100)


def point(library, table, where):
    """the table's value at SLEW and LOAD, which must be a grid point"""
    name = plain(table.args[0]) if table.args else ""
    templates = [found for found in library.get_groups("power_lut_template")
                 if found.args and plain(found.args[0]) == name]
    if len(templates) != 1:
        raise EnergyError(f"{where}: {len(templates)} power templates named {name!r}")
    template = templates[0]
    axes = tuple(attribute(template, key, where) for key in ("variable_1", "variable_2"))
    if axes != AXES:
        raise EnergyError(f"{where}: template {name} indexes {' by '.join(axes)}, not {' by '.join(AXES)}")

    indices = []
    for key in ("index_1", "index_2"):
        source = table if table.get_attributes(key) else template
        indices.append([number(word, where) for word in attribute(source, key, where).split(",")])
    rows = table.get_attributes("values")
    if len(rows) != 1:
        raise EnergyError(f"{where}: the table needs one values list")
    rows = rows[0] if isinstance(rows[0], list) else [rows[0]]
    values = [[number(word, where) for word in plain(row).split(",")] for row in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        count = sum(len(row) for row in values)
        raise EnergyError(f"{where}: {count} values for an index of {len(indices[0])} x {len(indices[1])}")

    places = []
    for index, wanted, what in zip(indices, (SLEW, LOAD), ("transition", "load")):
        found = [place for place, value in enumerate(index) if abs(value - wanted) <= 1e-9]
        if not found:
            raise EnergyError(f"{where}: {wanted:g} is not a {what} of the table")
        places.append(found[0])
    return values[places[0]][places[1]]


# ------------------------------------------------------------------------------
# pins and supplies
# ------------------------------------------------------------------------------
def evaluate(function, levels, where):
    try:
        expression = parse_boolean_function(function)
    except Exception as error:
        raise EnergyError(f"{where}: function {function!r} is not Liberty ({error})") from None
    value = expression.subs({Symbol(name): bool(level) for name, level in levels.items()})
    if value not in (True, False):
        raise EnergyError(f"{where}: function {function!r} depends on more than {', '.join(levels)}")
    return bool(value)


def subcircuit_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EnergyError(f"{netlist}: cannot read the netlist ({error})") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(words[2:])
    raise EnergyError(f"{netlist}: no subcircuit {cell}")


def rails(cell, corner, where):
    """each supply port of the cell with its voltage at the corner"""
    found = {}
    for group in cell.get_groups("pg_pin"):
        name = plain(group.args[0])
        net  = attribute(group, "voltage_name", f"{where} {name}")
        if net not in corner.supplies:
            raise EnergyError(f"{where}: pg_pin {name} names voltage {net}, which the specification lacks")
        found[name] = corner.supplies[net]
    if not found:
        raise EnergyError(f"{where}: no pg_pin")
    return found


def pin_level(pin, supply, where):
    """the voltage of the pin's related power pin, which sets its swing"""
    name = attribute(pin, "related_power_pin", where)
    if name not in supply:
        raise EnergyError(f"{where}: related_power_pin {name} is no pg_pin of the cell")
    if supply[name] <= 0:
        raise EnergyError(f"{where}: related_power_pin {name} is at {supply[name]:g} V, so nothing swings")
    return supply[name]


# ------------------------------------------------------------------------------
# latch and flip-flop
# ------------------------------------------------------------------------------
# Each storage group with its article, clock and data attributes, the name of
# its clock in messages, and a group that a cell may not carry beside it
STORAGE = {"latch": ("a",  "enable",     "data_in",    "enable", None),
           "ff":    ("an", "clocked_on", "next_state", "clock",  "latch")}


def enable_level(enable, inputs, where, role):
    """the pin of a latch enable or flip-flop clock, and whether its high level opens or clocks the cell"""
    try:
        names = sorted(str(symbol) for symbol in parse_boolean_function(enable).free_symbols)
    except Exception as error:
        raise EnergyError(f"{where}: {role} {enable!r} is not Liberty ({error})") from None
    if len(names) != 1 or names[0] not in inputs:
        raise EnergyError(f"{where}: {role} {enable!r} names no single input pin of the cell")
    low, high = (evaluate(enable, {names[0]: level}, f"{where} {role.split()[0]}") for level in (0, 1))
    if low == high:
        raise EnergyError(f"{where}: {role} {enable!r} does not follow {names[0]}")
    return names[0], high


def storage_group(group, cell, inputs, where, kind, listed):
    """(state names, clock, data, clock pin, whether its high level acts) of the cell's latch or ff group, or None"""
    article, clock_key, data_key, role, excluded = STORAGE[kind]
    groups = group.get_groups(kind)
    if not groups:
        if listed:
            raise EnergyError(f"{where}: no {kind} group, though ocels/library.py gives {cell} one")
        return None
    if len(groups) > 1:
        raise EnergyError(f"{where}: {len(groups)} {kind} groups")
    if cell in CELLS and not listed:
        raise EnergyError(f"{where}: {article} {kind} group, though ocels/library.py gives {cell} none")
    if excluded and group.get_groups(excluded):
        raise EnergyError(f"{where}: both a {excluded} and {article} {kind} group")

    stored = groups[0]
    names  = [plain(name) for name in stored.args]
    if len(names) != 2 or not all(names):
        raise EnergyError(f"{where}: the {kind} group needs two state names, not {len(names)}")
    clock = attribute(stored, clock_key, f"{where} {kind}")
    data  = attribute(stored, data_key, f"{where} {kind}")
    pin, high = enable_level(clock, inputs, where, f"{kind} {clock_key}")
    if data not in inputs or data == pin:
        raise EnergyError(f"{where}: {kind} {data_key} {data!r} names no input pin of the cell beside the {role}")
    others = [name for name in inputs if name not in (pin, data)]
    if others:
        raise EnergyError(f"{where}: input {others[0]} is a side state, which this check does not simulate")
    return names, clock, data, pin, high


def cell_latch(group, cell, inputs, where):
    """the cell's latch group, or None for a cell without one"""
    listed = CELLS[cell].latch if cell in CELLS else None
    found  = storage_group(group, cell, inputs, where, "latch", listed)
    if found is None:
        return None
    names, enable, data, pin, opens = found
    if listed and (listed.state, listed.inverse, listed.enable, listed.data_in) != (*names, enable, data):
        raise EnergyError(f"{where}: latch ({', '.join(names)}) with enable {enable} and data_in {data} "
                          f"is not the latch of ocels/library.py")
    return Latch(state=names[0], inverse=names[1], data=data, enable=pin, opens=opens)


def cell_flop(group, cell, inputs, where):
    """the cell's ff group, or None for a cell without one"""
    listed = CELLS[cell].flip_flop if cell in CELLS else None
    found  = storage_group(group, cell, inputs, where, "ff", listed)
    if found is None:
        return None
    names, clocked_on, data, pin, rises = found
    if listed and (listed.state, listed.inverse, listed.clocked_on, listed.next_state) != (*names, clocked_on, data):
        raise EnergyError(f"{where}: ff ({', '.join(names)}) clocked on {clocked_on} with next_state {data} "
                          f"is not the flip-flop of ocels/library.py")
    return FlipFlop(state=names[0], inverse=names[1], data=data, clock=pin, rises=rises)


# ------------------------------------------------------------------------------
# arcs of a cell
# ------------------------------------------------------------------------------
def arc_type(store, related):
    """the timing_type of a delay arc that this check can give an energy"""
    if isinstance(store, FlipFlop):
        if related == store.clock:
            return "rising_edge" if store.rises else "falling_edge"
        return None
    if store is None or related == store.data:
        return "combinational"
    if related == store.enable:
        return "rising_edge" if store.opens else "falling_edge"
    return None


def timed_pins(pin, name, direction, store, where):
    """related pins of the pin's delay arcs, each of a kind this check knows"""
    timed = set()
    for arc in pin.get_groups("timing"):
        related = attribute(arc, "related_pin", where)
        kind    = attribute(arc, "timing_type", where, "combinational")
        if direction == "input" and kind in CONSTRAINTS:
            continue

        # A pulse width limits the pin's own pulses and carries no energy.
        if direction == "input" and kind == PULSE and related == name:
            continue
        if direction != "output" or kind != arc_type(store, related):
            raise EnergyError(f"{where}: timing_type {kind} from {related} to {name} is not understood "
                              f"by this check")
        timed.add(related)
    return timed


def transition(library, swing, rising, at, where):
    """one input edge that starts at the given time, as (ns, V) points"""
    first, last = (0.0, swing) if rising else (swing, 0.0)
    return (0.0, first), (at, first), (at + ramp(library, rising, where), last)


def combinational_stimulus(library, related, swing, in_rise, where):
    return ((related, transition(library, swing, in_rise, QUIET, where)),), QUIET


def latch_stimulus(library, latch, related, levels, state, where):
    """the input waveforms of a latch edge that ends in the given state, and the edge's start"""
    data, enable = levels[latch.data], levels[latch.enable]
    if related == latch.data:
        held = ((0.0, enable if latch.opens else 0.0),)
        return ((latch.data, transition(library, data, state, QUIET, where)), (latch.enable, held)), QUIET

    # The opposite state is written in an open phase before the enable closes and
    # the data input moves, since a closed latch has three operating points and
    # an extraction need not keep the names of the slave nodes.
    start   = QUIET + CLOSED
    closing = transition(library, enable, not latch.opens, QUIET, where)
    opening = transition(library, enable, latch.opens, start, where)
    return ((latch.enable, closing + opening[1:]),
            (latch.data, transition(library, data, state, QUIET + HOLD, where))), start


def flop_stimulus(library, flop, levels, state, where):
    """the input waveforms of a flip-flop's clock edge that writes the given state over the other, and its start"""
    # A clock pulse first writes the opposite state through the ports, and the
    # data input moves while the clock is idle.
    data, clock = levels[flop.data], levels[flop.clock]
    start   = QUIET + WRITE + WRITTEN
    writing = transition(library, clock, flop.rises, QUIET, where)
    closing = transition(library, clock, not flop.rises, QUIET + WRITE, where)
    opening = transition(library, clock, flop.rises, start, where)
    return ((flop.clock, writing + closing[1:] + opening[1:]),
            (flop.data, transition(library, data, state, QUIET + WRITE + HOLD, where))), start


def cell_edges(library, group, corner, netlists, path):
    cell   = plain(group.args[0])
    where  = f"{path.name} {cell}"
    pins   = {plain(pin.args[0]): pin for pin in group.get_groups("pin")}
    inputs = [name for name, pin in pins.items() if attribute(pin, "direction", where) == "input"]
    supply = rails(group, corner, where)
    latch  = cell_latch(group, cell, inputs, where)
    flop   = cell_flop(group, cell, inputs, where)
    store  = latch or flop

    edges = []
    for output, pin in pins.items():
        direction = attribute(pin, "direction", where)
        timed     = timed_pins(pin, output, direction, store, where)
        powers    = pin.get_groups("internal_power")
        if powers and direction != "output":
            raise EnergyError(f"{where}: internal_power on {direction} pin {output} is not simulated "
                              f"by this check")
        powered = [attribute(power, "related_pin", where) for power in powers]
        needed  = set(timed)
        if latch and direction == "output":
            needed |= {latch.data, latch.enable}
        if flop and direction == "output":
            needed |= {flop.clock}
        missing = sorted(needed - set(powered))
        if missing:
            raise EnergyError(f"{where}: the arc {missing[0]} to {output} has no internal_power")
        if not powers:
            continue

        netlist = Path(netlists) / f"{cell}.spice"
        ports   = subcircuit_ports(netlist, cell)
        unknown = [port for port in ports if port not in pins and port not in supply]
        if unknown:
            raise EnergyError(f"{netlist}: ports {', '.join(unknown)} are not pins of {cell} in {path.name}")

        for power, related in zip(powers, powered):
            arc = f"{where} {related} to {output}"
            if related not in pins:
                raise EnergyError(f"{arc}: {related} is no pin of the cell")
            if power.get_attributes("when") or (store is None and len(inputs) != 1):
                raise EnergyError(f"{arc}: side states are not simulated by this check")
            if latch and related not in (latch.data, latch.enable):
                raise EnergyError(f"{arc}: {related} is neither the latch's data_in nor its enable")
            if flop and related != flop.clock:
                raise EnergyError(f"{arc}: {related} is not the flip-flop's clock")

            function = attribute(pin, "function", arc)
            if store:
                levels = {name: pin_level(pins[name], supply, f"{arc} pin {name}") for name in inputs}
                low, high = (evaluate(function, {store.state: level, store.inverse: not level}, arc)
                             for level in (0, 1))
            else:
                low, high = (evaluate(function, {related: level}, arc) for level in (0, 1))
            if low == high:
                raise EnergyError(f"{arc}: {function!r} does not follow {related}")
            swing    = pin_level(pins[related], supply, f"{arc} pin {related}")
            out_high = pin_level(pin, supply, f"{arc} pin {output}")

            for out_rise in (True, False):
                kind   = "rise_power" if out_rise else "fall_power"
                tables = power.get_groups(kind)
                if len(tables) != 1:
                    raise EnergyError(f"{arc}: {len(tables)} {kind} tables")
                state = out_rise == high
                if latch:
                    stimulus, start = latch_stimulus(library, latch, related, levels, state, arc)
                    in_rise = state if related == latch.data else latch.opens
                    window, step = LATCH_WINDOW, LATCH_STEP
                elif flop:
                    stimulus, start = flop_stimulus(library, flop, levels, state, arc)
                    in_rise = flop.rises
                    window, step = LATCH_WINDOW, LATCH_STEP
                else:
                    stimulus, start = combinational_stimulus(library, related, swing, state, arc)
                    in_rise = state
                    window, step = WINDOW, STEP
                edges.append(Edge(library=path.name, corner=corner, cell=cell, ports=ports,
                                  netlist=netlist, pin=related, output=output, out_rise=out_rise,
                                  in_rise=in_rise, swing=swing, out_high=out_high, rails=supply,
                                  table=point(library, tables[0], f"{arc} {kind}"),
                                  stimulus=stimulus, start=start, window=window, step=step))
    return edges


def library_edges(path, netlists, corners, cells, complete):
    """(edges, cells without arcs) of the named cells of one Liberty file"""
    path    = Path(path)
    library = read_library(path)
    corner  = library_corner(library, corners, path.name)
    groups  = {plain(group.args[0]): group for group in library.get_groups("cell")}

    missing = [cell for cell in cells if cell not in groups]
    if missing:
        raise EnergyError(f"{path.name}: no cell {', '.join(missing)}")
    foreign = [cell for cell in groups if cell not in cells]
    if complete and foreign:
        raise EnergyError(f"{path.name}: {', '.join(foreign)} not in the Ocels cell list")

    edges, quiet = [], []
    for cell in cells:
        found = cell_edges(library, groups[cell], corner, netlists, path)
        edges += found
        if not found:
            quiet.append(cell)
    return edges, quiet


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise EnergyError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def source(points):
    """an ngspice source value of (ns, V) points, the first at time 0"""
    if len(points) == 1:
        return f"{points[0][1]:g}"
    steps = [f"0 {points[0][1]:g}"] + [f"{time:.6g}n {volts:g}" for time, volts in points[1:]]
    return f"pwl({' '.join(steps)})"


def deck(edge):
    models = kit() / "models"
    stop   = edge.start + edge.window
    output = edge.output.lower()
    supplied = " + ".join(f"v({net.lower()})*i(v{net.lower()})" for net in edge.rails)

    lines = [f"* energy of {edge.name}",
             f".lib {models / 'cornerMOSlv.lib'} mos_{edge.corner.process}",
             f".lib {models / 'cornerMOShv.lib'} mos_{edge.corner.process}",
             f".temp {edge.corner.temp:g}",
             f".include {edge.netlist.resolve()}",
             f"xcell {' '.join(port.lower() for port in edge.ports)} {edge.cell}"]
    for net, volts in edge.rails.items():
        lines.append(f"v{net.lower()} {net.lower()} 0 {volts:g}")
    for pin, points in edge.stimulus:
        name = "vinput" if pin == edge.pin else f"vstate_{pin.lower()}"
        lines.append(f"{name} {pin.lower()} 0 {source(points)}")
    lines += [f"cload {output} 0 {LOAD:g}p",
              ".control",
              f"tran {edge.step:g}n {stop:g}n 0 {edge.step:g}n",
              f"let supplied = -({supplied})",
              f"meas tran energy integ supplied from={edge.start:g}n to={stop:g}n",
              f"meas tran before avg supplied from={edge.start - QUIET + edge.step * 10:g}n "
              f"to={edge.start:g}n",
              f"meas tran after avg supplied from={stop - LAST:g}n to={stop:g}n",
              f"meas tran tail integ supplied from={stop - TAIL:g}n to={stop:g}n",
              f"meas tran initial find v({output}) at={edge.start:g}n",
              f"meas tran final find v({output}) at={stop - edge.step:g}n",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def energy(edge, values):
    """supply energy of the edge in pJ, beyond leakage and the load's charge"""
    leakage = (values["before"] + values["after"]) / 2
    beyond  = values["energy"] - leakage * edge.window * 1e-9
    if edge.out_rise:
        beyond -= LOAD * 1e-12 * edge.out_high ** 2

    origin, target = (0.0, edge.out_high) if edge.out_rise else (edge.out_high, 0.0)
    if abs(values["initial"] - origin) > SETTLED * edge.out_high:
        raise EnergyError(f"{edge.name}: {edge.output} starts at {values['initial']:.4g} V, not {origin:g} V")
    if abs(values["final"] - target) > SETTLED * edge.out_high:
        raise EnergyError(f"{edge.name}: {edge.output} ends at {values['final']:.4g} V, not {target:g} V")

    # The power at either end is taken off over the whole window as leakage, so
    # it must stay below a share of the edge's energy. The tail's energy is
    # judged against the power of its own last part, since against its own mean
    # it would always agree.
    share = SETTLED * abs(beyond)
    if abs(values["before"]) * edge.window * 1e-9 > share:
        raise EnergyError(f"{edge.name}: the supplies still deliver energy at the start of the window")
    if (abs(values["after"]) * edge.window * 1e-9 > share
            or abs(values["tail"] - values["after"] * TAIL * 1e-9) > share):
        raise EnergyError(f"{edge.name}: the supplies still deliver energy at the end of the window")
    return beyond * 1e12


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def results_of(text, where):
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match[1] in WANTED:
            found[match[1]] = float(match[2])
    missing = [name for name in WANTED if name not in found]
    if missing:
        raise EnergyError(f"{where}: ngspice gave no {', '.join(missing)}")
    return found


def simulate(edge, work):
    folder = Path(work) / edge.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    models = kit() / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" +
                                       "".join(f"osdi '{models / name}'\n" for name in OSDI))
    (folder / "energy.sp").write_text(deck(edge))
    try:
        run = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise EnergyError(f"{folder}: ngspice did not start ({error})") from None
    (folder / "ngspice.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise EnergyError(f"{folder}: ngspice exited with {run.returncode}, see ngspice.out")
    return Result(edge, energy(edge, results_of(run.stdout, folder)))


def simulate_all(edges, work):
    if shutil.which("ngspice") is None:
        raise EnergyError("ngspice is not on PATH")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(simulate, edge, work) for edge in edges]
    errors, results = [], []
    for future in futures:
        try:
            results.append(future.result())
        except EnergyError as error:
            errors.append(str(error))
    if errors:
        raise EnergyError("\n".join(errors))
    return results


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------
def report(results):
    width = max([8] + [len(result.edge.cell) for result in results])
    lines = [f"{'library':<36} {'cell':<{width}} {'arc':<8} {'edge':<5} {'table fJ':>9} "
             f"{'ngspice fJ':>10} {'error':>7}  verdict"]
    for result in results:
        edge = result.edge
        lines.append(f"{edge.library:<36} {edge.cell:<{width}} {edge.pin + '-' + edge.output:<8} "
                     f"{'rise' if edge.out_rise else 'fall':<5} {edge.table * 1e3:9.2f} "
                     f"{result.simulated * 1e3:10.2f} {result.difference * 100:6.1f}%  "
                     f"{'pass' if result.passed else 'MISS'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocels.checks.energy",
                                     description="compares rise_power and fall_power with ngspice")
    parser.add_argument("liberty", nargs="+", type=Path)
    parser.add_argument("--netlists", type=Path, required=True)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--cell", action="append", default=[], help="these cells only")
    options = parser.parse_args(argv)
    cells = options.cell or list(CELLS)

    try:
        corners = read_corners(options.limits)
        edges = []
        for path in options.liberty:
            found, quiet = library_edges(path, options.netlists, corners, cells, not options.cell)
            edges += found
            if quiet:
                print(f"{path.name}: no arcs in {', '.join(quiet)}")
        if not edges:
            raise EnergyError("no arc to check")
        results = simulate_all(edges, options.work)
    except EnergyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        print(report(results))
    except EnergyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    missed = sum(not result.passed for result in results)
    print(f"energy: {len(results)} edges at {SLEW * 1e3:g} ps and {LOAD * 1e3:g} fF, "
          f"{missed} beyond {TOLERANCE:.0%}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
