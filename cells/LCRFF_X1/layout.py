# ------------------------------------------------------------------------------
# layout.py    LCRFF_X1 placement and wiring
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import CONTACT_HALF, VIA1_SIZE, CellLayout, LayoutError, arguments

# ------------------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------------------
# Band P1 holds, from the left, the sl pass chain, the left slave stack, the
# two level-down nMOS on one Activ, the right slave stack and the sr pass
# chain, each 0.21 um from the next. The long slave pMOS stand in band N33
# over the stacks as in LSUP_LO_X1, and the level-down pMOS in their own
# ThickGateOx region in band N12 over the level-down nMOS. The clock and master
# sit in bands P2 and N12 over the sl chain, and the inverter that gives x over
# the sr chain.
SITES = 40

FIRST_COLUMN    = 0.28
PASS_CENTRE     = 1.26
NEIGHBOUR_STEP  = 0.925
STACK_LOW       = 0.92
STACK_HIGH      = 1.60
PAIR_CENTRE     = 1.07
LONG_LOW        = 2.70
LONG_HIGH       = 3.36
LONG_REACH      = 1.775
LEVEL_DOWN_Y    = t.N12_HV_PMOS_BOTTOM + 0.39
LEVEL_DOWN_LEFT = 0.73

THIN_N_CENTRE = 4.81
GATE_N_CENTRE = 5.14
P_BOTTOM      = t.N12_PMOS_BOTTOM
INVERTER_A    = 0.505
GATE_COLUMN   = 2.34
CLOCK_COLUMN  = 4.545
TURNED_CENTRE = 6.225
X_INVERTER    = 17.675

# ------------------------------------------------------------------------------
# wiring heights
# ------------------------------------------------------------------------------
# Metal2 runs below the VDDH track on six levels. Over the middle, sr crosses
# on 1.97 um and sl on 2.38 um, so that the Metal1 of Q and qn can rise between
# them to band N12.
CKP_TRACK       = 0.51
XN_TRACK        = 0.92
ML_TRACK        = 1.34
SL_TRACK        = 1.97
SR_CROSSING     = 1.97
SL_CROSSING     = 2.38
X_TRACK         = 2.80
STRAP_Y         = 1.97
LOW_STRAP_Y     = 1.94
UPPER_CONTACT   = 2.32
PAIR_CONTACT    = 1.60
VDDH_PAD_BOTTOM = 3.10

# Metal1 in band N33 and at the foot of band P2
GROUND_JOG   = 3.45
CLOCK_GROUND = 3.60
X_ROUTE      = 3.76
FOOT_JOG     = 3.90
FOOT_CONTACT = 3.90

# Metal1 and Metal2 in bands P2 and N12
CKP_LANE           = 4.25
GATE_CONTACT       = 4.67
CKN_LANE           = 4.67
A_LANE             = 5.14
D_STRAP            = 5.58
GAP_STRAP          = 5.66
GAP_CONTACT        = 5.70
CLK_CONTACT        = 5.88
CKP_JOG            = 5.10
CKP_RISER          = 6.00
LEVEL_DOWN_CONTACT = 5.66

DETOUR         = 0.45
X_N_REACH      = 0.40
X_P_REACH      = 0.39
A_REACH        = 0.305
XN_INPUT_REACH = 0.22

# ------------------------------------------------------------------------------
# pins
# ------------------------------------------------------------------------------
# Each pin holds a crossing of the Metal1 and Metal2 tracks above the VDDH
# track with no Metal2 over it.
D_PIN_Y    = 5.46
CLK_PIN_Y  = 5.88
Q_PIN_X    = 8.64
Q_PIN_Y    = 4.62
PIN_HALF_X = 0.13
PIN_HALF_Y = 0.18

WIRE      = 0.16
TRACK     = 0.20
PAD_HALF  = 0.22
SIDE_GAP  = 0.105
VIA1_HALF = VIA1_SIZE / 2
PAD_REACH = CONTACT_HALF + 0.07

schematic, devices, output = arguments("LCRFF_X1")
cell = CellLayout("LCRFF_X1", SITES, schematic, devices)
cell.template()


