# ------------------------------------------------------------------------------
# test_lcrff_model.py    LCRFF_X1 Verilog model under Icarus
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

import clocked_model

from ocels.views import verilog

ROOT    = Path(__file__).resolve().parents[1]
MODEL   = ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.v"
LIBERTY = ROOT / "tests" / "cases" / "lcrff_x1_specify.lib"
NUMBER  = re.compile(r"-?\d+(\.\d*)?(e-?\d+)?")

# Each step sets VDD, VDDH, VSS, CLK and D, waits 40 ns and prints Q under its label.
STEPS = [
    ("unwritten",          "1", "1", "0", "0", "1"),
    ("rise_d_high",        "1", "1", "0", "1", "1"),
    ("high_d_low",         "1", "1", "0", "1", "0"),
    ("fall_d_low",         "1", "1", "0", "0", "0"),
    ("low_d_high",         "1", "1", "0", "0", "1"),
    ("low_d_low",          "1", "1", "0", "0", "0"),
    ("rise_d_low",         "1", "1", "0", "1", "0"),
    ("fall_d_high",        "1", "1", "0", "0", "1"),
    ("vdd_off",            "0", "1", "0", "0", "1"),
    ("vdd_off_clk_high",   "0", "1", "0", "1", "1"),
    ("vdd_off_clk_low",    "0", "1", "0", "0", "1"),
    ("vdd_back",           "1", "1", "0", "0", "1"),
    ("vdd_z",              "z", "1", "0", "0", "1"),
    ("vdd_x",              "x", "1", "0", "0", "1"),
    ("vdd_back_again",     "1", "1", "0", "0", "0"),
    ("clk_x_d_same",       "1", "1", "0", "x", "0"),
    ("clk_x_d_other",      "1", "1", "0", "x", "1"),
    ("low_after_clk_x",    "1", "1", "0", "0", "1"),
    ("rise_after_clk_x",   "1", "1", "0", "1", "1"),
    ("vdd_off_high",       "0", "1", "0", "1", "0"),
    ("vdd_back_high",      "1", "1", "0", "1", "0"),
    ("low_after_vdd_high", "1", "1", "0", "0", "0"),
    ("rise_after_vdd",     "1", "1", "0", "1", "0"),
    ("low_before_vddh",    "1", "1", "0", "0", "1"),
    ("rise_before_vddh",   "1", "1", "0", "1", "1"),
    ("vddh_off",           "1", "0", "0", "1", "1"),
    ("vddh_back_high",     "1", "1", "0", "1", "1"),
    ("vddh_off_low",       "1", "0", "0", "0", "0"),
    ("vddh_back_low",      "1", "1", "0", "0", "0"),
    ("rise_after_vddh",    "1", "1", "0", "1", "0"),
    ("vss_high",           "1", "1", "1", "1", "1"),
    ("vss_back_high",      "1", "1", "0", "1", "1"),
    ("low_after_vss",      "1", "1", "0", "0", "1"),
    ("rise_after_vss",     "1", "1", "0", "1", "1"),
]
EXPECTED = {
    "unwritten":          "x",
    "rise_d_high":        "1",
    "high_d_low":         "1",
    "fall_d_low":         "1",
    "low_d_high":         "1",
    "low_d_low":          "1",
    "rise_d_low":         "0",
    "fall_d_high":        "0",
    "vdd_off":            "x",
    "vdd_off_clk_high":   "x",
    "vdd_off_clk_low":    "x",
    "vdd_back":           "0",
    "vdd_z":              "x",
    "vdd_x":              "x",
    "vdd_back_again":     "0",
    "clk_x_d_same":       "0",
    "clk_x_d_other":      "x",
    "low_after_clk_x":    "x",
    "rise_after_clk_x":   "1",
    "vdd_off_high":       "x",
    "vdd_back_high":      "x",
    "low_after_vdd_high": "x",
    "rise_after_vdd":     "0",
    "low_before_vddh":    "0",
    "rise_before_vddh":   "1",
    "vddh_off":           "x",
    "vddh_back_high":     "1",
    "vddh_off_low":       "x",
    "vddh_back_low":      "x",
    "rise_after_vddh":    "0",
    "vss_high":           "x",
    "vss_back_high":      "x",
    "low_after_vss":      "x",
    "rise_after_vss":     "1",
}

