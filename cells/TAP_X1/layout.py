# ------------------------------------------------------------------------------
# layout.py    TAP_X1 substrate and NWell ties
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import CellLayout, arguments

schematic, devices, output = arguments("TAP_X1")
cell = CellLayout("TAP_X1", 3, schematic, devices)
cell.template()
cell.p2_tie(1.5 * t.SITE_WIDTH)
cell.thin_n33_tie(0.5 * t.SITE_WIDTH)
cell.write(output)
