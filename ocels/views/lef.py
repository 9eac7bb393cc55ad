# ------------------------------------------------------------------------------
# lef.py    LEF abstracts from the cell GDS with Magic
# ------------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

from ocels import devices as devicelib
from ocels import template as t

SUPPLIES = {"VDD": "power", "VDDH": "power", "VSS": "ground"}


class LefError(Exception):
    pass


def directions(schematic, outputs):
    for port in schematic.ports:
        if port in SUPPLIES:
            yield port, "inout", SUPPLIES[port]
        elif port in outputs:
            yield port, "output", "signal"
        else:
            yield port, "input", "signal"


def magic_script(gds, cell, ports, lef):
    lines = ["crashbackups stop", "drc off", "locking disable",
             f"gds read {gds}",
             f"if {{[cellname list exists {cell}] eq 0}} {{ error {{{cell} was not read}} }}",
             f"load {cell}", "select top cell",
             "property LEFclass CORE",
             f"property LEFsite {t.SITE_NAME}",
             'property LEFsymmetry "X Y"']
    for index, (name, direction, use) in enumerate(ports, 1):
        lines += [f"if {{[port {name} index] < 0}} {{ error {{{cell} has no port {name}}} }}",
                  f"port {name} index {index}", f"port {name} class {direction}", f"port {name} use {use}"]
    lines += [f"lef write {lef}", 'puts "LEF WRITTEN"', "quit -noprompt", ""]
    return "\n".join(lines)


def tidy(text):
    """the LEF without Magic's header lines that carry no geometry"""
    return re.sub(r"^\s*#.*\n", "", text, flags=re.M)


def write(gds, schematic, outputs, lef):
    gds, lef = Path(gds).resolve(), Path(lef).resolve()
    if not gds.is_file():
        raise LefError(f"{gds}: no layout")
    lef.parent.mkdir(parents=True, exist_ok=True)
    script = lef.with_suffix(".tcl")
    script.write_text(magic_script(gds, schematic.cell, list(directions(schematic, outputs)), lef))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(devicelib.magicrc()), str(script)],
                         cwd=lef.parent, capture_output=True, text=True, timeout=300)
    if "LEF WRITTEN" not in run.stdout or not lef.is_file():
        raise LefError(f"magic wrote no LEF for {schematic.cell}: {run.stdout[-600:]}{run.stderr[-600:]}")
    lef.write_text(tidy(lef.read_text()))
    script.unlink()
    return lef


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a cell's LEF abstract with Magic")
    parser.add_argument("cell")
    parser.add_argument("--outputs", default="", help="output pins, comma separated")
    parser.add_argument("--gds", default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[2]
    try:
        schematic = devicelib.read_schematic(root / "cells" / args.cell / f"{args.cell}.spice")
        gds = args.gds or root / "build" / "gds" / f"{args.cell}.gds"
        out = args.out or root / "build" / "lef" / f"{args.cell}.lef"
        write(gds, schematic, [pin for pin in args.outputs.split(",") if pin], out)
    except (LefError, devicelib.SchematicError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
