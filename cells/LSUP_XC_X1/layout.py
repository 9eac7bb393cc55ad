# ------------------------------------------------------------------------------
# layout.py    LSUP_XC_X1 placement and wiring
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import CellLayout, arguments, pmos_implant

# ------------------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------------------
# The band P1 holds two diffusion chains whose columns share contacts, the
# left one writing x and the right one xb. The latch pMOS sit over the nMOS
# of their own inverters, shifted right where the pSD must keep off the side.
# The core nMOS tops the P2 window and the core pMOS starts the N12 window.
FIRST     = 0.42
SHARED    = 0.83
P1_CENTRE = 1.27
RIGHT     = FIRST + 3.83

LATCH_CENTRE  = 3.44
OUTPUT_CENTRE = 3.09
CORE_N_CENTRE = 5.24
CORE_P_CENTRE = 6.26
CORE_GATE     = FIRST + 4.95

BAR_Y     = t.GATE_CONTACT_Y
BAR_HALF  = 0.15
XB_TRACK  = 0.80
X_TRACK   = 1.30
X_VIA     = 2.70
AN_JOG    = 2.52
AN_TRACK  = 5.66
A_CONTACT = 4.10
WIRE      = 0.16
TRACK     = 0.20

# The x track is as tall as its via pads, so that no M2 notch is left beside them.
X_TRACK_WIDTH = 0.29

schematic, devices, output = arguments("LSUP_XC_X1")
cell = CellLayout("LSUP_XC_X1", 15, schematic, devices)
cell.template()


def bar(lower, upper, right=None):
    """a poly bar at the gate contact track joining a P1 gate to an N33 gate above it"""
    right = max(lower.right, upper.right) if right is None else right
    shape = cell.box("GatPoly", min(lower.left, upper.left), BAR_Y - BAR_HALF, right, BAR_Y + BAR_HALF)
    cell.box("GatPoly", lower.left, lower.top - 0.01, lower.right, shape.bottom + 0.01)
    cell.box("GatPoly", upper.left, shape.top - 0.01, upper.right, upper.bottom + 0.01)
    return shape


def column_to(column, bottom, top):
    cell.box("Metal1", column.left, bottom, column.right, top)


def gate_drop(contact, gate_bar, drop, track):
    """a contact on a gate bar, brought down between two P1 columns to a Metal2 track"""
    cell.poly_contact(contact, BAR_Y, gate_bar.left, gate_bar.right)
    cell.wire("Metal1", [(contact, BAR_Y), (drop, BAR_Y), (drop, track)], WIRE)
    cell.via1(drop, track, upright=True)


# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------
xn3, xn1, xn2 = cell.chain(["XN3", "XN1", "XN2"], FIRST, P1_CENTRE)
xn0, xn4 = cell.chain(["XN0", "XN4"], RIGHT, P1_CENTRE)

xp3 = cell.place("XP3", xn3.gates[0].center().x + 0.25, LATCH_CENTRE)
xp2 = cell.place("XP2", xn2.gates[0].center().x, LATCH_CENTRE)
xp4 = cell.place("XP4", xn4.gates[0].center().x, OUTPUT_CENTRE, drop=("pSD",))
pmos_implant(cell, xp4, butted_tie=True)

xni = cell.place("XNI", CORE_GATE, CORE_N_CENTRE)
xpi = cell.place("XPI", CORE_GATE, CORE_P_CENTRE)

# ------------------------------------------------------------------------------
# supplies
# ------------------------------------------------------------------------------
for column in (xn3.columns[1], xn1.columns[2], xn0.columns[0], xn0.columns[2]):
    column_to(column, 0, column.top)
for column in (xp3.columns[0], xp2.columns[0]):
    column_to(column, t.VDDH_TRACK_CENTRE - 0.26, column.top)
    cell.via1(column.center().x, t.VDDH_TRACK_CENTRE)
source = xp4.columns[0]
column_to(source, source.bottom, t.VDDH_TRACK_CENTRE + 0.145)
cell.via1(source.center().x, t.VDDH_TRACK_CENTRE)
column_to(xpi.columns[0], xpi.columns[0].bottom, t.ROW_HEIGHT)

