# ------------------------------------------------------------------------------
# liberty.py    Liberty library from characterisation results
# ------------------------------------------------------------------------------
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from ocels.library import GROUND, POWER, SUPPLY_MAXIMUM, SUPPLY_MINIMUM

DELAY_TEMPLATE       = "delay_5x5"
ENERGY_TEMPLATE      = "energy_5x5"
CONSTRAINT_TEMPLATE  = "constraint_3x3"
PULSE_TEMPLATE       = "pulse_width_3"
VARIABLES            = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
PULSE_VARIABLE       = "related_pin_transition"

# A level shifter names VDD as its main rail, since VDD is the Metal1 rail of
# every row and VDDH runs on a track of its own.
MAIN_RAIL = "VDD"

# The state is kept in the slave on the backup supply while the clock is held
# inactive and VDD is off. No pin saves or restores it, so no retention_pin.
RETENTION_STYLE = "slave_on_backup"


class LibertyError(Exception):
    pass


def parse_file(path, error=LibertyError):
    """the parsed library, or the caller's error saying why it cannot be had"""
    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot read the Liberty file ({problem})") from None
    except Exception as problem:
        raise error(f"{path}: cannot parse the Liberty file ({problem})") from None


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values):
    return EscapedString(", ".join(number(value) for value in values))


def quoted(text):
    return EscapedString(text)


def group(name, args=None, attributes=(), groups=()):
    return Group(name, list(args or []), [Attribute(key, value) for key, value in attributes], list(groups))


def level_name(supply, direction):
    return f"{supply.lower()}_{direction}"


# ------------------------------------------------------------------------------
# library header
# ------------------------------------------------------------------------------
def header(corner, slews, loads, constraint_slews=None, pulse_slews=None):
    attributes = [
        ("technology",                   ["cmos"]),
        ("delay_model",                  "table_lookup"),
        ("time_unit",                    quoted("1ns")),
        ("voltage_unit",                 quoted("1V")),
        ("current_unit",                 quoted("1uA")),
        ("pulling_resistance_unit",      quoted("1kohm")),
        ("leakage_power_unit",           quoted("1pW")),
        ("capacitive_load_unit",         ["1", "pf"]),
        ("input_threshold_pct_rise",     50),
        ("input_threshold_pct_fall",     50),
        ("output_threshold_pct_rise",    50),
        ("output_threshold_pct_fall",    50),
        ("slew_lower_threshold_pct_rise", 20),
        ("slew_lower_threshold_pct_fall", 20),
        ("slew_upper_threshold_pct_rise", 80),
        ("slew_upper_threshold_pct_fall", 80),
        ("slew_derate_from_library",     1),
        ("nom_process",                  1),
        ("nom_temperature",              number(corner.temp)),
        ("nom_voltage",                  number(corner.vdd)),
        ("default_cell_leakage_power",   0),
        ("default_fanout_load",          1),
        ("default_inout_pin_cap",        0),
        ("default_input_pin_cap",        0),
        ("default_output_pin_cap",       0),
        ("default_max_transition",       number(max(slews))),
        ("default_operating_conditions", corner.library),
    ]
    attributes += [("voltage_map", [net, number(corner.supply(net))]) for net in (*POWER, GROUND)]

    groups = [group("operating_conditions", [corner.library],
                    [("process", 1), ("temperature", number(corner.temp)), ("voltage", number(corner.vdd))])]
    for net in POWER:
        level = number(corner.supply(net))
        groups.append(group("input_voltage", [level_name(net, "input")],
                            [("vil", 0), ("vih", level), ("vimin", 0), ("vimax", level)]))
        groups.append(group("output_voltage", [level_name(net, "output")],
                            [("vol", 0), ("voh", level), ("vomin", 0), ("vomax", level)]))
    for kind, name in (("lu_table_template", DELAY_TEMPLATE), ("power_lut_template", ENERGY_TEMPLATE)):
        groups.append(group(kind, [name], [("variable_1", VARIABLES[0]), ("variable_2", VARIABLES[1]),
                                           ("index_1", [row(slews)]), ("index_2", [row(loads)])]))
    if constraint_slews:
        constrained, clocked = constraint_slews
        groups.append(group("lu_table_template", [CONSTRAINT_TEMPLATE],
                            [("variable_1", CONSTRAINT_VARIABLES[0]), ("variable_2", CONSTRAINT_VARIABLES[1]),
                             ("index_1", [row(constrained)]), ("index_2", [row(clocked)])]))
    if pulse_slews:
        groups.append(group("lu_table_template", [PULSE_TEMPLATE],
                            [("variable_1", PULSE_VARIABLE), ("index_1", [row(pulse_slews)])]))
    return attributes, groups


