# ------------------------------------------------------------------------------
# layout.py    klayout.db helpers for cells on the Ocels18T row
# ------------------------------------------------------------------------------
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ocels import devices as devicelib
from ocels import template as t

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "DigiBnd":     (16, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "prBoundary":  (189, 4),
}

# Layers that layout.py owns and takes out of the generators' devices
OWNED = ("NWell", "ThickGateOx")

VIA1_SIZE     = 0.19
VIA1_ENCLOSE  = 0.05
VIA1_SIDE     = 0.01
CONTACT_HALF  = t.CONTACT_SIZE / 2
POLY_ENCLOSE  = 0.07
METAL1_ENDCAP = 0.05
GATE_TO_ACTIV = 0.07
ACTIV_CONTACT_ENCLOSE = 0.07


@dataclass
class Placed:
    """A device as placed: its diffusion columns and gates, left to right"""
    device:  devicelib.Device
    activ:   db.DBox
    columns: list = field(default_factory=list)
    gates:   list = field(default_factory=list)


class LayoutError(ValueError):
    pass


class CellLayout:
    def __init__(self, name, sites, schematic=None, device_folder=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.sites = sites
        self.width = t.cell_width(sites)
        self.schematic = schematic
        self.device_folder = Path(device_folder) if device_folder else None
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.placed = []

    # --------------------------------------------------------------------------
    # shapes
    # --------------------------------------------------------------------------
    def box(self, layer, left, bottom, right, top):
        shape = db.DBox(t.snap(min(left, right)), t.snap(min(bottom, top)),
                        t.snap(max(left, right)), t.snap(max(bottom, top)))
        self.cell.shapes(self.layer[layer]).insert(shape)
        return shape

    def contact(self, x, y):
        return self.box("Cont", x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF)

    def via1(self, x, y, upright=False):
        """a Via1 with its metal ends along x, or along y where upright"""
        half = VIA1_SIZE / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        reach = half + VIA1_ENCLOSE
        across, along = (half + VIA1_SIDE, reach) if upright else (reach, half)
        self.box("Metal1", x - across, y - along, x + across, y + along)
        self.box("Metal2", x - across, y - along, x + across, y + along)

    def wire(self, layer, points, width):
        """a path of horizontal and vertical segments, squared off past each point"""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{self.name}: a {layer} wire runs only along x or y")
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def poly_contact(self, x, y, gate_left, gate_right):
        """a contact on a poly pad joined to the gate column between gate_left and gate_right"""
        reach = CONTACT_HALF + POLY_ENCLOSE
        self.box("GatPoly", min(x - reach, gate_left), y - reach, max(x + reach, gate_right), y + reach)
        self.contact(x, y)
        self.box("Metal1", x - CONTACT_HALF - METAL1_ENDCAP, y - CONTACT_HALF,
                 x + CONTACT_HALF + METAL1_ENDCAP, y + CONTACT_HALF)

    def label(self, name, layer, box):
        self.box(f"{layer}.pin", box.left, box.bottom, box.right, box.top)
        text = db.DText(name, db.DTrans(t.snap(box.center().x), t.snap(box.center().y)))
        self.cell.shapes(self.layer[f"{layer}.text"]).insert(text)

    def pin(self, name, left, bottom, right, top, layer="Metal1"):
        shape = self.box(layer, left, bottom, right, top)
        self.label(name, layer, shape)
        return shape

    # --------------------------------------------------------------------------
    # row template
    # --------------------------------------------------------------------------
    def tie_strip(self, y, implant):
        self.box("Activ", 0, y - t.TIE_ACTIV_HALF, self.width, y + t.TIE_ACTIV_HALF)
        if implant:
            self.box("pSD", -t.TIE_IMPLANT_OVERHANG, y - t.TIE_IMPLANT_HALF,
                     self.width + t.TIE_IMPLANT_OVERHANG, y + t.TIE_IMPLANT_HALF)
        for site in range(self.sites):
            self.contact((site + 0.5) * t.SITE_WIDTH, y)

    def rails(self):
        half = t.RAIL_HALF_WIDTH
        vss = self.box("Metal1", 0, -half, self.width, half)
        vdd = self.box("Metal1", 0, t.ROW_HEIGHT - half, self.width, t.ROW_HEIGHT + half)
        self.label("VSS", "Metal1", vss)
        self.label("VDD", "Metal1", vdd)

    def wells(self):
        n33, n12 = t.BAND["N33"], t.BAND["N12"]
        side = t.NWELL_SIDE_OVERHANG
        self.box("NWell", -side, n33.bottom, self.width + side, n33.top)
        self.box("NWell", -side, n12.bottom, self.width + side, t.N12_NWELL_TOP)

    def vddh_track(self):
        half = t.VDDH_TRACK_HALF_WIDTH
        track = self.box("Metal2", 0, t.VDDH_TRACK_CENTRE - half, self.width, t.VDDH_TRACK_CENTRE + half)
        self.label("VDDH", "Metal2", track)

    def boundary(self):
        self.box("prBoundary", 0, 0, self.width, t.ROW_HEIGHT)
        self.box("DigiBnd", 0, 0, self.width, t.ROW_HEIGHT)

    def thick_band(self):
        side = t.TGO_BAND_OVERHANG
        self.box("ThickGateOx", -side, t.TGO_BAND_BOTTOM, self.width + side, t.TGO_BAND_TOP)

    def template(self):
        self.tie_strip(0, implant=True)
        self.tie_strip(t.ROW_HEIGHT, implant=False)
        self.rails()
        self.wells()
        self.thick_band()
        self.vddh_track()
        self.boundary()

    def tie(self, x, y):
        """one contact on a tie of 0.26 by 0.50 um, which meets Act.d, under its Metal1 pad"""
        half_width, half_height = CONTACT_HALF + t.ACTIV_CONTACT_ENCLOSE, 0.25
        self.box("Activ", x - half_width, y - half_height, x + half_width, y + half_height)
        self.contact(x, y)
        return self.box("Metal1", x - half_width, y - half_height, x + half_width, y + half_height)

    def n33_tie(self, x):
        """an NWell tie in band N33 under the band, strapped to the VDDH track"""
        self.tie(x, t.VDDH_TRACK_CENTRE)
        self.via1(x, t.VDDH_TRACK_CENTRE)

    def p2_tie(self, x, strap):
        """a substrate tie in band P2, strapped down to the VSS rail at x = strap"""
        y = (t.BAND["P2"].bottom + t.BAND["P2"].top) / 2
        pad = self.tie(x, y)
        self.box("pSD", x - 0.26, y - 0.30, x + 0.26, y + 0.30)
        half = pad.width() / 2
        self.box("Metal1", strap - half, 0, strap + half, pad.top)

    def vdd_thick_oxide(self, left, right, bottom=t.N12_TGO_BOTTOM, top=t.N12_TGO_TOP):
        """a ThickGateOx region in band N12 for thick pMOS on VDD"""
        if left < t.N12_TGO_INSET - 1e-6 or right > self.width - t.N12_TGO_INSET + 1e-6:
            raise LayoutError(f"{self.name}: a ThickGateOx region in N12 must stay {t.N12_TGO_INSET} um "
                              f"inside the cell sides (TGO.e)")
        if bottom < t.N12_TGO_BOTTOM - 1e-6:
            raise LayoutError(f"{self.name}: a ThickGateOx region in N12 must stay {t.TGO_SPACE} um above the band "
                              f"(TGO.e)")
        if top > t.N12_TGO_TOP + 1e-6:
            raise LayoutError(f"{self.name}: a ThickGateOx region in N12 must end by {t.N12_TGO_TOP} um, "
                              f"{t.TGO_ACTIV_ENCLOSE} um below the VDD tie strip (TGO.b)")
        return self.box("ThickGateOx", left, bottom, right, top)

    # --------------------------------------------------------------------------
    # devices
    # --------------------------------------------------------------------------
    def source(self, name):
        """the generated device of a schematic name, flattened, with its Activ and Metal1 columns"""
        device = self.schematic.device(name)
        path = self.device_folder / f"{device.key}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: device not generated; run ocels.devices first")
        source = db.Layout()
        source.read(str(path))
        top = source.top_cell()
        top.flatten(True)
        activ_index = source.find_layer(*LAYERS["Activ"])
        activ = db.Region(top.begin_shapes_rec(activ_index)).bbox().to_dtype(source.dbu)
        metal_index = source.find_layer(*LAYERS["Metal1"])
        columns = sorted((polygon.bbox().to_dtype(source.dbu)
                          for polygon in db.Region(top.begin_shapes_rec(metal_index)).each()),
                         key=lambda box: box.left)
        return device, source, top, activ, columns

    def place(self, name, x, y, drop=(), turned=False):
        """device name of the schematic with its Activ centred on (x, y)

        A turned device is rotated a quarter turn anticlockwise, so its gates
        run along x, and its columns are then its diffusion rows, bottom to top."""
        device, source, top, activ, _ = self.source(name)
        if turned:
            top.transform(db.DTrans(db.DTrans.R90))
            activ = activ.transformed(db.DTrans(db.DTrans.R90))
        shift = db.DTrans(t.snap(x - activ.center().x), t.snap(y - activ.center().y))
        placed = Placed(device, activ.transformed(shift))
        if not device.thick and placed.activ.bottom < t.BAND["N33"].top - 1e-6:
            raise LayoutError(f"{self.name}: {name} is a thin-oxide device and cannot sit in band P1 or N33")
        self.placed.append(placed)
        owned = {LAYERS[key] for key in OWNED + tuple(drop)}
        order = (lambda box: box.bottom) if turned else (lambda box: box.left)
        for index in source.layer_indexes():
            info = source.get_info(index)
            number = (info.layer, info.datatype)
            if number in owned or number[1] in (2, 25):
                continue
            region = db.Region(top.shapes(index)).transformed(db.Trans(shift.to_itype(source.dbu)))
            target = self.layout.layer(*number)
            self.cell.shapes(target).insert(region)
            if number == LAYERS["Metal1"]:
                placed.columns = sorted((polygon.bbox().to_dtype(source.dbu) for polygon in region.each()),
                                        key=order)
            if number == LAYERS["GatPoly"]:
                placed.gates = sorted((polygon.bbox().to_dtype(source.dbu) for polygon in region.each()),
                                      key=order)
        return placed

    def chain(self, names, first_column, y, drop=()):
        """devices in a row on one Activ, each sharing its first column with the last one before it

        The devices are centred on y and must have their contacts at the same
        heights where they share a column. The first column of the first
        device is centred on first_column."""
        placed = []
        column = first_column
        for name in names:
            _, _, _, activ, columns = self.source(name)
            offset = columns[0].center().x - activ.center().x
            device = self.place(name, column - offset, y, drop)
            column = device.columns[-1].center().x
            if placed:
                self.step(placed[-1], device)
            placed.append(device)
        return placed

    def step(self, left, right):
        """trim the wider of two chained devices where it passes the narrower one's gate

        The wider Activ starts 0.04 um from the narrower gate's end cap, so it is
        drawn back to Gat.d outside the narrower Activ, and its contacts there go."""
        if abs(left.activ.height() - right.activ.height()) < 1e-6:
            return
        narrow, wide = sorted((left, right), key=lambda device: device.activ.height())
        if narrow is left:
            cut_left, cut_right = wide.activ.left, narrow.gates[-1].right + GATE_TO_ACTIV
            column = wide.columns[0]
        else:
            cut_left, cut_right = narrow.gates[0].left - GATE_TO_ACTIV, wide.activ.right
            column = wide.columns[-1]
        dbu = self.layout.dbu
        cuts = db.Region()
        for bottom, top in ((wide.activ.bottom, narrow.activ.bottom), (narrow.activ.top, wide.activ.top)):
            cuts.insert(db.DBox(cut_left, bottom, cut_right, top).to_itype(dbu))
        activ = db.Region(self.cell.shapes(self.layer["Activ"]))
        self.cell.shapes(self.layer["Activ"]).clear()
        self.cell.shapes(self.layer["Activ"]).insert(activ - cuts)

        keep_bottom = narrow.activ.bottom + ACTIV_CONTACT_ENCLOSE
        keep_top    = narrow.activ.top - ACTIV_CONTACT_ENCLOSE
        contacts = self.cell.shapes(self.layer["Cont"])
        for shape in list(contacts.each()):
            box = shape.dbbox()
            if column.left - 1e-6 <= box.left and box.right <= column.right + 1e-6 and \
                    not (box.bottom >= keep_bottom - 1e-6 and box.top <= keep_top + 1e-6):
                contacts.erase(shape)

    # --------------------------------------------------------------------------
    # output
    # --------------------------------------------------------------------------
    def check_thick_oxide(self):
        """refuse Activ that crosses a ThickGateOx edge, and devices on the wrong oxide

        The kit's deck does not flag an Activ that crosses the edge, and Magic
        would type the device by the part under ThickGateOx."""
        dbu = self.layout.dbu
        oxide = db.Region(self.cell.shapes(self.layer["ThickGateOx"])).merged()
        activ = db.Region(self.cell.shapes(self.layer["Activ"])).merged()
        for polygon in activ.each():
            piece = db.Region(polygon)
            if (piece & oxide).is_empty() or (piece - oxide).is_empty():
                continue
            box = polygon.bbox().to_dtype(dbu)
            owners = [placed.device.name for placed in self.placed if placed.activ.overlaps(box)]
            what = ", ".join(owners) if owners else f"the Activ at ({box.center().x:.3f}, {box.center().y:.3f})"
            raise LayoutError(f"{self.name}: {what} crosses a ThickGateOx edge")
        for placed in self.placed:
            diffusion = db.Region(placed.activ.to_itype(dbu))
            if placed.device.thick and not (diffusion - oxide).is_empty():
                raise LayoutError(f"{self.name}: {placed.device.name} is a thick-oxide device outside ThickGateOx")
            if not placed.device.thick and not (diffusion & oxide).is_empty():
                raise LayoutError(f"{self.name}: {placed.device.name} is a thin-oxide device under ThickGateOx")

    def write(self, path):
        self.check_thick_oxide()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def arguments(cell):
    """the build folder layout for cells/CELL/layout.py"""
    root = Path(__file__).resolve().parent.parent
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build"
    schematic = devicelib.read_schematic(root / "cells" / cell / f"{cell}.spice")
    return schematic, build / "devices" / cell, build / "gds" / f"{cell}.gds"


