# Ocels Characterisation

## 1 Method

The Liberty files under lib/ come from the project's characteriser,
`python3 -m ocels.characterize`. It simulates the netlist that
`signoff extract signoff/ocels.toml` writes for each cell, with the kit's PSP
models of the corner's process section. Each arc, input slew and output load
is one ngspice deck in its own run folder, run with one thread and a fixed
maximum time step of 2 ps, or of 50 ps for a latch or flip-flop (sections 9.1
and 10.1). As many decks run at once as `nproc` reports. A deck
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

LSUP_XC_X1 takes its input A at VDD level and drives Y at VDDH level, so A
names vdd_input and Y vddh_output. The cell carries the level-shifter
attributes that OpenSTA and OpenROAD read. They are is_level_shifter,
level_shifter_type LH, an input_voltage_range of 1.08 to 1.32 V and an
output_voltage_range of 3.0 to 3.6 V, and level_shifter_data_pin on A. Its
VDD pg_pin is marked std_cell_main_rail, since VDD is the row's Metal1 rail
and VDDH runs on its own track. The ranges come from the supply limits in
ocels/library.py.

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
A point has settled when the output has crossed all its thresholds and ends
within 2% of its rail, and when the supply power of the last 0.1 ns, taken
over the whole window, is at most 1% of the edge's energy or 0.01 fJ. The
second condition catches a supply that still delivers energy after the output
has settled, such as the latch of LSUP_XC_X1 at the largest loads. When it came
in, on commit cbf98d2, it also widened the points of INV_X1 at 100 fF at the
slow corner, and their rise energy went up by 2 to 18%, from 18.6 to 22.0 fJ at
20 ps. No other table of the template cells changed. A point that
has not settled runs again with a window four times as long, at most twice,
and then fails.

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
times and otherwise fails. LSUP_LO_X1 is the first cell with constraint
tables, and section 9.3 gives their criterion. Its pulse width table has one
row of 3 points and is found in the same way, by the criterion of section 9.4.
The flip-flop LCRFF_X1 starts from narrower brackets and takes fewer steps
(section 10.3).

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

The rows below come from `make energy` on commit 4efd2de, where the four
rows of each template cell above came out the same. The input of LSUP_XC_X1
swings to the corner's VDD, which the check takes from the pin's
related_power_pin.

| Corner | Cell       | Output edge | Liberty (fJ) | Own deck (fJ) | Difference |
|--------|------------|-------------|--------------|---------------|------------|
| typ    | LSUP_XC_X1 | rise        | 158.21       | 158.21        | 0.0%       |
| typ    | LSUP_XC_X1 | fall        | 212.04       | 212.05        | 0.0%       |
| slow   | LSUP_XC_X1 | rise        | 152.90       | 152.90        | 0.0%       |
| slow   | LSUP_XC_X1 | fall        | 177.60       | 177.41        | 0.1%       |

Before the supply-power condition of section 3, in a run on the first layout
of LSUP_XC_X1, its slow rise stood at 123.03 fJ in the file against 152.94 fJ
in the check, because the
latch node that the weak pull-up raises was still drawing current when the
characteriser's window closed. The check caught it at 19.6%.

The falling output of INV_X1 has a negative energy because VDDH takes back
charge that the rising input drives into the cell. In the check's typ deck for
that edge, run once more with the charge of each source measured, the input
delivers 10.4 fC and VDDH takes in 2.1 fC.

The latch LSUP_LO_X1 has two arcs to Q. For the arc from D the check holds
CLK high and moves D from the operating point of the open latch. For the arc
from CLK it first writes the opposite state through the cell's ports. The
operating point has CLK high and D at the level opposite to its final one,
CLK falls at 0.2 ns, D moves 1 ns later, and CLK rises 40 ns after it fell.
The state is written rather than set on the slave nodes, because a closed
latch has three operating points and an extracted netlist need not keep the
names of those nodes. The wait before CLK rises is long because closing the
latch pulls the held slave node down by 0.1 V and the weak pull-up takes some
30 ns to restore it. Both arcs have a window of 80 ns at a time step of 5 ps,
since Q falls up to 20 ns after its input at the slow corner and the held node
reaches its rail about 50 ns later. The setup and hold groups of D carry no
energy and are not simulated. For every cell the output must start the window
at the opposite rail, and the supply power at each end of the window, taken
over the whole window, must stay within 1% of the edge's energy, or the deck
fails.

