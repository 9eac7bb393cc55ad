# ------------------------------------------------------------------------------
# signoff_environment.py    what signoff hands a command bench
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ocels.limits.toml"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)


# ------------------------------------------------------------------------------
# corner variables
# ------------------------------------------------------------------------------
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


# ------------------------------------------------------------------------------
# bench runs
# ------------------------------------------------------------------------------
def missing(netlist):
    return f"make all builds {netlist.relative_to(ROOT)}, which is missing"


def figures_of(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run_bench(bench, environ, *arguments):
    return subprocess.run([sys.executable, str(bench), *arguments], cwd=ROOT, env=environ, capture_output=True,
                          text=True)


def refused(bench, environ, message=None, pattern=None, arguments=()):
    """a run that stops with an error line and prints nothing, the message as text or as a pattern"""
    run = run_bench(bench, environ, *arguments)
    assert run.returncode != 0
    assert not run.stdout.strip()
    assert run.stderr.startswith("error: ")
    if message is not None:
        assert message in run.stderr, run.stderr
    if pattern is not None:
        assert re.search(pattern, run.stderr), run.stderr


def typical_run(bench, netlist, folder):
    """the variables, output and figures of a passing run at typ"""
    if not netlist.is_file():
        pytest.fail(missing(netlist))
    environ = environment(folder, netlist, "typ")
    run = run_bench(bench, environ)
    assert run.returncode == 0, run.stderr
    return environ, run.stdout, figures_of(run.stdout)


def check_built(netlist):
    assert netlist.is_file(), missing(netlist)


def check_printed(stdout, names):
    assert list(figures_of(stdout)) == names
    assert len(stdout.splitlines()) == len(names)


def ngspice_printing(folder, environ, output):
    """the variables with an ngspice first on PATH that prints the output file"""
    programs = folder / "bin"
    programs.mkdir()
    (programs / "ngspice").write_text(f"#!/bin/sh\ncat {output}\n")
    (programs / "ngspice").chmod(0o755)
    return dict(environ, PATH=f"{programs}:{environ['PATH']}")
