# Ocels Characterisation

## 1 Method

The Liberty files under lib/ come from the project's characteriser,
`python3 -m ocels.characterize`. It simulates the netlist that
`signoff extract signoff/ocels.toml` writes for each cell, with the kit's PSP
models of the corner's process section. Each arc, input slew and output load
is one ngspice deck in its own run folder, run with one thread and a fixed
maximum time step of 2 ps. As many decks run at once as `nproc` reports. A deck
that ngspice fails, or a figure that ngspice does not print, stops the run with
the deck's folder named, and no Liberty file is written.

`make all` runs the extraction, the characteriser and the Verilog writer, and
leaves the files under build/lib/ and build/verilog/. `make commit-views` copies
them to lib/ and to the cell folders, and signoff's rebuilt check compares the
committed files with the ones just built.

## 2 Corners

The characteriser reads its corners from the specification, so the two files
always match its typ and slow corners. The skew corner has no Liberty.

| Corner | Process | VDD    | VDDH   | Temperature | File                             |
|--------|---------|--------|--------|-------------|----------------------------------|
| typ    | tt      | 1.20 V | 3.30 V | 25 °C       | ocels_typ_1p20V_3p30V_25C.lib    |
| slow   | ss      | 1.08 V | 3.00 V | 125 °C      | ocels_slow_1p08V_3p00V_125C.lib  |

Each file carries voltage_map entries for VDD, VDDH and VSS, a pg_pin group for
each supply port of a cell, and related_power_pin and related_ground_pin on
every signal pin. A pin related to VDDH names the input_voltage group
vddh_input or the output_voltage group vddh_output, which swing from 0 V to
the corner's VDDH. The related supply of each pin is set in ocels/library.py,
which the exposure check reads too. The area of each cell is its prBoundary in
the cell GDS.

## 3 Delay, Slew and Energy Tables

Delay, transition and internal energy tables have 5 x 5 points. The input is
a straight ramp from 0 V to its related supply, and its transition is the time
from 20% to 80% of that swing. Delays are taken at 50% of each swing and
output transitions from 20% to 80%. The load is a capacitor on the output, in
addition to the output's own extracted wiring.

The grid of each drive strength is given below in ns and pF.

| Index             | X1                               | X2                              |
|-------------------|----------------------------------|---------------------------------|
| input transition  | 0.02, 0.08, 0.25, 0.7, 2.0       | 0.02, 0.08, 0.25, 0.7, 2.0      |
| output load       | 0.001, 0.005, 0.015, 0.04, 0.1   | 0.001, 0.01, 0.03, 0.08, 0.2    |

Each deck runs 1 ns past the end of the input ramp plus 40 ns per pF of load.
If the output has not settled within 2% of its rail by then, the point runs
again with a window four times as long, at most twice, and then fails.

Where other inputs can sensitise an arc in more than one way, every such side
state is simulated and the table takes the slowest delay, the slowest
transition and the largest energy at each point.

Internal energy is the energy drawn from VDD and VDDH over the deck's window,
less the leakage power over the same time. For a rising output the load's
C·V² is taken off too, since the supplies deliver it to the load.

## 4 Capacitance and Leakage

Input capacitance is the charge that the input source delivers during one
edge over the swing, at an input transition of 0.25 ns and the third load of
the grid. Rising and falling edges are given apart, and the pin's capacitance
is their mean.

Leakage is the power drawn from VDD and VDDH at the DC operating point of each
input state. The cell's leakage is the mean over its states, and a cell
without inputs has one state.

## 5 Verilog Delays

The specify block of each Verilog model is written by ocels.views.verilog from
the typ file. Each path takes the cell_rise and cell_fall values at the middle
point of its tables, an input transition of 0.25 ns and the third load.

## 6 Setup and Hold

Constraint tables have 3 x 3 points. Each point is found by 8 steps of
bisection, started from the result of its left neighbour, or of the point
above at the start of a row. The search widens its first bracket at most four
times and otherwise fails. The template cells have no constraint arcs, so no
file holds such a table yet.

## 7 Checks

Signoff's arcs check simulates each delay and transition table at one grid
point, and the capacitance, each leakage state and the energy of each output
at one point, and compares them with the files. The cell's mean leakage is not
simulated again by signoff, so tests/test_characterize.py compares the slow
file with a hand calculation. It takes the off current of the thick-oxide
devices at ss, 125 °C and 3.0 V (8.7 pA/um for nMOS and 22 pA/um for pMOS,
from the Ocels Library Architecture, section 6.2), multiplies it by the width
of the devices that are off in each state and by VDDH, and asks for agreement
within 15% in each state and in the mean.

The table below gives that comparison for the slow file as committed on
commit c2c3b1f.

| Cell   | State | Off devices                | Hand (pW) | Liberty (pW) |
|--------|-------|----------------------------|-----------|--------------|
| INV_X1 | !A    | nMOS 0.60 um               | 15.7      | 17.5         |
| INV_X1 | A     | pMOS 1.00 um               | 66.0      | 65.0         |
| BUF_X2 | !A    | nMOS 0.60 um, pMOS 2.36 um | 171.4     | 165.9        |
| BUF_X2 | A     | pMOS 1.00 um, nMOS 1.68 um | 109.8     | 109.9        |

Signoff's arcs check compares only the sum of the rise and fall energy of each
pin, within a factor of 1.35, so an error in the smaller edge can hide behind
the larger one. The project's energy check, `python3 -m ocels.checks.energy`,
therefore compares rise_power and fall_power apart. `make check` runs it on the
committed Liberty files. For every arc of every cell at the typ and slow
corners it simulates one input edge of 20 ps into a load of 1 fF on the
netlist from `signoff extract`, and it fails when a table value differs from
its own figure by more than 10% of that figure's magnitude. Its deck is written
apart from the characteriser's. Its figure is the energy that all supply ports
deliver from the start of the input edge to 4 ns later, less the mean of the
supply power before the edge and at the end of the window taken over those
4 ns, and less C·V² of the load when the output rises. This is the definition
of section 3. A deck whose output has not reached its rail, or whose supplies
still deliver energy at the end of the window, fails the check.

The table below gives the figures of `make energy` on commit 27e2236. The
difference is the table value less the check's own figure, as a share of that
figure's magnitude.

| Corner | Cell   | Output edge | Liberty (fJ) | Own deck (fJ) | Difference |
|--------|--------|-------------|--------------|---------------|------------|
| typ    | INV_X1 | rise        | 23.94        | 23.96         | −0.1%      |
| typ    | INV_X1 | fall        | −6.76        | −6.88         | 1.7%       |
| typ    | BUF_X2 | rise        | 51.20        | 51.07         | 0.3%       |
| typ    | BUF_X2 | fall        | 98.93        | 98.95         | 0.0%       |
| slow   | INV_X1 | rise        | 19.77        | 19.76         | 0.1%       |
| slow   | INV_X1 | fall        | −4.76        | −4.79         | 0.6%       |
| slow   | BUF_X2 | rise        | 40.09        | 40.03         | 0.1%       |
| slow   | BUF_X2 | fall        | 77.82        | 77.82         | 0.0%       |

The falling output of INV_X1 has a negative energy because VDDH takes back
charge that the rising input drives into the cell. In the check's typ deck for
that edge, run once more with the charge of each source measured, the input
delivers 10.4 fC and VDDH takes in 2.1 fC.
