# ------------------------------------------------------------------------------
# compare_dfrbpq.py    LCRFF_X1 beside the kit's sg13g2_dfrbpq_1
# ------------------------------------------------------------------------------
import sys
from dataclasses import dataclass
from pathlib import Path

from command_bench import BenchError, cell_ports, finite, kit_root, lef_area, ngspice, report, settings

CELL     = "LCRFF_X1"
KIT_CELL = "sg13g2_dfrbpq_1"
LEF      = Path("cells") / CELL / f"{CELL}.lef"

# Each cell has its own supplies, so that every current and energy is its own,
# and its own D, so that each search moves its own data edge. CLK is shared.
NETS = {
    "lcrff": (CELL,     {"D": "lcrff_d", "CLK": "clk", "Q": "lcrff_q", "VDD": "lcrff_vdd", "VDDH": "lcrff_vddh",
                         "VSS": "0"}),
    "kit":   (KIT_CELL, {"D": "kit_d", "CLK": "clk", "Q": "kit_q", "RESET_B": "kit_vdd", "VDD": "kit_vdd",
                         "VSS": "0"}),
}
SUPPLIES = {"lcrff": ("vdd", "vddh"), "kit": ("vdd",)}
VALUES   = {"q0": 0, "q1": 1}

# D before and after the moving edge of each search. A setup trial moves D the
# skew before the 50% point of CLK, a hold trial the skew after it.
SEARCHES = {
    "setup_rise": ("setup", 0, 1),
    "setup_fall": ("setup", 1, 0),
    "hold_rise":  ("hold",  0, 1),
    "hold_fall":  ("hold",  1, 0),
}

# transitions from 20 to 80 % as both Liberty files take them, in ns, load in fF
CLOCK_SLEW = 0.08
DATA_SLEW  = 0.25
SLEW_SHARE = 0.6
LOAD       = 15.0

# The characteriser's solver options, so that the figures compare with the
# Liberty. A maximum step of 0.5 ns in place of its 50 ps moved the delays at
# typ by at most 0.4%, the energies by at most 0.7% and four of the sixteen
# setups and holds by one step of the search, in 37 s of run in place of 88 s.
OPTIONS = "method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7"
STEP    = 0.005
MAX     = 0.5

# Each timed edge follows the characteriser's CLK arc. A 20 ns CLK pulse writes
# the opposite value, D moves 0.3 ns after CLK has fallen and the edge starts
# 40 ns later. The same pulse and a wait of 5 ns start every setup and hold
# trial, which writes Q low. Times in ns.
START   = 0.05
WRITE   = 20.0
PRELUDE = 0.3
RESTORE = 40.0
WAIT    = 5.0
QUICK   = 0.02 / SLEW_SHARE

# toggle run at 20 MHz after the timed edges, each cycle capturing the opposite value
PERIOD = 50.0
WARM   = 1
CYCLES = 4

# Bisection of fixed steps for a resolution of 3.9 ps. A trial runs on after
# the latest data ramp for twice the slower CLK to Q rise, and Q is judged
# against 10% of VDD from its rails.
BRACKET = 0.5
STEPS   = 8
WINDOW  = 2.0
NEAR    = 0.1

# Standby sequence in us. Each value is written and held for 1 ms with VDD up,
# and its leakage is the mean supply power over the last 0.1 ms, as the
# characteriser takes it. VDD then falls to 0 V, stays there and returns. The
# kit's cell still powered up into its old value after 10 us at 0 V at typ and
# after 1 ms at skew, from the charge left on its nodes, and after 3 ms it no
# longer did at any corner, so VDD stays off for 10 ms.
HOLD        = 1000.0
LAST        = 100.0
OFF         = 10000.0
HOLD_STEP   = 50.0
RAMP        = 10.0
RAMP_POINTS = 20
SETTLE      = 0.1
READ        = 1.0

@dataclass(frozen=True)
class Kit:
    netlist: Path
    lef:     Path


