# ------------------------------------------------------------------------------
# test_command_bench.py    shared parts of the command benches
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import command_bench as bench  # noqa: E402

NETS = {"A": "a", "Y": "y", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    found = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "3.3",
             "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path)}
    found.update(changes)
    return found


# ------------------------------------------------------------------------------
# environment
# ------------------------------------------------------------------------------
def test_settings_read_the_corner(tmp_path):
    found = bench.settings(environment(tmp_path))
    assert (found.corner, found.vdd, found.vddh) == ("typ", 1.2, 3.3)


@pytest.mark.parametrize("key, value, message", [
    ("SIGNOFF_VDDH",    "",           "SIGNOFF_VDDH is not set"),
    ("SIGNOFF_VDD",     "1.2V",       "SIGNOFF_VDD is '1.2V', not a number"),
    ("SIGNOFF_NETLIST", "absent.sp",  "absent.sp: no such file"),
])
def test_settings_refuse_a_bad_value(tmp_path, key, value, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.settings(environment(tmp_path, **{key: value}))


def test_kit_outside_pdk_root_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="PDK_ROOT does not hold ihp-sg13g2"):
        bench.kit_osdi({"PDK_ROOT": str(tmp_path)})


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------
def test_ports_in_subcircuit_order(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt LSUP_XC_X1 A Y VDD\n+ VDDH VSS\n.ends\n")
    assert bench.cell_ports(netlist, "LSUP_XC_X1", NETS) == ("A", "Y", "VDD", "VDDH", "VSS")


def test_ports_that_differ_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt LSUP_XC_X1 A Y VDD VSS\n.ends\n")
    with pytest.raises(bench.BenchError, match="LSUP_XC_X1 has ports A Y VDD VSS"):
        bench.cell_ports(netlist, "LSUP_XC_X1", NETS)


def test_netlist_without_the_cell_fails():
    with pytest.raises(bench.BenchError, match="no subcircuit LSUP_XC_X1"):
        bench.cell_ports(CASES / "compare_inverter_only.spice", "LSUP_XC_X1", NETS)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def test_printed_values():
    found = bench.printed("Circuit: x\nrise = 1.5e-10\nfall = nan\nnote: no = value\n  y = -2 ")
    assert found["rise"] == 1.5e-10 and math.isnan(found["fall"]) and found["y"] == -2
    assert "note:" not in found


@pytest.mark.parametrize("values, message", [
    ({"rise": 1.0},                 "ngspice gave no fall"),
    ({"rise": 1.0, "fall": math.nan}, "ngspice gave fall as nan"),
])
def test_unusable_values_fail(values, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.finite(values, ["rise", "fall"], "deck")


def test_failed_measure_names_itself(tmp_path):
    text = "\n".join(["* a measure that never triggers", "vsource a 0 1", "rload   a 0 1k",
                      ".control", "tran 1n 10n", "meas tran never when v(a)=5 rise=1",
                      "quit", ".endc", ".end", ""])
    with pytest.raises(bench.BenchError, match=r"measure\.log: .*never\b"):
        bench.ngspice(tmp_path, "measure", text)


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def test_report_prints_each_figure(capsys):
    assert bench.report(lambda environ: {"rise_ns": 0.35867, "held": 1}, {}) == 0
    assert capsys.readouterr().out == "rise_ns = 0.35867\nheld = 1\n"


def test_report_of_an_error_prints_no_figure(capsys):
    def fails(environ):
        raise bench.BenchError("SIGNOFF_VDD is not set")

    assert bench.report(fails, {}) == 1
    found = capsys.readouterr()
    assert (found.out, found.err) == ("", "error: SIGNOFF_VDD is not set\n")


# ------------------------------------------------------------------------------
# areas
# ------------------------------------------------------------------------------
def abstract(folder, text):
    path = folder / "cells.lef"
    path.write_text(text)
    return path


def macro(name, width, height):
    return f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {name}\n"


@pytest.mark.parametrize("first, second", [(("small", 1.0, 2.0), ("large", 4.0, 5.0)),
                                           (("large", 4.0, 5.0), ("small", 1.0, 2.0))])
def test_area_is_that_of_the_named_macro(tmp_path, first, second):
    path = abstract(tmp_path, macro(*first) + macro(*second))
    assert bench.lef_area(path, "small") == pytest.approx(2.0)
    assert bench.lef_area(path, "large") == pytest.approx(20.0)


@pytest.mark.parametrize("text, message", [
    (macro("other", 1.0, 2.0),                          "no macro cell"),
    ("MACRO cell\n  CLASS CORE ;\nEND cell\n" + macro("next", 1.0, 2.0), "cell has no SIZE line"),
    (macro("cell", "1.0", "two"),                       "SIZE 1.0 BY two is not a pair of numbers"),
])
def test_abstract_without_a_usable_size_fails(tmp_path, text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.lef_area(abstract(tmp_path, text), "cell")


def test_missing_abstract_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read the abstract"):
        bench.lef_area(tmp_path / "absent.lef", "cell")
