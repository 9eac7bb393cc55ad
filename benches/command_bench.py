# ------------------------------------------------------------------------------
# command_bench.py    shared parts of the command benches
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

OSDI    = ("psp103.osdi", "psp103_nqs.osdi")
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|[-+]?inf"
PRINTED = re.compile(rf"^(\S+)\s*=\s*({NUMBER})(?:\s|$)", re.I)
SIZE    = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
MACRO   = re.compile(r"^\s*MACRO\s+(\S+)\s*$", re.M)

# A failed measure prints its error after a blank line, so the pattern stays
# on one line to report the error itself.
FAILED  = re.compile(r"^[ \t]*(?:error|fatal)\b|simulation\(s\) aborted", re.I | re.M)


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


# ------------------------------------------------------------------------------
# environment
# ------------------------------------------------------------------------------
def settings(environ):
    """what signoff hands a command bench at one corner"""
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


def kit_root(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT", "").strip()
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise BenchError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root).resolve() / "ihp-sg13g2"


def kit_osdi(environ=None):
    folder = kit_root(environ) / "libs.tech" / "ngspice" / "osdi"
    missing = [name for name in OSDI if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"{folder} does not hold the kit's {', '.join(missing)}")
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


def cell_ports(netlist, cell, names):
    """the ports of the cell's subcircuit in order, which must be the names given"""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{netlist}: cannot read the netlist ({error})") from None
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].upper() == cell.upper():
            ports = tuple(word for word in words[2:] if "=" not in word)
            if sorted(port.upper() for port in ports) != sorted(names):
                raise BenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {' '.join(names)}")
            return ports
    raise BenchError(f"{netlist}: no subcircuit {cell}")


def lef_area(path, macro):
    """width times height of the macro's SIZE line"""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the abstract ({error})") from None
    starts = [(found.start(), found[1]) for found in MACRO.finditer(text)]
    for index, (begin, name) in enumerate(starts):
        if name != macro:
            continue
        end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        found = SIZE.search(text, begin, end)
        if not found:
            raise BenchError(f"{path}: {macro} has no SIZE line")
        try:
            return float(found[1]) * float(found[2])
        except ValueError:
            raise BenchError(f"{path}: SIZE {found[1]} BY {found[2]} is not a pair of numbers") from None
    raise BenchError(f"{path}: no macro {macro}")


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def body(deck):
    """a deck file below its title line"""
    try:
        return Path(deck).read_text().split("\n", 1)[1]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{deck}: cannot read the deck ({error})") from None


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


def ngspice(folder, name, text):
    """one batch run with one thread in the folder, and the values it printed"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in kit_osdi()))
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
# command
# ------------------------------------------------------------------------------
def report(measure, environ=None):
    """prints the figures that measure takes from the environment, or the error and status 1"""
    environ = os.environ if environ is None else environ
    try:
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice is not on PATH")
        found = measure(environ)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