# ------------------------------------------------------------------------------
# kit cell and areas
# ------------------------------------------------------------------------------
def kit_files(environ):
    base  = kit_root(environ) / "libs.ref" / "sg13g2_stdcell"
    found = Kit(netlist=base / "spice" / "sg13g2_stdcell.spice", lef=base / "lef" / "sg13g2_stdcell.lef")
    for path in (found.netlist, found.lef):
        if not path.is_file():
            raise BenchError(f"{path}: no such kit file")
    return found


# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------
def ramp(slew):
    return slew / SLEW_SHARE


def vector(points, scale):
    """pwl points as alter takes them, times scaled to seconds"""
    return "[ " + " ".join(f"{time * scale:.9g} {volts:.6g}" for time, volts in points) + " ]"


def pulse(rise, high, vdd, edge):
    """a CLK pulse whose rising ramp starts at rise and lasts edge"""
    return [(rise, 0.0), (rise + edge, vdd), (rise + high, vdd), (rise + high + edge, 0.0)]


def timed_edges():
    """start of the ramps of the writing pulse and of the edges that raise and lower Q"""
    starts = [START]
    for _ in range(2):
        starts.append(starts[-1] + WRITE + ramp(CLOCK_SLEW) + PRELUDE + RESTORE)
    return starts


def toggle_start():
    """the first cycle of the toggle run, one period after the last timed edge"""
    return timed_edges()[-1] + PERIOD


def toggle_stop():
    return toggle_start() + (WARM + CYCLES) * PERIOD


def captured(cycle):
    """the value that the cycle's edge takes, the timed edges having left Q low"""
    return 1 - cycle % 2


def clock_pulses():
    """rise, high time and captured value of each CLK pulse, the timed edges first"""
    timed  = [(rise, WRITE, value) for rise, value in zip(timed_edges(), (0, 1, 0))]
    toggle = [(toggle_start() + cycle * PERIOD, PERIOD / 2, captured(cycle)) for cycle in range(WARM + CYCLES)]
    return timed + toggle


def toggle_waves(vdd):
    """CLK through its pulses, D moving after each falling CLK to the value of the next pulse"""
    pulses = clock_pulses()
    clock, data = [(0.0, 0.0)], [(0.0, pulses[0][2] * vdd)]
    for (rise, high, value), (_, _, following) in zip(pulses, pulses[1:] + [(0.0, 0.0, pulses[-1][2])]):
        clock += pulse(rise, high, vdd, ramp(CLOCK_SLEW))
        if following != value:
            moved = rise + high + ramp(CLOCK_SLEW) + PRELUDE
            data += [(moved, value * vdd), (moved + ramp(DATA_SLEW), following * vdd)]
    return clock, data


def trial_begin():
    return START + WRITE + QUICK + PRELUDE + WAIT


def clock_time():
    """50% point of the trial's CLK edge, late enough for the earliest data ramp"""
    return trial_begin() + BRACKET + ramp(DATA_SLEW) / 2 + ramp(CLOCK_SLEW) / 2


def ramps_end():
    """when the latest data ramp of any trial ends"""
    return clock_time() + BRACKET + ramp(DATA_SLEW) / 2


def trial_clock(vdd):
    edge = clock_time() - ramp(CLOCK_SLEW) / 2
    return [(0.0, 0.0), *pulse(START, WRITE, vdd, QUICK), (edge, 0.0), (edge + ramp(CLOCK_SLEW), vdd)]


def standby_waves(vdd):
    """each value written, held with VDD up, held through VDD at 0 V and read, in us"""
    supply, clock, data = [(0.0, vdd)], [(0.0, 0.0)], [(0.0, VALUES["q1"] * vdd)]
    held, reads = {}, {}
    begin = 0.0
    for value in ("q1", "q0"):
        clock += pulse(begin + START * 1e-3, WRITE * 1e-3, vdd, QUICK * 1e-3)
        written = begin + (START + WRITE + QUICK) * 1e-3
        held[value] = written + HOLD
        up    = held[value] + RAMP + OFF
        share = [step / RAMP_POINTS for step in range(RAMP_POINTS + 1)]
        fall  = [(held[value] + RAMP * part, vdd * (1 - part)) for part in share]
        supply += fall + [(up + RAMP * part, vdd * part) for part in share]
        data  += [(time, volts * VALUES[value]) for time, volts in fall]
        reads[value] = up + RAMP + READ
        begin = reads[value] + SETTLE
    return supply, clock, data, held, reads, begin


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def current(side, supply, value):
    return f"{side}_{supply}_{value}"


