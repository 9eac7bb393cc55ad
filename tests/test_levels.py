# ------------------------------------------------------------------------------
# test_levels.py    block level check on small netlists
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from ocels.checks import levels
from ocels.checks.levels import LevelError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
LIBRARY = [ROOT / "lib" / "ocels_typ_1p20V_3p30V_25C.lib", ROOT / "lib" / "ocels_slow_1p08V_3p00V_125C.lib"]
CORE    = CASES / "levels_core.lib"


def findings(netlist, liberty=(*LIBRARY, CORE)):
    cells, powers = levels.read_libraries(liberty)
    return levels.check(levels.read_verilog(CASES / netlist), cells, powers)


def written(tmp_path, body):
    path = tmp_path / "top.v"
    path.write_text("module top (IN, OUT);\n"
                    '  (* supply = "VDDH" *) input  IN;\n'
                    '  (* supply = "VDDH" *) output OUT;\n' + body + "\nendmodule\n")
    return path


def load_netlist():
    spec = importlib.util.spec_from_file_location("block_netlist", ROOT / "block" / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------
def test_vddh_output_on_core_input_is_flagged():
    found = findings("levels_vddh_on_core.v")
    assert [str(finding) for finding in found] == [
        "net inverted: u_inverter/Y drives at VDDH level, u_shifter/A is on VDD"]


def test_core_output_on_inverter_is_flagged():
    found = findings("levels_core_on_inverter.v")
    assert [str(finding) for finding in found] == [
        "net core: u_core/Y drives at VDD level, u_inverter/A is on VDDH"]


def test_core_port_on_inverter_is_flagged():
    found = findings("levels_port_on_inverter.v")
    assert [finding.net for finding in found] == ["CORE_IN"]
    assert "port CORE_IN drives at VDD level, u_inverter/A is on VDDH" in str(found[0])


def test_crossing_through_the_shifter_passes():
    assert findings("levels_legal.v") == []


@pytest.mark.parametrize("netlist", ["levels_two_bad_first.v", "levels_two_bad_second.v"])
def test_two_bad_nets_in_either_order(netlist):
    found = findings(netlist)
    assert sorted(finding.net for finding in found) == ["CORE_IN", "IN"]


def test_output_port_off_its_driver(tmp_path):
    path = tmp_path / "top.v"
    path.write_text("module top (CORE_IN, OUT);\n"
                    '  (* supply = "VDD" *)  input  CORE_IN;\n'
                    '  (* supply = "VDD" *)  output OUT;\n'
                    "  LSUP_XC_X1 u_shifter (.A(CORE_IN), .Y(OUT));\nendmodule\n")
    cells, powers = levels.read_libraries(LIBRARY)
    found = levels.check(levels.read_verilog(path), cells, powers)
    assert [str(finding) for finding in found] == ["net OUT: u_shifter/Y drives at VDDH level, port OUT is on VDD"]


def test_net_with_two_drivers_and_net_with_none(tmp_path):
    path = written(tmp_path, "  wire floating;\n"
                             "  TIEHI_X1 u_high (.Y(OUT));\n"
                             "  TIELO_X1 u_low  (.Y(OUT));\n"
                             "  INV_X1   u_load (.A(floating), .Y());\n"
                             "  INV_X1   u_sink (.A(IN), .Y());")
    cells, powers = levels.read_libraries(LIBRARY)
    found = {finding.net: finding.detail for finding in levels.check(levels.read_verilog(path), cells, powers)}
    assert found == {"OUT": "2 drivers (u_high/Y, u_low/Y)", "floating": "0 drivers (none)"}


def test_unconnected_input_is_flagged(tmp_path):
    path = written(tmp_path, "  INV_X1 u_open (.Y(OUT));\n  INV_X1 u_sink (.A(IN), .Y());")
    cells, powers = levels.read_libraries(LIBRARY)
    found = levels.check(levels.read_verilog(path), cells, powers)
    assert [str(finding) for finding in found] == ["net (u_open/A): input u_open/A on VDDH is not connected"]


def test_generated_block_passes(tmp_path):
    netlist = load_netlist()
    path = tmp_path / "ocels_block.v"
    path.write_text(netlist.verilog(netlist.build()))
    cells, powers = levels.read_libraries(LIBRARY)
    module = levels.read_verilog(path)
    assert levels.check(module, cells, powers) == []
    assert module.ports["CORE_IN"].supply == "VDD"
    assert module.ports["ID[7]"].supply == "VDDH"


# ------------------------------------------------------------------------------
# inputs that stop the check
# ------------------------------------------------------------------------------
def test_input_port_without_supply_fails():
    with pytest.raises(LevelError, match="input port IN has no declared supply"):
        findings("levels_port_without_supply.v")


def test_port_on_unknown_supply_fails(tmp_path):
    path = tmp_path / "top.v"
    path.write_text('module top (IN);\n  (* supply = "VCC" *) input IN;\nendmodule\n')
    cells, powers = levels.read_libraries(LIBRARY)
    with pytest.raises(LevelError, match="port IN is declared on VCC"):
        levels.check(levels.read_verilog(path), cells, powers)


def test_pin_missing_from_liberty_fails():
    with pytest.raises(LevelError, match="u_inverter: pin B of INV_X1 is not in the Liberty file"):
        findings("levels_pin_not_in_liberty.v")


def test_cell_missing_from_liberty_fails():
    with pytest.raises(LevelError, match="u_core: cell CORE_BUF_X1 is not in the Liberty file"):
        findings("levels_core_on_inverter.v", LIBRARY)


def test_garbled_netlist_fails():
    with pytest.raises(LevelError, match=r"levels_garbled.v, line 8: a named connection '.PIN\(net\)' expected"):
        findings("levels_garbled.v")


@pytest.mark.parametrize("body, message", [
    ("  assign OUT = IN;",                          "assign is not read"),
    ("  INV_X1 u_inverter (.A(1'b0), .Y(OUT));",    "cannot read"),
    ("  INV_X1 u_inverter (.A(middle), .Y(OUT));",  "net middle of u_inverter/A is not declared"),
    ("  INV_X1 u_inverter (.A(IN), .A(IN));",       "pin A of u_inverter is connected twice"),
    ("  INV_X1 u_inverter (.A(IN), .Y(OUT))",       "';' expected, 'endmodule' found"),
])
def test_unread_statements_fail(tmp_path, body, message):
    with pytest.raises(LevelError, match=message):
        levels.read_verilog(written(tmp_path, body))


def test_whole_bus_on_a_pin_fails(tmp_path):
    path = tmp_path / "top.v"
    path.write_text('module top (BITS);\n  (* supply = "VDDH" *) output [1:0] BITS;\n'
                    "  TIEHI_X1 u_high (.Y(BITS));\nendmodule\n")
    with pytest.raises(LevelError, match="takes the whole bus BITS"):
        levels.read_verilog(path)


def test_port_without_direction_fails(tmp_path):
    path = tmp_path / "top.v"
    path.write_text('module top (IN, OUT);\n  (* supply = "VDDH" *) input IN;\nendmodule\n')
    with pytest.raises(LevelError, match="port OUT has no direction"):
        levels.read_verilog(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LevelError, match="cannot read the netlist"):
        levels.read_verilog(tmp_path / "absent.v")


def test_liberty_without_related_power_pin_fails():
    with pytest.raises(LevelError, match="CORE_BUF_X1 pin A: related_power_pin is given 0 times"):
        levels.read_libraries([CASES / "levels_no_related_pin.lib"])


def test_liberty_files_that_disagree_fail():
    with pytest.raises(LevelError, match="INV_X1 has other pins or supplies"):
        levels.read_libraries([*LIBRARY, CASES / "levels_inverter_on_core.lib"])


def test_garbled_liberty_fails():
    with pytest.raises(LevelError, match="cannot parse the Liberty file"):
        levels.read_libraries([CASES / "levels_garbled.v"])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LevelError, match="cannot read the Liberty file"):
        levels.read_libraries([tmp_path / "absent.lib"])


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def test_command_status(capsys):
    liberty = ["--liberty", *map(str, LIBRARY), str(CORE)]
    assert levels.main([str(CASES / "levels_legal.v"), *liberty]) == 0
    assert capsys.readouterr().out.strip() == "legal: 3 nets, 0 off their driver's level"
    assert levels.main([str(CASES / "levels_vddh_on_core.v"), *liberty]) == 1
    assert "net inverted" in capsys.readouterr().out
    assert levels.main([str(CASES / "levels_garbled.v"), *liberty]) == 2
    assert capsys.readouterr().err.startswith("error: levels_garbled.v, line 8")
