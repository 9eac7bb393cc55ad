# ------------------------------------------------------------------------------
# test_energy_lcrff.py    LCRFF_X1 energy bench against switched capacitance
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

from signoff_environment import check_built, check_printed, environment, ngspice_printing, refused, typical_run

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "LCRFF_X1.spice"
BENCH     = ROOT / "benches" / "energy_lcrff.py"
FIGURES   = ["vdd_fj", "vddh_fj", "fj"]

sys.path.insert(0, str(BENCH.parent))
import energy_lcrff as bench  # noqa: E402
from command_bench import BenchError, kit_osdi, printed  # noqa: E402

# supplies of the typ corner
VDD  = 1.2
VDDH = 3.3

# Small-signal capacitance of each node at this frequency, with every other
# node held at its level.
FREQUENCY = 100e6

# At typ the estimate came within 1% of the bench in total, 4% high from VDDH
# and 16% low from VDD. Runs that gave the clock inverters and the level-down
# inverters supplies of their own found the clock stage 16% and the master 29%
# above their C·V², and the level-down stage within 1% of its. The tolerance
# holds all three and catches a factor of 2 either way.
TOLERANCE = 0.25

# Every rail-to-rail node of the cell with the supply that charges it and its
# rises per D toggle. CLK rises once per toggle, and every other node rises
# once per two toggles. Node a is charged from D and leaves the cell's
# supplies out. The stacks' inner nodes swing part of the way and hold less
# than a tenth of the capacitance, so they are left out as well.
#
# The slave node that a write pulls low keeps its stacked pull-up on until
# the other slave node has risen, and the pass stack carries that current to
# the master. The pull-up of the rising node has its gate at ground, so it
# is never the weaker of the two, and the contention draws about once more
# the charge of the rising node. Each slave node therefore counts a full
# C·VDDH² per toggle.
SWITCHED = {"ckn": ("vdd", 1.0), "ckp": ("vdd", 1.0), "x": ("vdd", 0.5), "xn": ("vdd", 0.5),
            "q":   ("vdd", 0.5), "qn":  ("vdd", 0.5), "sl": ("vddh", 1.0), "sr": ("vddh", 1.0)}

# Levels of every node with CLK low after a write of D = 1. The other state
# swaps each pair.
PAIRS = (("x", "xn"), ("sl", "sr"), ("q", "qn"), ("ml", "mr"), ("pl", "pr"), ("nl", "nr"))
LEVELS_ONE = {"d": VDD, "clk": 0.0, "ckn": VDD, "ckp": 0.0, "a": VDD, "x": VDD, "xn": 0.0, "sl": 0.0,
              "sr": VDDH, "q": VDD, "qn": 0.0, "ml": 0.0, "mr": 0.0, "pl": VDDH, "pr": VDDH, "nl": 0.0, "nr": 0.0}
PORTS = {"d", "clk", "q"}


# ------------------------------------------------------------------------------
# typical run
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return typical_run(BENCH, EXTRACTED, tmp_path_factory.mktemp("typical"))


def test_extracted_netlist_is_built():
    check_built(EXTRACTED)


def test_prints_every_figure_and_nothing_else(typical):
    _, stdout, _ = typical
    check_printed(stdout, FIGURES)


def test_total_is_the_sum_of_both_supplies(typical):
    _, _, figures = typical
    assert figures["fj"] == pytest.approx(figures["vdd_fj"] + figures["vddh_fj"], rel=1e-5)


# ------------------------------------------------------------------------------
# second method, C·V² of the switched nodes
# ------------------------------------------------------------------------------
def levels(state):
    if state == "one":
        return dict(LEVELS_ONE)
    found = dict(LEVELS_ONE, d=0.0, a=0.0)
    for first, second in PAIRS:
        found[first], found[second] = LEVELS_ONE[second], LEVELS_ONE[first]
    return found


def source(node):
    return f"v{node}" if node in PORTS else f"v_{node}"


