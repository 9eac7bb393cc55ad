# ------------------------------------------------------------------------------
# test_characterize.py    characteriser arcs, runs, tables and Liberty
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db
import pytest
from liberty.parser import parse_liberty

from ocels import library
from ocels.characterize import __main__ as characterize
from ocels.characterize import constraint, corners
from ocels.characterize import decks as d
from ocels.characterize.cells import CharacterizeError, Characterizer, arcs, evaluate
from ocels.characterize.runner import RunError, measures, run
from ocels.devices import read_schematic
from ocels.layout import LAYERS
from ocels.library import Cell, Pin
from ocels.views import liberty

ROOT  = Path(__file__).resolve().parents[1]
PORTS = ["A", "B", "Y", "VDD", "VDDH", "VSS"]

AND2 = Cell("AND2", (Pin("A", "input", "VDDH"), Pin("B", "input", "VDDH"), Pin("Y", "output", "VDDH", "A&B")))
XOR2 = Cell("XOR2", (Pin("A", "input", "VDDH"), Pin("B", "input", "VDDH"), Pin("Y", "output", "VDDH", "A^B")))
POINT = re.compile(r"delay_(\w+?)_(rise|fall)(\w*)_([\d.e-]+)_([\d.e-]+)$")


# ------------------------------------------------------------------------------
# a stand-in for ngspice
# ------------------------------------------------------------------------------
class FakeSpice:
    """answers each deck from its text, as ngspice would after a run"""

    def __init__(self, corner, delay=None, unsettled=()):
        self.corner    = corner
        self.delay     = delay or (lambda name, slew, load: 0.1 + slew + 10 * load)
        self.unsettled = set(unsettled)
        self.passes    = []

    def __call__(self, jobs, work):
        values = {}
        if not jobs[0][0].startswith("leakage"):
            self.passes.append([name for name, _, _ in jobs])
        for name, deck, wanted in jobs:
            if name.startswith("leakage"):
                values[name] = {key: -1e-12 for key in wanted}
                continue
            out_rise = re.search(r"meas tran t_out when \S+ (rise|fall)=1", deck).group(1) == "rise"
            load     = float(re.search(r"cload \S+ 0 (\S+)p", deck).group(1))
            match    = POINT.match(name)
            slew     = float(match.group(4)) if match else d.SLEWS[d.NOMINAL]
            settled  = name not in self.unsettled or len(self.passes) > 1
            target   = self.corner.vddh if out_rise else 0.0
            delay    = self.delay(name, slew, load) * 1e-9
            values[name] = {"t_in": 1e-9, "t_out": 1e-9 + delay, "t_first": 1e-9, "t_second": 1e-9 + 2 * delay,
                            "v_end": target if settled else self.corner.vddh / 2,
                            "q_in": -3e-15 * self.corner.vddh, "q_vdd": 0.0, "q_vss": 0.0,
                            "q_vddh": -load * 1e-12 * self.corner.vddh if out_rise else 0.0}
        return values


def characterizer(cell, spice, corner, tmp_path):
    return Characterizer(cell, corner, tmp_path / "cell.spice", PORTS, 10.0, 1, tmp_path, spice)


@pytest.fixture
def typ():
    return corners.corner("typ")


# ------------------------------------------------------------------------------
# logic and arcs
# ------------------------------------------------------------------------------
def test_inverter_arc_is_negative_unate():
    [arc] = arcs(library.cell("INV_X1"))
    assert arc.sense == "negative_unate"
    assert [edge.rising for edge in arc.edges[True]] == [False]
    assert [edge.rising for edge in arc.edges[False]] == [True]


def test_buffer_arc_is_positive_unate():
    [arc] = arcs(library.cell("BUF_X2"))
    assert arc.sense == "positive_unate"
    assert [edge.rising for edge in arc.edges[True]] == [True]


def test_and_gate_side_state():
    found = {arc.pin: arc for arc in arcs(AND2)}
    assert found["A"].sense == "positive_unate"
    assert [edge.side for edge in found["A"].edges[True]] == [(("B", 1),)]


