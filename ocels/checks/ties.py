# ------------------------------------------------------------------------------
# ties.py    NWells and substrate reach their supplies
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ocels import template as t
from ocels.layout import LAYERS

SUPPLY_METAL = {
    "VSS":  "Metal1",
    "VDD":  "Metal1",
    "VDDH": "Metal2",
}
SUBSTRATE_SUPPLY = "VSS"
METALS           = ("Metal1", "Metal2")
SUPPLY_LIKE      = re.compile(r"\W*(VDD|VSS|VCC|VEE|GND|VPWR|VGND)", re.I)


@dataclass(frozen=True)
class Well:
    band:   str
    supply: str
    bottom: float
    top:    float


WELLS = (
    Well("N33", "VDDH", t.BAND["N33"].bottom, t.BAND["N33"].top),
    Well("N12", "VDD",  t.BAND["N12"].bottom, t.N12_NWELL_TOP),
)


class TieError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    cell:   str
    region: str
    kind:   str
    detail: str

    def __str__(self):
        return f"{self.cell}: {self.region} {self.kind}: {self.detail}"


@dataclass
class Tie:
    shape:  db.Polygon
    labels: set

    @property
    def box(self):
        return self.shape.bbox()


# ------------------------------------------------------------------------------
# input
# ------------------------------------------------------------------------------
def read(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise TieError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise TieError(f"{gds}: cannot read the GDS ({problem})") from None
    top = layout.cell(cell)
    if top is None:
        raise TieError(f"{gds}: no cell {cell} in the GDS")

    # Flatten first, so that every net lives in the top circuit and no net
    # has to be followed through subcircuit pins.
    top.flatten(True)
    return layout, top


def layer_names(layout):
    number_of = {number: name for name, number in LAYERS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        yield index, number_of.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")


def check_labels(layout, top):
    """every supply-like text on a metal layer is a supply on its own text layer, over its metal"""
    metal_layers = {f"{metal}{suffix}" for metal in METALS for suffix in ("", ".pin", ".text")}
    for index, name in layer_names(layout):
        if name not in metal_layers:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text_string
            if text in SUPPLY_METAL:
                if name != f"{SUPPLY_METAL[text]}.text":
                    raise TieError(f"{top.name}: label {text} on {name}; {text} belongs on "
                                   f"{SUPPLY_METAL[text]}.text")
            elif SUPPLY_LIKE.match(text):
                raise TieError(f"{top.name}: label {text!r} on {name} looks like a supply but is not one of "
                               f"{', '.join(SUPPLY_METAL)}")

    for metal in METALS:
        drawn = db.Region()
        for suffix in ("", ".pin"):
            drawn += db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[f"{metal}{suffix}"])))
        texts = db.Texts(top.begin_shapes_rec(layout.layer(*LAYERS[f"{metal}.text"])))
        for text in texts.not_interacting(drawn).each():
            if text.string in SUPPLY_METAL:
                x, y = text.x * layout.dbu, text.y * layout.dbu
                raise TieError(f"{top.name}: label {text.string} at ({x:.3f}, {y:.3f}) sits on no {metal}")


# ------------------------------------------------------------------------------
# connectivity
# ------------------------------------------------------------------------------
def extract(layout, top):
    """the NWells of the cell, and each N+ and P+ tie with the labels that its net reaches"""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(*names):
        region = l2n.make_layer(layout.layer(*LAYERS[names[0]]), names[0])
        for name in names[1:]:
            region = region + l2n.make_layer(layout.layer(*LAYERS[name]), name)
        return region

    activ, poly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
    psd, nwell, via1 = drawn("pSD"), drawn("NWell"), drawn("Via1")
    metal1 = drawn("Metal1", "Metal1.pin")
    metal2 = drawn("Metal2", "Metal2.pin")
    labels1 = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "Metal1.text")
    labels2 = l2n.make_text_layer(layout.layer(*LAYERS["Metal2.text"]), "Metal2.text")

    # Salicide shorts the N+ and P+ halves of a butted diffusion, so each piece
    # of Activ outside the gates is one conductor, and a butted N+ tie reaches
    # its supply through the contacts on the P+ source beside it.
    diffusion = activ - poly
    ntie = (diffusion - psd) & nwell
    ptie = (diffusion & psd) - nwell
    for name, region in (("metal1", metal1), ("metal2", metal2), ("diffusion", diffusion),
                         ("ntie", ntie), ("ptie", ptie)):
        l2n.register(region, name)

    # The wells are left out of the connectivity, so that each tie is judged
    # on its own contacts and not through another tie of the same well.
    for conductor in (ntie, ptie, diffusion, poly, cont, metal1, via1, metal2):
        l2n.connect(conductor)
    for lower, upper in ((ntie, diffusion), (ptie, diffusion), (diffusion, cont), (poly, cont),
                         (cont, metal1), (metal1, via1), (via1, metal2), (metal1, labels1), (metal2, labels2)):
        l2n.connect(lower, upper)
    try:
        l2n.extract_netlist()
    except RuntimeError as problem:
        raise TieError(f"{top.name}: connectivity extraction failed ({problem})") from None

    wells = list(db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged().each())
    present = set()
    for name in ("Metal1.text", "Metal2.text"):
        present |= {text.string for text in db.Texts(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).each()}
    circuit = l2n.netlist().circuit_by_name(top.name)
    nties, pties = [], []
    for net in circuit.each_net() if circuit else ():
        texts = db.Shapes()
        for labels in (labels1, labels2):
            l2n.shapes_of_net(net, labels, True, texts)
        names = {shape.text_string for shape in texts.each(db.Shapes.STexts)}
        for found, layer in ((nties, ntie), (pties, ptie)):
            for polygon in l2n.shapes_of_net(net, layer, True).merged().each():
                found.append(Tie(polygon, names))
    return wells, nties, pties, present


