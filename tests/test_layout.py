# ------------------------------------------------------------------------------
# test_layout.py    band and thick-oxide limits of the cell layouts
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from ocels import devices as devicelib
from ocels import template as t
import klayout.db as db

from ocels.layout import GATE_TO_ACTIV, LAYERS, CellLayout, LayoutError, hv_inverter
from ocels.template import CONTACT_SIZE

CASES = Path(__file__).resolve().parent / "cases"


def generated(tmp_path_factory, case, cell):
    schematic = devicelib.read_schematic(CASES / case, cell)
    folder = tmp_path_factory.mktemp("devices")
    devicelib.generate(schematic.devices, folder)
    return schematic, folder


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return generated(tmp_path_factory, "stacked_pair.spice", "STACKED_PAIR")


@pytest.fixture(scope="module")
def mixed(tmp_path_factory):
    return generated(tmp_path_factory, "mixed_oxide.spice", "MIXED_OXIDE")


@pytest.fixture(scope="module")
def widths(tmp_path_factory):
    return generated(tmp_path_factory, "chained_widths.spice", "CHAINED_WIDTHS")


def fresh(pair, sites=6):
    schematic, folder = pair
    cell = CellLayout(schematic.cell, sites, schematic, folder)
    cell.template()
    return cell


def oxide_boxes(cell):
    region = db.Region(cell.cell.shapes(cell.layout.layer(*LAYERS["ThickGateOx"]))).merged()
    return [polygon.bbox().to_dtype(cell.layout.dbu) for polygon in region.each()]


# ------------------------------------------------------------------------------
# stacked gates
# ------------------------------------------------------------------------------
def test_stack_gap_at_limit(pair):
    stage = hv_inverter(fresh(pair), "XN_STACK", "XP_WIDE", 1.605)
    assert stage.pmos.activ.bottom - stage.nmos.activ.top == pytest.approx(t.HV_GATE_STACK_GAP)


def test_stack_gap_just_short(pair):
    with pytest.raises(LayoutError, match="pSD.i1"):
        hv_inverter(fresh(pair), "XN_STACK", "XP_WIDE", 1.605, nmos_top=1.615)


# ------------------------------------------------------------------------------
# band limits
# ------------------------------------------------------------------------------
def test_widest_pmos_fills_band_n33(pair):
    stage = hv_inverter(fresh(pair), "XN_STACK", "XP_WIDE", 1.605)
    assert stage.pmos.activ.bottom == pytest.approx(2.41)
    assert stage.pmos.activ.top == pytest.approx(3.59)


def test_pmos_just_past_band_n33(pair):
    with pytest.raises(LayoutError, match="leaves band N33"):
        hv_inverter(fresh(pair), "XN_STACK", "XP_OVER", 1.605)


def test_widest_nmos_alone_fills_band_p1(pair):
    stage = hv_inverter(fresh(pair), "XN_WIDE", "XP_SHORT", 1.605, nmos_top=1.79, pmos_bottom=2.59)
    assert stage.nmos.activ.bottom == pytest.approx(0.77)
    assert stage.nmos.activ.top == pytest.approx(1.79)


def test_nmos_just_past_band_p1(pair):
    with pytest.raises(LayoutError, match="leaves band P1"):
        hv_inverter(fresh(pair), "XN_OVER", "XP_SHORT", 1.605, nmos_top=1.795, pmos_bottom=2.595)


def test_nmos_just_below_thick_oxide_inset(pair):
    with pytest.raises(LayoutError, match="leaves band P1"):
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
# thick-oxide band
# ------------------------------------------------------------------------------
def test_band_in_every_cell():
    cell = CellLayout("FILL", 1)
    cell.template()
    assert oxide_boxes(cell) == [db.DBox(-0.19, 0.43, 0.67, 3.93)]


def test_band_edges_keep_the_rules():
    assert 2 * t.TGO_BAND_BOTTOM == pytest.approx(t.TGO_SPACE)
    assert t.TGO_BAND_TOP == pytest.approx(t.N33_PMOS_TOP + t.TGO_GATE_ENCLOSE)
    assert t.P1_NMOS_BOTTOM == pytest.approx(0.77)
    assert t.P2_NMOS_BOTTOM == pytest.approx(4.27)