def column_to(column, bottom, top, width=None):
    """a column's Metal1 carried to bottom and top, narrowed to width where given"""
    x = column.center().x
    half = column.width() / 2 if width is None else width / 2
    return cell.box("Metal1", x - half, bottom, x + half, top)


def wire(points, width=WIRE):
    cell.wire("Metal1", points, width)


def strap(left, right, y):
    return cell.box("Metal1", left, y - WIRE / 2, right, y + WIRE / 2)


def bar(gates, bottom, top):
    """a poly bar across gates, reaching each gate's end"""
    return cell.box("GatPoly", gates[0].left, bottom, gates[-1].right, top)


def bar_above(gates, contact_y):
    return bar(gates, gates[0].top - 0.01, contact_y)


def bar_below(gates, contact_y):
    return bar(gates, contact_y, gates[0].bottom + 0.01)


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


def poly_join(lower, upper):
    """poly from the top of a lower gate to the bottom of the gate above it"""
    cell.box("GatPoly", max(lower.left, upper.left), lower.top - 0.01, min(lower.right, upper.right),
             upper.bottom + 0.01)


def on_floor(name, bottom):
    """the centre that puts a device's Activ bottom at bottom"""
    return bottom + schematic.device(name).finger_width / 2


def pin_box(x, y):
    return cell.box("Metal1", x - PIN_HALF_X, y - PIN_HALF_Y, x + PIN_HALF_X, y + PIN_HALF_Y)


def window(placed):
    """the band window that a placed device's Activ must keep to"""
    device = placed.device
    if device.thick and device.polarity == "n":
        return t.P1_NMOS_BOTTOM, t.P1_NMOS_TOP
    if device.thick and placed.activ.bottom > t.BAND["N12"].bottom:
        return t.N12_HV_PMOS_BOTTOM, t.N12_HV_PMOS_TOP
    if device.thick:
        return t.N33_PMOS_BOTTOM, t.N33_PMOS_TOP
    if device.polarity == "n":
        return t.P2_NMOS_BOTTOM, t.P2_NMOS_TOP
    return t.N12_PMOS_BOTTOM, t.N12_PMOS_TOP


# ------------------------------------------------------------------------------
# band P1
# ------------------------------------------------------------------------------
xn7, xn6 = cell.chain(["XN7", "XN6"], FIRST_COLUMN, PASS_CENTRE)
left = xn7.columns + xn6.columns[1:]

left_gate = left[-1].center().x + NEIGHBOUR_STEP
xn11 = cell.place("XN11", left_gate, STACK_LOW)
xn10 = cell.place("XN10", left_gate, STACK_HIGH)

xn14, xn15 = cell.chain(["XN14", "XN15"], left_gate + NEIGHBOUR_STEP, PAIR_CENTRE)
pair = xn14.columns + xn15.columns[1:]

right_gate = pair[-1].center().x + NEIGHBOUR_STEP
xn13 = cell.place("XN13", right_gate, STACK_LOW)
xn12 = cell.place("XN12", right_gate, STACK_HIGH)

xn8, xn9 = cell.chain(["XN8", "XN9"], right_gate + NEIGHBOUR_STEP, PASS_CENTRE)
right = xn8.columns + xn9.columns[1:]
if xn9.activ.right > cell.width - SIDE_GAP + 1e-6:
    raise LayoutError(f"LCRFF_X1: XN9 ends within {SIDE_GAP} um of the cell side (Act.b)")

# ------------------------------------------------------------------------------
# band N33
# ------------------------------------------------------------------------------
xp11 = cell.place("XP11", left_gate - LONG_REACH, LONG_LOW, drop=("pSD",))
xp10 = cell.place("XP10", left_gate - LONG_REACH, LONG_HIGH, drop=("pSD",))
xp13 = cell.place("XP13", right_gate + LONG_REACH, LONG_LOW, drop=("pSD",))
xp12 = cell.place("XP12", right_gate + LONG_REACH, LONG_HIGH, drop=("pSD",))
cell.box("pSD", xp11.activ.left - t.PSD_ACTIV_ENCLOSE, xp11.activ.bottom - t.PSD_HV_GATE_REACH,
         xp13.activ.right + t.PSD_ACTIV_ENCLOSE, xp12.activ.top + t.PSD_HV_GATE_REACH)

