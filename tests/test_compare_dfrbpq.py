# ------------------------------------------------------------------------------
# test_compare_dfrbpq.py    LCRFF_X1 and the kit's flip-flop side by side
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from liberty_point import bilinear
from signoff_environment import check_built, check_printed, environment, refused, typical_run

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "LCRFF_X1.spice"
BENCH     = ROOT / "benches" / "compare_dfrbpq.py"
LIBERTY   = ROOT / "lib" / "ocels_typ_1p20V_3p30V_25C.lib"

sys.path.insert(0, str(BENCH.parent))
import compare_dfrbpq as bench  # noqa: E402
from command_bench import BenchError, kit_root, printed  # noqa: E402

# Liberty point of the bench's CLK edge, D edge and load, in ns and pF
CLOCK = 0.08
DATA  = 0.25
LOAD  = 0.015

# A factor of 2 or a swapped edge moves every LCRFF_X1 figure by more than
# these, which the tests on the Liberty values below confirm.
DELAY_TOLERANCE      = 0.05
CONSTRAINT_TOLERANCE = 0.02
LEAKAGE_TOLERANCE    = 0.05

# The kit's Liberty comes from its own characterisation, and its schematic
# without parasitics runs some 6% faster here than the Liberty says.
KIT_TOLERANCE = 0.15

FIGURES = ["lcrff_area_um2", "kit_area_um2",
           "lcrff_rise_ns", "lcrff_fall_ns", "kit_rise_ns", "kit_fall_ns",
           "lcrff_setup_rise_ns", "lcrff_setup_fall_ns", "lcrff_hold_rise_ns", "lcrff_hold_fall_ns",
           "kit_setup_rise_ns", "kit_setup_fall_ns", "kit_hold_rise_ns", "kit_hold_fall_ns",
           "lcrff_leak_vdd_q0_pw", "lcrff_leak_vddh_q0_pw", "lcrff_leak_vdd_q1_pw", "lcrff_leak_vddh_q1_pw",
           "lcrff_leak_pw", "kit_leak_vdd_q0_pw", "kit_leak_vdd_q1_pw", "kit_leak_pw",
           "lcrff_energy_fj", "kit_energy_fj", "keeps_lcrff", "keeps_kit",
           "area_ratio", "leak_ratio", "energy_ratio"]

# Liberty states of each held value, with CLK low and D at the value
STATES = {"q0": "!D&!CLK&!IQ", "q1": "D&!CLK&IQ"}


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


def test_areas_of_both_cells(typical):
    _, figures = typical
    assert figures["lcrff_area_um2"] == pytest.approx(19.2 * 7.56)
    assert figures["kit_area_um2"] == pytest.approx(12.96 * 3.78)
    assert figures["kit_area_um2"] == pytest.approx(float(kit_cell()["area"]), rel=1e-5)


def test_only_lcrff_keeps_its_data(typical):
    _, figures = typical
    assert (figures["keeps_lcrff"], figures["keeps_kit"]) == (1, 0)


# ------------------------------------------------------------------------------
# second method, Liberty at the bench's point
# ------------------------------------------------------------------------------
def liberty_cell():
    return parse_liberty(LIBERTY.read_text()).get_group("cell", bench.CELL)


def kit_cell():
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    return parse_liberty(path.read_text()).get_group("cell", bench.KIT_CELL)


def delay_tables(cell):
    (timing,) = [group for group in cell.get_group("pin", "Q").get_groups("timing")
                 if str(group["related_pin"]).strip('"') == "CLK"]
    return {edge: bilinear(timing.get_group(f"cell_{edge}"), CLOCK, LOAD) for edge in ("rise", "fall")}


def constraint_tables():
    found = {}
    for timing in liberty_cell().get_group("pin", "D").get_groups("timing"):
        kind = str(timing["timing_type"]).removesuffix("_rising")
        for edge in ("rise", "fall"):
            found[f"{kind}_{edge}"] = bilinear(timing.get_group(f"{edge}_constraint"), DATA, CLOCK)
    return found


def held_leakage():
    groups = liberty_cell().get_groups("leakage_power")
    values = {str(group["when"]).strip('"'): float(group["value"]) for group in groups}
    return {value: values[state] for value, state in STATES.items()}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_matches_liberty(typical, edge):
    _, figures = typical
    assert figures[f"lcrff_{edge}_ns"] == pytest.approx(delay_tables(liberty_cell())[edge], rel=DELAY_TOLERANCE)


def test_liberty_would_see_a_swapped_delay():
    tables = delay_tables(liberty_cell())
    assert abs(tables["rise"] - tables["fall"]) > DELAY_TOLERANCE * max(tables.values())


