# ------------------------------------------------------------------------------
# test_exposure.py    thin-oxide devices against VDDH levels
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ocels.checks import exposure
from ocels.checks.exposure import ExposureError

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases"
EXTRACTED  = ROOT / "build" / "extracted"
SCHEMATICS = sorted(ROOT.glob("cells/*/*.spice"))
CORE       = {"A": "VDD"}
LCRFF      = ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.spice"
THIN_SLAVE = ("XP10 sg13_lv_pmos: d on PL at 3.60 V, g on SR at 3.60 V, s on VDDH at 3.60 V, "
              "b on VDDH at 3.60 V")


def flagged(case, cell, supplies):
    return {finding.device.name: finding.exposed
            for finding in exposure.check(CASES / case, cell, supplies)}


def run(*args):
    return subprocess.run([sys.executable, "-m", "ocels.checks.exposure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# exposed devices
# ------------------------------------------------------------------------------
def test_thin_device_on_vddh_node():
    assert flagged("thin_on_vddh.spice", "THIN_ON_VDDH", CORE) == {"XN0": (("d", "Y", 3.6),)}


def test_core_gate_shields_far_side():
    shielded = {"A": "VDDH", "EN": "VDD"}
    assert flagged("shielded_thin.spice", "SHIELDED_THIN", shielded) == {}

    # The same path with its gate at VDDH passes the full level on.
    opened = {"A": "VDDH", "EN": "VDDH"}
    assert flagged("shielded_thin.spice", "SHIELDED_THIN", opened) == {
        "XN2": (("g", "CORE", 3.6),),
        "XP2": (("g", "CORE", 3.6),),
    }


def test_thin_pmos_in_vddh_nwell():
    assert flagged("thin_pmos_in_n33.spice", "THIN_PMOS_IN_N33", CORE) == {"XP0": (("b", "VDDH", 3.6),)}


def test_gate_pin_related_to_vddh():
    assert flagged("iso_control.spice", "ISO_CONTROL", {"A": "VDD", "ISO": "VDDH"}) == {
        "XN1": (("g", "ISO", 3.6),)}
    assert flagged("iso_control.spice", "ISO_CONTROL", {"A": "VDD", "ISO": "VDD"}) == {}


@pytest.mark.parametrize("case", ["two_sources_core_first.spice", "two_sources_high_first.spice"])
def test_highest_source_wins_in_either_order(case):
    supplies = {"A": "VDD", "SEL": "VDDH", "SELB": "VDDH"}
    assert flagged(case, "TWO_SOURCES", supplies) == {"XN_THIN": (("s", "MID", 3.6),)}


def test_flagged_device_in_command_line():
    result = run(CASES / "thin_on_vddh.spice", "--cell", "THIN_ON_VDDH", "--pin", "A=VDD")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["XN0 sg13_lv_nmos: d on Y at 3.60 V", "lv_on_vddh = 1"]


# ------------------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, cell, supplies, message", [
    ("no_such_file.spice",   "NO_SUCH_FILE",   CORE, "no such netlist"),
    ("garbled_device.spice", "GARBLED_DEVICE", CORE, "garbled_device.spice:5: XN0 has 3 nets"),
    ("unknown_device.spice", "UNKNOWN_DEVICE", CORE, "unknown device type sg13_xv_nmos"),
    ("floating_gate.spice",  "FLOATING_GATE",  CORE, "reaches net BIAS"),
    ("mixed_oxide.spice",    "MIXED_OXIDE",    {},   "reaches net A"),
    ("mixed_oxide.spice",    "NO_SUCH_CELL",   CORE, "no subcircuit NO_SUCH_CELL"),
    ("mixed_oxide.spice",    "MIXED_OXIDE",    {"B": "VDD"},  "MIXED_OXIDE has no pin B"),
    ("mixed_oxide.spice",    "MIXED_OXIDE",    {"A": "VCC"},  "A=VCC names no supply"),
])
def test_refusal(case, cell, supplies, message):
    with pytest.raises(ExposureError, match=message):
        exposure.check(CASES / case, cell, supplies)


