# ------------------------------------------------------------------------------
# test_hold_current.py    LCRFF_X1 hold current against a hand calculation
# ------------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ocels.devices import read_schematic
from signoff_environment import corner, environment, sweep_header

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.spice"

sys.path.insert(0, str(ROOT / "benches"))
import hold_current as hold  # noqa: E402
import retention  # noqa: E402
from command_bench import BenchError, body, ngspice  # noqa: E402

# slow corner, where leakage is largest and the subthreshold current dominates
CORNER = "slow"
POINT  = corner(CORNER)
VDD    = POINT["vdd"]
VDDH   = POINT["params"]["vddh"]
TEMP   = POINT["temp"]
LCRFF  = retention.CELLS["LCRFF_X1"]

# At this point the hand sum lies 1.2% above the held state's VDDH current
# for a stored 1 and 1.7% for a stored 0, of which the pass devices' drain
# junction, scaled by width alone, gives 2%. The tolerance catches a factor
# of 2 and also a lost drain junction of the slave pMOS, 16% of the sum,
# which the 15% of the Liberty leakage (Ocels Characterisation, section 7)
# would let pass.
AGREE  = 0.10


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def hand(folder):
    ngspice(folder, "devices", sweep_header("hold_devices", CORNER, TEMP, VDDH) + body(hold.DECK))
    return hold.hold_current(folder, VDDH)


def held(folder, header, value):
    return retention.one_value(folder, LCRFF, retention.Sequence(value, VDD, VDDH), header, CELL, None)


def standby(folder, header):
    return retention.standby(folder, LCRFF, VDD, VDDH, header, CELL)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold")
    header = f".include {environment(folder, CELL, CORNER)['SIGNOFF_HEADER']}\n"
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {"hand":    pool.submit(hand, folder / "hand"),
                   0:         pool.submit(held, folder / "value_0", header, 0),
                   1:         pool.submit(held, folder / "value_1", header, 1),
                   "standby": pool.submit(standby, folder / "standby", header)}
    return {name: future.result() for name, future in futures.items()}


def bench_current(runs, value):
    """current that the held state draws from VDDH"""
    return -runs[value]["points"]["hold"]["i_vddh"]


# ------------------------------------------------------------------------------
# bench against hand
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value", [0, 1])
def test_held_state_keeps_the_value(runs, value):
    assert runs[value]["steady"]


@pytest.mark.parametrize("value", [0, 1])
def test_hand_current_agrees_with_the_held_state(runs, value):
    assert runs["hand"]["i_vddh"][value] == pytest.approx(bench_current(runs, value), rel=AGREE)


def test_values_differ_in_the_same_direction(runs):
    bench = bench_current(runs, 1) - bench_current(runs, 0)
    found = runs["hand"]["i_vddh"][1] - runs["hand"]["i_vddh"][0]
    if abs(bench) > AGREE * max(bench_current(runs, value) for value in (0, 1)):
        assert found * bench > 0
    else:
        assert abs(found) <= AGREE * max(runs["hand"]["i_vddh"].values())


def test_hand_standby_power_agrees_with_the_bench(runs):
    assert runs["hand"]["pvddh_pw"] == pytest.approx(runs["standby"]["pvddh_pw"], rel=AGREE)


@pytest.mark.parametrize("value", [0, 1])
def test_every_part_draws_from_vddh(runs, value):
    assert all(current >= 0 for current in runs["hand"]["parts"][value].values())


def test_deck_devices_are_the_tables():
    """each device of the deck is 1 um on one finger, of its table's type and length"""
    names = {"xnu": "n_upper", "xnl": "n_lower", "xpu": "p_upper", "xpl": "p_lower", "xgn": "n_gate", "xgp": "p_gate"}
    found = {}
    for line in hold.DECK.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            sizes = dict(word.split("=") for word in words if "=" in word)
            assert (sizes["w"], sizes["ng"]) == ("1u", "1")
            found[names[words[0]]] = (words[5], float(sizes["l"].removesuffix("u")))
    assert found == hold.DEVICES


