# ------------------------------------------------------------------------------
# test_retention.py    retention bench of LCRFF_X1
# ------------------------------------------------------------------------------
import os
import shutil
import struct
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from signoff_environment import corner, environment, refused

ROOT  = Path(__file__).resolve().parents[1]
CELL  = ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.spice"
MODEL = ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.v"
PATCH = ROOT / "tests" / "cases" / "retention_model_follows_d.patch"
BENCH = ROOT / "benches" / "retention.py"

ARGUMENTS = ("LCRFF_X1",)

sys.path.insert(0, str(ROOT / "benches"))
import retention  # noqa: E402
from command_bench import BenchError  # noqa: E402

FLOP = retention.CELLS["LCRFF_X1"]

# The min that ngspice measures and the one read back from the raw file share
# their points, so they agree to the raw file's rounding.
SAME_READING = 1e-6


# ------------------------------------------------------------------------------
# copies of the cell and the model
# ------------------------------------------------------------------------------
def header(name):
    found  = corner(name)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return (f".lib {models / 'cornerMOSlv.lib'} mos_{found['process']}\n"
            f".lib {models / 'cornerMOShv.lib'} mos_{found['process']}\n"
            f".temp {found['temp']}\n")


def levels(name):
    found = corner(name)
    return found["vdd"], found["params"]["vddh"]


def changed(folder, changes):
    """a copy of the schematic with the named device lines changed"""
    lines, seen = [], set()
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            line = " ".join(changes[words[0]](words))
            seen.add(words[0])
        lines.append(line)
    assert seen == set(changes)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "LCRFF_X1.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return netlist


def source_on_vdd(words):
    return [*words[:3], "VDD", *words[4:]]


def gate_on_xn(words):
    return [words[0], words[1], "xn", *words[3:]]


def patched_model(folder):
    """a copy of the model with the planted bug applied by git"""
    target = folder / "cells" / "LCRFF_X1"
    target.mkdir(parents=True)
    shutil.copy(MODEL, target / "LCRFF_X1.v")
    subprocess.run(["git", "apply", str(PATCH)], cwd=folder, check=True, capture_output=True)
    return target / "LCRFF_X1.v"


def values(folder, netlist, name):
    """both stored values through the sequence on a netlist, at a corner"""
    vdd, vddh = levels(name)
    return [retention.one_value(folder / f"value_{value}", FLOP, retention.Sequence(value, vdd, vddh),
                                header(name), netlist, None) for value in (0, 1)]


def bench(folder, netlist, name, model=None):
    vdd, vddh = levels(name)
    return retention.runs(folder, FLOP, vdd, vddh, header(name), netlist, model)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("retention")
    keeper = changed(folder / "keeper", {"XP10": source_on_vdd, "XP12": source_on_vdd})
    follow = changed(folder / "follow", {"XN14": gate_on_xn, "XP14": gate_on_xn})
    model  = patched_model(folder / "model")
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {"nominal":     pool.submit(bench, folder / "nominal", CELL, "typ"),
                   "planted":     pool.submit(bench, folder / "planted", CELL, "typ", model),
                   "keeper":      pool.submit(bench, folder / "keeper_run", keeper, "slow"),
                   "follow":      pool.submit(bench, folder / "follow_run", follow, "typ")}
    found = {name: future.result() for name, future in futures.items()}
    found["folder"] = folder
    return found


# ------------------------------------------------------------------------------
# the cell and its faulty copies
# ------------------------------------------------------------------------------
def test_both_stored_values_come_back(runs):
    results, halved = runs["nominal"]
    for result in results:
        stored = str(result["value"])
        assert result["spice"] == {"before": stored, "after": stored}
        assert result["model"] == {"before": stored, "after": stored}
        assert result["steady"]
    assert halved["spice"] == {"before": "1", "after": "1"}
    figures = retention.summary(results, halved)
    assert figures["match"] == 1
    assert figures["high_ratio"] > 0.9
    assert figures["i_hold_na"] < 10
    assert figures["idd_rest_na"] < 100
    assert figures["dc_ratio"] < 1.5


