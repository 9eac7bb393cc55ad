# ------------------------------------------------------------------------------
# fmax_lcrff.py    LCRFF_X1 highest CLK frequency at which Q follows D
# ------------------------------------------------------------------------------
import math
import sys

from command_bench import BenchError, finite, ngspice, report, settings
from energy_lcrff import START, STEP, circuit, ports_of

# The bisection halves the bracket on a log scale, so 8 steps over a ratio of
# 100 leave 100 ** (1 / 256), a resolution of 1.8%.
LOWEST  = 10.0
HIGHEST = 1000.0
STEPS   = 8

# D holds each value for four cycles, so that every change overturns a slave
# settled by three writes of the other value. At a steady toggle the slave
# never settles and a change is easier. Each trial writes from the operating
# point's state at the first edge and judges the edges from the sixth on,
# eleven writes with two changes of each sense.
CYCLES  = 4
EDGES   = 16
JUDGED  = 6

# Over the last quarter of each cycle, up to the next rising edge of CLK, Q
# must stay above 90% of VDD after a written 1 and below 10% after a written
# 0. Above the Liberty's pulse limit the slave no longer settles, and a Q
# that only passes the level for a moment does not count.
REACH   = 0.9
LATE    = 0.25

# The measured CLK period of every trial must be its own to this share, which
# catches a parameter that the reset did not take.
PERIOD_AGREE = 1e-3

QUANTITIES = ("mhz", "period_ns", "reach", "follows")


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def name(trial, quantity):
    return f"{quantity}_{trial}"


def wanted():
    return [name(trial, quantity) for trial in range(1, STEPS + 1) for quantity in QUANTITIES]


def control(vdd):
    """the bisection in ngspice's control language, printing every trial"""
    start, step, half = f"{START:g}e-9", f"{STEP:g}e-9", f"{vdd / 2:.6g}"
    return [
        ".control",
        f"let low    = {LOWEST:g}e6",
        f"let high   = {HIGHEST:g}e6",
        "let trial  = 1",
        f"while trial le {STEPS}",
        "  let frequency = sqrt(const.low * const.high)",
        "  let period    = 1 / frequency",
        "  alterparam period = $&period",
        "  reset",
        f"  let stop = {start} + ({EDGES} + 0.25) * period",
        f"  tran {step} $&stop 0 {step}",
        "",
        "  * Q against each judged edge's value late in the cycle",
        "  let least = 1",
        f"  let edge  = {JUDGED}",
        f"  while edge le {EDGES}",
        f"    let end   = {start} + edge * period",
        f"    let late  = end - {LATE:g} * period",
        "    meas tran q_most  max v(q) from=$&late to=$&end",
        "    meas tran q_least min v(q) from=$&late to=$&end",
        "    * D rises after the first edge, so edges 2 to 5 write a 1",
        f"    let place   = edge - 2 - {2 * CYCLES} * floor((edge - 2) / {2 * CYCLES})",
        f"    let written = place lt {CYCLES}",
        f"    let reach   = written * q_least / {vdd:.6g} + (1 - written) * (1 - q_most / {vdd:.6g})",
        "    if reach lt least",
        "      let least = reach",
        "    end",
        "    let edge    = edge + 1",
        "  end",
        "",
        "  * CLK period from the judged edges",
        f"  meas tran clk_first when v(clk)={half} rise={JUDGED}",
        f"  meas tran clk_last  when v(clk)={half} rise={EDGES}",
        f"  let period_ns = (clk_last - clk_first) / {EDGES - JUDGED} * 1e9",
        f"  let follows   = least ge {REACH}",
        "  let mhz       = frequency / 1e6",
        '  echo "mhz_$&const.trial = $&mhz"',
        '  echo "period_ns_$&const.trial = $&period_ns"',
        '  echo "reach_$&const.trial = $&least"',
        '  echo "follows_$&const.trial = $&follows"',
        "",
        "  if follows",
        "    let const.low = frequency",
        "  else",
        "    let const.high = frequency",
        "  end",
        "  let const.trial = const.trial + 1",
        "  destroy $curplot",
        "end",
        "quit",
        ".endc"]


def deck(run, ports):
    return "\n".join([f"* fmax_lcrff {run.corner}", *circuit(run, ports, 1e3 / LOWEST, CYCLES), *control(run.vdd),
                      ".end", ""])


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def trials(values, where="ngspice"):
    """every trial's frequency in MHz and whether Q followed D, checked against the bisection"""
    finite(values, wanted(), where)
    low, high, found = LOWEST, HIGHEST, []
    for trial in range(1, STEPS + 1):
        frequency = values[name(trial, "mhz")]
        expected  = math.sqrt(low * high)
        if abs(frequency - expected) > 1e-4 * expected:
            raise BenchError(f"{where}: trial {trial} ran at {frequency:.6g} MHz, not at {expected:.6g} MHz "
                             f"between {low:.6g} and {high:.6g} MHz")
        period = values[name(trial, "period_ns")]
        if abs(period * frequency / 1e3 - 1) > PERIOD_AGREE:
            raise BenchError(f"{where}: trial {trial} at {frequency:.6g} MHz ran with a CLK period of "
                             f"{period:.6g} ns")
        follows = values[name(trial, "reach")] >= REACH
        if values[name(trial, "follows")] != float(follows):
            raise BenchError(f"{where}: trial {trial} says follows = {values[name(trial, 'follows')]:g} "
                             f"with Q reaching {values[name(trial, 'reach')]:.4g} of VDD")
        found.append((frequency, follows))
        low, high = (frequency, high) if follows else (low, frequency)
    return found


def figures(values, where="ngspice"):
    found   = trials(values, where)
    passing = [frequency for frequency, follows in found if follows]
    if not passing:
        raise BenchError(f"{where}: Q did not follow D at any frequency tried, down to "
                         f"{min(frequency for frequency, _ in found):.4g} MHz")
    if len(passing) == len(found):
        raise BenchError(f"{where}: Q followed D at every frequency tried, up to {max(passing):.4g} MHz, "
                         f"so the highest lies above the bracket")
    failing = [frequency for frequency, follows in found if not follows]
    return {"mhz": max(passing), "failed_mhz": min(failing)}


def measure(run):
    ports  = ports_of(run.netlist)
    values = ngspice(run.folder, "fmax", deck(run, ports))
    return figures(values, where=run.folder / "fmax.log")


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(environ=None):
    return report(lambda found: measure(settings(found)), environ)


if __name__ == "__main__":
    sys.exit(main())
