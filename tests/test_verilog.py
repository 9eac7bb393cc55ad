# ------------------------------------------------------------------------------
# test_verilog.py    Verilog model specify blocks from Liberty
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from ocels.views import verilog
from ocels.views.verilog import VerilogError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
LIBERTY  = CASES / "two_arcs.lib"
INVERTER = ROOT / "cells" / "INV_X1" / "INV_X1.v"
TIE      = ROOT / "cells" / "TIEHI_X1" / "TIEHI_X1.v"
LATCH    = CASES / "lsup_lo_x1.lib"
LATCH_V  = ROOT / "cells" / "LSUP_LO_X1" / "LSUP_LO_X1.v"
FLOP     = CASES / "lcrff_x1.lib"
FLOP_V   = CASES / "lcrff_x1.v"

ONE_TABLE = """library (one_table) {
  time_unit : "1ns";
  cell (INV_X1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.05"); }
      }
    }
  }
}
"""


def specify_lines(text):
    return [line.strip() for line in text.splitlines() if "=>" in line or "*>" in line]


def check_lines(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith("$")]


def latch_variant(tmp_path, old, new):
    text = LATCH.read_text()
    assert old in text
    path = tmp_path / "lsup_lo_x1_variant.lib"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# delays
# ------------------------------------------------------------------------------
def test_negative_unate_middle_values():
    assert specify_lines(verilog.generate("INV_X1", LIBERTY, INVERTER)) == ["(A => Y) = (0.1235, 0.0987);"]


def test_non_unate_full_path():
    found = verilog.arcs(verilog.read_library(LIBERTY), "XOR_X1")
    assert found == [("A", "*>", "Y", 0.22, 0.32), ("B", "*>", "Y", 0.2345, 0.3456)]


def test_label_names_the_file_only():
    labels = [line for line in verilog.generate("INV_X1", LIBERTY, INVERTER).splitlines() if "//" in line]
    assert labels[-1].strip() == "// delays generated from two_arcs.lib by ocels.views.verilog"


def test_block_before_endmodule():
    lines = verilog.generate("INV_X1", LIBERTY, INVERTER).splitlines()
    assert lines.index("  endspecify") == lines.index("endmodule") - 1


# ------------------------------------------------------------------------------
# latch
# ------------------------------------------------------------------------------
def test_latch_paths():
    text = verilog.generate("LSUP_LO_X1", LATCH, LATCH_V)
    assert specify_lines(text) == ["(D => Q) = (0.8841, 14.13);", "(posedge CLK => (Q +: D)) = (0.6581, 13.25);"]


def test_latch_checks_take_the_middle_of_the_greater_edge():
    text = verilog.generate("LSUP_LO_X1", LATCH, LATCH_V)
    assert check_lines(text)[:2] == ["$setup(D, negedge CLK, 6.473);", "$hold(negedge CLK, D, -0.746);"]


def test_latch_width_takes_the_middle_of_its_table():
    text = verilog.generate("LSUP_LO_X1", LATCH, LATCH_V)
    assert check_lines(text)[2:] == ["$width(posedge CLK, 5.703);"]


@pytest.mark.parametrize("tables, lines", [
    ("fall_constraint (pulse_width_3) {\n          values (\"5.1, 5.703, 6.2\");\n        }",
     ["$width(negedge CLK, 5.703);"]),
    ("rise_constraint (pulse_width_3) {\n          values (\"5.1, 5.703, 6.2\");\n        }\n"
     "        fall_constraint (pulse_width_3) {\n          values (\"0.4, 0.5, 0.6\");\n        }",
     ["$width(posedge CLK, 5.703);", "$width(negedge CLK, 0.5);"]),
])
def test_width_of_each_pulse_level(tmp_path, tables, lines):
    path = latch_variant(tmp_path, "rise_constraint (pulse_width_3) {\n          values (\"5.1, 5.703, 6.2\");\n"
                                   "        }", tables)
    found = check_lines(verilog.generate("LSUP_LO_X1", path, LATCH_V))
    assert [line for line in found if line.startswith("$width")] == lines