def level(side, cycle):
    return f"{side}_cycle{cycle}"


def bound(side, search, end):
    return f"{side}_{search}_{end}"


def wanted():
    """every value that one run must print"""
    names = []
    for side in NETS:
        names += [f"{side}_rise", f"{side}_fall"]
        names += [f"{side}_{supply}_charge" for supply in SUPPLIES[side]]
        names += [level(side, cycle) for cycle in range(WARM + CYCLES)]
        names += [bound(side, search, end) for search in SEARCHES for end in ("passing", "failing")]
        names.append(f"{side}_unwritten")
        names += [current(side, supply, value) for value in VALUES for supply in SUPPLIES[side]]
        names += [f"{side}_held_{value}" for value in VALUES]
        names += [f"{side}_read_{value}" for value in VALUES]
    return names


def kept(names):
    """the named values copied from the last analysis into the constant plot, which outlasts it"""
    return ["set run = $curplot", "setplot const", *(f"let {name} = {{$run}}.{name}" for name in names)]


def toggle_lines(vdd):
    clock, data = toggle_waves(vdd)
    lines = ["* timed edges and toggle run", f"alter @vclk[pwl] = {vector(clock, 1e-9)}"]
    lines += [f"alter @v{side}_d[pwl] = {vector(data, 1e-9)}" for side in NETS]
    lines.append(f"tran {STEP:g}n {toggle_stop():.9g}n 0 {MAX:g}n")
    half = vdd / 2
    _, rise, fall = timed_edges()
    begin = toggle_start() + WARM * PERIOD
    names = []
    for side in NETS:
        names += [f"{side}_rise", f"{side}_fall"]
        lines += [f"meas tran {side}_rise trig v(clk) val={half:.6g} rise=1 td={rise:.9g}n "
                  f"targ v({side}_q) val={half:.6g} rise=1 td={rise:.9g}n",
                  f"meas tran {side}_fall trig v(clk) val={half:.6g} rise=1 td={fall:.9g}n "
                  f"targ v({side}_q) val={half:.6g} fall=1 td={fall:.9g}n"]
        for supply in SUPPLIES[side]:
            names.append(f"{side}_{supply}_charge")
            lines.append(f"meas tran {names[-1]} integ i(v{side}_{supply}) from={begin:.9g}n to={toggle_stop():.9g}n")
        for cycle in range(WARM + CYCLES):
            names.append(level(side, cycle))
            at = toggle_start() + (cycle + 1) * PERIOD - STEP
            lines.append(f"meas tran {names[-1]} find v({side}_q) at={at:.9g}n")
    return lines + kept(names)


def window_lines():
    """the end of every trial, after the slower cell's CLK to Q rise"""
    return [f"let trial_stop = {ramps_end() * 1e-9:.9g} + {WINDOW:g} * max(lcrff_rise, kit_rise)"]


