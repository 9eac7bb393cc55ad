# ------------------------------------------------------------------------------
# verilog.py    Verilog model specify blocks from Liberty
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from ocels.views.liberty import parse_file

NANOSECONDS = {"ps": 0.001, "ns": 1.0, "us": 1000.0}
PATHS       = {"positive_unate": "=>", "negative_unate": "=>", "non_unate": "*>"}
EDGES       = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS      = {
    "setup_rising":  ("$setup", "posedge"),
    "setup_falling": ("$setup", "negedge"),
    "hold_rising":   ("$hold",  "posedge"),
    "hold_falling":  ("$hold",  "negedge"),
}
WIDTHS      = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
STORES      = {"latch": "data_in", "ff": "next_state"}
LABEL       = re.compile(r"^\s*//.*\bocels\.views\.verilog\b")


class VerilogError(Exception):
    pass


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
def plain(value):
    return None if value is None else str(value).strip('"')


def single(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where}: {key} is given {len(values)} times")
    return plain(values[0]) if values else None


def numbers(strings, where):
    text = ",".join(plain(item).replace("\\\n", "") for item in strings)
    try:
        return [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise VerilogError(f"{where}: a table entry is not a number") from None


def read_library(liberty):
    return parse_file(liberty, VerilogError)


def middle(library, table, where):
    """the table value at the middle of each index, lower middle for even lengths"""
    templates = library.get_groups("lu_table_template", table.args[0]) if table.args else []
    indices = []
    for key in ("index_1", "index_2"):
        given = table.get_attributes(key) or [v for template in templates for v in template.get_attributes(key)]
        if given:
            indices.append(numbers(given[0], where))
    values = table.get_attributes("values")
    if len(values) != 1 or not isinstance(values[0], list):
        raise VerilogError(f"{where}: the table needs one values list")
    rows = [numbers([row], where) for row in values[0]]

    # A table with one index holds its values in one string, a scalar table one value.
    lengths = [len(index) for index in indices]
    shape = {0: (1, 1), 1: (1, *lengths)}.get(len(lengths), lengths)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        found = sum(len(row) for row in rows)
        raise VerilogError(f"{where}: {found} values for an index of {shape[0]} x {shape[1]}")
    return rows[(shape[0] - 1) // 2][(shape[1] - 1) // 2]


def time_scale(library):
    unit = single(library, "time_unit", "library") or "1ns"
    step = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(ps|ns|us)", unit)
    if not step:
        raise VerilogError(f"library: unknown time_unit {unit}")
    return float(step[1]) * NANOSECONDS[step[2]]


def cell_group(library, cell):
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise VerilogError(f"{cell}: {'not in' if not cells else 'repeated in'} the Liberty file")
    return cells[0]


def middles(library, timing, keys, where, scale):
    values = []
    for key in keys:
        tables = timing.get_groups(key)
        if len(tables) != 1:
            raise VerilogError(f"{where}: {len(tables)} {key} tables, one is needed")
        values.append(middle(library, tables[0], f"{where} {key}") * scale)
    return values


def related_pins(timing, where):
    found = (single(timing, "related_pin", where) or "").split()
    if not found:
        raise VerilogError(f"{where}: a timing group has no related_pin")
    return found


def stored_data(group, pin, where):
    """the data input and the polarity of an output that shows the state of a latch or flip-flop"""
    stores = [(kind, found) for kind, key in STORES.items() for found in group.get_groups(kind)]
    if len(stores) != 1:
        raise VerilogError(f"{where}: an edge arc needs one latch or ff group, the cell has {len(stores)}")
    kind, store = stores[0]
    data  = single(store, STORES[kind], where)
    names = [plain(name) for name in store.args]
    if not data or len(names) != 2:
        raise VerilogError(f"{where}: the {kind} group needs two state names and {STORES[kind]}")
    function = (single(pin, "function", where) or "").replace(" ", "")
    polarity = {names[0]: "+", names[1]: "-", f"!{names[0]}": "-", f"!{names[1]}": "+"}.get(function)
    if polarity is None:
        raise VerilogError(f"{where}: function {function!r} is not a state of the {kind}")
    return data, polarity


def timing_groups(group, cell):
    """(pin group, pin name, timing group, timing type, place) of each timing group of the cell"""
    for pin in group.get_groups("pin"):
        name = plain(pin.args[0])
        for timing in pin.get_groups("timing"):
            where = f"{cell} pin {name}"
            yield pin, name, timing, single(timing, "timing_type", where) or "combinational", where


def arcs(library, cell):
    """(source, path, destination, rise, fall) of each delay path of the cell, in ns"""
    group = cell_group(library, cell)
    scale = time_scale(library)

    found, seen = [], set()
    for pin, name, timing, kind, where in timing_groups(group, cell):
        if kind in CHECKS or kind == "min_pulse_width":
            continue
        if kind not in ("combinational", *EDGES):
            raise VerilogError(f"{where}: timing_type {kind} is not handled")
        sense = single(timing, "timing_sense", where) or "non_unate"
        if sense not in PATHS:
            raise VerilogError(f"{where}: unknown timing_sense {sense}")
        delays = middles(library, timing, ("cell_rise", "cell_fall"), where, scale)

        path, target = PATHS[sense], name
        if kind in EDGES:
            data, polarity = stored_data(group, pin, where)
            path, target = "=>", f"({name} {polarity}: {data})"

        # State-dependent arcs would need conditional paths, so a repeated arc stops here.
        for related in related_pins(timing, where):
            source = f"{EDGES[kind]} {related}" if kind in EDGES else related
            if (source, name) in seen:
                raise VerilogError(f"{where}: more than one arc from {source}")
            seen.add((source, name))
            found.append((source, path, target, *delays))
    return found


def widths(library, timing, name, where, scale):
    """(task, pin, edge, limit) of each pulse of a min_pulse_width group, in ns"""
    related = single(timing, "related_pin", where) or name
    if related != name:
        raise VerilogError(f"{where}: a pulse width of {name} against {related} is not handled")
    kinds = [kind for kind in WIDTHS if timing.get_groups(kind)]
    if not kinds:
        raise VerilogError(f"{where}: a min_pulse_width group needs a rise_constraint or fall_constraint table")
    limits = middles(library, timing, kinds, where, scale)
    return [("$width", name, f"{WIDTHS[kind]} {name}", limit) for kind, limit in zip(kinds, limits)]


def checks(library, cell):
    """(task, data pin, clock edge, limit) of each setup, hold and width check of the cell, in ns"""
    group = cell_group(library, cell)
    scale = time_scale(library)

    found, seen = [], set()
    for _, name, timing, kind, where in timing_groups(group, cell):
        if kind == "min_pulse_width":
            if (kind, name) in seen:
                raise VerilogError(f"{where}: more than one min_pulse_width group")
            seen.add((kind, name))
            found += widths(library, timing, name, where, scale)
            continue
        if kind not in CHECKS:
            continue
        task, edge = CHECKS[kind]

        # A check carries one limit, so it takes the larger of the two data edges.
        limit = max(middles(library, timing, ("rise_constraint", "fall_constraint"), where, scale))
        for related in related_pins(timing, where):
            if (kind, related, name) in seen:
                raise VerilogError(f"{where}: more than one {kind} check against {related}")
            seen.add((kind, related, name))
            found.append((task, name, f"{edge} {related}", limit))
    return found


def specify_line(check):
    task, data, clock, limit = check
    if task == "$width":
        return f"    $width({clock}, {limit:.4g});\n"
    first, second = (data, clock) if task == "$setup" else (clock, data)
    return f"    {task}({first}, {second}, {limit:.4g});\n"


# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------
def strip_specify(lines, model):
    """the model lines without specify blocks, their label and the blank line before it"""
    while "specify" in (line.strip() for line in lines):
        start = [line.strip() for line in lines].index("specify")
        ends = [i for i in range(start, len(lines)) if lines[i].strip() == "endspecify"]
        if not ends:
            raise VerilogError(f"{model}: specify without endspecify")
        if start and LABEL.match(lines[start - 1]):
            start -= 1
        if start and not lines[start - 1].strip():
            start -= 1
        del lines[start:ends[0] + 1]
    return lines


def generate(cell, liberty, model):
    """the model text of the cell with a specify block from the Liberty file"""
    model = Path(model)
    try:
        text = model.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise VerilogError(f"{model}: cannot read the Verilog model ({problem})") from None
    lines   = strip_specify(text.splitlines(keepends=True), model)
    library = read_library(liberty)
    found   = arcs(library, cell)
    limits  = checks(library, cell)
    if not found and not limits:
        return "".join(lines)

    ends = [i for i, line in enumerate(lines) if line.strip() == "endmodule"]
    if len(ends) != 1:
        raise VerilogError(f"{model}: {len(ends)} endmodule lines, one is needed")
    block = ["\n", f"  // delays generated from {Path(liberty).name} by ocels.views.verilog\n", "  specify\n"]
    block += [f"    ({related} {path} {pin}) = ({rise:.4g}, {fall:.4g});\n"
              for related, path, pin, rise, fall in found]
    block += [specify_line(check) for check in limits]
    block += ["  endspecify\n"]
    lines[ends[0]:ends[0]] = block
    return "".join(lines)


def write(cell, liberty, model, out):
    text = generate(cell, liberty, model)
    out = Path(out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as problem:
        raise VerilogError(f"{out}: cannot write the Verilog model ({problem})") from None
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a cell's Verilog model with delays from Liberty")
    parser.add_argument("cell")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--model", default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[2]
    try:
        model = args.model or root / "cells" / args.cell / f"{args.cell}.v"
        out = args.out or root / "build" / "verilog" / f"{args.cell}.v"
        write(args.cell, args.liberty, model, out)
    except VerilogError as problem:
        print("error: " + " ".join(str(problem).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
