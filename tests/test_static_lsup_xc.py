# ------------------------------------------------------------------------------
# test_static_lsup_xc.py    LSUP_XC_X1 static bench against known netlists
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

from signoff_environment import FIGURE, environment, figures_of, run_bench

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
CELL    = ROOT / "cells" / "LSUP_XC_X1" / "LSUP_XC_X1.spice"
BENCH   = ROOT / "benches" / "static_lsup_xc.py"

sys.path.insert(0, str(BENCH.parent))
import static_lsup_xc as bench  # noqa: E402
from command_bench import BenchError, kit_osdi, printed  # noqa: E402
from static_lsup_xc import Point  # noqa: E402

# transient phase and its settled end in s
PHASE   = 100e-6
SETTLED = 10e-6
EDGE    = 1e-9
RAMP    = 200e-6


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def ran(environ):
    run = run_bench(BENCH, environ)
    assert run.returncode == 0
    return figures_of(run.stdout)


def point(vdd, vddh):
    return Point({}, {"VDD": vdd, "VDDH": vddh})


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    environ = environment(folder, CELL, "typ")
    return environ, ran(environ)


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------
def test_cell_holds_with_little_current_at_typ(typical):
    _, figures = typical
    assert figures["held"] == 1
    assert figures["idd_na"] < 10


def test_ramp_with_a_low_finds_the_write_against_the_held_high(typical):
    # The pull-down of x turns on as VDD returns and fights the latch pMOS
    # until the latch flips, which the row on the ramp lists as unmet.
    _, figures = typical
    assert figures["ramp_vddh_na"] > 1000
    assert figures["ramp_na"] == figures["ramp_vddh_na"]


def test_plain_pair_fails_at_skew(tmp_path):
    figures = ran(environment(tmp_path, CASES / "lsup_plain_pair.spice", "skew"))
    assert figures["held"] == 0 or figures["idd_na"] > 10


def test_path_into_vdd_counts_on_each_supply(tmp_path):
    # The two currents are equal and opposite, so their sum would pass.
    figures = ran(environment(tmp_path, CASES / "lsup_vddh_into_vdd.spice", "typ"))
    assert figures["idd_na"] > 10
    assert figures["vdd_na"] > 10
    assert figures["vddh_na"] > 10
    assert figures["vdd_na"] == pytest.approx(figures["vddh_na"], rel=0.01)


def test_missing_netlist_exits_non_zero(tmp_path):
    run = run_bench(BENCH, environment(tmp_path, tmp_path / "absent.spice", "typ"))
    assert run.returncode != 0
    assert not figures_of(run.stdout)


def test_garbled_netlist_exits_non_zero(tmp_path):
    run = run_bench(BENCH, environment(tmp_path, CASES / "lsup_garbled.spice", "typ"))
    assert run.returncode != 0
    assert not figures_of(run.stdout)


# ------------------------------------------------------------------------------
# largest current and held level
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("points, expected", [
    ([point(2e-9, 1e-9), point(1e-9, 1e-9)], (2, 2, 1)),
    ([point(1e-9, 2e-9), point(1e-9, 1e-9)], (2, 1, 2)),
    ([point(1e-9, 1e-9), point(-3e-9, 1e-9)], (3, 3, 1)),
    ([point(-3e-9, 1e-9), point(1e-9, 1e-9)], (3, 3, 1)),
    ([point(1e-9, 1e-9), point(1e-9, -4e-9)], (4, 1, 4)),
    ([point(1e-9, -4e-9), point(1e-9, 1e-9)], (4, 1, 4)),
])
def test_largest_current(points, expected):
    found = bench.currents(points)
    assert (found["idd_na"], found["vdd_na"], found["vddh_na"]) == pytest.approx(expected)


@pytest.mark.parametrize("low, high, expected", [
    (0.099, 0.901, 1),
    (0.101, 0.901, 0),
    (0.099, 0.899, 0),
    (0.101, 0.899, 0),
])
def test_held_within_a_tenth_of_vddh(low, high, expected):
    vddh = 3.6
    assert bench.held({"low": low * vddh, "high": high * vddh}, vddh) == expected


@pytest.mark.parametrize("ramps, expected", [
    ([{"ramp_vdd_na": 2, "ramp_vddh_na": 1, "ramp_between": 0}, {"ramp_vdd_na": 1, "ramp_vddh_na": 3, "ramp_between": 0}],
     (3, 2, 3, 1)),
    ([{"ramp_vdd_na": 1, "ramp_vddh_na": 3, "ramp_between": 0}, {"ramp_vdd_na": 2, "ramp_vddh_na": 1, "ramp_between": 0}],
     (3, 2, 3, 1)),
    ([{"ramp_vdd_na": 5, "ramp_vddh_na": 1, "ramp_between": 1}, {"ramp_vdd_na": 1, "ramp_vddh_na": 1, "ramp_between": 0}],
     (5, 5, 1, 0)),
    ([{"ramp_vdd_na": 1, "ramp_vddh_na": 1, "ramp_between": 0}, {"ramp_vdd_na": 5, "ramp_vddh_na": 1, "ramp_between": 1}],
     (5, 5, 1, 0)),
])
def test_ramp_largest_current_and_level(ramps, expected):
    found = bench.ramped(ramps)
    assert (found["ramp_na"], found["ramp_vdd_na"], found["ramp_vddh_na"], found["ramp_defined"]) == expected


