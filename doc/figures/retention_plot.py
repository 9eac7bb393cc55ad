# ------------------------------------------------------------------------------
# retention_plot.py    retention sequence plot of a retention flip-flop
# ------------------------------------------------------------------------------
import argparse
import bisect
import math
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from xml.sax.saxutils import escape

ROOT      = Path(__file__).resolve().parents[2]
SCRIPT    = Path(__file__).resolve()
FIGURES   = ROOT / "doc" / "figures"
WORK      = ROOT / "build" / "figures"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS    = ROOT / "signoff" / "ocels.limits.toml"

sys.path.insert(0, str(ROOT / "benches"))
import retention  # noqa: E402
from command_bench import BenchError, kit_root  # noqa: E402

# trace label, raw file vector and the supply that sets its scale
TRACES = (
    ("VDD", "v(vdd)",   "vdd"),
    ("CLK", "v(clk)",   "vdd"),
    ("D",   "v(d)",     "vdd"),
    ("sl",  "v(xw.sl)", "vddh"),
    ("sr",  "v(xw.sr)", "vddh"),
    ("Q",   "v(q)",     "vdd"),
)

# time shown past the data edge and either side of each supply ramp, in s
AFTER_WRITE = 20e-9
AROUND_RAMP = 1e-6

# picture layout in pixels
WIDTH        = 960
LEFT         = 92
RIGHT        = 14
TOP          = 56
STRIP        = 62
STRIP_GAP    = 14
PAD          = 7
GAP          = 18
HOLD_GAP     = 44
AXIS         = 34
FOOT         = 30
TICK         = 4
TICKS_MOST   = 6

# Traces are clipped to this share of their supply beyond 0 V and the
# supply, so that an overshoot stays inside its strip.
CLIP = 0.1

# A point is dropped when it lies closer than this to the line through the
# points kept either side. The figure then stays small and loses nothing visible.
TOLERANCE = 0.25

BLACK  = "#000000"
ACCENT = "#1f5fbf"
WHITE  = "#ffffff"
FAINT  = 0.2


class PlotError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    name:  str
    title: str
    start: float    # s
    end:   float    # s
    unit:  float    # s per label unit
    label: str


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
def flop(name):
    if name not in retention.CELLS:
        raise PlotError(f"{name} is not a retention flip-flop of the bench ({', '.join(sorted(retention.CELLS))})")
    return retention.CELLS[name]


def corner(name, limits=LIMITS):
    """process, VDD, temperature and VDDH of the named corner"""
    try:
        with open(limits, "rb") as stream:
            entries = tomllib.load(stream)["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{limits}: cannot read the corners ({error})") from None
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PlotError(f"{limits}: the corners are not a list of tables")
    for entry in entries:
        if entry.get("name") == name:
            try:
                return entry["process"], float(entry["vdd"]), entry["temp"], float(entry["params"]["vddh"])
            except (KeyError, TypeError, ValueError) as error:
                raise PlotError(f"{limits}: corner {name} is incomplete ({error})") from None
    known = ", ".join(str(entry.get("name")) for entry in entries)
    raise PlotError(f"{limits}: no corner {name} ({known})")


def header(process, temp):
    """the kit's models at the corner's process, and its temperature"""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return (f".lib {models / 'cornerMOSlv.lib'} mos_{process}\n"
            f".lib {models / 'cornerMOShv.lib'} mos_{process}\n"
            f".temp {temp}\n")


def netlist_for(cell, given=None, extracted=EXTRACTED):
    """the netlist given, or else the cell's extracted netlist, which must exist"""
    if given is not None:
        path = Path(given)
        if not path.is_file():
            raise PlotError(f"{path}: no such netlist")
        return path
    path = Path(extracted) / f"{cell.name}.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no extracted netlist, which signoff extract makes, and no --netlist given")
    return path