# ------------------------------------------------------------------------------
# tables of resistors
# ------------------------------------------------------------------------------
# Each device of the deck is a resistor per um of width, and each junction
# that VDDH reverse-biases draws a fixed current per um.
OHMS     = {"n_upper": 1e3, "n_lower": 2e3, "p_upper": 4e3, "p_lower": 3e3, "n_gate": 5e4, "p_gate": 8e4}
JUNCTION = {"n": 1e-6, "p": 3e-6}
TOP      = 3.6


def write_tables(folder):
    volts = [step * TOP / 72 for step in range(73)]
    rows = {"n_upper": [(v, (VDDH - v) / OHMS["n_upper"], (VDDH - v) / OHMS["n_upper"] + JUNCTION["n"])
                        for v in volts],
            "n_lower": [(v, v / OHMS["n_lower"]) for v in volts],
            "p_upper": [(v, (VDDH - v) / OHMS["p_upper"], (VDDH - v) / OHMS["p_upper"]) for v in volts],
            "p_lower": [(v, v / OHMS["p_lower"], JUNCTION["p"]) for v in volts],
            "n_gate":  [(v, v / OHMS["n_gate"]) for v in volts],
            "p_gate":  [(v, v / OHMS["p_gate"]) for v in volts]}
    for name, table in rows.items():
        heading = " ".join(("v-sweep", *hold.TABLES[name]))
        lines = [" ".join(f"{value:.12e}" for value in (row[0], *row)) for row in table]
        (folder / f"{name}.dat").write_text("\n".join([heading, *lines]) + "\n")


def expected(netlist, value):
    """VDDH current of one stored value with the tables of resistors"""
    schematic = read_schematic(netlist, "LCRFF_X1")
    width = {device.name: device.width for device in schematic.devices}
    total = 0.0
    for upper, lower in hold.HOLD["LCRFF_X1"][value].paths:
        polarity = schematic.device(upper).polarity
        ohms = (OHMS[f"{polarity}_upper"] / width[upper] + OHMS[f"{polarity}_lower"] / width[lower])
        junction = width[upper] if polarity == "n" else width[lower]
        total += VDDH / ohms + JUNCTION[polarity] * junction
    gates = {1: {"XN10": "n", "XN11": "n", "XN15": "n", "XP15": "p"},
             0: {"XN12": "n", "XN13": "n", "XN14": "n", "XP14": "p"}}[value]
    total += sum(width[name] * VDDH / OHMS[f"{polarity}_gate"] for name, polarity in gates.items())
    return total


def changed(folder, names, change):
    """a copy of the schematic with the named device lines changed"""
    lines, found = [], 0
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            line, found = " ".join(change(words)), found + 1
        lines.append(line)
    assert found == len(names)
    netlist = folder / "LCRFF_X1.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return netlist


def widened(words):
    return [f"w={float(word[2:-1]) * 4:.2f}u" if word.startswith("w=") else word for word in words]


@pytest.mark.parametrize("value", [0, 1])
def test_sum_of_the_paths_and_gates(tmp_path, value):
    write_tables(tmp_path)
    found = hold.hold_current(tmp_path, VDDH)
    assert found["i_vddh"][value] == pytest.approx(expected(CELL, value), rel=1e-6)
    assert len(found["parts"][value]) == 7


@pytest.mark.parametrize("devices, larger", [(("XP10", "XP11"), 1), (("XP12", "XP13"), 0)])
def test_standby_power_takes_the_larger_value(tmp_path, devices, larger):
    write_tables(tmp_path)
    netlist = changed(tmp_path, devices, widened)
    found = hold.hold_current(tmp_path, VDDH, netlist=netlist)
    smaller = 1 - larger
    assert found["i_vddh"][larger] == pytest.approx(expected(netlist, larger), rel=1e-6)
    assert found["i_vddh"][smaller] == pytest.approx(expected(CELL, smaller), rel=1e-6)
    assert found["i_vddh"][larger] > found["i_vddh"][smaller]
    assert found["pvddh_pw"] == pytest.approx(found["i_vddh"][larger] * VDDH * 1e12, rel=1e-9)


