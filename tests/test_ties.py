# ------------------------------------------------------------------------------
# test_ties.py    NWell and substrate ties of drawn cells
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from ocels import template as t
from ocels.checks import ties
from ocels.checks.ties import Finding, TieError
from ocels.layout import CONTACT_HALF, VIA1_ENCLOSE, VIA1_SIZE, CellLayout, contact_rows

N33_TIE_X   = 0.24
P2_TIE_X    = 0.48
P2_STRAP_X  = 0.70
GATE_LEFT   = 1.20
GATE_RIGHT  = 1.60
TIE_LEFT    = GATE_LEFT - t.PSD_HV_GATE_REACH - t.BUTTED_TIE_LENGTH
DRAIN_RIGHT = GATE_RIGHT + 0.60
VIA1_REACH  = VIA1_SIZE / 2 + VIA1_ENCLOSE


def tap(name="TAP"):
    """a tap drawn as TAP_X1"""
    cell = CellLayout(name, 2)
    cell.template()
    cell.n33_tie(N33_TIE_X)
    cell.p2_tie(P2_TIE_X, P2_STRAP_X)
    return cell


def fill(name):
    """a filler drawn as FILL1"""
    cell = CellLayout(name, 1)
    cell.template()
    cell.n33_tie(N33_TIE_X)
    return cell


def erase(cell, layer, x, y):
    shapes = cell.cell.shapes(cell.layer[layer])
    point = db.DPoint(x, y).to_itype(cell.layout.dbu)
    for shape in [shape for shape in shapes.each() if shape.bbox().contains(point)]:
        shapes.erase(shape)


def findings(cell, tmp_path):
    return ties.check(cell.write(tmp_path / f"{cell.name}.gds"), cell.name)


# ------------------------------------------------------------------------------
# taps
# ------------------------------------------------------------------------------
def test_tap_clean(tmp_path):
    assert findings(tap(), tmp_path) == []


def test_tap_without_n33_contact(tmp_path):
    cell = tap()
    erase(cell, "Cont", N33_TIE_X, t.VDDH_TRACK_CENTRE)
    assert findings(cell, tmp_path) == [
        Finding("TAP", "N33 NWell", "floating", "the tie at (0.24, 3.36) reaches no supply")]


def test_n12_strapped_to_vddh(tmp_path):
    cell = tap()
    for layer in ("Metal1.pin", "Metal1.text"):
        erase(cell, layer, cell.width / 2, t.ROW_HEIGHT)
    cell.via1(N33_TIE_X, t.ROW_HEIGHT)
    cell.box("Metal2", N33_TIE_X - VIA1_REACH, t.VDDH_TRACK_CENTRE, N33_TIE_X + VIA1_REACH, t.ROW_HEIGHT)
    assert findings(cell, tmp_path) == [
        Finding("TAP", "N12 NWell", "mis-tied", "the tie at (0.48, 7.56) reaches VDDH, not VDD")]


def test_tap_without_p2_contact(tmp_path):
    cell = tap()
    erase(cell, "Cont", P2_TIE_X, 4.80)
    assert findings(cell, tmp_path) == [
        Finding("TAP", "substrate", "floating", "the tie at (0.48, 4.80) reaches no supply")]


@pytest.mark.parametrize("first, second", [("VDD", "VDDH"), ("VDDH", "VDD")])
def test_two_ties_of_one_well_on_two_supplies(tmp_path, first, second):
    """the N12 strip and rail taken out, and two ties of the N12 NWell on separate supplies"""
    cell = CellLayout("SPLIT", 4)
    cell.template()
    for layer in ("Metal1.pin", "Metal1.text"):
        erase(cell, layer, cell.width / 2, t.ROW_HEIGHT)
    erase(cell, "Metal1", cell.width / 2, t.ROW_HEIGHT)
    erase(cell, "Activ", cell.width / 2, t.ROW_HEIGHT)
    for x in (0.24, 0.72, 1.20, 1.68):
        erase(cell, "Cont", x, t.ROW_HEIGHT)
    cell.n33_tie(0.48)
    for supply, x in ((first, 0.48), (second, 1.44)):
        cell.tie(x, 6.50)
        if supply == "VDD":
            cell.pin("VDD", x - 0.13, 6.25, x + 0.13, 6.75)
        else:
            cell.via1(x, 6.50)
            cell.box("Metal2", x - VIA1_REACH, t.VDDH_TRACK_CENTRE, x + VIA1_REACH, 6.50)
    wrong = 0.48 if first == "VDDH" else 1.44
    assert findings(cell, tmp_path) == [
        Finding("SPLIT", "N12 NWell", "mis-tied", f"the tie at ({wrong:.2f}, 6.50) reaches VDDH, not VDD")]