# ------------------------------------------------------------------------------
# findings
# ------------------------------------------------------------------------------
def reach(cell, region, tie, supply, present, dbu):
    """a finding unless the tie's net reaches its own supply alone"""
    where = f"the tie at ({tie.box.center().x * dbu:.2f}, {tie.box.center().y * dbu:.2f})"
    reached = sorted(tie.labels & SUPPLY_METAL.keys())
    if not reached:
        others = sorted(tie.labels - SUPPLY_METAL.keys())
        detail = f"{where} reaches {', '.join(others)} and no supply" if others else f"{where} reaches no supply"
        if supply not in present:
            detail += f"; the cell has no {supply} label"
        return Finding(cell, region, "floating", detail)
    if reached != [supply]:
        own = f"not {supply} alone" if supply in reached else f"not {supply}"
        return Finding(cell, region, "mis-tied", f"{where} reaches {' and '.join(reached)}, {own}")
    return None


def judge(cell, wells, nties, pties, present, dbu):
    findings = []
    limits = {well.band: (round(well.bottom / dbu), round(well.top / dbu)) for well in WELLS}

    def span(low, high):
        return f"{low * dbu:.2f} to {high * dbu:.2f}"

    # NWells by band
    regions = {well.band: [] for well in WELLS}
    for polygon in wells:
        box = polygon.bbox()
        where = f"NWell at y {span(box.bottom, box.top)}"
        overlaps = [well for well in WELLS
                    if box.bottom < limits[well.band][1] and box.top > limits[well.band][0]]
        if not overlaps:
            findings.append(Finding(cell, where, "out of band", "lies in neither band N33 nor N12"))
            continue
        if len(overlaps) > 1:
            findings.append(Finding(cell, where, "out of band", "spans bands N33 and N12"))
            continue
        well = overlaps[0]
        bottom, top = limits[well.band]
        if box.bottom < bottom or box.top > top:
            findings.append(Finding(cell, where, "out of band", f"leaves band {well.band}, y {span(bottom, top)}"))
        regions[well.band].append(polygon)

    # NWell ties
    for well in WELLS:
        found = sorted(regions[well.band], key=lambda polygon: polygon.bbox().left)
        if not found:
            findings.append(Finding(cell, f"{well.band} NWell", "missing",
                                    f"no NWell lies in y {well.bottom:.2f} to {well.top:.2f}"))
        for polygon in found:
            region = f"{well.band} NWell"
            if len(found) > 1:
                region += f" at x {span(polygon.bbox().left, polygon.bbox().right)}"
            inside = db.Region(polygon)
            own = [tie for tie in nties if not inside.interacting(db.Region(tie.shape)).is_empty()]
            if not own:
                findings.append(Finding(cell, region, "floating", "no N+ tie inside it"))
            for tie in sorted(own, key=lambda tie: (tie.box.left, tie.box.bottom)):
                finding = reach(cell, region, tie, well.supply, present, dbu)
                if finding:
                    findings.append(finding)

    # substrate ties
    if not pties:
        findings.append(Finding(cell, "substrate tie", "missing", "no P+ Activ outside NWell"))
    for tie in sorted(pties, key=lambda tie: (tie.box.left, tie.box.bottom)):
        finding = reach(cell, "substrate", tie, SUBSTRATE_SUPPLY, present, dbu)
        if finding:
            findings.append(finding)
    return findings


def check(gds, cell):
    """findings of the tie check for one cell, empty when every region reaches its supply"""
    layout, top = read(gds, cell)
    check_labels(layout, top)
    return judge(cell, *extract(layout, top), layout.dbu)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="check that every NWell and the substrate reach their supply")
    parser.add_argument("gds", nargs="+", type=Path, help="cell GDS, named after its cell")
    args = parser.parse_args(argv)
    status = 0
    for gds in args.gds:
        try:
            findings = check(gds, gds.stem)
        except TieError as problem:
            print(f"error: {problem}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(finding)
        if not findings:
            print(f"{gds.stem}: ok")
        elif status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
