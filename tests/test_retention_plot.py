# ------------------------------------------------------------------------------
# test_retention_plot.py    retention plot script on the LCRFF_X1 schematic
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from signoff_environment import corner

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = ROOT / "doc" / "figures" / "retention_plot.py"
CELL      = ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.spice"
COMMITTED = ROOT / "doc" / "figures" / "LCRFF_X1_retention.svg"
SVG       = "{http://www.w3.org/2000/svg}"

sys.path.insert(0, str(SCRIPT.parent))
import retention_plot as plot  # noqa: E402
import retention  # noqa: E402

LABELS  = ["VDD", "CLK", "D", "sl", "sr", "Q"]
WINDOWS = {"write": ("write", "time (ns)"), "power_down": ("power-down", "time (µs)"),
           "power_up": ("power-up and read", "time (µs)")}
LARGEST = 150_000
VDD     = corner("typ")["vdd"]
VDDH    = corner("typ")["params"]["vddh"]

# points of the hold read back from each window that shows part of it
SAMPLES = 8


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def run(*words):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], cwd=ROOT, capture_output=True, text=True)


def refused(result, folder):
    assert result.returncode != 0
    assert not result.stdout.strip()
    assert result.stderr.startswith("error: ")
    assert not list(folder.glob("*.svg*"))


def group(root, ident):
    found = [element for element in root.iter(f"{SVG}g") if element.get("id") == ident]
    assert len(found) == 1, ident
    return found[0]


def words(element):
    return ["".join(text.itertext()) for text in element.iter(f"{SVG}text")]


def curve(root, label, window):
    """times and volts of one trace in one window, read back from its pixels"""
    span        = group(root, f"window-{window}")
    trace       = group(root, f"trace-{label}")
    start, end  = float(span.get("data-start")), float(span.get("data-end"))
    left, right = float(span.get("data-left")), float(span.get("data-right"))
    zero, full, supply = (float(trace.get(key)) for key in ("data-zero", "data-full", "data-supply"))
    lines = [element for element in trace.iter(f"{SVG}polyline") if element.get("data-window") == window]
    assert len(lines) == 1
    points = []
    for pair in lines[0].get("points").split():
        x, y = map(float, pair.split(","))
        points.append((start + (x - left) / (right - left) * (end - start), (zero - y) / (zero - full) * supply))
    return points


def at(points, time):
    for (before, low), (after, high) in zip(points, points[1:]):
        if before <= time <= after:
            return low if after == before else low + (time - before) / (after - before) * (high - low)
    raise AssertionError(f"the trace does not reach {time} s")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plot")
    found  = {}
    for name, value, work in (("one", 1, "work"), ("zero", 0, "work"), ("again", 1, "work_again")):
        target = folder / f"{name}.svg"
        result = run("LCRFF_X1", "--netlist", CELL, "--corner", "typ", "--value", value, "--output", target,
                     "--work", folder / work)
        assert result.returncode == 0, result.stderr
        assert result.stdout.strip() == str(target)
        found[name] = target
    return found


# ------------------------------------------------------------------------------
# figure of the schematic
# ------------------------------------------------------------------------------
def test_figure_parses_and_names_its_inputs(figures):
    first = figures["one"].read_text().splitlines()[0]
    assert first == ("<!-- Made by doc/figures/retention_plot.py, corner typ, netlist cells/LCRFF_X1/LCRFF_X1.spice, "
                     "stored value 1. -->")
    assert ElementTree.parse(figures["one"]).getroot().tag == f"{SVG}svg"


def test_six_traces_are_labelled_in_order(figures):
    root   = ElementTree.parse(figures["one"]).getroot()
    traces = [element.get("id") for element in root.iter(f"{SVG}g") if element.get("id", "").startswith("trace-")]
    assert traces == [f"trace-{label}" for label in LABELS]
    for label in LABELS:
        assert label in words(group(root, f"trace-{label}"))


def test_three_windows_with_titles_and_time_labels(figures):
    root = ElementTree.parse(figures["one"]).getroot()
    for window, (title, axis) in WINDOWS.items():
        found = words(group(root, f"window-{window}"))
        assert title in found and axis in found
        assert sum(word.replace(".", "", 1).isdigit() for word in found) >= 3
        for label in LABELS:
            assert len(curve(root, label, window)) >= 2


def test_hold_note_between_the_windows(figures):
    assert "1 ms hold at VDD = 0 V" in words(ElementTree.parse(figures["one"]).getroot())


