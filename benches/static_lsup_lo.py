# ------------------------------------------------------------------------------
# static_lsup_lo.py    LSUP_LO_X1 supply currents and hold with VDD off
# ------------------------------------------------------------------------------
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

from command_bench import BenchError, cell_ports, finite, ngspice, report, settings
from static_lsup_xc import MARGIN, STATES, SUPPLIES, Point, currents, held

CELL   = "LSUP_LO_X1"
NETS   = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
STEPS  = 100

# Operating points along the path, by segment. CLK falls with D at the written
# value, VDD falls to 0 V, D takes the other value and VDD returns. D follows
# VDD throughout, as a core driver does, so it is at 0 V in the hold.
POINTS = {"open": 0, "closed_same": 1, "hold": 2, "closed_other": 4}
LAST   = 4 * STEPS
READ   = {"q": "v(q)", "vdd": "i(vvdd)", "vddh": "i(vvddh)"}


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def segment(index):
    """0 before the segment and 1 after it, linear in the path source across it"""
    return f"min(max(v(t) - {index * STEPS}, 0), {STEPS}) / {STEPS}"


def deck(run, ports, state):
    written = run.vdd if STATES[state] else 0.0
    other   = run.vdd - written
    lines = [f"* static_lsup_lo {run.corner}, after {state}",
             f".include {run.header.resolve()}",
             f".include {run.netlist.resolve()}",
             f"xdut {' '.join(NETS[port.upper()] for port in ports)} {CELL}",
             "vt    t      0 0",
             f"bclk  clk    0 v = {run.vdd:.6g} * (1 - {segment(0)})",
             f"bvdd  supply 0 v = {run.vdd:.6g} * (1 - {segment(1)} + {segment(3)})",
             f"bd    d      0 v = v(supply) / {run.vdd:.6g} * ({written:.6g} + {other - written:.6g} * {segment(2)})",
             "vvdd  vdd    supply 0",
             f"vvddh vddh   0 {run.vddh:.6g}",
             ".control",
             f"dc vt 0 {LAST} 1",
             "let points = length(v(q))"]
    names = ["points"]
    for point, index in POINTS.items():
        for quantity, vector in READ.items():
            lines.append(f"let {quantity}_{point} = {vector}[{index * STEPS}]")
            names.append(f"{quantity}_{point}")
    lines += [f"print {' '.join(names)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def points_of(values, where):
    """the operating points along the path, each with Q and both supply currents"""
    wanted = ["points", *(f"{quantity}_{point}" for point in POINTS for quantity in READ)]
    finite(values, wanted, where)
    if values["points"] != LAST + 1:
        raise BenchError(f"{where}: the sweep gave {values['points']:g} points, not {LAST + 1}")
    return {point: Point({"q": values[f"q_{point}"]},
                         {supply: values[f"{supply.lower()}_{point}"] for supply in SUPPLIES})
            for point in POINTS}


# ------------------------------------------------------------------------------
# states
# ------------------------------------------------------------------------------
def held_state(run, ports, state):
    """the operating points after writing the state's value, in a folder of their own

    An operating point started from the written nodes through .nodeset lets go
    of the floating nodes between the pass devices and can flip the latch, so
    each point follows the last along one DC sweep from the CLK-high point.
    D changes only while VDD is off. Swept with VDD up, the D stage switched
    within a few millivolts of D, and the Newton iteration then overshot a
    stack node and flipped the slave, which no transient run of the same path
    does."""
    folder = run.folder / state
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    found = points_of(ngspice(folder, "path", deck(run, ports, state)), folder / "path.log")
    kept(found, state, run.vddh, folder / "path.log")
    return found


def kept(found, state, vddh, where):
    """refuse a path along which Q left the value written with VDD up"""
    target = vddh if STATES[state] else 0.0
    lost = [point for point in POINTS if point != "hold" and abs(found[point].nodes["q"] - target) > MARGIN * vddh]
    if lost:
        raise BenchError(f"{where}: Q left the written {state} value at {', '.join(lost)}")


def figures(run):
    ports = cell_ports(run.netlist, CELL, NETS)
    with ThreadPoolExecutor(max_workers=len(STATES)) as pool:
        futures = {state: pool.submit(held_state, run, ports, state) for state in STATES}
    return combined({state: future.result() for state, future in futures.items()}, run.vddh)


def combined(points, vddh):
    """the figures of the powered points and of the holds after either value"""
    powered = [found[point] for found in points.values() for point in POINTS if point != "hold"]
    figures = currents(powered)
    standby = currents([found["hold"] for found in points.values()])
    figures.update({f"hold_{supply.lower()}_na": standby[f"{supply.lower()}_na"] for supply in SUPPLIES})
    figures["held"] = held({state: found["hold"].nodes["q"] for state, found in points.items()}, vddh)
    return figures


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(environ=None):
    return report(lambda found: figures(settings(found)), environ)


if __name__ == "__main__":
    sys.exit(main())