def output_for(cell, value):
    # The datasheet shows the stored 1, so that figure takes the plain name.
    suffix = "" if value == 1 else f"_{value}"
    return FIGURES / f"{cell.name}_retention{suffix}.svg"


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def vectors(names, rows, where):
    """times and the traces' voltages from the rows of a raw file"""
    columns = {name.lower(): index for index, name in enumerate(names)}
    missing = [vector for vector in ("time", *(vector for _, vector, _ in TRACES)) if vector not in columns]
    if missing:
        raise PlotError(f"{where}: no {', '.join(missing)}")
    if not rows:
        raise PlotError(f"{where}: no points")
    times  = [row[columns["time"]] for row in rows]
    traces = {label: [row[columns[vector]] for row in rows] for label, vector, _ in TRACES}
    unusable = [label for label, values in (("time", times), *traces.items()) if not all(map(math.isfinite, values))]
    if unusable:
        raise PlotError(f"{where}: {', '.join(unusable)} holds a value that is no number")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"{where}: time runs backwards")
    return times, traces


def simulate(folder, cell, sequence, text, netlist):
    retention.checked(netlist, cell)
    if shutil.which("ngspice") is None:
        raise PlotError("ngspice is not on PATH")
    name = f"value_{sequence.value}"
    _, (names, rows) = retention.transient(folder, cell, sequence, text, netlist, name)
    return vectors(names, rows, Path(folder) / f"{name}.raw")


def windows(sequence):
    starts, ends = sequence.starts(), sequence.ends()
    last = sequence.phases[-1].name
    return (Window("write",      "write",             0.0,
                   ends["data_flips"] + AFTER_WRITE, 1e-9, "ns"),
            Window("power_down", "power-down",        starts["power_down"] - AROUND_RAMP,
                   ends["power_down"] + AROUND_RAMP, 1e-6, "µs"),
            Window("power_up",   "power-up and read", starts["power_up"] - AROUND_RAMP,
                   ends[last],                       1e-6, "µs"))


def interpolated(times, values, time):
    after = bisect.bisect_left(times, time)
    if after == 0:
        return values[0]
    if after == len(times):
        return values[-1]
    span = times[after] - times[after - 1]
    part = 0.0 if span <= 0 else (time - times[after - 1]) / span
    return values[after - 1] + part * (values[after] - values[after - 1])


def section(times, values, start, end):
    """the points inside the span, with one put at each of its ends"""
    if not times or start < times[0] or end > times[-1] * (1 + 1e-9):
        raise PlotError(f"the run does not cover {start:.6g} s to {end:.6g} s")
    first = bisect.bisect_right(times, start)
    last  = bisect.bisect_left(times, end)
    inner = [(times[index], values[index]) for index in range(first, last)]
    return [(start, interpolated(times, values, start)), *inner, (end, interpolated(times, values, end))]


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------
def simplified(points, tolerance=TOLERANCE):
    """the polyline less every point within the tolerance of the line through the points kept around it"""
    if len(points) < 3:
        return list(points)
    keep  = [False] * len(points)
    keep[0] = keep[-1] = True
    spans = [(0, len(points) - 1)]
    while spans:
        first, last = spans.pop()
        (x0, y0), (x1, y1) = points[first], points[last]
        dx, dy = x1 - x0, y1 - y0
        length = math.hypot(dx, dy)
        worst, farthest = None, tolerance
        for index in range(first + 1, last):
            x, y = points[index]
            distance = abs(dy * (x - x0) - dx * (y - y0)) / length if length > 0 else math.hypot(x - x0, y - y0)
            if distance > farthest:
                worst, farthest = index, distance
        if worst is not None:
            keep[worst] = True
            spans += [(first, worst), (worst, last)]
    return [point for point, kept in zip(points, keep) if kept]


def clipped(volts, supply):
    return min(max(volts, -CLIP * supply), (1 + CLIP) * supply)


def step_for(span):
    """the least step of 1, 2 or 5 times a power of ten that fits at most TICKS_MOST times in the span"""
    rough = span / TICKS_MOST
    power = 10 ** math.floor(math.log10(rough))
    return next(factor * power for factor in (1, 2, 5, 10) if factor * power >= rough * (1 - 1e-9))


