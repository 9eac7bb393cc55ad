# ------------------------------------------------------------------------------
# __main__.py    Liberty files from the extracted cells
# ------------------------------------------------------------------------------
import argparse
import re
import sys
import time
from pathlib import Path

import klayout.db as db

from ocels import library
from ocels.characterize import corners
from ocels.characterize.decks import KitError
from ocels.characterize.cells import DECKS, CharacterizeError, Characterizer
from ocels.characterize.runner import RunError, run, workers
from ocels.devices import SchematicError, logical_lines
from ocels.layout import LAYERS
from ocels.views import liberty

DRIVE = re.compile(r"_X(\d+)$")


def ports(netlist, cell):
    try:
        lines = logical_lines(netlist.read_text(), netlist)
    except OSError as error:
        raise CharacterizeError(f"{netlist}: {error.strerror}") from None
    except SchematicError as error:
        raise CharacterizeError(str(error)) from None
    for _, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1:2] == [cell]:
            return words[2:]
    raise CharacterizeError(f"{netlist} holds no subcircuit {cell}")


def area(gds, cell):
    if not gds.is_file():
        raise CharacterizeError(f"{gds} does not exist")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise CharacterizeError(f"{gds} holds no cell {cell}")
    boundary = layout.find_layer(*LAYERS["prBoundary"])
    if boundary is None or top.bbox_per_layer(boundary).empty():
        raise CharacterizeError(f"{gds} has no prBoundary in {cell}")
    box = top.dbbox_per_layer(boundary)
    return box.width() * box.height()


def drive(cell):
    match = DRIVE.search(cell.name)
    return int(match.group(1)) if match else 1


def characterize(corner, names, netlists, gds, work):
    results = []
    pins    = {}
    for name in names:
        started = time.monotonic()
        cell    = library.cell(name)
        netlist = (netlists / f"{name}.spice").resolve()
        pins[name] = ports(netlist, name)
        job = Characterizer(cell, corner, netlist, pins[name], area(gds / f"{name}.gds", name),
                            drive(cell), work / corner.name / name, run)
        results.append(job.characterize())
        counts = ", ".join(f"{job.decks[kind]} {kind}" for kind in DECKS if job.decks[kind])
        print(f"{name} at {corner.name}: {counts} decks in {time.monotonic() - started:.1f} s")
    return results, pins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocels.characterize")
    parser.add_argument("cells", nargs="*", default=list(library.CELLS))
    parser.add_argument("--corner", action="append", choices=corners.LIBERTY_CORNERS)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--work", type=Path, default=Path("build/characterize"))
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.corner or corners.LIBERTY_CORNERS:
        started = time.monotonic()
        try:
            corner = corners.corner(name)
            results, pins = characterize(corner, args.cells, args.netlists, args.gds, args.work.resolve())
        except (CharacterizeError, RunError, KitError, corners.CornerError, KeyError) as error:
            print(f"characterize: {error}", file=sys.stderr)
            return 1
        path = args.out / f"{corner.library}.lib"
        try:
            liberty.write(path, corner, results, pins, f"the netlists in {args.netlists}")
        except liberty.LibertyError as error:
            print(f"characterize: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path} in {time.monotonic() - started:.1f} s on {workers()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
