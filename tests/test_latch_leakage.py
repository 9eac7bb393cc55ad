# ------------------------------------------------------------------------------
# test_latch_leakage.py    LSUP_LO_X1 Liberty leakage against DC operating points
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from ocels.views.liberty import parse_file
from signoff_environment import environment

ROOT     = Path(__file__).resolve().parents[1]
NETLIST  = ROOT / "build" / "extracted" / "LSUP_LO_X1.spice"
LIBERTY  = {"typ":  ROOT / "lib" / "ocels_typ_1p20V_3p30V_25C.lib",
            "slow": ROOT / "lib" / "ocels_slow_1p08V_3p00V_125C.lib"}
AGREE    = 0.05

sys.path.insert(0, str(ROOT / "benches"))
import static_lsup_lo as bench  # noqa: E402
from command_bench import settings  # noqa: E402

# The characteriser takes a held state from a transient of 1 ms, and the
# static bench from its DC path, so the two are separate simulations.
STATES = {
    ("high", "open"):         "D&CLK&IQ",
    ("high", "closed_same"):  "D&!CLK&IQ",
    ("high", "closed_other"): "!D&!CLK&IQ",
    ("low",  "open"):         "!D&CLK&!IQ",
    ("low",  "closed_same"):  "!D&!CLK&!IQ",
    ("low",  "closed_other"): "D&!CLK&!IQ",
}


def liberty_leakage(path):
    """the leakage of LSUP_LO_X1 by state, in pW"""
    cell = parse_file(path).get_groups("cell", "LSUP_LO_X1")[0]
    return {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_held_and_open_states_agree_with_the_dc_path(tmp_path, corner):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make test builds it"
    run   = settings(environment(tmp_path, NETLIST, corner))
    ports = bench.cell_ports(run.netlist, bench.CELL, bench.NETS)
    table = liberty_leakage(LIBERTY[corner])
    assert sorted(table) == sorted(STATES.values())

    for written in ("high", "low"):
        points = bench.held_state(run, ports, written)
        for point in ("open", "closed_same", "closed_other"):
            currents = points[point].currents
            power = -(run.vdd * currents["VDD"] + run.vddh * currents["VDDH"]) * 1e12
            assert power == pytest.approx(table[STATES[written, point]], rel=AGREE), (written, point)
