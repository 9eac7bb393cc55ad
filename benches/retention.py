# ------------------------------------------------------------------------------
# retention.py    retention sequence of the retention flip-flops
# ------------------------------------------------------------------------------
import argparse
import os
import shutil
import struct
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from command_bench import BenchError, cell_ports, finite, ngspice, report, settings

PORTS = ("D", "CLK", "Q", "VDD", "VDDH", "VSS")
ROOT  = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Cell:
    name:  str
    model: Path
    low:   dict         # slave node pulled low by the write, by stored value


CELLS = {
    "LCRFF_X1": Cell("LCRFF_X1", ROOT / "cells" / "LCRFF_X1" / "LCRFF_X1.v", {1: "sl", 0: "sr"}),
}

# Solver options of the characteriser, with which the extracted cells clear
# every clock edge.
OPTIONS = "method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 trtol=0.15"

# shares of the swing
READ_HIGH = 0.9
READ_LOW  = 0.1
HELD      = 0.5

# The halved-step case must agree with its first run within this share of
# VDDH on the retained high.
AGREE = 0.02

# nodes that sources drive, which take no nodeset
SKIP = {"vdd", "vddh", "d", "clk", "time"}

# hold window judged for its currents, as shares of the hold after its start
QUIET = 0.1


# ------------------------------------------------------------------------------
# sequence
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Phase:
    name:      str
    span:      float    # s
    intervals: int      # source points across the phase
    vdd:       float    # share of VDD at the phase's end
    clk:       int
    d:         str      # "value" or "other"
    ramp:      bool = False


# Every clock and data edge and every supply ramp carries at least 20 source
# intervals, which bounds ngspice's step there by breakpoints. The writes get
# one every half nanosecond, and the rest and the hold none, so ngspice takes
# its own step there.
# The slave powers up at its balance point, where a nodeset does not hold it,
# so a first write of the other value sets the state that the write of the
# stored value then overturns.
PHASES = (
    Phase("start",       10e-9,   1, 1, 0, "other"),
    Phase("first_rises", 0.1e-9, 20, 1, 1, "other"),
    Phase("first_write", 50e-9, 100, 1, 1, "other"),
    Phase("first_falls", 0.1e-9, 20, 1, 0, "other"),
    Phase("first_rest",  10e-9,  20, 1, 0, "other"),
    Phase("data_sets",   0.1e-9, 20, 1, 0, "value"),
    Phase("setup",       10e-9,  20, 1, 0, "value"),
    Phase("clock_rises", 0.1e-9, 20, 1, 1, "value"),
    Phase("write",       50e-9, 100, 1, 1, "value"),
    Phase("clock_falls", 0.1e-9, 20, 1, 0, "value"),
    Phase("settle",      10e-9,  20, 1, 0, "value"),
    Phase("data_flips",  0.1e-9, 20, 1, 0, "other"),
    Phase("rest",        2e-6,    1, 1, 0, "other"),
    Phase("power_down",  10e-6,  20, 0, 0, "other", ramp=True),
    Phase("hold",        1e-3,    1, 0, 0, "other"),
    Phase("power_up",    10e-6,  20, 1, 0, "other", ramp=True),
    Phase("restored",    10e-6,   1, 1, 0, "other"),
    Phase("read",        1e-6,    1, 1, 0, "other"),
)