def test_band_takes_a_stage(pair, tmp_path):
    cell = fresh(pair)
    hv_inverter(cell, "XN_STACK", "XP_WIDE", 1.605)
    assert cell.write(tmp_path / "STACKED_PAIR.gds").is_file()


# ------------------------------------------------------------------------------
# thick pMOS region on VDD
# ------------------------------------------------------------------------------
def test_vdd_region_at_limits(mixed):
    cell = fresh(mixed)
    cell.vdd_thick_oxide(t.N12_TGO_INSET, cell.width - t.N12_TGO_INSET)
    assert db.DBox(0.43, 4.79, 2.45, 7.13) in oxide_boxes(cell)


@pytest.mark.parametrize("edges, rule", [
    ({"left": 0.425, "right": 2.45}, "cell sides"),
    ({"left": 0.43, "right": 2.455}, "cell sides"),
    ({"left": 0.43, "right": 2.45, "bottom": 4.785}, "above the band"),
    ({"left": 0.43, "right": 2.45, "top": 7.135}, "VDD tie strip"),
])
def test_vdd_region_just_past_limits(mixed, edges, rule):
    with pytest.raises(LayoutError, match=rule):
        fresh(mixed).vdd_thick_oxide(**edges)


def test_thick_pmos_on_vdd_in_its_region(mixed, tmp_path):
    cell = fresh(mixed)
    cell.vdd_thick_oxide(0.43, 2.45)
    cell.place("XP_THICK", 1.44, t.N12_HV_PMOS_BOTTOM + 0.39)
    cell.write(tmp_path / "MIXED_OXIDE.gds")


# ------------------------------------------------------------------------------
# oxide refusals
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("device, y", [("XN_THIN", 1.20), ("XN_THIN", 3.00), ("XP_THIN", 3.60)])
def test_thin_device_in_band_p1_or_n33(mixed, device, y):
    with pytest.raises(LayoutError, match=f"{device} is a thin-oxide device and cannot sit in band P1 or N33"):
        fresh(mixed).place(device, 1.44, y)


def test_thin_nmos_in_its_window(mixed, tmp_path):
    cell = fresh(mixed)
    cell.place("XN_THIN", 1.44, t.P2_NMOS_BOTTOM + 0.25)
    cell.write(tmp_path / "MIXED_OXIDE.gds")


def test_activ_across_band_edge(pair, tmp_path):
    cell = fresh(pair)
    cell.place("XP_SHORT", 1.44, t.TGO_BAND_TOP)
    with pytest.raises(LayoutError, match="XP_SHORT crosses a ThickGateOx edge"):
        cell.write(tmp_path / "STACKED_PAIR.gds")


def test_activ_across_vdd_region_edge(mixed, tmp_path):
    cell = fresh(mixed)
    cell.vdd_thick_oxide(0.43, 2.45, top=6.50)
    cell.place("XP_THICK", 1.44, 6.50)
    with pytest.raises(LayoutError, match="XP_THICK crosses a ThickGateOx edge"):
        cell.write(tmp_path / "MIXED_OXIDE.gds")


def test_tie_across_band_edge(tmp_path):
    cell = CellLayout("FILL", 1)
    cell.template()
    cell.tie(0.24, t.TGO_BAND_TOP)
    with pytest.raises(LayoutError, match=r"the Activ at \(0.240, 3.930\) crosses"):
        cell.write(tmp_path / "FILL.gds")


def test_thick_pmos_on_vdd_without_region(mixed, tmp_path):
    cell = fresh(mixed)
    cell.place("XP_THICK", 1.44, t.N12_HV_PMOS_BOTTOM + 0.39)
    with pytest.raises(LayoutError, match="XP_THICK is a thick-oxide device outside ThickGateOx"):
        cell.write(tmp_path / "MIXED_OXIDE.gds")


def test_thin_pmos_under_vdd_region(mixed, tmp_path):
    cell = fresh(mixed)
    cell.vdd_thick_oxide(0.43, 2.45)
    cell.place("XP_THIN", 1.44, 6.50)
    with pytest.raises(LayoutError, match="XP_THIN is a thin-oxide device under ThickGateOx"):
        cell.write(tmp_path / "MIXED_OXIDE.gds")


