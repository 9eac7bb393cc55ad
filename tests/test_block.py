# ------------------------------------------------------------------------------
# test_block.py    block netlist, GDS merge and block report
# ------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ocels import library

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"block_{name}", ROOT / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


netlist = load("netlist")
gds     = load("gds")
Port, Instance, Section, NetlistError = netlist.Port, netlist.Instance, netlist.Section, netlist.NetlistError


def kit_lef():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------
def every_cell():
    """a section that uses each logic cell once"""
    section = Section("all cells")
    section.ports += [Port("A", "input", "VDDH"), Port("Y", "output", "VDDH"),
                      Port("HI", "output", "VDDH"), Port("LO", "output", "VDDH"),
                      Port("C", "input", "VDD"), Port("CH", "output", "VDDH"),
                      Port("G", "input", "VDD"), Port("CL", "output", "VDDH"),
                      Port("R", "output", "VDD")]
    section.instances += [
        Instance("u_buffer",   "BUF_X2",     {"A": "A", "Y": "middle"}),
        Instance("u_inverter", "INV_X1",     {"A": "middle", "Y": "Y"}),
        Instance("u_high",     "TIEHI_X1",   {"Y": "HI"}),
        Instance("u_low",      "TIELO_X1",   {"Y": "LO"}),
        Instance("u_shifter",  "LSUP_XC_X1", {"A": "C", "Y": "CH"}),
        Instance("u_latch",    "LSUP_LO_X1", {"D": "C", "CLK": "G", "Q": "CL"}),
        Instance("u_register", "LCRFF_X1",   {"D": "C", "CLK": "G", "Q": "R"}),
    ]
    return section


def test_block_netlist():
    text = netlist.verilog(netlist.build())
    assert "module ocels_block (ISO, ISO_N, ID, CORE_IN, CORE_OUT, LATCH_D, LATCH_CLK, LATCH_Q, " \
           "LCRFF_D, LCRFF_CLK, LCRFF_Q);" in text
    assert '  (* supply = "VDDH" *)  output [7:0] ID;' in text
    assert '  (* supply = "VDDH" *)  input  ISO;' in text
    assert '  (* supply = "VDD" *)   input  CORE_IN;' in text
    assert "BUF_X2     u_iso_buffer (.A(ISO), .Y(iso_buffered));" in text
    assert "LSUP_XC_X1 u_shifter (.A(CORE_IN), .Y(core_shifted));" in text
    assert "LSUP_LO_X1 u_latch (.D(LATCH_D), .CLK(LATCH_CLK), .Q(LATCH_Q));" in text
    for bit in range(netlist.ID_WIDTH):
        tie = "TIEHI_X1" if netlist.BLOCK_ID >> bit & 1 else "TIELO_X1"
        assert f"{tie:<10} u_id_{bit} (.Y(ID[{bit}]));" in text


def test_shift_register_chain():
    text = netlist.verilog(netlist.build())
    assert '  (* supply = "VDD" *)   output LCRFF_Q;' in text
    assert "LCRFF_X1   u_lcrff_0 (.D(LCRFF_D), .CLK(LCRFF_CLK), .Q(lcrff_bit0));" in text
    assert "LCRFF_X1   u_lcrff_7 (.D(lcrff_bit6), .CLK(LCRFF_CLK), .Q(lcrff_bit7));" in text
    assert "LCRFF_X1   u_lcrff_15 (.D(lcrff_bit14), .CLK(LCRFF_CLK), .Q(LCRFF_Q));" in text
    assert text.count("LCRFF_X1   u_lcrff_") == netlist.SHIFT_LENGTH


def test_block_uses_every_logic_cell():
    used = {instance.cell for section in netlist.build() for instance in section.instances}
    logic = {name for name, cell in library.CELLS.items() if not cell.physical}
    assert used == logic


def test_clean_section_passes():
    netlist.check([every_cell()])


def test_unused_cell():
    section = every_cell()
    section.instances = [i for i in section.instances if i.cell != "TIELO_X1"]
    section.ports = [p for p in section.ports if p.name != "LO"]
    with pytest.raises(NetlistError, match="not used in the block: TIELO_X1"):
        netlist.check([section])


def test_unknown_cell():
    section = every_cell()
    section.instances.append(Instance("u_nand", "NAND2_X1", {"A": "A", "Y": "spare"}))
    with pytest.raises(NetlistError, match="u_nand: NAND2_X1 is not a cell"):
        netlist.check([section])