def search_lines(search, vdd):
    """one bisection for both cells, each trial a transient that moves each cell's D by its own skew"""
    kind, before, after = SEARCHES[search]
    high  = (after if kind == "setup" else before) == 1
    sign  = "-" if kind == "setup" else "+"
    moved = START + WRITE + QUICK + PRELUDE
    start = clock_time() - ramp(DATA_SLEW) / 2
    low, top = NEAR * vdd, (1 - NEAR) * vdd
    lines = [f"* {search.replace('_', ', D ')}"]
    for side in NETS:
        lines += [f"let {side}_failing = {-BRACKET * 1e-9:.6g}", f"let {side}_passing = {BRACKET * 1e-9:.6g}"]
    lines.append(f"repeat {STEPS}")
    for side in NETS:
        lines += [f"  let {side}_skew = ({side}_failing + {side}_passing) / 2",
                  f"  let {side}_from = {start * 1e-9:.9g} {sign} {side}_skew",
                  f"  let {side}_to = {side}_from + {ramp(DATA_SLEW) * 1e-9:.9g}",
                  f"  alter @v{side}_d[pwl] = [ 0 0 {moved * 1e-9:.9g} 0 {(moved + QUICK) * 1e-9:.9g} "
                  f"{before * vdd:.6g} $&{side}_from {before * vdd:.6g} $&{side}_to {after * vdd:.6g} ]"]
    lines.append(f"  tran {STEP:g}n $&trial_stop 0 {MAX:g}n")
    for side in NETS:
        lines += [f"  meas tran {side}_start find v({side}_q) at={trial_begin() * 1e-9:.9g}",
                  f"  meas tran {side}_top max v({side}_q) from={trial_begin() * 1e-9:.9g}",
                  f"  let {side}_last = v({side}_q)[length(v({side}_q)) - 1]",
                  f"  let {side}_unwritten = {side}_unwritten + ({side}_start gt {low:.6g})"]
        if high:
            lines.append(f"  let {side}_passes = {side}_last ge {top:.6g}")
        else:
            lines.append(f"  let {side}_passes = ({side}_top le {low:.6g}) * ({side}_last le {low:.6g})")
        lines += [f"  if {side}_passes",
                  f"    let {side}_passing = {side}_skew",
                  "  else",
                  f"    let {side}_failing = {side}_skew",
                  "  end"]
    lines += ["  destroy all", "end"]
    for side in NETS:
        lines += [f"let {bound(side, search, end)} = {side}_{end}" for end in ("passing", "failing")]
    return lines


def standby_lines(vdd):
    supply, clock, data, held, reads, stop = standby_waves(vdd)
    lines = ["* standby", f"alter @vclk[pwl] = {vector(clock, 1e-6)}"]
    lines += [f"alter @v{side}_vdd[pwl] = {vector(supply, 1e-6)}" for side in NETS]
    lines += [f"alter @v{side}_d[pwl] = {vector(data, 1e-6)}" for side in NETS]
    lines.append(f"tran 1n {stop:.9g}u 0 {HOLD_STEP:g}u")
    names = []
    for side in NETS:
        for value, end in held.items():
            for supply in SUPPLIES[side]:
                names.append(current(side, supply, value))
                lines.append(f"meas tran {names[-1]} avg i(v{side}_{supply}) from={end - LAST:.9g}u to={end:.9g}u")
            names.append(f"{side}_held_{value}")
            lines.append(f"meas tran {names[-1]} avg v({side}_q) from={end - LAST:.9g}u to={end:.9g}u")
        for value, time in reads.items():
            names.append(f"{side}_read_{value}")
            lines.append(f"meas tran {names[-1]} find v({side}_q) at={time:.9g}u")
    return lines + kept(names)


