# ------------------------------------------------------------------------------
# decks.py    ngspice decks for one arc, pin or state
# ------------------------------------------------------------------------------
import os
from dataclasses import dataclass
from pathlib import Path

# ------------------------------------------------------------------------------
# thresholds and grids
# ------------------------------------------------------------------------------
DELAY_THRESHOLD = 0.5
SLEW_LOWER      = 0.2
SLEW_UPPER      = 0.8
SETTLED         = 0.02

SLEWS = (0.02, 0.08, 0.25, 0.7, 2.0)
LOADS = {
    1: (0.001, 0.005, 0.015, 0.04, 0.1),
    2: (0.001, 0.01,  0.03,  0.08, 0.2),
}
NOMINAL = 2

START      = 0.05
MAX_STEP   = 0.002
SETTLE     = 1.0
LAST       = 0.1
SETTLE_RC  = 40.0
OP_OPTIONS = "method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7"

# A latch finishes each write through its weak slave pull-ups, up to 72 ns after
# the edge at slow. Its decks run that long on a coarser step, and a tight
# truncation-error tolerance keeps its figures within 5 ps of a 2 ps run.
LATCH_SETTLE  = 80.0
LATCH_STEP    = 0.05
LATCH_OPTIONS = OP_OPTIONS + " trtol=0.15"

# A held state is set by quick edges this far apart. Closing a latch pulls its
# high slave node down by some 0.1 V, which the weak pull-up restores before
# the measured edge starts.
PRELUDE = 0.3
RESTORE = 40.0

# A closed latch has two stable operating points, and from any nodeset ngspice
# lands on either one or between them. A held state is therefore written in a
# transient whose floating stack nodes take some 100 us to reach their DC
# levels, and its leakage is the mean over the last tenth of 1 ms.
HOLD      = 1e6
HOLD_STEP = 1e3

# A flip-flop's slave is written only while the clock is active, and the least
# pulse of the extracted LCRFF_X1 at slow is at most 9.3 ns. A prelude therefore
# keeps the clock active this long, which writes the slave from any state that
# the operating point leaves.
WRITE = 20.0

# The settling of the slave after the written pulse moved no setup or hold by
# more than 1 ps against a wait of 40 ns, so the trials wait less.
TRIAL_WAIT = 5.0

CONSTRAINT_SLEWS = (0.02, 0.25, 2.0)
NEAR_RAIL        = 0.1
DECIDED          = 0.5

OSDI = ("psp103.osdi", "psp103_nqs.osdi")


class KitError(Exception):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise KitError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit():
    return "set num_threads=1\n" + "".join(f"osdi '{kit() / 'osdi' / name}'\n" for name in OSDI)


# ------------------------------------------------------------------------------
# points
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Edge:
    """one input edge and the output edge it causes, after the input states of any prelude"""
    pin:      str
    output:   str
    rising:   bool
    out_rise: bool
    side:     tuple = ()
    prelude:  tuple = ()
    dwell:    tuple = ()

    @property
    def name(self):
        side = "".join(f"_{pin}{int(value)}" for pin, value in self.side)
        return f"{self.pin}_{self.output}_{'rise' if self.out_rise else 'fall'}{side}"


@dataclass(frozen=True)
class Delay:
    edge:   Edge
    slew:   float
    load:   float
    settle: float

    @property
    def name(self):
        return f"delay_{self.edge.name}_{self.slew:g}_{self.load:g}"


@dataclass(frozen=True)
class Capacitance(Delay):
    @property
    def name(self):
        return f"capacitance_{self.edge.pin}_{'rise' if self.edge.rising else 'fall'}"


@dataclass(frozen=True)
class Charge(Delay):
    @property
    def name(self):
        return f"charge_{self.edge.pin}_{'rise' if self.edge.rising else 'fall'}"


@dataclass(frozen=True)
class Leakage:
    state: tuple
    held:  tuple = ()

    @property
    def name(self):
        levels = self.state + self.held
        return "leakage_" + ("_".join(f"{pin}{int(value)}" for pin, value in levels) or "supplies")