# ------------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------------
def table(kind, template, slews, loads, values):
    return group(kind, [template], [("index_1", [row(slews)]), ("index_2", [row(loads)]),
                                    ("values", [row(line) for line in values])])


def pg_pins(ports, shifter=False, backup=None):
    for net in (*POWER, GROUND):
        if net in ports:
            kind = "primary_ground" if net == GROUND else "backup_power" if net == backup else "primary_power"
            attributes = [("pg_type", kind), ("voltage_name", quoted(net))]
            if shifter and net == MAIN_RAIL:
                attributes.append(("std_cell_main_rail", "true"))
            yield group("pg_pin", [net], attributes)


def data_pins(cell):
    """the inputs that a level shifter carries across, which for a latch is its data input alone"""
    if cell.latch:
        return [cell.latch.data_in]
    return [pin.name for pin in cell.inputs]


def constraint_group(constraint):
    tables = [table(kind, CONSTRAINT_TEMPLATE, constraint.constrained, constraint.clocked,
                    constraint.tables[kind])
              for kind in ("rise_constraint", "fall_constraint")]
    return group("timing", [], [("related_pin", quoted(constraint.related)),
                                ("timing_type", constraint.kind)], tables)


def pulse_group(pulse):
    tables = [group(kind, [PULSE_TEMPLATE], [("index_1", [row(pulse.slews)]), ("values", [row(values)])])
              for kind, values in pulse.tables.items()]
    return group("timing", [], [("related_pin", quoted(pulse.pin)), ("timing_type", pulse.kind)], tables)


def input_pin(pin, result):
    cell = result.cell
    rise, fall = result.capacitance[pin.name]
    attributes = [("direction", "input")]
    if cell.latch and pin.name == cell.latch.enable.lstrip("!"):
        attributes.append(("clock", "true"))
    if cell.flip_flop and pin.name == cell.flip_flop.clocked_on.lstrip("!"):
        attributes.append(("clock", "true"))
    attributes += [
        ("related_power_pin",  pin.supply),
        ("related_ground_pin", GROUND),
        ("input_voltage",      level_name(pin.supply, "input")),
        ("capacitance",        number((rise + fall) / 2)),
        ("rise_capacitance",   number(rise)),
        ("fall_capacitance",   number(fall)),
        ("max_transition",     number(max(result.slews))),
    ]
    if cell.level_shifter and pin.name in data_pins(cell):
        attributes.append(("level_shifter_data_pin", "true"))
    groups  = [constraint_group(constraint) for constraint in result.constraints if constraint.pin == pin.name]
    groups += [pulse_group(pulse) for pulse in result.pulses if pulse.pin == pin.name]
    return group("pin", [pin.name], attributes, groups)