def ticks(start, end):
    step  = step_for(end - start)
    first = math.ceil(start / step - 1e-9)
    found = []
    while (first + len(found)) * step <= end * (1 + 1e-12):
        found.append((first + len(found)) * step)
    digits = max(0, -math.floor(math.log10(step)))
    return [(value, f"{value:.{digits}f}") for value in found]


def duration(span):
    for size, unit in ((1.0, "s"), (1e-3, "ms"), (1e-6, "µs"), (1e-9, "ns")):
        if span >= size:
            return f"{span / size:g} {unit}"
    return f"{span:g} s"


def number(value):
    return f"{value:.1f}"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


class Figure:
    def __init__(self, spans):
        self.spans  = spans
        usable      = WIDTH - LEFT - RIGHT - GAP - HOLD_GAP
        self.width  = usable / len(spans)
        self.lefts  = [LEFT, LEFT + self.width + GAP, LEFT + 2 * self.width + GAP + HOLD_GAP]
        self.bottom = TOP + len(TRACES) * STRIP + (len(TRACES) - 1) * STRIP_GAP
        self.height = self.bottom + AXIS + FOOT

    def x(self, index, time):
        span = self.spans[index]
        return self.lefts[index] + (time - span.start) / (span.end - span.start) * self.width

    @staticmethod
    def top(strip):
        return TOP + strip * (STRIP + STRIP_GAP)

    def y(self, strip, volts, supply):
        low, high = self.zero(strip), self.full(strip)
        return low + clipped(volts, supply) / supply * (high - low)

    def zero(self, strip):
        return self.top(strip) + STRIP - PAD

    def full(self, strip):
        return self.top(strip) + PAD


def text(x, y, words, anchor="start", extra=""):
    return f'<text x="{number(x)}" y="{number(y)}" text-anchor="{anchor}"{extra}>{escape(words)}</text>'


def line(x1, y1, x2, y2, extra=""):
    return f'<line x1="{number(x1)}" y1="{number(y1)}" x2="{number(x2)}" y2="{number(y2)}"{extra}/>'


def window_parts(figure, index, span):
    left, right = figure.lefts[index], figure.lefts[index] + figure.width
    parts = [f'<g id="window-{span.name}" data-start="{span.start:.9g}" data-end="{span.end:.9g}" '
             f'data-left="{number(left)}" data-right="{number(right)}">',
             text((left + right) / 2, TOP - 12, span.title, "middle", ' font-weight="bold"'),
             f'<rect x="{number(left)}" y="{number(TOP - 4)}" width="{number(figure.width)}" '
             f'height="{number(figure.bottom - TOP + 8)}" fill="none" stroke="{BLACK}" stroke-width="0.8"/>']
    for value, label in ticks(span.start / span.unit, span.end / span.unit):
        x = figure.x(index, value * span.unit)
        parts.append(line(x, TOP - 4, x, figure.bottom + 4, f' stroke="{BLACK}" stroke-opacity="{FAINT / 2}"'))
        parts.append(line(x, figure.bottom + 4, x, figure.bottom + 4 + TICK, f' stroke="{BLACK}"'))
        parts.append(text(x, figure.bottom + 18, label, "middle"))
    parts.append(text((left + right) / 2, figure.bottom + 31, f"time ({span.label})", "middle"))
    parts.append("</g>")
    return parts


def trace_parts(figure, strip, label, supply, colour, cuts):
    zero, full = figure.zero(strip), figure.full(strip)
    middle = (zero + full) / 2
    parts = [f'<g id="trace-{label}" data-zero="{number(zero)}" data-full="{number(full)}" '
             f'data-supply="{supply:g}">',
             text(12, middle + 4, label, "start", f' font-size="13" font-weight="bold" fill="{colour}"'),
             text(LEFT - 8, zero + 4, "0", "end"),
             text(LEFT - 8, full + 4, f"{supply:g} V", "end")]
    for index, points in enumerate(cuts):
        left = figure.lefts[index]
        for level in (zero, full):
            parts.append(line(left, level, left + figure.width, level,
                              f' stroke="{BLACK}" stroke-opacity="{FAINT}" stroke-dasharray="2 3"'))
        pixels = simplified([(figure.x(index, time), figure.y(strip, volts, supply)) for time, volts in points])
        drawn  = []
        for x, y in pixels:
            pair = f"{number(x)},{number(y)}"
            if not drawn or drawn[-1] != pair:
                drawn.append(pair)
        parts.append(f'<polyline data-window="{figure.spans[index].name}" points="{" ".join(drawn)}" '
                     f'fill="none" stroke="{colour}" stroke-width="1.4" stroke-linejoin="round"/>')
    parts.append("</g>")
    return parts


