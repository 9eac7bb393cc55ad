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