@pytest.mark.parametrize("name, value", [("one", 1), ("zero", 0)])
def test_slave_nodes_sit_at_the_stored_levels_in_the_hold(figures, name, value):
    root     = ElementTree.parse(figures[name]).getroot()
    sequence = retention.Sequence(value, VDD, VDDH)
    low      = retention.CELLS["LCRFF_X1"].low[value]
    high     = retention.CELLS["LCRFF_X1"].low[1 - value]
    begin, finish = sequence.starts()["hold"], sequence.ends()["hold"]
    for window in ("power_down", "power_up"):
        span  = group(root, f"window-{window}")
        start = max(begin, float(span.get("data-start")))
        end   = min(finish, float(span.get("data-end")))
        assert start < end
        times = [start + index * (end - start) / SAMPLES for index in range(SAMPLES + 1)]
        assert all(at(curve(root, low, window), time) < retention.READ_LOW * VDDH for time in times)
        assert all(at(curve(root, high, window), time) > retention.READ_HIGH * VDDH for time in times)


@pytest.mark.parametrize("name, value", [("one", 1), ("zero", 0)])
def test_q_reads_the_stored_value_after_power_up(figures, name, value):
    root  = ElementTree.parse(figures[name]).getroot()
    trace = curve(root, "Q", "power_up")
    assert retention.level(trace[-1][1], VDD) == str(value)


def test_same_input_gives_same_bytes(figures):
    assert figures["one"].read_bytes() == figures["again"].read_bytes()


def test_stored_values_give_different_figures(figures):
    assert figures["one"].read_bytes() != figures["zero"].read_bytes()


def test_committed_figure_is_small_and_labelled():
    assert COMMITTED.is_file()
    assert COMMITTED.stat().st_size < LARGEST
    assert COMMITTED.read_text().splitlines()[0] == \
        ("<!-- Made by doc/figures/retention_plot.py, corner typ, netlist build/extracted/LCRFF_X1.spice, "
         "stored value 1. -->")
    root = ElementTree.parse(COMMITTED).getroot()
    assert [group(root, f"trace-{label}") is not None for label in LABELS] == [True] * len(LABELS)


# ------------------------------------------------------------------------------
# refused inputs
# ------------------------------------------------------------------------------
def test_missing_netlist_is_refused(tmp_path):
    result = run("LCRFF_X1", "--netlist", tmp_path / "absent.spice", "--output", tmp_path / "plot.svg",
                 "--work", tmp_path / "work")
    refused(result, tmp_path)
    assert "absent.spice: no such netlist" in result.stderr


def test_missing_extracted_netlist_is_refused(tmp_path):
    with pytest.raises(plot.PlotError, match="no extracted netlist"):
        plot.netlist_for(retention.CELLS["LCRFF_X1"], extracted=tmp_path)


def test_unknown_cell_is_refused(tmp_path):
    result = run("NAND2_X9", "--netlist", CELL, "--output", tmp_path / "plot.svg", "--work", tmp_path / "work")
    refused(result, tmp_path)
    assert "NAND2_X9 is not a retention flip-flop" in result.stderr


def test_unknown_corner_is_refused(tmp_path):
    result = run("LCRFF_X1", "--netlist", CELL, "--corner", "fast", "--output", tmp_path / "plot.svg",
                 "--work", tmp_path / "work")
    refused(result, tmp_path)
    assert "no corner fast" in result.stderr


def test_garbled_netlist_is_refused(tmp_path):
    garbled = tmp_path / "LCRFF_X1.spice"
    garbled.write_text("LCRFF_X1 D CLK Q\n+ VDD VDDH VSS\n")
    result = run("LCRFF_X1", "--netlist", garbled, "--output", tmp_path / "plot.svg", "--work", tmp_path / "work")
    refused(result, tmp_path)
    assert "no subcircuit LCRFF_X1" in result.stderr


def test_missing_output_folder_is_refused(tmp_path):
    result = run("LCRFF_X1", "--netlist", CELL, "--output", tmp_path / "absent" / "plot.svg",
                 "--work", tmp_path / "work")
    refused(result, tmp_path)
    assert "no such folder" in result.stderr


def test_garbled_limits_are_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = typ\n")
    with pytest.raises(plot.PlotError, match="cannot read the corners"):
        plot.corner("typ", limits)