## 8 Sizing of LSUP_XC_X1

LSUP_XC_X1 holds its state in a full latch on VDDH, and a thick-oxide nMOS
pull-down with its gate at core level writes each latch node. The pull-down
fights a latch pMOS that stays fully on until the written node falls past the
trip point of the inverter it drives, so the pull-downs are sized against that
pMOS. The study ran the switch bench switch_lsup_xc on the schematic with
`signoff sim`, at the typ, slow and skew corners and at each of VDDH 3.0, 3.3
and 3.6 V and −40, 25 and 125 °C, which is 27 points a variant. The bench
drives A with a 50 ps ramp into a load of 10 fF and takes each delay from A at
half of VDD to Y at 90% or 10% of VDDH.

Each variant was run from a scratch copy of signoff/, benches/ and cells/ of
commit 2483637, with the schematic edited by sed, as below.

```sh
cp -r signoff benches cells $scratch/ && cd $scratch
sed -i "$edit" cells/LSUP_XC_X1/LSUP_XC_X1.spice
for corner in typ slow skew; do
  signoff sim signoff/ocels.toml switch_lsup_xc --schematic --corner $corner
done
```

The table gives the slowest point of each variant. The pull-downs are XN0 and
XN1 and the latch devices XN2, XN3, XP2 and XP3, with W and L in um.

| Pull-downs   | Latch pMOS | Latch nMOS | Switches at all 27 points | Slowest rise (ns)         | Slowest fall (ns)         |
|--------------|------------|------------|---------------------------|---------------------------|---------------------------|
| 2 x 1.00/0.45 | 0.30/0.80 | 0.30/0.45  | yes                       | 0.976, slow 125 °C 3.6 V  | 1.300, slow 125 °C 3.6 V  |
| 2 x 0.875/0.45 | 0.30/0.80 | 0.30/0.45 | yes                       | 1.259, slow 25 °C 3.6 V   | 1.431, slow 125 °C 3.6 V  |
| 2 x 0.80/0.45 | 0.30/0.80 | 0.30/0.45  | yes                       | 1.842, skew −40 °C 3.6 V  | 1.657, slow 25 °C 3.6 V   |
| 2 x 0.75/0.45 | 0.30/0.80 | 0.30/0.45  | no, first at skew −40 °C 3.6 V |                      |                           |
| 2 x 1.00/0.45 | 0.30/0.40 | 0.30/0.45  | no, first at slow −40 °C 3.6 V |                      |                           |
| 2 x 0.75/0.45 | 0.30/1.20 | 0.30/0.45  | yes                       | 1.164, slow 125 °C 3.6 V  | 1.717, slow 125 °C 3.0 V  |
| 1 x 1.00/0.45 | 0.30/1.40 | 0.30/0.45  | yes                       | 2.588, slow −40 °C 3.6 V  | 2.583, slow 25 °C 3.6 V   |
| 1 x 0.80/0.45 | 0.30/1.40 | 0.30/0.45  | no, first at slow −40 °C 3.6 V |                      |                           |
| 2 x 1.00/0.45 | 0.30/0.80 | 0.30/2.00  | yes                       | 1.221, slow 125 °C 3.6 V  | 1.760, slow 125 °C 3.6 V  |
| 2 x 1.00/0.45 | 0.30/0.80 | 1.00/0.45  | yes                       | 1.216, slow 125 °C 3.6 V  | 1.788, slow 125 °C 3.6 V  |

The cell uses the first row. Its pull-downs still switch at every point at
80% of their width, and at 75% they stick at the skew corner, as the kit's
quotients for a short pull-up predict. The shortest pull-up of 0.40 um sticks
with the same pull-downs at slow and −40 °C. A single pull-down finger needs a
latch pMOS of 1.40 um and loses the margin, since 80% of its width sticks. The
two-finger pull-downs take four gate columns in band P1 in either case, so the
longer pull-up of 1.20 um with pull-downs of 1.50 um saves no area and is
slower. A weaker latch nMOS does not shorten the contention here. The long
one of 2.00 um slows both edges about as much as a wider one of 1.00 um,
because the latch nMOS also completes the flip once the written node has
passed the trip point.