@dataclass(frozen=True)
class Constraint:
    """one setup or hold trial at a skew between the 50% points of data and clock, for the level of Q at stake"""
    kind:        str
    pin:         str
    related:     str
    rising:      bool
    falls:       bool
    output:      str
    level:       int
    constrained: float
    clocked:     float
    skew:        float
    window:      float
    load:        float

    @property
    def name(self):
        return (f"{self.kind}_{self.pin}_{'rise' if self.rising else 'fall'}_{self.constrained:g}_"
                f"{self.clocked:g}_{self.skew:+.6f}")


@dataclass(frozen=True)
class Pulse:
    """one trial of an enable pulse that writes data over the opposite held value, after the prelude of an edge"""
    edge:   Edge
    slew:   float
    width:  float
    window: float
    load:   float

    @property
    def name(self):
        return (f"pulse_{self.edge.pin}_{self.edge.output}_{'rise' if self.edge.out_rise else 'fall'}_"
                f"{self.slew:g}_{self.width:+.6f}")


# ------------------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------------------
def ramp_time(slew):
    return slew / (SLEW_UPPER - SLEW_LOWER)


def changes(prelude, dwell=()):
    """when each state of a prelude after the first begins, PRELUDE apart where dwell gives no time"""
    times = []
    for step in range(len(prelude) - 1):
        times.append(START + sum(dwell[index] if index < len(dwell) else PRELUDE for index in range(step)))
    return times


def edge_start(point):
    """when the measured edge begins, after the quick edges of any prelude and the wait for the held state"""
    if not point.edge.prelude:
        return START
    return changes(point.edge.prelude, point.edge.dwell)[-1] + RESTORE


def stop_time(point):
    return edge_start(point) + ramp_time(point.slew) + point.settle


def walk(pin, prelude, corner, supply_of, dwell=()):
    """the pwl points of an input through the states of a prelude, the first at the operating point"""
    swing  = corner.supply(supply_of[pin])
    quick  = ramp_time(SLEWS[0])
    levels = [dict(state)[pin] for state in prelude]
    points = [(0.0, levels[0] * swing)]
    for at, before, after in zip(changes(prelude, dwell), levels, levels[1:]):
        if before != after:
            points += [(at, before * swing), (at + quick, after * swing)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {volts:g}" for time, volts in points) + ")"


def header(title, corner, netlist, cell, ports, supplies):
    models = kit() / "models"
    lines = [f"* {title}",
             f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
             f".temp {corner.temp:g}",
             f".include {netlist}",
             f"xdut {' '.join(port.lower() for port in ports)} {cell}"]
    for net in supplies:
        lines.append(f"v{net.lower()} {net.lower()} 0 {corner.supply(net):g}")
    return lines


def levels(state, corner, supply_of):
    return [f"v{pin.lower()} {pin.lower()} 0 {corner.supply(supply_of[pin]) if value else 0:g}"
            for pin, value in state]


