# ------------------------------------------------------------------------------
# test_energy.py    Liberty energy per edge against ngspice
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ocels.checks import energy
from ocels.checks.energy import Edge, EnergyError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
NETLISTS = ROOT / "build" / "extracted"
TYP      = ROOT / "lib" / "ocels_typ_1p20V_3p30V_25C.lib"
SLOW     = ROOT / "lib" / "ocels_slow_1p08V_3p00V_125C.lib"
NUMBER   = re.compile(r"-?\d+\.?\d*(?:e[-+]?\d+)?")

# The level shifter has no layout yet, so its case is checked against the schematic.
SHIFTER         = "LSUP_XC_X1"
SHIFTER_LIBERTY = CASES / "level_shifter.lib"
SHIFTER_NETLIST = ROOT / "cells" / SHIFTER
DATA_RAIL       = "related_power_pin : VDD;"

# The latch's layout is being drawn, so its case is checked against the schematic too.
LATCH         = "LSUP_LO_X1"
LATCH_LIBERTY = CASES / "lsup_lo_energy.lib"
LATCH_NETLIST = ROOT / "cells" / LATCH
TEMPLATES     = ["INV_X1", "BUF_X2"]

# The flip-flop's layout is being drawn, so its case is checked against the schematic as well.
FLOP         = "LCRFF_X1"
FLOP_LIBERTY = CASES / "lcrff_energy.lib"
FLOP_NETLIST = ROOT / "cells" / FLOP

# Liberty case and netlist folder of each cell checked against its schematic
SCHEMATIC_CASES = {SHIFTER: (SHIFTER_LIBERTY, SHIFTER_NETLIST), LATCH: (LATCH_LIBERTY, LATCH_NETLIST),
                   FLOP:    (FLOP_LIBERTY, FLOP_NETLIST)}


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def check(tmp_path, *liberty, cells=(), netlists=NETLISTS):
    arguments = [str(path) for path in liberty] + ["--netlists", str(netlists), "--work", str(tmp_path / "work")]
    for cell in cells:
        arguments += ["--cell", cell]
    return energy.main(arguments)


def case(tmp_path, cell, text=None):
    """a copy of the cell's Liberty case, or the given text in its place"""
    liberty = SCHEMATIC_CASES[cell][0]
    path    = tmp_path / liberty.name
    path.write_text(liberty.read_text() if text is None else text)
    return path


def edited(cell, old, new):
    text = SCHEMATIC_CASES[cell][0].read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def check_case(tmp_path, cell, path=None):
    liberty, netlists = SCHEMATIC_CASES[cell]
    return check(tmp_path, path or liberty, cells=[cell], netlists=netlists)


def case_failure(tmp_path, capsys, cell, path=None):
    assert check_case(tmp_path, cell, path) == 1
    return capsys.readouterr().err


def case_edges(cell):
    """the edges of the cell's Liberty case by related pin and output edge"""
    liberty, netlists = SCHEMATIC_CASES[cell]
    edges, quiet = energy.library_edges(liberty, netlists, energy.read_corners(), [cell], False)
    found = {(edge.pin, "rise" if edge.out_rise else "fall"): edge for edge in edges}
    assert quiet == [] and len(found) == len(edges)
    return found


def case_simulated(cell, work):
    """the check's own energy of each edge of the cell's Liberty case in pJ, by related pin and output edge"""
    results = energy.simulate_all(case_edges(cell).values(), work)
    return {(result.edge.pin, "rise" if result.edge.out_rise else "fall"): result.simulated for result in results}


def values_span(text, cell, kind):
    """start and end of the values list of one energy table of a cell"""
    start  = text.index(f"cell ({cell})")
    table  = text.index(f"{kind} (", start)
    values = text.index("values (", table)
    return values, text.index(");", values)


def edit_first_value(text, cell, kind, value):
    start, end = values_span(text, cell, kind)
    block = NUMBER.sub(lambda found: f"{value:.6g}", text[start:end], count=1)
    return text[:start] + block + text[end:]


def copy_slow(tmp_path, text=None):
    path = tmp_path / SLOW.name
    path.write_text(SLOW.read_text() if text is None else text)
    return path


def verdicts(output):
    """verdict of each (cell, edge) in the check's report"""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 8 and words[-1] in ("pass", "MISS"):
            found[(words[1], words[3])] = words[-1]
    return found


def case_verdicts(output, cell):
    """verdict of each (arc, edge) of one cell in the check's report"""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 8 and words[1] == cell and words[-1] in ("pass", "MISS"):
            found[(words[2], words[3])] = words[-1]
    return found