The slowest point of the chosen sizing on the schematic is slow, 125 °C and
VDDH 3.6 V, with 0.976 ns on the rising edge and 1.300 ns on the falling one.
On the extracted netlist, in the signoff run on commit 4efd2de, the same point
is the slowest, with 1.244 ns and 1.793 ns. At typ, 25 °C and 3.3 V the
extracted cell takes 0.473 ns and 0.967 ns. The falling edge is the slower
one, because the weak latch pMOS raises the node that drives the output
inverter. Both lie far inside the 25 ns of half a 20 MHz period.

## 9 Latches

LSUP_LO_X1 is the first clocked cell, and its cell group follows the kit's
latch sg13g2_dlhq_1. A latch group names CLK as the enable and D as the data
input, Q has the function IQ, and CLK carries clock : true. Of the
level-shifter attributes of section 2, level_shifter_data_pin is on D alone,
since CLK carries no data across.

Q has two timing groups, each with the four 5 x 5 tables of section 3 and an
internal_power group with rise_power and fall_power. The group related to D is
the transparent arc, positive_unate and combinational, simulated with CLK
high. The group related to CLK is non_unate and rising_edge. In its deck the
latch first holds the opposite value, and the rising CLK writes D over it. D
has a setup_falling and a hold_falling group related to CLK, each with a
rise_constraint and a fall_constraint table of 3 x 3 points on the template
constraint_3x3. CLK has a min_pulse_width group related to itself, with a
rise_constraint table of 3 points on the template pulse_width_3, as the GATE
pin of sg13g2_dlhq_1 has. The leakage states run over D, CLK and IQ. IQ
follows D while CLK is high, so there are six states.

### 9.1 Decks

The slave of LSUP_LO_X1 completes each write through its stacked pull-ups of
4 um length, and the supplies still deliver energy long after Q has crossed.
On the extracted cell at slow, the slowest points meet the settling condition
of section 3 at 72 ns and not at 56 ns. The decks of a latch therefore start
with a window of 80 ns past the end of the input ramp plus 40 ns per pF of
load, and they retry as in section 3. They take a maximum step of 50 ps with a
truncation-error tolerance (trtol) of 0.15 in place of ngspice's 7. On 16
points of the slow corner, covering all four edges at the extreme slews and
loads, this moved no delay by more than 5 ps, no transition by more than
2.4 ps and no energy by more than 0.05% against a run at 2 ps. One typ deck of
40 ns on the schematic took 0.75 s in place of 8.7 s.

The deck of the CLK arc starts from the operating point of the open latch with
D at the level opposite to its final one. CLK falls at 0.05 ns and D moves
0.3 ns later, both with edges of 20 ps, and the measured edge of CLK starts
40 ns after D has moved. Closing the latch pulls its high slave node down by
some 0.1 V, and the wait lets the weak pull-up restore it. With a wait of
0.3 ns the rise delay at typ came out 5% short. At slow, against a wait of
60 ns, a wait of 20 ns moved the rise delay by 0.4% and one of 40 ns by 0.04%.
Energy, charge and the settling condition are taken from the start of the
measured edge.

The closing edge of CLK moves no output, so each input of a latch has a charge
deck of its own at the slew and load of section 4. D moves while CLK is high,
CLK rises as in its arc, and CLK falls with D high. A write draws charge
through the gate overlap of the CLK devices as one slave node falls and gives
it back as the other rises, so the charge decks run as long as the delay
decks. Over 1 ns after its edge the rising CLK came to 18.5 fF at typ, against
11.1 fF over the whole write.

### 9.2 Held States

With CLK high the leakage comes from the operating point as in section 4. A
closed latch has two stable operating points, and ngspice does not keep the
one that nodesets give it. At slow, from the node voltages of a held state, it
landed on the opposite state, or with D and IQ low on the point between the
two, with both slave nodes at 0.86 V and 7.4 uA drawn from VDDH. A held state is
therefore written in a transient as in the CLK arc, by a falling CLK and then
D moving to its level, and held for 1 ms at a maximum step of 1 us. Its leakage
is the mean supply power over the last 0.1 ms, and the deck fails unless Q
then lies within 10% of the rail of the held value.

The floating nodes of the off pass stacks take some 100 us to reach their DC
levels. At typ, after 200 ns, the state with D high and IQ low still drew five
times its leakage from VDD. There the operating point kept every state, and
the means over the last 0.1 ms agree with it within 0.1%.

