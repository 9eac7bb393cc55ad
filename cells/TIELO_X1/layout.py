# ------------------------------------------------------------------------------
# layout.py    TIELO_X1 placement and wiring
# ------------------------------------------------------------------------------
from ocels.layout import hv_tie

hv_tie("TIELO_X1", high=False)
