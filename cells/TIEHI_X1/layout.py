# ------------------------------------------------------------------------------
# layout.py    TIEHI_X1 placement and wiring
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import CONTACT_HALF, METAL1_ENDCAP, CellLayout, arguments, hv_inverter

GATE = 1.605

schematic, devices, output = arguments("TIEHI_X1")
cell = CellLayout("TIEHI_X1", 6, schematic, devices)
cell.template()
stage = hv_inverter(cell, "XN0", "XP0", GATE, butted_tie=True, join_drains=False)
cell.thick_oxide(t.TGO_INSET, stage.pmos.activ.top + t.TGO_GATE_ENCLOSE)

# diode-connected nMOS holds the gate low
diode = stage.nmos.columns[1]
contact = diode.center().x
cell.poly_contact(contact, t.GATE_CONTACT_Y, stage.bar.left, stage.bar.right)
cell.box("Metal1", diode.left, diode.bottom, diode.right, t.GATE_CONTACT_Y + CONTACT_HALF)
cell.box("Metal1", contact - CONTACT_HALF - METAL1_ENDCAP, t.GATE_CONTACT_Y - CONTACT_HALF,
         contact + CONTACT_HALF + METAL1_ENDCAP, t.GATE_CONTACT_Y + CONTACT_HALF)

cell.label("Y", "Metal1", stage.pmos.columns[1])
cell.write(output)
