# ------------------------------------------------------------------------------
# layout.py    FILL2 ties, rails and VDDH track
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import CellLayout, arguments

schematic, devices, output = arguments("FILL2")
cell = CellLayout("FILL2", 2, schematic, devices)
cell.template()
cell.n33_tie(t.SITE_WIDTH)
cell.write(output)