def transient(point, corner, netlist, cell, ports, supplies, supply_of, output_supply, step=MAX_STEP,
              options=OP_OPTIONS):
    edge  = point.edge
    swing = corner.supply(supply_of[edge.pin])
    vout  = corner.supply(output_supply)
    begin, end = (0.0, swing) if edge.rising else (swing, 0.0)
    stop  = stop_time(point)
    ramp  = ramp_time(point.slew)
    into  = "rise" if edge.rising else "fall"
    out   = "rise" if edge.out_rise else "fall"
    first, second = (SLEW_LOWER, SLEW_UPPER) if edge.out_rise else (SLEW_UPPER, SLEW_LOWER)

    lines = header(f"{cell} {point.name} at {corner.name}", corner, netlist, cell, ports, supplies)
    start = edge_start(point)
    after = f" td={start:.6g}n" if edge.prelude else ""
    if edge.prelude:
        walked = [pin for pin, _ in edge.prelude[0]]
        lines += levels([(pin, value) for pin, value in edge.side if pin not in walked], corner, supply_of)
        lines += [f"v{pin.lower()} {pin.lower()} 0 {pwl(walk(pin, edge.prelude, corner, supply_of, edge.dwell))}"
                  for pin in walked if pin != edge.pin]
        steps = walk(edge.pin, edge.prelude, corner, supply_of, edge.dwell)
        lines.append(f"v{edge.pin.lower()} {edge.pin.lower()} 0 "
                     f"{pwl(steps + [(start, begin), (start + ramp, end)])}")
    else:
        lines += levels(edge.side, corner, supply_of)
        lines.append(f"v{edge.pin.lower()} {edge.pin.lower()} 0 pwl(0 {begin:g} {START}n {begin:g} "
                     f"{START + ramp:.6g}n {end:g})")
    lines += [f"cload {edge.output.lower()} 0 {point.load:g}p",
              f".option {options}",
              ".control",
              f"tran {step}n {stop:.6g}n 0 {step}n",
              f"meas tran t_in when v({edge.pin.lower()})={DELAY_THRESHOLD * swing:.6g} {into}=1{after}",
              f"meas tran t_out when v({edge.output.lower()})={DELAY_THRESHOLD * vout:.6g} {out}=1{after}",
              f"meas tran t_first when v({edge.output.lower()})={first * vout:.6g} {out}=1{after}",
              f"meas tran t_second when v({edge.output.lower()})={second * vout:.6g} {out}=1{after}",
              f"meas tran v_end find v({edge.output.lower()}) at={stop - step:.6g}n",
              f"meas tran q_in integ i(v{edge.pin.lower()}) from={start:.6g}n to={stop:.6g}n"]
    for net in supplies:
        lines.append(f"meas tran q_{net.lower()} integ i(v{net.lower()}) from={start:.6g}n to={stop:.6g}n")
        lines.append(f"meas tran tail_{net.lower()} integ i(v{net.lower()}) from={stop - LAST:.6g}n "
                     f"to={stop:.6g}n")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(point, corner, netlist, cell, ports, supplies, supply_of, outputs=()):
    lines = header(f"{cell} {point.name} at {corner.name}", corner, netlist, cell, ports, supplies)
    lines += levels(point.state, corner, supply_of)
    lines += [f".option {OP_OPTIONS}", ".control", "op"]
    for net in supplies:
        lines.append(f"print i(v{net.lower()})")
    lines += [f"print v({pin.lower()})" for pin in outputs]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def held_state(point, prelude, corner, netlist, cell, ports, supplies, supply_of, outputs, dwell=()):
    """a deck that writes a state through a prelude, holds it and takes the mean supply currents at the end"""
    lines = header(f"{cell} {point.name} at {corner.name}", corner, netlist, cell, ports, supplies)
    lines += [f"v{pin.lower()} {pin.lower()} 0 {pwl(walk(pin, prelude, corner, supply_of, dwell))}"
              for pin, _ in prelude[0]]
    lines += [f".option {LATCH_OPTIONS}", ".control", f"tran {LATCH_STEP}n {HOLD:g}n 0 {HOLD_STEP:g}n"]
    for net in supplies:
        lines.append(f"meas tran i_{net.lower()} avg i(v{net.lower()}) from={0.9 * HOLD:g}n to={HOLD:g}n")
    lines += [f"meas tran v_{pin.lower()} avg v({pin.lower()}) from={0.9 * HOLD:g}n to={HOLD:g}n"
              for pin in outputs]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# setup and hold trials
# ------------------------------------------------------------------------------
def constraint_times(point, start=START):
    """the 50% times of data and clock, with the earlier ramp starting at the given time"""
    data, clock = ramp_time(point.constrained) / 2, ramp_time(point.clocked) / 2
    if point.kind == "setup":
        at_data  = start + max(data, clock - point.skew)
        at_clock = at_data + point.skew
    else:
        at_clock = start + max(clock, data - point.skew)
        at_data  = at_clock + point.skew
    return at_data, at_clock


def ramps_end(point, start=START):
    """when the later of the data and clock ramps ends"""
    at_data, at_clock = constraint_times(point, start)
    data, clock = ramp_time(point.constrained) / 2, ramp_time(point.clocked) / 2
    return max(at_data + data, at_clock + clock)


def constraint_end(point, start=START):
    return ramps_end(point, start) + point.window


