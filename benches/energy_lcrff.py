# ------------------------------------------------------------------------------
# energy_lcrff.py    LCRFF_X1 energy per D toggle at 20 MHz
# ------------------------------------------------------------------------------
import sys

from command_bench import BenchError, cell_ports, finite, ngspice, report, settings

CELL     = "LCRFF_X1"
NETS     = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
SUPPLIES = ("vdd", "vddh")

# clock and step in ns
FREQUENCY_MHZ = 20.0
PERIOD        = 1e3 / FREQUENCY_MHZ
START         = 1.0
STEP          = 0.05

# Q drives 15 fF, the middle load of the Liberty grid and the load of the
# datasheet's figures, so that both benches meet the Liberty at a grid point.
LOAD          = 15.0

# A straight ramp from 0 V to VDD whose 20% to 80% transition is 0.08 ns, the
# CLK transition of the datasheet's Liberty figures.
TRANSITION    = 0.08
RAMP          = TRANSITION / 0.6

# D moves a quarter period after each rising edge of CLK, while the master is
# closed, which leaves it three quarters of a period of setup and a quarter
# of hold.
D_DELAY       = 0.25

# The first cycle writes the slave from whatever state the operating point
# left. The window is two D periods, so that the cell ends it in the state it
# started in, and each period takes two toggles.
SKIPPED       = 1
HALVES        = ("first", "second")
WINDOW        = 2 * len(HALVES)

# The two D periods of the window must agree this closely, which shows that
# the slave has settled from the first cycle.
AGREE         = 0.01

OPTIONS       = "method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 trtol=0.15"


# ------------------------------------------------------------------------------
# circuit
# ------------------------------------------------------------------------------
def circuit(run, ports, period, cycles=1):
    """the cell with CLK of the given period in ns at 50% duty and D toggling every given count of cycles"""
    return [f".include {run.header.resolve()}",
            f".include {run.netlist.resolve()}",
            f".param period = {period:.9g}n",
            f".param ramp   = {RAMP:.9g}n",
            "",
            f"xdut  {' '.join(NETS[port.upper()] for port in ports)} {CELL}",
            f"vvdd  vdd  0 {run.vdd:.6g}",
            f"vvddh vddh 0 {run.vddh:.6g}",
            f"vclk  clk  0 pulse(0 {run.vdd:.6g} {START:g}n {{ramp}} {{ramp}} {{period / 2 - ramp}} {{period}})",
            f"vd    d    0 pulse(0 {run.vdd:.6g} {{{START:g}n + {D_DELAY:g} * period}} {{ramp}} {{ramp}} "
            f"{{{cycles} * period - ramp}} {{{2 * cycles} * period}})",
            f"cq    q    0 {LOAD:g}f",
            "",
            f".option {OPTIONS}"]


def ports_of(netlist):
    return cell_ports(netlist, CELL, tuple(NETS))


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def charge(supply, half):
    return f"{supply}_{half}"


def wanted():
    return [charge(supply, half) for supply in SUPPLIES for half in HALVES]


def deck(run, ports):
    begin = START + SKIPPED * PERIOD
    stop  = begin + WINDOW * PERIOD
    lines = [f"* energy_lcrff {run.corner}", *circuit(run, ports, PERIOD), ".control",
             f"tran {STEP:g}n {stop:.9g}n 0 {STEP:g}n"]
    for number, half in enumerate(HALVES):
        start = begin + number * 2 * PERIOD
        for supply in SUPPLIES:
            lines.append(f"meas tran {charge(supply, half)} integ i(v{supply}) from={start:.9g}n "
                         f"to={start + 2 * PERIOD:.9g}n")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def figures(values, vdd, vddh, where="ngspice"):
    """energy per D toggle in fJ from each supply and from both"""
    finite(values, wanted(), where)
    volts  = {"vdd": vdd, "vddh": vddh}
    energy = {half: {supply: -values[charge(supply, half)] * volts[supply] * 1e15 for supply in SUPPLIES}
              for half in HALVES}
    totals = {half: sum(energy[half].values()) for half in HALVES}
    if min(totals.values()) <= 0:
        raise BenchError(f"{where}: the supplies delivered "
                         f"{' and '.join(f'{value:.4g} fJ' for value in totals.values())} over the two D periods, "
                         f"not a positive energy in each")
    first, second = totals.values()
    if abs(first - second) > AGREE * max(first, second):
        raise BenchError(f"{where}: the two D periods drew {first:.4g} and {second:.4g} fJ, "
                         f"not within {AGREE:.0%} of each other")

    toggles = WINDOW
    found = {f"{supply}_fj": sum(energy[half][supply] for half in HALVES) / toggles for supply in SUPPLIES}
    found["fj"] = sum(totals.values()) / toggles
    return found


def measure(run):
    ports  = ports_of(run.netlist)
    values = ngspice(run.folder, "energy", deck(run, ports))
    return figures(values, run.vdd, run.vddh, where=run.folder / "energy.log")


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(environ=None):
    return report(lambda found: measure(settings(found)), environ)


if __name__ == "__main__":
    sys.exit(main())
