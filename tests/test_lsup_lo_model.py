# ------------------------------------------------------------------------------
# test_lsup_lo_model.py    LSUP_LO_X1 Verilog model under Icarus
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

import clocked_model

ROOT  = Path(__file__).resolve().parents[1]
MODEL = ROOT / "cells" / "LSUP_LO_X1" / "LSUP_LO_X1.v"
PATH  = re.compile(r"^\s*\((\w+ )?(\w+) => \(?Q[^)]*\)?\) = \(([\d.]+), ([\d.]+)\);", re.M)

# Each step sets VDD, VDDH, VSS, CLK and D, waits 40 ns and prints Q under its label.
STEPS = [
    ("open_low",           "1", "1", "0", "1", "0"),
    ("open_high",          "1", "1", "0", "1", "1"),
    ("closed_high",        "1", "1", "0", "0", "1"),
    ("closed_high_d_low",  "1", "1", "0", "0", "0"),
    ("vdd_off",            "0", "1", "0", "0", "0"),
    ("vdd_off_clk_high",   "0", "1", "0", "1", "0"),
    ("vdd_z",              "z", "1", "0", "0", "0"),
    ("vdd_x",              "x", "1", "0", "0", "0"),
    ("vdd_back",           "1", "1", "0", "0", "0"),
    ("clk_x_d_same",       "1", "1", "0", "x", "1"),
    ("clk_x_d_other",      "1", "1", "0", "x", "0"),
    ("open_again",         "1", "1", "0", "1", "0"),
    ("closed_low_d_high",  "1", "1", "0", "0", "1"),
    ("vddh_off",           "1", "0", "0", "0", "1"),
    ("vddh_back_closed",   "1", "1", "0", "0", "1"),
    ("written_again",      "1", "1", "0", "1", "1"),
    ("vss_high",           "1", "1", "1", "1", "1"),
    ("vss_back",           "1", "1", "0", "1", "0"),
]
EXPECTED = {
    "open_low":          "0",
    "open_high":         "1",
    "closed_high":       "1",
    "closed_high_d_low": "1",
    "vdd_off":           "1",
    "vdd_off_clk_high":  "1",
    "vdd_z":             "1",
    "vdd_x":             "1",
    "vdd_back":          "1",
    "clk_x_d_same":      "1",
    "clk_x_d_other":     "x",
    "open_again":        "0",
    "closed_low_d_high": "0",
    "vddh_off":          "x",
    "vddh_back_closed":  "x",
    "written_again":     "1",
    "vss_high":          "x",
    "vss_back":          "0",
}


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def bench(steps, wait=40):
    return clocked_model.bench("LSUP_LO_X1", steps, wait)


def simulate(tmp_path, text, *options):
    return clocked_model.simulate(tmp_path, MODEL, text, *options)


def delays():
    """the committed specify block's paths, by source, as (rise, fall) in ns"""
    return {source: (float(rise), float(fall)) for _, source, rise, fall in PATH.findall(MODEL.read_text())}


# ------------------------------------------------------------------------------
# function
# ------------------------------------------------------------------------------
def test_model_follows_holds_and_loses(tmp_path):
    assert simulate(tmp_path, bench(STEPS)) == EXPECTED


@pytest.mark.parametrize("level", ["0", "1"])
def test_value_latched_before_vdd_falls_is_held(tmp_path, level):
    other = "1" if level == "0" else "0"
    steps = [("written", "1", "1", "0", "1", level), ("closed", "1", "1", "0", "0", level),
             ("vdd_off", "0", "1", "0", "0", other), ("vdd_back", "1", "1", "0", "0", other)]
    found = simulate(tmp_path, bench(steps))
    assert found == {"written": level, "closed": level, "vdd_off": level, "vdd_back": level}


def test_vddh_up_alone_gives_x(tmp_path):
    steps = [("vddh_only", "0", "1", "0", "0", "1")]
    assert simulate(tmp_path, bench(steps)) == {"vddh_only": "x"}


# ------------------------------------------------------------------------------
# committed delays
# ------------------------------------------------------------------------------
def test_specify_block_holds_both_paths():
    found = delays()
    assert set(found) == {"D", "CLK"}
    for rise, fall in found.values():
        assert 0 < rise < fall


def timed(tmp_path, steps):
    """the bench of a powered cell that runs the given lines and prints Q under their labels"""
    text = "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        "  reg clk = 1, d = 0;",
        "  wire vdd = 1'b1, vddh = 1'b1, vss = 1'b0;",
        "  wire q;",
        "  LSUP_LO_X1 dut (.D(d), .CLK(clk), .Q(q), .VDD(vdd), .VDDH(vddh), .VSS(vss));",
        "  initial begin",
        *steps,
        "    $finish;",
        "  end",
        "endmodule",
        ""])
    return simulate(tmp_path, text, "-gspecify")


def edges(delay, label):
    return [f'    #{delay * 0.95:.4f} $display("{label}_early %b", q);',
            f'    #{delay * 0.10:.4f} $display("{label}_late %b", q);']


def test_transparent_delays_apply(tmp_path):
    rise, fall = delays()["D"]
    steps = ["    #40 d = 1;", *edges(rise, "rise"), "    #40 d = 0;", *edges(fall, "fall")]
    found = timed(tmp_path, steps)
    assert found == {"rise_early": "0", "rise_late": "1", "fall_early": "1", "fall_late": "0"}


def test_opening_edge_delays_apply(tmp_path):
    rise, fall = delays()["CLK"]
    steps = ["    #40 clk = 0;", "    #10 d = 1;", "    #10 clk = 1;", *edges(rise, "rise"),
             "    #40 clk = 0;", "    #10 d = 0;", "    #10 clk = 1;", *edges(fall, "fall")]
    found = timed(tmp_path, steps)
    assert found == {"rise_early": "0", "rise_late": "1", "fall_early": "1", "fall_late": "0"}