def test_lone_device_takes_the_full_supply(tmp_path, monkeypatch):
    write_tables(tmp_path)
    paths = (("XP10", "XP11"), ("XN12", "XN13"), ("XN8",))
    monkeypatch.setitem(hold.HOLD, "LCRFF_X1", {1: hold.Hold("sr", paths)})
    found = hold.hold_current(tmp_path, VDDH)
    width = read_schematic(CELL).device("XN8").width
    assert found["parts"][1]["XN8"] == pytest.approx(width * (VDDH / OHMS["n_upper"] + JUNCTION["n"]), rel=1e-9)


def test_supply_at_the_top_of_the_sweep_is_read(tmp_path):
    write_tables(tmp_path)
    assert hold.hold_current(tmp_path, TOP)["pvddh_pw"] > 0


def test_supply_past_the_top_of_the_sweep_fails(tmp_path):
    write_tables(tmp_path)
    with pytest.raises(BenchError, match="lies outside the sweep"):
        hold.hold_current(tmp_path, TOP + 0.01)


# ------------------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------------------
def test_missing_table_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "n_lower.dat").unlink()
    with pytest.raises(BenchError, match=r"n_lower\.dat: cannot read the table"):
        hold.hold_current(tmp_path, VDDH)


def test_garbled_table_row_fails(tmp_path):
    write_tables(tmp_path)
    path = tmp_path / "p_upper.dat"
    path.write_text(path.read_text().replace("\n", "\n 0 0 x 0\n", 1))
    with pytest.raises(BenchError, match=r"p_upper\.dat:2: .* is not a row of numbers"):
        hold.hold_current(tmp_path, VDDH)


def test_table_without_its_column_fails(tmp_path):
    write_tables(tmp_path)
    path = tmp_path / "p_lower.dat"
    path.write_text(path.read_text().replace("i_high", "i_bulk", 1))
    with pytest.raises(BenchError, match=r"p_lower\.dat: no column i_high"):
        hold.hold_current(tmp_path, VDDH)


def test_cell_without_hold_paths_fails(tmp_path):
    write_tables(tmp_path)
    with pytest.raises(BenchError, match="LCRFF_SP_X1: no hold paths"):
        hold.hold_current(tmp_path, VDDH, "LCRFF_SP_X1", CELL)


def test_missing_schematic_fails(tmp_path):
    write_tables(tmp_path)
    with pytest.raises(BenchError, match="no such schematic"):
        hold.hold_current(tmp_path, VDDH, netlist=tmp_path / "LCRFF_X1.spice")


def test_schematic_without_a_path_device_fails(tmp_path):
    write_tables(tmp_path)
    netlist = changed(tmp_path, ("XN9",), lambda words: [])
    with pytest.raises(BenchError, match="no device XN9"):
        hold.hold_current(tmp_path, VDDH, netlist=netlist)


@pytest.mark.parametrize("device, length", [("XN8", "0.46u"), ("XP11", "3.99u"), ("XP15", "0.41u")])
def test_device_just_off_its_table_length_fails(tmp_path, device, length):
    write_tables(tmp_path)
    netlist = changed(tmp_path, (device,), lambda words: [f"l={length}" if word.startswith("l=") else word
                                                          for word in words])
    with pytest.raises(BenchError, match=f"{device} is sg13_hv_.mos of {length[:-1]} um"):
        hold.hold_current(tmp_path, VDDH, netlist=netlist)


def test_pair_without_a_shared_node_fails(tmp_path, monkeypatch):
    write_tables(tmp_path)
    monkeypatch.setitem(hold.HOLD, "LCRFF_X1", {1: hold.Hold("sr", (("XN8", "XN13"),))})
    with pytest.raises(BenchError, match="XN8 and XN13 are not a pair"):
        hold.hold_current(tmp_path, VDDH)


def test_path_of_three_devices_fails(tmp_path, monkeypatch):
    write_tables(tmp_path)
    monkeypatch.setitem(hold.HOLD, "LCRFF_X1", {1: hold.Hold("sr", (("XN8", "XN9", "XN4"),))})
    with pytest.raises(BenchError, match="XN8/XN9/XN4: a hold path has one or two devices"):
        hold.hold_current(tmp_path, VDDH)
