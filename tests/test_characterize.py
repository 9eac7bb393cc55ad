# ------------------------------------------------------------------------------
# test_characterize.py    characteriser arcs, runs, tables and Liberty
# ------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
from liberty.parser import parse_liberty

from ocels import library
from ocels.characterize import __main__ as characterize
from ocels.characterize import constraint, corners
from ocels.characterize import decks as d
from ocels.characterize.cells import (CharacterizeError, Characterizer, arcs, evaluate, held_states, latch_states,
                                     quiet_edges, when)
from ocels.characterize.runner import RunError, measures, run
from ocels.devices import read_schematic
from ocels.layout import LAYERS
from ocels.library import SUPPLY_MAXIMUM, SUPPLY_MINIMUM, Cell, Pin
from ocels.views import liberty
from ocels.views.liberty import LibertyError

ROOT    = Path(__file__).resolve().parents[1]
PORTS   = ["A", "B", "Y", "VDD", "VDDH", "VSS"]
SHIFTER = library.cell("LSUP_XC_X1")
SHIFTER_NAMES = ("is_level_shifter", "level_shifter_type", "input_voltage_range", "output_voltage_range",
                 "level_shifter_data_pin", "std_cell_main_rail")

AND2 = Cell("AND2", (Pin("A", "input", "VDDH"), Pin("B", "input", "VDDH"), Pin("Y", "output", "VDDH", "A&B")))
XOR2 = Cell("XOR2", (Pin("A", "input", "VDDH"), Pin("B", "input", "VDDH"), Pin("Y", "output", "VDDH", "A^B")))
POINT = re.compile(r"delay_(\w+?)_(rise|fall)(\w*)_([\d.e-]+)_([\d.e-]+)$")


# ------------------------------------------------------------------------------
# a stand-in for ngspice
# ------------------------------------------------------------------------------
class FakeSpice:
    """answers each deck from its text, as ngspice would after a run"""

    def __init__(self, corner, delay=None, unsettled=(), swing=None):
        self.corner    = corner
        self.delay     = delay or (lambda name, slew, load: 0.1 + slew + 10 * load)
        self.unsettled = set(unsettled)
        self.swing     = swing or corner.vddh
        self.passes    = []

    def __call__(self, jobs, work):
        values = {}
        if not jobs[0][0].startswith("leakage"):
            self.passes.append([job[0] for job in jobs])
        for name, deck, wanted, *optional in jobs:
            if name.startswith("leakage"):
                values[name] = {key: -1e-12 for key in wanted}
                continue
            out_rise = re.search(r"meas tran t_out when \S+ (rise|fall)=1", deck).group(1) == "rise"
            load     = float(re.search(r"cload \S+ 0 (\S+)p", deck).group(1))
            match    = POINT.match(name)
            slew     = float(match.group(4)) if match else d.SLEWS[d.NOMINAL]
            settled  = name not in self.unsettled or len(self.passes) > 1
            target   = self.swing if out_rise else 0.0
            delay    = self.delay(name, slew, load) * 1e-9
            values[name] = {"t_in": 1e-9, "t_out": 1e-9 + delay, "t_first": 1e-9, "t_second": 1e-9 + 2 * delay,
                            "v_end": target if settled else self.swing / 2,
                            "q_in": -3e-15 * self.corner.vddh, "q_vdd": 0.0, "q_vss": 0.0,
                            "q_vddh": -load * 1e-12 * self.corner.vddh if out_rise else 0.0,
                            "tail_vdd": 0.0, "tail_vddh": 0.0, "tail_vss": 0.0}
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
    edge     = arcs(library.cell("INV_X1"))[0].edges[True][0]
    window   = (d.stop_time(d.Delay(edge, d.SLEWS[0], d.LOADS[1][4], d.SETTLE + d.SETTLE_RC * d.LOADS[1][4]))
                - d.START) * 1e-9
    assert tables.tables["rise_power"][0][4] == pytest.approx(-leakage * window * 1e12, abs=1e-9)


CROSSED = {"t_out": 1e-10, "t_first": 0.9e-10, "t_second": 1.1e-10, "q_vdd": 0.0, "q_vddh": -3e-14,
           "q_vss": 0.0, "tail_vdd": 0.0, "tail_vddh": 0.0, "tail_vss": 0.0}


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
    assert job.settled(point, dict(CROSSED, v_end=typ.vddh * (1 - short))) is settled
    falling = d.Delay(arcs(library.cell("INV_X1"))[0].edges[False][0], d.SLEWS[0], d.LOADS[1][0], 1.0)
    assert job.settled(falling, dict(CROSSED, v_end=typ.vddh * short)) is settled


@pytest.mark.parametrize("missing", ["t_out", "t_first", "t_second"])
def test_output_crossing_missing_is_unsettled(typ, tmp_path, missing):
    job   = characterizer(library.cell("INV_X1"), None, typ, tmp_path)
    point = d.Delay(arcs(library.cell("INV_X1"))[0].edges[True][0], d.SLEWS[0], d.LOADS[1][0], 1.0)
    values = dict(CROSSED, v_end=typ.vddh)
    del values[missing]
    assert not job.settled(point, values)


@pytest.mark.parametrize("share, settled", [(0.009, True), (0.011, False)])
def test_supply_tail_limit(typ, tmp_path, share, settled):
    job    = characterizer(library.cell("INV_X1"), None, typ, tmp_path)
    point  = d.Delay(arcs(library.cell("INV_X1"))[0].edges[True][0], d.SLEWS[0], d.LOADS[1][0], 1.0)
    window = d.stop_time(point) - d.START
    energy = 3e-14 * typ.vddh
    tail   = -share * energy / window * d.LAST / typ.vddh
    assert job.settled(point, dict(CROSSED, v_end=typ.vddh, tail_vddh=tail)) is settled


def test_point_without_crossings_is_run_again_wider(typ, tmp_path):
    class Slow(FakeSpice):
        def __call__(self, jobs, work):
            values = super().__call__(jobs, work)
            if len(self.passes) == 1 and "delay_A_Y_fall_2_0.1" in values:
                for name in ("t_out", "t_first", "t_second"):
                    del values["delay_A_Y_fall_2_0.1"][name]
            return values

    spice = Slow(typ)
    characterizer(library.cell("INV_X1"), spice, typ, tmp_path).characterize()
    assert spice.passes[-1] == ["delay_A_Y_fall_2_0.1"]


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
# level shifter decks and figures
# ------------------------------------------------------------------------------
class Swinging(FakeSpice):
    """gives each input the charge of 5 fF over the swing of its own deck"""

    def __call__(self, jobs, work):
        values = super().__call__(jobs, work)
        for name, deck, *_ in jobs:
            if not name.startswith("leakage"):
                ramp = re.search(r"pwl\((.*)\)", deck).group(1).split()
                values[name]["q_in"] = -5e-15 * max(float(level) for level in ramp[1::2])
        return values


def shifter_edge(out_rise):
    [arc] = arcs(SHIFTER)
    return arc.edges[out_rise][0]


def test_shifter_arc_is_positive_unate():
    [arc] = arcs(SHIFTER)
    assert (arc.pin, arc.output, arc.sense) == ("A", "Y", "positive_unate")