# ------------------------------------------------------------------------------
# diffusion chains
# ------------------------------------------------------------------------------
def layer_region(cell, name):
    return db.Region(cell.cell.shapes(cell.layout.layer(*LAYERS[name]))).merged()


def activ_beside(cell, narrow, x_from, x_to):
    """Activ in a strip beside the narrow device's gate end caps"""
    dbu    = cell.layout.dbu
    gate   = narrow.gates[0]
    strips = db.Region()
    for bottom, top in ((gate.bottom, narrow.activ.bottom), (narrow.activ.top, gate.top)):
        strips.insert(db.DBox(min(x_from, x_to), bottom, max(x_from, x_to), top).to_itype(dbu))
    return layer_region(cell, "Activ") & strips


def contacts_whole(cell):
    size = round(CONTACT_SIZE / cell.layout.dbu)
    return all(polygon.bbox().width() == size and polygon.bbox().height() == size
               for polygon in layer_region(cell, "Cont").each())


@pytest.mark.parametrize("order", [("XNARROW", "XWIDE"), ("XWIDE", "XNARROW")])
def test_chain_keeps_gat_d_from_the_narrow_gate(widths, order):
    cell = fresh(widths, sites=8)
    placed = dict(zip(order, cell.chain(list(order), 0.60, 1.27)))
    narrow, wide = placed["XNARROW"], placed["XWIDE"]
    if order[0] == "XNARROW":
        gate, reach = narrow.gates[-1].right, GATE_TO_ACTIV
    else:
        gate, reach = narrow.gates[0].left, -GATE_TO_ACTIV
    assert activ_beside(cell, narrow, gate, gate + reach - 0.001 * (1 if reach > 0 else -1)).is_empty()
    assert not activ_beside(cell, narrow, gate + reach, gate + 2 * reach).is_empty()
    assert contacts_whole(cell)


def test_chain_shares_the_column_contacts(widths):
    cell = fresh(widths, sites=8)
    wide, same = cell.chain(["XWIDE", "XSAME"], 0.60, 1.27)
    assert wide.columns[-1].center().x == pytest.approx(same.columns[0].center().x)
    # three columns of three contacts and two of three, one column shared
    inside = [polygon for polygon in layer_region(cell, "Cont").each()
              if 0.5 < polygon.bbox().center().y * cell.layout.dbu < 2.0]
    assert len(inside) == 12
    assert contacts_whole(cell)


# ------------------------------------------------------------------------------
# turned devices
# ------------------------------------------------------------------------------
def test_turned_device_lies_on_its_side(mixed):
    cell = fresh(mixed)
    upright = cell.place("XP_THIN", 1.44, 6.50)
    turned = cell.place("XP_THIN", 4.44, 6.50, turned=True)
    assert turned.activ.width() == pytest.approx(upright.activ.height())
    assert turned.activ.height() == pytest.approx(upright.activ.width())
    assert turned.activ.center() == db.DPoint(4.44, 6.50)
    assert [gate.width() > gate.height() for gate in turned.gates] == [True]


def test_turned_device_rows_bottom_to_top(mixed):
    turned = fresh(mixed).place("XP_THIN", 4.44, 6.50, turned=True)
    assert len(turned.columns) == 2
    low, high = turned.columns
    assert low.top < turned.gates[0].bottom < turned.gates[0].top < high.bottom
    assert all(row.width() > row.height() for row in turned.columns)


def test_turned_thin_device_at_band_n33_edge(mixed):
    turned = fresh(mixed).place("XP_THIN", 4.44, t.BAND["N33"].top + 0.405, turned=True)
    assert turned.activ.bottom == pytest.approx(t.BAND["N33"].top)


def test_turned_thin_device_just_in_band_n33(mixed):
    with pytest.raises(LayoutError, match="XP_THIN is a thin-oxide device and cannot sit in band P1 or N33"):
        fresh(mixed).place("XP_THIN", 4.44, t.BAND["N33"].top + 0.40, turned=True)
