# ------------------------------------------------------------------------------
# hold_current.py    hold current from single-device off currents
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from command_bench import BenchError
from ocels.devices import SchematicError, read_schematic
from series_stack import Curve, bisect, table

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "hold_devices.sp"

# columns of each table the deck writes
TABLES = {"n_upper": ("v_mid", "i_mid", "i_high"),
          "n_lower": ("v_mid", "i_mid"),
          "p_upper": ("v_mid", "i_mid", "i_high"),
          "p_lower": ("v_mid", "i_mid", "i_high"),
          "n_gate":  ("v_gate", "i_gate"),
          "p_gate":  ("v_gate", "i_gate")}

# Device type and length in um of each table. The tables are of one finger
# 1 um wide and scale with each device's width. The pass devices' fingers of
# 0.98 um leak as the table does, but their shared drains have about two
# thirds of the junction that the scaling gives, which puts the hand sum some
# 2% high at the slow corner.
DEVICES = {"n_upper": ("sg13_hv_nmos", 0.45),
           "n_lower": ("sg13_hv_nmos", 0.45),
           "p_upper": ("sg13_hv_pmos", 4.00),
           "p_lower": ("sg13_hv_pmos", 4.00),
           "n_gate":  ("sg13_hv_nmos", 0.45),
           "p_gate":  ("sg13_hv_pmos", 0.40)}

SUPPLY = "VDDH"


@dataclass(frozen=True)
class Hold:
    high:  str          # slave node at VDDH
    paths: tuple        # off devices from a node at VDDH to one at 0 V, upper first


# Every device gated by the high node and in no path adds its gate current.
HOLD = {
    "LCRFF_X1": {1: Hold("sr", (("XP10", "XP11"), ("XN12", "XN13"), ("XN8", "XN9"))),
                 0: Hold("sl", (("XP12", "XP13"), ("XN10", "XN11"), ("XN6", "XN7")))},
}


# ------------------------------------------------------------------------------
# tables and devices
# ------------------------------------------------------------------------------
def curves(folder):
    """each current of each table against its swept node"""
    found = {}
    for name, columns in TABLES.items():
        read = table(Path(folder) / f"{name}.dat", columns)
        for column in columns[1:]:
            found[name, column] = Curve(read[columns[0]], read[column], f"{name}.dat")
    return found


def schematic_of(cell, path):
    try:
        return read_schematic(path, cell)
    except SchematicError as error:
        raise BenchError(str(error)) from None


def fitted(device, name):
    """the device's width in um, once its type and length are those of the table"""
    kind, length = DEVICES[name]
    if device.kind != kind or abs(device.length - length) > 1e-6:
        raise BenchError(f"{device.name} is {device.kind} of {device.length:g} um, "
                         f"the table {name} is {kind} of {length:g} um")
    return device.width


def position(device, place):
    return f"{device.polarity}_{place}"


# ------------------------------------------------------------------------------
# paths
# ------------------------------------------------------------------------------
def lone(found, device, width):
    """an off device from VDDH to 0 V, the upper table with its inner node at 0 V"""
    return width * found[position(device, "upper"), "i_high"](0.0)


def pair(found, upper, lower, widths, vddh):
    """VDDH current of two off devices in series, with the inner node where both carry one current"""
    name_upper, name_lower = position(upper, "upper"), position(lower, "lower")
    upper_width, lower_width = widths

    def excess(volts):
        return upper_width * found[name_upper, "i_mid"](volts) - lower_width * found[name_lower, "i_mid"](volts)

    inner   = bisect(excess, 0.0, vddh, f"{upper.name} and {lower.name} inner node")
    current = upper_width * found[name_upper, "i_high"](inner)
    if (name_lower, "i_high") in found:
        current += lower_width * found[name_lower, "i_high"](inner)
    return current


def joined(upper, lower, high):
    """the pair shares a node and its upper device reaches VDDH or the high node"""
    shared  = {upper.drain, upper.source} & {lower.drain, lower.source}
    reaches = {upper.drain, upper.source} & {SUPPLY, high}
    if not shared or not reaches:
        raise BenchError(f"{upper.name} and {lower.name} are not a pair from {high} or {SUPPLY}")


def value_current(found, schematic, hold, vddh):
    """VDDH current of one stored value, and each part of it"""
    parts, listed = {}, set()
    for path in hold.paths:
        devices = [schematic.device(name) for name in path]
        listed.update(path)
        if len(devices) == 1:
            (device,) = devices
            parts[device.name] = lone(found, device, fitted(device, position(device, "upper")))
        elif len(devices) == 2:
            upper, lower = devices
            joined(upper, lower, hold.high)
            widths = (fitted(upper, position(upper, "upper")), fitted(lower, position(lower, "lower")))
            parts[f"{upper.name}/{lower.name}"] = pair(found, upper, lower, widths, vddh)
        else:
            raise BenchError(f"{'/'.join(path)}: a hold path has one or two devices")

    for device in schematic.devices:
        if device.gate == hold.high and device.name not in listed:
            name = position(device, "gate")
            parts[f"{device.name} gate"] = fitted(device, name) * found[name, "i_gate"](vddh)
    return sum(parts.values()), parts


# ------------------------------------------------------------------------------
# hold current
# ------------------------------------------------------------------------------
def hold_current(folder, vddh, cell="LCRFF_X1", netlist=None):
    """VDDH current of each stored value and the standby power, from the tables in the folder"""
    if cell not in HOLD:
        raise BenchError(f"{cell}: no hold paths, only {', '.join(HOLD)}")
    netlist   = Path(netlist or ROOT / "cells" / cell / f"{cell}.spice")
    schematic = schematic_of(cell, netlist)
    found     = curves(folder)
    try:
        values = {value: value_current(found, schematic, hold, vddh) for value, hold in HOLD[cell].items()}
    except SchematicError as error:
        raise BenchError(str(error)) from None
    currents = {value: current for value, (current, _) in values.items()}
    return {"i_vddh":   currents,
            "parts":    {value: parts for value, (_, parts) in values.items()},
            "pvddh_pw": max(currents.values()) * vddh * 1e12}
