# ------------------------------------------------------------------------------
# layout_picture.py    layout picture of one cell for its datasheet
# ------------------------------------------------------------------------------
import argparse
import os
import re
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT    = Path(__file__).resolve().parents[2]
SCRIPT  = Path(__file__).resolve()
GDS     = ROOT / "build" / "gds"
FIGURES = ROOT / "doc" / "figures"
KIT_LYP = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
NAME    = re.compile(r"^[A-Za-z]\w*$")

SIGNATURE = b"\x89PNG\r\n\x1a\n"

# picture size and margin in pixels
WIDTH        = 1200
MARGIN       = 24
OVERSAMPLING = 2

BACKGROUND = "#ffffff"
TEXT       = "#000000"

# The kit's colours are picked for a black background. Any lighter than
# LIGHTEST is scaled down to DARKENED so that it still shows on white.
LIGHTEST = 0.70
DARKENED = 0.45

# Colours for when the kit's layer properties do not load, listed
# from the wells up. The numbers are KLayout's built-in stipples.
FIXED = (
    # name            layer  type  colour     stipple
    ("NWell",           31,    0,  "#268c6b",  9),
    ("ThickGateOx",     44,    0,  "#c8a000",  1),
    ("pSD",             14,    0,  "#b08850",  1),
    ("nSD",              7,    0,  "#00a050",  1),
    ("Activ",            1,    0,  "#00b000",  5),
    ("GatPoly",          5,    0,  "#d03020",  4),
    ("Cont",             6,    0,  "#000000",  2),
    ("Metal1",           8,    0,  "#1070e0",  8),
    ("Via1",            19,    0,  "#602090",  0),
    ("Metal2",          10,    0,  "#a000a0",  9),
    ("Metal1.pin",       8,    2,  "#1070e0",  1),
    ("Metal1.text",      8,   25,  "#1070e0",  1),
    ("Metal2.pin",      10,    2,  "#a000a0",  1),
    ("Metal2.text",     10,   25,  "#a000a0",  1),
    ("DigiBnd",         16,    0,  "#ff0000",  1),
    ("prBoundary",     189,    4,  "#808080",  1),
)


class PictureError(Exception):
    pass


# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------
def read_cell(path, cell):
    if not path.is_file():
        raise PictureError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: cannot read the GDS ({error})") from None
    found = layout.cell(cell)
    if found is None:
        raise PictureError(f"{path}: no cell {cell}")
    box = found.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{path}: cell {cell} covers no area")
    return box


# ------------------------------------------------------------------------------
# layer colours
# ------------------------------------------------------------------------------
def kit_properties(environ):
    root = environ.get("PDK_ROOT", "").strip()
    return Path(root) / KIT_LYP if root else None


def colour(text):
    return int(text[1:], 16)


def fixed_properties(view):
    view.clear_layers()
    for name, layer, datatype, shade, stipple in FIXED:
        node                = lay.LayerPropertiesNode()
        node.name           = name
        node.source         = f"{layer}/{datatype}@1"
        node.frame_color    = colour(shade)
        node.fill_color     = colour(shade)
        node.dither_pattern = stipple
        node.width          = 1
        view.insert_layer(view.end_layers(), node)
    view.add_missing_layers()


def load_properties(view, environ):
    """the kit's layer properties if they load, else the fixed table"""
    path = kit_properties(environ)
    if path is not None and path.is_file():
        try:
            view.load_layer_props(str(path), 0, True)
            return
        except RuntimeError as error:
            print(f"note: {path} did not load ({error}), drawing with the fixed colours", file=sys.stderr)
    else:
        print(f"note: the kit's layer properties are not at {path or '$PDK_ROOT/' + str(KIT_LYP)}, "
              f"drawing with the fixed colours", file=sys.stderr)
    fixed_properties(view)


def channels(rgb):
    return [(rgb >> shift) & 0xff for shift in (16, 8, 0)]


def luminance(rgb):
    red, green, blue = channels(rgb)
    return (0.299 * red + 0.587 * green + 0.114 * blue) / 255


def on_white(rgb):
    """the colour, darkened in proportion if it is too light for a white page"""
    shade = luminance(rgb)
    if shade <= LIGHTEST:
        return rgb & 0xffffff
    red, green, blue = (round(value * DARKENED / shade) for value in channels(rgb))
    return (red << 16) | (green << 8) | blue


def show_all(view):
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible     = True
        node.frame_color = on_white(node.eff_frame_color())
        node.fill_color  = on_white(node.eff_fill_color())
        layers.next()


# ------------------------------------------------------------------------------
# picture
# ------------------------------------------------------------------------------
def frame(box):
    """the height in pixels and the drawn box for a picture WIDTH wide"""
    scale  = (WIDTH - 2 * MARGIN) / box.width()
    height = round(box.height() * scale) + 2 * MARGIN
    border = MARGIN / scale
    return height, box.enlarged(border, border)


def render(path, cell, environ):
    box = read_cell(path, cell)

    view = lay.LayoutView()
    for key, value in (("background-color", BACKGROUND), ("grid-visible", "false"), ("text-visible", "true"),
                       ("text-color", TEXT), ("apply-text-trans", "false"), ("bitmap-oversampling", "1")):
        view.set_config(key, value)
    index = view.load_layout(str(path), True)
    view.cellview(index).cell_name = cell
    load_properties(view, environ)
    show_all(view)
    view.max_hier()

    height, drawn = frame(box)
    view.zoom_box(drawn)
    pixels = view.get_pixels_with_options(WIDTH, height, 0, OVERSAMPLING, 0, drawn)
    return pixels.to_png_data()


def text_chunk(keyword, text):
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1", errors="replace")
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))


def labelled(png, texts):
    """the PNG with tEXt chunks put after its header chunk"""
    if png[:8] != SIGNATURE or png[12:16] != b"IHDR":
        raise PictureError("KLayout returned no PNG")
    header_end = 8 + 12 + struct.unpack(">I", png[8:12])[0]
    chunks = b"".join(text_chunk(keyword, text) for keyword, text in texts)
    return png[:header_end] + chunks + png[header_end:]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def picture(cell, gds_folder=GDS, output_folder=FIGURES, environ=None):
    if not NAME.match(cell):
        raise PictureError(f"{cell!r} is not a cell name")
    environ = os.environ if environ is None else environ
    path    = Path(gds_folder) / f"{cell}.gds"
    target  = Path(output_folder) / f"{cell}_layout.png"
    if not target.parent.is_dir():
        raise PictureError(f"{target.parent}: no such folder")

    png = render(path, cell, environ)
    png = labelled(png, [("Title",       f"{cell} layout"),
                         ("Description", f"Made by {shown(SCRIPT)} from {shown(path)}.")])

    # A failed write leaves the previous picture in place.
    partial = target.with_suffix(".png.partial")
    partial.write_bytes(png)
    partial.replace(target)
    return target


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws a cell's layout into a PNG for its datasheet.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, default=GDS, help="folder of the cells' GDS files")
    parser.add_argument("--output", type=Path, default=FIGURES, help="folder of the picture")
    options = parser.parse_args(argv)
    try:
        target = picture(options.cell, options.gds, options.output)
    except (PictureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
