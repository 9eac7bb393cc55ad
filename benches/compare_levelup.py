# ------------------------------------------------------------------------------
# compare_levelup.py    LSUP_XC_X1 beside the kit's sg13g2_LevelUp
# ------------------------------------------------------------------------------
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
from command_bench import BenchError, cell_ports, finite, kit_root, lef_area, ngspice, report, settings

CELL     = "LSUP_XC_X1"
KIT_CELL = "sg13g2_LevelUp"
LEF      = Path("cells") / CELL / f"{CELL}.lef"

# Each cell has its own sources, so every supply current and input charge is its own.
NETS = {
    "xc":  (CELL,     {"A": "xc_a",  "Y": "xc_y",  "VDD": "xc_vdd",  "VDDH":  "xc_vddh",  "VSS": "0"}),
    "kit": (KIT_CELL, {"I": "kit_a", "O": "kit_y", "VDD": "kit_vdd", "IOVDD": "kit_vddh", "VSS": "0"}),
}
SUPPLIES = ("vdd", "vddh")
STATES   = {"a0": False, "a1": True}
EDGES    = ("rise", "fall")
MEASURED = ("a50", "y50", "y20", "y80", "q", "end")

# input ramp and phases in ns, load in fF
START    = 1.0
RAMP     = 0.05
PHASE    = 20.0
STOP     = START + 2 * PHASE
STEP     = 0.002
LOAD     = 10.0

# The characteriser's solver options, so that the delays compare with the Liberty.
OPTIONS  = "method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7"

# shares of the swing
DELAY_THRESHOLD = 0.5
SLEW_LOWER      = 0.2
SLEW_UPPER      = 0.8
SETTLED         = 0.02



@dataclass(frozen=True)
class Kit:
    netlist: Path
    gds:     Path


# ------------------------------------------------------------------------------
# kit cell and areas
# ------------------------------------------------------------------------------
def kit_files(environ):
    base  = kit_root(environ)
    found = Kit(netlist=base / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi",
                gds=base / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds")
    for path in (found.netlist, found.gds):
        if not path.is_file():
            raise BenchError(f"{path}: no such kit file")
    return found


def gds_area(path, cell=KIT_CELL):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BenchError(f"{path}: cannot read the layout ({error})") from None
    top = layout.cell(cell)
    if top is None or top.bbox().empty():
        raise BenchError(f"{path}: no cell {cell} with shapes")
    box = top.dbbox()
    return box.width() * box.height()


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def measured(side, edge, what):
    return f"{side}_{edge}_{what}"


def current(side, supply, state):
    return f"{side}_{supply}_{state}"


def wanted():
    """every value that one run must print"""
    names = [current(side, supply, state) for side in NETS for state in STATES for supply in SUPPLIES]
    names += [measured(side, edge, what) for side in NETS for edge in EDGES for what in MEASURED]
    return names


def wave(vdd):
    """A rises at START and falls one phase later, each in RAMP from 0 to 100 %"""
    corners = [(0, 0), (START, 0), (START + RAMP, vdd), (START + PHASE, vdd), (START + PHASE + RAMP, 0)]
    return "dc 0 pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in corners) + ")"


def operating_point(state, vdd):
    lines = [f"alter v{side}_a dc = {vdd if STATES[state] else 0:.6g}" for side in NETS]
    lines.append("op")
    names = []
    for side in NETS:
        for supply in SUPPLIES:
            names.append(current(side, supply, state))
            lines.append(f"let {names[-1]} = i(v{side}_{supply})")
    lines.append(f"print {' '.join(names)}")
    return lines


def measures(side, vdd, vddh):
    edges = {"rise": (START, START + PHASE), "fall": (START + PHASE, STOP)}
    lines = []
    for edge, (begin, end) in edges.items():
        a50, y50, y20, y80, charge, level = (measured(side, edge, what) for what in MEASURED)
        lines += [f"meas tran {a50} when v({side}_a)={DELAY_THRESHOLD * vdd:.6g} {edge}=1",
                  f"meas tran {y50} when v({side}_y)={DELAY_THRESHOLD * vddh:.6g} {edge}=1",
                  f"meas tran {y20} when v({side}_y)={SLEW_LOWER * vddh:.6g} {edge}=1",
                  f"meas tran {y80} when v({side}_y)={SLEW_UPPER * vddh:.6g} {edge}=1",
                  f"meas tran {charge} integ i(v{side}_a) from={begin:.6g}n to={end:.6g}n",
                  f"meas tran {level} find v({side}_y) at={end - STEP:.6g}n"]
    return lines


