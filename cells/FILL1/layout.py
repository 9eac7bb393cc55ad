# ------------------------------------------------------------------------------
# layout.py    FILL1 ties, rails and VDDH track
# ------------------------------------------------------------------------------
from ocels import template as t
from ocels.layout import CellLayout, arguments

schematic, devices, output = arguments("FILL1")
cell = CellLayout("FILL1", 1, schematic, devices)
cell.template()
cell.n33_tie(t.SITE_WIDTH / 2)
cell.write(output)
