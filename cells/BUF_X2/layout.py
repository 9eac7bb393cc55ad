# ------------------------------------------------------------------------------
# layout.py    BUF_X2 placement and wiring
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import BUTTED_STAGE_GATE as FIRST_GATE
from ocels.layout import CONTACT_HALF, METAL1_ENDCAP, CellLayout, arguments, hv_inverter

SECOND_CENTRE = 2.775

schematic, devices, output = arguments("BUF_X2")
cell = CellLayout("BUF_X2", 9, schematic, devices)
cell.template()
first = hv_inverter(cell, "XN0", "XP0", FIRST_GATE, butted_tie=True)
second = hv_inverter(cell, "XN1", "XP1", SECOND_CENTRE, nmos_top=t.N33_PMOS_BOTTOM - t.HV_GATE_STACK_GAP)

# input on the first gate bar
contact = FIRST_GATE - 0.10
cell.poly_contact(contact, t.GATE_CONTACT_Y, first.bar.left, first.bar.right)
cell.pin("A", contact - 0.25, t.GATE_CONTACT_Y - 0.18, contact + 0.13, t.GATE_CONTACT_Y + 0.18)

# inner node to the second gate bar
reach = CONTACT_HALF + METAL1_ENDCAP
contact = first.drain.right + reach
cell.poly_contact(contact, t.GATE_CONTACT_Y, second.bar.left, second.bar.right)
cell.box("Metal1", first.drain.right - 0.01, t.GATE_CONTACT_Y - CONTACT_HALF, contact + reach,
         t.GATE_CONTACT_Y + CONTACT_HALF)

cell.label("Y", "Metal1", second.drain)
cell.write(output)
