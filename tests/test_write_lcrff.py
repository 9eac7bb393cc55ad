# ------------------------------------------------------------------------------
# test_write_lcrff.py    LCRFF_X1 write bench against a hand calculation
# ------------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from signoff_environment import corner, sweep_header

ROOT  = Path(__file__).resolve().parents[1]
CELL  = ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.spice"

sys.path.insert(0, str(ROOT / "benches"))
import series_stack as stack  # noqa: E402
import write_lcrff  # noqa: E402
from command_bench import BenchError, body, ngspice, printed  # noqa: E402

# worst point of the write sweep, on the slow corner's process and VDD
CORNER = "slow"
TEMP   = -40
VDDH   = 3.6
VDD    = corner(CORNER)["vdd"]

# At this point the hand pull-down comes within 0.04% of the bench's and the
# pull-up within 0.01%. The tolerance is the one LSUP_LO_X1 is held to.
AGREE  = 0.15
LIMIT  = 10

# The thin master nMOS and the slave pMOS share the tables of LSUP_LO_X1's devices.
DEVICES = {"XN6": "xn6", "XN7": "xn7", "XN3": "xn0", "XP10": "xp6", "XP11": "xp7"}


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def header(title):
    return sweep_header(title, CORNER, TEMP, VDDH)


def bench(folder, netlist):
    return write_lcrff.measure(folder, header("write_lcrff"), netlist)


def attempt(folder, netlist):
    """the figures that the two decks printed, and the error that stopped them if one did"""
    try:
        return bench(folder, netlist), None
    except BenchError as error:
        found = {}
        for name in write_lcrff.DECKS:
            log = folder / f"{name}.log"
            if log.is_file():
                found.update(printed(log.read_text()))
        return found, str(error)


def hand(folder):
    ngspice(folder, "devices", header("write_ratio_devices") + body(stack.DECK))
    return stack.write_ratio(folder, VDDH, "LCRFF_X1")


def changed(folder, device, change):
    """a copy of the schematic in the folder with one device line changed"""
    lines, found = [], 0
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words and words[0] == device:
            line, found = " ".join(change(words)), found + 1
        lines.append(line)
    assert found == 1
    folder.mkdir(parents=True)
    netlist = folder / "LCRFF_X1.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return netlist


def half_width(words):
    return [f"w={float(word[2:-1]) / 2:.2f}u" if word.startswith("w=") else word for word in words]


def gate_on_vdd(words):
    return [*words[:2], "VDD", *words[3:]]


def removed(words):
    return []


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("write")
    half   = changed(folder / "netlist_half", "XN7", half_width)
    low    = changed(folder / "netlist_low", "XN4", gate_on_vdd)
    open_x = changed(folder / "netlist_open", "XP4", removed)
    with ThreadPoolExecutor(max_workers=5) as pool:
        futures = {"hand":    pool.submit(hand, folder / "hand"),
                   "nominal": pool.submit(bench, folder / "nominal", CELL),
                   "half":    pool.submit(bench, folder / "half", half),
                   "low":     pool.submit(attempt, folder / "low", low),
                   "open":    pool.submit(attempt, folder / "open", open_x)}
    return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# bench against hand
# ------------------------------------------------------------------------------
def test_hand_ratio_agrees_with_the_bench(runs):
    assert runs["hand"]["ratio"] == pytest.approx(runs["nominal"]["ratio"], rel=AGREE)


@pytest.mark.parametrize("current", ["i_pd_ua", "i_pu_ua"])
def test_each_current_agrees_with_the_bench(runs, current):
    assert runs["hand"][current] == pytest.approx(runs["nominal"][current], rel=AGREE)


def test_schematic_writes_with_its_master_set(runs):
    assert runs["nominal"]["written"] == 1
    assert runs["nominal"]["master_v"] > 0.9 * VDD


def test_half_width_lower_pass_device_fails_the_ratio(runs):
    assert runs["half"]["ratio"] < LIMIT <= runs["nominal"]["ratio"]
    assert runs["half"]["i_pu_ua"] == pytest.approx(runs["nominal"]["i_pu_ua"], rel=1e-3)


def test_master_held_low_fails_the_ratio_and_the_write(runs):
    """XN4 gated from VDD, so x cannot rise"""
    found, error = runs["low"]
    assert found["master_v"] < 0.5 * VDD
    assert found["ratio"] < LIMIT
    assert found["written"] == 0
    assert error and "rise_delay" in error


def test_master_without_x_pull_up_fails_the_write(runs):
    """XP4 missing, which the node a held in the ratio copy hides from master_v"""
    found, error = runs["open"]
    assert found["master_v"] > 0.9 * VDD
    assert found["written"] == 0
    assert error and "rise_delay" in error


def sizes(text, names):
    """model and size words of the named device lines"""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in names:
            found[names[words[0]]] = [word for word in words if word.startswith(("sg13_", "w=", "l=", "ng="))]
    return found