def made_edge(out_rise=True, out_high=3.0):
    corner = energy.Corner("slow", "ss", 125.0, {"VDD": 1.08, "VDDH": 3.0, "VSS": 0.0})
    first  = 0.0 if out_rise else 3.0
    return Edge(library="made.lib", corner=corner, cell="INV_X1", ports=("A", "Y", "VDD", "VDDH", "VSS"),
                netlist=Path("INV_X1.spice"), pin="A", output="Y", out_rise=out_rise,
                in_rise=not out_rise, swing=3.0, out_high=out_high,
                rails={"VDD": 1.08, "VDDH": 3.0, "VSS": 0.0}, table=0.0,
                stimulus=(("A", ((0.0, 3.0 - first), (0.2, 3.0 - first), (0.2333, first))),),
                start=energy.QUIET, window=energy.WINDOW, step=energy.STEP)


def settled(out_rise=True, **changed):
    """ngspice figures of a rising or falling edge that has settled at both ends"""
    values = {"energy": 49.0e-15, "before": 1e-10, "after": 1e-10, "tail": 5e-20,
              "initial": 0.0 if out_rise else 3.0, "final": 3.0 if out_rise else 0.0}
    values.update(changed)
    return values


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """the check's own energy of each slow edge of INV_X1 and BUF_X2, in pJ"""
    corners = energy.read_corners()
    edges, _ = energy.library_edges(SLOW, NETLISTS, corners, ["INV_X1", "BUF_X2"], False)
    results = energy.simulate_all(edges, tmp_path_factory.mktemp("energy"))
    return {(result.edge.cell, "rise" if result.edge.out_rise else "fall"): result.simulated
            for result in results}


# ------------------------------------------------------------------------------
# the committed files
# ------------------------------------------------------------------------------
def test_every_arc_passes_at_both_corners(tmp_path, capsys):
    assert check(tmp_path, TYP, SLOW) == 0
    output = capsys.readouterr().out
    assert output.count(" pass") == 24
    assert "24 edges at 20 ps and 1 fF, 0 beyond 10%" in output
    assert "no arcs in TIEHI_X1, TIELO_X1, TAP_X1, FILL1, FILL2" in output


def test_rising_output_leaves_the_load_out():
    rise = energy.energy(made_edge(out_rise=True), settled())
    assert rise == pytest.approx((49.0e-15 - 1e-10 * energy.WINDOW * 1e-9 - 1e-15 * 9.0) * 1e12)


def test_falling_output_keeps_the_whole_supply_energy():
    values = settled(out_rise=False, energy=-6.9e-15, before=0.0, after=0.0, tail=0.0)
    assert energy.energy(made_edge(out_rise=False), values) == pytest.approx(-6.9e-3)


def test_output_short_of_its_rail_fails():
    with pytest.raises(EnergyError, match="ends at 2.9 V, not 3 V"):
        energy.energy(made_edge(out_rise=True), settled(final=2.9))


@pytest.mark.parametrize("out_rise, initial, message", [
    (True,  0.1, "starts at 0.1 V, not 0 V"),
    (False, 2.9, "starts at 2.9 V, not 3 V"),
])
def test_output_away_from_the_opposite_rail_at_the_start_fails(out_rise, initial, message):
    with pytest.raises(EnergyError, match=message):
        energy.energy(made_edge(out_rise=out_rise), settled(out_rise, initial=initial))


def test_supply_still_delivering_at_the_end_fails():
    with pytest.raises(EnergyError, match="still deliver energy at the end"):
        energy.energy(made_edge(out_rise=True), settled(tail=1e-15))


@pytest.mark.parametrize("end", ["before", "after"])
@pytest.mark.parametrize("share, passed", [(0.009, True), (0.011, False)])
def test_power_left_at_either_end_is_held_to_a_share_of_the_edge(end, share, passed):
    # 1% of the 40 fJ that remain, taken over the 4 ns window, is 100 nW.
    power  = share * 40e-15 / (energy.WINDOW * 1e-9)
    values = settled(energy=40e-15 + power * energy.WINDOW * 1e-9 / 2 + 9e-15, before=0.0, after=0.0,
                     tail=power * energy.TAIL * 1e-9 if end == "after" else 0.0)
    values[end] = power
    if passed:
        assert energy.energy(made_edge(), values) == pytest.approx(40e-3)
        return
    side = "start" if end == "before" else "end"
    with pytest.raises(EnergyError, match=f"still deliver energy at the {side} of the window"):
        energy.energy(made_edge(), values)


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, edge", [("BUF_X2", "rise"), ("INV_X1", "fall")])
@pytest.mark.parametrize("share, verdict", [(0.09, "pass"), (-0.09, "pass"), (0.11, "MISS"), (-0.11, "MISS")])
def test_table_off_by_a_share(tmp_path, capsys, simulated, cell, edge, share, verdict):
    # INV_X1's falling edge has a negative energy, so the share is taken of its magnitude.
    own  = simulated[(cell, edge)]
    path = copy_slow(tmp_path, edit_first_value(SLOW.read_text(), cell, f"{edge}_power",
                                                own + share * abs(own)))
    assert check(tmp_path, path, cells=[cell]) == (0 if verdict == "pass" else 1)
    assert verdicts(capsys.readouterr().out)[(cell, edge)] == verdict