def test_planted_model_that_follows_d_fails_the_match(runs):
    results, halved = runs["planted"]
    assert [result["model"]["after"] for result in results] == ["1", "0"]
    assert [result["spice"]["after"] for result in results] == ["0", "1"]
    assert retention.summary(results, halved)["match"] == 0


def test_keeper_cut_from_vddh_fails_after_the_hold(runs):
    """the slave pull-ups fed from VDD, so the retained high rests on charge in the hold"""
    results, halved = runs["keeper"]
    figures = retention.summary(results, halved)
    assert figures["match"] == 0
    assert not any(result["steady"] for result in results)
    assert [result["spice"]["after"] for result in results] != ["0", "1"]
    assert figures["high_ratio"] < 0.6


def test_q_that_follows_d_fails_the_match(runs):
    """the level-down inverter fed from the master, so Q shows D"""
    results, halved = runs["follow"]
    assert [result["spice"]["after"] for result in results] == ["1", "0"]
    assert all(result["steady"] for result in results)
    assert retention.summary(results, halved)["match"] == 0


# ------------------------------------------------------------------------------
# second reading of the retained high
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value", [0, 1])
def test_retained_high_agrees_with_the_raw_file(runs, value):
    results, _ = runs["nominal"]
    vdd, vddh = levels("typ")
    sequence  = retention.Sequence(value, vdd, vddh)
    names, rows = retention.read_raw(runs["folder"] / "nominal" / f"value_{value}" / f"value_{value}.raw")
    column = names.index(f"v(xw.{FLOP.low[1 - value]})")
    start, stop = sequence.starts()["power_down"], sequence.ends()["restored"]
    lowest = min(row[column] for row in rows if start <= row[0] <= stop)
    assert lowest / vddh == pytest.approx(results[value]["high_ratio"], rel=SAME_READING)


def test_halved_case_has_twice_the_ramp_points(runs):
    vdd, vddh = levels("typ")
    single = retention.Sequence(1, vdd, vddh)
    points = {phase.name: phase.intervals for phase in single.halved().phases}
    for phase in single.phases:
        assert points[phase.name] == (2 * phase.intervals if phase.ramp else phase.intervals)
    assert {phase.name for phase in single.phases if phase.ramp} == {"power_down", "power_up"}


# ------------------------------------------------------------------------------
# sequence
# ------------------------------------------------------------------------------
def test_every_edge_and_ramp_has_twenty_points():
    before = (1, 0, retention.PHASES[0].d)
    edges  = 0
    for phase in retention.PHASES:
        after = (phase.vdd, phase.clk, phase.d)
        if after != before:
            assert phase.intervals >= 20, phase.name
            edges += 1
        before = after
    assert edges == 8


@pytest.mark.parametrize("value", [0, 1])
def test_first_write_takes_the_other_value(value):
    sequence = retention.Sequence(value, 1.2, 3.3)
    ends     = sequence.ends()
    first    = [row for row in sequence.points() if row[0] <= ends["first_falls"]]
    assert all(row[2] == pytest.approx((1 - value) * 1.2) for row in first)
    assert max(row[3] for row in first) == pytest.approx(1.2)


@pytest.mark.parametrize("value", [0, 1])
def test_inputs_ride_on_vdd(value):
    sequence = retention.Sequence(value, 1.2, 3.3)
    ends     = sequence.ends()
    for time, vdd, data, clock in sequence.points():
        assert 0 <= data <= vdd + 1e-12 and 0 <= clock <= vdd + 1e-12
        if ends["rest"] <= time:
            assert clock == 0
            assert data == pytest.approx((1 - value) * vdd)
    hold = [row for row in sequence.points() if ends["power_down"] <= row[0] <= ends["hold"]]
    assert hold and all(row[1] == 0 and row[2] == 0 for row in hold)


def test_hold_lasts_a_millisecond():
    sequence = retention.Sequence(1, 1.2, 3.3)
    assert sequence.ends()["hold"] - sequence.starts()["hold"] == pytest.approx(1e-3)


# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("volts, read", [(1.08, "1"), (1.0799, "x"), (0.12, "0"), (0.1201, "x")])
def test_q_is_read_against_a_tenth_of_vdd(volts, read):
    assert retention.level(volts, 1.2) == read