Signoff's arcs check does not compare the leakage of the states that its own
operating point loses, so tests/test_latch_leakage.py compares all six states
of the committed files with the DC path of the static bench static_lsup_lo,
which reaches each state with VDD swept down and back rather than through a
transient. It allows 5%. On commit 6d9e54b the two agreed within 0.1% in every
state at typ and slow.

### 9.3 Setup and Hold

Setup and hold are taken against the closing edge of CLK, its falling edge.
The constrained pin transition of D and the related pin transition of CLK are
0.02, 0.25 and 2 ns, and the skew is the time between their 50% points. A
trial starts from the open latch with D at its old level, and Q drives 1 fF,
the lightest load of the delay grid.

A setup trial moves D to the new level the skew before CLK falls. It passes
when Q ends the deck within 10% of the rail of the new value, so the latch has
both taken the value and kept it. A hold trial moves D away from the stored
level the skew after CLK falls. It passes when Q stays within 10% of the rail
of the stored value over the whole deck, so a glitch of more than a tenth of
the swing fails it as well as a lost value. These are the levels of Q in the
sign-off configuration.

A trial ends after the later of its two ramps by 1.5 times the slower
transparent delay at the first grid point, which is 20.3 ns at typ and 32.9 ns
at slow. It ends sooner once its outcome cannot change. A setup trial that
writes a low Q ends when Q falls within 10% of ground, since the slave has
then regenerated. A setup trial that writes a high Q ends when Q falls below
half its swing after CLK has closed. A hold trial ends when Q leaves its rail
by more than 10%. The trials take the step and tolerance of section 9.1, and
searches for the middle point of each table at typ gave the same result within
2 ps at maximum steps of 2, 20 and 50 ps.

Each table comes from the seeded bisection of section 6 in 8 steps. The first
point starts from 0 ns with a bracket of 1 ns on either side, and every other
point from its neighbour's result with 0.25 ns. The four tables run side by
side, and each row starts as soon as the row above has its first point.

The values at the middle of the tables, with slews of 0.25 ns on the extracted
cell, are given below in ns.

| Corner | Setup, D rising | Setup, D falling | Hold, D rising | Hold, D falling |
|--------|-----------------|------------------|----------------|-----------------|
| typ    | 4.804           | 6.475            | −0.744         | −6.474          |
| slow   | 6.934           | 9.887            | −1.289         | −9.886          |

A negative hold means that D may change that long before CLK falls and the
latch still keeps its value. For a falling D the hold is about the negative of
the setup, because the slave decides only once the weak pull-up has raised the
node that the pass stack released, some 6 ns after D at typ.

### 9.4 Pulse Width

The pulse width table gives the least width of a high pulse on CLK that writes
D over the opposite stored value. Its index is the related pin transition of
CLK, at 0.02, 0.25 and 2 ns. The width is the time between the 50% points of
the two edges of the pulse. A pulse shorter than its ramp is the sum of its
two ramps, so it turns back before it reaches VDD, as signoff draws it.

A trial first writes the opposite value through the ports, as the deck of the
CLK arc does in section 9.1, so D has held its new level for 40 ns when the
pulse begins. Q drives 1 fF. The trial passes when Q ends the deck within 10%
of the rail of the new value. Each point of the table is the larger of two
searches, one for the pulse that writes a 1 and one for the pulse that writes
a 0.

The pass stack pulls the written slave node low quickly, yet the pulse must
last several nanoseconds. On the extracted cell at typ, with a CLK transition
of 20 ps, the written node fell below 1 V within 0.5 ns. At the least width
both slave nodes lay within 0.2 V of ground just before CLK fell, the closing
edge coupled them down by a further 0.2 to 0.3 V, and the weak pull-ups then
settled the state, slowly when the width is close to the least. At slow, a
pulse 0.1 ps wider than the least width that writes a 0 brought Q within 10%
of ground 37.4 ns after the falling edge of CLK had ended, and one 30 ps wider
did so after 24.8 ns. At typ the same pulses took 20.0 and 13.5 ns. A trial
therefore runs on after that edge for twice the slower transparent delay at
the first grid point, which is 27.1 ns at typ and 43.9 ns at slow. With the
same brackets, windows of 20 ns at typ and 33 ns at slow gave the same widths
as a window of 300 ns at all six searches of each corner.