def test_xor_gate_is_non_unate_with_two_side_states():
    found = {arc.pin: arc for arc in arcs(XOR2)}
    assert found["A"].sense == "non_unate"
    assert sorted(edge.rising for edge in found["A"].edges[True]) == [False, True]


def test_tie_cells_have_no_arcs():
    assert arcs(library.cell("TIEHI_X1")) == []


def test_garbled_function_fails():
    with pytest.raises(CharacterizeError):
        evaluate("A &| B", {"A": 1, "B": 0})


def test_function_with_unknown_pin_fails():
    with pytest.raises(CharacterizeError):
        evaluate("A & C", {"A": 1})


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def test_measures_are_read():
    text = "t_in                =  1.716665e-09\ni(vvddh) = -2.5e-13\n"
    assert measures(text, ["t_in", "i(vvddh)"], "deck") == {"t_in": 1.716665e-09, "i(vvddh)": -2.5e-13}


def test_failed_measure_fails():
    text = "t_in = 1e-9\n meas tran t_out when v(y)=1.65 rise=1 failed!\n"
    with pytest.raises(RunError, match="t_out"):
        measures(text, ["t_in", "t_out"], "deck")


def test_garbled_value_fails():
    with pytest.raises(RunError, match="t_in"):
        measures("t_in = 1.7e-0x9\n", ["t_in"], "deck")


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nv1 a 0 1\nx1 a 0 nosuch\n.control\nop\nprint v(a)\nquit\n.endc\n.end\n"
    with pytest.raises(RunError):
        run([("broken", deck, ["v(a)"])], tmp_path)


def test_deck_without_figure_fails(tmp_path):
    deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(RunError, match="no value for v\\(a\\)"):
        run([("quiet", deck, ["v(a)"])], tmp_path)


