# LCRFF_X1 Level-Converting Retention Flip-Flop

## 1 Function

LCRFF_X1 is a positive-edge D flip-flop whose state survives the loss of the
core supply. D, CLK and Q are at VDD level. The master latch runs on VDD with
thin-oxide devices, and its slave latch runs on the always-on supply VDDH with
thick-oxide devices. The slave sits on the path from D to Q, so it is also the
retention latch, and the cell needs no retention control. The circuit is
reconstructed from section III.B of the reference paper "A Novel Approach for
Signal Integrating and Standby Power Reduction by CMOS RFF". The schematic is
cells/LCRFF_X1/LCRFF_X1.spice, whose header lists the choices that the paper
leaves open.

Two thin inverters make ckn and ckp from CLK. The master is a transmission
gate from D onto node a, open while CLK is low, two inverters that give xn and
x, and a second transmission gate from x back onto a, open while CLK is high.
Each slave node has a stack of two thick-oxide nMOS. The upper device is gated
by ckp and the lower one by x or xn, with its source on the other master node.
A stack conducts only while its source is low, so only a low ever reaches the
slave, and the level rises from VDD to VDDH with no DC path. The slave is two
cross-coupled thick-oxide inverters with two pMOS and two nMOS in series each.
Two thick-oxide inverters on VDD take sl and sr back down to the core level.
The one on sl gives Q, and the one on sr drives an unused node so that both
slave nodes carry the same load.

The cell is 40 sites wide on the Ocels18T row, 19.20 x 7.56 um, which is
145.15 um². Band P1 sets the width. It holds the four pass devices of four
fingers each, the two slave nMOS stacks and the two level-down nMOS. The
level-down pMOS sit in band N12 under their own ThickGateOx region, as the
Ocels Row Template, section 7, describes. The picture below is drawn by
doc/figures/layout_picture.py from the built GDS (`make figures`).

![LCRFF_X1 layout](figures/LCRFF_X1_layout.png)

## 2 Pins

The pins are listed below with the supply that Liberty relates each signal
pin to.

| Pin  | Direction | Level | Description                                          |
|------|-----------|-------|------------------------------------------------------|
| D    | input     | VDD   | core data                                            |
| CLK  | input     | VDD   | clock, D is taken at the rising edge                 |
| Q    | output    | VDD   | stored data, driven from VDD                         |
| VDD  | power     | 1.2 V | core supply, Metal1 rail on the top edge             |
| VDDH | power     | 3.3 V | always-on supply that holds the state, Metal2 track in band N33 |
| VSS  | ground    | 0 V   | Metal1 rail on the bottom edge                       |

Liberty marks the cell as a retention cell, gives VDDH the pg_type
backup_power and gives Q the power_down_function "!VDD + VSS".

## 3 Normal Operation

While CLK is low the master follows D and both pass stacks are off. At the
rising edge of CLK the master closes, and the stack on the side of the
master's low node pulls one slave node down against the slave's pMOS pair.
D = 1 pulls sl low, and Q rises through the level-down inverter. D = 0 pulls
sr low, sl then rises through the long slave pMOS, and Q falls once sl passes
the trip point of the level-down inverter.

The figures below are read from the committed Liberty files at a CLK
transition of 0.08 ns and a load of 15 fF. Delays run from CLK at 50% of VDD to
Q at 50% of VDD. The setup and hold values are the middle points of their
tables, with transitions of 0.25 ns on D and on CLK, taken against the rising
edge of CLK. The minimum pulse width is the middle point of its table.

| Figure                          | typ, 1.20 V, 3.30 V, 25 °C | slow, 1.08 V, 3.00 V, 125 °C |
|---------------------------------|----------------------------|------------------------------|
| CLK to Q rise delay             | 1.416 ns                   | 2.806 ns                     |
| CLK to Q fall delay             | 11.35 ns                   | 18.97 ns                     |
| Q rise transition               | 0.571 ns                   | 0.973 ns                     |
| Q fall transition               | 1.102 ns                   | 1.917 ns                     |
| setup, D rising / falling       | −0.005 / 0.112 ns          | −0.023 / 0.138 ns            |
| hold, D rising / falling        | 0.006 / −0.111 ns          | 0.027 / −0.135 ns            |
| minimum CLK high pulse          | 5.760 ns                   | 9.055 ns                     |
| D input capacitance             | 8.84 fF                    | 8.68 fF                      |
| CLK input capacitance           | 2.22 fF                    | 2.13 fF                      |
| CLK to Q energy, rise / fall    | 488 / 485 fJ               | 386 / 387 fJ                 |
| leakage, mean of eight states   | 301.8 pW                   | 1673 pW                      |

