# ------------------------------------------------------------------------------
# test_fmax_lcrff.py    LCRFF_X1 highest clock rate against the Liberty
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from liberty_point import bilinear
from signoff_environment import check_built, check_printed, environment, ngspice_printing, refused, typical_run

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "LCRFF_X1.spice"
BENCH     = ROOT / "benches" / "fmax_lcrff.py"
LIBERTY   = ROOT / "lib" / "ocels_typ_1p20V_3p30V_25C.lib"
FIGURES   = ["mhz", "failed_mhz"]

sys.path.insert(0, str(BENCH.parent))
import energy_lcrff  # noqa: E402
import fmax_lcrff as bench  # noqa: E402
from command_bench import BenchError, printed  # noqa: E402

# Liberty point of the bench's ramps and load, in ns and pF
SLEW = energy_lcrff.TRANSITION
LOAD = energy_lcrff.LOAD / 1e3

# The bench asks Q to hold its level over the last quarter of each cycle, so
# setup and CLK to Q must fit in the other three quarters, and Liberty's
# falling Q then sets a period of about 15.3 ns at this point. Liberty's
# figures are writes over a settled slave, which the runs of four equal
# values give the bench too. At typ the bench's period came to 108% of
# Liberty's. The band from 70% to 140% catches a factor of 2 either way.
SHORTEST = 0.70
LONGEST  = 1.40


# ------------------------------------------------------------------------------
# typical run
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    _, stdout, figures = typical_run(BENCH, EXTRACTED, tmp_path_factory.mktemp("typical"))
    return stdout, figures


def test_extracted_netlist_is_built():
    check_built(EXTRACTED)


def test_prints_every_figure_and_nothing_else(typical):
    stdout, _ = typical
    check_printed(stdout, FIGURES)


def test_bisection_resolves_two_percent(typical):
    _, figures = typical
    resolution = (bench.HIGHEST / bench.LOWEST) ** (1 / 2 ** bench.STEPS)
    assert resolution < 1.02
    assert figures["failed_mhz"] / figures["mhz"] == pytest.approx(resolution, rel=1e-4)


# ------------------------------------------------------------------------------
# second method, Liberty at the bench's point
# ------------------------------------------------------------------------------
def liberty_cell():
    return parse_liberty(LIBERTY.read_text()).get_group("cell", energy_lcrff.CELL)


def pulse_width(cell):
    (timing,) = cell.get_group("pin", "CLK").get_groups("timing")
    table  = timing.get_group("rise_constraint")
    slews  = table.get_array("index_1")[0]
    values = table.get_array("values")[0]
    place  = max(index for index in range(len(slews) - 1) if slews[index] <= SLEW)
    across = (SLEW - slews[place]) / (slews[place + 1] - slews[place])
    return (1 - across) * values[place] + across * values[place + 1]


def liberty_periods():
    """the shortest period in ns that each edge of Q and the high pulse of CLK allow"""
    cell = liberty_cell()
    (timing,) = cell.get_group("pin", "Q").get_groups("timing")
    (setup,)  = [group for group in cell.get_group("pin", "D").get_groups("timing")
                 if group["timing_type"] == "setup_rising"]
    share = 1 - bench.LATE
    return {"rise":  (bilinear(setup.get_group("rise_constraint"), SLEW, SLEW) +
                      bilinear(timing.get_group("cell_rise"), SLEW, LOAD)) / share,
            "fall":  (bilinear(setup.get_group("fall_constraint"), SLEW, SLEW) +
                      bilinear(timing.get_group("cell_fall"), SLEW, LOAD)) / share,
            "pulse": 2 * pulse_width(cell)}


def test_period_matches_liberty(typical):
    _, figures = typical
    period = 1e3 / figures["mhz"]
    limit  = max(liberty_periods().values())
    assert SHORTEST * limit <= period <= LONGEST * limit


def test_liberty_would_see_a_bench_that_judged_the_rising_q_alone():
    periods = liberty_periods()
    assert periods["rise"] < SHORTEST * max(periods.values())


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------
def reach_of_first_trial(tmp_path):
    return printed((tmp_path / "run" / "fmax.log").read_text())["reach_1"]


def kit_flop(folder):
    """the kit's sg13g2_dfrbpq_1 with RESET_B high in the cell's place"""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    netlist = folder / "kit_flop.spice"
    netlist.write_text(f".include {kit}\n"
                       ".subckt LCRFF_X1 D CLK Q VDD VDDH VSS\n"
                       "X0 Q CLK D VDD VDD VSS sg13g2_dfrbpq_1\n"
                       ".ends LCRFF_X1\n")
    return netlist


def test_kit_flop_follows_above_the_bracket(tmp_path):
    refused(BENCH, environment(tmp_path, kit_flop(tmp_path), "typ"), "lies above the bracket")
    assert reach_of_first_trial(tmp_path) > 0.99