@pytest.mark.parametrize("out_rise", [True, False])
def test_shifter_deck_drives_vdd_and_judges_vddh(typ, tmp_path, out_rise):
    job  = characterizer(SHIFTER, None, typ, tmp_path)
    deck = job.transient_job(d.Delay(shifter_edge(out_rise), d.SLEWS[0], d.LOADS[1][0], 1.0))[1]
    word = "rise" if out_rise else "fall"
    ramp = re.search(r"^va a 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert max(float(level) for level in ramp[1::2]) == typ.vdd
    assert f"meas tran t_in when v(a)={typ.vdd / 2:g} {word}=1" in deck
    assert f"meas tran t_out when v(y)={typ.vddh / 2:g} {word}=1" in deck
    assert f"meas tran t_first when v(y)={typ.vddh * (0.2 if out_rise else 0.8):g} {word}=1" in deck
    assert "vvdd vdd 0 1.2" in deck and "vvddh vddh 0 3.3" in deck


def test_shifter_leakage_state_drives_vdd(typ, tmp_path):
    job  = characterizer(SHIFTER, None, typ, tmp_path)
    deck = job.leakage_job(d.Leakage((("A", 1),)))[1]
    assert "va a 0 1.2" in deck.splitlines()


def test_shifter_settles_against_vddh(typ, tmp_path):
    job   = characterizer(SHIFTER, None, typ, tmp_path)
    point = d.Delay(shifter_edge(True), d.SLEWS[0], d.LOADS[1][0], 1.0)
    assert job.settled(point, dict(CROSSED, v_end=typ.vddh * 0.981))
    assert not job.settled(point, dict(CROSSED, v_end=typ.vdd))


def test_shifter_capacitance_is_charge_over_vdd(typ, tmp_path):
    result = characterizer(SHIFTER, Swinging(typ), typ, tmp_path).characterize()
    assert result.capacitance["A"] == (pytest.approx(0.005), pytest.approx(0.005))


def test_shifter_leakage_adds_both_supplies(typ, tmp_path):
    job = characterizer(SHIFTER, None, typ, tmp_path)
    power = job.leakage_power({"i(vvdd)": -1e-11, "i(vvddh)": -2e-12, "i(vvss)": 1.2e-11})
    assert power == pytest.approx(1.2 * 1e-11 + 3.3 * 2e-12)


@pytest.mark.parametrize("out_rise", [True, False])
def test_shifter_energy_counts_vdd_and_the_load_at_vddh(typ, tmp_path, out_rise):
    job   = characterizer(SHIFTER, None, typ, tmp_path)
    load  = d.LOADS[1][2]
    point = d.Delay(shifter_edge(out_rise), d.SLEWS[0], load, 1.0)
    charge = {"q_vdd": -2e-15, "q_vddh": -40e-15, "q_vss": 42e-15}
    supplied = 1.2 * 2e-15 + 3.3 * 40e-15
    if out_rise:
        supplied -= load * 1e-12 * 3.3 ** 2
    assert job.energy(point, charge, 0.0) == pytest.approx(supplied * 1e12)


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


def written(typ, tmp_path, cells):
    results = [characterizer(cell, FakeSpice(typ), typ, tmp_path / cell.name).characterize() for cell in cells]
    path = tmp_path / "out.lib"
    liberty.write(path, typ, results, {cell.name: ["A", "Y", "VDD", "VDDH", "VSS"] for cell in cells}, "a test")
    return path


def pair(group, key):
    return [float(value) for value in group.get_attributes(key)[0]]


def test_shifter_attributes(typ, tmp_path):
    parsed = parse_liberty(written(typ, tmp_path, [SHIFTER, library.cell("INV_X1")]).read_text())
    cell   = parsed.get_group("cell", "LSUP_XC_X1")
    assert cell["is_level_shifter"] == "true"
    assert cell["level_shifter_type"] == "LH"
    assert pair(cell, "input_voltage_range") == [1.08, 1.32]
    assert pair(cell, "output_voltage_range") == [3.0, 3.6]
    assert pair(cell, "input_voltage_range") == [SUPPLY_MINIMUM["VDD"], SUPPLY_MAXIMUM["VDD"]]
    assert pair(cell, "output_voltage_range") == [SUPPLY_MINIMUM["VDDH"], SUPPLY_MAXIMUM["VDDH"]]

    data = cell.get_group("pin", "A")
    assert (data["level_shifter_data_pin"], data["related_power_pin"], data["input_voltage"]) == \
        ("true", "VDD", "vdd_input")
    output = cell.get_group("pin", "Y")
    assert (output["related_power_pin"], output["output_voltage"]) == ("VDDH", "vddh_output")

    rails = {str(pin.args[0]): pin for pin in cell.get_groups("pg_pin")}
    assert sorted(rails) == ["VDD", "VDDH", "VSS"]
    assert rails["VDD"]["std_cell_main_rail"] == "true"
    assert rails["VDDH"].get_attributes("std_cell_main_rail") == []
    assert rails["VDDH"]["pg_type"] == "primary_power"


def test_inverter_has_no_shifter_attributes(typ, tmp_path):
    text  = written(typ, tmp_path, [SHIFTER, library.cell("INV_X1")]).read_text()
    start = text.index("cell (INV_X1)")
    assert not [name for name in SHIFTER_NAMES if name in text[start:]]
    assert all(name in text[:start] for name in SHIFTER_NAMES)


def supply_range(net):
    return [liberty.number(SUPPLY_MINIMUM[net]), liberty.number(SUPPLY_MAXIMUM[net])]


@pytest.mark.parametrize("incoming, outgoing, kind", [("VDD", "VDDH", "LH"), ("VDDH", "VDD", "HL")])
def test_shifter_direction_follows_the_supplies(incoming, outgoing, kind):
    cell  = Cell("LS_X1", (Pin("A", "input", incoming), Pin("Y", "output", outgoing, "A")), level_shifter=True)
    found = dict(liberty.shifter_attributes(cell))
    assert found["level_shifter_type"] == kind
    assert found["input_voltage_range"] == supply_range(incoming)
    assert found["output_voltage_range"] == supply_range(outgoing)


@pytest.mark.parametrize("pins, message", [
    ((Pin("A", "input", "VDDH"), Pin("Y", "output", "VDDH", "A")), "both on VDDH"),
    ((Pin("A", "input", "VDD"), Pin("B", "input", "VDDH"), Pin("Y", "output", "VDDH", "A&B")),
     "one input supply, it has VDD, VDDH"),
    ((Pin("Y", "output", "VDDH", "1"),), "one input supply, it has none"),
])
def test_shifter_without_two_supplies_fails(pins, message):
    with pytest.raises(LibertyError, match=message):
        liberty.shifter_attributes(Cell("LS_X1", pins, level_shifter=True))


def test_shifter_on_one_supply_writes_no_liberty(typ, tmp_path):
    cell = Cell("LS_X1", (Pin("A", "input", "VDDH"), Pin("Y", "output", "VDDH", "A")), level_shifter=True)
    with pytest.raises(LibertyError):
        written(typ, tmp_path, [cell])
    assert not (tmp_path / "out.lib").exists()


def opensta(path, tmp_path, corner, cell):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {corner.library}/{cell}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def test_opensta_reads_the_shifter_without_warning(typ, tmp_path):
    path = written(typ, tmp_path, [SHIFTER, library.cell("INV_X1")])
    status, output = opensta(path, tmp_path, typ, SHIFTER.name)
    assert status == 0
    assert "Warning" not in output and "Error" not in output
    assert "Cell LSUP_XC_X1" in output and "A -> Y" in output


def test_opensta_warns_of_a_bad_shifter_type(typ, tmp_path):
    path = written(typ, tmp_path, [SHIFTER])
    path.write_text(path.read_text().replace("level_shifter_type : LH", "level_shifter_type : UP"))
    assert "level_shifter_type must be" in opensta(path, tmp_path, typ, SHIFTER.name)[1]


def test_yosys_reads_the_shifter(typ, tmp_path):
    path = written(typ, tmp_path, [SHIFTER, library.cell("INV_X1")])
    run  = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "Imported 2 cell types" in run.stdout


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


def test_search_names_what_it_seeks():
    with pytest.raises(CharacterizeError, match="no passing width up to"):
        constraint.search(lambda width: False, constraint.PULSE_SEED, constraint.FIRST_WIDTH, quantity="width")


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


# ------------------------------------------------------------------------------
# latch arcs and states
# ------------------------------------------------------------------------------
LATCH       = library.cell("LSUP_LO_X1")
LATCH_PORTS = ["D", "CLK", "Q", "VDD", "VDDH", "VSS"]
KEPT        = re.compile(r"leakage_D(\d)_CLK(\d)_IQ(\d)$")
TRIAL       = re.compile(r"(setup|hold)_D_(rise|fall)_([\d.]+)_([\d.]+)_([-+][\d.]+)$")
PULSE       = re.compile(r"pulse_CLK_Q_(rise|fall)_([\d.]+)_([-+][\d.]+)$")


def latch_job(typ, tmp_path, spice=None):
    return Characterizer(LATCH, typ, tmp_path / "LSUP_LO_X1.spice", LATCH_PORTS, 145.152, 1, tmp_path, spice)


def latch_cell(function="IQ", enable="CLK", data="D"):
    pins = (Pin("D", "input", "VDD"), Pin("CLK", "input", "VDD"), Pin("Q", "output", "VDDH", function))
    return Cell("LATCH_X1", pins, latch=library.Latch(enable=enable, data_in=data))


def test_latch_transparent_arc():
    transparent, _ = arcs(LATCH)
    assert (transparent.pin, transparent.sense, transparent.kind) == ("D", "positive_unate", "combinational")
    [rise], [fall] = transparent.edges[True], transparent.edges[False]
    assert (rise.rising, rise.side, rise.prelude) == (True, (("CLK", 1),), ())
    assert (fall.rising, fall.side) == (False, (("CLK", 1),))


def test_latch_clock_arc_writes_over_the_old_value():
    _, clocked = arcs(LATCH)
    assert (clocked.pin, clocked.sense, clocked.kind) == ("CLK", "non_unate", "rising_edge")
    [rise] = clocked.edges[True]
    assert (rise.rising, rise.side) == (True, (("D", 1),))
    assert rise.prelude == ((("D", 0), ("CLK", 1)), (("D", 0), ("CLK", 0)), (("D", 1), ("CLK", 0)))
    [fall] = clocked.edges[False]
    assert fall.prelude[0] == (("D", 1), ("CLK", 1)) and fall.side == (("D", 0),)


def test_inverted_latch_output_and_low_enable():
    transparent, clocked = arcs(latch_cell(function="IQN", enable="!CLK"))
    assert transparent.sense == "negative_unate"
    assert transparent.edges[True][0].rising is False
    assert transparent.edges[True][0].side == (("CLK", 0),)
    assert clocked.kind == "falling_edge"
    assert clocked.edges[True][0].rising is False


@pytest.mark.parametrize("cell, message", [
    (latch_cell(enable="CLK&D"), "must name one input"),
    (latch_cell(enable="G"), "must name one input"),
    (latch_cell(data="CLK"), "must be another input"),
    (latch_cell(function="D"), "is no latch state"),
    (latch_cell(enable="CLK &|"), "is not Liberty"),
    (latch_cell(enable="CLK | !CLK"), "is open at 2 levels of CLK"),
])
def test_unusable_latch_fails(cell, message):
    with pytest.raises(CharacterizeError, match=message):
        arcs(cell)


def test_latch_states_hold_either_value_only_while_closed():
    found = [when(state + held) for state, held in latch_states(LATCH)]
    assert found == ["!D&!CLK&!IQ", "!D&!CLK&IQ", "!D&CLK&!IQ", "D&!CLK&!IQ", "D&!CLK&IQ", "D&CLK&IQ"]


# ------------------------------------------------------------------------------
# latch decks
# ------------------------------------------------------------------------------
def pwl_points(deck, source):
    """time and volts of each point of a source, flattened"""
    words = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    return [float(word.rstrip("n")) for word in words]


def test_clock_deck_walks_to_the_held_state(typ, tmp_path):
    job   = latch_job(typ, tmp_path)
    edge  = arcs(LATCH)[1].edges[True][0]
    point = d.Delay(edge, d.SLEWS[0], d.LOADS[1][0], 1.0)
    deck  = job.transient_job(point)[1]
    start = d.START + d.PRELUDE + d.RESTORE
    quick = d.ramp_time(d.SLEWS[0])
    assert pwl_points(deck, "vclk") == pytest.approx([0, 1.2, d.START, 1.2, d.START + quick, 0,
                                                      start, 0, start + quick, 1.2], abs=1e-4)
    assert pwl_points(deck, "vd") == pytest.approx([0, 0, d.START + d.PRELUDE, 0,
                                                    d.START + d.PRELUDE + quick, 1.2], abs=1e-6)
    assert f"meas tran t_in when v(clk)=0.6 rise=1 td={start:.6g}n" in deck
    assert f"q_vddh integ i(vvddh) from={start:.6g}n" in deck
    assert d.stop_time(point) == pytest.approx(start + quick + 1.0)
    assert f"tran {d.LATCH_STEP}n" in deck and "trtol=0.15" in deck


def constraint_point(kind, rising, skew, level):
    return d.Constraint(kind, "D", "CLK", rising, True, "Q", level, 0.25, 2.0, skew, 10.0, 0.001)


@pytest.mark.parametrize("kind, skew", [("setup", 3.0), ("setup", -0.5), ("hold", 1.5), ("hold", -4.0)])
def test_constraint_deck_places_the_skew(kind, skew):
    point = constraint_point(kind, True, skew, 1)
    data, clock = d.constraint_times(point)
    assert (clock - data if kind == "setup" else data - clock) == pytest.approx(skew)
    first = min(data - d.ramp_time(0.25) / 2, clock - d.ramp_time(2.0) / 2)
    assert first == pytest.approx(d.START)
    assert d.constraint_end(point) == pytest.approx(max(data + d.ramp_time(0.25) / 2,
                                                        clock + d.ramp_time(2.0) / 2) + 10.0)


@pytest.mark.parametrize("kind, level, stop", [
    ("setup", 1, "stop when time > {closed}n when v(q) < 1.65"),
    ("setup", 0, "stop when v(q) < 0.33"),
    ("hold",  1, "stop when v(q) < 2.97"),
    ("hold",  0, "stop when v(q) > 0.33"),
])
def test_constraint_deck_stops_once_decided(typ, tmp_path, kind, level, stop):
    point = constraint_point(kind, bool(level), 2.0, level)
    deck  = latch_job(typ, tmp_path).constraint_job(point)[1]
    closed = d.constraint_times(point)[1] + d.ramp_time(2.0) / 2
    assert [line for line in deck.splitlines() if line.startswith("stop")] == [stop.format(closed=f"{closed:.6g}")]
    assert pwl_points(deck, "vclk")[:2] == [0, 1.2] and pwl_points(deck, "vclk")[-1] == 0
    assert pwl_points(deck, "vd")[1] == (0 if level else 1.2)


# Q levels just inside and just outside a tenth of the swing from each rail
INSIDE, OUTSIDE = 0.099 * 3.3, 0.101 * 3.3


@pytest.mark.parametrize("kind, level, values, met", [
    ("setup", 1, {"q_last": 3.3 - INSIDE}, True),
    ("setup", 1, {"q_last": 3.3 - OUTSIDE}, False),
    ("setup", 0, {"q_last": INSIDE}, True),
    ("setup", 0, {"q_last": OUTSIDE}, False),
    ("hold", 1, {"q_last": 3.3, "q_low": 3.3 - INSIDE, "q_high": 3.3}, True),
    ("hold", 1, {"q_last": 3.3, "q_low": 3.3 - OUTSIDE, "q_high": 3.3}, False),
    ("hold", 1, {"q_last": 3.3 - OUTSIDE, "q_low": 3.3 - INSIDE, "q_high": 3.3}, False),
    ("hold", 0, {"q_last": 0.0, "q_low": 0.0, "q_high": INSIDE}, True),
    ("hold", 0, {"q_last": 0.0, "q_low": 0.0, "q_high": OUTSIDE}, False),
])
def test_constraint_criterion_limits(kind, level, values, met):
    values = {"q_low": values["q_last"], "q_high": values["q_last"], **values}
    assert d.constraint_met(constraint_point(kind, True, 0.0, level), values, 3.3) is met


def test_held_state_deck_writes_then_holds(typ, tmp_path):
    point   = d.Leakage((("D", 1), ("CLK", 0)), (("IQ", 0),))
    prelude = ((("D", 0), ("CLK", 1)), (("D", 0), ("CLK", 0)), (("D", 1), ("CLK", 0)))
    name, deck, wanted = latch_job(typ, tmp_path).held_job(point, prelude)
    assert name == "leakage_D1_CLK0_IQ0"
    assert wanted == ["i_vdd", "i_vddh", "i_vss", "v_q"]
    assert pwl_points(deck, "vd")[-1] == 1.2 and pwl_points(deck, "vclk")[-1] == 0
    assert f"tran {d.LATCH_STEP}n {d.HOLD:g}n 0 {d.HOLD_STEP:g}n" in deck
    assert f"meas tran i_vddh avg i(vvddh) from={0.9 * d.HOLD:g}n to={d.HOLD:g}n" in deck


def pulse_point(out_rise, slew, width, window=10.0):
    return d.Pulse(arcs(LATCH)[1].edges[out_rise][0], slew, width, window, d.LOADS[1][0])


def crossings(points, level):
    """the times at which a flattened pwl passes the level"""
    pairs = list(zip(points[0::2], points[1::2]))
    return [t0 + (t1 - t0) * (level - v0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(pairs, pairs[1:])
            if min(v0, v1) < level <= max(v0, v1) and v0 != v1]


# A slew of 2 ns is a ramp of 3.33 ns, so a pulse of 2 ns turns back at 60% of VDD.
@pytest.mark.parametrize("width, peak", [(5.0, 1.2), (2.0, 0.72)])
def test_pulse_deck_places_the_width_between_its_50_percent_points(typ, tmp_path, width, peak):
    deck  = latch_job(typ, tmp_path).pulse_job(pulse_point(False, 2.0, width))[1]
    clock = pwl_points(deck, "vclk")
    start = d.START + d.PRELUDE + d.RESTORE
    assert clock[:6] == pytest.approx([0, 1.2, d.START, 1.2, d.START + d.ramp_time(d.SLEWS[0]), 0], abs=1e-4)
    assert clock[6:8] == pytest.approx([start, 0])
    assert max(clock[1::2][3:]) == pytest.approx(peak)
    first, second = crossings(clock[6:], 0.6)
    assert (first, second - first) == pytest.approx((start + d.ramp_time(2.0) / 2, width), abs=1e-4)
    assert clock[-2:] == pytest.approx([start + width + d.ramp_time(2.0), 0], abs=1e-4)


@pytest.mark.parametrize("width", [0.0, -0.3])
def test_pulse_deck_without_width_keeps_the_latch_closed(typ, tmp_path, width):
    deck = latch_job(typ, tmp_path).pulse_job(pulse_point(True, 0.25, width))[1]
    assert pwl_points(deck, "vclk")[1::2] == [1.2, 1.2, 0]


@pytest.mark.parametrize("out_rise, stop", [
    (True,  "stop when time > {closed}n when v(q) < 1.65"),
    (False, "stop when time > {start}n when v(q) < 0.33"),
])
def test_pulse_deck_writes_the_old_value_and_stops_once_decided(typ, tmp_path, out_rise, stop):
    point = pulse_point(out_rise, 0.25, 4.0)
    name, deck, wanted = latch_job(typ, tmp_path).pulse_job(point)
    start  = d.START + d.PRELUDE + d.RESTORE
    closed = start + 4.0 + d.ramp_time(0.25)
    assert name == f"pulse_CLK_Q_{'rise' if out_rise else 'fall'}_0.25_+4.000000" and wanted == ["q_last"]
    assert [line for line in deck.splitlines() if line.startswith("stop")] == \
        [stop.format(closed=f"{closed:.6g}", start=f"{start:.6g}")]
    assert pwl_points(deck, "vd")[1::2] == ([0, 0, 1.2] if out_rise else [1.2, 1.2, 0])
    assert f"tran {d.LATCH_STEP}n {closed + 10.0:.6g}n 0 {d.LATCH_STEP}n" in deck


@pytest.mark.parametrize("out_rise, q_last, met", [
    (True,  3.3 - INSIDE,  True),
    (True,  3.3 - OUTSIDE, False),
    (False, INSIDE,        True),
    (False, OUTSIDE,       False),
])
def test_pulse_criterion_limits(out_rise, q_last, met):
    assert d.pulse_met(pulse_point(out_rise, 0.25, 5.0), {"q_last": q_last}, 3.3) is met


# ------------------------------------------------------------------------------
# latch tables with a stand-in for ngspice
# ------------------------------------------------------------------------------
def boundary(kind, edge, constrained, clocked):
    """a made-up least passing skew of each trial"""
    base = {("setup", "rise"): 4.0, ("setup", "fall"): 6.0, ("hold", "rise"): -0.5, ("hold", "fall"): -6.0}
    return base[kind, edge] + 0.2 * constrained + 0.3 * clocked


def least_width(edge, slew):
    """a made-up least passing width of each write"""
    return {"rise": 3.7, "fall": 5.1}[edge] + 0.5 * slew


class LatchSpice(FakeSpice):
    """adds held states, charges and setup, hold and pulse trials to the stand-in"""

    def __init__(self, corner, delay=None, lost=(), widths=least_width):
        super().__init__(corner, delay)
        self.lost   = set(lost)
        self.widths = widths
        self.trials = []
        self.pulses = []

    def __call__(self, jobs, work):
        values = {}
        rest   = []
        for job in jobs:
            name, deck = job[:2]
            kept  = KEPT.match(name)
            trial = TRIAL.match(name)
            pulse = PULSE.match(name)
            if kept and Path(work).name == "held":
                held = int(kept.group(3)) != (name in self.lost)
                values[name] = {"i_vdd": -1e-10, "i_vddh": -2e-12, "i_vss": 1e-10, "v_q": self.corner.vddh * held}
            elif kept:
                held = int(kept.group(3)) != (name in self.lost)
                values[name] = {"i(vvdd)": -1e-10, "i(vvddh)": -1e-12, "i(vvss)": 1e-10,
                                "v(q)": self.corner.vddh * held}
            elif name.startswith("charge"):
                values[name] = {"t_in": 1e-10, "q_in": -6e-15 * self.corner.vdd}
            elif trial:
                kind, edge = trial.group(1), trial.group(2)
                level = int(edge == "rise") if kind == "setup" else int(edge == "fall")
                passed = float(trial.group(5)) >= boundary(kind, edge, float(trial.group(3)), float(trial.group(4)))
                self.trials.append((name, deck))
                high, low = self.corner.vddh * level, self.corner.vddh * (1 - level)
                if kind == "setup":
                    values[name] = {"q_last": high if passed else low, "q_low": 0.0, "q_high": self.corner.vddh}
                else:
                    values[name] = {"q_last": high, "q_low": high if passed or not level else 0.0,
                                    "q_high": high if passed or level else self.corner.vddh}
            elif pulse:
                edge, slew, width = pulse.group(1), float(pulse.group(2)), float(pulse.group(3))
                written = (edge == "rise") == (width >= self.widths(edge, slew))
                self.pulses.append((name, deck))
                values[name] = {"q_last": self.corner.vddh * written}
            else:
                rest.append(job)
        if rest:
            values.update(super().__call__(rest, work))
        return values


def latch_result(typ, tmp_path, spice=None):
    job = latch_job(typ, tmp_path, spice or LatchSpice(typ))
    return job, job.characterize()


def test_latch_tables_and_kinds(typ, tmp_path):
    _, result = latch_result(typ, tmp_path)
    assert [(tables.pin, tables.sense, tables.kind) for tables in result.tables] == \
        [("D", "positive_unate", "combinational"), ("CLK", "non_unate", "rising_edge")]
    assert sorted(result.tables[1].tables) == ["cell_fall", "cell_rise", "fall_power", "fall_transition",
                                               "rise_power", "rise_transition"]


@pytest.mark.parametrize("rise, fall", [(0.6, 12.0), (13.0, 0.5)])
def test_latch_window_follows_the_slower_transparent_edge(typ, tmp_path, rise, fall):
    spice = LatchSpice(typ, lambda name, slew, load: rise if "_rise" in name else fall)
    latch_result(typ, tmp_path, spice)
    name, deck = spice.trials[0]
    kind, edge, constrained, clocked, skew = TRIAL.match(name).groups()
    point = d.Constraint(kind, "D", "CLK", edge == "rise", True, "Q", 1, float(constrained), float(clocked),
                         float(skew), constraint.WINDOW * max(rise, fall), d.LOADS[1][0])
    stop = float(re.search(rf"tran {d.LATCH_STEP}n (\S+)n", deck).group(1))
    assert stop == pytest.approx(d.constraint_end(point), abs=1e-4)


def test_latch_leakage_of_held_and_open_states(typ, tmp_path):
    _, result = latch_result(typ, tmp_path)
    held   = 1.2 * 1e-10 + 3.3 * 2e-12
    opened = 1.2 * 1e-10 + 3.3 * 1e-12
    assert result.leakage == [("!D&!CLK&!IQ", pytest.approx(held * 1e12)), ("!D&!CLK&IQ", pytest.approx(held * 1e12)),
                              ("!D&CLK&!IQ", pytest.approx(opened * 1e12)), ("D&!CLK&!IQ", pytest.approx(held * 1e12)),
                              ("D&!CLK&IQ", pytest.approx(held * 1e12)), ("D&CLK&IQ", pytest.approx(opened * 1e12))]


def test_latch_capacitance_is_charge_over_vdd(typ, tmp_path):
    _, result = latch_result(typ, tmp_path)
    assert result.capacitance == {"D": (pytest.approx(0.006), pytest.approx(0.006)),
                                  "CLK": (pytest.approx(0.006), pytest.approx(0.006))}


def test_latch_charge_probes_run_the_whole_write(typ, tmp_path):
    class Watching(LatchSpice):
        def __call__(self, jobs, work):
            if Path(work).name == "charge":
                self.charged = {name: deck for name, deck, *_ in jobs}
            return super().__call__(jobs, work)

    spice = Watching(typ)
    latch_result(typ, tmp_path, spice)
    assert sorted(spice.charged) == ["charge_CLK_fall", "charge_CLK_rise", "charge_D_fall", "charge_D_rise"]
    window = d.LATCH_SETTLE + d.SETTLE_RC * d.LOADS[1][d.NOMINAL] + d.ramp_time(d.SLEWS[d.NOMINAL])
    assert f"to={d.START + d.PRELUDE + d.RESTORE + window:.6g}n" in spice.charged["charge_CLK_rise"]
    assert f"q_in integ i(vd) from={d.START:.6g}n to={d.START + window:.6g}n" in spice.charged["charge_D_rise"]
    closing = spice.charged["charge_CLK_fall"]
    assert "vd d 0 1.2" in closing and pwl_points(closing, "vclk")[1::2] == [1.2, 1.2, 0]


def test_latch_deck_counts(typ, tmp_path):
    job, _ = latch_result(typ, tmp_path)
    assert (job.decks["leakage"], job.decks["delay"], job.decks["charge"]) == (6, 4 * 25, 4)
    assert job.decks["constraint"] >= 4 * 9 * (2 + constraint.STEPS)
    assert job.decks["pulse"] >= 2 * 3 * (2 + constraint.STEPS)


def test_latch_pulse_width_finds_the_slower_write(typ, tmp_path):
    _, result = latch_result(typ, tmp_path)
    [pulse] = result.pulses
    assert (pulse.pin, pulse.kind, pulse.slews, list(pulse.tables)) == \
        ("CLK", "min_pulse_width", d.CONSTRAINT_SLEWS, ["rise_constraint"])
    for slew, value in zip(d.CONSTRAINT_SLEWS, pulse.tables["rise_constraint"]):
        expected = least_width("fall", slew)
        assert expected <= value <= expected + 2 * constraint.FIRST_WIDTH / 2 ** constraint.STEPS


@pytest.mark.parametrize("rise, fall", [(0.6, 12.0), (13.0, 0.5)])
def test_pulse_window_follows_the_slower_transparent_edge(typ, tmp_path, rise, fall):
    spice = LatchSpice(typ, lambda name, slew, load: rise if "_rise" in name else fall)
    latch_result(typ, tmp_path, spice)
    name, deck = spice.pulses[0]
    edge, slew, width = PULSE.match(name).groups()
    point = pulse_point(edge == "rise", float(slew), float(width), constraint.PULSE_WINDOW * max(rise, fall))
    stop  = float(re.search(rf"tran {d.LATCH_STEP}n (\S+)n", deck).group(1))
    assert stop == pytest.approx(d.pulse_end(point), abs=1e-4)


def test_pulse_that_never_writes_fails(typ, tmp_path):
    spice = LatchSpice(typ, widths=lambda edge, slew: 100.0 if edge == "fall" else 3.0)
    with pytest.raises(CharacterizeError, match="LSUP_LO_X1: pulse of CLK: no passing width up to"):
        latch_result(typ, tmp_path, spice)


def test_latch_liberty_groups(typ, tmp_path):
    _, result = latch_result(typ, tmp_path)
    path = tmp_path / "latch.lib"
    liberty.write(path, typ, [result], {"LSUP_LO_X1": LATCH_PORTS}, "a test")
    parsed = parse_liberty(path.read_text())
    template = parsed.get_group("lu_table_template", "constraint_3x3")
    assert (template["variable_1"], template["variable_2"]) == ("constrained_pin_transition", "related_pin_transition")
    assert template.get_array("index_1").tolist() == [list(d.CONSTRAINT_SLEWS)]
    assert template.get_array("index_2").tolist() == [list(d.CONSTRAINT_SLEWS)]
    template = parsed.get_group("lu_table_template", "pulse_width_3")
    assert template["variable_1"] == "related_pin_transition"
    assert template.get_attributes("variable_2") == []
    assert template.get_array("index_1").tolist() == [list(d.CONSTRAINT_SLEWS)]

    cell  = parsed.get_group("cell", "LSUP_LO_X1")
    latch = cell.get_group("latch")
    assert [str(name) for name in latch.args] == ["IQ", "IQN"]
    assert (latch["enable"], latch["data_in"]) == ("CLK", "D")
    assert cell.get_group("pin", "CLK")["clock"] == "true"
    assert cell.get_group("pin", "CLK").get_attributes("level_shifter_data_pin") == []
    assert cell.get_group("pin", "D")["level_shifter_data_pin"] == "true"
    assert cell["is_level_shifter"] == "true"
    assert [str(group["when"]).strip('"') for group in cell.get_groups("leakage_power")] == \
        ["!D&!CLK&!IQ", "!D&!CLK&IQ", "!D&CLK&!IQ", "D&!CLK&!IQ", "D&!CLK&IQ", "D&CLK&IQ"]

    checks = cell.get_group("pin", "D").get_groups("timing")
    assert [(group["related_pin"], group["timing_type"]) for group in checks] == \
        [("CLK", "setup_falling"), ("CLK", "hold_falling")]
    for group in checks:
        assert [table.group_name for table in group.groups] == ["rise_constraint", "fall_constraint"]
        assert group.get_group("rise_constraint").get_array("values").shape == (3, 3)

    [width] = cell.get_group("pin", "CLK").get_groups("timing")
    assert (width["related_pin"], width["timing_type"]) == ("CLK", "min_pulse_width")
    assert [table.group_name for table in width.groups] == ["rise_constraint"]
    table = width.get_group("rise_constraint")
    assert table.args == ["pulse_width_3"]
    assert table.get_array("values").tolist() == \
        [[pytest.approx(value, rel=1e-5) for value in result.pulses[0].tables["rise_constraint"]]]

    output = cell.get_group("pin", "Q")
    assert output["function"] == "IQ"
    assert [(group["related_pin"], group["timing_sense"], group["timing_type"])
            for group in output.get_groups("timing")] == \
        [("D", "positive_unate", "combinational"), ("CLK", "non_unate", "rising_edge")]
    assert [group["related_pin"] for group in output.get_groups("internal_power")] == ["D", "CLK"]


def test_two_constraint_grids_write_no_liberty(typ, tmp_path):
    _, result = latch_result(typ, tmp_path)
    other = type(result.constraints[0])("D", "CLK", "setup_falling", (0.1, 0.2, 0.3), d.CONSTRAINT_SLEWS,
                                        result.constraints[0].tables)
    result.constraints.append(other)
    with pytest.raises(LibertyError, match="2 different grids"):
        liberty.write(tmp_path / "latch.lib", typ, [result], {"LSUP_LO_X1": LATCH_PORTS}, "a test")
    assert not (tmp_path / "latch.lib").exists()


def test_two_pulse_grids_write_no_liberty(typ, tmp_path):
    _, result = latch_result(typ, tmp_path)
    other = type(result.pulses[0])("D", "min_pulse_width", (0.1, 0.2, 0.3), result.pulses[0].tables)
    result.pulses.append(other)
    with pytest.raises(LibertyError, match="pulse width tables on 2 different grids"):
        liberty.write(tmp_path / "latch.lib", typ, [result], {"LSUP_LO_X1": LATCH_PORTS}, "a test")
    assert not (tmp_path / "latch.lib").exists()


def test_combinational_library_has_no_constraint_template(typ, tmp_path):
    text = written(typ, tmp_path, [library.cell("INV_X1")]).read_text()
    assert "constraint_3x3" not in text and "pulse_width_3" not in text


def latch_library(typ, tmp_path):
    _, result = latch_result(typ, tmp_path / "latch")
    inverter  = characterizer(library.cell("INV_X1"), FakeSpice(typ), typ, tmp_path / "inverter").characterize()
    path = tmp_path / "latch.lib"
    liberty.write(path, typ, [result, inverter],
                  {"LSUP_LO_X1": LATCH_PORTS, "INV_X1": ["A", "Y", "VDD", "VDDH", "VSS"]}, "a test")
    return path


def test_opensta_reads_the_latch_without_warning(typ, tmp_path):
    status, output = opensta(latch_library(typ, tmp_path), tmp_path, typ, LATCH.name)
    assert status == 0
    assert "Warning" not in output and "Error" not in output
    for arc in ("setup", "hold", "CLK -> CLK\n  width", "Latch D to Q", "Latch En to Q"):
        assert arc in output


def test_yosys_reads_the_latch(typ, tmp_path):
    path = latch_library(typ, tmp_path)
    run  = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "Imported 2 cell types" in run.stdout


# ------------------------------------------------------------------------------
# latch trials in ngspice
# ------------------------------------------------------------------------------
# The schematic at typ, with slews of 0.25 ns, has a setup of about 6.1 ns for a
# falling D and a hold of about -0.6 ns for a rising D; each trial is 2 ns away.
@pytest.mark.parametrize("kind, rising, level, skew, met", [
    ("setup", False, 0, 8.0, True),
    ("setup", False, 0, 4.0, False),
    ("hold",  True,  0, 1.4, True),
    ("hold",  True,  0, -2.6, False),
])
def test_schematic_trials(typ, tmp_path, kind, rising, level, skew, met):
    netlist = ROOT / "cells" / "LSUP_LO_X1" / "LSUP_LO_X1.spice"
    job   = Characterizer(LATCH, typ, netlist, LATCH_PORTS, 1.0, 1, tmp_path, run)
    point = d.Constraint(kind, "D", "CLK", rising, True, "Q", level, 0.25, 0.25, skew, 18.0, d.LOADS[1][0])
    name, deck, wanted = job.constraint_job(point)
    values = run([(name, deck, wanted)], tmp_path)[name]
    assert d.constraint_met(point, values, typ.vddh) is met


# The schematic at typ, with a slew of 0.25 ns, needs a pulse of about 4.3 ns to
# write a 1 and 5.2 ns to write a 0; each trial is 1 ns away.
@pytest.mark.parametrize("out_rise, width, met", [
    (True,  5.3, True),
    (True,  3.3, False),
    (False, 6.2, True),
    (False, 4.2, False),
])
def test_schematic_pulses(typ, tmp_path, out_rise, width, met):
    netlist = ROOT / "cells" / "LSUP_LO_X1" / "LSUP_LO_X1.spice"
    job   = Characterizer(LATCH, typ, netlist, LATCH_PORTS, 1.0, 1, tmp_path, run)
    point = pulse_point(out_rise, 0.25, width, 27.0)
    name, deck, wanted = job.pulse_job(point)
    values = run([(name, deck, wanted)], tmp_path)[name]
    assert d.pulse_met(point, values, typ.vddh) is met


# ------------------------------------------------------------------------------
# searches side by side
# ------------------------------------------------------------------------------
def boundaries(index, row, column):
    return 0.1 * index + 0.05 * row + 0.03 * column


def test_tables_side_by_side_match_one_at_a_time():
    alone = [constraint.table(lambda row, column, skew, index=index: skew >= boundaries(index, row, column),
                              3, 3, 0.0, 0.1) for index in range(3)]
    found = constraint.tables(lambda index, row, column, skew: skew >= boundaries(index, row, column),
                              3, 3, 3, 0.0, 0.1, workers=4)
    assert found == alone


def test_first_bracket_alone_is_wide():
    calls = []

    def passes_at(index, row, column, skew):
        calls.append((row, column, skew))
        return skew >= 3.0

    [values] = constraint.tables(passes_at, 1, 2, 2, 0.0, 0.1, first_width=1.0)
    first = [skew for row, column, skew in calls if (row, column) == (0, 0)]
    later = [skew for row, column, skew in calls if (row, column) == (0, 1)]
    assert first[:4] == [1.0, 2.0, 4.0, 2.0]
    assert later[0] == pytest.approx(values[0][0] + 0.1)


def test_first_point_alone_takes_its_own_steps():
    calls = {}

    def passes_at(index, row, column, skew):
        calls[row, column] = calls.get((row, column), 0) + 1
        return skew >= 0.01 * (row + column)

    constraint.tables(passes_at, 1, 2, 2, 0.0, 0.05, steps=5, first_width=0.25, first_steps=7)
    assert calls == {(0, 0): 2 + 7, (0, 1): 2 + 5, (1, 0): 2 + 5, (1, 1): 2 + 5}


def test_failed_point_stops_the_tables():
    with pytest.raises(CharacterizeError, match="no passing skew"):
        constraint.tables(lambda index, row, column, skew: skew >= 0 and (index, row) != (1, 1), 2, 3, 3, 0.0, 0.1,
                          workers=2)


# ------------------------------------------------------------------------------
# flip-flop arcs and states
# ------------------------------------------------------------------------------
FLOP       = library.cell("LCRFF_X1")
FLOP_PORTS = ["D", "CLK", "Q", "VDD", "VDDH", "VSS"]
FLOP_TRIAL = re.compile(r"(setup|hold)_D_(rise|fall)_([\d.]+)_([\d.]+)_([-+][\d.]+)$")


def flop_cell(function="IQ", clocked_on="CLK", next_state="D", pins=None):
    pins = pins or (Pin("D", "input", "VDD"), Pin("CLK", "input", "VDD"), Pin("Q", "output", "VDD", function))
    return Cell("FLOP_X1", pins, flip_flop=library.FlipFlop(clocked_on=clocked_on, next_state=next_state),
                backup_power="VDDH")


def flop_boundary(kind, edge, constrained, clocked):
    """a made-up least passing skew of each flip-flop trial"""
    base = {("setup", "rise"): 0.02, ("setup", "fall"): 0.06, ("hold", "rise"): 0.01, ("hold", "fall"): -0.06}
    return base[kind, edge] + 0.02 * constrained - 0.03 * clocked


def flop_width(edge, slew):
    """a made-up least passing width of each write of the flip-flop"""
    return {"rise": 4.4, "fall": 4.2}[edge] + 0.5 * slew


class FlopSpice(FakeSpice):
    """answers the held states, charges and the setup, hold and pulse trials of a flip-flop at VDD level"""

    def __init__(self, corner, delay=None, lost=(), widths=flop_width, boundary=flop_boundary, start=0.0):
        super().__init__(corner, delay, swing=corner.vdd)
        self.lost     = set(lost)
        self.widths   = widths
        self.boundary = boundary
        self.start    = start
        self.trials   = []
        self.pulses   = []
        self.held     = {}

    def __call__(self, jobs, work):
        values = {}
        rest   = []
        high   = self.corner.vdd
        for job in jobs:
            name, deck = job[:2]
            kept  = KEPT.match(name)
            trial = FLOP_TRIAL.match(name)
            pulse = PULSE.match(name)
            if kept:
                self.held[name] = deck
                value = int(kept.group(3)) != (name in self.lost)
                values[name] = {"i_vdd": -1e-10, "i_vddh": -2e-12, "i_vss": 1e-10, "v_q": high * value}
            elif name.startswith("charge"):
                values[name] = {"t_in": 1e-10, "q_in": -4e-15 * high}
            elif trial:
                kind, edge = trial.group(1), trial.group(2)
                level  = int(edge == "rise") if kind == "setup" else int(edge == "fall")
                passed = float(trial.group(5)) >= self.boundary(kind, edge, float(trial.group(3)),
                                                                float(trial.group(4)))
                self.trials.append((name, deck))
                if level:
                    values[name] = {"q_start": self.start, "q_last": high if passed else 0.0, "q_high": high}
                else:
                    values[name] = {"q_start": self.start, "q_last": 0.0, "q_high": 0.0 if passed else high}
            elif pulse:
                edge, slew, width = pulse.group(1), float(pulse.group(2)), float(pulse.group(3))
                written = (edge == "rise") == (width >= self.widths(edge, slew))
                self.pulses.append((name, deck))
                values[name] = {"q_last": high * written}
            else:
                rest.append(job)
        if rest:
            values.update(super().__call__(rest, work))
        return values


def flop_job(typ, tmp_path, spice=None, cell=FLOP):
    return Characterizer(cell, typ, tmp_path / "LCRFF_X1.spice", FLOP_PORTS, 175.0, 1, tmp_path, spice)


def flop_result(typ, tmp_path, spice=None):
    job = flop_job(typ, tmp_path, spice or FlopSpice(typ))
    return job, job.characterize()


def flop_edge(out_rise):
    [arc] = arcs(FLOP)
    return arc.edges[out_rise][0]


def test_flop_clock_arc_writes_each_value_over_the_other():
    [arc] = arcs(FLOP)
    assert (arc.pin, arc.output, arc.sense, arc.kind) == ("CLK", "Q", "non_unate", "rising_edge")
    rise, fall = flop_edge(True), flop_edge(False)
    assert (rise.rising, rise.side, rise.dwell) == (True, (("D", 1),), (d.WRITE,))
    assert rise.prelude == ((("D", 0), ("CLK", 0)), (("D", 0), ("CLK", 1)), (("D", 0), ("CLK", 0)),
                            (("D", 1), ("CLK", 0)))
    assert (fall.rising, fall.side) == (True, (("D", 0),))
    assert fall.prelude[0] == (("D", 1), ("CLK", 0)) and fall.prelude[-1] == (("D", 0), ("CLK", 0))


def test_inverted_flop_output_on_a_falling_clock():
    [arc] = arcs(flop_cell(function="IQN", clocked_on="!CLK"))
    assert arc.kind == "falling_edge"
    rise = arc.edges[True][0]
    assert (rise.rising, rise.side) == (False, (("D", 0),))
    assert rise.prelude[:2] == ((("D", 1), ("CLK", 1)), (("D", 1), ("CLK", 0)))


@pytest.mark.parametrize("cell, message", [
    (flop_cell(clocked_on="CLK&D"), "clocked_on 'CLK&D' must name one input"),
    (flop_cell(clocked_on="G"), "clocked_on 'G' must name one input"),
    (flop_cell(next_state="CLK"), "next_state 'CLK' must be another input"),
    (flop_cell(next_state="E"), "next_state 'E' must be another input"),
    (flop_cell(function="D"), "is no flip-flop state"),
    (flop_cell(clocked_on="CLK &|"), "is not Liberty"),
    (flop_cell(clocked_on="CLK | !CLK"), "is true at 2 levels of CLK"),
    (flop_cell(pins=(Pin("D", "input", "VDD"), Pin("CLK", "input", "VDD"), Pin("E", "input", "VDD"),
                     Pin("Q", "output", "VDD", "IQ"))), "inputs beyond clock and data"),
])
def test_unusable_flop_fails(cell, message):
    with pytest.raises(CharacterizeError, match=re.escape(message)):
        arcs(cell)


def test_flop_holds_either_value_in_every_input_state():
    found = held_states(FLOP)
    assert [when(point.state + point.held) for point, _, _ in found] == \
        ["!D&!CLK&!IQ", "!D&!CLK&IQ", "!D&CLK&!IQ", "!D&CLK&IQ", "D&!CLK&!IQ", "D&!CLK&IQ", "D&CLK&!IQ", "D&CLK&IQ"]
    assert all(prelude and dwell == (d.WRITE,) for _, prelude, dwell in found)
    prelude = {when(point.state + point.held): prelude for point, prelude, _ in found}
    assert prelude["D&CLK&!IQ"] == ((("D", 0), ("CLK", 0)), (("D", 0), ("CLK", 1)), (("D", 1), ("CLK", 1)))
    assert prelude["!D&!CLK&IQ"] == ((("D", 1), ("CLK", 0)), (("D", 1), ("CLK", 1)), (("D", 1), ("CLK", 0)),
                                     (("D", 0), ("CLK", 0)))


def test_flop_held_deck_keeps_the_clock_high_for_the_write(typ, tmp_path):
    point, prelude, dwell = held_states(FLOP)[6]
    name, deck, _ = flop_job(typ, tmp_path).held_job(point, prelude, dwell)
    quick = d.ramp_time(d.SLEWS[0])
    assert name == "leakage_D1_CLK1_IQ0"
    assert pwl_points(deck, "vclk") == pytest.approx([0, 0, d.START, 0, d.START + quick, 1.2], abs=1e-4)
    assert pwl_points(deck, "vd") == pytest.approx([0, 0, d.START + d.WRITE, 0, d.START + d.WRITE + quick, 1.2],
                                                   abs=1e-4)


def test_flop_clock_deck_writes_the_old_value_first(typ, tmp_path):
    point = d.Delay(flop_edge(True), d.SLEWS[0], d.LOADS[1][0], 1.0)
    deck  = flop_job(typ, tmp_path).transient_job(point)[1]
    quick = d.ramp_time(d.SLEWS[0])
    moved = d.START + d.WRITE
    start = moved + d.PRELUDE + d.RESTORE
    assert d.edge_start(point) == pytest.approx(start)
    assert pwl_points(deck, "vclk") == pytest.approx([0, 0, d.START, 0, d.START + quick, 1.2, moved, 1.2,
                                                      moved + quick, 0, start, 0, start + quick, 1.2], abs=1e-4)
    assert pwl_points(deck, "vd") == pytest.approx([0, 0, moved + d.PRELUDE, 0, moved + d.PRELUDE + quick, 1.2],
                                                   abs=1e-4)
    assert f"meas tran t_out when v(q)={typ.vdd / 2:g} rise=1 td={start:.6g}n" in deck
    assert f"tran {d.LATCH_STEP}n" in deck and "trtol=0.15" in deck


def test_latch_prelude_keeps_its_times():
    edge = arcs(LATCH)[1].edges[True][0]
    assert d.changes(edge.prelude, edge.dwell) == [d.START, d.START + d.PRELUDE]
    assert d.edge_start(d.Delay(edge, 0.02, 0.001, 1.0)) == d.START + d.PRELUDE * 1 + d.RESTORE


def test_flop_charge_probes_move_no_output():
    moving, rising = quiet_edges(FLOP)[:2], quiet_edges(FLOP)[2]
    assert [(edge.pin, edge.rising, edge.side, edge.prelude) for edge in moving] == \
        [("D", True, (("CLK", 0),), ()), ("D", False, (("CLK", 0),), ())]
    assert (rising.pin, rising.rising, rising.side) == ("CLK", False, (("D", 1),))
    assert rising.prelude == ((("D", 1), ("CLK", 0)), (("D", 1), ("CLK", 1)))


# ------------------------------------------------------------------------------
# flip-flop trials
# ------------------------------------------------------------------------------
def flop_point(kind, rising, skew, level, constrained=0.25, clocked=2.0):
    return d.Constraint(kind, "D", "CLK", rising, False, "Q", level, constrained, clocked, skew, 1.5, 0.001)


@pytest.mark.parametrize("kind, rising, skew", [("setup", True, 0.3), ("setup", False, -0.2), ("hold", True, 0.1),
                                                ("hold", False, -0.4)])
def test_flop_trial_clears_then_places_the_skew(typ, tmp_path, kind, rising, skew):
    point = flop_point(kind, rising, skew, int(rising) if kind == "setup" else int(not rising))
    deck  = flop_job(typ, tmp_path).flop_constraint_job(point, 0)[1]
    quick = d.ramp_time(d.SLEWS[0])
    clock, data = pwl_points(deck, "vclk"), pwl_points(deck, "vd")
    assert clock[:10] == pytest.approx([0, 0, d.START, 0, d.START + quick, 1.2, d.START + d.WRITE, 1.2,
                                        d.START + d.WRITE + quick, 0], abs=1e-4)
    assert clock[-1] == 1.2 and data[:4] == pytest.approx([0, 0, d.START + d.WRITE + d.PRELUDE, 0], abs=1e-4)
    before = 0 if rising else 1.2
    assert data[5] == before and data[-3] == before and data[-1] == 1.2 - before
    at_clock = crossings(clock[10:], 0.6)[0]
    at_data  = crossings(data[4:], 0.6)[-1]
    assert (at_clock - at_data if kind == "setup" else at_data - at_clock) == pytest.approx(skew, abs=1e-4)
    assert min(at_clock - d.ramp_time(2.0) / 2, at_data - d.ramp_time(0.25) / 2) == pytest.approx(d.trial_start())


@pytest.mark.parametrize("level, stop", [
    (1, "stop when time > {end}n when v(q) > 1.08"),
    (0, "stop when time > {begin}n when v(q) > 0.12"),
])
def test_flop_trial_stops_once_decided(typ, tmp_path, level, stop):
    point = flop_point("setup", bool(level), 0.1, level)
    name, deck, wanted = flop_job(typ, tmp_path).flop_constraint_job(point, 0)
    begin = d.trial_start()
    assert wanted == ["q_last", "q_start", "q_high"]
    assert [line for line in deck.splitlines() if line.startswith("stop")] == \
        [stop.format(end=f"{d.ramps_end(point, begin):.6g}", begin=f"{begin:.6g}")]
    assert f"meas tran q_start find v(q) at={begin:.6g}n" in deck
    assert f"tran {d.LATCH_STEP}n {d.constraint_end(point, begin):.6g}n" in deck


# Q levels just inside and just outside a tenth of VDD from each rail
FLOP_INSIDE, FLOP_OUTSIDE = 0.099 * 1.2, 0.101 * 1.2


@pytest.mark.parametrize("level, values, met", [
    (1, {"q_last": 1.2 - FLOP_INSIDE, "q_high": 1.2}, True),
    (1, {"q_last": 1.2 - FLOP_OUTSIDE, "q_high": 1.2}, False),
    (0, {"q_last": 0.0, "q_high": FLOP_INSIDE}, True),
    (0, {"q_last": 0.0, "q_high": FLOP_OUTSIDE}, False),
    (0, {"q_last": FLOP_OUTSIDE, "q_high": FLOP_INSIDE}, False),
])
def test_flop_trial_criterion_limits(level, values, met):
    assert d.flop_met(flop_point("setup", bool(level), 0.0, level), values, 1.2) is met


@pytest.mark.parametrize("start, fails", [(FLOP_INSIDE, False), (FLOP_OUTSIDE, True)])
def test_flop_trial_that_starts_high_fails(typ, tmp_path, start, fails):
    spice = FlopSpice(typ, start=start)
    if not fails:
        flop_result(typ, tmp_path, spice)
        return
    with pytest.raises(CharacterizeError, match="before the trial, not low"):
        flop_result(typ, tmp_path, spice)


# ------------------------------------------------------------------------------
# flip-flop tables with a stand-in for ngspice
# ------------------------------------------------------------------------------
def test_flop_tables_and_kinds(typ, tmp_path):
    job, result = flop_result(typ, tmp_path)
    assert [(tables.pin, tables.sense, tables.kind) for tables in result.tables] == \
        [("CLK", "non_unate", "rising_edge")]
    assert (job.decks["leakage"], job.decks["delay"], job.decks["charge"]) == (8, 2 * 25, 4)
    assert job.decks["constraint"] >= 4 * (2 + constraint.FLOP_FIRST_STEPS + 8 * (2 + constraint.FLOP_STEPS))
    assert result.capacitance == {"D": (pytest.approx(0.004), pytest.approx(0.004)),
                                  "CLK": (pytest.approx(0.004), pytest.approx(0.004))}
    assert len(result.leakage) == 8


@pytest.mark.parametrize("rise, fall", [(0.7, 9.0), (9.5, 0.6)])
def test_flop_window_follows_the_rising_delay(typ, tmp_path, rise, fall):
    spice = FlopSpice(typ, lambda name, slew, load: rise if "_rise" in name else fall)
    flop_result(typ, tmp_path, spice)
    name, deck = spice.trials[0]
    kind, edge, constrained, clocked, skew = FLOP_TRIAL.match(name).groups()
    level = int(edge == "rise") if kind == "setup" else int(edge == "fall")
    point = d.Constraint(kind, "D", "CLK", edge == "rise", False, "Q", level, float(constrained), float(clocked),
                         float(skew), constraint.FLOP_WINDOW * rise, d.LOADS[1][0])
    stop = float(re.search(rf"tran {d.LATCH_STEP}n (\S+)n", deck).group(1))
    assert stop == pytest.approx(d.constraint_end(point, d.trial_start()), abs=1e-4)


def test_flop_pulse_trial_writes_the_old_value_for_the_whole_write(typ, tmp_path):
    spice = FlopSpice(typ)
    flop_result(typ, tmp_path, spice)
    name, deck = next((name, deck) for name, deck in spice.pulses if "_fall_" in name)
    clock = pwl_points(deck, "vclk")
    assert clock[6:10] == pytest.approx([d.START + d.WRITE, 1.2, d.START + d.WRITE + d.ramp_time(d.SLEWS[0]), 0],
                                        abs=1e-4)
    start = d.START + d.WRITE + d.PRELUDE + d.RESTORE
    assert clock[10:12] == pytest.approx([start, 0])
    assert f"stop when time > {start:.6g}n when v(q) < 0.12" in deck.splitlines()


def test_flop_that_never_captures_fails(typ, tmp_path):
    spice = FlopSpice(typ, boundary=lambda kind, edge, *_: 100.0 if (kind, edge) == ("hold", "fall") else 0.0)
    with pytest.raises(CharacterizeError, match="LCRFF_X1: no passing skew up to"):
        flop_result(typ, tmp_path, spice)


# ------------------------------------------------------------------------------
# latch and flip-flop tables with a stand-in for ngspice
# ------------------------------------------------------------------------------
# Run and ngspice stand-in of each clocked cell
CLOCKED = {"latch": (latch_result, LatchSpice), "flop": (flop_result, FlopSpice)}


# A flip-flop's neighbour more than one bracket away costs one widening of the bracket, hence its wider slack.
@pytest.mark.parametrize("cell, capture, least, slack", [
    ("latch", "falling", boundary,      2 * constraint.FIRST_WIDTH / 2 ** 8),
    ("flop",  "rising",  flop_boundary, 4 * constraint.FLOP_WIDTH / 2 ** 5),
])
def test_constraints_find_each_boundary(typ, tmp_path, cell, capture, least, slack):
    _, result = CLOCKED[cell][0](typ, tmp_path)
    assert [(found.pin, found.related, found.kind) for found in result.constraints] == \
        [("D", "CLK", f"setup_{capture}"), ("D", "CLK", f"hold_{capture}")]
    for found in result.constraints:
        kind = found.kind.split("_")[0]
        for edge in ("rise", "fall"):
            values = found.tables[f"{edge}_constraint"]
            for row, constrained in enumerate(d.CONSTRAINT_SLEWS):
                for column, clocked in enumerate(d.CONSTRAINT_SLEWS):
                    expected = least(kind, edge, constrained, clocked)
                    assert expected <= values[row][column] <= expected + slack


# The larger write changes over between the first and the last slew.
@pytest.mark.parametrize("cell", ["latch", "flop"])
@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_pulse_width_takes_the_larger_write(typ, tmp_path, cell, larger):
    def widths(edge, slew):
        return 5.0 + slew if edge == larger else 4.0 + 2 * slew

    result, spice = CLOCKED[cell]
    _, found = result(typ, tmp_path, spice(typ, widths=widths))
    [pulse] = found.pulses
    assert (pulse.pin, pulse.kind, list(pulse.tables)) == ("CLK", "min_pulse_width", ["rise_constraint"])
    for slew, value in zip(d.CONSTRAINT_SLEWS, pulse.tables["rise_constraint"]):
        expected = max(widths("rise", slew), widths("fall", slew))
        assert expected <= value <= expected + 2 * constraint.FIRST_WIDTH / 2 ** constraint.STEPS


@pytest.mark.parametrize("cell, lost", [("latch", "leakage_D1_CLK0_IQ0"), ("latch", "leakage_D0_CLK1_IQ0"),
                                        ("flop", "leakage_D1_CLK1_IQ0"), ("flop", "leakage_D0_CLK0_IQ1")])
def test_lost_state_fails(typ, tmp_path, cell, lost):
    result, spice = CLOCKED[cell]
    with pytest.raises(CharacterizeError, match=f"{lost} lost its held state"):
        result(typ, tmp_path, spice(typ, lost=[lost]))


@pytest.mark.parametrize("cell, folder, figure", [
    ("latch", "pulse",      "q_last"),
    ("latch", "held",       "i_vddh"),
    ("flop",  "constraint", "q_start"),
])
def test_run_without_figure_fails(typ, tmp_path, cell, folder, figure):
    result, spice = CLOCKED[cell]

    class Quiet(spice):
        def __call__(self, jobs, work):
            if Path(work).name == folder:
                raise RunError(f"{work}: ngspice gave no value for {figure}")
            return super().__call__(jobs, work)

    with pytest.raises(RunError, match=figure):
        result(typ, tmp_path, Quiet(typ))


# ------------------------------------------------------------------------------
# flip-flop Liberty
# ------------------------------------------------------------------------------
def flop_library(typ, tmp_path, cells=("INV_X1",)):
    _, result = flop_result(typ, tmp_path / "flop")
    others  = [characterizer(library.cell(name), FakeSpice(typ), typ, tmp_path / name).characterize()
               for name in cells]
    path = tmp_path / "flop.lib"
    liberty.write(path, typ, [result] + others,
                  {"LCRFF_X1": FLOP_PORTS, **{name: ["A", "Y", "VDD", "VDDH", "VSS"] for name in cells}}, "a test")
    return path, result


def test_flop_liberty_groups(typ, tmp_path):
    path, result = flop_library(typ, tmp_path)
    cell = parse_liberty(path.read_text()).get_group("cell", "LCRFF_X1")
    assert cell["retention_cell"] == "slave_on_backup"
    assert cell.get_attributes("is_level_shifter") == []
    rails = {str(pin.args[0]): pin["pg_type"] for pin in cell.get_groups("pg_pin")}
    assert rails == {"VDD": "primary_power", "VDDH": "backup_power", "VSS": "primary_ground"}

    flop = cell.get_group("ff")
    assert [str(name) for name in flop.args] == ["IQ", "IQN"]
    assert (flop["clocked_on"], flop["next_state"]) == ("CLK", "D")
    assert cell.get_group("pin", "CLK")["clock"] == "true"
    assert cell.get_group("pin", "D").get_attributes("clock") == []

    output = cell.get_group("pin", "Q")
    assert (output["function"], output["related_power_pin"], output["power_down_function"]) == \
        ("IQ", "VDD", "!VDD + VSS")
    assert [(group["related_pin"], group["timing_sense"], group["timing_type"])
            for group in output.get_groups("timing")] == [("CLK", "non_unate", "rising_edge")]
    assert [group["related_pin"] for group in output.get_groups("internal_power")] == ["CLK"]

    checks = cell.get_group("pin", "D").get_groups("timing")
    assert [(group["related_pin"], group["timing_type"]) for group in checks] == \
        [("CLK", "setup_rising"), ("CLK", "hold_rising")]
    assert checks[0].get_group("fall_constraint").get_array("values").shape == (3, 3)
    [width] = cell.get_group("pin", "CLK").get_groups("timing")
    assert (width["timing_type"], [table.group_name for table in width.groups]) == \
        ("min_pulse_width", ["rise_constraint"])
    assert len(cell.get_groups("leakage_power")) == 8


def test_flop_leaves_the_other_cells_unchanged(typ, tmp_path):
    (tmp_path / "alone").mkdir()
    alone = written(typ, tmp_path / "alone", [library.cell("INV_X1")]).read_text()
    path, _ = flop_library(typ, tmp_path)
    text = path.read_text()
    group = alone[alone.index("  cell (INV_X1)"):alone.rindex("}")]
    assert group in text
    assert "backup_power" not in group and "power_down_function" not in group and "retention" not in group


@pytest.mark.parametrize("cell, ports, message", [
    (Cell("RET_X1", (Pin("A", "input", "VDD"), Pin("Y", "output", "VDD", "A")), backup_power="VDDH"), FLOP_PORTS,
     "a backup supply without a flip-flop"),
    (flop_cell(), ["D", "CLK", "Q", "VDD", "VSS"], "backup supply VDDH is no power port"),
    (flop_cell(pins=(Pin("D", "input", "VDD"), Pin("CLK", "input", "VDD"), Pin("Q", "output", "VDDH", "IQ"))),
     FLOP_PORTS, "a pin is related to the backup supply VDDH"),
])
def test_unusable_backup_supply_fails(cell, ports, message):
    with pytest.raises(LibertyError, match=message):
        liberty.retention_attributes(cell, ports)


def test_opensta_reads_the_flop_without_warning(typ, tmp_path):
    path, _ = flop_library(typ, tmp_path)
    status, output = opensta(path, tmp_path, typ, FLOP.name)
    assert status == 0
    assert "Warning" not in output and "Error" not in output
    for arc in ("setup", "hold", "CLK -> CLK\n  width", "Reg Clk to Q", "VDDH power", "IQN internal"):
        assert arc in output


def test_opensta_refuses_an_unknown_pg_type(typ, tmp_path):
    path, _ = flop_library(typ, tmp_path)
    path.write_text(path.read_text().replace("pg_type : backup_power;", "pg_type : spare_power;"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert "unknown pg_type" in run.stdout + run.stderr


def test_yosys_reads_the_flop(typ, tmp_path):
    path, _ = flop_library(typ, tmp_path)
    run  = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "Imported 2 cell types" in run.stdout
    assert "Warning" not in run.stdout + run.stderr


# ------------------------------------------------------------------------------
# flip-flop trials in ngspice
# ------------------------------------------------------------------------------
# The schematic at typ, with slews of 0.25 ns, has setups of about 0 ns for a
# rising D and 0.06 ns for a falling D, and holds of about 0.01 ns for a rising
# D and -0.06 ns for a falling D; each trial is 0.25 ns away.
@pytest.mark.parametrize("kind, rising, level, skew, met", [
    ("setup", True,  1, 0.25,  True),
    ("setup", True,  1, -0.25, False),
    ("setup", False, 0, 0.31,  True),
    ("setup", False, 0, -0.19, False),
    ("hold",  True,  0, 0.26,  True),
    ("hold",  True,  0, -0.24, False),
    ("hold",  False, 1, 0.19,  True),
    ("hold",  False, 1, -0.31, False),
])
def test_flop_schematic_trials(typ, tmp_path, kind, rising, level, skew, met):
    netlist = ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.spice"
    job   = Characterizer(FLOP, typ, netlist, FLOP_PORTS, 1.0, 1, tmp_path, run)
    point = d.Constraint(kind, "D", "CLK", rising, False, "Q", level, 0.25, 0.25, skew, 1.5, d.LOADS[1][0])
    name, deck, wanted = job.flop_constraint_job(point, 0)
    values = run([(name, deck, wanted)], tmp_path)[name]
    assert values["q_start"] <= d.NEAR_RAIL * typ.vdd
    assert d.flop_met(point, values, typ.vdd) is met