def output_pin(pin, result):
    attributes = [
        ("direction",          "output"),
        ("function",           quoted(pin.function)),
        ("related_power_pin",  pin.supply),
        ("related_ground_pin", GROUND),
        ("output_voltage",     level_name(pin.supply, "output")),
    ]
    if result.cell.backup_power:
        attributes.append(("power_down_function", quoted(power_down(pin))))
    arcs = [arc for arc in result.tables if arc.output == pin.name]
    if arcs:
        attributes.append(("max_capacitance", number(max(result.loads))))

    groups = []
    for arc in arcs:
        timing = [table(kind, DELAY_TEMPLATE, result.slews, result.loads, arc.tables[kind])
                  for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
        groups.append(group("timing", [], [("related_pin", quoted(arc.pin)), ("timing_sense", arc.sense),
                                           ("timing_type", arc.kind)], timing))
        energy = [table(kind, ENERGY_TEMPLATE, result.slews, result.loads, arc.tables[kind])
                  for kind in ("rise_power", "fall_power")]
        groups.append(group("internal_power", [], [("related_pin", quoted(arc.pin))], energy))
    return group("pin", [pin.name], attributes, groups)


# ------------------------------------------------------------------------------
# level shifters
# ------------------------------------------------------------------------------
def one_supply(cell, pins, side):
    supplies = sorted({pin.supply for pin in pins})
    if len(supplies) != 1:
        found = ", ".join(supplies) or "none"
        raise LibertyError(f"{cell.name}: a level shifter needs one {side} supply, it has {found}")
    return supplies[0]


def shifter_attributes(cell):
    """is_level_shifter and the input and output supply ranges of the cell"""
    incoming = one_supply(cell, cell.inputs, "input")
    outgoing = one_supply(cell, cell.outputs, "output")
    if SUPPLY_MAXIMUM[incoming] == SUPPLY_MAXIMUM[outgoing]:
        raise LibertyError(f"{cell.name}: input and output are both on {incoming}, so nothing is shifted")
    kind = "LH" if SUPPLY_MAXIMUM[incoming] < SUPPLY_MAXIMUM[outgoing] else "HL"
    return [
        ("is_level_shifter",     "true"),
        ("level_shifter_type",   kind),
        ("input_voltage_range",  [number(SUPPLY_MINIMUM[incoming]), number(SUPPLY_MAXIMUM[incoming])]),
        ("output_voltage_range", [number(SUPPLY_MINIMUM[outgoing]), number(SUPPLY_MAXIMUM[outgoing])]),
    ]


# ------------------------------------------------------------------------------
# retention
# ------------------------------------------------------------------------------
def power_down(pin):
    """the supply states in which an output is not driven, its own supply or ground off"""
    return f"!{pin.supply} + {GROUND}"


def retention_attributes(cell, ports):
    """retention_cell, for a cell whose state lives on a backup supply while its main supply is off"""
    if not cell.flip_flop:
        raise LibertyError(f"{cell.name}: a backup supply without a flip-flop is not handled")
    if cell.backup_power not in ports or cell.backup_power == GROUND:
        raise LibertyError(f"{cell.name}: backup supply {cell.backup_power} is no power port of the cell")
    driven = sorted({pin.supply for pin in cell.pins} & {cell.backup_power})
    if driven:
        raise LibertyError(f"{cell.name}: a pin is related to the backup supply {driven[0]}, which only holds "
                           f"the state")
    return [("retention_cell", quoted(RETENTION_STYLE))]


# ------------------------------------------------------------------------------
# cell group
# ------------------------------------------------------------------------------
def cell_group(result, ports):
    cell = result.cell
    mean = sum(value for _, value in result.leakage) / len(result.leakage)
    attributes = [("area", number(result.area)), ("cell_leakage_power", number(mean))]
    if cell.physical:
        attributes += [("dont_touch", "true"), ("dont_use", "true")]
    if cell.filler:
        attributes.append(("is_filler_cell", "true"))
    if cell.level_shifter:
        attributes += shifter_attributes(cell)
    if cell.backup_power:
        attributes += retention_attributes(cell, ports)

    groups = list(pg_pins(ports, cell.level_shifter, cell.backup_power))
    if cell.inputs:
        for state, value in result.leakage:
            groups.append(group("leakage_power", [], [("value", number(value)), ("when", quoted(state))]))
    groups += [input_pin(pin, result) for pin in cell.inputs]
    groups += [output_pin(pin, result) for pin in cell.outputs]
    if cell.latch:
        groups.append(group("latch", [cell.latch.state, cell.latch.inverse],
                            [("enable", quoted(cell.latch.enable)), ("data_in", quoted(cell.latch.data_in))]))
    if cell.flip_flop:
        groups.append(group("ff", [cell.flip_flop.state, cell.flip_flop.inverse],
                            [("clocked_on", quoted(cell.flip_flop.clocked_on)),
                             ("next_state", quoted(cell.flip_flop.next_state))]))
    return group("cell", [cell.name], attributes, groups)


# ------------------------------------------------------------------------------
# file
# ------------------------------------------------------------------------------
def constraint_grid(results):
    """the one index pair of every constraint table, or None where the library has none"""
    grids = {(constraint.constrained, constraint.clocked) for result in results
             for constraint in result.constraints}
    if len(grids) > 1:
        raise LibertyError(f"constraint tables on {len(grids)} different grids, one template is written")
    return grids.pop() if grids else None


def pulse_grid(results):
    """the one index of every pulse width table, or None where the library has none"""
    grids = {pulse.slews for result in results for pulse in result.pulses}
    if len(grids) > 1:
        raise LibertyError(f"pulse width tables on {len(grids)} different grids, one template is written")
    return grids.pop() if grids else None


def write(path, corner, results, ports, source):
    slews = results[0].slews
    loads = results[0].loads
    attributes, groups = header(corner, slews, loads, constraint_grid(results), pulse_grid(results))
    groups += [cell_group(result, ports[result.cell.name]) for result in results]
    library = group("library", [corner.library], attributes, groups)

    rule   = "/* " + "-" * 76 + " */"
    banner = [rule,
              f"/* {corner.library}.lib    Ocels cells at the {corner.name} corner".ljust(80) + " */",
              rule,
              f"/* Generated by ocels.characterize from {source}.".ljust(80) + " */",
              ""]
    path.write_text("\n".join(banner) + str(library) + "\n")