def constraint(point, corner, netlist, cell, ports, supplies, supply_of, output_supply):
    """a deck that moves the data pin and closes the clock, and stops once Q has decided"""
    at_data, at_clock = constraint_times(point)
    data, clock = ramp_time(point.constrained) / 2, ramp_time(point.clocked) / 2
    swing  = corner.supply(supply_of[point.pin])
    high   = corner.supply(supply_of[point.related])
    vout   = corner.supply(output_supply)
    before, after = (0.0, swing) if point.rising else (swing, 0.0)
    enabled, disabled = (high, 0.0) if point.falls else (0.0, high)
    end    = constraint_end(point)
    closed = at_clock + clock
    output = point.output.lower()

    lines = header(f"{cell} {point.name} at {corner.name}", corner, netlist, cell, ports, supplies)
    lines += [f"v{point.pin.lower()} {point.pin.lower()} 0 "
              f"{pwl([(0.0, before), (at_data - data, before), (at_data + data, after)])}",
              f"v{point.related.lower()} {point.related.lower()} 0 "
              f"{pwl([(0.0, enabled), (at_clock - clock, enabled), (at_clock + clock, disabled)])}",
              f"cload {output} 0 {point.load:g}p",
              f".option {LATCH_OPTIONS}",
              ".control"]

    # Each stop is an outcome that the rest of the window cannot undo.
    if point.kind == "hold" and point.level:
        lines.append(f"stop when v({output}) < {(1 - NEAR_RAIL) * vout:.6g}")
    elif point.kind == "hold":
        lines.append(f"stop when v({output}) > {NEAR_RAIL * vout:.6g}")
    elif point.level:
        lines.append(f"stop when time > {closed:.6g}n when v({output}) < {DECIDED * vout:.6g}")
    else:
        lines.append(f"stop when v({output}) < {NEAR_RAIL * vout:.6g}")

    lines += trial_run(output, end, (f"meas tran q_low min v({output})", f"meas tran q_high max v({output})"))
    return "\n".join(lines)


def trial_run(output, end, measures=()):
    """the transient of a latch trial and the last level of Q, with any further measures"""
    return [f"tran {LATCH_STEP}n {end:.6g}n 0 {LATCH_STEP}n",
            f"let q_last = v({output})[length(v({output})) - 1]",
            "print q_last",
            *measures,
            "quit", ".endc", ".end", ""]


def constraint_met(point, values, vout):
    """whether Q ends on the new value after a setup trial, or never leaves the old one in a hold trial"""
    if point.kind == "setup":
        if point.level:
            return values["q_last"] >= (1 - NEAR_RAIL) * vout
        return values["q_last"] <= NEAR_RAIL * vout
    if point.level:
        return values["q_low"] >= (1 - NEAR_RAIL) * vout and values["q_last"] >= (1 - NEAR_RAIL) * vout
    return values["q_high"] <= NEAR_RAIL * vout and values["q_last"] <= NEAR_RAIL * vout


# ------------------------------------------------------------------------------
# flip-flop setup and hold trials
# ------------------------------------------------------------------------------
def trial_start():
    """when the first ramp of a flip-flop trial may start, after the clearing pulse and the wait"""
    return START + WRITE + PRELUDE + TRIAL_WAIT


def flop_constraint(point, cleared, corner, netlist, cell, ports, supplies, supply_of, output_supply):
    """a deck that writes Q low through the ports, then moves data about the active clock edge"""
    begin = trial_start()
    at_data, at_clock = constraint_times(point, begin)
    data, clock = ramp_time(point.constrained) / 2, ramp_time(point.clocked) / 2
    quick  = ramp_time(SLEWS[0])
    swing  = corner.supply(supply_of[point.pin])
    high   = corner.supply(supply_of[point.related])
    vout   = corner.supply(output_supply)
    before, after = (0.0, swing) if point.rising else (swing, 0.0)
    idle, active  = (high, 0.0) if point.falls else (0.0, high)
    moved  = START + WRITE + PRELUDE
    output = point.output.lower()

    moving  = [(0.0, cleared * swing), (moved, cleared * swing), (moved + quick, before),
               (at_data - data, before), (at_data + data, after)]
    clocked = [(0.0, idle), (START, idle), (START + quick, active), (START + WRITE, active),
               (START + WRITE + quick, idle), (at_clock - clock, idle), (at_clock + clock, active)]

    lines = header(f"{cell} {point.name} at {corner.name}", corner, netlist, cell, ports, supplies)
    lines += [f"v{point.pin.lower()} {point.pin.lower()} 0 {pwl(moving)}",
              f"v{point.related.lower()} {point.related.lower()} 0 {pwl(clocked)}",
              f"cload {output} 0 {point.load:g}p",
              f".option {LATCH_OPTIONS}",
              ".control"]

    # A high Q is final once both ramps have ended, and any rise of a low Q is.
    if point.level:
        lines.append(f"stop when time > {ramps_end(point, begin):.6g}n when v({output}) > "
                     f"{(1 - NEAR_RAIL) * vout:.6g}")
    else:
        lines.append(f"stop when time > {begin:.6g}n when v({output}) > {NEAR_RAIL * vout:.6g}")

    lines += trial_run(output, constraint_end(point, begin), (f"meas tran q_start find v({output}) at={begin:.6g}n",
                                                               f"meas tran q_high max v({output}) from={begin:.6g}n"))
    return "\n".join(lines)