# ------------------------------------------------------------------------------
# thick-oxide inverter stage
# ------------------------------------------------------------------------------
GATE_BAR_HALF = 0.15

# A stage whose N33 tie is butted on its left keeps its gate column here, so
# that the tie's Activ and the pMOS pSD keep half their spacing rules from the
# sides of a four-site cell.
BUTTED_STAGE_GATE = 1.02


@dataclass
class Stage:
    nmos:  Placed
    pmos:  Placed
    bar:   db.DBox
    drain: db.DBox


def hv_inverter(cell, nmos, pmos, centre, nmos_top=None, pmos_bottom=t.N33_PMOS_BOTTOM, butted_tie=False,
                join_drains=True):
    """an hv nMOS in band P1 under an hv pMOS in band N33 on one centre line

    Even diffusion columns are sources and odd ones drains. With butted_tie the
    leftmost pMOS source carries the N33 tie in N+ Activ beside its pSD."""
    n_device, p_device = cell.schematic.device(nmos), cell.schematic.device(pmos)
    if nmos_top is None:
        nmos_top = t.P1_NMOS_BOTTOM + n_device.finger_width
    if pmos_bottom - nmos_top < t.HV_GATE_STACK_GAP - 1e-6:
        raise LayoutError(f"{cell.name}: {nmos} and {pmos} stand closer than pSD.i1 and pSD.j1 allow")
    if nmos_top - n_device.finger_width < t.P1_NMOS_BOTTOM - 1e-6 or nmos_top > t.P1_NMOS_TOP + 1e-6:
        raise LayoutError(f"{cell.name}: {nmos} leaves band P1")
    if pmos_bottom + p_device.finger_width > t.N33_PMOS_TOP + 1e-6:
        raise LayoutError(f"{cell.name}: {pmos} leaves band N33")
    n = cell.place(nmos, centre, nmos_top - n_device.finger_width / 2)
    p = cell.place(pmos, centre, pmos_bottom + p_device.finger_width / 2, drop=("pSD",))

    # gate bar between the bands
    bar = cell.box("GatPoly", min(g.left for g in n.gates + p.gates), t.GATE_CONTACT_Y - GATE_BAR_HALF,
                   max(g.right for g in n.gates + p.gates), t.GATE_CONTACT_Y + GATE_BAR_HALF)
    for gate in n.gates:
        cell.box("GatPoly", gate.left, gate.top - 0.01, gate.right, bar.bottom + 0.01)
    for gate in p.gates:
        if gate.bottom > bar.top:
            cell.box("GatPoly", gate.left, bar.top - 0.01, gate.right, gate.bottom + 0.01)

    pmos_implant(cell, p, butted_tie)

    # sources to the supplies
    for column in n.columns[0::2]:
        cell.box("Metal1", column.left, 0, column.right, column.top)
    for column in p.columns[0::2]:
        top = t.VDDH_TRACK_CENTRE + VIA1_SIZE / 2 + VIA1_ENCLOSE
        cell.box("Metal1", column.left, column.bottom, column.right, max(column.top, top))
        cell.via1(column.center().x, t.VDDH_TRACK_CENTRE)

    # drains joined
    drain = None
    if join_drains:
        for low, high in zip(n.columns[1::2], p.columns[1::2]):
            drain = cell.box("Metal1", min(low.left, high.left), low.bottom, max(low.right, high.right), high.top)
    return Stage(n, p, bar, drain)


