# ------------------------------------------------------------------------------
# test_write_lsup_lo.py    LSUP_LO_X1 write bench against a hand calculation
# ------------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from signoff_environment import corner, sweep_header

ROOT  = Path(__file__).resolve().parents[1]
CELL  = ROOT / "cells" / "LSUP_LO_X1" / "LSUP_LO_X1.spice"
WRITE = ROOT / "benches" / "write_lsup_lo.sp"

sys.path.insert(0, str(ROOT / "benches"))
import series_stack as stack  # noqa: E402
from command_bench import BenchError, body, ngspice  # noqa: E402

# worst point of the write sweep, on the slow corner's process and VDD
CORNER = "slow"
TEMP   = -40
VDDH   = 3.6

# The hand calculation and the bench differ by 0.04% in the pull-down and by
# less than 0.01% in the pull-up at this point.
AGREE  = 0.15
LIMIT  = 10

DEVICES = {"XN2": "xn2", "XN3": "xn3", "XN0": "xn0", "XP6": "xp6", "XP7": "xp7"}


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def header(title):
    return sweep_header(title, CORNER, TEMP, VDDH)


def bench(folder, netlist):
    return ngspice(folder, "write", header("write_lsup_lo") + f".include {netlist}\n" + body(WRITE))


def hand(folder):
    ngspice(folder, "devices", header("write_ratio_devices") + body(stack.DECK))
    return stack.write_ratio(folder, VDDH)


def half_width(folder):
    """the schematic with the lower pass device XN3 at half its width"""
    lines, halved = [], 0
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words and words[0] == "XN3":
            words = [f"w={float(word[2:-1]) / 2:.3f}u" if word.startswith("w=") else word for word in words]
            line, halved = " ".join(words), halved + 1
        lines.append(line)
    assert halved == 1
    folder.mkdir(parents=True)
    netlist = folder / "LSUP_LO_X1.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return netlist


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("write")
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {"hand":    pool.submit(hand, folder / "hand"),
                   "nominal": pool.submit(bench, folder / "nominal", CELL),
                   "half":    pool.submit(bench, folder / "half", half_width(folder / "netlist"))}
    return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# bench against hand
# ------------------------------------------------------------------------------
def test_hand_ratio_agrees_with_the_bench(runs):
    assert runs["hand"]["ratio"] == pytest.approx(runs["nominal"]["ratio"], rel=AGREE)


@pytest.mark.parametrize("current", ["i_pd_ua", "i_pu_ua"])
def test_each_current_agrees_with_the_bench(runs, current):
    assert runs["hand"][current] == pytest.approx(runs["nominal"][current], rel=AGREE)


def test_half_width_lower_pass_device_fails_the_ratio(runs):
    assert runs["half"]["ratio"] < LIMIT <= runs["nominal"]["ratio"]
    assert runs["half"]["i_pu_ua"] == pytest.approx(runs["nominal"]["i_pu_ua"], rel=1e-3)


def sizes(text, names):
    """model and size words of the named device lines"""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in names:
            found[names[words[0]]] = [word for word in words if word.startswith(("sg13_", "w=", "l=", "ng="))]
    return found


def test_devices_are_the_cells():
    cell = sizes(CELL.read_text(), DEVICES)
    assert len(cell) == len(DEVICES)
    assert sizes(stack.DECK.read_text(), {name: name for name in DEVICES.values()}) == cell


# ------------------------------------------------------------------------------
# stacks of resistors
# ------------------------------------------------------------------------------
def resistor(ohms, top, start=0.0):
    """current of a resistor against the voltage at one end, the other end at top"""
    volts = [start + step * (top - start) / 100 for step in range(101)]
    return stack.Curve(volts, [(top - volt) / ohms for volt in volts], "resistor")


def resistor_surface(ohms, top):
    volts = [step * top / 50 for step in range(51)]
    grid  = [(upper, lower) for upper in volts for lower in volts]
    return stack.Surface([upper for upper, _ in grid], [lower for _, lower in grid],
                         [(upper - lower) / ohms for upper, lower in grid], "resistor")


@pytest.mark.parametrize("upper, middle, lower", [(1e3, 2e3, 3e3), (3e3, 2e3, 1e3)])
def test_pull_down_of_three_resistors(upper, middle, lower):
    top   = 0.6
    volts = [step * top / 100 for step in range(101)]
    found = stack.pull_down(resistor(upper, top), resistor_surface(middle, top),
                            stack.Curve(volts, [volt / lower for volt in volts], "resistor"), top)
    current = top / (upper + middle + lower)
    assert found["current"] == pytest.approx(current, rel=1e-9)
    assert found["xn"] == pytest.approx(current * lower, rel=1e-9)
    assert found["ml"] == pytest.approx(current * (lower + middle), rel=1e-9)


@pytest.mark.parametrize("upper, lower", [(1e3, 4e3), (4e3, 1e3)])
def test_pull_up_of_two_resistors(upper, lower):
    vddh  = 3.6
    volts = [vddh / 2 + step * vddh / 200 for step in range(101)]
    found = stack.pull_up(resistor(upper, vddh, vddh / 2),
                          stack.Curve(volts, [(volt - vddh / 2) / lower for volt in volts], "resistor"), vddh)
    assert found["current"] == pytest.approx(vddh / 2 / (upper + lower), rel=1e-9)
    assert found["pl"] == pytest.approx(vddh - found["current"] * upper, rel=1e-9)


# ------------------------------------------------------------------------------
# refused tables
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("",                                                  "empty table"),
    (" v-sweep v_ml\n 0 0\n",                             "no column i_xn2"),
    (" v-sweep v_ml i_xn2\n",                             "no rows"),
    (" v-sweep v_ml i_xn2\n 0 0 1e-6\n 1e-3 1e-3 x\n",    "is not a row of numbers"),
    (" v-sweep v_ml i_xn2\n 0 0 1e-6\n 1e-3 1e-3\n",      "does not fill the 3 columns"),
    (" v-sweep v_ml i_xn2\n 0 0 1e-6\n 1e-3 1e-3 nan\n",  "does not fill the 3 columns"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "xn2.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        stack.table(path, stack.TABLES["xn2"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the table"):
        stack.write_ratio(tmp_path, VDDH)


def test_grid_with_a_hole_fails():
    with pytest.raises(BenchError, match="not a full grid"):
        stack.Surface([0, 0, 1], [0, 1, 0], [0, 1, 2], "xn3")


def test_voltage_outside_the_sweep_fails():
    with pytest.raises(BenchError, match="1.3 V lies outside the sweep"):
        resistor(1e3, 1.2)(1.3)


def test_no_crossing_fails():
    with pytest.raises(BenchError, match="no crossing between 0 and 1 V"):
        stack.bisect(lambda volts: volts + 1, 0.0, 1.0, "node")
