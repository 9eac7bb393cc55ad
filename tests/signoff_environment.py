# ------------------------------------------------------------------------------
# signoff_environment.py    what signoff hands a command bench
# ------------------------------------------------------------------------------
import os
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ocels.limits.toml"


def corner(name):
    with open(LIMITS, "rb") as stream:
        entries = tomllib.load(stream)["corner"]
    return next(entry for entry in entries if entry["name"] == name)


def sweep_header(title, name, temp, vddh):
    """a deck's first lines at one point of the write sweep, on the corner's process and VDD"""
    found  = corner(name)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return (f"* {title}\n"
            f".lib {models / 'cornerMOSlv.lib'} mos_{found['process']}\n"
            f".lib {models / 'cornerMOShv.lib'} mos_{found['process']}\n"
            f".temp {temp}\n"
            f".param vdd={found['vdd']} vddh={vddh}\n")


def environment(tmp_path, netlist, name):
    """the variables of one corner, with a header of the kit's models and the corner's temperature"""
    found  = corner(name)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f"* {name}\n"
                      f".lib {models / 'cornerMOSlv.lib'} mos_{found['process']}\n"
                      f".lib {models / 'cornerMOShv.lib'} mos_{found['process']}\n"
                      f".temp {found['temp']}\n")
    return dict(os.environ, SIGNOFF_CORNER=name, SIGNOFF_PROCESS=found["process"],
                SIGNOFF_VDD=str(found["vdd"]), SIGNOFF_TEMP=str(found["temp"]), SIGNOFF_SEED="",
                SIGNOFF_VDDH=str(found["params"]["vddh"]), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))