def test_ngspice_figure_is_read(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\nquit\n.endc\n.end\n"
    assert run([("divider", deck, ["v(b)"])], tmp_path)["divider"]["v(b)"] == pytest.approx(0.75)


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------
def test_inverter_tables_take_each_edge(typ, tmp_path):
    spice  = FakeSpice(typ, lambda name, slew, load: (0.3 if "_rise" in name else 0.1) + load)
    result = characterizer(library.cell("INV_X1"), spice, typ, tmp_path).characterize()
    [tables] = result.tables
    assert tables.tables["cell_rise"][0][0] == pytest.approx(0.3 + d.LOADS[1][0])
    assert tables.tables["cell_fall"][0][0] == pytest.approx(0.1 + d.LOADS[1][0])
    assert tables.tables["rise_transition"][4][4] == pytest.approx(2 * (0.3 + d.LOADS[1][4]))


@pytest.mark.parametrize("slower", ["_B0", "_B1"])
def test_slowest_side_state_wins(typ, tmp_path, slower):
    spice  = FakeSpice(typ, lambda name, slew, load: 0.5 if slower in name else 0.2)
    result = characterizer(XOR2, spice, typ, tmp_path).characterize()
    tables = {arc.pin: arc for arc in result.tables}["A"].tables
    assert tables["cell_rise"][2][2] == pytest.approx(0.5)
    assert tables["cell_fall"][2][2] == pytest.approx(0.5)


def test_rising_output_energy_leaves_out_the_load(typ, tmp_path):
    result = characterizer(library.cell("INV_X1"), FakeSpice(typ), typ, tmp_path).characterize()
    [tables] = result.tables
    leakage  = 1e-12 * (typ.vdd + typ.vddh + 0.0)
    window   = (d.stop_time(d.Delay(None, d.SLEWS[0], d.LOADS[1][4], d.SETTLE + d.SETTLE_RC * d.LOADS[1][4]))
                - d.START) * 1e-9
    assert tables.tables["rise_power"][0][4] == pytest.approx(-leakage * window * 1e12, abs=1e-9)


def test_unsettled_point_is_run_again_wider(typ, tmp_path):
    name  = "delay_A_Y_rise_0.02_0.1"
    spice = FakeSpice(typ, unsettled=[name])
    characterizer(library.cell("INV_X1"), spice, typ, tmp_path).characterize()
    assert spice.passes[-1] == [name]


@pytest.mark.parametrize("short, settled", [(0.019, True), (0.021, False)])
def test_settling_limit(typ, tmp_path, short, settled):
    job   = characterizer(library.cell("INV_X1"), None, typ, tmp_path)
    edge  = arcs(library.cell("INV_X1"))[0].edges[True][0]
    point = d.Delay(edge, d.SLEWS[0], d.LOADS[1][0], 1.0)
    assert job.settled(point, {"v_end": typ.vddh * (1 - short)}) is settled
    falling = d.Delay(arcs(library.cell("INV_X1"))[0].edges[False][0], d.SLEWS[0], d.LOADS[1][0], 1.0)
    assert job.settled(falling, {"v_end": typ.vddh * short}) is settled


def test_point_that_never_settles_fails(typ, tmp_path):
    class Stuck(FakeSpice):
        def __call__(self, jobs, work):
            values = super().__call__(jobs, work)
            if "delay_A_Y_rise_0.02_0.1" in values:
                values["delay_A_Y_rise_0.02_0.1"]["v_end"] = self.corner.vddh / 2
            return values

    with pytest.raises(CharacterizeError, match="did not settle"):
        characterizer(library.cell("INV_X1"), Stuck(typ), typ, tmp_path).characterize()


def test_cell_with_port_missing_fails(typ, tmp_path):
    with pytest.raises(CharacterizeError, match="no port"):
        Characterizer(library.cell("INV_X1"), typ, tmp_path, ["Y", "VDDH", "VSS"], 1.0, 1, tmp_path, None)


# ------------------------------------------------------------------------------
# corners and command
# ------------------------------------------------------------------------------
def test_corner_names_its_library():
    assert corners.corner("typ").library == "ocels_typ_1p20V_3p30V_25C"
    assert corners.corner("slow").library == "ocels_slow_1p08V_3p00V_125C"


def test_skew_corner_has_no_liberty():
    with pytest.raises(corners.CornerError):
        corners.corner("skew")


def test_missing_specification_fails(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.corner("typ", tmp_path / "absent.toml")


def test_missing_netlist_writes_no_liberty(tmp_path, capsys):
    status = characterize.main(["INV_X1", "--corner", "typ", "--netlists", str(tmp_path),
                                "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert status == 1
    assert "INV_X1.spice" in capsys.readouterr().err
    assert not list((tmp_path / "lib").glob("*.lib"))


@pytest.mark.parametrize("root", [None, "nokit"])
def test_kit_missing_fails(tmp_path, monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    with pytest.raises(d.KitError):
        d.spiceinit()


def test_missing_layout_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="does not exist"):
        characterize.area(tmp_path / "INV_X1.gds", "INV_X1")


def one_cell_gds(path, boundary):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("INV_X1")
    if boundary:
        cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, 1920, 7560))
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(-100, -220, 2020, 7780))
    layout.write(str(path))
    return path


def test_layout_without_boundary_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="no prBoundary"):
        characterize.area(one_cell_gds(tmp_path / "INV_X1.gds", False), "INV_X1")


def test_layout_area_is_the_boundary(tmp_path):
    area = characterize.area(one_cell_gds(tmp_path / "INV_X1.gds", True), "INV_X1")
    assert area == pytest.approx(1.92 * 7.56)


def test_ports_on_continued_lines(tmp_path):
    netlist = tmp_path / "INV_X1.spice"
    netlist.write_text("* INV_X1\n.subckt INV_X1 A Y\n+ VDD VDDH VSS\n.ends INV_X1\n")
    assert characterize.ports(netlist, "INV_X1") == ["A", "Y", "VDD", "VDDH", "VSS"]


def test_netlist_without_the_cell_fails():
    with pytest.raises(CharacterizeError, match="no subcircuit INV_X1"):
        characterize.ports(ROOT / "tests" / "cases" / "mixed_oxide.spice", "INV_X1")