@pytest.mark.parametrize("name", ["fmax_lcrff_stuck_low.spice", "fmax_lcrff_stuck_high.spice"])
def test_q_stuck_at_either_rail_follows_nowhere(tmp_path, name):
    refused(BENCH, environment(tmp_path, CASES / name, "typ"), "did not follow D at any frequency")
    assert reach_of_first_trial(tmp_path) < 0.01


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
    # An ngspice on PATH that prints a cut and garbled list of trials.
    environ = environment(tmp_path, CASES / "fmax_lcrff_inverter.spice", "typ")
    environ = ngspice_printing(tmp_path, environ, CASES / "fmax_lcrff_garbled_output.txt")
    refused(BENCH, environ, "ngspice gave no reach_2, period_ns_3")


def test_value_that_ngspice_does_not_print_exits_non_zero(tmp_path, monkeypatch, capsys):
    control = bench.control
    monkeypatch.setattr(bench, "control", lambda vdd: [line for line in control(vdd) if "reach_" not in line])
    environ = environment(tmp_path, CASES / "fmax_lcrff_inverter.spice", "typ")
    assert bench.main(environ) == 1
    assert "ngspice gave no reach_1" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# printed trials to figures
# ------------------------------------------------------------------------------
def trial_values(reach_of):
    """the values of a bisection whose trial at each frequency in MHz reaches the given share"""
    low, high, values = bench.LOWEST, bench.HIGHEST, {}
    for trial in range(1, bench.STEPS + 1):
        frequency = math.sqrt(low * high)
        reach     = reach_of(trial, frequency)
        follows   = reach >= bench.REACH
        values.update({bench.name(trial, "mhz"): frequency, bench.name(trial, "period_ns"): 1e3 / frequency,
                       bench.name(trial, "reach"): reach, bench.name(trial, "follows"): float(follows)})
        low, high = (frequency, high) if follows else (low, frequency)
    return values


def below(limit):
    return lambda trial, frequency: 0.95 if frequency <= limit else 0.5


def passing(values, follows):
    return [values[bench.name(trial, "mhz")] for trial in range(1, bench.STEPS + 1)
            if values[bench.name(trial, "follows")] == follows]


@pytest.mark.parametrize("limit, last_follows", [(117.0, False), (117.6, True)])
def test_figure_is_the_highest_passing_frequency(limit, last_follows):
    values = trial_values(below(limit))
    assert values[bench.name(bench.STEPS, "follows")] == last_follows
    found = bench.figures(values)
    assert found["mhz"] == max(passing(values, 1.0))
    assert found["failed_mhz"] == min(passing(values, 0.0))
    assert found["mhz"] <= limit < found["failed_mhz"]


@pytest.mark.parametrize("reach, follows", [(bench.REACH, True), (bench.REACH - 1e-4, False)])
def test_reach_either_side_of_the_limit(reach, follows):
    values = trial_values(lambda trial, frequency: reach if trial == 1 else below(50.0)(trial, frequency))
    assert bench.trials(values)[0] == (pytest.approx(100.0), follows)


@pytest.mark.parametrize("factor, fails", [(1.0011, True), (0.9989, True), (1.0009, False), (0.9991, False)])
def test_clk_period_either_side_of_the_limit(factor, fails):
    values = trial_values(below(117.0))
    values[bench.name(3, "period_ns")] *= factor
    if fails:
        with pytest.raises(BenchError, match="trial 3 at .* ran with a CLK period"):
            bench.figures(values)
    else:
        assert bench.figures(values)["mhz"] <= 117.0


def test_frequency_off_the_bisection_fails():
    values = trial_values(below(117.0))
    values[bench.name(4, "mhz")] *= 1.001
    with pytest.raises(BenchError, match="trial 4 ran at"):
        bench.figures(values)


def test_verdict_against_its_reach_fails():
    values = trial_values(below(117.0))
    values[bench.name(2, "follows")] = 1.0 - values[bench.name(2, "follows")]
    with pytest.raises(BenchError, match="trial 2 says follows"):
        bench.figures(values)


def test_no_passing_trial_fails():
    with pytest.raises(BenchError, match="did not follow D at any frequency tried, down to 10.18 MHz"):
        bench.figures(trial_values(below(1.0)))


def test_every_trial_passing_fails():
    with pytest.raises(BenchError, match="lies above the bracket"):
        bench.figures(trial_values(below(2000.0)))


@pytest.mark.parametrize("name, shown", [
    ("mhz_1",       None),
    ("reach_8",     None),
    ("period_ns_5", "abc"),
    ("follows_3",   "nan"),
    ("reach_2",     "inf"),
])
def test_missing_or_unusable_value_fails(name, shown):
    values = trial_values(below(117.0))
    lines  = [f"{key} = {value:.9g}" for key, value in values.items() if key != name]
    if shown is not None:
        lines.append(f"{name} = {shown}")
    with pytest.raises(BenchError, match=name):
        bench.figures(printed("\n".join(lines)))