def capacitance_deck(environ, state):
    """the cell with every node held, and the capacitance of each switched node in fF"""
    held = levels(state)
    lines = [f"* LCRFF_X1 held after a write of {state}",
             f".include {environ['SIGNOFF_HEADER']}",
             f".include {environ['SIGNOFF_NETLIST']}",
             "xdut d clk q vdd vddh 0 LCRFF_X1",
             f"vvdd  vdd  0 {VDD:g}",
             f"vvddh vddh 0 {VDDH:g}"]
    for node, level in held.items():
        lines.append(f"{source(node)} {node if node in PORTS else f'xdut.{node}'} 0 {level:g}")
    lines += [f".option {bench.OPTIONS}", ".control"]
    for node in SWITCHED:
        lines += [f"alter {source(node)} ac = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{node} = -imag(i({source(node)})) / {2 * math.pi * FREQUENCY:.9g} * 1e15",
                  f"print c_{node}",
                  f"alter {source(node)} ac = 0"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitances(folder, environ):
    """each switched node's capacitance in fF, the mean of its two stored states"""
    (folder / ".spiceinit").write_text("set num_threads=1\n" +
                                       "".join(f"osdi '{path}'\n" for path in kit_osdi(environ)))
    found = {}
    for state in ("one", "zero"):
        (folder / f"{state}.sp").write_text(capacitance_deck(environ, state))
        run = subprocess.run(["ngspice", "-b", f"{state}.sp"], cwd=folder, capture_output=True, text=True)
        assert run.returncode == 0
        values = printed(run.stdout)
        for node in SWITCHED:
            found.setdefault(node, []).append(values[f"c_{node}"])
    return {node: sum(pair) / 2 for node, pair in found.items()}


def wiring(netlist):
    """the extracted capacitance in fF that touches each switched node"""
    found = dict.fromkeys(SWITCHED, 0.0)
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            assert len(words) == 4, line
            for node in {words[1].lower(), words[2].lower()} & set(SWITCHED):
                found[node] += float(words[3]) * 1e15
    return found


def estimate(nodes):
    """energy per D toggle in fJ from each supply"""
    volts = {"vdd": VDD, "vddh": VDDH}
    found = {"vdd": 0.0, "vddh": 0.0}
    for node, (supply, rises) in SWITCHED.items():
        load = bench.LOAD if node == "q" else 0.0
        found[supply] += rises * (nodes[node] + load) * volts[supply] ** 2
    return found


@pytest.fixture(scope="module")
def switched(typical, tmp_path_factory):
    environ, _, _ = typical
    return capacitances(tmp_path_factory.mktemp("capacitance"), environ)


def test_each_node_holds_its_wiring_and_devices(switched):
    extracted = wiring(EXTRACTED)
    for node, value in switched.items():
        assert 0 < extracted[node] < value, node


@pytest.mark.parametrize("supply", ["vdd", "vddh"])
def test_each_supply_matches_switched_capacitance(typical, switched, supply):
    _, _, figures = typical
    assert figures[f"{supply}_fj"] == pytest.approx(estimate(switched)[supply], rel=TOLERANCE)


def test_energy_matches_switched_capacitance(typical, switched):
    _, _, figures = typical
    assert figures["fj"] == pytest.approx(sum(estimate(switched).values()), rel=TOLERANCE)


def test_estimate_would_see_swapped_supplies(switched):
    found = estimate(switched)
    assert abs(found["vdd"] - found["vddh"]) > 2 * TOLERANCE * max(found.values())


# ------------------------------------------------------------------------------
# refused inputs
# ------------------------------------------------------------------------------
def test_missing_netlist_exits_non_zero(tmp_path):
    refused(BENCH, environment(tmp_path, tmp_path / "absent.spice", "typ"), "absent.spice: no such file")


def test_netlist_without_the_cell_exits_non_zero(tmp_path):
    netlist = ROOT / "cells" / "LSUP_LO_X1" / "LSUP_LO_X1.spice"
    refused(BENCH, environment(tmp_path, netlist, "typ"), "no subcircuit LCRFF_X1")


def test_ngspice_error_exits_non_zero(tmp_path):
    refused(BENCH, environment(tmp_path, CASES / "energy_lcrff_unknown_model.spice", "typ"), "ngspice exited with")


def test_garbled_ngspice_output_exits_non_zero(tmp_path):
    # An ngspice on PATH that prints a cut and garbled list of measures.
    environ = environment(tmp_path, CASES / "fmax_lcrff_inverter.spice", "typ")
    environ = ngspice_printing(tmp_path, environ, CASES / "energy_lcrff_garbled_output.txt")
    refused(BENCH, environ, "ngspice gave no vdd_second, vddh_second")


def test_measure_that_ngspice_does_not_print_exits_non_zero(tmp_path, monkeypatch, capsys):
    deck = bench.deck
    monkeypatch.setattr(bench, "deck", lambda run, ports: deck(run, ports).replace("meas tran vdd_first", "*"))
    environ = environment(tmp_path, CASES / "fmax_lcrff_inverter.spice", "typ")
    assert bench.main(environ) == 1
    assert "ngspice gave no vdd_first" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# printed charges to figures
# ------------------------------------------------------------------------------
def charges(first, second, share=0.25):
    """printed charges in C for D periods drawing the given energies in fJ, a share of each from VDD"""
    values = {}
    for half, energy in zip(bench.HALVES, (first, second)):
        values[bench.charge("vdd", half)]  = -energy * share / VDD * 1e-15
        values[bench.charge("vddh", half)] = -energy * (1 - share) / VDDH * 1e-15
    return values


def test_energy_per_toggle_from_each_supply():
    found = bench.figures(charges(1000.0, 1000.0), VDD, VDDH)
    assert found["vdd_fj"] == pytest.approx(2 * 250.0 / bench.WINDOW)
    assert found["vddh_fj"] == pytest.approx(2 * 750.0 / bench.WINDOW)
    assert found["fj"] == pytest.approx(2000.0 / bench.WINDOW)


@pytest.mark.parametrize("first, second", [(1000.0, 1010.5), (1010.5, 1000.0)])
def test_periods_apart_by_more_than_the_limit_fail(first, second):
    with pytest.raises(BenchError, match="not within 1% of each other"):
        bench.figures(charges(first, second), VDD, VDDH)


@pytest.mark.parametrize("first, second", [(1000.0, 1009.5), (1009.5, 1000.0)])
def test_periods_within_the_limit_pass(first, second):
    assert bench.figures(charges(first, second), VDD, VDDH)["fj"] == pytest.approx(2009.5 / bench.WINDOW)


@pytest.mark.parametrize("first, second", [(-5.0, 1000.0), (1000.0, 0.0)])
def test_period_without_energy_fails(first, second):
    with pytest.raises(BenchError, match="not a positive energy"):
        bench.figures(charges(first, second), VDD, VDDH)


@pytest.mark.parametrize("name, shown", [
    ("vdd_first",   None),
    ("vddh_second", None),
    ("vddh_first",  "abc"),
    ("vdd_second",  "nan"),
    ("vddh_second", "inf"),
])
def test_missing_or_unusable_charge_fails(name, shown):
    lines = [f"{key} = {value:e}" for key, value in charges(1000.0, 1000.0).items() if key != name]
    if shown is not None:
        lines.append(f"{name} = {shown}")
    with pytest.raises(BenchError, match=name):
        bench.figures(printed("\n".join(lines)), VDD, VDDH)