@pytest.mark.parametrize("search", list(bench.SEARCHES))
def test_setup_and_hold_match_liberty(typical, search):
    _, figures = typical
    assert figures[f"lcrff_{search}_ns"] == pytest.approx(constraint_tables()[search], abs=CONSTRAINT_TOLERANCE)


@pytest.mark.parametrize("search", list(bench.SEARCHES))
def test_liberty_would_see_a_doubled_constraint(search):
    assert abs(constraint_tables()[search]) > CONSTRAINT_TOLERANCE


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_liberty_would_see_a_swapped_constraint(kind):
    tables = constraint_tables()
    assert abs(tables[f"{kind}_rise"] - tables[f"{kind}_fall"]) > CONSTRAINT_TOLERANCE


@pytest.mark.parametrize("value", list(STATES))
def test_held_leakage_matches_liberty(typical, value):
    _, figures = typical
    total = figures[f"lcrff_leak_vdd_{value}_pw"] + figures[f"lcrff_leak_vddh_{value}_pw"]
    assert total == pytest.approx(held_leakage()[value], rel=LEAKAGE_TOLERANCE)


def test_liberty_would_see_swapped_values():
    leakage = held_leakage()
    assert abs(leakage["q0"] - leakage["q1"]) > LEAKAGE_TOLERANCE * max(leakage.values())


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_kit_delay_matches_its_liberty(typical, edge):
    """a doubled delay shows, while the kit's two edges lie too close to tell apart"""
    _, figures = typical
    assert figures[f"kit_{edge}_ns"] == pytest.approx(delay_tables(kit_cell())[edge], rel=KIT_TOLERANCE)


# ------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------
def test_missing_netlist_exits_non_zero(tmp_path):
    refused(BENCH, environment(tmp_path, tmp_path / "absent.spice", "typ"), pattern="absent.spice: no such file")


def test_ngspice_error_exits_non_zero(tmp_path):
    environ = environment(tmp_path, CASES / "compare_dfrbpq_garbled.spice", "typ")
    refused(BENCH, environ, pattern="ngspice exited with 1")


def test_failed_measure_exits_non_zero(tmp_path):
    refused(BENCH, environment(tmp_path, CASES / "compare_dfrbpq_stuck.spice", "typ"), pattern="measure +lcrff_rise")


def test_netlist_without_the_cell_exits_non_zero(tmp_path):
    environ = environment(tmp_path, CASES / "compare_inverter_only.spice", "typ")
    refused(BENCH, environ, pattern="no subcircuit LCRFF_X1")