# ------------------------------------------------------------------------------
# bands P2 and N12
# ------------------------------------------------------------------------------
xn3 = cell.place("XN3", INVERTER_A + 0.51, THIN_N_CENTRE)
xp3 = cell.place("XP3", INVERTER_A + 0.255, on_floor("XP3", P_BOTTOM))

xn5, xn2 = cell.chain(["XN5", "XN2"], GATE_COLUMN, GATE_N_CENTRE)
xp2, xp5 = cell.chain(["XP2", "XP5"], GATE_COLUMN, on_floor("XP2", P_BOTTOM))

xn0, xn1 = cell.chain(["XN0", "XN1"], CLOCK_COLUMN, THIN_N_CENTRE)
xp0 = cell.place("XP0", xn0.gates[0].center().x, t.N12_PMOS_TOP - schematic.device("XP0").finger_width / 2)

# XP1's single finger is taller than the N12 window, so it lies on its side.
_, _, _, upright, _ = cell.source("XP1")
xp1 = cell.place("XP1", TURNED_CENTRE, P_BOTTOM + upright.width() / 2, turned=True)
cell.box("pSD", xp0.activ.left - t.PSD_ACTIV_ENCLOSE, xp1.activ.bottom - t.PSD_ACTIV_ENCLOSE,
         xp1.activ.right + t.PSD_LV_GATE_REACH, xp0.activ.top + t.PSD_LV_GATE_REACH)

xn4 = cell.place("XN4", X_INVERTER, THIN_N_CENTRE)
xp4 = cell.place("XP4", xn4.gates[0].center().x, on_floor("XP4", P_BOTTOM))

xp14, xp15 = cell.chain(["XP14", "XP15"], pair[0].center().x - LEVEL_DOWN_LEFT, LEVEL_DOWN_Y)
cell.vdd_thick_oxide(xp14.activ.left - t.TGO_ACTIV_ENCLOSE, xp15.activ.right + t.TGO_ACTIV_ENCLOSE)

# ------------------------------------------------------------------------------
# gates
# ------------------------------------------------------------------------------
for low, high, long_low, long_high in ((xn11, xn10, xp11, xp10), (xn13, xn12, xp13, xp12)):
    poly_join(low.gates[0], high.gates[0])
    poly_join(high.gates[0], long_low.gates[0])
    poly_join(long_low.gates[0], long_high.gates[0])

bar_above(xn7.gates, UPPER_CONTACT - 0.14)
bar_below(xn6.gates, xn6.gates[0].bottom - 0.18)
bar_below(xn8.gates, xn8.gates[0].bottom - 0.18)
bar_above(xn9.gates, UPPER_CONTACT - 0.14)
for gate in xn14.gates + xn15.gates:
    contact(gate.center().x, PAIR_CONTACT, gate.left, gate.right)

for n, p in ((xn3, xp3), (xn5, xp2), (xn2, xp5), (xn0, xp0), (xn4, xp4)):
    poly_join(n.gates[0], p.gates[0])
bar_below(xn3.gates, FOOT_CONTACT)
bar_below(xn4.gates, FOOT_CONTACT)
for gate in xn5.gates + xn2.gates:
    contact(gate.center().x, GATE_CONTACT, gate.left, gate.right)

# XN1's gate steps right in the gap to keep Gat.d from XP0's Activ, then
# rises to the end of XP1's gate.
gate = xn1.gates[0]
contact(gate.center().x, GAP_CONTACT, gate.left, gate.right)
cell.box("GatPoly", gate.left, gate.top - 0.01, gate.right, GAP_CONTACT)
riser_left = xp0.activ.right + 0.07
cell.box("GatPoly", riser_left, GAP_CONTACT, riser_left + gate.width(), xp1.gates[0].top)

