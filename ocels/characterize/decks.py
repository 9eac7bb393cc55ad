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
    """one input edge and the output edge it causes"""
    pin:      str
    output:   str
    rising:   bool
    out_rise: bool
    side:     tuple = ()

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
class Leakage:
    state: tuple

    @property
    def name(self):
        return "leakage_" + ("_".join(f"{pin}{int(value)}" for pin, value in self.state) or "supplies")


# ------------------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------------------
def ramp_time(slew):
    return slew / (SLEW_UPPER - SLEW_LOWER)


def stop_time(point):
    return START + ramp_time(point.slew) + point.settle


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


def transient(point, corner, netlist, cell, ports, supplies, supply_of, output_supply):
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
    lines += levels(edge.side, corner, supply_of)
    lines += [f"v{edge.pin.lower()} {edge.pin.lower()} 0 pwl(0 {begin:g} {START}n {begin:g} "
              f"{START + ramp:.6g}n {end:g})",
              f"cload {edge.output.lower()} 0 {point.load:g}p",
              f".option {OP_OPTIONS}",
              ".control",
              f"tran {MAX_STEP}n {stop:.6g}n 0 {MAX_STEP}n",
              f"meas tran t_in when v({edge.pin.lower()})={DELAY_THRESHOLD * swing:.6g} {into}=1",
              f"meas tran t_out when v({edge.output.lower()})={DELAY_THRESHOLD * vout:.6g} {out}=1",
              f"meas tran t_first when v({edge.output.lower()})={first * vout:.6g} {out}=1",
              f"meas tran t_second when v({edge.output.lower()})={second * vout:.6g} {out}=1",
              f"meas tran v_end find v({edge.output.lower()}) at={stop - MAX_STEP:.6g}n",
              f"meas tran q_in integ i(v{edge.pin.lower()}) from={START}n to={stop:.6g}n"]
    for net in supplies:
        lines.append(f"meas tran q_{net.lower()} integ i(v{net.lower()}) from={START}n to={stop:.6g}n")
        lines.append(f"meas tran tail_{net.lower()} integ i(v{net.lower()}) from={stop - LAST:.6g}n "
                     f"to={stop:.6g}n")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(point, corner, netlist, cell, ports, supplies, supply_of):
    lines = header(f"{cell} {point.name} at {corner.name}", corner, netlist, cell, ports, supplies)
    lines += levels(point.state, corner, supply_of)
    lines += [f".option {OP_OPTIONS}", ".control", "op"]
    for net in supplies:
        lines.append(f"print i(v{net.lower()})")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)