def svg(cell, sequence, corner_name, temp, netlist, times, traces):
    spans    = windows(sequence)
    figure   = Figure(spans)
    hold     = sequence.ends()["hold"] - sequence.starts()["hold"]
    supplies = {"vdd": sequence.vdd, "vddh": sequence.vddh}
    title    = (f"{cell.name} retention of a stored {sequence.value} at {corner_name}, VDD {sequence.vdd:g} V, "
                f"VDDH {sequence.vddh:g} V, {temp} °C")

    # XML allows no double hyphen inside a comment, so one in a path is split.
    made = (f"Made by {shown(SCRIPT)}, corner {corner_name}, netlist {shown(netlist)}, "
            f"stored value {sequence.value}.").replace("--", "- -")

    parts = [f"<!-- {made} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{number(figure.height)}" '
             f'viewBox="0 0 {WIDTH} {number(figure.height)}" font-family="sans-serif" font-size="11" '
             f'fill="{BLACK}">',
             f"<title>{escape(title)}</title>",
             f'<rect width="{WIDTH}" height="{number(figure.height)}" fill="{WHITE}"/>',
             text(12, 20, title, "start", ' font-size="13" font-weight="bold"')]

    for index, span in enumerate(spans):
        parts += window_parts(figure, index, span)

    # hold note
    x, y = figure.lefts[2] - HOLD_GAP / 2, (TOP + figure.bottom) / 2
    parts.append(text(x, y, f"{duration(hold)} hold at VDD = 0 V", "middle",
                      f' font-size="12" transform="rotate(-90 {number(x)} {number(y)})"'))

    for strip, (label, _, domain) in enumerate(TRACES):
        colour = ACCENT if domain == "vddh" else BLACK
        cuts   = [section(times, traces[label], span.start, span.end) for span in spans]
        parts += trace_parts(figure, strip, label, supplies[domain], colour, cuts)

    parts.append(text(12, figure.height - 8, "Traces on VDDH in blue, traces on VDD in black. D takes the other "
                                             "value after the write, so Q after power-up comes from the slave alone."))
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def plot(name, netlist=None, corner_name="typ", value=1, output=None, work=WORK, limits=LIMITS):
    cell    = flop(name)
    netlist = netlist_for(cell, netlist)
    process, vdd, temp, vddh = corner(corner_name, limits)
    target  = Path(output) if output is not None else output_for(cell, value)
    if not target.parent.is_dir():
        raise PlotError(f"{target.parent}: no such folder")

    sequence = retention.Sequence(value, vdd, vddh)
    folder   = Path(work) / f"{cell.name}_retention_{corner_name}_{value}"
    times, traces = simulate(folder, cell, sequence, header(process, temp), netlist)
    drawing  = svg(cell, sequence, corner_name, temp, netlist, times, traces)

    # The file is written in ASCII, with µ and ° as character references, so
    # that a viewer that ignores the encoding still shows them. A failed write
    # leaves the previous figure in place.
    partial = target.with_name(target.name + ".partial")
    partial.write_bytes(drawing.encode("ascii", "xmlcharrefreplace"))
    partial.replace(target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots a retention flip-flop's retention sequence into an SVG "
                                                 "for its datasheet.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="netlist in place of the extracted one")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--value", type=int, choices=(1, 0), default=1, help="stored value")
    parser.add_argument("--output", type=Path, help="SVG file to write")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the simulation runs")
    options = parser.parse_args(argv)
    try:
        target = plot(options.cell, options.netlist, options.corner, options.value, options.output, options.work)
    except (PlotError, BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