@dataclass(frozen=True)
class Sequence:
    value:  int
    vdd:    float
    vddh:   float
    phases: tuple = PHASES

    def ends(self):
        """the time at which each phase ends"""
        found, time = {}, 0.0
        for phase in self.phases:
            time += phase.span
            found[phase.name] = time
        return found

    def starts(self):
        ends = self.ends()
        return {phase.name: ends[phase.name] - phase.span for phase in self.phases}

    def halved(self):
        return replace(self, phases=tuple(replace(phase, intervals=2 * phase.intervals) if phase.ramp else phase
                                          for phase in self.phases))

    def cut(self, last):
        """the sequence up to and including the named phase"""
        names = [phase.name for phase in self.phases]
        return replace(self, phases=self.phases[:names.index(last) + 1])

    def logic(self, level):
        return self.value if level == "value" else 1 - self.value

    def points(self):
        """time, VDD, D and CLK at every source point"""
        first = self.phases[0]
        share, clk, data = 1.0, 0, self.logic(first.d)
        rows, time = [(0.0, self.vdd, data * self.vdd, 0.0)], 0.0
        for phase in self.phases:
            target = (phase.vdd, phase.clk, self.logic(phase.d))
            begin  = (share, clk, data)
            for step in range(1, phase.intervals + 1):
                part = step / phase.intervals
                level, clock, bit = (start + part * (end - start) for start, end in zip(begin, target))
                supply = level * self.vdd
                rows.append((time + part * phase.span, supply, bit * supply, clock * supply))
            time += phase.span
            share, clk, data = target
        return rows

    def sources(self):
        rows = self.points()
        lines = []
        for name, node, column in (("vvdd", "vdd", 1), ("vd", "d", 2), ("vclk", "clk", 3)):
            pairs = " ".join(f"{row[0]:.12g} {row[column]:.12g}" for row in rows)
            lines.append(f"{name} {node} 0 pwl({pairs})")
        lines.append(f"vvddh vddh 0 {self.vddh}")
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def instance(cell):
    return f"xw d clk q vdd vddh 0 {cell.name}\n"


