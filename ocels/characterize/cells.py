# ------------------------------------------------------------------------------
# cells.py    arcs, states and tables of one cell
# ------------------------------------------------------------------------------
import itertools
import threading
from collections import Counter
from dataclasses import dataclass, field

from liberty.boolean_functions import parse_boolean_function
from sympy import Symbol

from ocels.characterize import constraint
from ocels.characterize import decks as d
from ocels.characterize.runner import RunError, workers
from ocels.library import GROUND, POWER

RETRIES   = 2
WIDEN     = 4.0
CROSSINGS = ("t_out", "t_first", "t_second")
DECKS     = ("leakage", "delay", "charge", "constraint", "pulse")

TAIL_SHARE = 0.01
TAIL_FLOOR = 1e-17


class CharacterizeError(Exception):
    pass


# ------------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------------
def parse(function):
    try:
        return parse_boolean_function(function)
    except Exception as error:
        raise CharacterizeError(f"function {function!r} is not Liberty: {error}") from None


def evaluate(function, state):
    value = parse(function).subs({Symbol(pin): bool(level) for pin, level in state.items()})
    if value not in (True, False):
        raise CharacterizeError(f"function {function!r} depends on pins beyond {sorted(state)}")
    return bool(value)


def states(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield tuple(zip(pins, levels))


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


@dataclass
class Arc:
    pin:    str
    output: str
    sense:  str
    edges:  dict = field(default_factory=dict)
    kind:   str = "combinational"


def arcs(cell):
    if cell.latch:
        return latch_arcs(cell)
    if cell.flip_flop:
        return flop_arcs(cell)
    inputs = [pin.name for pin in cell.inputs]
    found  = []
    for output in cell.outputs:
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            senses = []
            edges  = {True: [], False: []}
            for side in states(others):
                low  = evaluate(output.function, dict(side, **{pin: 0}))
                high = evaluate(output.function, dict(side, **{pin: 1}))
                if low == high:
                    continue
                positive = high
                senses.append(positive)
                for out_rise in (True, False):
                    edges[out_rise].append(d.Edge(pin, output.name, out_rise == positive, out_rise, side))
            if not senses:
                continue
            sense = ("positive_unate" if all(senses) else
                     "negative_unate" if not any(senses) else "non_unate")
            found.append(Arc(pin, output.name, sense, edges))
    return found


# ------------------------------------------------------------------------------
# latches
# ------------------------------------------------------------------------------
# Each storage element with its clock and data attributes, the name of its clock
# in messages, and the word for the clock's active level
CONTROLS = {"latch":     ("enable",     "data_in",    "enable", "open"),
            "flip-flop": ("clocked_on", "next_state", "clock",  "true")}


def control_pin(cell):
    """the enable of a latch or clock of a flip-flop, and the level at which it writes the state"""
    kind   = "latch" if cell.latch else "flip-flop"
    stored = storage(cell)
    clock_key, data_key, role, condition = CONTROLS[kind]
    clock, data = getattr(stored, clock_key), getattr(stored, data_key)
    names  = sorted(str(symbol) for symbol in parse(clock).free_symbols)
    inputs = [pin.name for pin in cell.inputs]
    if len(names) != 1 or names[0] not in inputs:
        raise CharacterizeError(f"{cell.name}: {kind} {clock_key} {clock!r} must name one input")
    if data not in inputs or data == names[0]:
        raise CharacterizeError(f"{cell.name}: {kind} {data_key} {data!r} must be another input")
    if len(inputs) != 2:
        raise CharacterizeError(f"{cell.name}: a {kind} with inputs beyond {role} and data is not handled")
    levels = [level for level in (0, 1) if evaluate(clock, {names[0]: level})]
    if len(levels) != 1:
        raise CharacterizeError(f"{cell.name}: {kind} {clock_key} {clock!r} is {condition} at {len(levels)} levels "
                                f"of {names[0]}")
    return names[0], levels[0]


def storage(cell):
    """the latch or flip-flop that holds the cell's state"""
    return cell.latch or cell.flip_flop


def follows(cell, output):
    """whether an output shows the stored state as it is, rather than inverted"""
    stored   = storage(cell)
    kind     = "latch" if cell.latch else "flip-flop"
    function = output.function.replace(" ", "")
    if function in (stored.state, f"!{stored.inverse}"):
        return True
    if function in (stored.inverse, f"!{stored.state}"):
        return False
    raise CharacterizeError(f"{cell.name}: output {output.name} function {output.function!r} is no {kind} state")


def ordered(cell, levels):
    return tuple((pin.name, levels[pin.name]) for pin in cell.inputs)


def latch_arcs(cell):
    """the transparent arc from data and the arc from the opening edge of the enable, for each output"""
    enable, opened = control_pin(cell)
    data  = cell.latch.data_in
    found = []
    for output in cell.outputs:
        positive = follows(cell, output)

        transparent = Arc(data, output.name, "positive_unate" if positive else "negative_unate")
        for rising in (True, False):
            out_rise = rising == positive
            transparent.edges[out_rise] = [d.Edge(data, output.name, rising, out_rise, ((enable, opened),))]

        # The enable closes, data moves to the new value, and the opening edge writes it over the old one.
        clocked = Arc(enable, output.name, "non_unate", kind="rising_edge" if opened else "falling_edge")
        for value in (1, 0):
            out_rise = bool(value) == positive
            prelude  = tuple(ordered(cell, {data: level, enable: gate})
                             for level, gate in ((1 - value, opened), (1 - value, 1 - opened), (value, 1 - opened)))
            clocked.edges[out_rise] = [d.Edge(enable, output.name, bool(opened), out_rise, ((data, value),),
                                              prelude)]
        found += [transparent, clocked]
    return found


def closing_edge(cell):
    """the closing edge of the enable, with data high, which moves no output"""
    enable, opened = control_pin(cell)
    output = cell.outputs[0]
    return d.Edge(enable, output.name, not opened, follows(cell, output), ((cell.latch.data_in, 1),))


def held_states(cell):
    """(leakage point, prelude, dwell) of each state, the prelude empty where the operating point sets it"""
    if cell.flip_flop:
        return flop_held(cell)
    enable, opened = control_pin(cell)
    data  = cell.latch.data_in
    found = []
    for state, held in latch_states(cell):
        levels  = dict(state)
        prelude = ()
        if levels[enable] != opened:
            value   = held[0][1]
            prelude = tuple(ordered(cell, {data: level, enable: gate}) for level, gate in
                            ((value, opened), (value, 1 - opened), (levels[data], 1 - opened)))
        found.append((d.Leakage(state, held), prelude, ()))
    return found


def latch_states(cell):
    """(input state, held state) of each leakage state, the held state free only while the latch is closed"""
    enable, opened = control_pin(cell)
    data  = cell.latch.data_in
    found = []
    for state in states([pin.name for pin in cell.inputs]):
        levels = dict(state)
        held   = [levels[data]] if levels[enable] == opened else [0, 1]
        found += [(state, ((cell.latch.state, value),)) for value in held]
    return found


# ------------------------------------------------------------------------------
# flip-flops
# ------------------------------------------------------------------------------
def writing(cell, value):
    """the input states that write a value through the ports, the clock active for WRITE, and their dwell"""
    clock, active = control_pin(cell)
    data = cell.flip_flop.next_state
    return tuple(ordered(cell, {data: value, clock: level}) for level in (1 - active, active, 1 - active)), (d.WRITE,)


def flop_arcs(cell):
    """the arc from the active clock edge to each output, each value written over the other"""
    clock, active = control_pin(cell)
    data  = cell.flip_flop.next_state
    found = []
    for output in cell.outputs:
        positive = follows(cell, output)
        clocked  = Arc(clock, output.name, "non_unate", kind="rising_edge" if active else "falling_edge")
        for value in (1, 0):
            out_rise = bool(value) == positive
            prelude, dwell = writing(cell, 1 - value)
            prelude += (ordered(cell, {data: value, clock: 1 - active}),)
            clocked.edges[out_rise] = [d.Edge(clock, output.name, bool(active), out_rise, ((data, value),),
                                              prelude, dwell)]
        found.append(clocked)
    return found


def quiet_edges(cell):
    """input edges that move no output, which the charge probes of a clocked cell take"""
    if cell.latch:
        return [closing_edge(cell)]
    clock, active = control_pin(cell)
    data    = cell.flip_flop.next_state
    output  = cell.outputs[0]
    prelude = (ordered(cell, {data: 1, clock: 1 - active}), ordered(cell, {data: 1, clock: active}))
    moving  = [d.Edge(data, output.name, rising, rising == follows(cell, output), ((clock, 1 - active),))
               for rising in (True, False)]
    return moving + [d.Edge(clock, output.name, not active, follows(cell, output), ((data, 1),), prelude)]


def flop_held(cell):
    """every input state holds either value, the clock moving to its level after the write"""
    clock, active = control_pin(cell)
    data  = cell.flip_flop.next_state
    found = []
    for state in states([pin.name for pin in cell.inputs]):
        levels = dict(state)
        for value in (0, 1):
            prelude, dwell = writing(cell, value)
            if levels[clock] == active:
                prelude = prelude[:2]
            prelude += (ordered(cell, levels),)
            found.append((d.Leakage(state, ((cell.flip_flop.state, value),)), prelude, dwell))
    return found


# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------
@dataclass
class CellResult:
    cell:        object
    area:        float
    slews:       tuple
    loads:       tuple
    leakage:     list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    tables:      list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    pulses:      list = field(default_factory=list)


@dataclass
class ArcTables:
    pin:    str
    output: str
    sense:  str
    tables: dict = field(default_factory=dict)
    kind:   str = "combinational"


@dataclass
class ConstraintTables:
    pin:         str
    related:     str
    kind:        str
    constrained: tuple
    clocked:     tuple
    tables:      dict = field(default_factory=dict)


@dataclass
class PulseTables:
    pin:    str
    kind:   str
    slews:  tuple
    tables: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# characterisation
# ------------------------------------------------------------------------------
class Characterizer:
    def __init__(self, cell, corner, netlist, ports, area, drive, work, run):
        self.cell    = cell
        self.corner  = corner
        self.netlist = netlist
        self.ports   = ports
        self.area    = area
        self.loads   = d.LOADS[drive]
        self.work    = work
        self.runner  = run
        self.supply_of = {pin.name: pin.supply for pin in cell.pins}
        self.supplies  = [net for net in (*POWER, GROUND) if net in ports]
        self.decks     = Counter()
        self.counting  = threading.Lock()
        missing = [pin.name for pin in cell.pins if pin.name not in ports]
        if missing:
            raise CharacterizeError(f"{cell.name}: netlist has no port {', '.join(missing)}")

    def run(self, jobs, folder, kind="delay"):
        with self.counting:
            self.decks[kind] += len(jobs)
        return self.runner(jobs, folder)

    @property
    def clocked(self):
        return bool(self.cell.latch or self.cell.flip_flop)

    def clock(self):
        """the clock or enable input and the level that its writing edge reaches"""
        return control_pin(self.cell)

    def settle(self, load):
        return (d.LATCH_SETTLE if self.clocked else d.SETTLE) + d.SETTLE_RC * load

    @property
    def stepping(self):
        """the maximum step and options of the cell's transient decks"""
        return (d.LATCH_STEP, d.LATCH_OPTIONS) if self.clocked else (d.MAX_STEP, d.OP_OPTIONS)

    # --------------------------------------------------------------------------
    # decks
    # --------------------------------------------------------------------------
    def transient_job(self, point):
        """the deck of a point, whose output crossings are missing where it has not settled"""
        output = self.cell.pin(point.edge.output)
        wanted = ["t_in", "v_end", "q_in"] + [f"{kind}_{net.lower()}" for net in self.supplies
                                               for kind in ("q", "tail")]
        deck = d.transient(point, self.corner, self.netlist, self.cell.name, self.ports,
                           self.supplies, self.supply_of, output.supply, *self.stepping)
        return point.name, deck, wanted, CROSSINGS

    def leakage_job(self, point):
        wanted  = [f"i(v{net.lower()})" for net in self.supplies]
        outputs = [pin.name for pin in self.cell.outputs] if point.held else []
        deck = d.operating_point(point, self.corner, self.netlist, self.cell.name, self.ports,
                                 self.supplies, self.supply_of, outputs)
        return point.name, deck, wanted + [f"v({pin.lower()})" for pin in outputs]

    def held_job(self, point, prelude, dwell=()):
        outputs = [pin.name for pin in self.cell.outputs]
        deck = d.held_state(point, prelude, self.corner, self.netlist, self.cell.name, self.ports,
                            self.supplies, self.supply_of, outputs, dwell)
        wanted = [f"i_{net.lower()}" for net in self.supplies] + [f"v_{pin.lower()}" for pin in outputs]
        return point.name, deck, wanted

    def charge_job(self, point):
        output = self.cell.pin(point.edge.output)
        deck = d.transient(point, self.corner, self.netlist, self.cell.name, self.ports,
                           self.supplies, self.supply_of, output.supply, *self.stepping)
        return point.name, deck, ["t_in", "q_in"]

    def constraint_job(self, point):
        output = self.cell.pin(point.output)
        deck = d.constraint(point, self.corner, self.netlist, self.cell.name, self.ports,
                            self.supplies, self.supply_of, output.supply)
        return point.name, deck, ["q_last", "q_low", "q_high"]

    def flop_constraint_job(self, point, cleared):
        output = self.cell.pin(point.output)
        deck = d.flop_constraint(point, cleared, self.corner, self.netlist, self.cell.name, self.ports,
                                 self.supplies, self.supply_of, output.supply)
        return point.name, deck, ["q_last", "q_start", "q_high"]

    def pulse_job(self, point):
        output = self.cell.pin(point.edge.output)
        deck = d.pulse(point, self.corner, self.netlist, self.cell.name, self.ports, self.supplies,
                       self.supply_of, output.supply)
        return point.name, deck, ["q_last"]

    def settled(self, point, values):
        if any(name not in values for name in CROSSINGS):
            return False
        output = self.cell.pin(point.edge.output)
        target = self.corner.supply(output.supply) if point.edge.out_rise else 0.0
        if abs(values["v_end"] - target) > d.SETTLED * self.corner.supply(output.supply):
            return False

        # An inner node can still be moving after the output has settled, so
        # the supplies' power at the end, over the whole window, must be small.
        supplied = -sum(self.corner.supply(net) * values[f"q_{net.lower()}"] for net in self.supplies)
        tail     = -sum(self.corner.supply(net) * values[f"tail_{net.lower()}"] for net in self.supplies)
        beyond   = tail / d.LAST * (d.stop_time(point) - d.edge_start(point))
        return abs(beyond) <= max(TAIL_SHARE * abs(supplied), TAIL_FLOOR)

    def transients(self, points):
        """runs transient points, widening the window of any that has not settled"""
        results = {}
        trying  = {point: point for point in points}
        for attempt in range(RETRIES + 1):
            jobs    = [self.transient_job(point) for point in trying.values()]
            values  = self.run(jobs, self.work / f"pass{attempt}")
            waiting = {}
            for original, point in trying.items():
                if self.settled(point, values[point.name]):
                    results[original] = (point, values[point.name])
                else:
                    waiting[original] = type(point)(point.edge, point.slew, point.load, point.settle * WIDEN)
            if not waiting:
                return results
            trying = waiting
        names = ", ".join(point.name for point in trying)
        raise CharacterizeError(f"{self.cell.name}: output did not settle in {names}")

    # --------------------------------------------------------------------------
    # figures
    # --------------------------------------------------------------------------
    def energy(self, point, values, leakage):
        supplied = -sum(self.corner.supply(net) * values[f"q_{net.lower()}"] for net in self.supplies)
        output   = self.cell.pin(point.edge.output)
        if point.edge.out_rise:
            supplied -= point.load * 1e-12 * self.corner.supply(output.supply) ** 2
        supplied -= leakage * (d.stop_time(point) - d.edge_start(point)) * 1e-9
        return supplied * 1e12

    def delay(self, values):
        return (values["t_out"] - values["t_in"]) * 1e9

    def slew(self, values):
        return abs(values["t_second"] - values["t_first"]) * 1e9

    def leakage_power(self, values, name="i(v{})"):
        return -sum(self.corner.supply(net) * values[name.format(net.lower())] for net in self.supplies)

    # --------------------------------------------------------------------------
    # states and probes
    # --------------------------------------------------------------------------
    def leakage(self):
        """(when, pW) of each input state, and of each held state of a latch or flip-flop"""
        inputs = [pin.name for pin in self.cell.inputs]
        if not self.clocked:
            points = [d.Leakage(state) for state in states(inputs)]
            powers = self.run([self.leakage_job(point) for point in points], self.work / "leakage", "leakage")
            return [(when(point.state), self.leakage_power(powers[point.name]) * 1e12) for point in points]

        held   = held_states(self.cell)
        points = [point for point, _, _ in held]
        closed = [point for point, prelude, _ in held if prelude]
        values = self.run([self.held_job(point, prelude, dwell) for point, prelude, dwell in held if prelude],
                          self.work / "held", "leakage")
        opened = [self.leakage_job(point) for point in points if point not in closed]
        if opened:
            values.update(self.run(opened, self.work / "leakage", "leakage"))

        found = []
        for point in points:
            current, voltage = ("i_{}", "v_{}") if point in closed else ("i(v{})", "v({})")
            for output in self.cell.outputs:
                level = point.held[0][1] == follows(self.cell, output)
                swing = self.corner.supply(output.supply)
                volts = values[point.name][voltage.format(output.name.lower())]
                if abs(volts - swing * level) > d.NEAR_RAIL * swing:
                    raise CharacterizeError(f"{self.cell.name}: {point.name} lost its held state, "
                                            f"{output.name} is at {volts:.3g} V")
            found.append((when(point.state + point.held), self.leakage_power(values[point.name], current) * 1e12))
        return found

    def charges(self, found):
        """charge probes of a clocked cell, some of whose input edges move no output"""
        # A write draws charge through the enable's gate overlap as one slave node falls and gives
        # it back as the other rises, so each probe runs as long as a delay deck.
        load   = self.loads[d.NOMINAL]
        probes = {}
        for pin in self.cell.inputs:
            edges = [edge for arc in found if arc.pin == pin.name for edge in arc.edges[True] + arc.edges[False]]
            for rising in (True, False):
                edge = next((edge for edge in edges if edge.rising == rising), None)
                if edge is None:
                    edge = next((edge for edge in quiet_edges(self.cell) if (edge.pin, edge.rising) ==
                                 (pin.name, rising)), None)
                if edge is None:
                    raise CharacterizeError(f"{self.cell.name}: input {pin.name} switches no output")
                probes[pin.name, rising] = d.Charge(edge, d.SLEWS[d.NOMINAL], load, self.settle(load))
        values = self.run([self.charge_job(probe) for probe in probes.values()], self.work / "charge", "charge")
        return {key: values[probe.name] for key, probe in probes.items()}

    def probes(self, found):
        probes = {}
        for pin in [pin.name for pin in self.cell.inputs]:
            edges = [edge for arc in found if arc.pin == pin for edge in arc.edges[True] + arc.edges[False]]
            for rising in (True, False):
                edge = next((edge for edge in edges if edge.rising == rising), None)
                if edge is None:
                    raise CharacterizeError(f"{self.cell.name}: input {pin} switches no output")
                load = self.loads[d.NOMINAL]
                probes[pin, rising] = d.Capacitance(edge, d.SLEWS[d.NOMINAL], load, self.settle(load))
        return probes

    # --------------------------------------------------------------------------
    # setup and hold
    # --------------------------------------------------------------------------
    def searched(self, output):
        """(kind, data edge rising, level of Q at stake) of the four searches, setup before hold"""
        found = []
        for kind in ("setup", "hold"):
            for rising in (True, False):
                written = int(rising) if kind == "setup" else int(not rising)
                found.append((kind, rising, written if follows(self.cell, output) else 1 - written))
        return found

    def constraint_tables(self, searched, passes_at, data, related, edge, narrow=False):
        """the setup and hold groups of data against the related edge, searched side by side"""
        slews = d.CONSTRAINT_SLEWS
        if narrow:
            width, steps, first_width, first_steps = (constraint.FLOP_WIDTH, constraint.FLOP_STEPS,
                                                      constraint.FLOP_FIRST_WIDTH, constraint.FLOP_FIRST_STEPS)
        else:
            width, steps, first_width, first_steps = (constraint.WIDTH, constraint.STEPS, constraint.FIRST_WIDTH,
                                                      constraint.STEPS)
        try:
            found = constraint.tables(passes_at, len(searched), len(slews), len(slews), constraint.SEED, width, steps,
                                      first_width=first_width, workers=workers(), first_steps=first_steps)
        except CharacterizeError as error:
            raise CharacterizeError(f"{self.cell.name}: {error}") from None

        results = []
        for kind in ("setup", "hold"):
            tables = ConstraintTables(data, related, f"{kind}_{edge}", slews, slews)
            for (searched_kind, rising, _), values in zip(searched, found):
                if searched_kind == kind:
                    tables.tables["rise_constraint" if rising else "fall_constraint"] = values
            results.append(tables)
        return results

    def constraints(self, transparent):
        """setup and hold tables of a latch's data against the closing edge of its enable"""
        enable, opened = control_pin(self.cell)
        data   = self.cell.latch.data_in
        output = self.cell.outputs[0]
        vout   = self.corner.supply(output.supply)
        delays = transparent.tables
        window = constraint.WINDOW * max(delays["cell_rise"][0][0], delays["cell_fall"][0][0])
        slews  = d.CONSTRAINT_SLEWS
        searched = self.searched(output)

        def passes_at(index, row, column, skew):
            kind, rising, level = searched[index]
            point = d.Constraint(kind, data, enable, rising, bool(opened), output.name, level, slews[row],
                                 slews[column], skew, window, self.loads[0])
            name, deck, wanted = self.constraint_job(point)
            values = self.run([(name, deck, wanted)], self.work / "constraint", "constraint")
            return d.constraint_met(point, values[name], vout)

        return self.constraint_tables(searched, passes_at, data, enable, "falling" if opened else "rising")

    def flop_constraints(self, clocked):
        """setup and hold tables of a flip-flop's data against the active edge of its clock"""
        clock, active = control_pin(self.cell)
        data    = self.cell.flip_flop.next_state
        output  = self.cell.outputs[0]
        vout    = self.corner.supply(output.supply)
        cleared = 0 if follows(self.cell, output) else 1
        slews   = d.CONSTRAINT_SLEWS
        searched = self.searched(output)

        # Every trial starts with Q low, so its outcome shows as a rise of Q, the quick edge of the slave.
        window = constraint.FLOP_WINDOW * clocked.tables["cell_rise"][0][0]

        def passes_at(index, row, column, skew):
            kind, rising, level = searched[index]
            point = d.Constraint(kind, data, clock, rising, not active, output.name, level, slews[row],
                                 slews[column], skew, window, self.loads[0])
            name, deck, wanted = self.flop_constraint_job(point, cleared)
            values = self.run([(name, deck, wanted)], self.work / "constraint", "constraint")[name]
            if values["q_start"] > d.NEAR_RAIL * vout:
                raise CharacterizeError(f"{self.cell.name}: {name} left {output.name} at "
                                        f"{values['q_start']:.3g} V before the trial, not low")
            return d.flop_met(point, values, vout)

        return self.constraint_tables(searched, passes_at, data, clock, "rising" if active else "falling", narrow=True)

    # --------------------------------------------------------------------------
    # pulse width
    # --------------------------------------------------------------------------
    def pulse_widths(self, found, delays):
        """the least pulse of the clock or enable that writes either value over the other, at each transition"""
        enable, opened = self.clock()
        output = self.cell.outputs[0]
        vout   = self.corner.supply(output.supply)
        window = constraint.PULSE_WINDOW * max(delays.tables["cell_rise"][0][0], delays.tables["cell_fall"][0][0])
        slews  = d.CONSTRAINT_SLEWS

        # The clocked arc's edges write each value over the other through the ports.
        clocked = next(arc for arc in found if arc.pin == enable and arc.output == output.name)
        edges   = [clocked.edges[out_rise][0] for out_rise in (True, False)]

        def passes_at(index, row, column, width):
            point = d.Pulse(edges[index], slews[column], width, window, self.loads[0])
            name, deck, wanted = self.pulse_job(point)
            values = self.run([(name, deck, wanted)], self.work / "pulse", "pulse")
            return d.pulse_met(point, values[name], vout)

        try:
            written = constraint.tables(passes_at, len(edges), 1, len(slews), constraint.PULSE_SEED,
                                        constraint.WIDTH, first_width=constraint.FIRST_WIDTH, workers=workers(),
                                        quantity="width")
        except CharacterizeError as error:
            raise CharacterizeError(f"{self.cell.name}: pulse of {enable}: {error}") from None

        widths = [max(values) for values in zip(*(table[0] for table in written))]
        kind   = "rise_constraint" if opened else "fall_constraint"
        return [PulseTables(enable, "min_pulse_width", slews, {kind: widths})]

    # --------------------------------------------------------------------------
    # whole cell
    # --------------------------------------------------------------------------
    def characterize(self):
        result = CellResult(self.cell, self.area, d.SLEWS, self.loads)
        result.leakage = self.leakage()
        mean_leakage = sum(value for _, value in result.leakage) / len(result.leakage) * 1e-12

        found  = arcs(self.cell)
        points = []
        for arc in found:
            for edges in arc.edges.values():
                for edge in edges:
                    points += [d.Delay(edge, slew, load, self.settle(load))
                               for slew in d.SLEWS for load in self.loads]
        probes = {} if self.clocked else self.probes(found)
        values = self.transients(points + list(probes.values()))
        if self.clocked:
            charges = self.charges(found)
        else:
            charges = {key: values[probe][1] for key, probe in probes.items()}

        for (pin, rising), charge in charges.items():
            farads = abs(charge["q_in"]) / self.corner.supply(self.supply_of[pin]) * 1e12
            rise, fall = result.capacitance.get(pin, (None, None))
            result.capacitance[pin] = (farads, fall) if rising else (rise, farads)

        for arc in found:
            tables = ArcTables(arc.pin, arc.output, arc.sense, kind=arc.kind)
            for out_rise, edges in arc.edges.items():
                def worst(figure):
                    return [[max(figure(*values[d.Delay(edge, slew, load, self.settle(load))]) for edge in edges)
                             for load in self.loads] for slew in d.SLEWS]

                word = "rise" if out_rise else "fall"
                tables.tables[f"cell_{word}"]       = worst(lambda point, run: self.delay(run))
                tables.tables[f"{word}_transition"] = worst(lambda point, run: self.slew(run))
                tables.tables[f"{word}_power"]      = worst(lambda point, run: self.energy(point, run, mean_leakage))
            result.tables.append(tables)

        if self.cell.latch:
            transparent = next(tables for tables in result.tables if tables.kind == "combinational")
            result.constraints = self.constraints(transparent)
            result.pulses      = self.pulse_widths(found, transparent)
        elif self.cell.flip_flop:
            clocked = next(tables for tables in result.tables if tables.kind != "combinational")
            result.constraints = self.flop_constraints(clocked)
            result.pulses      = self.pulse_widths(found, clocked)
        return result
