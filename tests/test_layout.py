# ------------------------------------------------------------------------------
# test_layout.py    band and thick-oxide limits of the cell layouts
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from ocels import devices as devicelib
from ocels import template as t
from ocels.layout import CellLayout, hv_inverter

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    schematic = devicelib.read_schematic(CASES / "stacked_pair.spice", "STACKED_PAIR")
    folder = tmp_path_factory.mktemp("devices")
    devicelib.generate(schematic.devices, folder)
    return schematic, folder


def fresh(pair):
    schematic, folder = pair
    cell = CellLayout("STACKED_PAIR", 6, schematic, folder)
    cell.template()
    return cell


# ------------------------------------------------------------------------------
# stacked gates
# ------------------------------------------------------------------------------
def test_stack_gap_at_limit(pair):
    stage = hv_inverter(fresh(pair), "XN_STACK", "XP_WIDE", 1.605)
    assert stage.pmos.activ.bottom - stage.nmos.activ.top == pytest.approx(t.HV_GATE_STACK_GAP)


def test_stack_gap_just_short(pair):
    with pytest.raises(ValueError, match="pSD.i1"):
        hv_inverter(fresh(pair), "XN_STACK", "XP_WIDE", 1.605, nmos_top=1.615)


# ------------------------------------------------------------------------------
# band limits
# ------------------------------------------------------------------------------
def test_widest_pmos_fills_band_n33(pair):
    stage = hv_inverter(fresh(pair), "XN_STACK", "XP_WIDE", 1.605)
    assert stage.pmos.activ.bottom == pytest.approx(2.41)
    assert stage.pmos.activ.top == pytest.approx(3.59)


def test_pmos_just_past_band_n33(pair):
    with pytest.raises(ValueError, match="leaves band N33"):
        hv_inverter(fresh(pair), "XN_STACK", "XP_OVER", 1.605)


def test_widest_nmos_alone_fills_band_p1(pair):
    stage = hv_inverter(fresh(pair), "XN_WIDE", "XP_SHORT", 1.605, nmos_top=1.79, pmos_bottom=2.59)
    assert stage.nmos.activ.bottom == pytest.approx(0.77)
    assert stage.nmos.activ.top == pytest.approx(1.79)


def test_nmos_just_past_band_p1(pair):
    with pytest.raises(ValueError, match="leaves band P1"):
        hv_inverter(fresh(pair), "XN_OVER", "XP_SHORT", 1.605, nmos_top=1.795, pmos_bottom=2.595)


def test_nmos_just_below_thick_oxide_inset(pair):
    with pytest.raises(ValueError, match="leaves band P1"):
        hv_inverter(fresh(pair), "XN_WIDE", "XP_SHORT", 1.605, nmos_top=1.785, pmos_bottom=2.59)


def test_unknown_device(pair):
    with pytest.raises(devicelib.SchematicError, match="no device XN_NONE"):
        hv_inverter(fresh(pair), "XN_NONE", "XP_WIDE", 1.605)


def test_device_not_generated(pair, tmp_path):
    schematic, _ = pair
    cell = CellLayout("STACKED_PAIR", 6, schematic, tmp_path)
    with pytest.raises(FileNotFoundError, match="not generated"):
        cell.place("XN_STACK", 1.605, 1.19)


# ------------------------------------------------------------------------------
# thick-oxide inset
# ------------------------------------------------------------------------------
def test_thick_oxide_at_inset(pair):
    cell = fresh(pair)
    cell.thick_oxide(t.TGO_INSET, t.ROW_HEIGHT - t.TGO_INSET)


@pytest.mark.parametrize("edges", [
    {"bottom": t.TGO_INSET - 0.005, "top": 3.93},
    {"bottom": t.TGO_INSET, "top": t.ROW_HEIGHT - t.TGO_INSET + 0.005},
    {"bottom": t.TGO_INSET, "top": 3.93, "left": t.TGO_INSET - 0.005},
    {"bottom": t.TGO_INSET, "top": 3.93, "right": 2.88 - t.TGO_INSET + 0.005},
])
def test_thick_oxide_just_past_inset(pair, edges):
    with pytest.raises(ValueError, match="ThickGateOx must stay"):
        fresh(pair).thick_oxide(**edges)
