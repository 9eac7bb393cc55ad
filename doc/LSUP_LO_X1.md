# LSUP_LO_X1 Level-Up Latch

## 1 Function

LSUP_LO_X1 is a latch that takes a core signal D at VDD level and holds it on
an output Q at VDDH level. Q follows D while CLK is high and keeps its value
while CLK is low. Two thin-oxide inverters on VDD make the nodes x and xn from
D. Each node of a slave latch on VDDH has a stack of two thick-oxide nMOS, the
upper one gated by CLK and the lower one gated by x or xn with its source on
the other. A stack conducts only while its source is low, so the core side
only ever pulls a slave node low and no DC path forms between the supplies.
The slave is two cross-coupled thick-oxide inverters with two pMOS and two
nMOS in series each, and a thick-oxide inverter drives Q from the slave node
sl. The cell is the pass network and slave latch of the reference retention
flip-flop LCRFF_X1 on their own, and it carries that flip-flop's write-ability
sizing. The schematic is cells/LSUP_LO_X1/LSUP_LO_X1.spice, and the sizing
study is the Ocels Sizing Study.

The cell is 39 sites wide on the Ocels18T row, 18.72 x 7.56 um, which is
141.52 um². Band P1 sets the width. It holds the four pass devices of four
fingers each, the slave nMOS pairs and the output nMOS.

## 2 Pins

The pins are listed below with the supply that Liberty relates each signal
pin to.

| Pin  | Direction | Level | Description                                          |
|------|-----------|-------|------------------------------------------------------|
| D    | input     | VDD   | core data, level_shifter_data_pin in Liberty         |
| CLK  | input     | VDD   | latch enable, transparent while high, clock in Liberty |
| Q    | output    | VDDH  | latched data                                         |
| VDD  | power     | 1.2 V | core supply, Metal1 rail on the top edge             |
| VDDH | power     | 3.3 V | always-on supply, Metal2 track in band N33           |
| VSS  | ground    | 0 V   | Metal1 rail on the bottom edge                       |

D and CLK must be driven from the VDD domain. The block's level check refuses
a VDDH-level driver on either and any VDD-level load on Q. With VDD at 0 V a
core driver holds CLK at 0 V, both pass stacks are off, and the slave keeps Q
on VDDH.

## 3 Timing and Capacitance

The figures below are read from the committed Liberty files at an input
transition of 0.08 ns and a load of 15 fF. Delays run from D or CLK at 50% of
VDD to Q at 50% of VDDH, and transitions are taken between 20% and 80% of
VDDH. The setup and hold values are the middle points of their tables, with
transitions of 0.25 ns on D and on CLK, and they are taken against the
falling edge of CLK. The minimum pulse width is the middle point of its table,
at a CLK transition of 0.25 ns.

| Figure                          | typ, 1.20 V, 3.30 V, 25 °C | slow, 1.08 V, 3.00 V, 125 °C |
|---------------------------------|----------------------------|------------------------------|
| D to Q rise delay, CLK high     | 0.831 ns                   | 1.603 ns                     |
| D to Q fall delay, CLK high     | 14.07 ns                   | 22.80 ns                     |
| CLK to Q rise delay             | 0.606 ns                   | 1.247 ns                     |
| CLK to Q fall delay             | 13.27 ns                   | 21.80 ns                     |
| Q rise transition               | 0.212 ns                   | 0.393 ns                     |
| Q fall transition               | 1.468 ns                   | 2.233 ns                     |
| setup, D rising / falling       | 4.804 / 6.475 ns           | 6.934 / 9.887 ns             |
| hold, D rising / falling        | −0.744 / −6.474 ns         | −1.289 / −9.886 ns           |
| minimum CLK high pulse          | 5.703 ns                   | 8.912 ns                     |
| D input capacitance             | 5.34 fF                    | 5.12 fF                      |
| CLK input capacitance           | 11.44 fF                   | 11.14 fF                     |
| leakage, mean of six states     | 157.9 pW                   | 900.0 pW                     |
| Q maximum capacitance           | 100 fF                     | 100 fF                       |

The falling edge of Q is the slow one. A write of 0 pulls sr low through its
pass stack, and sl must then rise through the slave pMOS pair of 0.30/4.00 um
each before the output inverter switches. Those pMOS are long so that the pass
stacks overcome them by the write ratio of 10 with 3.90 um of width. The same
weak pull-up sets the setup times, because the slave keeps a value only once
the released node has passed the trip point of the inverter it drives. For a
falling D the hold is therefore about the negative of the setup. The weak
pull-ups also set the minimum CLK pulse, since a pulse that leaves both slave
nodes near ground lets them race back up after CLK falls. The
characterisation of the latch is section 9 of the Ocels Characterisation.

## 4 Write-Ability

