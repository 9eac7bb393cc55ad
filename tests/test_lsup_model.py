# ------------------------------------------------------------------------------
# test_lsup_model.py    LSUP_XC_X1 Verilog model under Icarus
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from clocked_model import simulate
from ocels.views import verilog

ROOT    = Path(__file__).resolve().parents[1]
MODEL   = ROOT / "cells" / "LSUP_XC_X1" / "LSUP_XC_X1.v"
LIBERTY = ROOT / "tests" / "cases" / "level_shifter.lib"

# Each step sets VDD, VDDH, VSS and A, waits 5 ns and prints Y under its label.
STEPS = [
    ("powered_low",        "1", "1", "0", "0"),
    ("powered_high",       "1", "1", "0", "1"),
    ("held_high",          "0", "1", "0", "1"),
    ("held_high_a_low",    "0", "1", "0", "0"),
    ("held_high_vdd_z",    "z", "1", "0", "0"),
    ("held_high_vdd_x",    "x", "1", "0", "1"),
    ("restored_low",       "1", "1", "0", "0"),
    ("held_low",           "0", "1", "0", "0"),
    ("held_low_a_high",    "0", "1", "0", "1"),
    ("restored_high",      "1", "1", "0", "1"),
    ("vddh_off",           "1", "0", "0", "1"),
    ("vddh_z",             "1", "z", "0", "0"),
    ("vddh_back_vdd_off",  "0", "1", "0", "1"),
    ("both_back",          "1", "1", "0", "1"),
    ("vss_high",           "1", "1", "1", "0"),
    ("vss_back",           "1", "1", "0", "0"),
]
EXPECTED = {
    "powered_low":       "0",
    "powered_high":      "1",
    "held_high":         "1",
    "held_high_a_low":   "1",
    "held_high_vdd_z":   "1",
    "held_high_vdd_x":   "1",
    "restored_low":      "0",
    "held_low":          "0",
    "held_low_a_high":   "0",
    "restored_high":     "1",
    "vddh_off":          "x",
    "vddh_z":            "x",
    "vddh_back_vdd_off": "x",
    "both_back":         "1",
    "vss_high":          "x",
    "vss_back":          "0",
}


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def bench(steps):
    lines = ["`timescale 1ns / 1ps",
             "module bench;",
             "  reg a, vdd_level, vddh_level, vss_level;",
             "  wire vdd = vdd_level, vddh = vddh_level, vss = vss_level;",
             "  wire y;",
             "  LSUP_XC_X1 dut (.A(a), .Y(y), .VDD(vdd), .VDDH(vddh), .VSS(vss));",
             "  initial begin"]
    for label, vdd, vddh, vss, a in steps:
        lines += [f"    vdd_level = 1'b{vdd}; vddh_level = 1'b{vddh}; vss_level = 1'b{vss}; a = 1'b{a};",
                  f'    #5 $display("{label} %b", y);']
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# function
# ------------------------------------------------------------------------------
def test_model_follows_holds_and_loses(tmp_path):
    assert simulate(tmp_path, MODEL, bench(STEPS)) == EXPECTED


@pytest.mark.parametrize("level", ["0", "1"])
def test_value_written_before_vdd_falls_is_held(tmp_path, level):
    other = "1" if level == "0" else "0"
    steps = [("written", "1", "1", "0", level), ("vdd_off", "0", "1", "0", level),
             ("a_moved", "0", "1", "0", other)]
    assert simulate(tmp_path, MODEL, bench(steps)) == {"written": level, "vdd_off": level, "a_moved": level}


def test_vddh_up_alone_gives_x(tmp_path):
    steps = [("vddh_only", "0", "1", "0", "1")]
    assert simulate(tmp_path, MODEL, bench(steps)) == {"vddh_only": "x"}


# ------------------------------------------------------------------------------
# generated delays
# ------------------------------------------------------------------------------
def test_generated_specify_block():
    lines = [line.strip() for line in verilog.generate("LSUP_XC_X1", LIBERTY, MODEL).splitlines()]
    assert "(A => Y) = (0.2001, 0.5329);" in lines
    assert lines.index("endspecify") == lines.index("endmodule") - 1


def test_generated_delays_apply(tmp_path):
    model = verilog.write("LSUP_XC_X1", LIBERTY, MODEL, tmp_path / "LSUP_XC_X1.v")
    text = "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        "  reg a = 0;",
        "  wire vdd = 1'b1, vddh = 1'b1, vss = 1'b0;",
        "  wire y;",
        "  LSUP_XC_X1 dut (.A(a), .Y(y), .VDD(vdd), .VDDH(vddh), .VSS(vss));",
        "  initial begin",
        "    #5 a = 1;",
        '    #0.19 $display("rise_early %b", y);',
        '    #0.02 $display("rise_late %b", y);',
        "    #5 a = 0;",
        '    #0.52 $display("fall_early %b", y);',
        '    #0.02 $display("fall_late %b", y);',
        "    $finish;",
        "  end",
        "endmodule",
        ""])
    found = simulate(tmp_path, model, text, "-gspecify")
    assert found == {"rise_early": "0", "rise_late": "1", "fall_early": "1", "fall_late": "0"}