A trial that writes a 0 ends once Q falls within 10% of ground, since the slave
has then regenerated. A trial that writes a 1 ends when Q falls below half its
swing after CLK has closed, as the setup trial of section 9.3 does. The two
searches run side by side by the seeded bisection of section 6 in 8 steps. The
first point starts from 5 ns with a bracket of 1 ns on either side, and every
other point from its left neighbour with 0.25 ns.

The least widths at the middle point, with a CLK transition of 0.25 ns on the
extracted cell, are given below in ns. The pulse that writes a 0 is the wider
at every point of both corners, and all lie well inside the 25 ns of half a
20 MHz period.

| Corner | Writing a 1 | Writing a 0 | Table |
|--------|-------------|-------------|-------|
| typ    | 4.273       | 5.703       | 5.703 |
| slow   | 6.324       | 8.912       | 8.912 |

Signoff draws the pulse at the first grid point, with a CLK transition of
20 ps, and its figures are given in section 9.6. At slow it found the cell
disturbed by a pulse of 5.802 ns that writes a 0. The same pulse still writes
a 1, which needs 5.766 ns at that point, so at slow a pulse 30% short of the
table value disturbs only the write of a 0.

### 9.5 Verilog Delays

The specify block of LSUP_LO_X1 holds the path (D => Q), the edge path
(posedge CLK => (Q +: D)), a $setup of D against negedge CLK, a $hold of
negedge CLK against D and a $width of posedge CLK. The delays take the middle
of their tables as in section 5. A setup or hold check carries one limit, so
it takes the larger of the middle values of its rise_constraint and
fall_constraint tables, negative or not. The width takes the middle of its one
table.

### 9.6 Run Time and Check

The table below gives the decks and the time of LSUP_LO_X1 in two runs of both
corners on the extracted cell, one on 8 workers and one on 2 cores held by
taskset. A test run shared the machine with the 2-core run during its typ
corner. Both runs gave the same tables.

| Corner | Leakage | Delay | Charge | Constraint | Pulse | 8 workers | 2 cores |
|--------|---------|-------|--------|------------|-------|-----------|---------|
| typ    | 6       | 100   | 4      | 401        | 68    | 175.2 s   | 445.3 s |
| slow   | 6       | 100   | 4      | 412        | 72    | 200.2 s   | 480.1 s |

The pulse width searches run after the setup and hold searches. They took 61 s
at typ and 68 s at slow on 8 workers, where only their two searches run at
once, and 71 s and 83 s on 2 cores.