The write bench write_lsup_lo holds sl at VDDH/2 and sr at 0 V with D high and
compares the pass-stack current with the current of the fully-on slave pMOS
pair. The specification asks for a ratio of at least 10 at every point of the
write sweep, VDDH of 3.0, 3.3 and 3.6 V by −40, 25 and 125 °C at each corner.
In the signoff run of `make check` on commit 8bfe3f9 the extracted cell holds
10.11 at the worst point, slow, −40 °C and 3.6 V, with 53.11 uA against
5.25 uA, and writes each value within half a 20 MHz period at all 27 points.
The slowest write is the falling Q at slow, 125 °C and 3.0 V, 21.83 ns after
CLK rises, which leaves 3.2 ns of the 25 ns.

## 5 Static Current

The static bench static_lsup_lo follows one DC path for each written value,
from CLK high through CLK low to VDD at 0 V and back with D at the other
value. The table gives, from the same signoff run at 25 °C, the largest
magnitude of each supply's current over the six steady input states with VDD
up, and the VDDH current in the hold with VDD, CLK and D at 0 V.

| Corner | VDD current | VDDH current | VDDH current, VDD at 0 V |
|--------|-------------|--------------|--------------------------|
| typ    | 0.160 nA    | 0.00064 nA   | 0.00026 nA               |
| slow   | 0.0143 nA   | 0.00010 nA   | 0.00004 nA               |
| skew   | 0.162 nA    | 0.00101 nA   | 0.00083 nA               |

The specification bounds the larger of the first two columns at 10 nA, and the
row lsup_lo_static passes at all three corners. The VDD current flows
through the thin-oxide D stage, the only devices on VDD. With VDD at 0 V the slave draws well under
a picoampere from VDDH at 25 °C.

## 6 Comparison with LSUP_XC_X1

The bench compare_lsup simulates the extracted LSUP_LO_X1 and LSUP_XC_X1 side
by side in one ngspice run at each corner. Each cell has its own supplies. The
latch is held transparent with CLK high, and D and the shifter's A take the
same 50 ps ramps, rising at 2 ns and falling at 42 ns. Both outputs drive
10 fF. Delays are taken at half of each swing. The energy of an edge is what
VDD and VDDH deliver over the 40 ns that follow it, the load's charge
included. The static currents come from the static benches of the two cells
in the same run at 25 °C, over their steady input states with VDD up, and the
areas are signoff's figures.

The table gives the figures of the signoff run of `make check` on commit
8bfe3f9.

| Figure                 | typ LSUP_LO_X1 | typ LSUP_XC_X1 | slow LSUP_LO_X1 | slow LSUP_XC_X1 | skew LSUP_LO_X1 | skew LSUP_XC_X1 |
|------------------------|----------------|----------------|-----------------|-----------------|-----------------|-----------------|
| area (um²)             | 141.52         | 54.43          | 141.52          | 54.43           | 141.52          | 54.43           |
| rise delay (ns)        | 0.766          | 0.357          | 1.500           | 0.766           | 1.076           | 0.747           |
| fall delay (ns)        | 13.76          | 0.853          | 22.13           | 1.571           | 9.738           | 1.073           |
| rise energy (fJ)       | 562.1          | 258.5          | 447.1           | 231.6           | 686.3           | 549.9           |
| fall energy (fJ)       | 1429.9         | 199.3          | 1071.1          | 167.7           | 1646.0          | 318.6           |
| VDD current (nA)       | 0.160          | 0.023          | 0.0143          | 0.0015          | 0.162           | 0.072           |
| VDDH current (nA)      | 0.00064        | 0.00047        | 0.00010         | 0.00007         | 0.00101         | 0.00095         |

The test tests/test_compare_lsup.py runs the same deck at typ and compares
each cell's delays and energies with the committed Liberty tables at the
deck's point, an input transition of 0.03 ns and 10 fF, with the load's C·V²
added to the internal energy of a rising output. It allows 10%, and on commit
6d9e54b the two differ by at most 0.9%, on the fall delay of LSUP_LO_X1.

LSUP_LO_X1 is 2.6 times the area of LSUP_XC_X1. It is a latch where the
shifter is a buffer, so it holds Q through CLK low as well as through VDD off,
but its pass stacks and long slave pMOS cost the width of band P1. Its rising
Q is 1.4 to 2.2 times slower, and its falling Q 9 to 16 times slower, for the
reason of section 3. The signoff configuration prints the quotient of the two
fall delays as the stretch row lsup_lo_xc_fall_ratio, which gates nothing.

The falling edge also costs the most energy. While sl rises slowly, the output
inverter conducts from VDDH to VSS through the middle of its input swing. In a
run of compare_lsup on the schematic at typ, with zero-volt sources added in
series with the sources of XP10, XP6 and XP8, VDDH delivered 360 fC over the
falling edge, of which 247 fC flowed through the output pMOS XP10, 91 fC
through the pull-up of sl and 21 fC through the pull-up of sr as it fought the
pass stack. In the same run with XN10 and XP10 at 0.30 um each, the fall
energy came to 645 fJ against 1226 fJ, and the rise delay to 0.72 ns against
0.61 ns. The cell keeps the output stage of LSUP_XC_X1 for its drive. Both
cells draw at most a few hundred picoamperes at rest, far below the 10 nA of
their static rows.