for device in (xp14, xp15):
    bar(device.gates, LEVEL_DOWN_CONTACT - 0.15, device.gates[0].bottom + 0.01)

# ------------------------------------------------------------------------------
# supplies
# ------------------------------------------------------------------------------
for column in (xn11.columns[0], xn13.columns[1], pair[1]):
    column_to(column, 0, column.top)

# slave pMOS sources to the VDDH track
for column in (xp10.columns[0], xp12.columns[1]):
    column_to(column, VDDH_PAD_BOTTOM, column.top)
via(xp10.columns[0].center().x, t.VDDH_TRACK_CENTRE)
via(xp12.columns[1].center().x, t.VDDH_TRACK_CENTRE)

# N33 tie
cell.n33_tie(xn9.gates[1].center().x)

# pMOS sources up to the VDD rail
for column in (xp3.columns[1], xp0.columns[1], xp4.columns[0], xp14.columns[0], xp14.columns[2],
               xp15.columns[2]):
    column_to(column, column.bottom, t.ROW_HEIGHT)
row = xp1.columns[1]
cell.box("Metal1", row.center().x - 0.13, row.bottom, row.center().x + 0.13, t.ROW_HEIGHT)

# thin sources down to the VSS rail between pass chain columns
for column, jog, drop in ((xn3.columns[1], GROUND_JOG, xn7.gates[0]), (xn0.columns[1], CLOCK_GROUND, xn6.gates[1]),
                          (xn4.columns[2], FOOT_JOG, xn9.gates[3])):
    x = column.center().x
    wire([(x, column.bottom + 0.01), (x, jog), (drop.center().x, jog), (drop.center().x, 0)])

# sources of the x inverter joined over it
for column in (xn4.columns[0], xn4.columns[2]):
    via(column.center().x, THIN_N_CENTRE)
track([(xn4.columns[0].center().x, THIN_N_CENTRE), (xn4.columns[2].center().x, THIN_N_CENTRE)])

# ------------------------------------------------------------------------------
# ml, mr, nl, nr, pl and pr
# ------------------------------------------------------------------------------
for columns in (left, right):
    for column in columns[0::2]:
        column_to(column, min(column.bottom, ML_TRACK - 0.105), max(column.top, ML_TRACK + 0.105))
        via(column.center().x, ML_TRACK)
    track([(columns[0].center().x, ML_TRACK), (columns[-1].center().x, ML_TRACK)])

for low, high in ((xn11.columns[1], xn10.columns[1]), (xn13.columns[0], xn12.columns[0]),
                  (xp11.columns[1], xp10.columns[1]), (xp13.columns[0], xp12.columns[0])):
    column_to(low, low.bottom, high.top)

# ------------------------------------------------------------------------------
# sl
# ------------------------------------------------------------------------------
# Over the sl chain sl runs on Metal2, which leaves room for thin sources and
# ckp to come down between its columns. It crosses the middle on Metal2 too.
riser = xp11.columns[0]
column_to(riser, SL_TRACK - 0.105, riser.top, WIRE)
via(riser.center().x, SL_TRACK)
for column in (left[5], left[7]):
    column_to(column, column.bottom, SL_TRACK + 0.105)
    via(column.center().x, SL_TRACK)
track([(riser.center().x, SL_TRACK), (left[7].center().x, SL_TRACK)])

drain = xn10.columns[0]
column_to(left[7], left[7].bottom, STRAP_Y + WIRE / 2)
strap(left[7].center().x - WIRE / 2, drain.center().x + WIRE / 2, STRAP_Y)
column_to(drain, drain.bottom, SL_CROSSING + 0.105, WIRE)
via(drain.center().x, SL_CROSSING)

contact(right_gate, UPPER_CONTACT)
via(right_gate, SL_CROSSING, right=right_gate + 0.545)
track([(drain.center().x, SL_CROSSING), (right_gate, SL_CROSSING)])

gate = xn14.gates[0].center().x
wire([(gate, PAIR_CONTACT), (gate, LEVEL_DOWN_CONTACT)])
via(gate, SL_CROSSING)
contact(gate, LEVEL_DOWN_CONTACT)