@pytest.mark.parametrize("rise, fall, limit", [("6.9", "6.473", 6.9), ("-6.472", "-0.5", -0.5)])
def test_check_limit_is_the_greater_in_either_order(tmp_path, rise, fall, limit):
    path = latch_variant(tmp_path, '"4.33, 4.807, 5.39"', f'"4.33, {rise}, 5.39"')
    path.write_text(path.read_text().replace('"5.99, 6.473, 6.86"', f'"5.99, {fall}, 6.86"'))
    [(task, data, clock, found)] = [check for check in verilog.checks(verilog.read_library(path), "LSUP_LO_X1")
                                    if check[0] == "$setup"]
    assert (task, data, clock) == ("$setup", "D", "negedge CLK")
    assert found == pytest.approx(limit)


def test_inverted_latch_output_is_a_negative_edge_path(tmp_path):
    path = latch_variant(tmp_path, 'function : "IQ";', 'function : "IQN";')
    found = verilog.arcs(verilog.read_library(path), "LSUP_LO_X1")
    assert found[1][:3] == ("posedge CLK", "=>", "(Q -: D)")


def test_rising_setup_of_a_scalar_table():
    assert verilog.checks(verilog.read_library(LIBERTY), "LATCH_X1") == [("$setup", "D", "posedge G", 0.05)]


def test_latch_model_compiles(tmp_path):
    model = verilog.write("LSUP_LO_X1", LATCH, LATCH_V, tmp_path / "LSUP_LO_X1.v")
    run = subprocess.run(["iverilog", "-o", "/dev/null", str(model)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_latch_block_is_replaced(tmp_path):
    first = verilog.write("LSUP_LO_X1", LATCH, LATCH_V, tmp_path / "first" / "LSUP_LO_X1.v")
    second = verilog.write("LSUP_LO_X1", LATCH, first, tmp_path / "second" / "LSUP_LO_X1.v")
    assert second.read_text() == first.read_text()
    assert second.read_text().count("specify") == 2


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_falling;", "timing_type : recovery_falling;", "timing_type recovery_falling is not handled"),
    ("    latch (IQ, IQN) {\n      enable : \"CLK\";\n      data_in : \"D\";\n    }\n", "",
     "an edge arc needs one latch or ff group, the cell has 0"),
    ('function : "IQ";', 'function : "D";', "function 'D' is not a state of the latch"),
    ('      data_in : "D";\n', "", "the latch group needs two state names and data_in"),
    ("        fall_constraint (constraint_3x3) {\n          values (\"5.92", "        fall_power (constraint_3x3) {\n"
     "          values (\"5.92", "0 fall_constraint tables, one is needed"),
    ('"5.99, 6.473, 6.86"', '"5.99, 6.473"', "8 values for an index of 3 x 3"),
    ('"5.99, 6.473, 6.86"', '"5.99, 6.4x3, 6.86"', "a table entry is not a number"),
])
def test_refused_latches(tmp_path, old, new, message):
    with pytest.raises(VerilogError, match=message):
        verilog.generate("LSUP_LO_X1", latch_variant(tmp_path, old, new), LATCH_V)


@pytest.mark.parametrize("old, new, message", [
    ('related_pin : "CLK";\n        timing_type : min_pulse_width;', 'related_pin : "D";\n        timing_type : '
     'min_pulse_width;', "a pulse width of CLK against D is not handled"),
    ("rise_constraint (pulse_width_3)", "rise_power (pulse_width_3)",
     "a min_pulse_width group needs a rise_constraint or fall_constraint table"),
    ('"5.1, 5.703, 6.2"', '"5.1, 5.703"', "2 values for an index of 1 x 3"),
    ('"5.1, 5.703, 6.2"', '"5.1, 5.7o3, 6.2"', "a table entry is not a number"),
    ("lu_table_template (pulse_width_3)", "lu_table_template (width_3)", "values for an index of 1 x 1"),
])
def test_refused_widths(tmp_path, old, new, message):
    with pytest.raises(VerilogError, match=message):
        verilog.generate("LSUP_LO_X1", latch_variant(tmp_path, old, new), LATCH_V)


def test_repeated_width_is_refused(tmp_path):
    group = ('      timing () {\n        related_pin : "CLK";\n        timing_type : min_pulse_width;\n'
             '        rise_constraint (pulse_width_3) {\n          values ("5.1, 5.703, 6.2");\n        }\n      }\n')
    path = latch_variant(tmp_path, group, group + group)
    with pytest.raises(VerilogError, match="more than one min_pulse_width group"):
        verilog.generate("LSUP_LO_X1", path, LATCH_V)


