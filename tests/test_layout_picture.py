# ------------------------------------------------------------------------------
# test_layout_picture.py    layout picture script on a small cell
# ------------------------------------------------------------------------------
import math
import os
import shutil
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.db as db
import pytest

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = ROOT / "doc" / "figures" / "layout_picture.py"
GDS       = ROOT / "build" / "gds" / "INV_X1.gds"
COMMITTED = ROOT / "doc" / "figures" / "LCRFF_X1_layout.png"
MISSING   = f"make builds {GDS.relative_to(ROOT)}, which is missing"
SIGNATURE = b"\x89PNG\r\n\x1a\n"

sys.path.insert(0, str(SCRIPT.parent))
import layout_picture  # noqa: E402

WIDTH   = 1200
LARGEST = 200_000


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def run(*words, environ=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], cwd=ROOT, env=environ,
                          capture_output=True, text=True)


def chunks(path):
    """the PNG's chunks as kind and body, each checked against its CRC"""
    data = Path(path).read_bytes()
    assert data[:8] == SIGNATURE
    found, at = [], 8
    while at < len(data):
        length, kind = struct.unpack(">I4s", data[at:at + 8])
        body         = data[at + 8:at + 8 + length]
        (crc,)       = struct.unpack(">I", data[at + 8 + length:at + 12 + length])
        assert crc == zlib.crc32(kind + body)
        found.append((kind, body))
        at += 12 + length
    assert found[0][0] == b"IHDR" and found[-1][0] == b"IEND"
    return found


def size(path):
    return struct.unpack(">II", chunks(path)[0][1][:8])


def texts(path):
    return dict(body.decode("latin-1").split("\0", 1) for kind, body in chunks(path) if kind == b"tEXt")


def refused(result, folder):
    assert result.returncode != 0
    assert not result.stdout.strip()
    assert result.stderr.startswith("error: ")
    assert not list(folder.glob("*.png*"))


def inverter_gds():
    if not GDS.is_file():
        pytest.fail(MISSING)
    return GDS


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    inverter_gds()
    folder = tmp_path_factory.mktemp("kit")
    result = run("INV_X1", "--output", folder)
    assert result.returncode == 0, result.stderr
    return result, folder / "INV_X1_layout.png"


@pytest.fixture(scope="module")
def fixed(tmp_path_factory):
    inverter_gds()
    folder  = tmp_path_factory.mktemp("fixed")
    environ = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result  = run("INV_X1", "--output", folder, environ=environ)
    assert result.returncode == 0, result.stderr
    return result, folder / "INV_X1_layout.png"


# ------------------------------------------------------------------------------
# pictures
# ------------------------------------------------------------------------------
def test_inverter_gds_is_built():
    assert GDS.is_file(), MISSING


def test_kit_picture_has_the_set_width(kit):
    width, height = size(kit[1])
    assert width == WIDTH
    assert height > width


def test_kit_colours_load_without_a_note(kit):
    assert not kit[0].stderr


def test_prints_the_picture_path(kit):
    assert kit[0].stdout.strip() == str(kit[1])


def test_picture_names_its_script_and_gds(kit):
    assert texts(kit[1]) == {"Title":       "INV_X1 layout",
                             "Description": "Made by doc/figures/layout_picture.py from build/gds/INV_X1.gds."}


def test_fixed_colours_without_the_kit(fixed, kit):
    assert size(fixed[1])[0] == WIDTH
    assert fixed[0].stderr.startswith("note: ")
    assert fixed[1].read_bytes() != kit[1].read_bytes()


def test_committed_picture_is_small_and_labelled():
    assert size(COMMITTED)[0] == WIDTH
    assert COMMITTED.stat().st_size < LARGEST
    assert texts(COMMITTED)["Description"] == \
        "Made by doc/figures/layout_picture.py from build/gds/LCRFF_X1.gds."


# ------------------------------------------------------------------------------
# colours on white
# ------------------------------------------------------------------------------
def grey(level):
    return (level << 16) | (level << 8) | level


def test_colour_at_the_lightest_is_kept():
    level = math.floor(layout_picture.LIGHTEST * 255)
    assert layout_picture.on_white(grey(level)) == grey(level)


def test_colour_just_past_the_lightest_is_darkened():
    level  = math.floor(layout_picture.LIGHTEST * 255) + 1
    shaded = layout_picture.on_white(grey(level))
    assert layout_picture.luminance(shaded) == pytest.approx(layout_picture.DARKENED, abs=1 / 255)


def test_darkening_keeps_the_hue():
    red, green, blue = layout_picture.channels(layout_picture.on_white(0xccccff))
    assert red == green < blue


# ------------------------------------------------------------------------------
# refused inputs
# ------------------------------------------------------------------------------
def test_missing_gds_is_refused(tmp_path):
    inverter_gds()
    empty = tmp_path / "gds"
    empty.mkdir()
    result = run("INV_X1", "--gds", empty, "--output", tmp_path)
    refused(result, tmp_path)
    assert "no such GDS" in result.stderr


def test_unknown_cell_is_refused(tmp_path):
    result = run("NAND2_X9", "--output", tmp_path)
    refused(result, tmp_path)
    assert "NAND2_X9.gds: no such GDS" in result.stderr


def test_cell_missing_from_its_gds_is_refused(tmp_path):
    shutil.copy(inverter_gds(), tmp_path / "NOR2_X1.gds")
    result = run("NOR2_X1", "--gds", tmp_path, "--output", tmp_path)
    refused(result, tmp_path)
    assert "no cell NOR2_X1" in result.stderr


def test_text_file_as_gds_is_refused(tmp_path):
    (tmp_path / "INV_X1.gds").write_text("INV_X1\n")
    result = run("INV_X1", "--gds", tmp_path, "--output", tmp_path)
    refused(result, tmp_path)
    assert "cannot read the GDS" in result.stderr


def test_truncated_gds_is_refused(tmp_path):
    data = inverter_gds().read_bytes()
    (tmp_path / "INV_X1.gds").write_bytes(data[:len(data) // 2])
    result = run("INV_X1", "--gds", tmp_path, "--output", tmp_path)
    refused(result, tmp_path)
    assert "cannot read the GDS" in result.stderr


def test_empty_cell_is_refused(tmp_path):
    layout     = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("EMPTY_X1")
    layout.write(str(tmp_path / "EMPTY_X1.gds"))
    result = run("EMPTY_X1", "--gds", tmp_path, "--output", tmp_path)
    refused(result, tmp_path)
    assert "covers no area" in result.stderr


def test_path_as_cell_name_is_refused(tmp_path):
    inverter_gds()
    result = run("../gds/INV_X1", "--output", tmp_path)
    refused(result, tmp_path)
    assert "is not a cell name" in result.stderr


def test_missing_output_folder_is_refused(tmp_path):
    inverter_gds()
    result = run("INV_X1", "--output", tmp_path / "absent")
    refused(result, tmp_path)
    assert "no such folder" in result.stderr