def deck(run, kit, ports):
    lines = [f"* compare_levelup {run.corner}, {CELL} and {KIT_CELL}",
             f".include {run.header.resolve()}",
             f".include {run.netlist.resolve()}",
             f".include {kit.netlist}"]
    for side, (cell, nets) in NETS.items():
        lines += ["",
                  f"x{side} {' '.join(nets[port.upper()] for port in ports[side])} {cell}",
                  f"v{side}_vdd  {side}_vdd  0 {run.vdd:.6g}",
                  f"v{side}_vddh {side}_vddh 0 {run.vddh:.6g}",
                  f"v{side}_a    {side}_a    0 {wave(run.vdd)}",
                  f"c{side}_y    {side}_y    0 {LOAD:g}f"]

    # The input sources carry a DC value for the two operating points, which
    # the transient ignores in favour of the waveform at time zero.
    lines += ["", f".option {OPTIONS}", ".control"]
    for state in STATES:
        lines += operating_point(state, run.vdd)
    lines.append(f"tran {STEP:g}n {STOP:g}n 0 {STEP:g}n")
    for side in NETS:
        lines += measures(side, run.vdd, run.vddh)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def settled(values, vddh, where):
    """each output ends its phase at the rail that the edge drove it to"""
    for side, (cell, _) in NETS.items():
        for edge, rail in zip(EDGES, (vddh, 0.0)):
            level = values[measured(side, edge, "end")]
            if abs(level - rail) > SETTLED * vddh:
                raise BenchError(f"{where}: {cell} output is at {level:.4g} V at the end of the {edge}, "
                                 f"not within {SETTLED:.0%} of VDDH from {rail:g} V")


def figures(values, vdd, vddh, xc_area, kit_area, where="ngspice"):
    finite(values, wanted(), where)
    settled(values, vddh, where)

    found = {}
    for side, (cell, _) in NETS.items():
        for edge in EDGES:
            delay = values[measured(side, edge, "y50")] - values[measured(side, edge, "a50")]
            if delay <= 0:
                raise BenchError(f"{where}: {cell} output crosses half VDDH before its input "
                                 f"crosses half VDD on the {edge}")
            found[f"{side}_{edge}_ns"] = delay * 1e9
    for side in NETS:
        for edge in EDGES:
            slew = values[measured(side, edge, "y80")] - values[measured(side, edge, "y20")]
            found[f"{side}_{edge}_slew_ns"] = abs(slew) * 1e9
    for side in NETS:
        for state in STATES:
            for supply in SUPPLIES:
                found[f"{side}_{supply}_{state}_na"] = abs(values[current(side, supply, state)]) * 1e9
    for side in NETS:
        for edge in EDGES:
            found[f"{side}_cin_{edge}_ff"] = abs(values[measured(side, edge, "q")]) / vdd * 1e15

    found["xc_area_um2"]  = xc_area
    found["kit_area_um2"] = kit_area
    found["rise_ratio"]   = found["xc_rise_ns"] / found["kit_rise_ns"]
    found["fall_ratio"]   = found["xc_fall_ns"] / found["kit_fall_ns"]
    found["area_ratio"]   = xc_area / kit_area
    return found


def compare(run, kit):
    ports = {"xc": cell_ports(run.netlist, *NETS["xc"]), "kit": cell_ports(kit.netlist, *NETS["kit"])}
    areas = lef_area(LEF, CELL), gds_area(kit.gds)
    values = ngspice(run.folder, "compare", deck(run, kit, ports))
    return figures(values, run.vdd, run.vddh, *areas, where=run.folder / "compare.log")


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(environ=None):
    return report(lambda found: compare(settings(found), kit_files(found)), environ)


if __name__ == "__main__":
    sys.exit(main())
