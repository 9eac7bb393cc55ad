# ------------------------------------------------------------------------------
# layout.py    TIEHI_X1 placement and wiring
# ------------------------------------------------------------------------------
from ocels.layout import hv_tie

hv_tie("TIEHI_X1", high=True)
