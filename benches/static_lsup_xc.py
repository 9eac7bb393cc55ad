# ------------------------------------------------------------------------------
# static_lsup_xc.py    LSUP_XC_X1 supply currents and hold with VDD off
# ------------------------------------------------------------------------------
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from command_bench import cell_ports, finite, ngspice, report, settings

CELL     = "LSUP_XC_X1"
NETS     = {"A": "a", "Y": "y", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
DRIVEN   = ("a", "vdd", "vddh")
SUPPLIES = {"VDD": "vvdd#branch", "VDDH": "vvddh#branch"}
STATES   = {"low": False, "high": True}
MARGIN   = 0.10
RAMPED   = ("ramp_vdd_na", "ramp_vddh_na", "ramp_between")

# VDD returns from 0 V to the top of its range with A low, in DC steps.
RAMP_TOP  = 1.32
RAMP_STEP = 0.01


@dataclass(frozen=True)
class Point:
    """node voltages and supply currents of one operating point"""
    nodes:    dict
    currents: dict


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def deck(run, ports, title, vdd, input_level, nodesets=None, control=("op", "print all")):
    lines = [f"* static_lsup_xc {run.corner}, {title}",
             f".include {run.header.resolve()}",
             f".include {run.netlist.resolve()}",
             f"xdut {' '.join(NETS[port.upper()] for port in ports)} {CELL}",
             f"vvdd  vdd  0 {vdd:.6g}",
             f"vvddh vddh 0 {run.vddh:.6g}",
             f"va    a    0 {input_level:.6g}"]
    if nodesets:
        lines += [f".nodeset v({node})={volts:.9g}" for node, volts in sorted(nodesets.items())]
    lines += [".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ramp_control(vddh):
    """a DC sweep of VDD with the peak of each supply's current and any step with Y between its rails"""
    lower, upper = MARGIN * vddh, (1 - MARGIN) * vddh
    return (f"dc vvdd 0 {RAMP_TOP:g} {RAMP_STEP:g}",
            "let vdd_na  = abs(i(vvdd)) * 1e9",
            "let vddh_na = abs(i(vvddh)) * 1e9",
            f"let between = (v(y) gt {lower:.6g}) * (v(y) lt {upper:.6g})",
            "meas dc ramp_vdd_na max vdd_na",
            "meas dc ramp_vddh_na max vddh_na",
            "meas dc ramp_between max between",
            "print ramp_vdd_na ramp_vddh_na ramp_between")


def point_of(values, where):
    finite(values, ["y", *SUPPLIES.values()], where)

    # OSDI internal nodes carry a '#', and the sources drive the rest.
    nodes = {name: volts for name, volts in values.items() if "#" not in name and name not in DRIVEN}
    return Point(nodes, {supply: values[branch] for supply, branch in SUPPLIES.items()})


def simulate(folder, name, text):
    return point_of(ngspice(folder, name, text), folder / f"{name}.log")


def ramp_of(values, where):
    finite(values, RAMPED, where)
    return {name: values[name] for name in RAMPED}


# ------------------------------------------------------------------------------
# states
# ------------------------------------------------------------------------------
def held_state(run, ports, state):
    """operating points with VDD up and A at the state's value, then with VDD at 0 V"""
    folder = run.folder / state
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    level = run.vdd if STATES[state] else 0.0
    on = simulate(folder, "on", deck(run, ports, f"{state}, VDD up", run.vdd, level))

    # The latch has two stable states at VDD = 0 V, so the second operating
    # point starts from the first one's nodes. A powered-down core drives A low.
    off = simulate(folder, "off", deck(run, ports, f"after {state}, VDD off", 0.0, 0.0, on.nodes))

    # The sweep starts from the same nodes and follows the held state as VDD returns.
    text = deck(run, ports, f"after {state}, VDD ramp", 0.0, 0.0, on.nodes, ramp_control(run.vddh))
    ramp = ramp_of(ngspice(folder, "ramp", text), folder / "ramp.log")
    return on, off, ramp


def currents(points):
    """the largest current magnitude of each supply over the points, and of both, in nA"""
    found = {f"{supply.lower()}_na": max(abs(point.currents[supply]) for point in points) * 1e9
             for supply in SUPPLIES}
    return {"idd_na": max(found.values()), **found}


def held(levels, vddh):
    """1 when Y, with VDD off, lies within the margin of the rail that each state wrote"""
    return int(all(abs(levels[state] - (vddh if high else 0.0)) <= MARGIN * vddh
                   for state, high in STATES.items()))


def figures(run):
    ports = cell_ports(run.netlist, CELL, NETS)
    with ThreadPoolExecutor(max_workers=len(STATES)) as pool:
        futures = {state: pool.submit(held_state, run, ports, state) for state in STATES}
    points = {state: future.result() for state, future in futures.items()}

    levels = {state: off.nodes["y"] for state, (_, off, _) in points.items()}
    found  = currents([point for on, off, _ in points.values() for point in (on, off)])
    found.update({f"{state}_ratio": level / run.vddh for state, level in levels.items()})
    found["held"] = held(levels, run.vddh)
    found.update(ramped([ramp for _, _, ramp in points.values()]))
    return found


def ramped(ramps):
    """the largest current of each supply over the VDD ramps, of both, and whether Y stayed at a rail"""
    found = {name: max(ramp[name] for ramp in ramps) for name in ("ramp_vdd_na", "ramp_vddh_na")}
    found["ramp_na"] = max(found.values())
    found["ramp_defined"] = int(all(ramp["ramp_between"] == 0 for ramp in ramps))
    return found


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(environ=None):
    return report(lambda found: figures(settings(found)), environ)


if __name__ == "__main__":
    sys.exit(main())
