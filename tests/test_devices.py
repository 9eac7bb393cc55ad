# ------------------------------------------------------------------------------
# test_devices.py    schematic reader and Magic device script
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from ocels import devices as devicelib
from ocels.devices import SchematicError, read_schematic

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INV   = ROOT / "cells" / "INV_X1" / "INV_X1.spice"

ACTIV   = (1, 0)
GATPOLY = (5, 0)
METAL2  = (10, 0)
VIA1    = (19, 0)

GOOD = "XN0 Y A VSS VSS sg13_lv_nmos"


def cell_file(folder, body, ports="A Y VSS"):
    path = folder / "CELL.spice"
    path.write_text(f".subckt CELL {ports}\n{body}\n.ends CELL\n")
    return path


# ------------------------------------------------------------------------------
# good schematics
# ------------------------------------------------------------------------------
def test_inverter():
    schematic = read_schematic(INV)
    assert schematic.cell == "INV_X1"
    assert schematic.ports == ("A", "Y", "VDD", "VDDH", "VSS")
    assert schematic.device("XN0") == devicelib.Device(
        "XN0", "sg13_hv_nmos", "Y", "A", "VSS", "VSS", 0.6, 0.45, 1)
    assert schematic.device("XP0") == devicelib.Device(
        "XP0", "sg13_hv_pmos", "Y", "A", "VDDH", "VDDH", 1.0, 0.4, 1)


def test_units_continuations_and_comments():
    schematic = read_schematic(CASES / "mixed_units.spice", "MIXED")
    assert schematic.ports == ("A", "B", "Y", "VDD", "VDDH", "VSS")
    found = {device.name: (device.kind, device.drain, device.gate, device.source, device.bulk,
                           device.width, device.length, device.fingers)
             for device in schematic.devices}
    assert found == {
        "XN0": ("sg13_lv_nmos", "mid", "A", "VSS",  "VSS",  0.6, 0.13, 1),
        "XN1": ("sg13_lv_nmos", "Y",   "B", "mid",  "VSS",  0.6, 0.13, 1),
        "XP0": ("sg13_lv_pmos", "Y",   "A", "VDD",  "VDD",  2.0, 0.13, 2),
        "XP1": ("sg13_lv_pmos", "Y",   "B", "VDD",  "VDD",  2.0, 0.13, 2),
        "XH0": ("sg13_hv_nmos", "Y",   "A", "VSS",  "VSS",  0.6, 0.45, 1),
        "XH1": ("sg13_hv_pmos", "Y",   "A", "VDDH", "VDDH", 1.0, 0.4,  1),
    }


# ------------------------------------------------------------------------------
# Magic script
# ------------------------------------------------------------------------------
def test_magic_script(tmp_path):
    schematic = read_schematic(CASES / "mixed_units.spice", "MIXED")
    script = devicelib.magic_script(schematic.devices, tmp_path)
    blocks = {}
    for block in script.split("\n\n"):
        lines = block.splitlines()
        if lines[0].startswith("load "):
            assert lines[0] not in blocks
            blocks[lines[0].split()[1]] = lines

    expected = {
        "sg13_lv_nmos_w0p6_l0p13_nf1": ("sg13_lv_nmos", "w 0.6 l 0.13 nf 1 m 1"),
        "sg13_lv_pmos_w1_l0p13_nf2":   ("sg13_lv_pmos", "w 1.0 l 0.13 nf 2 m 1"),
        "sg13_hv_nmos_w0p6_l0p45_nf1": ("sg13_hv_nmos", "w 0.6 l 0.45 nf 1 m 1"),
        "sg13_hv_pmos_w1_l0p4_nf1":    ("sg13_hv_pmos", "w 1.0 l 0.4 nf 1 m 1"),
    }
    assert sorted(blocks) == sorted(expected)
    assert script.count("_draw ") == len(expected)
    for key, (kind, size) in expected.items():
        lines = blocks[key]
        parameters = next(line for line in lines if line.startswith("set parameters"))
        assert f"[sg13g2::{kind}_defaults] {{{size} " in parameters
        assert "viasrc 0 viadrn 0 viagate 0" in parameters
        assert f"sg13g2::{kind}_draw $parameters" in lines
        assert f"gds write {tmp_path / (key + '.gds')}" in lines


def test_finger_width_is_width_over_fingers(tmp_path):
    device = read_schematic(cell_file(tmp_path, f"{GOOD} w=1u l=0.13u ng=3")).device("XN0")
    assert device.finger_width == 0.333
    assert device.key == "sg13_lv_nmos_w0p333_l0p13_nf3"
    assert "w 0.333 l 0.13 nf 3 m 1" in devicelib.magic_script([device], tmp_path)


# ------------------------------------------------------------------------------
# garbled devices, each beside the nearest line that passes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    f"{GOOD} w=1u l=1u",
    f"{GOOD} w=1u l=1u ng=1",
    f"{GOOD} w=1u l=1u m=1",
    f"{GOOD} w=0.0001 l=1u",
    "XN0 Y A VSS VSS sg13_lv_pmos w=1u l=1u",
    "XN0 Y A VSS VSS sg13_hv_nmos w=1u l=1u",
    "XN0 Y A VSS VSS sg13_hv_pmos w=1u l=1u",
])
def test_device_line_passes(tmp_path, line):
    assert len(read_schematic(cell_file(tmp_path, line)).devices) == 1


