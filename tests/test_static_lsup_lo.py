# ------------------------------------------------------------------------------
# test_static_lsup_lo.py    LSUP_LO_X1 static bench against known netlists
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from signoff_environment import environment, figures_of, ngspice_printing, run_bench

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
CELL    = ROOT / "cells" / "LSUP_LO_X1" / "LSUP_LO_X1.spice"
BENCH   = ROOT / "benches" / "static_lsup_lo.py"
NAMES   = ("idd_na", "vdd_na", "vddh_na", "hold_vdd_na", "hold_vddh_na", "held")

sys.path.insert(0, str(BENCH.parent))
import static_lsup_lo as bench  # noqa: E402
from command_bench import BenchError, Settings, printed  # noqa: E402
from static_lsup_xc import Point  # noqa: E402

# supplies of the typ corner
VDD  = 1.2
VDDH = 3.3


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def ran(environ):
    run = run_bench(BENCH, environ)
    figures = figures_of(run.stdout)
    assert run.returncode == 0
    assert set(figures) == set(NAMES)
    return figures


def refused(environ, message):
    run = run_bench(BENCH, environ)
    assert run.returncode != 0
    assert not figures_of(run.stdout)
    assert message in run.stderr


def case(tmp_path, name):
    return ran(environment(tmp_path, CASES / name, "typ"))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return ran(environment(tmp_path_factory.mktemp("typical"), CELL, "typ"))


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------
def test_cell_holds_with_little_current_at_typ(typical):
    assert typical["held"] == 1
    assert typical["idd_na"] < 1
    assert max(typical["hold_vdd_na"], typical["hold_vddh_na"]) < 1


@pytest.mark.parametrize("name, ohms, over", [
    ("lsup_lo_vddh_over.spice",  325e6, True),
    ("lsup_lo_vddh_under.spice", 335e6, False),
])
def test_path_from_vddh_either_side_of_the_limit(tmp_path, typical, name, ohms, over):
    figures = case(tmp_path, name)
    assert figures["vddh_na"] == pytest.approx(VDDH / ohms * 1e9 + typical["vddh_na"], rel=1e-3)
    assert figures["idd_na"] == figures["vddh_na"]
    assert (figures["idd_na"] > 10) == over
    assert figures["held"] == 1


@pytest.mark.parametrize("name, core, high", [
    ("lsup_lo_vdd_larger.spice",  60e6, 220e6),
    ("lsup_lo_vddh_larger.spice", 80e6, 165e6),
])
def test_larger_supply_current_in_both_orders(tmp_path, typical, name, core, high):
    figures = case(tmp_path, name)
    assert figures["vdd_na"] == pytest.approx(VDD / core * 1e9 + typical["vdd_na"], rel=1e-3)
    assert figures["vddh_na"] == pytest.approx(VDDH / high * 1e9 + typical["vddh_na"], rel=1e-3)
    assert figures["idd_na"] == max(figures["vdd_na"], figures["vddh_na"])

    # With VDD at 0 V only the VDDH path draws.
    assert figures["hold_vdd_na"] < 1
    assert figures["hold_vddh_na"] == pytest.approx(VDDH / high * 1e9, rel=1e-3)


def test_keeper_on_vdd_loses_the_held_low(tmp_path):
    refused(environment(tmp_path, CASES / "lsup_lo_broken_keeper.spice", "typ"), "Q left the written low value")


# ------------------------------------------------------------------------------
# refused inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("key", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDH", "SIGNOFF_HEADER",
                                 "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_variable_exits_non_zero(tmp_path, key):
    environ = environment(tmp_path, CELL, "typ")
    del environ[key]
    refused(environ, f"{key} is not set")


def test_missing_netlist_exits_non_zero(tmp_path):
    refused(environment(tmp_path, tmp_path / "absent.spice", "typ"), "absent.spice: no such file")


def test_netlist_without_the_cell_exits_non_zero(tmp_path):
    netlist = ROOT / "cells" / "LSUP_XC_X1" / "LSUP_XC_X1.spice"
    refused(environment(tmp_path, netlist, "typ"), "no subcircuit LSUP_LO_X1")


def test_garbled_netlist_exits_non_zero(tmp_path):
    refused(environment(tmp_path, CASES / "lsup_lo_garbled.spice", "typ"), "ngspice exited with")


def test_garbled_ngspice_output_exits_non_zero(tmp_path):
    # An ngspice on PATH that prints a cut and garbled list of values.
    environ = environment(tmp_path, CELL, "typ")
    environ = ngspice_printing(tmp_path, environ, CASES / "lsup_lo_garbled_output.txt")
    refused(environ, "ngspice gave no vdd_open, vddh_open")


# ------------------------------------------------------------------------------
# points along the path
# ------------------------------------------------------------------------------
def values(**changes):
    found = {"points": bench.LAST + 1}
    for point in bench.POINTS:
        found.update({f"q_{point}": 1.0, f"vdd_{point}": 1e-12, f"vddh_{point}": 1e-12})
    found.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in found.items())