# ------------------------------------------------------------------------------
# butted tie
# ------------------------------------------------------------------------------
def butted(name, covered=False):
    """a pMOS in band N33 whose source, strapped to VDDH, butts an uncontacted N+ tie unless pSD covers it"""
    cell = CellLayout(name, 6)
    cell.template()
    activ = db.DBox(TIE_LEFT, t.N33_PMOS_BOTTOM, DRAIN_RIGHT, t.N33_PMOS_BOTTOM + 1.00)
    edge = GATE_LEFT - t.PSD_HV_GATE_REACH
    cell.box("Activ", activ.left, activ.bottom, activ.right, activ.top)
    cell.box("GatPoly", GATE_LEFT, activ.bottom - 0.18, GATE_RIGHT, activ.top + 0.18)
    cell.box("pSD", activ.left - t.PSD_ACTIV_ENCLOSE if covered else edge, activ.bottom - t.PSD_HV_GATE_REACH,
             activ.right + t.PSD_ACTIV_ENCLOSE, activ.top + t.PSD_HV_GATE_REACH)

    # source contacts in P+ only
    source = edge + t.CONTACT_TO_PSD + CONTACT_HALF
    for y in contact_rows(activ):
        cell.contact(source, y)
    cell.box("Metal1", source - 0.13, activ.bottom, source + 0.13, t.VDDH_TRACK_CENTRE + VIA1_REACH)
    cell.via1(source, t.VDDH_TRACK_CENTRE)
    return cell


def test_butted_tie_through_source(tmp_path):
    assert findings(butted("BUTTED"), tmp_path) == []


def test_butted_tie_needs_its_n_part(tmp_path):
    found = findings(butted("NO_TIE", covered=True), tmp_path)
    assert found == [Finding("NO_TIE", "N33 NWell", "floating", "no N+ tie inside it")]


# ------------------------------------------------------------------------------
# two regions
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("floating, region, place", [
    (0, "N33 NWell at x -0.24 to 1.20", "(0.48, 3.36)"),
    (1, "N33 NWell at x 1.68 to 3.12", "(2.40, 3.36)"),
])
def test_one_of_two_floating(tmp_path, floating, region, place):
    cell = CellLayout("HALVES", 6)
    cell.template()
    erase(cell, "NWell", 1.44, 3.00)
    halves = ((-0.24, 1.20, 0.48), (1.68, 3.12, 2.40))
    for left, right, tie in halves:
        cell.box("NWell", left, t.BAND["N33"].bottom, right, t.BAND["N33"].top)
        cell.n33_tie(tie)
    erase(cell, "Cont", halves[floating][2], t.VDDH_TRACK_CENTRE)
    assert findings(cell, tmp_path) == [Finding("HALVES", region, "floating", f"the tie at {place} reaches no supply")]


# ------------------------------------------------------------------------------
# missing and stray regions
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("layer, y, region", [
    ("NWell", 6.50, "N12 NWell"),
    ("pSD",   0.00, "substrate tie"),
])
def test_missing_region(tmp_path, layer, y, region):
    cell = fill("FILL")
    erase(cell, layer, N33_TIE_X, y)
    found = findings(cell, tmp_path)
    assert [(finding.region, finding.kind) for finding in found] == [(region, "missing")]
    assert str(found[0]).startswith(f"FILL: {region} missing")


def test_nwell_in_gap(tmp_path):
    cell = tap("STRAY")
    cell.box("NWell", 0.20, 4.20, 1.20, 5.20)
    assert findings(cell, tmp_path) == [
        Finding("STRAY", "NWell at y 4.20 to 5.20", "out of band", "lies in neither band N33 nor N12")]


# ------------------------------------------------------------------------------
# inputs the check cannot judge
# ------------------------------------------------------------------------------
def test_missing_gds(tmp_path):
    with pytest.raises(TieError, match="NONE.gds: no such GDS file"):
        ties.check(tmp_path / "NONE.gds", "NONE")


def test_unreadable_gds(tmp_path):
    path = tmp_path / "JUNK.gds"
    path.write_bytes(b"not a stream")
    with pytest.raises(TieError, match="cannot read the GDS"):
        ties.check(path, "JUNK")


def test_cell_not_in_gds(tmp_path):
    path = tap().write(tmp_path / "TAP.gds")
    with pytest.raises(TieError, match="no cell OTHER"):
        ties.check(path, "OTHER")


@pytest.mark.parametrize("text, layer, message", [
    ("vdd",  "Metal1", "looks like a supply"),
    ("VDDH", "Metal1", "VDDH belongs on Metal2.text"),
])
def test_doubtful_label(tmp_path, text, layer, message):
    cell = tap()
    cell.pin(text, 0.10, 1.00, 0.40, 1.40, layer)
    with pytest.raises(TieError, match=message):
        findings(cell, tmp_path)


def test_command_line(tmp_path, capsys):
    clean = tap().write(tmp_path / "TAP.gds")
    loose = tap("LOOSE")
    erase(loose, "Cont", N33_TIE_X, t.VDDH_TRACK_CENTRE)
    loose = loose.write(tmp_path / "LOOSE.gds")
    assert ties.main([str(clean)]) == 0
    assert ties.main([str(clean), str(loose)]) == 1
    assert ties.main([str(loose), str(tmp_path / "NONE.gds")]) == 2

    out, err = capsys.readouterr()
    floating = "LOOSE: N33 NWell floating: the tie at (0.24, 3.36) reaches no supply"
    assert out.splitlines() == ["TAP: ok", "TAP: ok", floating, floating]
    assert err.strip() == f"error: {tmp_path / 'NONE.gds'}: no such GDS file"