The falling edge of Q and the minimum pulse are set by the slave's pMOS pairs
of 0.30/4.00 um, which are long so that the pass stacks overcome them by the
write ratio of 10. A CLK high pulse shorter than the minimum can leave both
slave nodes low, and they then race back after CLK falls. The setup and hold
are set by the closing of the master's input gate, so they lie within 0.14 ns
of zero. The characterisation is section 10 of the Ocels Characterisation.

## 4 Write-Ability

The write bench write_lcrff holds sl at VDDH/2 and sr at 0 V with the master
holding D = 1 and compares the current of the pass stack and the master's thin
nMOS with that of the fully-on slave pMOS pair. The specification asks for a
ratio of at least 10 at every point of the write sweep, VDDH of 3.0, 3.3 and
3.6 V by −40, 25 and 125 °C at each corner. The extracted cell holds 10.11 at
the worst point, slow, −40 °C and 3.6 V, with 53.11 uA against 5.25 uA, and
writes each value within half a 20 MHz period at all 27 points. The slowest
write is the falling Q at slow, 125 °C and 3.0 V, 19.1 ns after CLK rises.
The Ocels Sizing Study, section 9, gives these figures with the runs that made
them.

## 5 Standby

Standby follows three rules. CLK is held low from before VDD starts to fall
until VDD is back within its range, so both clock-gated pass devices are off
and the slave is cut off from the master. D and CLK are driven from the VDD
domain and so fall to 0 V with it. The slave then holds the state on VDDH
with VDD at 0 V. When VDD returns the level-down inverters give Q from the
slave, and the master, which powers up in an arbitrary state, reaches the
slave only at the next rising edge of CLK. The Verilog model follows the same
rules, with Q and the master unknown while VDD is not at 1. The thin-oxide
devices of the cell have no terminal that can reach VDDH, which the exposure
row lcrff_x1_exposure confirms on the extracted netlist and `make exposure`
on the schematic.

The retention bench retention_lcrff (benches/retention.py) runs this
sequence on the extracted cell for each stored value. It first writes the
other value and then the stored one, each with a CLK pulse of 50 ns, takes D
to the other value 10 ns after CLK falls, ramps VDD to 0 V in 10 us, holds it
there for 1 ms, ramps it back in 10 us and reads Q 10 us later. D and CLK ride
on VDD, so both are at 0 V in the hold. The same sequence runs on the Verilog
model in Icarus Verilog, and Q before power-down and after the restore must
agree with it. DC operating points started from the state of the run give the
static currents before power-down, at the end of the hold and after the
restore, and the one in the hold must still hold the stored value. Every
clock, data and supply edge carries at least 20 source points, which bounds
the time step there, and a stored 1 runs again with twice the points on each
ramp as the bench's second simulation. The plot below shows a stored 1 at
typ, drawn by doc/figures/retention_plot.py from the extracted netlist.

![LCRFF_X1 retention sequence](figures/LCRFF_X1_retention.svg)

The table gives the retention figures of the signoff run on commit 6684c55.
Currents are the largest magnitude of either supply's current alone over
both stored values. The mismatch line covers 30 samples at typ.

| Figure                          | Limit      | typ        | slow      | skew       | 30 samples at typ       |
|---------------------------------|------------|------------|-----------|------------|-------------------------|
| Q after restore equals model    | = 1        | 1          | 1         | 1          | 1 in every sample       |
| current after over before       | ≤ 1.5      | 1.000      | 1.000     | 1.000      |                         |
| current at rest, VDD up         | ≤ 100 nA   | 0.278 nA   | 1.728 nA  | 0.046 nA   |                         |
| current in the hold             | ≤ 10 nA    | 0.0016 nA  | 0.0117 nA | 0.0014 nA  |                         |
| lowest retained high over VDDH  | ≥ 0.6      | 0.99997    | 0.99994   | 0.99998    | 0.99996 at three sigma  |

The current at rest is the thin-oxide leakage of the master and the clock on
VDD. In the hold VDDH carries the off current of the pass stack, the slave
pMOS pair and the slave nMOS pair on the side of the high node. A hand
calculation from single thick-oxide devices at slow, 11.82 pA for either
value, lies within 1.7% of the bench's operating point on the schematic
(tests/test_hold_current.py).

## 6 Comparison Figures