def test_physical_cell_in_netlist():
    section = every_cell()
    section.instances.append(Instance("u_tap", "TAP_X1", {}))
    with pytest.raises(NetlistError, match="placed by the flow"):
        netlist.check([section])


def test_unknown_pin():
    section = every_cell()
    section.instances[1] = Instance("u_inverter", "INV_X1", {"A": "middle", "Y": "Y", "B": "A"})
    with pytest.raises(NetlistError, match="INV_X1 has no pin B"):
        netlist.check([section])


def test_pin_left_open():
    section = every_cell()
    section.instances[1] = Instance("u_inverter", "INV_X1", {"Y": "Y"})
    with pytest.raises(NetlistError, match="pin A of INV_X1 is not connected"):
        netlist.check([section])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_drivers(order):
    section = every_cell()
    ties = [Instance("u_high", "TIEHI_X1", {"Y": "HI"}), Instance("u_low", "TIELO_X1", {"Y": "HI"})]
    section.instances[2:4] = [ties[order[0]], ties[order[1]]]
    section.ports = [p for p in section.ports if p.name != "LO"]
    with pytest.raises(NetlistError, match="net HI has 2 drivers"):
        netlist.check([section])


def test_no_driver():
    section = every_cell()
    section.ports = [p for p in section.ports if p.name != "A"]
    with pytest.raises(NetlistError, match=r"net A has 0 drivers \(none\)"):
        netlist.check([section])


def test_driven_net_with_no_load():
    section = every_cell()
    section.ports = [p for p in section.ports if p.name != "Y"]
    with pytest.raises(NetlistError, match="net Y drives nothing"):
        netlist.check([section])


def test_nets_differ_in_case():
    section = every_cell()
    section.instances[0] = Instance("u_buffer", "BUF_X2", {"A": "A", "Y": "a"})
    section.instances[1] = Instance("u_inverter", "INV_X1", {"A": "a", "Y": "Y"})
    with pytest.raises(NetlistError, match="differ only in case"):
        netlist.check([section])


def test_port_twice():
    section = every_cell()
    section.ports.append(Port("A", "input", "VDDH"))
    with pytest.raises(NetlistError, match="port A is declared twice"):
        netlist.check([section])


def test_instance_twice():
    section = every_cell()
    section.instances.append(Instance("u_high", "TIEHI_X1", {"Y": "HI"}))
    with pytest.raises(NetlistError, match="u_high is placed twice"):
        netlist.check([section])


def test_port_without_supply():
    section = every_cell()
    section.ports[0] = Port("A", "input", "VCC")
    with pytest.raises(NetlistError, match="port A has no supply"):
        netlist.check([section])


def test_bus_on_two_supplies():
    section = every_cell()
    section.ports += [Port("B[0]", "output", "VDDH"), Port("B[1]", "output", "VDD")]
    section.instances += [Instance("u_bit_0", "TIEHI_X1", {"Y": "B[0]"}),
                          Instance("u_bit_1", "TIELO_X1", {"Y": "B[1]"})]
    with pytest.raises(NetlistError, match="bus B has bits on VDD and VDDH"):
        netlist.verilog([section])


def test_port_direction():
    section = every_cell()
    section.ports[0] = Port("A", "inout", "VDDH")
    with pytest.raises(NetlistError, match="port A has the direction inout"):
        netlist.check([section])


def test_main_writes_file(tmp_path):
    out = tmp_path / "block.v"
    assert netlist.main(["--out", str(out)]) == 0
    assert out.read_text().startswith("// ---")


# ------------------------------------------------------------------------------
# GDS merge
# ------------------------------------------------------------------------------
LEFS = [ROOT / "block" / "ocels_site.lef"] + [ROOT / "cells" / name / f"{name}.lef"
                                             for name in ("INV_X1", "TAP_X1", "FILL1")]


