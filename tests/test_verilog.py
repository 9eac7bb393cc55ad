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
    ("LATCH_X1", "LATCH_X1 pin D: timing_type setup_rising is not handled"),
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
    run = command(tmp_path, "LATCH_X1")
    assert run.returncode == 1
    assert run.stderr.count("\n") == 1 and "setup_rising" in run.stderr