def result(value, rest=(1e-10, 1e-11), after=(1e-10, 1e-11), hold=(1e-12, 1e-12), high=0.99, model="0"):
    stored = str(value)
    point  = {"v_high": 3.3, "v_low": 0.0, "v_q": 0.0}
    return {"value":      value,
            "spice":      {"before": stored, "after": stored},
            "model":      {"before": stored, "after": stored if model == "0" else model},
            "points":     {"before": {**point, "i_vdd": rest[0], "i_vddh": rest[1]},
                           "after":  {**point, "i_vdd": after[0], "i_vddh": after[1]},
                           "hold":   {**point, "i_vdd": hold[0], "i_vddh": hold[1]}},
            "transient":  {"vdd_hold_max": hold[0], "vdd_hold_min": -hold[0], "vddh_hold_max": hold[1],
                           "vddh_hold_min": -hold[1]},
            "high_ratio": high,
            "steady":     True}


def test_figures_of_a_clean_pair():
    figures = retention.summary([result(0), result(1)], result(1))
    assert figures == pytest.approx({"match": 1, "dc_ratio": 1.0, "idd_rest_na": 0.1, "i_hold_na": 0.001,
                                     "high_ratio": 0.99, "halved_high_ratio": 0.99})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_value_is_taken_in_either_order(order):
    worse = {order[0]: dict(after=(4e-10, 1e-11), hold=(1e-12, -5e-12), high=0.7), order[1]: {}}
    results = [result(value, **worse[value]) for value in (0, 1)]
    figures = retention.summary(results, result(1, **worse[1]))
    assert figures["dc_ratio"] == pytest.approx((4e-10 + 1e-11) / (1e-10 + 1e-11))
    assert figures["idd_rest_na"] == pytest.approx(0.4)
    assert figures["i_hold_na"] == pytest.approx(0.005)
    assert figures["high_ratio"] == pytest.approx(0.7)


@pytest.mark.parametrize("supply", [0, 1])
def test_each_supply_is_bounded_alone(supply):
    """a current from VDDH into the VDD net cancels in a sum"""
    hold = (9.44e-6, -9.44e-6) if supply == 0 else (-9.44e-6, 9.44e-6)
    figures = retention.summary([result(0, hold=hold), result(1)], result(1))
    assert figures["i_hold_na"] == pytest.approx(9440)


def test_unknown_model_q_fails_the_match():
    assert retention.summary([result(0, model="x"), result(1)], result(1))["match"] == 0


def test_lost_steady_state_fails_the_match():
    lost = {**result(1), "steady": False}
    assert retention.summary([result(0), lost], result(1))["match"] == 0


@pytest.mark.parametrize("shift, match", [(0.0199, 1), (0.0201, 0)])
def test_halved_case_must_agree_on_the_retained_high(shift, match):
    halved = result(1, high=0.99 - shift)
    assert retention.summary([result(0), result(1)], halved)["match"] == match


def test_halved_case_with_another_q_fails_the_match():
    halved = {**result(1), "spice": {"before": "1", "after": "0"}}
    assert retention.summary([result(0), result(1)], halved)["match"] == 0


def test_held_state_is_judged_at_half_vddh():
    assert retention.keeps({"v_high": 1.66, "v_low": 1.64}, 3.3)
    assert not retention.keeps({"v_high": 1.64, "v_low": 0.0}, 3.3)
    assert not retention.keeps({"v_high": 3.3, "v_low": 1.66}, 3.3)


# ------------------------------------------------------------------------------
# margin search
# ------------------------------------------------------------------------------
def threshold(lowest):
    def trial(folder, cell, vdd, vddh, header, netlist):
        return vddh >= lowest
    return trial


@pytest.mark.parametrize("lowest", [0.8, 2.2])
def test_margin_bisects_to_the_lowest_keeping_vddh(lowest):
    found = retention.margin("unused", FLOP, 1.2, "", CELL, trial=threshold(lowest))
    step  = retention.MARGIN_TOP / 2 ** retention.MARGIN_STEPS
    assert lowest <= found["vddh_lowest"] < lowest + step
    assert found["v"] == pytest.approx(retention.MARGIN_TOP - found["vddh_lowest"])