@pytest.mark.parametrize("text, message", [
    (values(vddh_hold="nan"),        "ngspice gave vddh_hold as nan"),
    (values(q_closed_other="1.0x"),  "ngspice gave no q_closed_other"),
    (values(points=bench.LAST),      "the sweep gave 400 points, not 401"),
    ("",                             "ngspice gave no points"),
])
def test_path_without_its_values_fails(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        bench.points_of(printed(text), tmp_path)


def test_path_reads_each_point(tmp_path):
    found = bench.points_of(printed(values(q_hold=3.3, vdd_open=-2e-9, vddh_closed_other=4e-9)), tmp_path)
    assert found["hold"].nodes["q"] == 3.3
    assert found["open"].currents["VDD"] == -2e-9
    assert found["closed_other"].currents["VDDH"] == 4e-9


@pytest.mark.parametrize("state, data", [
    ("low",  "v = v(supply) / 1.2 * (0 + 1.2 * min(max(v(t) - 200, 0), 100) / 100)"),
    ("high", "v = v(supply) / 1.2 * (1.2 + -1.2 * min(max(v(t) - 200, 0), 100) / 100)"),
])
def test_deck_moves_clk_then_vdd_then_d(state, data):
    run  = Settings(corner="typ", vdd=VDD, vddh=VDDH, header=Path("h"), netlist=Path("n"), folder=Path("f"))
    text = bench.deck(run, ("Q", "D", "CLK", "VDD", "VDDH", "VSS"), state)
    assert "xdut q d clk vdd vddh 0 LSUP_LO_X1" in text
    assert "bclk  clk    0 v = 1.2 * (1 - min(max(v(t) - 0, 0), 100) / 100)" in text
    assert ("bvdd  supply 0 v = 1.2 * (1 - min(max(v(t) - 100, 0), 100) / 100 "
            "+ min(max(v(t) - 300, 0), 100) / 100)") in text
    assert f"bd    d      0 {data}" in text


# ------------------------------------------------------------------------------
# largest current and held level
# ------------------------------------------------------------------------------
def path(vdd, vddh, hold=(0.0, 0.0), q=0.0):
    """points of one held value, with the powered currents and the hold's in nA and Q in the hold

    Q lies midway at the powered points, so that only the hold's Q decides held."""
    found = {point: Point({"q": VDDH / 2}, {"VDD": vdd * 1e-9, "VDDH": vddh * 1e-9}) for point in bench.POINTS}
    found["hold"] = Point({"q": q}, {"VDD": hold[0] * 1e-9, "VDDH": hold[1] * 1e-9})
    return found


@pytest.mark.parametrize("low, high, expected", [
    (path(2, 1),  path(1, 1),  (2, 2, 1)),
    (path(1, 1),  path(2, 1),  (2, 2, 1)),
    (path(1, 3),  path(1, 1),  (3, 1, 3)),
    (path(1, 1),  path(1, -3), (3, 1, 3)),
    (path(-4, 1), path(1, 2),  (4, 4, 2)),
    (path(1, 2),  path(4, 1),  (4, 4, 2)),
])
def test_largest_powered_current(low, high, expected):
    found = bench.combined({"low": low, "high": high}, VDDH)
    assert (found["idd_na"], found["vdd_na"], found["vddh_na"]) == pytest.approx(expected)


@pytest.mark.parametrize("low, high, expected", [
    (path(1, 1, (5, 2)),  path(1, 1, (1, 3)),  (5, 3)),
    (path(1, 1, (1, 3)),  path(1, 1, (5, -2)), (5, 3)),
])
def test_hold_currents_apart_from_the_powered_ones(low, high, expected):
    found = bench.combined({"low": low, "high": high}, VDDH)
    assert (found["hold_vdd_na"], found["hold_vddh_na"]) == pytest.approx(expected)
    assert found["idd_na"] == pytest.approx(1)


@pytest.mark.parametrize("point", list(bench.POINTS))
def test_each_point_counts_where_it_belongs(point):
    low = path(1, 1)
    low[point] = Point({"q": 0.0}, {"VDD": 7e-9, "VDDH": 1e-9})
    found = bench.combined({"low": low, "high": path(1, 1)}, VDDH)
    powered, hold = (1, 7) if point == "hold" else (7, 0)
    assert (found["idd_na"], found["hold_vdd_na"]) == pytest.approx((powered, hold))


@pytest.mark.parametrize("low, high, expected", [
    (0.099, 0.901, 1),
    (0.101, 0.901, 0),
    (0.099, 0.899, 0),
])
def test_held_reads_q_of_each_hold(low, high, expected):
    found = bench.combined({"low": path(1, 1, q=low * VDDH), "high": path(1, 1, q=high * VDDH)}, VDDH)
    assert found["held"] == expected
