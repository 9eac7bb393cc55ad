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
Ocels Row Template, section 7, describes.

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
rules, with Q and the master unknown while VDD is not at 1.

The retention sequence, the currents in the hold and after restore and the
restore margin are not benched yet, and their rows stand in signoff/pending.
The thin-oxide devices of the cell have no terminal that can reach VDDH, which
the exposure row lcrff_x1_exposure confirms on the extracted netlist and
`make exposure` on the schematic.

## 6 Comparison with the Kit's Flip-Flop

The table compares the cell with the kit's sg13g2_dfrbpq_1 at typ, read from
each library's typ Liberty file at a CLK transition of 0.08 ns and a load of
15 fF. The kit's cell has a reset, which LCRFF_X1 lacks, and it keeps its
state only while VDD stays up.

| Figure                  | LCRFF_X1 | sg13g2_dfrbpq_1 |
|-------------------------|----------|-----------------|
| area (um²)              | 145.15   | 48.99           |
| CLK to Q rise (ns)      | 1.416    | 0.227           |
| CLK to Q fall (ns)      | 11.35    | 0.218           |
| leakage, VDD up (pW)    | 301.8    | 510.5           |

LCRFF_X1 is three times the area of the kit's flip-flop. It is slower on both
edges, by 6 times on the rising Q, which is driven by a thick-oxide pMOS at
core level, and by 50 times on the falling Q. In return it keeps its state
with the core supply off, which the kit's cell cannot do.