# the line set that ocels.views.verilog writes for a flip-flop, numbers as #
SPECIFY = ["(posedge CLK => (Q +: D)) = (#, #);",
           "$setup(D, posedge CLK, #);",
           "$hold(posedge CLK, D, #);",
           "$width(posedge CLK, #);"]


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def bench(steps, wait=40):
    return clocked_model.bench("LCRFF_X1", steps, wait)


def simulate(tmp_path, text, *options, model=MODEL):
    return clocked_model.simulate(tmp_path, model, text, *options)


def specify_block(text):
    """the lines between specify and endspecify, numbers replaced by #"""
    lines = [line.strip() for line in text.splitlines()]
    start, end = lines.index("specify"), lines.index("endspecify")
    return [NUMBER.sub("#", line) for line in lines[start + 1:end]]


# ------------------------------------------------------------------------------
# function
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("options", [(), ("-gspecify",)], ids=["plain", "specify"])
def test_model_loads_holds_and_loses(tmp_path, options):
    assert simulate(tmp_path, bench(STEPS), *options) == EXPECTED


@pytest.mark.parametrize("level", ["0", "1"])
def test_retention_sequence_gives_the_written_value(tmp_path, level):
    other = "1" if level == "0" else "0"
    steps = [("loaded",   "1", "1", "0", "0", level), ("written",  "1", "1", "0", "1", level),
             ("closed",   "1", "1", "0", "0", level), ("d_other",  "1", "1", "0", "0", other),
             ("vdd_off",  "0", "1", "0", "0", other), ("vdd_back", "1", "1", "0", "0", other),
             ("next",     "1", "1", "0", "1", other)]
    found = simulate(tmp_path, bench(steps))
    assert found == {"loaded": "x", "written": level, "closed": level, "d_other": level,
                     "vdd_off": "x", "vdd_back": level, "next": other}


def test_vddh_up_alone_gives_x(tmp_path):
    steps = [("vddh_only", "0", "1", "0", "0", "1"), ("vdd_up", "1", "1", "0", "0", "1")]
    assert simulate(tmp_path, bench(steps)) == {"vddh_only": "x", "vdd_up": "x"}


def test_planted_follower_fails_the_retention_steps(tmp_path):
    """a model whose Q follows D, which the steps above must tell apart"""
    follower = tmp_path / "follower.v"
    follower.write_text(MODEL.read_text().replace("assign Q = core ? state : 1'bx;", "assign Q = core ? D : 1'bx;"))
    assert follower.read_text() != MODEL.read_text()
    found = simulate(tmp_path, bench(STEPS), model=follower)
    assert found["vdd_back"] != EXPECTED["vdd_back"]


# ------------------------------------------------------------------------------
# specify block
# ------------------------------------------------------------------------------
def test_specify_block_is_the_generators_line_set():
    assert specify_block(MODEL.read_text()) == SPECIFY


def test_generator_strips_the_block_and_its_label():
    lines = verilog.strip_specify(MODEL.read_text().splitlines(keepends=True), MODEL)
    text = "".join(lines)
    assert "specify" not in text and "ocels.views.verilog" not in text
    assert [line.strip() for line in lines[-3:]] == ["assign Q = core ? state : 1'bx;", "endmodule", "`endcelldefine"]


def test_generator_writes_the_block_from_liberty(tmp_path):
    out = tmp_path / "LCRFF_X1.v"
    verilog.write("LCRFF_X1", LIBERTY, MODEL, out)
    text = out.read_text()
    assert specify_block(text) == SPECIFY
    assert [line.strip() for line in text.splitlines() if line.strip().startswith(("(", "$"))] == [
        "(posedge CLK => (Q +: D)) = (0.4115, 0.3655);",
        "$setup(D, posedge CLK, 0.1642);",
        "$hold(posedge CLK, D, -0.0415);",
        "$width(posedge CLK, 0.3108);"]
    assert text.count("// delays generated from lcrff_x1_specify.lib by ocels.views.verilog") == 1
    assert "placeholder" not in text
    assert simulate(tmp_path, bench(STEPS), "-gspecify", model=out) == EXPECTED