def stand_in(tmp_path, name):
    """a cell layout with one Metal1 box, unlike its LEF"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 123, 456))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_merge_takes_cell_layouts(tmp_path):
    layouts = [stand_in(tmp_path, name) for name in ("INV_X1", "TAP_X1", "FILL1")]
    out = tmp_path / "block.gds"
    merged = gds.merge(CASES / "block_routed.def", [kit_lef(), *LEFS], layouts, "two_inverters", out)
    inverter = merged.cell("INV_X1")
    boxes = [shape.box for shape in inverter.shapes(merged.layer(8, 0)).each()]
    assert boxes == [db.Box(0, 0, 123, 456)]
    assert out.is_file()
    names = sorted(instance.cell.name for instance in merged.top_cell().each_inst()
                   if not instance.cell.name.startswith("VIA"))
    assert names == ["FILL1", "INV_X1", "INV_X1", "TAP_X1"]


def test_merge_cell_without_layout(tmp_path):
    layouts = [stand_in(tmp_path, name) for name in ("INV_X1", "TAP_X1")]
    with pytest.raises(gds.GdsError, match="cells without a layout: FILL1"):
        gds.merge(CASES / "block_routed.def", [kit_lef(), *LEFS], layouts, "two_inverters",
                  tmp_path / "block.gds")


def test_merge_wrong_top(tmp_path):
    layouts = [stand_in(tmp_path, name) for name in ("INV_X1", "TAP_X1", "FILL1")]
    with pytest.raises(gds.GdsError, match="top cell is two_inverters"):
        gds.merge(CASES / "block_routed.def", [kit_lef(), *LEFS], layouts, "ocels_block",
                  tmp_path / "block.gds")


def test_merge_missing_def(tmp_path):
    with pytest.raises(gds.GdsError, match="no such file"):
        gds.merge(tmp_path / "none.def", [kit_lef()], [], "ocels_block", tmp_path / "block.gds")


def test_merge_garbled_def(tmp_path):
    layouts = [stand_in(tmp_path, "INV_X1")]
    code = gds.main([str(CASES / "block_garbled.def"), "--lef", str(kit_lef()), *map(str, LEFS),
                     "--gds", *map(str, layouts), "--top", "garbled", "--out", str(tmp_path / "g.gds")])
    assert code == 1
    assert not (tmp_path / "g.gds").exists()


def test_merge_without_kit(tmp_path, monkeypatch):
    lefs = [kit_lef(), *LEFS]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gds.GdsError, match="layer map is missing"):
        gds.merge(CASES / "block_routed.def", lefs, [], "two_inverters", tmp_path / "block.gds")


# ------------------------------------------------------------------------------
# block report
# ------------------------------------------------------------------------------
def report(tmp_path, case):
    script = tmp_path / "report_case.tcl"
    lefs = " ".join(str(path) for path in [kit_lef(), *LEFS])
    script.write_text(f"foreach lef {{{lefs}}} {{ read_lef $lef }}\n"
                      f"read_def {CASES / case}\n"
                      f"set out {tmp_path}\n"
                      f"source {ROOT / 'block' / 'report.tcl'}\n")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                         capture_output=True, text=True, timeout=120)
    found = {}
    path = tmp_path / "report.txt"
    if path.is_file():
        for line in path.read_text().splitlines():
            key, value = line.split(None, 1)
            found[key] = value
    return run, found


def test_report_counts(tmp_path):
    run, found = report(tmp_path, "block_routed.def")
    assert run.returncode == 0, run.stdout[-800:]
    assert found["instances"] == "4"
    assert found["logic_cells"] == "2"
    assert found["taps"] == "1"
    assert found["fillers"] == "1"
    assert found["rows"] == "2"
    assert found["sites_per_row"] == "20"
    assert found["core_area_um2"] == f"{9.60 * 15.12:.2f}"


def test_report_wire_length_summed(tmp_path):
    # net A runs 0.10 to 0.96 um on Metal3, and y_left 1.26 to 2.52 um on
    # Metal2 and then 1.44 to 5.76 um on Metal3
    summed = (0.96 - 0.10) + (2.52 - 1.26) + (5.76 - 1.44)
    run, found = report(tmp_path, "block_routed.def")
    assert run.returncode == 0, run.stdout[-800:]
    assert found["signal_nets"] == "2"
    assert float(found["wire_length_um"]) == pytest.approx(summed, abs=0.01)


def test_report_unrouted_net(tmp_path):
    run, _ = report(tmp_path, "block_half_routed.def")
    assert run.returncode != 0
    assert "1 of 2 signal nets have a detailed route" in run.stdout + run.stderr


def test_report_garbled_def(tmp_path):
    run, found = report(tmp_path, "block_garbled.def")
    assert run.returncode != 0
    assert found == {}