# core nMOS source down to the VSS rail between the right chain's first two columns
strap = (xn0.columns[0].center().x + xn0.columns[1].center().x) / 2
core_source = xni.columns[0]
cell.wire("Metal1", [(core_source.center().x, core_source.center().y), (strap, core_source.center().y),
                     (strap, 0)], WIRE)

# ------------------------------------------------------------------------------
# gates
# ------------------------------------------------------------------------------
left_bar   = bar(xn3.gates[0], xp3.gates[0], right=xn1.gates[0].left - 0.24)
middle_bar = bar(xn2.gates[0], xp2.gates[0])
right_bar  = bar(xn4.gates[0], xp4.gates[0])

# pull-down fingers joined, A above the chain and an below it
first, second = xn0.gates
cell.box("GatPoly", first.left, BAR_Y - BAR_HALF, second.right, BAR_Y + BAR_HALF)
first, second = xn1.gates
cell.box("GatPoly", first.left, first.bottom - 0.18, second.right, first.bottom + 0.01)

# core inverter gate column, down to the A contact below the nMOS
low, high = xni.gates[0], xpi.gates[0]
cell.box("GatPoly", low.left, low.top - 0.01, high.right, high.bottom + 0.01)
cell.box("GatPoly", low.left, A_CONTACT, low.right, low.bottom + 0.01)

# ------------------------------------------------------------------------------
# xb
# ------------------------------------------------------------------------------
left_drop  = xn3.gates[0].center().x
right_drop = xn4.gates[0].center().x
gate_drop(left_drop, left_bar, left_drop, XB_TRACK)
gate_drop(right_bar.left + 0.12, right_bar, right_drop, XB_TRACK)

drain = xn2.columns[1]
column_to(drain, XB_TRACK - 0.145, xp2.columns[1].top)
cell.via1(drain.center().x, XB_TRACK, upright=True)
drain = xn0.columns[1]
column_to(drain, XB_TRACK - 0.145, drain.top)
cell.via1(drain.center().x, XB_TRACK, upright=True)

cell.wire("Metal2", [(left_drop, XB_TRACK), (right_drop, XB_TRACK)], TRACK)

# ------------------------------------------------------------------------------
# x
# ------------------------------------------------------------------------------
for drain in (xn3.columns[0], xn1.columns[1]):
    column_to(drain, min(drain.bottom, X_TRACK - 0.30), max(drain.top, X_TRACK + 0.25))
    cell.via1(drain.center().x, X_TRACK, upright=True)

middle_drop = xn2.gates[0].center().x
gate_drop(middle_bar.left + 0.175, middle_bar, middle_drop, X_TRACK)

latch_drain = xp3.columns[1]
column_to(latch_drain, X_VIA - 0.145, latch_drain.top)
cell.via1(latch_drain.center().x, X_VIA, upright=True)
cell.wire("Metal2", [(latch_drain.center().x, X_VIA), (latch_drain.center().x, X_TRACK)], TRACK)

cell.wire("Metal2", [(xn3.columns[0].center().x, X_TRACK), (middle_drop, X_TRACK)], X_TRACK_WIDTH)

# ------------------------------------------------------------------------------
# an
# ------------------------------------------------------------------------------
finger = xn1.gates[1]
cell.poly_contact(finger.center().x, BAR_Y, finger.left, finger.right)
rise = xp3.columns[1].right + 0.34
core_drain = xni.columns[1]
cell.wire("Metal1", [(finger.center().x, BAR_Y), (finger.center().x, AN_JOG), (rise, AN_JOG), (rise, AN_TRACK),
                     (core_drain.center().x, AN_TRACK)], WIRE)
column_to(core_drain, core_drain.bottom, xpi.columns[1].top)

# ------------------------------------------------------------------------------
# A and Y
# ------------------------------------------------------------------------------
a_column = core_source.center().x - 0.05
cell.poly_contact(a_column, BAR_Y, xn0.gates[0].left, xn0.gates[1].right)
cell.poly_contact(a_column, A_CONTACT, xni.gates[0].left, xni.gates[0].right)
cell.pin("A", a_column - WIRE / 2, BAR_Y - 0.08, a_column + WIRE / 2, A_CONTACT + 0.08)

low, high = xn4.columns[1], xp4.columns[1]
cell.box("Metal1", max(low.left, high.left), low.bottom, min(low.right, high.right), high.top)
cell.label("Y", "Metal1", low)

cell.write(output)
