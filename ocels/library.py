# ------------------------------------------------------------------------------
# library.py    cells, pins and supplies of the Ocels library
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

# ------------------------------------------------------------------------------
# supplies
# ------------------------------------------------------------------------------
SUPPLY_MINIMUM = {
    "VDD":  1.08,
    "VDDH": 3.0,
    "VSS":  0.0,
}
SUPPLY_MAXIMUM = {
    "VDD":  1.32,
    "VDDH": 3.6,
    "VSS":  0.0,
}
GROUND = "VSS"
POWER  = ("VDD", "VDDH")


# ------------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Pin:
    name:      str
    direction: str
    supply:    str
    function:  str = ""


@dataclass(frozen=True)
class Latch:
    """a level-sensitive state element as Liberty's latch group names it"""
    enable:  str
    data_in: str
    state:   str = "IQ"
    inverse: str = "IQN"


@dataclass(frozen=True)
class FlipFlop:
    """an edge-triggered state element as Liberty's ff group names it"""
    clocked_on: str
    next_state: str
    state:      str = "IQ"
    inverse:    str = "IQN"


@dataclass(frozen=True)
class Cell:
    name:          str
    pins:          tuple = field(default_factory=tuple)
    physical:      bool = False
    filler:        bool = False
    level_shifter: bool = False
    latch:         Latch = None
    flip_flop:     FlipFlop = None
    backup_power:  str = None

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]

    @property
    def lef_class(self):
        """the LEF macro class that placers and tie repair read"""
        if self.filler:
            return "CORE SPACER"
        if self.physical:
            return "CORE WELLTAP"
        functions = [pin.function for pin in self.outputs]
        if functions == ["1"]:
            return "CORE TIEHIGH"
        if functions == ["0"]:
            return "CORE TIELOW"
        return "CORE"

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")


CELLS = {cell.name: cell for cell in (
    Cell("INV_X1",     (Pin("A", "input", "VDDH"), Pin("Y", "output", "VDDH", "!A"))),
    Cell("BUF_X2",     (Pin("A", "input", "VDDH"), Pin("Y", "output", "VDDH", "A"))),
    Cell("TIEHI_X1",   (Pin("Y", "output", "VDDH", "1"),)),
    Cell("TIELO_X1",   (Pin("Y", "output", "VDDH", "0"),)),
    Cell("TAP_X1",     physical=True),
    Cell("FILL1",      physical=True, filler=True),
    Cell("FILL2",      physical=True, filler=True),
    Cell("LSUP_XC_X1", (Pin("A", "input", "VDD"), Pin("Y", "output", "VDDH", "A")), level_shifter=True),
    Cell("LSUP_LO_X1", (Pin("D", "input", "VDD"), Pin("CLK", "input", "VDD"), Pin("Q", "output", "VDDH", "IQ")),
         level_shifter=True, latch=Latch(enable="CLK", data_in="D")),
    Cell("LCRFF_X1",   (Pin("D", "input", "VDD"), Pin("CLK", "input", "VDD"), Pin("Q", "output", "VDD", "IQ")),
         flip_flop=FlipFlop(clocked_on="CLK", next_state="D"), backup_power="VDDH"),
)}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"{name} is not a cell of the library") from None
