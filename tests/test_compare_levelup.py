# ------------------------------------------------------------------------------
# test_compare_levelup.py    LSUP_XC_X1 and kit level shifter side by side
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from liberty_point import bilinear
from signoff_environment import FIGURE, check_built, check_printed, environment, refused, typical_run

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "LSUP_XC_X1.spice"
BENCH     = ROOT / "benches" / "compare_levelup.py"
LIBERTY   = ROOT / "lib" / "ocels_typ_1p20V_3p30V_25C.lib"

sys.path.insert(0, str(BENCH.parent))
import compare_levelup as bench  # noqa: E402
from command_bench import kit_osdi, printed  # noqa: E402

# Liberty point of the bench's input ramp and load, in ns and pF
SLEW      = 0.03
LOAD      = 0.01
TOLERANCE = 0.10

# Both runs solve the same circuit, so the currents agree far closer than this.
CURRENT_TOLERANCE = 0.05

FIGURES = ["xc_rise_ns", "xc_fall_ns", "kit_rise_ns", "kit_fall_ns",
           "xc_rise_slew_ns", "xc_fall_slew_ns", "kit_rise_slew_ns", "kit_fall_slew_ns",
           "xc_vdd_a0_na", "xc_vddh_a0_na", "xc_vdd_a1_na", "xc_vddh_a1_na",
           "kit_vdd_a0_na", "kit_vddh_a0_na", "kit_vdd_a1_na", "kit_vddh_a1_na",
           "xc_cin_rise_ff", "xc_cin_fall_ff", "kit_cin_rise_ff", "kit_cin_fall_ff",
           "xc_area_um2", "kit_area_um2", "rise_ratio", "fall_ratio", "area_ratio"]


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


def test_areas_of_both_cells(typical):
    _, _, figures = typical
    assert figures["xc_area_um2"] == pytest.approx(7.2 * 7.56)
    assert figures["kit_area_um2"] == pytest.approx(4.75 * 20.04)
    assert figures["area_ratio"] == pytest.approx(figures["xc_area_um2"] / figures["kit_area_um2"], rel=1e-5)


# ------------------------------------------------------------------------------
# second method, Liberty at the bench's point
# ------------------------------------------------------------------------------
def liberty_cell():
    return parse_liberty(LIBERTY.read_text()).get_group("cell", bench.CELL)


