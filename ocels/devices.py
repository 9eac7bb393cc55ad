# ------------------------------------------------------------------------------
# devices.py    schematic reader and Magic device generation
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

KINDS = {
    "sg13_lv_nmos": "n",
    "sg13_lv_pmos": "p",
    "sg13_hv_nmos": "n",
    "sg13_hv_pmos": "p",
}

# Layout.py wires every terminal on Metal1, so the generators draw no Via1 or
# Metal2, and gate contacts are placed by the cell between its bands.
GENERATOR_OPTIONS = "viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 guard 0 doports 0"

SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}

PARAMETERS = ("w", "l", "ng", "m")


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name:    str
    kind:    str
    drain:   str
    gate:    str
    source:  str
    bulk:    str
    width:   float
    length:  float
    fingers: int

    @property
    def polarity(self):
        return KINDS[self.kind]

    @property
    def thick(self):
        return self.kind.startswith("sg13_hv")

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 3)

    @property
    def key(self):
        def text(value):
            return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")
        return f"{self.kind}_w{text(self.finger_width)}_l{text(self.length)}_nf{self.fingers}"


@dataclass(frozen=True)
class Schematic:
    cell:    str
    ports:   tuple
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SchematicError(f"{self.cell}: no device {name}")


# ------------------------------------------------------------------------------
# schematic reader
# ------------------------------------------------------------------------------
def microns(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read the size {text!r}")
    number, unit = match.groups()

    # A bare number with an exponent is in metres, a bare plain number in um
    if unit:
        size = round(float(number) * SCALE[unit], 4)
    elif "e" in number:
        size = round(float(number) * 1e6, 4)
    else:
        size = round(float(number), 4)
    if size <= 0:
        raise SchematicError(f"{where}: the size {text!r} is not above zero")
    return size


def logical_lines(text, source="schematic"):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_device(words, where):
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if count != 6:
        raise SchematicError(f"{where}: a device needs a name, four nets and a type: {' '.join(words)}")
    name, drain, gate, source, bulk, kind = words[:6]
    if kind not in KINDS:
        raise SchematicError(f"{where}: unknown device type {kind} (known: {', '.join(KINDS)})")
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise SchematicError(f"{where}: cannot read the parameter {word!r}")
        key, value = word.split("=", 1)
        key = key.lower()
        if key not in PARAMETERS:
            raise SchematicError(f"{where}: {name} has the unknown parameter {key!r} (known: {', '.join(PARAMETERS)})")
        if key in values:
            raise SchematicError(f"{where}: {name} gives {key} twice")
        values[key] = value
    for needed in ("w", "l"):
        if needed not in values:
            raise SchematicError(f"{where}: {name} has no {needed}")
    fingers = values.get("ng", "1")
    if not fingers.isdigit() or int(fingers) < 1:
        raise SchematicError(f"{where}: {name} has a bad finger count ng={fingers}")
    if values.get("m", "1") != "1":
        raise SchematicError(f"{where}: {name} uses m, draw fingers with ng instead")
    return Device(name, kind, drain, gate, source, bulk,
                  microns(values["w"], where), microns(values["l"], where), int(fingers))


def read_schematic(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    cell = cell or path.stem
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise SchematicError(f"{path}: cannot read the schematic ({problem})") from None
    found, ports, devices = False, (), []
    inside = False
    for number, line in logical_lines(text, path):
        words = line.split()
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise SchematicError(f"{where}: {cell} has no .ends before the next .subckt")
            inside = len(words) > 1 and words[1] == cell
            if inside:
                if found:
                    raise SchematicError(f"{where}: {cell} is defined twice")
                found, ports = True, tuple(words[2:])
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] == "x":
            devices.append(parse_device(words, where))
        else:
            raise SchematicError(f"{where}: cannot read {line.strip()!r}")
    if not found:
        raise SchematicError(f"{path}: no subcircuit {cell}")
    if inside:
        raise SchematicError(f"{path}: {cell} has no .ends")
    if not ports:
        raise SchematicError(f"{path}: {cell} has no ports")
    twice = repeated(ports)
    if twice:
        raise SchematicError(f"{path}: {cell} lists the port {twice[0]} twice")

    # SPICE names are case-blind, so XN0 and xn0 are one device
    twice = repeated(device.name.lower() for device in devices)
    if twice:
        raise SchematicError(f"{path}: the device name {twice[0]} is used twice")
    return Schematic(cell, ports, tuple(devices))


def repeated(names):
    seen, twice = set(), []
    for name in names:
        if name in seen:
            twice.append(name)
        seen.add(name)
    return twice


# ------------------------------------------------------------------------------
# Magic script
# ------------------------------------------------------------------------------
def distinct(devices):
    seen = {}
    for device in devices:
        seen.setdefault(device.key, device)
    return list(seen.values())


def magic_script(devices, folder):
    folder = Path(folder)
    lines = ["crashbackups stop", "drc off", "gds flatten true"]
    for device in distinct(devices):
        size = f"w {device.finger_width} l {device.length} nf {device.fingers} m 1"
        lines += [
            "",
            f"load {device.key} -silent",
            "box 0 0 0 0",
            f"set parameters [dict merge [sg13g2::{device.kind}_defaults] {{{size} {GENERATOR_OPTIONS}}}]",
            f"sg13g2::{device.kind}_draw $parameters",
            f"gds write {folder / (device.key + '.gds')}",
        ]
    lines += ["", 'puts "DEVICES WRITTEN"', "quit -noprompt", ""]
    return "\n".join(lines)


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SchematicError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not path.is_file():
        raise SchematicError(f"{path}: the kit's Magic start-up file is missing")
    return path


def run_magic(script, folder, timeout=300):
    """Magic in batch on a Tcl script with the kit's start-up file"""
    if shutil.which("magic") is None:
        raise SchematicError("magic is not on PATH")
    rcfile = magicrc()
    try:
        return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                              cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SchematicError(f"magic did not finish {script} within {timeout} s") from None


def generate(devices, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wanted = distinct(devices)

    # Remove earlier device files first, so that a failed draw cannot pass on a stale one.
    for device in wanted:
        (folder / f"{device.key}.gds").unlink(missing_ok=True)

    script = folder / "devices.tcl"
    script.write_text(magic_script(wanted, folder))
    run = run_magic(script, folder)
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    missing = [device.key for device in wanted if not (folder / f"{device.key}.gds").is_file()]
    if "DEVICES WRITTEN" not in run.stdout or missing:
        raise SchematicError(f"magic did not write {', '.join(missing) or 'its devices'}; see {folder / 'magic.log'}")
    return {device.key: folder / f"{device.key}.gds" for device in wanted}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a cell's devices with Magic's SG13G2 generators")
    parser.add_argument("schematic")
    parser.add_argument("--out", default="build/devices")
    args = parser.parse_args(argv)
    try:
        schematic = read_schematic(args.schematic)
        folder = Path(args.out) / schematic.cell
        for key, path in generate(schematic.devices, folder).items():
            print(f"{key}: {path}")
    except SchematicError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
