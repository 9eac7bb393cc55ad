# ------------------------------------------------------------------------------
# layout.py    TAP_X1 substrate and NWell ties
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import CellLayout, arguments

N33_TIE = 0.24
P2_TIE  = 0.48
STRAP   = 0.70

schematic, devices, output = arguments("TAP_X1")
cell = CellLayout("TAP_X1", 2, schematic, devices)
cell.template()
cell.n33_tie(N33_TIE)
cell.p2_tie(P2_TIE, STRAP)
cell.write(output)