def timing_tables():
    (timing,) = liberty_cell().get_group("pin", "Y").get_groups("timing")
    return {name: bilinear(timing.get_group(name), SLEW, LOAD)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


@pytest.mark.parametrize("figure, table", [
    ("xc_rise_ns",      "cell_rise"),
    ("xc_fall_ns",      "cell_fall"),
    ("xc_rise_slew_ns", "rise_transition"),
    ("xc_fall_slew_ns", "fall_transition"),
])
def test_timing_matches_liberty(typical, figure, table):
    _, _, figures = typical
    assert figures[figure] == pytest.approx(timing_tables()[table], rel=TOLERANCE)


@pytest.mark.parametrize("rise, fall", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_liberty_would_see_a_swapped_edge(rise, fall):
    tables = timing_tables()
    assert abs(tables[rise] - tables[fall]) > TOLERANCE * max(tables[rise], tables[fall])


@pytest.mark.parametrize("figure, attribute", [
    ("xc_cin_rise_ff", "rise_capacitance"),
    ("xc_cin_fall_ff", "fall_capacitance"),
])
def test_input_capacitance_matches_liberty(typical, figure, attribute):
    _, _, figures = typical
    assert figures[figure] == pytest.approx(liberty_cell().get_group("pin", "A")[attribute] * 1e3, rel=TOLERANCE)


# ------------------------------------------------------------------------------
# second method, static currents
# ------------------------------------------------------------------------------
def operating_deck(environ, level):
    vdd  = float(environ["SIGNOFF_VDD"])
    vddh = float(environ["SIGNOFF_VDDH"])
    lines = [f"* LSUP_XC_X1 alone with A at {level:g} V",
             f".include {environ['SIGNOFF_HEADER']}",
             f".include {environ['SIGNOFF_NETLIST']}",
             "xdut a y vdd vddh 0 LSUP_XC_X1",
             f"vvdd  vdd  0 {vdd:g}",
             f"vvddh vddh 0 {vddh:g}",
             f"va    a    0 {level:g}",
             f".option {bench.OPTIONS}",
             ".control",
             "op",
             "let supply_vdd = i(vvdd)",
             "let supply_vddh = i(vvddh)",
             "print supply_vdd supply_vddh",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_currents(folder, environ):
    """magnitude of each supply's current in nA with A low and high, from a deck of the test's own"""
    (folder / ".spiceinit").write_text("set num_threads=1\n" +
                                       "".join(f"osdi '{path}'\n" for path in kit_osdi(environ)))
    found = {}
    for state, level in (("a0", 0.0), ("a1", float(environ["SIGNOFF_VDD"]))):
        (folder / f"{state}.sp").write_text(operating_deck(environ, level))
        run = subprocess.run(["ngspice", "-b", f"{state}.sp"], cwd=folder, capture_output=True, text=True)
        assert run.returncode == 0
        for name, value in FIGURE.findall(run.stdout):
            found[f"{name.removeprefix('supply_')}_{state}"] = abs(float(value)) * 1e9
    assert len(found) == 4
    return found


def test_static_currents_match_plain_operating_points(typical, tmp_path):
    environ, _, figures = typical
    expected = operating_currents(tmp_path, environ)
    for name, value in expected.items():
        assert figures[f"xc_{name}_na"] == pytest.approx(value, rel=CURRENT_TOLERANCE), name

    # A swap of supplies or of states would move a figure by more than the tolerance.
    for first, second in (("vdd_a0", "vddh_a0"), ("vdd_a1", "vddh_a1"), ("vdd_a0", "vdd_a1"), ("vddh_a0", "vddh_a1")):
        larger = max(expected[first], expected[second])
        assert abs(expected[first] - expected[second]) > CURRENT_TOLERANCE * larger


# ------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------
def test_missing_netlist_exits_non_zero(tmp_path):
    refused(BENCH, environment(tmp_path, tmp_path / "absent.spice", "typ"))


def test_garbled_netlist_exits_non_zero(tmp_path):
    refused(BENCH, environment(tmp_path, CASES / "compare_garbled.spice", "typ"))


def test_netlist_without_the_cell_exits_non_zero(tmp_path):
    refused(BENCH, environment(tmp_path, CASES / "compare_inverter_only.spice", "typ"))


# ------------------------------------------------------------------------------
# printed values to figures
# ------------------------------------------------------------------------------
VDD  = 1.2
VDDH = 3.3


def printed_values(delays):
    """the values of a run whose output edges follow A by the given delays in ns"""
    values = {name: -1e-12 for name in bench.wanted()}
    for side in bench.NETS:
        for edge, rail in zip(bench.EDGES, (VDDH, 0.0)):
            begin = 1e-9 if edge == "rise" else 21e-9
            delay = delays[f"{side}_{edge}"] * 1e-9
            values[bench.measured(side, edge, "a50")] = begin
            values[bench.measured(side, edge, "y50")] = begin + delay
            values[bench.measured(side, edge, "y20")] = begin + delay * 0.8
            values[bench.measured(side, edge, "y80")] = begin + delay * 1.2
            values[bench.measured(side, edge, "end")] = rail
    return values


def text_of(values):
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


DELAYS = {"xc_rise": 0.4, "xc_fall": 0.8, "kit_rise": 0.5, "kit_fall": 0.6}


@pytest.mark.parametrize("delays, rise, fall", [
    ({"xc_rise": 0.3, "xc_fall": 1.2, "kit_rise": 0.6, "kit_fall": 0.4}, 0.5, 3.0),
    ({"xc_rise": 0.6, "xc_fall": 0.4, "kit_rise": 0.3, "kit_fall": 1.2}, 2.0, 1 / 3),
])
def test_ratios_are_xc_over_kit(delays, rise, fall):
    found = bench.figures(printed(text_of(printed_values(delays))), VDD, VDDH, 50.0, 100.0)
    assert (found["rise_ratio"], found["fall_ratio"]) == pytest.approx((rise, fall), rel=1e-4)
    assert found["xc_rise_ns"] == pytest.approx(delays["xc_rise"], rel=1e-4)
    assert found["kit_fall_ns"] == pytest.approx(delays["kit_fall"], rel=1e-4)


@pytest.mark.parametrize("xc_area, kit_area, ratio", [(50.0, 100.0, 0.5), (100.0, 50.0, 2.0)])
def test_area_ratio_is_xc_over_kit(xc_area, kit_area, ratio):
    found = bench.figures(printed_values(DELAYS), VDD, VDDH, xc_area, kit_area)
    assert found["area_ratio"] == pytest.approx(ratio)


def test_charge_and_current_scale():
    values = printed_values(DELAYS)
    values[bench.measured("xc", "rise", "q")] = -6e-15
    values[bench.current("kit", "vddh", "a1")] = -2e-11
    found = bench.figures(values, VDD, VDDH, 50.0, 100.0)
    assert found["xc_cin_rise_ff"] == pytest.approx(5.0)
    assert found["kit_vddh_a1_na"] == pytest.approx(0.02)


@pytest.mark.parametrize("name, shown", [
    ("xc_rise_y50",   None),
    ("kit_fall_q",    None),
    ("xc_vddh_a1",    None),
    ("kit_rise_a50",  "abc"),
    ("xc_fall_y80",   "nan"),
    ("kit_vdd_a0",    "inf"),
])
def test_missing_or_unusable_value_fails(name, shown):
    lines = [line for line in text_of(printed_values(DELAYS)).splitlines() if not line.startswith(f"{name} ")]
    if shown is not None:
        lines.append(f"{name} = {shown}")
    with pytest.raises(bench.BenchError, match=name):
        bench.figures(printed("\n".join(lines)), VDD, VDDH, 50.0, 100.0)


@pytest.mark.parametrize("edge, level", [("rise", 3.0), ("fall", 0.2)])
def test_output_short_of_its_rail_fails(edge, level):
    values = printed_values(DELAYS)
    values[bench.measured("kit", edge, "end")] = level
    with pytest.raises(bench.BenchError, match=f"end of the {edge}"):
        bench.figures(values, VDD, VDDH, 50.0, 100.0)
