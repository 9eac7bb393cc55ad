# ------------------------------------------------------------------------------
# layout.py    INV_X1 placement and wiring
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import BUTTED_STAGE_GATE as GATE
from ocels.layout import CellLayout, arguments, hv_inverter

schematic, devices, output = arguments("INV_X1")
cell = CellLayout("INV_X1", 4, schematic, devices)
cell.template()
stage = hv_inverter(cell, "XN0", "XP0", GATE, butted_tie=True)

# input on the gate bar
contact = GATE - 0.10
cell.poly_contact(contact, t.GATE_CONTACT_Y, stage.bar.left, stage.bar.right)
cell.pin("A", contact - 0.25, t.GATE_CONTACT_Y - 0.18, contact + 0.13, t.GATE_CONTACT_Y + 0.18)
cell.label("Y", "Metal1", stage.drain)
cell.write(output)