def test_rise_and_fall_swapped_fails(tmp_path, capsys):
    text = SLOW.read_text()
    start = text.index("cell (BUF_X2)")
    end   = text.index("cell (", start + 1)
    block = text[start:end].replace("rise_power (", "swap (").replace("fall_power (", "rise_power (")
    path  = copy_slow(tmp_path, text[:start] + block.replace("swap (", "fall_power (") + text[end:])
    assert check(tmp_path, path, cells=["BUF_X2"]) == 1
    assert verdicts(capsys.readouterr().out) == {("BUF_X2", "rise"): "MISS", ("BUF_X2", "fall"): "MISS"}


def test_doubled_rise_patch_fails(tmp_path, capsys):
    (tmp_path / "lib").mkdir()
    shutil.copy(SLOW, tmp_path / "lib")
    applied = subprocess.run(["git", "apply", str(CASES / "energy_doubled_rise.patch")], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert check(tmp_path, tmp_path / "lib" / SLOW.name, cells=TEMPLATES) == 1
    found = verdicts(capsys.readouterr().out)
    assert found[("BUF_X2", "rise")] == "MISS"
    assert found[("BUF_X2", "fall")] == "pass"
    assert found[("INV_X1", "rise")] == found[("INV_X1", "fall")] == "pass"


def test_zero_simulated_energy_has_no_share():
    with pytest.raises(EnergyError, match="zero"):
        energy.difference(0.01, 0.0)


# ------------------------------------------------------------------------------
# missing and garbled inputs
# ------------------------------------------------------------------------------
def failure(tmp_path, capsys, path, cells=()):
    assert check(tmp_path, path, cells=cells) == 1
    return capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    assert "cannot read the Liberty file" in failure(tmp_path, capsys, tmp_path / "none.lib")


def test_cell_absent_from_liberty_fails(tmp_path, capsys):
    text  = SLOW.read_text()
    start = text.index("  cell (INV_X1)")
    end   = text.index("  cell (", start + 1)
    path  = copy_slow(tmp_path, text[:start] + text[end:])
    assert "no cell INV_X1" in failure(tmp_path, capsys, path)


def test_cell_outside_the_cell_list_fails(tmp_path, capsys):
    text  = SLOW.read_text()
    start = text.index("  cell (FILL2)")
    end   = text.rindex("}")
    extra = text[start:end].replace("cell (FILL2)", "cell (FILL9)")
    path  = copy_slow(tmp_path, text[:end] + extra + text[end:])
    assert "FILL9 not in the Ocels cell list" in failure(tmp_path, capsys, path)


def test_garbled_table_entry_fails(tmp_path, capsys):
    text = SLOW.read_text()
    start, end = values_span(text, "BUF_X2", "rise_power")
    path = copy_slow(tmp_path, text[:start] + text[start:end].replace("0.0400924", "0.04o0924") + text[end:])
    assert "'0.04o0924' is not a number" in failure(tmp_path, capsys, path, TEMPLATES)


def test_short_table_row_fails(tmp_path, capsys):
    text = SLOW.read_text()
    start, end = values_span(text, "BUF_X2", "fall_power")
    path = copy_slow(tmp_path, text[:start] + text[start:end].replace("0.077817, ", "") + text[end:])
    assert "24 values for an index of 5 x 5" in failure(tmp_path, capsys, path, TEMPLATES)


def test_point_off_the_grid_fails(tmp_path, capsys):
    text  = SLOW.read_text()
    start = text.index("cell (BUF_X2)")
    table = text.index("rise_power (", start)
    index = text.index('"0.02,', table)
    path  = copy_slow(tmp_path, text[:index] + '"0.03,' + text[index + 6:])
    assert "0.02 is not a transition of the table" in failure(tmp_path, capsys, path, ["BUF_X2"])


def test_arc_without_energy_fails(tmp_path, capsys):
    text  = SLOW.read_text()
    start = text.index("internal_power", text.index("cell (BUF_X2)"))
    path  = copy_slow(tmp_path, text[:start] + "internal_power_gone" + text[start + 14:])
    message = failure(tmp_path, capsys, path, ["BUF_X2"])
    assert "the arc A to Y has no internal_power" in message


def test_library_of_another_corner_fails(tmp_path, capsys):
    path = copy_slow(tmp_path, SLOW.read_text().replace("voltage_map (VDDH, 3);", "voltage_map (VDDH, 3.3);"))
    assert "voltage_map VDDH 3.3 V is not the slow corner's" in failure(tmp_path, capsys, path)


def test_missing_netlist_fails(tmp_path, capsys):
    arguments = [str(SLOW), "--netlists", str(tmp_path), "--work", str(tmp_path / "work"), "--cell", "INV_X1"]
    assert energy.main(arguments) == 1
    assert "cannot read the netlist" in capsys.readouterr().err


def test_ngspice_output_without_a_figure_fails():
    text = "energy = 4.9e-14 from= 2e-10 to= 4.2e-09\nbefore = 1e-10\nafter = 1e-10\ninitial = 0\nfinal = 3\n"
    with pytest.raises(EnergyError, match="ngspice gave no tail"):
        energy.results_of(text, "deck")
    assert energy.results_of(text + "tail = 5e-20\n", "deck")["energy"] == 4.9e-14


def test_window_too_short_to_settle_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(energy, "WINDOW", 0.03)
    monkeypatch.setattr(energy, "TAIL", 0.02)
    monkeypatch.setattr(energy, "LAST", 0.01)
    assert check(tmp_path, SLOW, cells=["BUF_X2"]) == 1
    assert "not 3 V" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# level shifter
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def shifter_simulated(tmp_path_factory):
    """the check's own energy of each typ edge of the level shifter, in pJ"""
    return case_simulated(SHIFTER, tmp_path_factory.mktemp("shifter"))


def test_shifter_input_swings_to_vdd_and_output_to_vddh():
    edges = case_edges(SHIFTER).values()
    assert sorted((edge.out_rise, edge.in_rise) for edge in edges) == [(False, False), (True, True)]
    for edge in edges:
        assert (edge.swing, edge.out_high) == (1.2, 3.3)
        assert edge.rails == {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}
        ramp = re.search(r"^vinput a 0 pwl\((.*)\)$", energy.deck(edge), re.M).group(1).split()
        assert max(float(level) for level in ramp[1::2]) == 1.2


def test_shifter_case_passes(tmp_path, capsys):
    assert check_case(tmp_path, SHIFTER) == 0
    assert verdicts(capsys.readouterr().out) == {(SHIFTER, "rise"): "pass", (SHIFTER, "fall"): "pass"}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, verdict", [(0.09, "pass"), (-0.09, "pass"), (0.11, "MISS"), (-0.11, "MISS")])
def test_shifter_table_off_by_a_share(tmp_path, capsys, shifter_simulated, edge, share, verdict):
    own  = shifter_simulated[("A", edge)]
    path = case(tmp_path, SHIFTER, edit_first_value(SHIFTER_LIBERTY.read_text(), SHIFTER, f"{edge}_power",
                                                    own + share * abs(own)))
    assert check_case(tmp_path, SHIFTER, path) == (0 if verdict == "pass" else 1)
    assert verdicts(capsys.readouterr().out)[(SHIFTER, edge)] == verdict


def test_shifter_driven_at_vddh_misses(tmp_path, capsys):
    # A driven to 3.3 V makes the rising edge cheaper by about a fifth.
    path = case(tmp_path, SHIFTER, edited(SHIFTER, DATA_RAIL, "related_power_pin : VDDH;"))
    assert check_case(tmp_path, SHIFTER, path) == 1
    assert verdicts(capsys.readouterr().out)[(SHIFTER, "rise")] == "MISS"


@pytest.mark.parametrize("rail, message", [
    ("related_power_pin : VDDX;", "related_power_pin VDDX is no pg_pin of the cell"),
    ("related_power_pin : VSS;",  "related_power_pin VSS is at 0 V"),
    ("",                          "pin A: no related_power_pin"),
])
def test_shifter_data_rail_garbled_fails(tmp_path, capsys, rail, message):
    path = case(tmp_path, SHIFTER, edited(SHIFTER, DATA_RAIL, rail))
    assert message in case_failure(tmp_path, capsys, SHIFTER, path)


def test_shifter_related_pin_unknown_fails(tmp_path, capsys):
    path = case(tmp_path, SHIFTER, SHIFTER_LIBERTY.read_text().replace('related_pin : "A"', 'related_pin : "B"'))
    assert "B is no pin of the cell" in case_failure(tmp_path, capsys, SHIFTER, path)


# ------------------------------------------------------------------------------
# level-up latch
# ------------------------------------------------------------------------------
def power_group(text, related):
    """start and end of the latch's internal_power group of one related pin"""
    start = text.index(f'internal_power () {{\n        related_pin : "{related}";')
    return start, text.index("\n      }", start)


def with_arc_value(related, kind, value):
    text = LATCH_LIBERTY.read_text()
    start, end = power_group(text, related)
    table = text.index("values (", text.index(f"{kind} (", start))
    block = NUMBER.sub(lambda found: f"{value:.6g}", text[table:end], count=1)
    return text[:table] + block + text[end:]


@pytest.fixture(scope="module")
def latch_simulated(tmp_path_factory):
    """the check's own energy of each typ edge of the latch, in pJ"""
    return case_simulated(LATCH, tmp_path_factory.mktemp("latch"))


def test_latch_arcs_read_from_the_case():
    edges = case_edges(LATCH)
    assert sorted(edges) == [("CLK", "fall"), ("CLK", "rise"), ("D", "fall"), ("D", "rise")]
    assert [edges[arc].in_rise for arc in sorted(edges)] == [True, True, False, True]
    assert [edges[arc].table for arc in sorted(edges)] == [1.2109, 0.367, 1.2609, 0.4032]
    for edge in edges.values():
        assert (edge.swing, edge.out_high, edge.window) == (1.2, 3.3, energy.LATCH_WINDOW)


def test_latch_pulse_width_of_the_enable_adds_no_edge(tmp_path):
    group = '      timing () {\n        related_pin : "CLK";\n        timing_type : min_pulse_width;\n      }\n'
    path  = case(tmp_path, LATCH, edited(LATCH, group, ""))
    edges, _ = energy.library_edges(path, LATCH_NETLIST, energy.read_corners(), [LATCH], False)
    assert sorted(case_edges(LATCH)) == sorted((edge.pin, "rise" if edge.out_rise else "fall") for edge in edges)
    assert len(edges) == 4


@pytest.mark.parametrize("edge, data", [("rise", (0.0, 1.2)), ("fall", (1.2, 0.0))])
def test_latch_data_arc_moves_d_while_clk_holds_it_open(edge, data):
    found = case_edges(LATCH)[("D", edge)]
    waves = dict(found.stimulus)
    assert waves["CLK"] == ((0.0, 1.2),)
    assert [volts for _, volts in waves["D"]] == [data[0], data[0], data[1]]
    assert found.start == waves["D"][1][0] == energy.QUIET
    assert "vstate_clk clk 0 1.2\n" in energy.deck(found)


@pytest.mark.parametrize("edge, data", [("rise", (0.0, 1.2)), ("fall", (1.2, 0.0))])
def test_latch_enable_arc_opens_on_the_opposite_state(edge, data):
    # CLK high with D opposite writes the state that the measured rise of CLK overturns.
    found = case_edges(LATCH)[("CLK", edge)]
    waves = dict(found.stimulus)
    clock = waves["CLK"]
    assert [volts for _, volts in clock] == [1.2, 1.2, 0.0, 0.0, 1.2]
    assert [volts for _, volts in waves["D"]] == [data[0], data[0], data[1]]
    closed, moved, opened = clock[1][0], waves["D"][1][0], clock[3][0]
    assert closed < clock[2][0] < moved < waves["D"][2][0] < opened == found.start
    assert (moved - closed, opened - closed) == (energy.HOLD, energy.CLOSED)
    assert f"meas tran initial find v(q) at={found.start:g}n" in energy.deck(found)


@pytest.mark.parametrize("related, edge", [("CLK", "rise"), ("D", "fall")])
@pytest.mark.parametrize("share, verdict", [(0.09, "pass"), (-0.09, "pass"), (0.11, "MISS"), (-0.11, "MISS")])
def test_latch_table_off_by_a_share(tmp_path, capsys, latch_simulated, related, edge, share, verdict):
    own  = latch_simulated[(related, edge)]
    path = case(tmp_path, LATCH, with_arc_value(related, f"{edge}_power", own + share * abs(own)))
    assert check_case(tmp_path, LATCH, path) == (0 if verdict == "pass" else 1)
    assert case_verdicts(capsys.readouterr().out, LATCH)[(f"{related}-Q", edge)] == verdict


def test_latch_rise_and_fall_swapped_on_the_enable_arc_fails(tmp_path, capsys):
    text = LATCH_LIBERTY.read_text()
    start, end = power_group(text, "CLK")
    block = text[start:end].replace("rise_power (", "swap (").replace("fall_power (", "rise_power (")
    path  = case(tmp_path, LATCH, text[:start] + block.replace("swap (", "fall_power (") + text[end:])
    assert check_case(tmp_path, LATCH, path) == 1
    assert case_verdicts(capsys.readouterr().out, LATCH) == {
        ("D-Q", "rise"): "pass", ("D-Q", "fall"): "pass", ("CLK-Q", "rise"): "MISS", ("CLK-Q", "fall"): "MISS"}


@pytest.mark.parametrize("old, new, message", [
    ('    latch (IQ, IQN) {\n      enable : "CLK";\n      data_in : "D";\n    }\n', "",
     "no latch group, though ocels/library.py gives LSUP_LO_X1 one"),
    ('enable : "CLK";', 'enable : "CLKB";', "latch enable 'CLKB' names no single input pin of the cell"),
    ('data_in : "D";', 'data_in : "E";', "latch data_in 'E' names no input pin of the cell"),
    ('enable : "CLK";\n      data_in : "D";', 'enable : "D";\n      data_in : "CLK";',
     "is not the latch of ocels/library.py"),
    ('enable : "CLK";\n', "", "LSUP_LO_X1 latch: no enable"),
    ("latch (IQ, IQN)", "latch (IQ)", "the latch group needs two state names, not 1"),
    ('function : "IQ";', 'function : "D";', "function 'D' depends on more than IQ, IQN"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;",
     "timing_type falling_edge from CLK to Q is not understood"),
    ("timing_type : setup_falling;", "timing_type : min_pulse_width;",
     "timing_type min_pulse_width from CLK to D is not understood"),
    ('related_pin : "CLK";\n        timing_type : min_pulse_width;', 'related_pin : "D";\n        timing_type : '
     'min_pulse_width;', "timing_type min_pulse_width from D to CLK is not understood"),
    ("timing_type : rising_edge;", "timing_type : min_pulse_width;",
     "timing_type min_pulse_width from CLK to Q is not understood"),
    ('internal_power () {\n        related_pin : "CLK";', 'internal_power_gone () {\n        related_pin : "CLK";',
     "the arc CLK to Q has no internal_power"),
    ('        related_pin : "CLK";\n        timing_sense : non_unate;', '        related_pin : "D";\n'
     '        timing_sense : non_unate;', "timing_type rising_edge from D to Q is not understood"),
    ('related_pin : "CLK";\n        rise_power', 'related_pin : "CLK";\n        when : "!D";\n        rise_power',
     "side states are not simulated by this check"),
    ("      clock : true;\n", '      clock : true;\n      internal_power () { rise_power (energy_2x2) '
     '{ values ("0, 0", "0, 0"); } }\n', "internal_power on input pin CLK is not simulated"),
    ('values ("0.3670, 0.3620", "0.3673, 0.3623")', 'values ("0.3670, 0.3620", "0.3673")',
     "3 values for an index of 2 x 2"),
    ('values ("1.2109, 1.1952"', 'values ("1.21o9, 1.1952"', "'1.21o9' is not a number"),
])
def test_latch_case_garbled_fails(tmp_path, capsys, old, new, message):
    assert message in case_failure(tmp_path, capsys, LATCH, case(tmp_path, LATCH, edited(LATCH, old, new)))


def test_latch_without_both_arcs_fails(tmp_path, capsys):
    # Dropping the CLK arc's delay and energy together must not leave the D arc checked alone.
    text  = LATCH_LIBERTY.read_text()
    start, end = power_group(text, "CLK")
    text  = text[:start] + text[end + len("\n      }"):]
    timed = text.index('      timing () {\n        related_pin : "CLK";\n        timing_sense')
    text  = text[:timed] + text[text.index("      }\n", timed) + len("      }\n"):]
    path  = case(tmp_path, LATCH, text)
    assert "the arc CLK to Q has no internal_power" in case_failure(tmp_path, capsys, LATCH, path)


# ------------------------------------------------------------------------------
# retention flip-flop
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def flop_simulated(tmp_path_factory):
    """the check's own energy of each typ edge of the flip-flop, in pJ"""
    return case_simulated(FLOP, tmp_path_factory.mktemp("flop"))


def replay(simulated):
    """a stand-in for the check's simulation that gives each edge its energy from an earlier run"""
    return lambda found, work: energy.Result(found, simulated[(found.pin, "rise" if found.out_rise else "fall")])


def test_flop_arcs_read_from_the_case():
    edges = case_edges(FLOP)
    assert sorted(edges) == [("CLK", "fall"), ("CLK", "rise")]
    assert [edges[("CLK", edge)].table for edge in ("rise", "fall")] == [0.3942, 0.3903]
    for edge in edges.values():
        assert (edge.pin, edge.in_rise, edge.swing, edge.out_high) == ("CLK", True, 1.2, 1.2)
        assert (edge.window, edge.step) == (energy.LATCH_WINDOW, energy.LATCH_STEP)


@pytest.mark.parametrize("edge, data", [("rise", (0.0, 1.2)), ("fall", (1.2, 0.0))])
def test_flop_clock_edge_follows_a_write_of_the_opposite_state(edge, data):
    found = case_edges(FLOP)[("CLK", edge)]
    waves = dict(found.stimulus)
    clock = waves["CLK"]
    assert [volts for _, volts in clock] == [0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2]
    assert [volts for _, volts in waves["D"]] == [data[0], data[0], data[1]]
    written, closed, moved, opened = clock[1][0], clock[3][0], waves["D"][1][0], clock[5][0]
    assert (written, closed - written) == (energy.QUIET, energy.WRITE)
    assert (moved - closed, opened - closed) == (energy.HOLD, energy.WRITTEN)
    assert opened == found.start
    deck = energy.deck(found)
    assert f"meas tran initial find v(q) at={found.start:g}n" in deck and "vinput clk 0 pwl(" in deck


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, verdict", [(0.09, "pass"), (-0.09, "pass"), (0.11, "MISS"), (-0.11, "MISS")])
def test_flop_table_off_by_a_share(tmp_path, capsys, monkeypatch, flop_simulated, edge, share, verdict):
    # The edges keep their simulated energy, so only the table and the verdict change.
    monkeypatch.setattr(energy, "simulate", replay(flop_simulated))
    own  = flop_simulated[("CLK", edge)]
    path = case(tmp_path, FLOP, edit_first_value(FLOP_LIBERTY.read_text(), FLOP, f"{edge}_power",
                                                 own + share * abs(own)))
    assert check_case(tmp_path, FLOP, path) == (0 if verdict == "pass" else 1)
    assert case_verdicts(capsys.readouterr().out, FLOP)[("CLK-Q", edge)] == verdict


def test_flop_rise_and_fall_swapped_fails(tmp_path, capsys, monkeypatch, flop_simulated):
    monkeypatch.setattr(energy, "simulate", replay(flop_simulated))
    text  = edited(FLOP, 'rise_power (energy_2x2) { values ("0.3942', 'rise_power (energy_2x2) { values ("0.3503')
    path  = case(tmp_path, FLOP, text.replace('fall_power (energy_2x2) { values ("0.3903',
                                              'fall_power (energy_2x2) { values ("0.4342'))
    assert check_case(tmp_path, FLOP, path) == 1
    assert case_verdicts(capsys.readouterr().out, FLOP) == {("CLK-Q", "rise"): "MISS", ("CLK-Q", "fall"): "MISS"}


@pytest.mark.parametrize("old, new, message", [
    ('    ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }\n', "",
     "no ff group, though ocels/library.py gives LCRFF_X1 one"),
    ('clocked_on : "CLK";', 'clocked_on : "CLKB";', "ff clocked_on 'CLKB' names no single input pin of the cell"),
    ('clocked_on : "CLK";', 'clocked_on : "CLK &|";', "ff clocked_on 'CLK &|' is not Liberty"),
    ('next_state : "D";', 'next_state : "E";', "ff next_state 'E' names no input pin of the cell"),
    ('clocked_on : "CLK";\n      next_state : "D";', 'clocked_on : "D";\n      next_state : "CLK";',
     "is not the flip-flop of ocels/library.py"),
    ('clocked_on : "CLK";\n', "", "LCRFF_X1 ff: no clocked_on"),
    ("ff (IQ, IQN)", "ff (IQ)", "the ff group needs two state names, not 1"),
    ("    ff (IQ, IQN) {", '    latch (IQ, IQN) {\n      enable : "CLK";\n      data_in : "D";\n    }\n'
     "    ff (IQ, IQN) {", "a latch group, though ocels/library.py gives LCRFF_X1 none"),
    ('function : "IQ";', 'function : "D";', "function 'D' depends on more than IQ, IQN"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;",
     "timing_type falling_edge from CLK to Q is not understood"),
    ('      timing () {\n        related_pin : "CLK";\n        timing_sense',
     '      timing () {\n        related_pin : "D";\n        timing_type : combinational;\n      }\n'
     '      timing () {\n        related_pin : "CLK";\n        timing_sense',
     "timing_type combinational from D to Q is not understood"),
    ('internal_power () {\n        related_pin : "CLK";', 'internal_power_gone () {\n        related_pin : "CLK";',
     "the arc CLK to Q has no internal_power"),
    ('related_pin : "CLK";\n        rise_power', 'related_pin : "D";\n        rise_power',
     "the arc CLK to Q has no internal_power"),
    ('related_pin : "CLK";\n        rise_power', 'related_pin : "CLK";\n        when : "!D";\n        rise_power',
     "side states are not simulated by this check"),
    ('values ("0.3903, 0.3902", "0.3900, 0.3899")', 'values ("0.3903, 0.3902", "0.3900")',
     "3 values for an index of 2 x 2"),
    ('values ("0.3942, 0.3944"', 'values ("0.39o2, 0.3944"', "'0.39o2' is not a number"),
])
def test_flop_case_garbled_fails(tmp_path, capsys, old, new, message):
    assert message in case_failure(tmp_path, capsys, FLOP, case(tmp_path, FLOP, edited(FLOP, old, new)))


def test_flop_with_a_second_internal_power_from_data_fails(tmp_path, capsys):
    text = edited(FLOP, '      internal_power () {\n        related_pin : "CLK";',
                  '      internal_power () {\n        related_pin : "D";\n'
                  '        rise_power (energy_2x2) { values ("0, 0", "0, 0"); }\n'
                  '        fall_power (energy_2x2) { values ("0, 0", "0, 0"); }\n      }\n'
                  '      internal_power () {\n        related_pin : "CLK";')
    assert "D is not the flip-flop's clock" in case_failure(tmp_path, capsys, FLOP, case(tmp_path, FLOP, text))


def test_latch_and_ff_groups_together_fail(tmp_path):
    # A cell outside the cell list is judged by its groups alone.
    latch = '    latch (IQ, IQN) {\n      enable : "CLK";\n      data_in : "D";\n    }\n'
    text  = edited(FLOP, "    ff (IQ, IQN) {", latch + "    ff (IQ, IQN) {")
    text  = text.replace("cell (LCRFF_X1)", "cell (FLOP_X9)")
    with pytest.raises(EnergyError, match="both a latch and an ff group"):
        energy.library_edges(case(tmp_path, FLOP, text), FLOP_NETLIST, energy.read_corners(), ["FLOP_X9"], False)


# ------------------------------------------------------------------------------
# latch and flip-flop
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, arcs", [(LATCH, ["D-Q", "CLK-Q"]), (FLOP, ["CLK-Q"])])
def test_clocked_case_passes(tmp_path, capsys, cell, arcs):
    passed = {(arc, edge): "pass" for arc in arcs for edge in ("rise", "fall")}
    assert check_case(tmp_path, cell) == 0
    assert case_verdicts(capsys.readouterr().out, cell) == passed


@pytest.mark.parametrize("cell, wait", [(LATCH, "CLOSED"), (FLOP, "WRITTEN")])
def test_clocked_before_it_has_settled_fails(tmp_path, capsys, monkeypatch, cell, wait):
    monkeypatch.setattr(energy, wait, 3.0)
    assert "still deliver energy at the start of the window" in case_failure(tmp_path, capsys, cell)


# At typ the latch's Q falls about 12 ns after CLK and its held node reaches the
# rail some 25 ns later. The flip-flop's Q falls some 8 ns after CLK.
@pytest.mark.parametrize("cell, window, message", [
    (LATCH, 8.0,  "Q ends at"),
    (LATCH, 30.0, "still deliver energy at the end of the window"),
    (FLOP,  5.0,  "Q ends at"),
])
def test_clocked_window_too_short_to_settle_fails(tmp_path, capsys, monkeypatch, cell, window, message):
    monkeypatch.setattr(energy, "LATCH_WINDOW", window)
    assert message in case_failure(tmp_path, capsys, cell)


@pytest.mark.parametrize("cell", [LATCH, FLOP])
def test_clocked_netlist_missing_fails(tmp_path, capsys, cell):
    assert check(tmp_path, SCHEMATIC_CASES[cell][0], cells=[cell], netlists=tmp_path) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
