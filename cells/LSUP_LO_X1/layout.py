# ------------------------------------------------------------------------------
# layout.py    LSUP_LO_X1 placement and wiring
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import BUTTED_STAGE_GATE as OUTPUT_GATE
from ocels.layout import CONTACT_HALF, VIA1_SIZE, CellLayout, arguments, hv_inverter

# ------------------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------------------
# Band P1 holds, from the left, the output nMOS, the sl pass chain (XN3 and
# XN2 sharing their ml columns), the two slave stacks and the sr pass chain.
# Each slave stack puts its two series nMOS one above the other under one
# gate, and the two series pMOS of each slave inverter stand the same way in
# band N33, their long gates running down onto the nMOS gates below. The thin
# inverters sit over the outer ends of the pass chains.
SITES = 39

OUTPUT_NMOS_TOP = 1.75
PMOS_BOTTOM     = 2.55
PASS_CENTRE     = 1.26
FIRST_COLUMN    = 1.945
CHAIN_TO_STACK  = 0.925
STACK_PITCH     = 1.34
STACK_LOW       = 0.92
STACK_HIGH      = 1.60
LONG_LOW        = 2.70
LONG_HIGH       = 3.36
LONG_REACH      = 1.775

THIN_N_CENTRE = 4.81
THIN_P_CENTRE = 6.51
THIN_PITCH    = 0.51
THIN_GATE_Y   = 4.09
THIN_STRAP_Y  = 5.70

# ------------------------------------------------------------------------------
# wiring heights
# ------------------------------------------------------------------------------
# Gate contacts over a pass chain keep Cnt.e to the chain and, where a long
# pMOS stands above, stay clear of its gate, which reaches down to 2.37 um.
# The CLK contacts sit under the chains for that reason. The xn strap sits
# lower than the other straps to keep M1.b to the pad of the x contact.
CLK_TRACK     = 0.51
ML_TRACK      = 1.34
SL_TRACK      = 1.76
XN_STRAP_Y    = 1.94
STRAP_Y       = 1.97
UPPER_CONTACT = 2.32
X_TRACK       = UPPER_CONTACT
SL_WIRE_Y     = 2.36
XN_TRACK      = 2.74
SL_JOG        = 1.65

OUTPUT_PAD_BOTTOM = 2.00
X_PAD_TOP         = 2.60
VDDH_PAD_BOTTOM   = 3.10

# ------------------------------------------------------------------------------
# pins
# ------------------------------------------------------------------------------
# Each pin holds a crossing of the Metal1 and Metal2 tracks, D and Q at
# 4.20 um above the VDDH track and CLK at 0.42 um, where its Metal2 track
# also belongs to the port.
D_PIN_X    = 3.84
CLK_PIN_X  = 7.20
PIN_BOTTOM = 3.90
PIN_TOP    = 4.32

WIRE      = 0.16
TRACK     = 0.20
PAD_HALF  = 0.22
VIA1_HALF = VIA1_SIZE / 2
PAD_REACH = CONTACT_HALF + 0.07

schematic, devices, output = arguments("LSUP_LO_X1")
cell = CellLayout("LSUP_LO_X1", SITES, schematic, devices)
cell.template()


def column_to(column, bottom, top, width=None):
    """a column's Metal1 carried to bottom and top, narrowed to width where given"""
    x = column.center().x
    half = column.width() / 2 if width is None else width / 2
    return cell.box("Metal1", x - half, bottom, x + half, top)


def strap(left, right, y):
    return cell.box("Metal1", left, y - WIRE / 2, right, y + WIRE / 2)


def bar(gates, bottom, top):
    """a poly bar across gates, reaching each gate's end"""
    return cell.box("GatPoly", gates[0].left, bottom, gates[-1].right, top)


def bar_above(gates):
    return bar(gates, gates[0].top - 0.01, gates[0].top + 0.25)


def bar_below(gates):
    return bar(gates, gates[0].bottom - 0.18, gates[0].bottom + 0.01)


def contact(x, y, left=None, right=None):
    """a gate contact on a poly pad, which runs on to left and right where given"""
    cell.poly_contact(x, y, x - PAD_REACH if left is None else left, x + PAD_REACH if right is None else right)


def via(x, y, left=None, bottom=None, right=None, top=None):
    """a Via1 with the kit's Metal1 and Metal2 pads, the Metal1 grown to any side given"""
    half = VIA1_HALF
    cell.box("Via1", x - half, y - half, x + half, y + half)
    cell.box("Metal2", x - half - 0.05, y - half - 0.005, x + half + 0.05, y + half + 0.005)
    return cell.box("Metal1", x - half - 0.05 if left is None else left, y - half - 0.01 if bottom is None else bottom,
                    x + half + 0.05 if right is None else right, y + half + 0.01 if top is None else top)


def track(points):
    cell.wire("Metal2", points, TRACK)