# ------------------------------------------------------------------------------
# sr
# ------------------------------------------------------------------------------
contact(left_gate, STRAP_Y)
via(left_gate, SR_CROSSING, right=left_gate + 0.45)
drain = xn12.columns[1]
column_to(drain, drain.bottom, SR_CROSSING + 0.105, WIRE)
via(drain.center().x, SR_CROSSING)
track([(left_gate, SR_CROSSING), (drain.center().x, SR_CROSSING)])

riser = xp13.columns[1]
column_to(riser, STRAP_Y - WIRE / 2, riser.top, WIRE)
for column in (right[1], right[3]):
    column_to(column, column.bottom, STRAP_Y + WIRE / 2)
strap(drain.center().x - WIRE / 2, riser.center().x + WIRE / 2, STRAP_Y)

gate = xn15.gates[0].center().x
wire([(gate, PAIR_CONTACT), (gate, LEVEL_DOWN_CONTACT)])
via(gate, SR_CROSSING)
contact(gate, LEVEL_DOWN_CONTACT)

# ------------------------------------------------------------------------------
# Q and qn
# ------------------------------------------------------------------------------
for low, high in ((pair[0], xp14.columns[1]), (pair[2], xp15.columns[1])):
    column_to(low, low.bottom, high.bottom + 0.01, WIRE)

# ------------------------------------------------------------------------------
# ckp
# ------------------------------------------------------------------------------
left_ckp  = xn6.gates[2].center().x
right_ckp = xn8.gates[1].center().x
for x in (left_ckp, right_ckp):
    contact(x, CKP_TRACK)
    via(x, CKP_TRACK, left=x - PAD_HALF, right=x + PAD_HALF)
track([(left_ckp, CKP_TRACK), (right_ckp, CKP_TRACK)])

drain = xn1.columns[1]
x = drain.center().x
wire([(x, drain.bottom + 0.01), (x, FOOT_JOG), (left_ckp, FOOT_JOG), (left_ckp, CKP_TRACK)])
via(x, CKP_LANE, bottom=FOOT_JOG, top=drain.bottom + 0.01)
row = xp1.columns[0]
wire([(x, CKP_JOG), (CKP_RISER, CKP_JOG), (CKP_RISER, row.bottom + 0.01)])

gate = xn5.gates[0].center().x
via(gate, GATE_CONTACT, bottom=CKP_LANE + 0.05)
track([(gate, GATE_CONTACT), (gate, CKP_LANE), (x, CKP_LANE)])

# ------------------------------------------------------------------------------
# ckn
# ------------------------------------------------------------------------------
n, p = xn0.columns[0], xp0.columns[0]
x = n.center().x
column_to(n, GATE_CONTACT - 0.105, n.top)
wire([(x, THIN_N_CENTRE), (x - DETOUR, THIN_N_CENTRE), (x - DETOUR, p.center().y), (x, p.center().y)])
via(x, CKN_LANE)

gate = xn2.gates[0].center().x
clock_gate = xn1.gates[0].center().x
via(gate, GATE_CONTACT, bottom=CKP_LANE + 0.05)
via(clock_gate, GAP_CONTACT, left=clock_gate - 0.20, bottom=GAP_CONTACT - 0.20)
track([(gate, CKN_LANE), (clock_gate, CKN_LANE), (clock_gate, GAP_CONTACT)])

# ------------------------------------------------------------------------------
# D and CLK
# ------------------------------------------------------------------------------
# The transmission gates' pMOS run in the opposite order to their nMOS, so
# that ckn and ckp each hold one poly column through the gap. D and x
# therefore change sides, D over the gap on Metal1 and x round the outside.
n, p = xn2.columns[1], xp2.columns[0]
column_to(n, n.bottom, D_STRAP + WIRE / 2)
column_to(p, D_STRAP - WIRE / 2, p.top)
strap(p.center().x - WIRE / 2, n.center().x + WIRE / 2, D_STRAP)

gate = xn0.gates[0].center().x
contact(gate, CLK_CONTACT)