def test_unknown_cell_fails(tmp_path):
    assert characterize.main(["NOKIT_X1", "--corner", "typ", "--out", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
def test_liberty_carries_supplies_and_levels(typ, tmp_path):
    result = characterizer(library.cell("INV_X1"), FakeSpice(typ), typ, tmp_path).characterize()
    path   = tmp_path / "out.lib"
    liberty.write(path, typ, [result], {"INV_X1": ["A", "Y", "VDD", "VDDH", "VSS"]}, "a test")
    text = path.read_text()
    assert text.startswith("/* ---")
    assert "Generated by ocels.characterize" in text

    parsed = parse_liberty(text)
    maps   = {str(name): float(value) for name, value in parsed.get_attributes("voltage_map")}
    assert maps == {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}
    cell = parsed.get_group("cell", "INV_X1")
    assert float(cell["area"]) == 10.0
    assert sorted(group.args[0] for group in cell.get_groups("pg_pin")) == ["VDD", "VDDH", "VSS"]
    pin = cell.get_group("pin", "A")
    assert pin["related_power_pin"] == "VDDH"
    assert pin["input_voltage"] == "vddh_input"
    assert parsed.get_group("input_voltage", "vddh_input")["vih"] == 3.3
    timing = cell.get_group("pin", "Y").get_group("timing")
    assert timing.get_group("cell_rise").get_array("values").shape == (5, 5)


# ------------------------------------------------------------------------------
# setup and hold search
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("seed", [0.05, 0.3])
def test_search_finds_the_boundary(seed):
    boundary = 0.137
    found    = constraint.search(lambda skew: skew >= boundary, seed, 0.1)
    assert boundary <= found <= boundary + 0.2 / 2 ** constraint.STEPS


def test_search_counts_its_runs():
    calls = []
    constraint.search(lambda skew: calls.append(skew) or skew >= 0.1, 0.1, 0.05)
    assert len(calls) == 2 + constraint.STEPS


def test_search_without_passing_skew_fails():
    with pytest.raises(CharacterizeError, match="no passing skew"):
        constraint.search(lambda skew: False, 0.0, 0.1)


def test_search_without_failing_skew_fails():
    with pytest.raises(CharacterizeError, match="no failing skew"):
        constraint.search(lambda skew: True, 0.0, 0.1)


def test_table_seeds_each_point_from_its_neighbour():
    boundary = [[0.10, 0.12, 0.14], [0.13, 0.15, 0.17], [0.16, 0.18, 0.20]]
    calls    = []

    def passes_at(row, column, skew):
        calls.append(skew)
        return skew >= boundary[row][column]

    values = constraint.table(passes_at, 3, 3, 0.1, 0.05)
    for row in range(3):
        for column in range(3):
            assert boundary[row][column] <= values[row][column] <= boundary[row][column] + 0.1 / 2 ** 8
    assert len(calls) == 9 * (2 + constraint.STEPS)


# ------------------------------------------------------------------------------
# hand calculation of leakage
# ------------------------------------------------------------------------------
# Off current per um of thick-oxide width at ss, 125 C and 3.0 V, from the
# Ocels Library Architecture, section 6.2.
OFF_CURRENT = {"sg13_hv_nmos": 8.7e-12, "sg13_hv_pmos": 22e-12}
OFF_DEVICES = {
    ("INV_X1", "!A"): ("XN0",),
    ("INV_X1", "A"):  ("XP0",),
    ("BUF_X2", "!A"): ("XN0", "XP1"),
    ("BUF_X2", "A"):  ("XP0", "XN1"),
}


def hand_leakage(cell, state, vddh):
    schematic = read_schematic(ROOT / "cells" / cell / f"{cell}.spice")
    current   = sum(OFF_CURRENT[device.kind] * device.width
                    for device in schematic.devices if device.name in OFF_DEVICES[cell, state])
    return current * vddh * 1e12


@pytest.mark.parametrize("cell, state", sorted(OFF_DEVICES))
def test_slow_leakage_matches_off_currents(cell, state):
    slow   = corners.corner("slow")
    parsed = parse_liberty((ROOT / "lib" / f"{slow.library}.lib").read_text())
    group  = parsed.get_group("cell", cell)
    states = {str(entry["when"]).strip('"'): float(entry["value"]) for entry in group.get_groups("leakage_power")}
    assert states[state] == pytest.approx(hand_leakage(cell, state, slow.vddh), rel=0.15)
    mean = sum(hand_leakage(cell, when, slow.vddh) for when in ("A", "!A")) / 2
    assert float(group["cell_leakage_power"]) == pytest.approx(mean, rel=0.15)