def thin_drains(n, p):
    """the outer columns of a thin nMOS joined over it, and to the pMOS drain above"""
    column_to(n.columns[0], n.columns[0].bottom, p.columns[0].top)
    column_to(n.columns[2], n.columns[2].bottom, THIN_STRAP_Y + WIRE / 2)
    strap(n.columns[0].left, n.columns[2].right, THIN_STRAP_Y)


def poly_join(lower, upper):
    """poly from the top of a lower gate to the bottom of the gate above it"""
    cell.box("GatPoly", max(lower.left, upper.left), lower.top - 0.01, min(lower.right, upper.right),
             upper.bottom + 0.01)


# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------
stage = hv_inverter(cell, "XN10", "XP10", OUTPUT_GATE, nmos_top=OUTPUT_NMOS_TOP, pmos_bottom=PMOS_BOTTOM,
                    butted_tie=True)

xn3, xn2 = cell.chain(["XN3", "XN2"], FIRST_COLUMN, PASS_CENTRE)
left = xn3.columns + xn2.columns[1:]

left_gate  = left[-1].center().x + CHAIN_TO_STACK
right_gate = left_gate + STACK_PITCH
xn7 = cell.place("XN7", left_gate, STACK_LOW)
xn6 = cell.place("XN6", left_gate, STACK_HIGH)
xn9 = cell.place("XN9", right_gate, STACK_LOW)
xn8 = cell.place("XN8", right_gate, STACK_HIGH)

xn4, xn5 = cell.chain(["XN4", "XN5"], right_gate + CHAIN_TO_STACK, PASS_CENTRE)
right = xn4.columns + xn5.columns[1:]

xp7 = cell.place("XP7", left_gate - LONG_REACH, LONG_LOW, drop=("pSD",))
xp6 = cell.place("XP6", left_gate - LONG_REACH, LONG_HIGH, drop=("pSD",))
xp9 = cell.place("XP9", right_gate + LONG_REACH, LONG_LOW, drop=("pSD",))
xp8 = cell.place("XP8", right_gate + LONG_REACH, LONG_HIGH, drop=("pSD",))
cell.box("pSD", xp7.activ.left - t.PSD_ACTIV_ENCLOSE, xp7.activ.bottom - t.PSD_HV_GATE_REACH,
         xp9.activ.right + t.PSD_ACTIV_ENCLOSE, xp8.activ.top + t.PSD_HV_GATE_REACH)

# thin inverters, sources over a pass chain gate
data_source = xn3.gates[3].center().x
data_out    = xn5.gates[2].center().x
xn0 = cell.place("XN0", data_source, THIN_N_CENTRE)
xp0 = cell.place("XP0", data_source - THIN_PITCH / 2, THIN_P_CENTRE)
xn1 = cell.place("XN1", data_out, THIN_N_CENTRE)
xp1 = cell.place("XP1", data_out - THIN_PITCH / 2, THIN_P_CENTRE)

# ------------------------------------------------------------------------------
# gates
# ------------------------------------------------------------------------------
for low, high, long_low, long_high in ((xn7, xn6, xp7, xp6), (xn9, xn8, xp9, xp8)):
    poly_join(low.gates[0], high.gates[0])
    poly_join(high.gates[0], long_low.gates[0])
    poly_join(long_low.gates[0], long_high.gates[0])

bar_above(xn3.gates)
bar_below(xn2.gates)
bar_below(xn4.gates)
bar_above(xn5.gates)

for n, p in ((xn0, xp0), (xn1, xp1)):
    poly_join(n.gates[0], p.gates[0])

# ------------------------------------------------------------------------------
# supplies
# ------------------------------------------------------------------------------
for column in (xn7.columns[0], xn9.columns[1]):
    column_to(column, 0, column.top)
for column in (xp6.columns[0], xp8.columns[1]):
    column_to(column, VDDH_PAD_BOTTOM, column.top)
    via(column.center().x, t.VDDH_TRACK_CENTRE)

# thin sources to the rails, the nMOS ones down between pass chain columns
for n, p in ((xn0, xp0), (xn1, xp1)):
    column_to(n.columns[1], 0, n.columns[1].top, WIRE)
    column_to(p.columns[1], p.columns[1].bottom, t.ROW_HEIGHT)

# ------------------------------------------------------------------------------
# ml, mr, nl, nr, pl and pr
# ------------------------------------------------------------------------------
for columns in (left, right):
    for column in columns[0::2]:
        via(column.center().x, ML_TRACK)
    track([(columns[0].center().x, ML_TRACK), (columns[-1].center().x, ML_TRACK)])

for low, high in ((xn7.columns[1], xn6.columns[1]), (xn9.columns[0], xn8.columns[0]),
                  (xp7.columns[1], xp6.columns[1]), (xp9.columns[0], xp8.columns[0])):
    column_to(low, low.bottom, high.top)

