# ------------------------------------------------------------------------------
# cells.py    arcs, states and tables of one cell
# ------------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

from liberty.boolean_functions import parse_boolean_function
from sympy import Symbol

from ocels.characterize import decks as d
from ocels.characterize.runner import RunError
from ocels.library import GROUND, POWER

RETRIES   = 2
WIDEN     = 4.0
CROSSINGS = ("t_out", "t_first", "t_second")

TAIL_SHARE = 0.01
TAIL_FLOOR = 1e-17


class CharacterizeError(Exception):
    pass


# ------------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------------
def evaluate(function, state):
    try:
        expression = parse_boolean_function(function)
    except Exception as error:
        raise CharacterizeError(f"function {function!r} is not Liberty: {error}") from None
    value = expression.subs({Symbol(pin): bool(level) for pin, level in state.items()})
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


def arcs(cell):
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


@dataclass
class ArcTables:
    pin:    str
    output: str
    sense:  str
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
        self.run     = run
        self.supply_of = {pin.name: pin.supply for pin in cell.pins}
        self.supplies  = [net for net in (*POWER, GROUND) if net in ports]
        missing = [pin.name for pin in cell.pins if pin.name not in ports]
        if missing:
            raise CharacterizeError(f"{cell.name}: netlist has no port {', '.join(missing)}")

    def settle(self, load):
        return d.SETTLE + d.SETTLE_RC * load

    # --------------------------------------------------------------------------
    # decks
    # --------------------------------------------------------------------------
    def transient_job(self, point):
        """the deck of a point, whose output crossings are missing where it has not settled"""
        output = self.cell.pin(point.edge.output)
        wanted = ["t_in", "v_end", "q_in"] + [f"{kind}_{net.lower()}" for net in self.supplies
                                               for kind in ("q", "tail")]
        deck = d.transient(point, self.corner, self.netlist, self.cell.name, self.ports,
                           self.supplies, self.supply_of, output.supply)
        return point.name, deck, wanted, CROSSINGS

    def leakage_job(self, point):
        wanted = [f"i(v{net.lower()})" for net in self.supplies]
        deck = d.operating_point(point, self.corner, self.netlist, self.cell.name, self.ports,
                                 self.supplies, self.supply_of)
        return point.name, deck, wanted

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
        beyond   = tail / d.LAST * (d.stop_time(point) - d.START)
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
        supplied -= leakage * (d.stop_time(point) - d.START) * 1e-9
        return supplied * 1e12

    def delay(self, values):
        return (values["t_out"] - values["t_in"]) * 1e9

    def slew(self, values):
        return abs(values["t_second"] - values["t_first"]) * 1e9

    def leakage_power(self, values):
        return -sum(self.corner.supply(net) * values[f"i(v{net.lower()})"] for net in self.supplies)

    # --------------------------------------------------------------------------
    # whole cell
    # --------------------------------------------------------------------------
    def characterize(self):
        result = CellResult(self.cell, self.area, d.SLEWS, self.loads)

        inputs  = [pin.name for pin in self.cell.inputs]
        leakage = [d.Leakage(state) for state in states(inputs)]
        powers  = self.run([self.leakage_job(point) for point in leakage], self.work / "leakage")
        for point in leakage:
            result.leakage.append((when(point.state), self.leakage_power(powers[point.name]) * 1e12))
        mean_leakage = sum(value for _, value in result.leakage) / len(result.leakage) * 1e-12

        found  = arcs(self.cell)
        points = []
        for arc in found:
            for edges in arc.edges.values():
                for edge in edges:
                    points += [d.Delay(edge, slew, load, self.settle(load))
                               for slew in d.SLEWS for load in self.loads]
        probes = {}
        for pin in inputs:
            edges = [edge for arc in found if arc.pin == pin for edge in arc.edges[True] + arc.edges[False]]
            for rising in (True, False):
                edge = next((edge for edge in edges if edge.rising == rising), None)
                if edge is None:
                    raise CharacterizeError(f"{self.cell.name}: input {pin} switches no output")
                load = self.loads[d.NOMINAL]
                probes[pin, rising] = d.Capacitance(edge, d.SLEWS[d.NOMINAL], load, self.settle(load))
        values = self.transients(points + list(probes.values()))

        for (pin, rising), probe in probes.items():
            charge = abs(values[probe][1]["q_in"]) / self.corner.supply(self.supply_of[pin]) * 1e12
            rise, fall = result.capacitance.get(pin, (None, None))
            result.capacitance[pin] = (charge, fall) if rising else (rise, charge)

        for arc in found:
            tables = ArcTables(arc.pin, arc.output, arc.sense)
            for out_rise, edges in arc.edges.items():
                def worst(figure):
                    return [[max(figure(*values[d.Delay(edge, slew, load, self.settle(load))]) for edge in edges)
                             for load in self.loads] for slew in d.SLEWS]

                word = "rise" if out_rise else "fall"
                tables.tables[f"cell_{word}"]       = worst(lambda point, run: self.delay(run))
                tables.tables[f"{word}_transition"] = worst(lambda point, run: self.slew(run))
                tables.tables[f"{word}_power"]      = worst(lambda point, run: self.energy(point, run, mean_leakage))
            result.tables.append(tables)
        return result