@pytest.mark.parametrize("text", ["ramp_vdd_na = 1\nramp_vddh_na = 2\n",
                                  "ramp_vdd_na = 1\nramp_vddh_na = nan\nramp_between = 0\n"])
def test_ramp_without_a_figure_fails(tmp_path, text):
    with pytest.raises(BenchError):
        bench.ramp_of(printed(text), tmp_path)


def test_ramp_level_just_past_a_tenth_of_vddh(tmp_path):
    control = "\n".join(bench.ramp_control(3.0))
    assert "(v(y) gt 0.3) * (v(y) lt 2.7)" in control


# ------------------------------------------------------------------------------
# second method
# ------------------------------------------------------------------------------
def transient_deck(environ):
    """the four states in turn, each long enough to settle, with one measure per supply and state"""
    vdd = float(environ["SIGNOFF_VDD"])
    vddh = float(environ["SIGNOFF_VDDH"])
    # A high, VDD off after it, A low with VDD back, VDD off after it
    supply = [(0, vdd), (2, vdd), (2, 0), (3, 0), (3, vdd), (4, vdd), (4, 0)]
    data   = [(0, 0), (1, 0), (1, vdd), (2, vdd), (2, 0)]

    def wave(corners):
        steps = []
        for index, (phase, volts) in enumerate(corners):
            shift = EDGE if index and corners[index - 1][1] != volts else 0.0
            steps.append(f"{phase * PHASE + shift:.9g} {volts:g}")
        return f"pwl({' '.join(steps)})"

    lines = [f".include {environ['SIGNOFF_HEADER']}",
             f".include {environ['SIGNOFF_NETLIST']}",
             "xdut a y vdd vddh 0 LSUP_XC_X1",
             f"vvdd  vdd  0 {wave(supply)}",
             f"vvddh vddh 0 {vddh:g}",
             f"va    a    0 {wave(data)}",
             ".control",
             f"tran 10n {5 * PHASE:g} 0 {SETTLED / 10:g}"]
    for phase in range(5):
        for source in ("vvdd", "vvddh"):
            lines.append(f"meas tran {source}_{phase} avg i({source}) "
                         f"from={(phase + 1) * PHASE - SETTLED:g} to={(phase + 1) * PHASE:g}")
    lines += ["quit", ".endc", ".end", ""]
    return "* static_lsup_xc settled transient\n" + "\n".join(lines)


def second_run(folder, name, text):
    """ngspice on a deck of the test's own, one thread, in its own folder"""
    (folder / ".spiceinit").write_text("set num_threads=1\n" +
                                       "".join(f"osdi '{path}'\n" for path in kit_osdi()))
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0
    return run


def test_current_matches_a_settled_transient(typical, tmp_path):
    environ, figures = typical
    run = second_run(tmp_path, "transient", transient_deck(environ))
    measured = {name: abs(float(value)) * 1e9 for name, value in FIGURE.findall(run.stdout)
                if name.startswith("vvdd")}
    assert len(measured) == 10
    assert max(measured.values()) == pytest.approx(figures["idd_na"], rel=0.1)


def ramp_deck(environ):
    """A high with VDD up, VDD off with A low, then VDD back over 200 us with A still low

    The peak is taken up to 1 us before Y falls, since the flip itself draws a
    short current that the DC sweep steps over."""
    vdd  = float(environ["SIGNOFF_VDD"])
    vddh = float(environ["SIGNOFF_VDDH"])
    lines = [f".include {environ['SIGNOFF_HEADER']}",
             f".include {environ['SIGNOFF_NETLIST']}",
             "xdut a y vdd vddh 0 LSUP_XC_X1",
             f"vvdd  vdd  0 pwl(0 {vdd:g} 1u {vdd:g} 1.001u 0 2u 0 {2e-6 + RAMP:g} {bench.RAMP_TOP:g})",
             f"vvddh vddh 0 {vddh:g}",
             f"va    a    0 pwl(0 {vdd:g} 1u {vdd:g} 1.001u 0)",
             ".control",
             f"tran 20n {2e-6 + RAMP:g}",
             "let vddh_na = abs(i(vvddh)) * 1e9",
             f"meas tran flip when v(y)={vddh / 2:g} fall=1",
             "let before = flip - 1u",
             "meas tran peak max vddh_na from=2u to=$&before",
             "quit", ".endc", ".end", ""]
    return "* static_lsup_xc slow VDD ramp\n" + "\n".join(lines)


def test_ramp_current_matches_a_slow_transient_ramp(typical, tmp_path):
    environ, figures = typical
    run  = second_run(tmp_path, "ramp", ramp_deck(environ))
    peak = float(re.search(r"^peak\s+=\s+(\S+)", run.stdout, re.M).group(1))
    assert peak == pytest.approx(figures["ramp_vddh_na"], rel=0.15)