Signoff's rebuilt, liberty, logic and arcs checks, run with `--only
liberty,arcs,logic,rebuilt` on the committed files, passed every item of
LSUP_LO_X1. The constraint items below give the table value at the point that
signoff drew, the skew or width at which the cell works and the one at which
it is disturbed, all in ns. Signoff noted that it did not compare the leakage
of the states that its own operating point loses.

| Corner | Item           | Table  | Works at | Disturbed at |
|--------|----------------|--------|----------|--------------|
| typ    | setup, D rise  | 4.747  | 5.153    | 3.323        |
| typ    | setup, D fall  | 6.387  | 6.793    | 4.471        |
| typ    | hold, D rise   | −0.668 | −0.262   | −2.021       |
| typ    | hold, D fall   | −6.386 | −5.980   | −8.301       |
| typ    | pulse, CLK     | 5.102  | 5.508    | 3.571        |
| slow   | setup, D rise  | 6.853  | 7.511    | 4.657        |
| slow   | setup, D fall  | 9.792  | 10.45    | 6.854        |
| slow   | hold, D rise   | −1.197 | −0.539   | −3.393       |
| slow   | hold, D fall   | −9.789 | −9.130   | −12.73       |
| slow   | pulse, CLK     | 8.289  | 8.948    | 5.802        |

## 10 Flip-Flops

LCRFF_X1 is the first flip-flop, and its cell group follows the kit's
sg13g2_dfrbpq_1 without the reset. An ff group names CLK in clocked_on and D
in next_state, Q has the function IQ, and CLK carries clock : true. Q has one
timing group, related to CLK, non_unate and rising_edge, with the four 5 x 5
tables of section 3 and an internal_power group with rise_power and
fall_power. D has a setup_rising and a hold_rising group related to CLK, each
with a rise_constraint and a fall_constraint table of 3 x 3 points on the
template constraint_3x3. CLK has a min_pulse_width group with a
rise_constraint table of 3 points on the template pulse_width_3. The leakage
states run over D, CLK and IQ. No input state sets the stored value, so all
eight states are held states.

The figures of this section come from `python3 -m ocels.characterize LCRFF_X1`
on the netlist that `signoff extract` wrote from the first layout of the cell,
run once held to two cores by `taskset -c 0,1` and once held to four cores by
`taskset -c 0-3`. Both runs wrote the same files, and the `make all` of commit
e54d620 on 8 workers wrote the same LCRFF_X1 groups into the committed Liberty
files.

### 10.1 Decks

No operating point sets the state of the flip-flop. With CLK low the slave is
cut off from the master, and with CLK high the master keeps whatever it held.
Every deck therefore writes the state through the ports before it measures.
CLK rises at 0.05 ns and stays high for 20 ns with D at the value to be
written, which writes the slave from any state that the operating point
leaves. The least pulse that writes the extracted cell at slow is 9.0 to
9.3 ns (section 10.4), so the write lasts more than twice as long.

The deck of the CLK arc writes the value opposite to its final one in this
way. CLK then falls, D moves 0.3 ns later, and the measured edge of CLK starts
40 ns after D has moved, as the wait of section 9.1. The window, the maximum
step of 50 ps and the tolerance are those of the latch in section 9.1. Q rises
as soon as the pass stack pulls sl down, but it falls only as the long slave
pull-up raises sl past the threshold of the level-down inverter. At the first
grid point the rise delay is 0.99 ns at typ and 2.09 ns at slow, and the fall
delay is 10.37 ns and 17.26 ns.

D moves no output, so its charge decks move D with CLK low, which toggles the
master. The charge deck of the falling CLK holds CLK high for 40 ns with D
high before the measured edge. The rising CLK takes the deck of its arc.

A held state is written by the same 20 ns pulse with D at the held value. For
a state with CLK low, CLK then falls and D moves to its level. For a state
with CLK high, D moves while CLK stays high, since the master then keeps the
written value. The hold of 1 ms, the mean over its last 0.1 ms and the check of
Q against its rail follow section 9.2.

### 10.2 Setup and Hold

Setup and hold are taken against the rising edge of CLK, with the slews, the
skew and the load of section 9.3. Every trial first writes Q low. It starts
from the operating point with D and CLK low, applies the 20 ns write, moves D
to its level before the trial 0.3 ns after CLK has fallen, and starts the
first ramp of the trial 5 ns later. A trial whose Q then lies more than 10% of
VDD above ground stops the run.

Starting from a low Q makes every outcome show as a rise of Q, the quick edge
of the slave. The two kinds of trial are judged as follows.

1. A trial that captures a high, which is a setup trial with D rising or a hold
   trial with D falling after the edge, passes when Q ends within 10% of VDD.
   It ends once both ramps are over and Q is above 90% of VDD.
2. A trial that captures a low, which is a setup trial with D falling or a hold
   trial with D rising after the edge, passes when Q stays within 10% of
   ground from the start of the trial to its end. It ends as soon as Q rises
   above that level.

A trial runs on after its later ramp for twice the rise delay of the CLK arc at
the first grid point, which is 1.99 ns at typ and 4.18 ns at slow. A trial that
captures a low writes nothing over the low it holds, whereas a real write
passes the slave's write current into the master's low node. On the schematic
at typ and slow, trials that captured a low over a written high gave the same
setups and holds within 1 ps. A wait of 40 ns in place of 5 ns after the write
moved no result by more than 1 ps either, at typ and at slow after a write from
the opposite state.

The values at the middle of the tables, with slews of 0.25 ns, are given below
in ns.

| Corner | Setup, D rising | Setup, D falling | Hold, D rising | Hold, D falling |
|--------|-----------------|------------------|----------------|-----------------|
| typ    | −0.005          | 0.112            | 0.006          | −0.111          |
| slow   | −0.023          | 0.138            | 0.027          | −0.135          |

A negative setup means that D may arrive that long after the 50% point of CLK
and still be captured. Both figures of one D edge are set by the closing of the
master's input gate, so the setup and the hold of each edge nearly cancel.

### 10.3 Search

The setups and holds lie within 0.7 ns of zero, so the search of section 6
starts from narrower brackets for the flip-flop. The first point starts from
0 ns with a bracket of 0.25 ns on either side and takes 7 steps. Every other
point starts from its neighbour with a bracket of 0.05 ns and takes 5 steps.
Both give a resolution of about 4 ps, which a widened bracket coarsens. With
the brackets and the 8 steps of the latch, the typ tables differed by at most
9.4 ps, at the point with a D slew of 2 ns and a CLK slew of 0.02 ns, whose
bracket was widened, and by at most 4.5 ps elsewhere.

Both D edges were also tried in one ngspice process. A deck holding two
copies of the cell took 4.12 s at slow against 2.04 s for a deck with one, so
each trial keeps its own process.

### 10.4 Pulse Width

The pulse width table gives the least high pulse on CLK that writes D over the
opposite stored value, found as in section 9.4. A trial first writes the
opposite value through the ports, as the deck of the CLK arc does, and then
applies the pulse. It runs on after the pulse for twice the slower CLK to Q
delay at the first grid point, which is 20.7 ns at typ and 34.5 ns at slow.

The table below gives the least widths in ns at each CLK transition. The low
pulse of CLK has no table, since it only lets the thin master follow D.

| Corner | 0.02 ns | 0.25 ns | 2 ns  |
|--------|---------|---------|-------|
| typ    | 5.734   | 5.760   | 5.992 |
| slow   | 9.047   | 9.055   | 9.322 |

### 10.5 Retention Attributes

The cell carries retention_cell with the style slave_on_backup. VDDH is a
pg_pin of pg_type backup_power, while VDD and VSS are primary_power and
primary_ground. Q carries power_down_function "!VDD + VSS", since it is driven
from VDD while the state lives on VDDH. The cell has no pin that saves or
restores the state, so it carries no retention_pin. The Liberty writer stops
on a backup supply in a cell without a flip-flop, and on a signal pin related
to the backup supply.

OpenSTA read both files of the run with `read_liberty` and no warning, and its
`report_lib_cell` listed VDDH as a power pin and the arcs Reg Clk to Q, setup,
hold and width. Yosys imported the cell with `read_liberty -lib` and no
warning. No retention attribute is therefore left out.

### 10.6 Verilog Delays

The specify block of LCRFF_X1 holds the edge path (posedge CLK => (Q +: D)), a
$setup of D against posedge CLK, a $hold of posedge CLK against D and a $width
of posedge CLK, taken from the middle of their tables as in section 9.5. From
the typ file of the run they are (1.481, 11.42), 0.1117, 0.00625 and 5.76 ns.
The writer replaces any specify block labelled with its name, so the
placeholder block of a model written before its Liberty gives way to the
generated one.

### 10.7 Energy Check

For the arc of the flip-flop the energy check writes the opposite state with a
CLK pulse of 20 ns with D at the opposite level. D moves 1 ns after CLK has
fallen, and the measured edge of CLK starts 80 ns after that fall. After a
write the long pull-up keeps raising the high slave node, and with a wait of
40 ns the supplies at slow still delivered energy at the start of the window.
The window of 80 ns and the step of 5 ps are those of the latch.

The table below gives the check on both files of the run against the extracted
netlist, with the difference as in section 7.

| Corner | Output edge | Liberty (fJ) | Own deck (fJ) | Difference |
|--------|-------------|--------------|---------------|------------|
| typ    | rise        | 487.79       | 487.31        | 0.1%       |
| typ    | fall        | 485.09       | 485.00        | 0.0%       |
| slow   | rise        | 385.63       | 383.99        | 0.4%       |
| slow   | fall        | 387.69       | 386.35        | 0.3%       |

### 10.8 Run Time

The table below gives the decks and the time of LCRFF_X1 at each corner. The
first column of times is a run with the search of the latch, held to two
cores. The other two are runs with the search of section 10.3.

| Corner | Leakage | Delay | Charge | Constraint | Pulse | Latch search, 2 cores | 2 cores | 4 cores |
|--------|---------|-------|--------|------------|-------|-----------------------|---------|---------|
| typ    | 8       | 50    | 4      | 320        | 60    | 553.3 s               | 436.5 s | 285.9 s |
| slow   | 8       | 50    | 4      | 328        | 67    | 511.0 s               | 514.6 s | 318.9 s |

With the search of the latch the constraint decks were 363 at typ and 372 at
slow. Other simulations ran on the remaining cores of the machine during all
three runs, and a phase that did the same work in two of them took up to 27%
longer in one than in the other.
