# ------------------------------------------------------------------------------
# series_stack.py    series stacks solved from single-device tables
# ------------------------------------------------------------------------------
import bisect as search
import math
from pathlib import Path

from command_bench import BenchError

DECK    = Path(__file__).resolve().parent / "write_ratio_devices.sp"
HALVING = 60

# columns of each table the deck writes
TABLES  = {"xn2": ("v_ml", "i_xn2"),
           "xn3": ("v_ml", "v_xn", "i_xn3"),
           "xn0": ("v_xn", "i_xn0"),
           "xn6": ("v_ml", "i_xn6"),
           "xn7": ("v_ml", "v_xn", "i_xn7"),
           "xp6": ("v_pl", "i_xp6"),
           "xp7": ("v_pl", "i_xp7")}

# tables of each cell's stacks on sl, from the slave node down and from VDDH down
STACKS  = {"LSUP_LO_X1": {"down": ("xn2", "xn3", "xn0"), "up": ("xp6", "xp7")},
           "LCRFF_X1":   {"down": ("xn6", "xn7", "xn0"), "up": ("xp6", "xp7")}}


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------
def table(path, names):
    """the named columns of a table that wrdata wrote with its vector names"""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the table ({error})") from None
    if not lines:
        raise BenchError(f"{path}: empty table")

    heading = lines[0].split()
    missing = [name for name in names if name not in heading]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not a row of numbers") from None
        if len(values) != len(heading) or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: {line.strip()!r} does not fill the {len(heading)} columns")
        for name in names:
            columns[name].append(values[heading.index(name)])
    if not columns[names[0]]:
        raise BenchError(f"{path}: no rows")
    return columns


def axis(values, where):
    """the distinct values of a swept column in rising order"""
    found = sorted(set(values))
    if len(found) < 2:
        raise BenchError(f"{where}: the sweep has a single point")
    return found


def cell_of(grid, value, where):
    """index of the grid interval holding the value, and the fraction across it"""
    if not grid[0] <= value <= grid[-1]:
        raise BenchError(f"{where}: {value:.6g} V lies outside the sweep, {grid[0]:g} to {grid[-1]:g} V")
    index = min(max(search.bisect_right(grid, value) - 1, 0), len(grid) - 2)
    return index, (value - grid[index]) / (grid[index + 1] - grid[index])


class Curve:
    """current against one terminal voltage, linear between the swept points"""

    def __init__(self, volts, amps, where):
        self.where = where
        pairs = sorted(zip(volts, amps))
        self.volts = axis([volts for volts, _ in pairs], where)
        if len(self.volts) != len(pairs):
            raise BenchError(f"{where}: a voltage is swept twice")
        self.amps = [amps for _, amps in pairs]

    def __call__(self, volts):
        index, fraction = cell_of(self.volts, volts, self.where)
        return self.amps[index] + fraction * (self.amps[index + 1] - self.amps[index])


class Surface:
    """current against two terminal voltages, bilinear between the swept points"""

    def __init__(self, first, second, amps, where):
        self.where  = where
        self.first  = axis(first, where)
        self.second = axis(second, where)
        self.amps   = {(x, y): amps for x, y, amps in zip(first, second, amps)}
        if len(self.amps) != len(first) or len(first) != len(self.first) * len(self.second):
            raise BenchError(f"{where}: the sweep is not a full grid")

    def __call__(self, first, second):
        row, across = cell_of(self.first, first, self.where)
        column, down = cell_of(self.second, second, self.where)
        x, y = self.first[row:row + 2], self.second[column:column + 2]
        near = (1 - down) * self.amps[x[0], y[0]] + down * self.amps[x[0], y[1]]
        far  = (1 - down) * self.amps[x[1], y[0]] + down * self.amps[x[1], y[1]]
        return (1 - across) * near + across * far


# ------------------------------------------------------------------------------
# stacks
# ------------------------------------------------------------------------------
def bisect(function, low, high, where):
    """the voltage between low and high where a falling function crosses zero"""
    if low == high:
        return low
    if not function(low) >= 0 >= function(high):
        raise BenchError(f"{where}: no crossing between {low:.6g} and {high:.6g} V")
    for _ in range(HALVING):
        middle = (low + high) / 2
        if function(middle) >= 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pull_down(upper, middle, lower, top):
    """current and inner nodes of three nMOS in series from a fixed drain to VSS

    upper(ml) is the device at the slave node, middle(ml, xn) the one below it
    and lower(xn) the one at VSS. For each ml the node xn is where the two lower
    devices carry the same current, and ml is where that current meets the
    upper device's."""
    def lower_node(ml):
        reach = min(ml, lower.volts[-1])
        return bisect(lambda xn: middle(ml, xn) - lower(xn), 0.0, reach, "pull-down node xn")

    ml = bisect(lambda ml: upper(ml) - lower(lower_node(ml)), 0.0, top, "pull-down node ml")
    xn = lower_node(ml)
    return {"current": lower(xn), "ml": ml, "xn": xn}


def pull_up(upper, lower, vddh):
    """current and inner node of two pMOS in series from VDDH to sl at VDDH/2

    upper(pl) is the device at VDDH and lower(pl) the one at sl."""
    pl = bisect(lambda pl: upper(pl) - lower(pl), vddh / 2, vddh, "pull-up node pl")
    return {"current": upper(pl), "pl": pl}


# ------------------------------------------------------------------------------
# write ratio
# ------------------------------------------------------------------------------
def write_ratio(folder, vddh, cell="LSUP_LO_X1"):
    """the write ratio of the cell from the tables that the deck wrote in the folder"""
    if cell not in STACKS:
        raise BenchError(f"{cell}: no write stack, only {', '.join(STACKS)}")
    upper, middle, lower = STACKS[cell]["down"]
    source, drain = STACKS[cell]["up"]
    found = {name: table(Path(folder) / f"{name}.dat", TABLES[name])
             for name in (*STACKS[cell]["down"], *STACKS[cell]["up"])}
    curves = {name: Curve(*(found[name][column] for column in TABLES[name]), name)
              for name in found if name != middle}
    surface = Surface(*(found[middle][column] for column in TABLES[middle]), middle)

    down = pull_down(curves[upper], surface, curves[lower], min(curves[upper].volts[-1], surface.first[-1]))
    up   = pull_up(curves[source], curves[drain], vddh)
    return {"ratio":   down["current"] / up["current"],
            "i_pd_ua": down["current"] * 1e6,
            "i_pu_ua": up["current"] * 1e6,
            "ml":      down["ml"],
            "xn":      down["xn"],
            "pl":      up["pl"]}
