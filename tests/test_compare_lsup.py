# ------------------------------------------------------------------------------
# test_compare_lsup.py    LSUP_LO_X1 beside LSUP_XC_X1 against Liberty
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from liberty_point import bilinear
from signoff_environment import corner

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "benches" / "compare_lsup.sp"
EXTRACTED = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("LSUP_LO_X1", "LSUP_XC_X1")}
LIBERTY   = ROOT / "lib" / "ocels_typ_1p20V_3p30V_25C.lib"

# Liberty point of the deck's 50 ps input ramp and 10 fF load, in ns and pF
SLEW      = 0.03
LOAD      = 0.01
TOLERANCE = 0.10

# The deck's energy includes the load's charge on a rising output, which
# Liberty's internal energy leaves out.
LOAD_ENERGY_FJ = LOAD * 1e3 * 3.3 ** 2

CELLS = {"lo": ("LSUP_LO_X1", "Q", "D"), "xc": ("LSUP_XC_X1", "Y", "A")}

sys.path.insert(0, str(DECK.parent))
from command_bench import ngspice  # noqa: E402


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    for path in EXTRACTED.values():
        assert path.is_file(), f"{path} is missing; make test builds it"
    found  = corner("typ")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = (f"* compare_lsup at typ\n"
            f".lib {models / 'cornerMOSlv.lib'} mos_{found['process']}\n"
            f".lib {models / 'cornerMOShv.lib'} mos_{found['process']}\n"
            f".temp {found['temp']}\n"
            f".param vdd={found['vdd']} vddh={found['params']['vddh']}\n" +
            "".join(f".include {path}\n" for path in EXTRACTED.values()) +
            DECK.read_text().split("\n", 1)[1])
    return ngspice(tmp_path_factory.mktemp("compare"), "compare", text)


# ------------------------------------------------------------------------------
# Liberty at the deck's point
# ------------------------------------------------------------------------------
def related(groups, pin):
    found = [group for group in groups if str(group["related_pin"]).strip('"') == pin]
    assert len(found) == 1
    return found[0]


def liberty(prefix):
    cell, output, data = CELLS[prefix]
    pin = parse_liberty(LIBERTY.read_text()).get_group("cell", cell).get_group("pin", output)
    timing = related(pin.get_groups("timing"), data)
    power  = related(pin.get_groups("internal_power"), data)
    return {"rise_ns": bilinear(timing.get_group("cell_rise"), SLEW, LOAD),
            "fall_ns": bilinear(timing.get_group("cell_fall"), SLEW, LOAD),
            "rise_fj": bilinear(power.get_group("rise_power"), SLEW, LOAD) * 1e3 + LOAD_ENERGY_FJ,
            "fall_fj": bilinear(power.get_group("fall_power"), SLEW, LOAD) * 1e3}


# ------------------------------------------------------------------------------
# second method
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("prefix", list(CELLS))
@pytest.mark.parametrize("figure", ["rise_ns", "fall_ns", "rise_fj", "fall_fj"])
def test_deck_agrees_with_liberty(typical, prefix, figure):
    assert typical[f"{prefix}_{figure}"] == pytest.approx(liberty(prefix)[figure], rel=TOLERANCE)


@pytest.mark.parametrize("prefix", list(CELLS))
def test_edges_differ_beyond_the_tolerance(typical, prefix):
    for kind in ("ns", "fj"):
        rise, fall = typical[f"{prefix}_rise_{kind}"], typical[f"{prefix}_fall_{kind}"]
        assert abs(rise - fall) > 2 * TOLERANCE * max(rise, fall)


def test_fall_ratio_is_the_quotient_of_the_fall_delays(typical):
    assert typical["fall_ratio"] == pytest.approx(typical["lo_fall_ns"] / typical["xc_fall_ns"], rel=1e-5)