These figures are printed for the comparison of the retention flip-flops and
gate nothing. They come from the same signoff run. Standby power is VDDH times
its current at the steady state with VDD at 0 V, the larger of the two stored
values. Energy is drawn from VDD and VDDH with D toggling every cycle at
20 MHz and 15 fF on Q. The highest clock rate is a bisection of 8 steps
between 10 MHz and 1 GHz, with D held for four cycles at each value and Q
required at its level over the last quarter of every cycle. The retention
margin is 3.0 V less the lowest VDDH at which the whole retention sequence
gives back both values, found in 6 bisection steps between 0 V and 3.0 V.

| Figure                | typ        | slow       | skew       |
|-----------------------|------------|------------|------------|
| standby VDDH power    | 0.330 pW   | 34.96 pW   | 0.161 pW   |
| energy per D toggle   | 554 fJ     | 429 fJ     | 609 fJ     |
| highest clock rate    | 60.4 MHz   | 35.9 MHz   | 86.6 MHz   |
| retention margin      | 2.344 V    | 2.391 V    | 2.250 V    |

VDDH supplies 454 fJ of the 554 fJ at typ. Each write pulls a slave node low
against the stacked pMOS pair that holds it high, and that pair stays on until
the other slave node has risen, so each write draws the node's charge about
twice. The clock rate is set by the falling Q, which needs the long slave
pMOS to raise sl. Each figure is checked at one point against a second
method. The standby power lies within 1.2% of the device off currents times
their widths at slow, the energy within 1% of C·V² of the switched nodes with
that double charge at typ, and the clock period at 108% of Liberty's setup
and CLK to Q fall over three quarters of the cycle at typ.

## 7 Comparison with the Kit's Flip-Flop

The bench compare_dfrbpq runs the extracted cell beside the kit's
sg13g2_dfrbpq_1 in one ngspice run at each corner. The kit's cell comes from
the kit's SPICE netlist without layout parasitics, with RESET_B tied to its
own VDD. Both take a CLK transition of 0.08 ns and a D transition of 0.25 ns
and drive 15 fF. Setup and hold follow the criterion of the Ocels
Characterisation, section 10.2, in a bisection of 8 steps. Leakage is the
supply power over the last 0.1 ms of a rest of 1 ms with CLK low and VDD up,
the mean of the two stored values.
Energy is taken over four cycles of D toggling at 20 MHz. What each cell keeps
is read 1 us after VDD returns from 10 ms at 0 V. The table gives the figures
of the signoff run on commit 6684c55.

| Figure                   | LCRFF_X1, typ | sg13g2_dfrbpq_1, typ | LCRFF_X1, slow | sg13g2_dfrbpq_1, slow |
|--------------------------|---------------|----------------------|----------------|-----------------------|
| area                     | 145.15 um²    | 48.99 um²            | 145.15 um²     | 48.99 um²             |
| CLK to Q, Q rising       | 1.421 ns      | 0.213 ns             | 2.774 ns       | 0.320 ns              |
| CLK to Q, Q falling      | 11.34 ns      | 0.204 ns             | 18.87 ns       | 0.311 ns              |
| setup, D rising / falling | 0.059 / 0.156 ns | 0.164 / 0.129 ns | 0.055 / 0.191 ns | 0.230 / 0.164 ns   |
| hold, D rising / falling | −0.055 / −0.152 ns | −0.160 / −0.125 ns | −0.051 / −0.188 ns | −0.227 / −0.160 ns |
| leakage, VDD up          | 292.0 pW      | 468.2 pW             | 1701 pW        | 2328 pW               |
| energy per D toggle      | 537 fJ        | 51.3 fJ              | 414 fJ         | 41.2 fJ               |
| keeps its state at VDD = 0 V | yes, both values | no           | yes, both values | no                  |

LCRFF_X1 is three times the area of the kit's flip-flop and ten times its
energy per toggle. It is slower on both edges, by 7 times on the rising Q,
which is driven by a thick-oxide pMOS at core level, and by 56 times on the
falling Q at typ. Its leakage with VDD up is 62% of the kit cell's at typ and
73% at slow. In return it keeps its state with the core supply off, which the
kit's cell cannot do. After shorter holds the kit's cell sometimes powered up
into its old value from the charge left on its nodes, after 10 us at typ and
up to 1 ms at skew, so the bench holds VDD off for 10 ms. The energy figures
of this table and of section 6 come from two benches with different steps and
D transitions, and they differ by 3%.