@pytest.mark.parametrize("line, message", [
    ("XU0 A Y VDD VSS INV_CORE",                    "caller.spice:2: unknown device type inv_core"),
    ("MN0 Y A VSS VSS nmos w=0.50u l=0.13u",        "caller.spice:2: unknown device type nmos"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=(0.50u",       "caller.spice:2: Expected"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=wide l=0.13u", "caller.spice:2: XN0 has w=WIDE, which is not a number"),
])
def test_refusal_of_one_line(tmp_path, line, message):
    netlist = tmp_path / "caller.spice"
    netlist.write_text(f".subckt CALLER A Y VDD VSS\n{line}\n.ends CALLER\n")
    with pytest.raises(ExposureError, match=re.escape(message)):
        exposure.check(netlist, "CALLER", CORE)


def test_refusal_in_command_line():
    result = run(CASES / "garbled_device.spice", "--cell", "GARBLED_DEVICE", "--pin", "A=VDD")
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("error: ") and "XN0 has 3 nets" in result.stderr


def test_pin_without_supply_in_command_line():
    result = run(CASES / "iso_control.spice", "--cell", "ISO_CONTROL", "--pin", "ISO")
    assert result.returncode == 2
    assert result.stderr.splitlines() == ["error: --pin ISO: give the pin and its supply as PIN=SUPPLY"]


# ------------------------------------------------------------------------------
# library cells
# ------------------------------------------------------------------------------
def test_every_schematic_is_clean():
    assert SCHEMATICS
    for path in SCHEMATICS:
        assert exposure.check(path, path.stem) == [], path.name


def test_every_extracted_netlist_is_clean():
    if not EXTRACTED.is_dir():
        pytest.skip("build/extracted is absent, run signoff extract signoff/ocels.toml")
    netlists = sorted(EXTRACTED.glob("*.spice"))
    assert netlists
    for path in netlists:
        assert exposure.check(path, path.stem) == [], path.name


def test_clean_cell_in_command_line():
    result = run(ROOT / "cells" / "INV_X1" / "INV_X1.spice", "--cell", "INV_X1")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["lv_on_vddh = 0"]


# ------------------------------------------------------------------------------
# retention flip-flop
# ------------------------------------------------------------------------------
def thin_slave(text):
    """LCRFF_X1 with its slave pMOS XP10 in thin oxide"""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.split()[:1] == ["XP10"]]
    assert len(found) == 1 and lines[found[0]].count("sg13_hv_pmos") == 1
    lines[found[0]] = lines[found[0]].replace("sg13_hv_pmos", "sg13_lv_pmos")
    return "\n".join(lines) + "\n"


def make_exposure(folder, *edits):
    """make exposure in a copy of the Makefile and the schematics, each edit applied to its cell"""
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    (folder / "ocels").symlink_to(ROOT / "ocels")
    for path in SCHEMATICS:
        target = folder / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        text = path.read_text()
        for cell, edit in edits:
            text = edit(text) if path.stem == cell else text
        target.write_text(text)
    return subprocess.run(["make", "--no-print-directory", "exposure"], cwd=folder, capture_output=True, text=True)


def test_lcrff_schematic_is_clean_in_command_line():
    result = run(LCRFF, "--cell", "LCRFF_X1")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["lv_on_vddh = 0"]


def test_lcrff_thin_slave_pmos_is_named(tmp_path):
    netlist = tmp_path / "LCRFF_X1.spice"
    netlist.write_text(thin_slave(LCRFF.read_text()))
    result = run(netlist, "--cell", "LCRFF_X1")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [THIN_SLAVE, "lv_on_vddh = 1"]


def test_make_exposure_passes_every_schematic(tmp_path):
    result = make_exposure(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "LCRFF_X1: lv_on_vddh = 0" in result.stdout.splitlines()


def test_make_exposure_stops_on_the_thin_slave(tmp_path):
    result = make_exposure(tmp_path, ("LCRFF_X1", thin_slave))
    assert result.returncode != 0
    assert result.stdout.splitlines()[-2:] == [f"LCRFF_X1: {THIN_SLAVE}", "LCRFF_X1: lv_on_vddh = 1"]