def pmos_implant(cell, pmos, butted_tie):
    """pSD of a thick pMOS placed without its own, with the butted N33 tie outside it"""
    implant_left = pmos.activ.left - t.PSD_ACTIV_ENCLOSE
    if butted_tie:
        implant_left = pmos.gates[0].left - t.PSD_HV_GATE_REACH
        tie_left = implant_left - t.BUTTED_TIE_LENGTH
        cell.box("Activ", tie_left, pmos.activ.bottom, pmos.activ.left, pmos.activ.top)
        x = implant_left - t.CONTACT_TO_PSD - CONTACT_HALF
        source = pmos.columns[0]
        for contact_y in contact_rows(pmos.activ):
            cell.contact(x, contact_y)
        cell.box("Metal1", x - CONTACT_HALF - METAL1_ENDCAP, source.bottom, source.right, source.top)
    cell.box("pSD", implant_left, pmos.activ.bottom - t.PSD_HV_GATE_REACH, pmos.activ.right + t.PSD_ACTIV_ENCLOSE,
             pmos.activ.top + t.PSD_HV_GATE_REACH)


def contact_rows(activ):
    """centres of a column of contacts on a diffusion of this height"""
    pitch = t.CONTACT_SIZE + t.CONTACT_SPACE
    count = max(1, int((activ.height() - 2 * 0.07 - t.CONTACT_SIZE) // pitch) + 1)
    first = activ.center().y - (count - 1) * pitch / 2
    return [t.snap(first + index * pitch) for index in range(count)]


# ------------------------------------------------------------------------------
# thick-oxide tie cells
# ------------------------------------------------------------------------------
def hv_tie(name, high, gate=BUTTED_STAGE_GATE, sites=4):
    """TIEHI or TIELO: a diode-connected device holds the shared gate, the other drives Y"""
    schematic, devices, output = arguments(name)
    cell = CellLayout(name, sites, schematic, devices)
    cell.template()
    stage = hv_inverter(cell, "XN0", "XP0", gate, butted_tie=True, join_drains=False)

    # diode drain to the gate bar
    diode, driver = (stage.nmos, stage.pmos) if high else (stage.pmos, stage.nmos)
    drain = diode.columns[1]
    contact = drain.center().x
    cell.poly_contact(contact, t.GATE_CONTACT_Y, stage.bar.left, stage.bar.right)
    bottom = drain.bottom if high else t.GATE_CONTACT_Y - CONTACT_HALF
    top = t.GATE_CONTACT_Y + CONTACT_HALF if high else drain.top
    cell.box("Metal1", drain.left, bottom, drain.right, top)

    cell.label("Y", "Metal1", driver.columns[1])
    return cell.write(output)