def test_margin_fails_when_nothing_keeps():
    with pytest.raises(BenchError, match="keeps no value at VDDH = 3.0 V"):
        retention.margin("unused", FLOP, 1.2, "", CELL, trial=threshold(3.1))


def test_margin_runs_a_fixed_count():
    tried = []

    def trial(folder, cell, vdd, vddh, header, netlist):
        tried.append(vddh)
        return True
    retention.margin("unused", FLOP, 1.2, "", CELL, trial=trial)
    assert len(tried) == retention.MARGIN_STEPS


# ------------------------------------------------------------------------------
# raw file
# ------------------------------------------------------------------------------
def raw_file(path, names, rows, points=None):
    head = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)
    return path


def test_raw_state_is_interpolated_and_skips_device_nodes(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "v(xw.sl)", "v(n.xw.x1.nsg13_lv_nmos#gp)", "i(vvdd)", "v(vdd)"],
                    [(0.0, 0.0, 1.0, 1.0, 1.2), (1.0, 2.0, 1.0, 1.0, 1.2)])
    names, rows = retention.read_raw(path)
    assert retention.state_at(names, rows, 0.25, retention.SKIP) == {"xw.sl": pytest.approx(0.5)}


def test_state_past_the_run_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "v(xw.sl)"], [(0.0, 0.0), (1.0, 2.0)])
    names, rows = retention.read_raw(path)
    with pytest.raises(BenchError, match="does not reach"):
        retention.state_at(names, rows, 1.5, retention.SKIP)


def test_short_raw_file_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "v(xw.sl)"], [(0.0, 0.0)], points=3)
    with pytest.raises(BenchError, match="holds 1 of 3 points"):
        retention.read_raw(path)


def test_raw_file_without_data_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: t\nNo. Variables: 1\n")
    with pytest.raises(BenchError, match="no binary data"):
        retention.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the raw file"):
        retention.read_raw(tmp_path / "a.raw")


# ------------------------------------------------------------------------------
# refusals of the command
# ------------------------------------------------------------------------------
def test_missing_netlist_exits_non_zero(tmp_path):
    refused(BENCH, environment(tmp_path, tmp_path / "none.spice", "typ"), "none.spice: no such file",
            arguments=ARGUMENTS)


def test_ngspice_error_exits_non_zero(tmp_path):
    netlist = tmp_path / "LCRFF_X1.spice"
    netlist.write_text(CELL.read_text().replace("XN0  ckn CLK VSS  VSS  sg13_lv_nmos",
                                                "XN0  ckn CLK VSS  VSS  sg13_no_such_device"))
    refused(BENCH, environment(tmp_path, netlist, "typ"), "ngspice", arguments=ARGUMENTS)


def test_unparsed_measure_fails(tmp_path, monkeypatch):
    deck = retention.transient_deck

    def without_q(*arguments):
        return deck(*arguments).replace("meas tran q_after", "* meas tran q_after")
    monkeypatch.setattr(retention, "transient_deck", without_q)
    with pytest.raises(BenchError, match="ngspice gave no q_after"):
        values(tmp_path, CELL, "typ")


def test_missing_icarus_exits_non_zero(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("ngspice", "python3"):
        (tools / name).symlink_to(shutil.which(name))
    env = environment(tmp_path, CELL, "typ")
    env["PATH"] = str(tools)
    refused(BENCH, env, "iverilog is not on PATH", arguments=ARGUMENTS)


def test_missing_model_exits_non_zero(tmp_path):
    refused(BENCH, environment(tmp_path, CELL, "typ"), "none.v: no such model",
            arguments=(*ARGUMENTS, "--model", str(tmp_path / "none.v")))


def test_ports_in_another_order_fail(tmp_path):
    netlist = tmp_path / "LCRFF_X1.spice"
    netlist.write_text(CELL.read_text().replace(".subckt LCRFF_X1 D CLK Q", ".subckt LCRFF_X1 CLK D Q"))
    with pytest.raises(BenchError, match="in the order CLK D Q VDD VDDH VSS"):
        bench(tmp_path, netlist, "typ")