def deck(run, kit, ports):
    vdd, vddh = run.vdd, run.vddh
    lines = [f"* compare_dfrbpq {run.corner}, {CELL} and {KIT_CELL}",
             f".include {run.header.resolve()}",
             f".include {run.netlist.resolve()}",
             f".include {kit.netlist}"]
    for side, (cell, nets) in NETS.items():
        lines += ["", f"x{side} {' '.join(nets[port.upper()] for port in ports[side])} {cell}"]
        for supply in SUPPLIES[side]:
            volts = vdd if supply == "vdd" else vddh
            lines.append(f"v{side}_{supply} {side}_{supply} 0 dc {volts:.6g} pwl(0 {volts:.6g})")
        lines += [f"v{side}_d {side}_d 0 dc 0 pwl(0 0)",
                  f"c{side}_q {side}_q 0 {LOAD:g}f"]

    lines += ["", "vclk clk 0 dc 0 pwl(0 0)", "", f".option {OPTIONS}", ".control"]
    lines += toggle_lines(vdd)
    lines += ["* setup and hold", *window_lines(), f"alter @vclk[pwl] = {vector(trial_clock(vdd), 1e-9)}"]
    lines += [f"let {side}_unwritten = 0" for side in NETS]
    for search in SEARCHES:
        lines += search_lines(search, vdd)
    lines += standby_lines(vdd)
    lines += ["setplot const", f"print {' '.join(wanted())}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def near(volts, rail, vdd):
    return abs(volts - rail) <= NEAR * vdd


def held_up(values, vdd, where):
    """Q kept each written value through the hold with VDD up"""
    for value, high in VALUES.items():
        for side, (cell, _) in NETS.items():
            volts = values[f"{side}_held_{value}"]
            if not near(volts, high * vdd, vdd):
                raise BenchError(f"{where}: {cell} Q is at {volts:.4g} V over the end of the hold of {value} "
                                 f"with VDD up")


def toggled(values, vdd, where):
    """Q ended every cycle of the toggle run at the value its edge took"""
    for side, (cell, _) in NETS.items():
        for cycle in range(WARM + CYCLES):
            volts = values[level(side, cycle)]
            if not near(volts, captured(cycle) * vdd, vdd):
                raise BenchError(f"{where}: {cell} Q is at {volts:.4g} V at the end of toggle cycle {cycle}, "
                                 f"not at {captured(cycle)}")


def searched(values, where):
    """every trial started from a low Q, and every search ended inside its bracket"""
    for side, (cell, _) in NETS.items():
        if values[f"{side}_unwritten"] != 0:
            raise BenchError(f"{where}: {cell} Q was not low at the start of "
                             f"{values[f'{side}_unwritten']:g} setup and hold trials")
        for search in SEARCHES:
            failing, passing = (values[bound(side, search, end)] * 1e9 for end in ("failing", "passing"))
            if failing <= -BRACKET or passing >= BRACKET:
                raise BenchError(f"{where}: {cell} {search.replace('_', ' ')} lies outside "
                                 f"{-BRACKET:g} to {BRACKET:g} ns")


def keeps(values, side, vdd):
    """1 when Q read after the hold at VDD = 0 V equals each written value"""
    return int(all(near(values[f"{side}_read_{value}"], high * vdd, vdd) for value, high in VALUES.items()))


def figures(values, vdd, vddh, lcrff_area, kit_area, where="ngspice"):
    finite(values, wanted(), where)
    held_up(values, vdd, where)
    toggled(values, vdd, where)
    searched(values, where)

    volts = {"vdd": vdd, "vddh": vddh}
    found = {"lcrff_area_um2": lcrff_area, "kit_area_um2": kit_area}
    for side, (cell, _) in NETS.items():
        for edge in ("rise", "fall"):
            delay = values[f"{side}_{edge}"]
            if delay <= 0:
                raise BenchError(f"{where}: {cell} Q crosses half VDD before CLK on the {edge}")
            found[f"{side}_{edge}_ns"] = delay * 1e9
    for side in NETS:
        for search in SEARCHES:
            found[f"{side}_{search}_ns"] = values[bound(side, search, "passing")] * 1e9
    for side in NETS:
        totals = []
        for value in VALUES:
            powers = [-values[current(side, supply, value)] * volts[supply] * 1e12 for supply in SUPPLIES[side]]
            for supply, power in zip(SUPPLIES[side], powers):
                found[f"{side}_leak_{supply}_{value}_pw"] = power
            totals.append(sum(powers))
        found[f"{side}_leak_pw"] = sum(totals) / len(totals)
    for side in NETS:
        energy = -sum(values[f"{side}_{supply}_charge"] * volts[supply] for supply in SUPPLIES[side])
        found[f"{side}_energy_fj"] = energy / CYCLES * 1e15
    for side in NETS:
        found[f"keeps_{side}"] = keeps(values, side, vdd)

    found["area_ratio"]   = lcrff_area / kit_area
    found["leak_ratio"]   = found["lcrff_leak_pw"] / found["kit_leak_pw"]
    found["energy_ratio"] = found["lcrff_energy_fj"] / found["kit_energy_fj"]
    return found


def compare(run, kit):
    ports = {"lcrff": cell_ports(run.netlist, *NETS["lcrff"]), "kit": cell_ports(kit.netlist, *NETS["kit"])}
    areas = lef_area(LEF, CELL), lef_area(kit.lef, KIT_CELL)
    values = ngspice(run.folder, "compare", deck(run, kit, ports))
    return figures(values, run.vdd, run.vddh, *areas, where=run.folder / "compare.log")


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(environ=None):
    return report(lambda found: compare(settings(found), kit_files(found)), environ)


if __name__ == "__main__":
    sys.exit(main())