# ------------------------------------------------------------------------------
# raw file columns
# ------------------------------------------------------------------------------
NAMES = ["time", "v(clk)", "v(d)", "v(q)", "v(vdd)", "v(xw.sl)", "v(xw.sr)"]


def rows(times):
    return [(time, 0.0, 0.0, 0.0, 1.2, 0.0, 3.3) for time in times]


def test_columns_are_found_by_name():
    times, traces = plot.vectors(NAMES, rows([0.0, 1e-9]), "raw")
    assert times == [0.0, 1e-9]
    assert traces["VDD"] == [1.2, 1.2] and traces["sr"] == [3.3, 3.3]


def test_missing_trace_is_refused():
    with pytest.raises(plot.PlotError, match=r"no v\(xw.sl\)"):
        plot.vectors([name for name in NAMES if name != "v(xw.sl)"], [row[:5] + row[6:] for row in rows([0.0])],
                     "raw")


def test_empty_run_is_refused():
    with pytest.raises(plot.PlotError, match="no points"):
        plot.vectors(NAMES, [], "raw")


def test_value_that_is_no_number_is_refused():
    broken = rows([0.0, 1e-9])
    broken[1] = (*broken[1][:5], math.nan, broken[1][6])
    with pytest.raises(plot.PlotError, match="sl holds a value that is no number"):
        plot.vectors(NAMES, broken, "raw")


def test_time_running_backwards_is_refused():
    with pytest.raises(plot.PlotError, match="time runs backwards"):
        plot.vectors(NAMES, rows([0.0, 2e-9, 1e-9]), "raw")


# ------------------------------------------------------------------------------
# limits of the drawing
# ------------------------------------------------------------------------------
def test_window_at_the_end_of_the_run_is_drawn():
    points = plot.section([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, 2.0)
    assert points == [(0.5, 0.5), (1.0, 1.0), (2.0, 0.0)]


def test_window_just_past_the_end_of_the_run_is_refused():
    with pytest.raises(plot.PlotError, match="does not cover"):
        plot.section([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, 2.0 * (1 + 1e-8))


def test_window_before_the_start_of_the_run_is_refused():
    with pytest.raises(plot.PlotError, match="does not cover"):
        plot.section([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], -1e-12, 1.0)


def test_point_just_past_the_tolerance_is_kept():
    line = [(0.0, 0.0), (5.0, plot.TOLERANCE * 1.01), (10.0, 0.0)]
    assert plot.simplified(line) == line


def test_point_just_within_the_tolerance_is_dropped():
    assert plot.simplified([(0.0, 0.0), (5.0, plot.TOLERANCE * 0.99), (10.0, 0.0)]) == [(0.0, 0.0), (10.0, 0.0)]


@pytest.mark.parametrize("line, kept", [
    ([(0, 0), (10, 1.5), (20, 3), (30, 0)], [(0, 0), (20, 3), (30, 0)]),
    ([(0, 0), (10, 3), (20, 1.5), (30, 0)], [(0, 0), (10, 3), (30, 0)]),
])
def test_farthest_point_is_kept_first(line, kept):
    assert plot.simplified(line, tolerance=1.0) == kept


def test_overshoot_just_past_the_strip_is_clipped():
    assert plot.clipped(3.3 * (1 + plot.CLIP) + 1e-6, 3.3) == pytest.approx(3.3 * (1 + plot.CLIP))
    assert plot.clipped(-3.3 * plot.CLIP - 1e-6, 3.3) == pytest.approx(-3.3 * plot.CLIP)


def test_overshoot_within_the_strip_is_kept():
    assert plot.clipped(3.3 * (1 + plot.CLIP) - 1e-3, 3.3) == 3.3 * (1 + plot.CLIP) - 1e-3


@pytest.mark.parametrize("span, step", [(plot.TICKS_MOST, 1), (plot.TICKS_MOST * 1.01, 2),
                                        (plot.TICKS_MOST * 2, 2), (plot.TICKS_MOST * 2.01, 5)])
def test_tick_step_fits_at_most_the_steps_allowed(span, step):
    assert plot.step_for(span) == pytest.approx(step)


def test_ticks_are_labelled_at_their_step():
    assert plot.ticks(1011.07, 1032.07) == [(1015, "1015"), (1020, "1020"), (1025, "1025"), (1030, "1030")]
    assert [label for _, label in plot.ticks(0.0, 1.2)] == ["0.0", "0.2", "0.4", "0.6", "0.8", "1.0", "1.2"]