def transient_deck(cell, sequence, header, netlist, raw):
    ends, starts = sequence.ends(), sequence.starts()
    high         = cell.low[1 - sequence.value]
    stop         = ends[sequence.phases[-1].name]
    read         = ends.get("restored", stop)
    lines = [f"* retention {cell.name} value {sequence.value}", header.rstrip(),
             f".include {Path(netlist).resolve()}", instance(cell).rstrip(), sequence.sources().rstrip(),
             f".option {OPTIONS}",
             ".control",
             "set filetype=binary",
             f"tran {stop / 50:.12g} {stop:.12g}",
             f"write {raw}"]
    if "restored" in ends:
        down, hold_end = starts["power_down"], ends["hold"]
        quiet = starts["hold"] + QUIET * (ends["hold"] - starts["hold"])
        lines += [f"meas tran q_before find v(q) at={ends['rest']:.12g}",
                  f"meas tran q_after find v(q) at={read:.12g}",
                  f"meas tran high_min min v(xw.{high}) from={down:.12g} to={read:.12g}",
                  f"meas tran vdd_hold_max max i(vvdd) from={quiet:.12g} to={hold_end:.12g}",
                  f"meas tran vdd_hold_min min i(vvdd) from={quiet:.12g} to={hold_end:.12g}",
                  f"meas tran vddh_hold_max max i(vvddh) from={quiet:.12g} to={hold_end:.12g}",
                  f"meas tran vddh_hold_min min i(vvddh) from={quiet:.12g} to={hold_end:.12g}",
                  f"meas tran v_end find v(vdd) at={read:.12g}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def held_deck(cell, sequence, header, netlist, state, supply, data):
    """a DC operating point with the supplies and inputs given, started from a state"""
    high = cell.low[1 - sequence.value]
    low  = cell.low[sequence.value]
    nodesets = " ".join(f"v({node})={volts:.9g}" for node, volts in sorted(state.items()))
    return "\n".join([f"* held state {cell.name} value {sequence.value}", header.rstrip(),
                      f".include {Path(netlist).resolve()}", instance(cell).rstrip(),
                      f"vvdd vdd 0 {supply}", f"vd d 0 {data}", "vclk clk 0 0", f"vvddh vddh 0 {sequence.vddh}",
                      f".nodeset {nodesets}",
                      f".option {OPTIONS}",
                      ".control", "op",
                      "let i_vdd = i(vvdd)", "let i_vddh = i(vvddh)",
                      f"let v_high = v(xw.{high})", f"let v_low = v(xw.{low})", "let v_q = v(q)",
                      'echo "i_vdd = $&i_vdd"', 'echo "i_vddh = $&i_vddh"', 'echo "v_high = $&v_high"',
                      'echo "v_low = $&v_low"', 'echo "v_q = $&v_q"',
                      "quit", ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# raw file
# ------------------------------------------------------------------------------
def read_raw(path):
    """the names and the rows of values of an ngspice binary raw file of real data"""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the raw file ({error})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: no binary data")
    head  = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names, listing = [], False
    for line in head:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise BenchError(f"{path}: data are not real")
        elif line.startswith("Variables:"):
            listing = True
        elif listing and line.strip():
            names.append(line.split()[1])
    if count is None or points is None or len(names) != count:
        raise BenchError(f"{path}: header gives no usable variable list")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise BenchError(f"{path}: holds {len(body) // (8 * count)} of {points} points")
    values = struct.unpack(f"<{count * points}d", body[:8 * count * points])
    return names, [values[row * count:(row + 1) * count] for row in range(points)]


def state_at(names, rows, time, skip):
    """node voltages at a time, by linear interpolation, for every node but those skipped"""
    times = [row[0] for row in rows]
    if not times or not times[0] <= time <= times[-1] * (1 + 1e-9):
        raise BenchError(f"the run does not reach {time:.12g} s")
    after = next((index for index, moment in enumerate(times) if moment >= time), len(times) - 1)
    before = max(after - 1, 0)
    span = times[after] - times[before]
    part = 0.0 if span <= 0 else (time - times[before]) / span
    found = {}
    for column, name in enumerate(names[1:], start=1):
        node = name.lower()
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        if node.startswith(("i(", "@")) or "#" in node or node in skip:
            continue
        found[node] = rows[before][column] + part * (rows[after][column] - rows[before][column])
    return found


# ------------------------------------------------------------------------------
# Verilog model
# ------------------------------------------------------------------------------
def model_bench(cell, value):
    """the same sequence on the model, with each supply ramp as an unknown level"""
    other = 1 - value
    ramp  = "1'bx" if other else "1'b0"
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module retention;",
        "  reg clk, d, vdd_level, vddh_level, vss_level;",
        "  wire vdd = vdd_level, vddh = vddh_level, vss = vss_level;",
        "  wire q;",
        f"  {cell.name} dut (.D(d), .CLK(clk), .Q(q), .VDD(vdd), .VDDH(vddh), .VSS(vss));",
        "  initial begin",
        f"    vdd_level = 1'b1; vddh_level = 1'b1; vss_level = 1'b0; clk = 1'b0; d = 1'b{other};",
        "    #10 clk = 1'b1;",
        "    #50 clk = 1'b0;",
        f"    #10 d = 1'b{value};",
        "    #10 clk = 1'b1;",
        "    #50 clk = 1'b0;",
        f"    #10 d = 1'b{other};",
        '    #2000 $display("before %b", q);',
        f"    vdd_level = 1'bx; d = {ramp};",
        "    #10000 vdd_level = 1'b0; d = 1'b0;",
        f"    #1000000 vdd_level = 1'bx; d = {ramp};",
        f"    #10000 vdd_level = 1'b1; d = 1'b{other};",
        '    #10000 $display("after %b", q);',
        "    $finish;",
        "  end",
        "endmodule",
        ""])


def ready(cell, model=None):
    """the model file and Icarus, checked before any simulation"""
    model = Path(model or cell.model)
    if not model.is_file():
        raise BenchError(f"{model}: no such model")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    return model


def model_run(folder, cell, value, model=None):
    """Q before power-down and after restore from the Verilog model"""
    model  = ready(cell, model)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"model_{value}.v"
    bench.write_text(model_bench(cell, value))
    compiled = subprocess.run(["iverilog", "-o", str(folder / f"model_{value}.vvp"), str(model), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog refused the model: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(folder / f"model_{value}.vvp")], capture_output=True, text=True)
    (folder / f"model_{value}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}: {run.stderr.strip()}")
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("before", "after"):
            found[words[0]] = words[1]
    if set(found) != {"before", "after"}:
        raise BenchError(f"the model run printed no Q before and after: {run.stdout.strip()!r}")
    return found


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def level(volts, supply):
    if volts >= READ_HIGH * supply:
        return "1"
    if volts <= READ_LOW * supply:
        return "0"
    return "x"


def transient(folder, cell, sequence, header, netlist, name):
    raw    = f"{name}.raw"
    values = ngspice(folder, name, transient_deck(cell, sequence, header, netlist, raw))
    wanted = ("q_before", "q_after", "high_min", "vdd_hold_max", "vdd_hold_min", "vddh_hold_max",
              "vddh_hold_min", "v_end")
    if "restored" in sequence.ends():
        finite(values, wanted, Path(folder) / f"{name}.log")
        if values["v_end"] < READ_HIGH * sequence.vdd:
            raise BenchError(f"{Path(folder) / name}.log: the run stopped before VDD returned")
    return values, read_raw(Path(folder) / raw)


def held(folder, cell, sequence, header, netlist, name, state, supply, data):
    values = ngspice(folder, name, held_deck(cell, sequence, header, netlist, state, supply, data))
    finite(values, ("i_vdd", "i_vddh", "v_high", "v_low", "v_q"), Path(folder) / f"{name}.log")
    return values


def keeps(values, vddh):
    return values["v_high"] > HELD * vddh and values["v_low"] < HELD * vddh


def one_value(folder, cell, sequence, header, netlist, model, second=False):
    """the figures of one stored value through the whole sequence, the second simulation's alone if asked"""
    value  = sequence.value
    name   = f"value_{value}"
    found, (names, rows) = transient(folder, cell, sequence, header, netlist, name)
    ends   = sequence.ends()
    other  = sequence.logic("other")
    states = {"before": (ends["rest"], sequence.vdd, other * sequence.vdd),
              "hold":   (ends["hold"], 0.0, 0.0),
              "after":  (ends["restored"], sequence.vdd, other * sequence.vdd)}

    # The second simulation is judged against the first on Q and the held
    # state only, so it needs neither the model nor the points with VDD up.
    if second:
        states = {"hold": states["hold"]}
    points = {key: held(folder, cell, sequence, header, netlist, f"{name}_{key}",
                        state_at(names, rows, time, SKIP), supply, data)
              for key, (time, supply, data) in states.items()}
    expected = None if second else model_run(folder, cell, value, model)
    spice    = {"before": level(found["q_before"], sequence.vdd), "after": level(found["q_after"], sequence.vdd)}
    return {"value": value, "spice": spice, "model": expected, "points": points, "transient": found,
            "high_ratio": found["high_min"] / sequence.vddh,
            "steady": keeps(points["hold"], sequence.vddh)}


def matches(result):
    agree = all(result["model"][key] in "01" and result["spice"][key] == result["model"][key]
                for key in ("before", "after"))
    return agree and result["steady"]


def magnitude(values):
    return max(abs(value) for value in values)


def checked(netlist, cell):
    ports = cell_ports(netlist, cell.name, PORTS)
    if tuple(port.upper() for port in ports) != PORTS:
        raise BenchError(f"{netlist}: {cell.name} has its ports in the order {' '.join(ports)}")


def runs(folder, cell, vdd, vddh, header, netlist, model=None):
    """both stored values through the sequence, and the halved-step case"""
    checked(netlist, cell)
    ready(cell, model)
    folder  = Path(folder)
    results = [one_value(folder / f"value_{value}", cell, Sequence(value, vdd, vddh), header, netlist, model)
               for value in (0, 1)]
    halved  = one_value(folder / "halved", cell, Sequence(1, vdd, vddh).halved(), header, netlist, model,
                        second=True)
    return results, halved


def summary(results, halved):
    """match, dc_ratio, idd_rest_na, i_hold_na and high_ratio over the stored values"""
    first  = next(result for result in results if result["value"] == halved["value"])
    agrees = (halved["spice"] == first["spice"] and halved["steady"] == first["steady"]
              and abs(halved["high_ratio"] - first["high_ratio"]) <= AGREE)
    rest, ratios, hold = [], [], []
    for result in results:
        points = result["points"]
        for key in ("before", "after"):
            rest += [points[key]["i_vdd"], points[key]["i_vddh"]]
        before = abs(points["before"]["i_vdd"]) + abs(points["before"]["i_vddh"])
        after  = abs(points["after"]["i_vdd"]) + abs(points["after"]["i_vddh"])
        if before <= 0:
            raise BenchError(f"value {result['value']}: no static current before power-down")
        ratios.append(after / before)
        found = result["transient"]
        hold += [found["vdd_hold_max"], found["vdd_hold_min"], found["vddh_hold_max"], found["vddh_hold_min"],
                 points["hold"]["i_vdd"], points["hold"]["i_vddh"]]
    return {"match":             int(all(matches(result) for result in results) and agrees),
            "dc_ratio":          max(ratios),
            "idd_rest_na":       magnitude(rest) * 1e9,
            "i_hold_na":         magnitude(hold) * 1e9,
            "high_ratio":        min(result["high_ratio"] for result in results),
            "halved_high_ratio": halved["high_ratio"]}


def retention(folder, cell, vdd, vddh, header, netlist, model=None):
    return summary(*runs(folder, cell, vdd, vddh, header, netlist, model))


# ------------------------------------------------------------------------------
# standby power
# ------------------------------------------------------------------------------
# The standby state is the steady state at VDD = 0 V, so a short hold is
# enough to start the operating point from it.
STANDBY_HOLD = 10e-6


def standby(folder, cell, vdd, vddh, header, netlist):
    """VDDH power at the steady state with VDD at 0 V, the larger of the two stored values"""
    checked(netlist, cell)
    powers = []
    for value in (0, 1):
        sequence = Sequence(value, vdd, vddh).cut("hold")
        sequence = replace(sequence, phases=(*sequence.phases[:-1],
                                             replace(sequence.phases[-1], span=STANDBY_HOLD)))
        where = Path(folder) / f"value_{value}"
        name  = f"standby_{value}"
        _, (names, rows) = transient(where, cell, sequence, header, netlist, name)
        state = state_at(names, rows, sequence.ends()["hold"], SKIP)
        point = held(where, cell, sequence, header, netlist, f"{name}_hold", state, 0.0, 0.0)
        if not keeps(point, vddh):
            raise BenchError(f"value {value}: the steady state at VDD = 0 V lost the stored value")
        powers.append(abs(point["i_vddh"]) * vddh)
    return {"pvddh_pw": max(powers) * 1e12}


# ------------------------------------------------------------------------------
# retention margin
# ------------------------------------------------------------------------------
MARGIN_TOP   = 3.0
MARGIN_STEPS = 6


def keeps_both(folder, cell, vdd, vddh, header, netlist):
    """whether Q gives back both stored values after the whole sequence at this VDDH"""
    for value in (0, 1):
        sequence = Sequence(value, vdd, vddh)
        found, _ = transient(Path(folder) / f"value_{value}", cell, sequence, header, netlist, f"value_{value}")
        read = (level(found["q_before"], vdd), level(found["q_after"], vdd))
        if read != (str(value), str(value)):
            return False
    return True


def margin(folder, cell, vdd, header, netlist, trial=keeps_both):
    """3.0 V less the lowest VDDH that keeps both values, by bisection between 0 V and 3.0 V"""
    checked(netlist, cell)
    low, high, tried = 0.0, MARGIN_TOP, False
    for step in range(MARGIN_STEPS):
        middle = (low + high) / 2
        if trial(Path(folder) / f"step_{step}", cell, vdd, middle, header, netlist):
            high, tried = middle, True
        else:
            low = middle
    if not tried and not trial(Path(folder) / "top", cell, vdd, MARGIN_TOP, header, netlist):
        raise BenchError(f"{cell.name} keeps no value at VDDH = {MARGIN_TOP} V")
    return {"v": MARGIN_TOP - high, "vddh_lowest": high}


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def figures(run, cell, kind, model=None):
    header = f".include {run.header.resolve()}\n"
    if kind == "standby":
        return standby(run.folder, cell, run.vdd, run.vddh, header, run.netlist)
    if kind == "margin":
        return margin(run.folder, cell, run.vdd, header, run.netlist)
    return retention(run.folder, cell, run.vdd, run.vddh, header, run.netlist, model)


def arguments(argv):
    parser = argparse.ArgumentParser(description="retention sequence of a retention flip-flop")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--figures", choices=("retention", "standby", "margin"), default="retention")
    parser.add_argument("--model", type=Path, help="Verilog model in place of the cell's own")
    return parser.parse_args(argv)


if __name__ == "__main__":
    options = arguments(sys.argv[1:])
    sys.exit(report(lambda environ: figures(settings(environ), CELLS[options.cell], options.figures,
                                            options.model)))