@pytest.mark.parametrize("line, message", [
    ("XN0 Y A VSS sg13_lv_nmos w=1u l=1u",           "four nets and a type"),
    ("XN0 Y A VSS VSS VSS sg13_lv_nmos w=1u l=1u",   "four nets and a type"),
    ("XN0 Y A VSS VSS",                              "four nets and a type"),
    (f"{GOOD} w=1u l=1u ng",                         "cannot read the parameter 'ng'"),
    (f"{GOOD} w=abc l=1u",                           "cannot read the size 'abc'"),
    (f"{GOOD} w=1u l=",                              "cannot read the size ''"),
    (f"{GOOD} w=1meg l=1u",                          "cannot read the size '1meg'"),
    (f"{GOOD} w=0 l=1u",                             "not above zero"),
    (f"{GOOD} w=0.00004 l=1u",                       "not above zero"),
    ("XN0 Y A VSS VSS sg13_xv_nmos w=1u l=1u",       "unknown device type sg13_xv_nmos"),
    (f"{GOOD} l=1u",                                 "XN0 has no w"),
    (f"{GOOD} w=1u",                                 "XN0 has no l"),
    (f"{GOOD} w=1u l=1u ng=0",                       "bad finger count ng=0"),
    (f"{GOOD} w=1u l=1u ng=-1",                      "bad finger count"),
    (f"{GOOD} w=1u l=1u ng=1.5",                     "bad finger count"),
    (f"{GOOD} w=1u l=1u m=2",                        "uses m"),
    (f"{GOOD} w=1u l=1u m=0",                        "uses m"),
    (f"{GOOD} w=1u l=1u nf=2",                       "unknown parameter 'nf'"),
    (f"{GOOD} w=1u l=1u w=2u",                       "gives w twice"),
    ("M0 Y A VSS VSS sg13_lv_nmos w=1u l=1u",        "cannot read"),
])
def test_device_line_fails(tmp_path, line, message):
    with pytest.raises(SchematicError, match=message):
        read_schematic(cell_file(tmp_path, line))


def test_unknown_device_case():
    with pytest.raises(SchematicError, match="unknown device type sg13_xv_nmos"):
        read_schematic(CASES / "unknown_device.spice", "UNKNOWN_DEVICE")


def test_device_name_used_twice(tmp_path):
    with pytest.raises(SchematicError, match="device name xn0 is used twice"):
        read_schematic(CASES / "repeated_device.spice", "REPEATED_DEVICE")
    body = f"{GOOD} w=1u l=1u\nXN1 Y A VSS VSS sg13_lv_nmos w=1u l=1u"
    assert len(read_schematic(cell_file(tmp_path, body)).devices) == 2


# ------------------------------------------------------------------------------
# garbled files
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match="no such schematic"):
        read_schematic(tmp_path / "CELL.spice")
    with pytest.raises(SchematicError, match="no such schematic"):
        read_schematic(tmp_path)


def test_unreadable_file(tmp_path):
    path = tmp_path / "CELL.spice"
    path.write_bytes(b".subckt CELL A\n\xff\xfe\n.ends CELL\n")
    with pytest.raises(SchematicError, match="cannot read the schematic"):
        read_schematic(path)


def test_missing_subcircuit():
    with pytest.raises(SchematicError, match="no subcircuit NOR2_X1"):
        read_schematic(CASES / "mixed_units.spice", "NOR2_X1")
    assert read_schematic(CASES / "mixed_units.spice", "OTHER").ports == ("A", "Y", "VSS")


def test_ports(tmp_path):
    assert read_schematic(cell_file(tmp_path, "", ports="VSS")).ports == ("VSS",)
    with pytest.raises(SchematicError, match="CELL has no ports"):
        read_schematic(cell_file(tmp_path, "", ports=""))
    with pytest.raises(SchematicError, match="port A twice"):
        read_schematic(cell_file(tmp_path, "", ports="A Y A"))


@pytest.mark.parametrize("text, message", [
    ("+ A Y\n.subckt CELL A Y\n.ends CELL\n",                       "continuation with nothing before it"),
    (".subckt CELL A Y\n",                                           "CELL has no .ends"),
    (".subckt CELL A Y\n.subckt INNER B\n.ends INNER\n.ends CELL\n", "no .ends before the next .subckt"),
    (".subckt CELL A Y\n.ends CELL\n.subckt CELL A\n.ends CELL\n",   "CELL is defined twice"),
    (".subckt CELL A Y\n + A\n.ends CELL\n",                         "cannot read"),
])
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "CELL.spice"
    path.write_text(text)
    with pytest.raises(SchematicError, match=message):
        read_schematic(path)


# ------------------------------------------------------------------------------
# kit location
# ------------------------------------------------------------------------------
def test_kit_found():
    assert devicelib.magicrc().name == "ihp-sg13g2.magicrc"


def test_kit_root_unset(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SchematicError, match="PDK_ROOT is not set"):
        devicelib.magicrc()
    devices = read_schematic(INV).devices
    with pytest.raises(SchematicError, match="PDK_ROOT is not set"):
        devicelib.generate(devices, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


def test_kit_missing(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SchematicError, match="nokit.*start-up file is missing"):
        devicelib.magicrc()
    with pytest.raises(SchematicError, match="nokit.*start-up file is missing"):
        devicelib.generate(read_schematic(INV).devices, tmp_path / "devices")


# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------
def drawn(layout, layer):
    index = layout.find_layer(*layer)
    return index is not None and not layout.top_cell().dbbox_per_layer(index).empty()


def test_generate_inverter(tmp_path):
    written = devicelib.generate(read_schematic(INV).devices, tmp_path)
    assert sorted(written) == ["sg13_hv_nmos_w0p6_l0p45_nf1", "sg13_hv_pmos_w1_l0p4_nf1"]
    for key, path in written.items():
        assert path.is_file()
        layout = db.Layout()
        layout.read(str(path))
        assert layout.top_cell().name == key
        assert drawn(layout, ACTIV) and drawn(layout, GATPOLY)
        assert not drawn(layout, VIA1) and not drawn(layout, METAL2)