cell.label("D", "Metal1", pin_box(n.center().x, D_PIN_Y))
cell.label("CLK", "Metal1", pin_box(gate, CLK_PIN_Y))

# ------------------------------------------------------------------------------
# a
# ------------------------------------------------------------------------------
n, p = xn5.columns[1], xp2.columns[1]
via(n.center().x, A_LANE)
via(p.center().x, p.center().y)
a_contact = xn3.gates[0].center().x - A_REACH
contact(a_contact, FOOT_CONTACT, right=xn3.gates[-1].right)
via(a_contact, FOOT_CONTACT, left=a_contact - 0.255, right=a_contact + 0.295)
track([(p.center().x, p.center().y), (n.center().x, A_LANE), (a_contact, A_LANE), (a_contact, FOOT_CONTACT)])

# ------------------------------------------------------------------------------
# x
# ------------------------------------------------------------------------------
x_contact = xn7.gates[3].center().x
contact(x_contact, UPPER_CONTACT)
wire([(x_contact, UPPER_CONTACT), (x_contact, X_ROUTE)])
via(x_contact, X_TRACK)

n, p = xn5.columns[0], xp5.columns[1]
left_riser = n.center().x - X_N_REACH
right_riser = p.center().x + X_P_REACH
wire([(n.center().x, GATE_N_CENTRE), (left_riser, GATE_N_CENTRE), (left_riser, X_ROUTE), (right_riser, X_ROUTE),
      (right_riser, p.center().y), (p.center().x, p.center().y)])

for column in (right[5], right[7]):
    column_to(column, column.bottom, LOW_STRAP_Y + WIRE / 2)
strap(right[5].left, right[7].right, LOW_STRAP_Y)
riser = xn9.gates[2].center().x
n = xn4.columns[1]
wire([(riser, LOW_STRAP_Y), (riser, n.bottom + 0.01)])
via(riser, X_TRACK)
column_to(n, n.bottom, xp4.columns[1].top)
track([(x_contact, X_TRACK), (riser, X_TRACK)])

# ------------------------------------------------------------------------------
# xn
# ------------------------------------------------------------------------------
for column in (left[1], left[3]):
    column_to(column, column.bottom, LOW_STRAP_Y + WIRE / 2)
strap(left[1].left, left[3].right, LOW_STRAP_Y)
riser = xn7.gates[1].center().x
wire([(riser, LOW_STRAP_Y), (riser, xn3.columns[2].bottom + 0.01)])
column_to(left[1], XN_TRACK - 0.105, left[1].bottom)
via(left[1].center().x, XN_TRACK)

first, last = xn3.columns[0], xn3.columns[2]
column_to(first, first.bottom, xp3.columns[0].top)
column_to(last, last.bottom, GAP_STRAP + WIRE / 2)
strap(first.left, last.right, GAP_STRAP)

xn_contact = xn9.gates[0].center().x
contact(xn_contact, UPPER_CONTACT)
xn_input = xn4.gates[0].center().x - XN_INPUT_REACH
contact(xn_input, FOOT_CONTACT, right=xn4.gates[-1].right)
wire([(xn_contact, XN_TRACK), (xn_contact, FOOT_JOG), (xn_input, FOOT_JOG)])
via(xn_contact, XN_TRACK, left=xn_contact - 0.105, bottom=XN_TRACK - 0.145, right=xn_contact + 0.105,
    top=XN_TRACK + 0.145)
track([(left[1].center().x, XN_TRACK), (xn_contact, XN_TRACK)])

# ------------------------------------------------------------------------------
# Q
# ------------------------------------------------------------------------------
cell.label("Q", "Metal1", pin_box(Q_PIN_X, Q_PIN_Y))

# ------------------------------------------------------------------------------
# band windows
# ------------------------------------------------------------------------------
# The layout stops on a device that the schematic makes too wide for its band.
for placed in cell.placed:
    bottom, top = window(placed)
    if placed.activ.bottom < bottom - 1e-6 or placed.activ.top > top + 1e-6:
        raise LayoutError(f"LCRFF_X1: {placed.device.name} leaves its window from {bottom:.2f} to {top:.2f} um")

cell.write(output)