def test_repeated_check_is_refused(tmp_path):
    path = latch_variant(tmp_path, "timing_type : hold_falling;", "timing_type : setup_falling;")
    with pytest.raises(VerilogError, match="more than one setup_falling check against CLK"):
        verilog.generate("LSUP_LO_X1", path, LATCH_V)


# ------------------------------------------------------------------------------
# flip-flop
# ------------------------------------------------------------------------------
def flop_variant(tmp_path, old, new):
    text = FLOP.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "lcrff_x1_variant.lib"
    path.write_text(text.replace(old, new))
    return path


def test_flop_block_replaces_the_placeholder():
    lines = verilog.generate("LCRFF_X1", FLOP, FLOP_V).splitlines()
    start = lines.index("  specify")
    assert lines[start - 2:lines.index("  endspecify") + 1] == [
        "",
        "  // delays generated from lcrff_x1.lib by ocels.views.verilog",
        "  specify",
        "    (posedge CLK => (Q +: D)) = (1.233, 9.314);",
        "    $setup(D, posedge CLK, 0.1035);",
        "    $hold(posedge CLK, D, 0.0039);",
        "    $width(posedge CLK, 4.84);",
        "  endspecify",
    ]
    assert "placeholder" not in "\n".join(lines) and lines.count("  specify") == 1


@pytest.mark.parametrize("rise, fall, limit", [("0.1035", "-0.002", 0.1035), ("-0.002", "0.1035", 0.1035),
                                               ("-0.30", "-0.1016", -0.1016)])
def test_flop_check_takes_the_greater_edge_in_either_order(tmp_path, rise, fall, limit):
    path = flop_variant(tmp_path, '"0.084, -0.002, -0.2266"', f'"0.084, {rise}, -0.2266"')
    path.write_text(path.read_text().replace('"0.1641, 0.1035, 0.0254"', f'"0.1641, {fall}, 0.0254"'))
    [setup] = [check for check in verilog.checks(verilog.read_library(path), "LCRFF_X1") if check[0] == "$setup"]
    assert setup[:3] == ("$setup", "D", "posedge CLK")
    assert setup[3] == pytest.approx(limit)


def test_flop_on_a_falling_clock_and_inverted_output(tmp_path):
    path = flop_variant(tmp_path, "timing_type : rising_edge;", "timing_type : falling_edge;")
    path.write_text(path.read_text().replace('function : "IQ";', 'function : "!IQ";'))
    [arc] = verilog.arcs(verilog.read_library(path), "LCRFF_X1")
    assert arc == ("negedge CLK", "=>", "(Q -: D)", 1.2332, 9.3144)