# ------------------------------------------------------------------------------
# sl
# ------------------------------------------------------------------------------
# The sl columns of the left chain, the drain of XP7 and the drain of XN6 meet
# on a strap over the chain. XN6's drain climbs on past the sr contact to the
# gate of the right stack, and the output stage's gate comes in on Metal2.
riser = xp7.columns[0]
column_to(riser, STRAP_Y - WIRE / 2, riser.top, WIRE)
for column in (left[5], left[7]):
    column_to(column, column.bottom, STRAP_Y + WIRE / 2)
    via(column.center().x, SL_TRACK, top=STRAP_Y)
drain = xn6.columns[0]
column_to(drain, drain.bottom, SL_WIRE_Y + WIRE / 2, WIRE)
strap(riser.center().x - WIRE / 2, drain.center().x + WIRE / 2, STRAP_Y)

gate = xn8.gates[0]
contact(gate.center().x, UPPER_CONTACT)
strap(drain.center().x - WIRE / 2, gate.center().x, SL_WIRE_Y)

output_contact = OUTPUT_GATE - 0.10
contact(output_contact, UPPER_CONTACT, stage.bar.left, stage.bar.right)
via(output_contact, UPPER_CONTACT, bottom=OUTPUT_PAD_BOTTOM)
track([(output_contact, UPPER_CONTACT), (SL_JOG, UPPER_CONTACT), (SL_JOG, SL_TRACK), (left[7].center().x, SL_TRACK)])

# ------------------------------------------------------------------------------
# sr
# ------------------------------------------------------------------------------
gate = xn6.gates[0]
contact(gate.center().x, STRAP_Y)
riser = xp9.columns[1]
column_to(riser, STRAP_Y - WIRE / 2, riser.top, WIRE)
for column in (right[1], right[3], xn8.columns[1]):
    column_to(column, column.bottom, STRAP_Y + WIRE / 2)
strap(gate.center().x, riser.center().x + WIRE / 2, STRAP_Y)

# ------------------------------------------------------------------------------
# CLK
# ------------------------------------------------------------------------------
right_clk = xn4.gates[1].center().x
for x in (CLK_PIN_X, right_clk):
    contact(x, CLK_TRACK)
    pad = via(x, CLK_TRACK, left=x - PAD_HALF, right=x + PAD_HALF)
track([(CLK_PIN_X, CLK_TRACK), (right_clk, CLK_TRACK)])
cell.pin("CLK", CLK_PIN_X - PAD_HALF, pad.bottom, CLK_PIN_X + PAD_HALF, pad.top)

# ------------------------------------------------------------------------------
# x
# ------------------------------------------------------------------------------
x_contact = xn3.gates[1].center().x
contact(x_contact, UPPER_CONTACT)
via(x_contact, X_TRACK, top=X_PAD_TOP)

n, p = xn1, xp1
thin_drains(n, p)

# thin output down onto the right chain's x columns
riser_x = t.snap((right[7].center().x + n.columns[2].center().x) / 2)
cell.box("Metal1", riser_x - WIRE / 2, right[7].top - 0.01, riser_x + WIRE / 2, n.columns[2].bottom + 0.01)
column_to(right[5], right[5].bottom, X_TRACK, WIRE)
via(right[5].center().x, X_TRACK)
via(riser_x, X_TRACK)
track([(x_contact, X_TRACK), (riser_x, X_TRACK)])

# ------------------------------------------------------------------------------
# xn
# ------------------------------------------------------------------------------
n, p = xn0, xp0
thin_drains(n, p)
for column in (left[1], left[3]):
    column_to(column, column.bottom, XN_STRAP_Y + WIRE / 2)
strap(left[1].left, left[3].right, XN_STRAP_Y)
xn_riser = n.columns[0].center().x
cell.box("Metal1", xn_riser - WIRE / 2, XN_STRAP_Y, xn_riser + WIRE / 2, n.columns[0].bottom + 0.01)
via(xn_riser, XN_TRACK)

xn_contact = right[6].center().x
contact(xn_contact, UPPER_CONTACT)
cell.box("Metal1", xn_contact - WIRE / 2, UPPER_CONTACT, xn_contact + WIRE / 2, THIN_GATE_Y)
via(xn_contact, XN_TRACK)
track([(xn_riser, XN_TRACK), (xn_contact, XN_TRACK)])
contact(xn_contact, THIN_GATE_Y, right=xn1.gates[-1].right)

# ------------------------------------------------------------------------------
# D and Q
# ------------------------------------------------------------------------------
contact(D_PIN_X, THIN_GATE_Y, right=xn0.gates[-1].right)
cell.pin("D", D_PIN_X - CONTACT_HALF - 0.05, PIN_BOTTOM, D_PIN_X + CONTACT_HALF + 0.05, PIN_TOP)

drain = stage.drain
cell.label("Q", "Metal1", cell.box("Metal1", drain.left, drain.bottom, drain.right, PIN_TOP))

cell.write(output)
