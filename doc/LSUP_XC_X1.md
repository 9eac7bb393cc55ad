# LSUP_XC_X1 Level-Up Shifter

## 1 Function

LSUP_XC_X1 shifts a core signal A at VDD level up to an output Y at VDDH
level, with Y = A. A thin-oxide inverter on VDD makes the complement of A, and
two thick-oxide pull-downs with their gates at core level write a full latch on
VDDH. A thick-oxide inverter drives Y from the latch. Because both latch nodes
are driven from VDDH, Y keeps the value it had when VDD fell for as long as
VDD stays off. The schematic is cells/LSUP_XC_X1/LSUP_XC_X1.spice, and the
sizing study is in section 8 of the Ocels Characterisation.

The cell is 15 sites wide on the Ocels18T row, 7.20 x 7.56 um, which is
54.43 um².

## 2 Pins

The pins are listed below with the supply that Liberty relates each signal
pin to.

| Pin  | Direction | Level | Description                                  |
|------|-----------|-------|----------------------------------------------|
| A    | input     | VDD   | core data, level_shifter_data_pin in Liberty |
| Y    | output    | VDDH  | shifted data                                 |
| VDD  | power     | 1.2 V | core supply, Metal1 rail on the top edge     |
| VDDH | power     | 3.3 V | always-on supply, Metal2 track in band N33   |
| VSS  | ground    | 0 V   | Metal1 rail on the bottom edge               |

A must be driven from the VDD domain. The block's level check refuses a
VDDH-level driver on A and any VDD-level load on Y.

## 3 Timing and Capacitance

The figures below are read from the committed Liberty files at an input
transition of 0.08 ns and a load of 15 fF. Delays run from A at 50% of VDD to
Y at 50% of VDDH, and transitions are taken between 20% and 80% of VDDH.

| Figure                 | typ, 1.20 V, 3.30 V, 25 °C | slow, 1.08 V, 3.00 V, 125 °C |
|------------------------|----------------------------|------------------------------|
| A to Y rise delay      | 0.425 ns                   | 0.872 ns                     |
| A to Y fall delay      | 0.921 ns                   | 1.666 ns                     |
| Y rise transition      | 0.192 ns                   | 0.366 ns                     |
| Y fall transition      | 0.217 ns                   | 0.340 ns                     |
| A input capacitance    | 6.75 fF                    | 6.45 fF                      |
| leakage, A low / high  | 14.7 / 29.1 pW             | 184.9 / 302.0 pW             |
| Y maximum capacitance  | 100 fF                     | 100 fF                       |

The falling edge is the slower one. On that edge the pull-down discharges the
latch node x, and the other node xb, which drives the output inverter, is then
raised by a latch pMOS of 0.30/0.80 um. That pMOS is kept weak so that the
pull-downs can overcome it at every corner.

## 4 Static Current

The static bench static_lsup_xc takes operating points of the extracted cell
with A low and high and VDD up, and with VDD at 0 V after each value. The
table gives the largest magnitude over those four points of each supply's
current alone, from the signoff run on commit 7c0f149.

| Corner | Temperature | VDD current | VDDH current |
|--------|-------------|-------------|--------------|
| typ    | 25 °C       | 0.023 nA    | 0.0005 nA    |
| slow   | 25 °C       | 0.0015 nA   | 0.0001 nA    |
| skew   | 25 °C       | 0.072 nA    | 0.0009 nA    |
| slow   | 125 °C      | 0.189 nA    | 0.049 nA     |

The specification bounds each of these at 10 nA at 25 °C, and the row
lsup_xc_static passes at all three corners.

## 5 Behaviour with VDD Off

With VDD at 0 V the thin-oxide inverter and both pull-downs are off, and the
latch keeps its state on VDDH. In the same signoff run, the operating point at
VDD = 0 V started from each held state leaves Y at VDDH after A high and at
0 V after A low (within 10^-7 of VDDH at every corner), so the row
lsup_xc_vdd_off passes.

When VDD returns with A held low and Y holding a high, the pull-down of x
turns on before VDD is valid and fights the latch pMOS until the latch flips
near VDD = 0.92 V. VDDH then draws up to 43.8 uA at typ, 28.4 uA at slow and
56.0 uA at skew, all at 25 °C, while the specification asks for 10 nA. The
row lsup_xc_vdd_ramp is therefore open in signoff/pending. Meeting it needs
the writes blocked until VDD is within its range, and the cell has no input
for that. A open while VDD ramps has no bench yet.