def test_devices_are_the_cells():
    cell = sizes(CELL.read_text(), DEVICES)
    assert len(cell) == len(DEVICES)
    assert sizes(stack.DECK.read_text(), {name: name for name in DEVICES.values()}) == cell
    assert set(DEVICES.values()) == {*stack.STACKS["LCRFF_X1"]["down"], *stack.STACKS["LCRFF_X1"]["up"]}


# ------------------------------------------------------------------------------
# tables of resistors
# ------------------------------------------------------------------------------
OHMS = {"xn2": 1.5e3, "xn3": 3e3, "xn0": 1e3, "xn6": 1e3, "xn7": 2.5e3, "xp6": 4e3, "xp7": 2e3}
TOP  = 1.2


def write_tables(folder):
    """each device of the deck as a resistor, in the columns that wrdata writes"""
    steps = [step * TOP / 24 for step in range(25)]
    inner = [step * 0.4 / 8 for step in range(9)]
    high  = [VDDH / 2 + step * VDDH / 48 for step in range(25)]
    rows = {"xn2": [(ml, (TOP - ml) / OHMS["xn2"]) for ml in steps],
            "xn6": [(ml, (TOP - ml) / OHMS["xn6"]) for ml in steps],
            "xn3": [(ml, xn, (ml - xn) / OHMS["xn3"]) for ml in steps for xn in inner],
            "xn7": [(ml, xn, (ml - xn) / OHMS["xn7"]) for ml in steps for xn in inner],
            "xn0": [(xn, xn / OHMS["xn0"]) for xn in inner],
            "xp6": [(pl, (VDDH - pl) / OHMS["xp6"]) for pl in high],
            "xp7": [(pl, (pl - VDDH / 2) / OHMS["xp7"]) for pl in high]}
    for name, table in rows.items():
        heading = " ".join(("v-sweep", *stack.TABLES[name]))
        lines = [" ".join(f"{value:.9e}" for value in (row[0], *row)) for row in table]
        (folder / f"{name}.dat").write_text("\n".join([heading, *lines]) + "\n")


@pytest.mark.parametrize("cell, down", [("LCRFF_X1", ("xn6", "xn7", "xn0")), ("LSUP_LO_X1", ("xn2", "xn3", "xn0"))])
def test_each_cell_reads_its_own_stack(tmp_path, cell, down):
    write_tables(tmp_path)
    found = stack.write_ratio(tmp_path, VDDH, cell)
    pull_down = TOP / sum(OHMS[name] for name in down)
    pull_up   = VDDH / 2 / (OHMS["xp6"] + OHMS["xp7"])
    assert found["i_pd_ua"] == pytest.approx(pull_down * 1e6, rel=1e-6)
    assert found["i_pu_ua"] == pytest.approx(pull_up * 1e6, rel=1e-6)
    assert found["ratio"] == pytest.approx(pull_down / pull_up, rel=1e-6)


# ------------------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------------------
def test_missing_pass_table_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "xn7.dat").unlink()
    with pytest.raises(BenchError, match=r"xn7\.dat: cannot read the table"):
        stack.write_ratio(tmp_path, VDDH, "LCRFF_X1")


def test_garbled_pass_table_fails(tmp_path):
    write_tables(tmp_path)
    path = tmp_path / "xn6.dat"
    path.write_text(path.read_text().replace("\n", "\n 0 0 x\n", 1))
    with pytest.raises(BenchError, match=r"xn6\.dat:2: .* is not a row of numbers"):
        stack.write_ratio(tmp_path, VDDH, "LCRFF_X1")


def test_cell_without_stack_fails(tmp_path):
    write_tables(tmp_path)
    with pytest.raises(BenchError, match="LCRFF_SP_X1: no write stack"):
        stack.write_ratio(tmp_path, VDDH, "LCRFF_SP_X1")


def test_ports_in_another_order_fail(tmp_path):
    netlist = tmp_path / "LCRFF_X1.spice"
    netlist.write_text(CELL.read_text().replace(".subckt LCRFF_X1 D CLK Q", ".subckt LCRFF_X1 CLK D Q"))
    with pytest.raises(BenchError, match="in the order CLK D Q VDD VDDH VSS"):
        write_lcrff.measure(tmp_path, header("write_lcrff"), netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the netlist"):
        write_lcrff.measure(tmp_path, header("write_lcrff"), tmp_path / "LCRFF_X1.spice")


def test_deck_without_its_figure_fails(tmp_path, monkeypatch):
    deck = tmp_path / "ratio.sp"
    text = (ROOT / "benches" / "write_lcrff_ratio.sp").read_text()
    deck.write_text(text.replace('echo "master_v = $&master"\n', ""))
    monkeypatch.setitem(write_lcrff.DECKS, "ratio", (deck, write_lcrff.DECKS["ratio"][1]))
    with pytest.raises(BenchError, match="ngspice gave no master_v"):
        write_lcrff.measure(tmp_path / "run", header("write_lcrff"), CELL)