@pytest.mark.parametrize("present", ["spice", "lef"])
def test_missing_kit_file_exits_non_zero(tmp_path, present):
    views = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    name  = {"spice": "sg13g2_stdcell.spice", "lef": "sg13g2_stdcell.lef"}
    (views / present).mkdir(parents=True)
    (views / present / name[present]).symlink_to(kit_root() / "libs.ref" / "sg13g2_stdcell" / present / name[present])
    environ = environment(tmp_path, ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.spice", "typ")
    environ["PDK_ROOT"] = str(tmp_path / "pdk")
    refused(BENCH, environ, pattern="no such kit file")


# ------------------------------------------------------------------------------
# printed values to figures
# ------------------------------------------------------------------------------
VDD  = 1.2
VDDH = 3.3


def printed_values():
    """the values of a run in which both cells work, with unequal currents and charges"""
    values = {}
    for side in bench.NETS:
        values[f"{side}_rise"], values[f"{side}_fall"] = 1e-9, 1e-8
        for cycle in range(bench.WARM + bench.CYCLES):
            values[bench.level(side, cycle)] = bench.captured(cycle) * VDD
        for search in bench.SEARCHES:
            values[bench.bound(side, search, "passing")] = 0.0625e-9
            values[bench.bound(side, search, "failing")] = 0.0586e-9
        values[f"{side}_unwritten"] = 0
        for value, high in bench.VALUES.items():
            values[f"{side}_held_{value}"] = values[f"{side}_read_{value}"] = high * VDD
    for side, supply, charge in (("lcrff", "vdd", -2e-13), ("lcrff", "vddh", -4e-13), ("kit", "vdd", -1e-13)):
        values[f"{side}_{supply}_charge"] = charge
    for name, current in (("lcrff_vdd_q0", -3e-10), ("lcrff_vddh_q0", -1e-13), ("lcrff_vdd_q1", -2e-10),
                          ("lcrff_vddh_q1", -2e-13), ("kit_vdd_q0", -4e-10), ("kit_vdd_q1", -5e-10)):
        values[name] = current
    assert sorted(values) == sorted(bench.wanted())
    return values


def figures(values, lcrff_area=145.152, kit_area=48.9888):
    return bench.figures(values, VDD, VDDH, lcrff_area, kit_area)


def text_of(values):
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


def test_values_of_working_cells_give_figures():
    found = figures(printed(text_of(printed_values())))
    assert list(found) == FIGURES
    assert found["lcrff_rise_ns"] == pytest.approx(1.0)
    assert found["kit_hold_fall_ns"] == pytest.approx(0.0625)


@pytest.mark.parametrize("name, shown", [
    ("lcrff_rise",              None),
    ("kit_vdd_charge",          None),
    ("lcrff_hold_fall_passing", None),
    ("kit_read_q1",             "abc"),
    ("lcrff_vddh_q0",           "nan"),
    ("kit_cycle3",              "inf"),
])
def test_missing_or_unusable_value_fails(name, shown):
    lines = [line for line in text_of(printed_values()).splitlines() if not line.startswith(f"{name} ")]
    if shown is not None:
        lines.append(f"{name} = {shown}")
    with pytest.raises(BenchError, match=name):
        figures(printed("\n".join(lines)))


def test_leakage_per_supply_and_mean():
    found = figures(printed_values())
    assert found["lcrff_leak_vdd_q0_pw"] == pytest.approx(300 * VDD)
    assert found["lcrff_leak_vddh_q1_pw"] == pytest.approx(0.2 * VDDH)
    assert found["lcrff_leak_pw"] == pytest.approx((300 * VDD + 0.1 * VDDH + 200 * VDD + 0.2 * VDDH) / 2)
    assert found["kit_leak_pw"] == pytest.approx(450 * VDD)


def test_energy_from_every_supply_per_toggle():
    found = figures(printed_values())
    assert found["lcrff_energy_fj"] == pytest.approx((0.2 * VDD + 0.4 * VDDH) * 1e3 / bench.CYCLES)
    assert found["kit_energy_fj"] == pytest.approx(0.1 * VDD * 1e3 / bench.CYCLES)


@pytest.mark.parametrize("lcrff_area, kit_area, ratio", [(50.0, 100.0, 0.5), (100.0, 50.0, 2.0)])
def test_area_ratio_is_lcrff_over_kit(lcrff_area, kit_area, ratio):
    assert figures(printed_values(), lcrff_area, kit_area)["area_ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("lcrff, kit, ratio", [(-2e-13, -4e-13, 0.5 * VDDH / VDD), (-4e-13, -2e-13, 2 * VDDH / VDD)])
def test_energy_ratio_is_lcrff_over_kit(lcrff, kit, ratio):
    values = printed_values()
    values["lcrff_vdd_charge"], values["lcrff_vddh_charge"], values["kit_vdd_charge"] = 0.0, lcrff, kit
    assert figures(values)["energy_ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("lcrff, kit, ratio", [(-1e-10, -2e-10, 0.5), (-2e-10, -1e-10, 2.0)])
def test_leak_ratio_is_lcrff_over_kit(lcrff, kit, ratio):
    values = printed_values()
    for value in bench.VALUES:
        values[f"lcrff_vdd_{value}"], values[f"lcrff_vddh_{value}"], values[f"kit_vdd_{value}"] = lcrff, 0.0, kit
    assert figures(values)["leak_ratio"] == pytest.approx(ratio)


def test_delay_not_after_clk_fails():
    values = printed_values()
    values["kit_fall"] = 0.0
    with pytest.raises(BenchError, match="before CLK on the fall"):
        figures(values)


# ------------------------------------------------------------------------------
# limits of the checks
# ------------------------------------------------------------------------------
EPSILON = 1e-3


@pytest.mark.parametrize("cycle", [0, 1])
@pytest.mark.parametrize("margin, fails", [(-EPSILON, False), (EPSILON, True)])
def test_toggle_cycle_just_past_its_rail_fails(cycle, margin, fails):
    values = printed_values()
    rail = bench.captured(cycle) * VDD
    values[bench.level("lcrff", cycle)] = rail + (bench.NEAR * VDD + margin) * (1 if rail == 0 else -1)
    if fails:
        with pytest.raises(BenchError, match=f"end of toggle cycle {cycle}"):
            figures(values)
    else:
        figures(values)


@pytest.mark.parametrize("value", list(bench.VALUES))
@pytest.mark.parametrize("margin, fails", [(-EPSILON, False), (EPSILON, True)])
def test_held_value_just_past_its_rail_fails(value, margin, fails):
    values = printed_values()
    high = bench.VALUES[value]
    values[f"kit_held_{value}"] = high * VDD + (bench.NEAR * VDD + margin) * (-1 if high else 1)
    if fails:
        with pytest.raises(BenchError, match=f"hold of {value}"):
            figures(values)
    else:
        figures(values)


@pytest.mark.parametrize("margin, keeps", [(-EPSILON, 1), (EPSILON, 0)])
def test_read_just_past_its_rail_loses_the_value(margin, keeps):
    values = printed_values()
    values["lcrff_read_q1"] = (1 - bench.NEAR) * VDD - margin
    assert figures(values)["keeps_lcrff"] == keeps


@pytest.mark.parametrize("q0, q1", [(0.0, 0.0), (VDD, VDD)])
def test_keeping_needs_both_values(q0, q1):
    values = printed_values()
    values["kit_read_q0"], values["kit_read_q1"] = q0, q1
    assert figures(values)["keeps_kit"] == 0


@pytest.mark.parametrize("end, bound", [("passing", bench.BRACKET), ("failing", -bench.BRACKET)])
@pytest.mark.parametrize("margin, fails", [(-EPSILON, False), (0.0, True)])
def test_search_at_its_bracket_fails(end, bound, margin, fails):
    values = printed_values()
    inward = margin if bound > 0 else -margin
    values[bench.bound("kit", "setup_fall", end)] = (bound + inward) * 1e-9
    values[bench.bound("kit", "setup_fall", "failing" if end == "passing" else "passing")] = 0.0
    if fails:
        with pytest.raises(BenchError, match="setup fall lies outside"):
            figures(values)
    else:
        figures(values)


@pytest.mark.parametrize("count, fails", [(0, False), (1, True)])
def test_trial_without_a_low_start_fails(count, fails):
    values = printed_values()
    values["lcrff_unwritten"] = count
    if fails:
        with pytest.raises(BenchError, match="not low at the start of 1 setup"):
            figures(values)
    else:
        figures(values)


# ------------------------------------------------------------------------------
# trial window
# ------------------------------------------------------------------------------
def window(folder, lcrff, kit):
    """the end of every trial, from the deck's own lines in ngspice, in ns"""
    lines = ["* window", "v0 n 0 0", "r0 n 0 1", ".control", f"let lcrff_rise = {lcrff:g}", f"let kit_rise = {kit:g}",
             *bench.window_lines(), "print trial_stop", "quit", ".endc", ".end", ""]
    (folder / "window.sp").write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", "window.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return printed(run.stdout)["trial_stop"] * 1e9


@pytest.mark.parametrize("lcrff, kit", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_window_follows_the_slower_rise(tmp_path, lcrff, kit):
    assert window(tmp_path, lcrff, kit) == pytest.approx(bench.ramps_end() + bench.WINDOW * 3, rel=1e-6)


# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------
def crossings(points, level):
    """times at which a pwl wave crosses the level, in order"""
    found = []
    for (begin, low), (end, high) in zip(points, points[1:]):
        if (low - level) * (high - level) < 0:
            found.append(begin + (end - begin) * (level - low) / (high - low))
    return found


def test_timed_edges_follow_the_clk_arc_of_the_characteriser():
    clock, data = bench.toggle_waves(VDD)
    rises = crossings(clock, VDD / 2)[0::2]
    falls = crossings(clock, VDD / 2)[1::2]
    moves = [time for time, _ in data[1::2]]
    ramp  = bench.CLOCK_SLEW / bench.SLEW_SHARE
    for index in range(2):
        moved = falls[index] + ramp / 2 + bench.PRELUDE
        assert moves[index] == pytest.approx(moved)
        assert rises[index + 1] - ramp / 2 == pytest.approx(moved + bench.RESTORE)


def test_toggle_run_is_20_mhz_with_d_changing_each_cycle():
    clock, data = bench.toggle_waves(VDD)
    rises = crossings(clock, VDD / 2)[0::2][3:]
    assert len(rises) == bench.WARM + bench.CYCLES
    assert all(later - earlier == pytest.approx(50.0) for earlier, later in zip(rises, rises[1:]))
    edges = crossings(data, VDD / 2)
    assert all(sum(earlier < edge < later for edge in edges) == 1 for earlier, later in zip(rises, rises[1:]))
    assert bench.toggle_stop() - bench.toggle_start() - bench.WARM * bench.PERIOD == pytest.approx(bench.CYCLES * 50.0)


def test_standby_ramps_have_twenty_points_and_d_falls_with_vdd():
    supply, _, data, held, _, _ = bench.standby_waves(VDD)
    for end in held.values():
        assert len([time for time, _ in supply if end <= time <= end + bench.RAMP]) >= 21
    levels = dict(supply)
    assert all(volts in (0.0, levels[time]) for time, volts in data[1:])
