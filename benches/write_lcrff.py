# ------------------------------------------------------------------------------
# write_lcrff.py    LCRFF_X1 write ratio and transient write
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

from command_bench import BenchError, body, cell_ports, finite, ngspice, report, settings

CELL   = "LCRFF_X1"
PORTS  = ("D", "CLK", "Q", "VDD", "VDDH", "VSS")
HERE   = Path(__file__).resolve().parent

# The ratio copies sit in a deck of their own, because in the transient their
# 88 held devices would triple the time of every step.
DECKS = {
    "ratio": (HERE / "write_lcrff_ratio.sp", ("ratio", "i_pd_ua", "i_pu_ua", "master_v")),
    "pulse": (HERE / "write_lcrff_pulse.sp", ("written", "rise_delay", "fall_delay")),
}


def measure(folder, header, netlist):
    """both decks run on the netlist below the header text, and their figures"""
    ports = cell_ports(netlist, CELL, PORTS)
    if tuple(port.upper() for port in ports) != PORTS:
        raise BenchError(f"{netlist}: {CELL} has its ports in the order {' '.join(ports)}, not {' '.join(PORTS)}")
    found = {}
    for name, (deck, wanted) in DECKS.items():
        values = ngspice(folder, name, f"* write_lcrff {name}\n{header}.include {Path(netlist).resolve()}\n"
                                       f"{body(deck)}")
        finite(values, wanted, Path(folder) / f"{name}.log")
        found.update({key: values[key] for key in wanted})
    return found


def figures(run):
    return measure(run.folder, f".include {run.header.resolve()}\n", run.netlist)


if __name__ == "__main__":
    sys.exit(report(lambda environ: figures(settings(environ))))