def test_flop_model_compiles(tmp_path):
    model = verilog.write("LCRFF_X1", FLOP, FLOP_V, tmp_path / "LCRFF_X1.v")
    run = subprocess.run(["iverilog", "-o", "/dev/null", str(model)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_flop_block_is_replaced_again(tmp_path):
    first  = verilog.write("LCRFF_X1", FLOP, FLOP_V, tmp_path / "first" / "LCRFF_X1.v")
    second = verilog.write("LCRFF_X1", FLOP, first, tmp_path / "second" / "LCRFF_X1.v")
    assert second.read_text() == first.read_text()


@pytest.mark.parametrize("old, new, message", [
    ('    ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }\n', "",
     "an edge arc needs one latch or ff group, the cell has 0"),
    ("    ff (IQ, IQN) {", '    latch (IQ, IQN) {\n      enable : "CLK";\n      data_in : "D";\n    }\n'
     "    ff (IQ, IQN) {", "an edge arc needs one latch or ff group, the cell has 2"),
    ('      next_state : "D";\n', "", "the ff group needs two state names and next_state"),
    ("ff (IQ, IQN)", "ff (IQ)", "the ff group needs two state names and next_state"),
    ('function : "IQ";', 'function : "D";', "function 'D' is not a state of the ff"),
    ("timing_type : hold_rising;", "timing_type : removal_rising;", "timing_type removal_rising is not handled"),
    ('"8.43, 8.82, 9.3144, 9.981, 10.89"', '"8.43, 8.82, 9.3144, 9.981"', "24 values for an index of 5 x 5"),
    ('"8.43, 8.82, 9.3144, 9.981, 10.89"', '"8.43, 8.82, 9.31x4, 9.981, 10.89"', "a table entry is not a number"),
    ('"0.1641, 0.1035, 0.0254"', '"0.1641, 0.1035"', "8 values for an index of 3 x 3"),
    ('"4.805, 4.84, 5.066"', '"4.805, 4.8o, 5.066"', "a table entry is not a number"),
])
def test_refused_flops(tmp_path, old, new, message):
    with pytest.raises(VerilogError, match=message):
        verilog.generate("LCRFF_X1", flop_variant(tmp_path, old, new), FLOP_V)


def test_flop_model_missing_fails(tmp_path):
    with pytest.raises(VerilogError, match="cannot read the Verilog model"):
        verilog.generate("LCRFF_X1", FLOP, tmp_path / "LCRFF_X1.v")


@pytest.mark.parametrize("cell", ["INV_X1", "BUF_X2", "TIEHI_X1", "LSUP_XC_X1", "LSUP_LO_X1"])
def test_committed_models_come_out_the_same(cell):
    model = ROOT / "cells" / cell / f"{cell}.v"
    assert verilog.generate(cell, ROOT / "lib" / "ocels_typ_1p20V_3p30V_25C.lib", model) == model.read_text()


# ------------------------------------------------------------------------------
# rebuilt model
# ------------------------------------------------------------------------------
def test_idempotent(tmp_path):
    first = verilog.write("INV_X1", LIBERTY, INVERTER, tmp_path / "first" / "INV_X1.v")
    second = verilog.write("INV_X1", LIBERTY, first, tmp_path / "second" / "INV_X1.v")
    assert second.read_text() == first.read_text()


def test_no_arcs_unchanged():
    assert verilog.generate("TIEHI_X1", LIBERTY, TIE) == TIE.read_text()


def test_stale_block_removed(tmp_path):
    stale = tmp_path / "TIEHI_X1.v"
    stale.write_text(verilog.generate("INV_X1", LIBERTY, TIE))
    assert "specify" in stale.read_text()
    assert verilog.generate("TIEHI_X1", LIBERTY, stale) == TIE.read_text()


def test_iverilog_compiles(tmp_path):
    model = verilog.write("INV_X1", LIBERTY, INVERTER, tmp_path / "INV_X1.v")
    run = subprocess.run(["iverilog", "-o", "/dev/null", str(model)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


# ------------------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, message", [
    ("NAND2_X1", "NAND2_X1: not in the Liberty file"),
    ("SHORT_X1", "14 values for an index of 5 x 5"),
])
def test_refused_cells(cell, message):
    with pytest.raises(VerilogError, match=message):
        verilog.generate(cell, LIBERTY, INVERTER)


def test_missing_cell_fall(tmp_path):
    liberty = tmp_path / "one_table.lib"
    liberty.write_text(ONE_TABLE)
    with pytest.raises(VerilogError, match="0 cell_fall tables"):
        verilog.generate("INV_X1", liberty, INVERTER)


def test_garbled_liberty(tmp_path):
    liberty = tmp_path / "garbled.lib"
    liberty.write_text(LIBERTY.read_text()[:900].replace("{", "(", 3))
    with pytest.raises(VerilogError, match="cannot parse the Liberty file"):
        verilog.generate("INV_X1", liberty, INVERTER)


def test_missing_liberty(tmp_path):
    with pytest.raises(VerilogError, match="cannot read the Liberty file"):
        verilog.generate("INV_X1", tmp_path / "none.lib", INVERTER)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def command(tmp_path, cell):
    return subprocess.run([sys.executable, "-m", "ocels.views.verilog", cell, "--liberty", str(LIBERTY),
                           "--model", str(INVERTER), "--out", str(tmp_path / f"{cell}.v")],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes(tmp_path):
    run = command(tmp_path, "INV_X1")
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "INV_X1.v").read_text() == verilog.generate("INV_X1", LIBERTY, INVERTER)


def test_command_error_line(tmp_path):
    run = command(tmp_path, "SHORT_X1")
    assert run.returncode == 1
    assert run.stderr.count("\n") == 1 and "14 values" in run.stderr
