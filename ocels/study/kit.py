# ------------------------------------------------------------------------------
# kit.py    Ocels cells against the kit's standard cells
# ------------------------------------------------------------------------------
import argparse
import bisect
import os
import re
import sys
from pathlib import Path

from ocels.views.liberty import parse_file

ROOT        = Path(__file__).resolve().parents[2]
OCELS       = ROOT / "lib" / "ocels_typ_1p20V_3p30V_25C.lib"
KIT         = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
PAIRS       = [("INV_X1", "sg13g2_inv_1"), ("BUF_X2", "sg13g2_buf_2")]
TRANSITION  = 0.25
LOAD        = 0.015
UNITS       = {"time_unit": "1ns", "capacitive_load_unit": "1pf", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
TRANSITIONS = {"input_net_transition", "input_transition_time"}
LOADS       = {"total_output_net_capacitance"}
UNIT        = re.compile(r"(\d+(?:\.\d*)?)\s*([A-Za-z]+)")

COLUMNS = [
    ("Area (um2)",           "{:.4f}"),
    ("A capacitance (fF)",   "{:.2f}"),
    ("Rise delay (ps)",      "{:.1f}"),
    ("Fall delay (ps)",      "{:.1f}"),
    ("Rise transition (ps)", "{:.1f}"),
    ("Fall transition (ps)", "{:.1f}"),
    ("Internal energy (fJ)", "{:.2f}"),
    ("Leakage (pW)",         "{:.3f}"),
]


class KitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
def plain(value):
    return None if value is None else str(value).strip('"')


def unit(library, key):
    values = library.get_attributes(key)
    if len(values) != 1:
        return None
    value = values[0]
    text = " ".join(plain(item) for item in value) if isinstance(value, list) else plain(value)
    found = UNIT.fullmatch(text.strip())
    return f"{float(found[1]):g}{found[2]}" if found else text


def read_library(liberty):
    liberty = Path(liberty)
    library = parse_file(liberty, KitError)

    for key, needed in UNITS.items():
        found = unit(library, key)
        if (found or "").casefold() != needed.casefold():
            raise KitError(f"{liberty.name}: {key} is {found or 'not given once'}, {needed} is needed")
    return library


def one(found, what, where):
    if not found:
        raise KitError(f"{where}: no {what}")
    if len(found) > 1:
        raise KitError(f"{where}: more than one {what}")
    return found[0]


def number(group, key, where):
    value = one(group.get_attributes(key), key, where)
    try:
        return float(plain(value))
    except ValueError:
        raise KitError(f"{where}: {key} {value} is not a number") from None


def table(library, group, where):
    """index_1, index_2 and values of a 2-D table, indices from its template where the table omits them"""
    name = plain(group.args[0]) if group.args else None
    templates = [found for kind in ("lu_table_template", "power_lut_template")
                 for found in library.get_groups(kind) if found.args and plain(found.args[0]) == name]
    template = one(templates, f"template {name}", where)

    # Both libraries put transition first, but Liberty allows either order, so the template is checked.
    axes = [plain(template.get_attribute(key)) for key in ("variable_1", "variable_2")]
    if axes[0] not in TRANSITIONS or axes[1] not in LOADS:
        raise KitError(f"{where}: template {name} indexes {axes[0]} by {axes[1]}, not transition by load")

    try:
        first, second = ((group if key in group else template).get_array(key).ravel().tolist()
                         for key in ("index_1", "index_2"))
        values = group.get_array("values").tolist()
    except Exception:
        raise KitError(f"{where}: the indices or values cannot be read") from None
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise KitError(f"{where}: the values do not fill {len(first)} x {len(second)}")
    return first, second, values


# ------------------------------------------------------------------------------
# interpolation
# ------------------------------------------------------------------------------
def bracket(index, point, key, where):
    if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
        raise KitError(f"{where}: {key} does not rise through two points or more")
    if not index[0] <= point <= index[-1]:
        raise KitError(f"{where}: {point:g} lies outside {key} {index[0]:g} to {index[-1]:g}")
    low = min(bisect.bisect_right(index, point), len(index) - 1) - 1
    return low, (point - index[low]) / (index[low + 1] - index[low])


def interpolate(first, second, values, transition, load, where):
    row, down = bracket(first, transition, "index_1", where)
    column, across = bracket(second, load, "index_2", where)
    near = values[row][column] * (1 - down) + values[row + 1][column] * down
    far = values[row][column + 1] * (1 - down) + values[row + 1][column + 1] * down
    return near * (1 - across) + far * across


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------
def measure(library, cell, label, transition=TRANSITION, load=LOAD):
    """the cell's values in the units of COLUMNS"""
    group = one(library.get_groups("cell", cell), f"cell {cell}", label)
    where = f"{label} {cell}"
    area = number(group, "area", where)
    leakage = number(group, "cell_leakage_power", where)
    capacitance = number(one(group.get_groups("pin", "A"), "pin A", where), "capacitance", where)
    outputs = [pin for pin in group.get_groups("pin") if plain(pin.get_attribute("direction")) == "output"]
    output = one(outputs, "output pin", where)
    where = f"{where} pin {plain(output.args[0])}"

    def lookup(kind, key):
        arcs = [arc for arc in output.get_groups(kind) if plain(arc.get_attribute("related_pin")) == "A"]
        found = one(one(arcs, f"{kind} group from A", where).get_groups(key), f"{key} table", where)
        return interpolate(*table(library, found, f"{where} {key}"), transition, load, f"{where} {key}")

    times = [lookup("timing", key) * 1000 for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    energy = (lookup("internal_power", "rise_power") + lookup("internal_power", "fall_power")) * 1000
    return [area, capacitance * 1000, *times, energy, leakage]


def compare(ocels, kit, pairs=PAIRS):
    """the Markdown table lines, one row for each pair"""
    libraries = [(read_library(path), Path(path).name) for path in (ocels, kit)]
    rows = [["Ocels / kit cells"] + [title for title, _ in COLUMNS]]
    for pair in pairs:
        found = [measure(library, cell, label) for (library, label), cell in zip(libraries, pair)]
        rows.append([" / ".join(pair)] + [" / ".join(form.format(side[i]) for side in found)
                                          for i, (_, form) in enumerate(COLUMNS)])

    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    lines = ["| " + " | ".join(text.ljust(width) for text, width in zip(row, widths)) + " |" for row in rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare Ocels cells with the kit's standard cells from Liberty")
    parser.add_argument("--ocels", default=OCELS)
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)
    try:
        kit = args.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise KitError("PDK_ROOT is not set, give the kit Liberty file with --kit")
            kit = Path(os.environ["PDK_ROOT"]) / KIT
        print("\n".join(compare(args.ocels, kit)))
    except KitError as problem:
        print("error: " + " ".join(str(problem).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