## 6 Comparison with sg13g2_LevelUp

The bench compare_levelup simulates the extracted LSUP_XC_X1 and the kit's
sg13g2_LevelUp side by side in one ngspice run at each corner. The kit cell
is taken from the kit's I/O library SPICE netlist and so carries no layout
parasitics, while LSUP_XC_X1 is the netlist that signoff extracts from the
layout. Each cell has its own supplies and its own input source. Both inputs
ramp from 0 V to VDD in 50 ps and both outputs drive 10 fF. Static currents
come from operating points with A at 0 V and at VDD, taken in the same run at
the corner's temperature, and input capacitance is the charge that the input
source delivers over an edge and its settling, divided by VDD. The kit cell's
area is the outline of its layout in the kit's I/O GDS, 4.75 x 20.04 um.

The table gives the figures of the signoff run on commit 7c0f149. Delays,
slews and static currents are named by the output edge and the level of A.

| Figure                     | typ LSUP_XC_X1 | typ LevelUp | slow LSUP_XC_X1 | slow LevelUp | skew LSUP_XC_X1 | skew LevelUp |
|----------------------------|----------------|-------------|-----------------|--------------|-----------------|--------------|
| rise delay (ns)            | 0.359          | 0.539       | 0.769           | 1.323        | 0.750           | 1.466        |
| fall delay (ns)            | 0.854          | 0.628       | 1.573           | 1.249        | 1.077           | 1.449        |
| rise slew, 20–80% (ns)     | 0.149          | 0.111       | 0.296           | 0.204        | 0.262           | 0.110        |
| fall slew, 20–80% (ns)     | 0.180          | 0.126       | 0.285           | 0.195        | 0.142           | 0.100        |
| VDD current, A = 0 (nA)    | 0.011          | 0.170       | 0.036           | 0.713        | 0.0048          | 0.068        |
| VDDH current, A = 0 (nA)   | 0.0005         | 0.0012      | 0.049           | 0.092        | 0.0002          | 0.0015       |
| VDD current, A = 1 (nA)    | 0.023          | 0.154       | 0.189           | 1.761        | 0.0026          | 0.012        |
| VDDH current, A = 1 (nA)   | 0.0004         | 0.0006      | 0.033           | 0.041        | 0.0001          | 0.0001       |
| input capacitance, rise (fF) | 6.75         | 20.11       | 6.45            | 19.15        | 6.65            | 20.14        |
| input capacitance, fall (fF) | 6.75         | 20.17       | 6.45            | 19.16        | 6.64            | 20.15        |
| area (um²)                 | 54.43          | 95.19       | 54.43           | 95.19        | 54.43           | 95.19        |

The ratios of LSUP_XC_X1 to the kit cell follow from the same run.

| Ratio of LSUP_XC_X1 to LevelUp | typ   | slow  | skew  |
|--------------------------------|-------|-------|-------|
| rise delay                     | 0.666 | 0.581 | 0.512 |
| fall delay                     | 1.359 | 1.260 | 0.744 |
| area                           | 0.572 | 0.572 | 0.572 |

LSUP_XC_X1 is faster on the rising edge at every corner and on the falling
edge only at skew. Its falling edge is 36% slower than the kit cell's at typ
and 26% slower at slow, for the reason given in section 3. It takes 57% of the
kit cell's area against a target of a third, 31.7 um². The kit cell holds its
state only while VDD is up, since it is a plain cross-coupled pair with
pull-ups of 0.30/0.45 um, and its larger thin-oxide input inverter gives it
about three times the input capacitance and 4 to 20 times the static VDD
current of LSUP_XC_X1. The signoff configuration prints the three ratios as
stretch rows lsup_xc_kit_rise_ratio, lsup_xc_kit_fall_ratio and
lsup_xc_kit_area_ratio, which gate nothing.

The bench's tests run it at typ and compare the delays, slews and input
capacitance of LSUP_XC_X1 with the Liberty tables interpolated at the same
point, within 10%, and its static currents with operating points of their
own, within 5%. At that point the bench and the Liberty differ by at most
1.3%, on the fall slew.
