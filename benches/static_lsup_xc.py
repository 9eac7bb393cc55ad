# ------------------------------------------------------------------------------
# static_lsup_xc.py    LSUP_XC_X1 supply currents and hold with VDD off
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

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
OSDI     = ("psp103.osdi", "psp103_nqs.osdi")
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|[-+]?inf"
PRINTED  = re.compile(rf"^(\S+)\s*=\s*({NUMBER})\s*$", re.I)
FAILED   = re.compile(r"^[ \t]*(?:error|fatal)\b|simulation\(s\) aborted", re.I | re.M)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Settings:
    corner:  str
    vdd:     float
    vddh:    float
    header:  Path
    netlist: Path
    folder:  Path


@dataclass(frozen=True)
class Point:
    """node voltages and supply currents of one operating point"""
    nodes:    dict
    currents: dict


# ------------------------------------------------------------------------------
# environment
# ------------------------------------------------------------------------------
def settings(environ):
    def value(key):
        text = environ.get(key, "").strip()
        if not text:
            raise BenchError(f"{key} is not set")
        return text

    def volts(key):
        try:
            return float(value(key))
        except ValueError:
            raise BenchError(f"{key} is {environ[key]!r}, not a number") from None

    found = Settings(corner=value("SIGNOFF_CORNER"), vdd=volts("SIGNOFF_VDD"), vddh=volts("SIGNOFF_VDDH"),
                     header=Path(value("SIGNOFF_HEADER")), netlist=Path(value("SIGNOFF_NETLIST")),
                     folder=Path(value("SIGNOFF_DIR")))
    for path in (found.header, found.netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return found


def kit_osdi():
    root = os.environ.get("PDK_ROOT")
    folder = Path(root or "") / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    missing = [name for name in OSDI if not (folder / name).is_file()]
    if not root or missing:
        raise BenchError(f"PDK_ROOT does not hold the kit's {', '.join(missing or OSDI)}")
    return [folder / name for name in OSDI]


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def cell_ports(netlist, cell=CELL):
    """the ports of the cell's subcircuit, in order"""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{netlist}: cannot read the netlist ({error})") from None
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].upper() == cell:
            ports = tuple(word for word in words[2:] if "=" not in word)
            names = sorted(port.upper() for port in ports)
            if names != sorted(NETS):
                raise BenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {' '.join(NETS)}")
            return ports
    raise BenchError(f"{netlist}: no subcircuit {cell}")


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


def printed(text):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def finite(values, wanted, where):
    """refuse a figure that ngspice did not print or printed as no number"""
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"{where}: ngspice gave no {', '.join(missing)}")
    unusable = [name for name in wanted if not math.isfinite(values[name])]
    if unusable:
        raise BenchError(f"{where}: ngspice gave {', '.join(unusable)} as {values[unusable[0]]}")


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


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise BenchError(f"ngspice did not start ({error})") from None
    where = folder / f"{name}.log"
    output = run.stdout + run.stderr
    where.write_text(output)
    if run.returncode != 0:
        raise BenchError(f"{where}: ngspice exited with {run.returncode}")
    failure = FAILED.search(output)
    if failure:
        line = output[failure.start():].splitlines()[0].strip()
        raise BenchError(f"{where}: {line}")
    return printed(run.stdout)


# ------------------------------------------------------------------------------
# states
# ------------------------------------------------------------------------------
def held_state(run, ports, state):
    """operating points with VDD up and A at the state's value, then with VDD at 0 V"""
    folder = run.folder / state
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in kit_osdi()))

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
    ports = cell_ports(run.netlist)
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
    environ = os.environ if environ is None else environ
    try:
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice is not on PATH")
        found = figures(settings(environ))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