def flop_met(point, values, vout):
    """whether Q ends a trial on the captured high, or stays low throughout when low is captured"""
    if point.level:
        return values["q_last"] >= (1 - NEAR_RAIL) * vout
    return values["q_high"] <= NEAR_RAIL * vout and values["q_last"] <= NEAR_RAIL * vout


# ------------------------------------------------------------------------------
# pulse width trials
# ------------------------------------------------------------------------------
def pulse_points(point, swing):
    """the pwl points of the pulse, its two ramps summed with their 50% points the width apart"""
    if point.width <= 0:
        return []
    start = edge_start(point)
    ramp  = ramp_time(point.slew)
    shorter, longer = sorted((point.width, ramp))

    # A pulse shorter than its ramp turns back before the rail.
    closed, opened = (0.0, swing) if point.edge.rising else (swing, 0.0)
    peak   = closed + (opened - closed) * shorter / ramp
    points = [(start, closed), (start + shorter, peak), (start + longer, peak), (start + point.width + ramp, closed)]
    return list(dict.fromkeys(points))


def pulse_closed(point):
    """when the closing ramp of the pulse ends"""
    return edge_start(point) + max(point.width, 0.0) + ramp_time(point.slew)


def pulse_end(point):
    return pulse_closed(point) + point.window


def pulse(point, corner, netlist, cell, ports, supplies, supply_of, output_supply):
    """a deck that writes the old value, opens the enable for the width and stops once Q has decided"""
    edge   = point.edge
    swing  = corner.supply(supply_of[edge.pin])
    vout   = corner.supply(output_supply)
    output = edge.output.lower()
    walked = [pin for pin, _ in edge.prelude[0]]

    lines = header(f"{cell} {point.name} at {corner.name}", corner, netlist, cell, ports, supplies)
    lines += levels([(pin, value) for pin, value in edge.side if pin not in walked], corner, supply_of)
    lines += [f"v{pin.lower()} {pin.lower()} 0 {pwl(walk(pin, edge.prelude, corner, supply_of, edge.dwell))}"
              for pin in walked if pin != edge.pin]
    lines += [f"v{edge.pin.lower()} {edge.pin.lower()} 0 "
              f"{pwl(walk(edge.pin, edge.prelude, corner, supply_of, edge.dwell) + pulse_points(point, swing))}",
              f"cload {output} 0 {point.load:g}p",
              f".option {LATCH_OPTIONS}",
              ".control"]

    # Each stop is an outcome that the rest of the window cannot undo. A flip-flop's
    # Q is not set by the operating point, so no stop is armed before the pulse.
    if edge.out_rise:
        lines.append(f"stop when time > {pulse_closed(point):.6g}n when v({output}) < {DECIDED * vout:.6g}")
    else:
        lines.append(f"stop when time > {edge_start(point):.6g}n when v({output}) < {NEAR_RAIL * vout:.6g}")
    lines += trial_run(output, pulse_end(point))
    return "\n".join(lines)


def pulse_met(point, values, vout):
    """whether Q ends the deck on the value that the pulse wrote"""
    if point.edge.out_rise:
        return values["q_last"] >= (1 - NEAR_RAIL) * vout
    return values["q_last"] <= NEAR_RAIL * vout
