# Ocels Sizing Study

## 1 Design

LSUP_LO_X1 is the pass network and slave latch of LCRFF_X1, drawn as a latch
that is transparent while CLK is high (Ocels Library Architecture, sections
1.3 and 1.4). Two thin-oxide inverters on VDD make the master nodes x and xn
from D. Each slave node has a stack of two thick-oxide nMOS. The upper device
is gated by CLK, and the lower one is gated by one master node and has its
source on the other, so only a low ever reaches the slave. The slave is two
thick-oxide inverters on VDDH with two pMOS and two nMOS in series each, and a
thick-oxide inverter drives Q from the slave node sl.

A write pulls one slave node low through its pass stack and through the thin
nMOS that holds the stack's source node low. Until the latch flips, the
stacked pMOS of the inverter that drives that node stays fully on and fights
the pull-down. The reference paper makes the pull-down network ten times as
strong as the pull-up ("A Novel Approach for Signal Integrating and Standby
Power Reduction by CMOS RFF", section III.B). The specification holds
LSUP_LO_X1 to the same factor in its write-ability row at every point of the
write sweep (Ocels Library Architecture, section 6.2). Each pass device is a
thick-oxide nMOS driven at core level, so the factor costs width. This study
chooses the pass width and the slave pMOS length, and it records the ratio
that the half-width fault of the architecture's section 6.4 would leave.

The table below gives the sizing that the schematic holds and that the study
keeps. W and L are in um.

| Devices    | Role                                   | Oxide | W/L       | Fingers |
|------------|----------------------------------------|-------|-----------|---------|
| XN0, XN1   | D stage nMOS, sinking the write current | thin  | 2.00/0.13 | 2       |
| XP0, XP1   | D stage pMOS                           | thin  | 1.00/0.13 | 1       |
| XN2, XN4   | upper pass devices, gated by CLK       | thick | 3.90/0.45 | 4       |
| XN3, XN5   | lower pass devices, gated by x and xn  | thick | 3.90/0.45 | 4       |
| XP6 to XP9 | slave pMOS, two in series per inverter | thick | 0.30/4.00 | 1       |
| XN6 to XN9 | slave nMOS, two in series per inverter | thick | 0.30/0.45 | 1       |
| XN10       | output nMOS                            | thick | 0.60/0.45 | 1       |
| XP10       | output pMOS                            | thick | 1.00/0.40 | 1       |

## 2 Method

The write bench write_lsup_lo holds sl at VDDH/2 and sr at 0 V with D high in
two copies of the cell, one with CLK high and one with CLK low. The copy with
CLK low carries the stacked pull-up current alone, and the difference between
the two copies is the pass-stack current. The bench prints their quotient as
ratio and the two currents as i_pd_ua and i_pu_ua. A third copy, loaded with
10 fF, is written high and then low in two CLK pulses of 25 ns, which is half
a 20 MHz period. The bench prints written = 1 when Q passes 90% of VDDH in the
first pulse and 10% in the second and keeps each value. It prints the delays
from CLK at half of VDD to those two levels as rise_delay and fall_delay. The
write sweep covers the typ, slow and skew corners with VDDH at 3.0, 3.3 and
3.6 V and the temperature at −40, 25 and 125 °C, which is 27 points a
variant.

The hold current comes from the static bench static_lsup_lo. For each written
value it follows one DC path from CLK high through CLK low to VDD at 0 V, with
D following VDD as a core driver does, and it prints the larger VDDH current
of the two held states as hold_vddh_na. The study reads it at slow and 125 °C,
where VDDH is 3.0 V, and at typ and 25 °C, where VDDH is 3.3 V.

Every run simulates the schematic, as the sizing of LSUP_XC_X1 did (Ocels
Characterisation, section 8). Each variant ran from a scratch copy of
signoff/, benches/, cells/ and ocels/ of commit fafc379, with the schematic
edited by sed, as below. The width search ran the worst point alone. Every
other write figure comes from the full sweep, run one corner at a time.

```sh
git archive fafc379 signoff benches cells ocels | tar -x -C $scratch && cd $scratch
sed -i "$edit" cells/LSUP_LO_X1/LSUP_LO_X1.spice

# worst point
signoff sim signoff/ocels.toml write_lsup_lo --schematic --corner slow --at vddh=3.6 --at temp=-40 -j 1 \
  --out build/sim_slow_worst

# write sweep
for corner in typ slow skew; do
  signoff sim signoff/ocels.toml write_lsup_lo --schematic --corner $corner -j 3 --out build/sim_$corner
done

# hold current
signoff sim signoff/ocels.toml static_lsup_lo --schematic --corner slow --at temp=125 -j 2 --out build/static_slow
signoff sim signoff/ocels.toml static_lsup_lo --schematic --corner typ -j 2 --out build/static_typ
```

The edits are listed below. W, N and L stand for the variant's pass width, its
pass finger count and its slave pMOS length. N is the fewest fingers of at
most 1.02 um, the widest finger that band P1 holds.

| Variant                            | Edit                                                         |
|------------------------------------|--------------------------------------------------------------|
| pass width                         | `/^XN[2-5] /s/w=3.90u l=0.45u ng=4/w=${W}u l=0.45u ng=${N}/` |
| slave pMOS length                  | `/^XP[6-9] /s/w=0.30u l=4.00u/w=0.30u l=${L}u/`              |
| thin D-stage nMOS at 1.0 um        | `/^XN[01] /s/w=2.00u l=0.13u ng=2/w=1.00u l=0.13u ng=1/`     |
| lower pass device at half width    | `/^XN3 /s/w=3.90u/w=1.950u/`                                 |
| upper pass device at half width    | `/^XN2 /s/w=3.90u/w=1.950u/`                                 |
| lower at half width on two fingers | the lower edit, then `/^XN3 /s/ng=4/ng=2/`                   |

## 3 Write Ratio of the Chosen Sizing

The table below gives the write ratio of the chosen sizing at the 27 points
of the write sweep.

| Corner | VDDH  | −40 °C | 25 °C | 125 °C |
|--------|-------|--------|-------|--------|
| typ    | 3.0 V | 30.07  | 30.25 | 32.11  |
| typ    | 3.3 V | 24.62  | 24.73 | 26.32  |
| typ    | 3.6 V | 20.70  | 20.75 | 22.09  |
| slow   | 3.0 V | 14.65  | 15.26 | 17.54  |
| slow   | 3.3 V | 11.97  | 12.45 | 14.35  |
| slow   | 3.6 V | 10.06  | 10.44 | 12.03  |
| skew   | 3.0 V | 15.50  | 16.02 | 18.14  |
| skew   | 3.3 V | 12.76  | 13.16 | 14.92  |
| skew   | 3.6 V | 10.77  | 11.08 | 12.56  |

The worst point is slow, −40 °C and VDDH 3.6 V, where 52.85 uA of pull-down
meets 5.25 uA of pull-up for a ratio of 10.06. The skew corner is lowest at
the same temperature and VDDH, with 10.77. The ratio falls as VDDH rises,
because the gate drive of the pull-up grows with VDDH while the pass devices
stay at core level, and it rises with temperature.

The cell writes at all 27 points. The slowest rising Q takes 1.30 ns at slow,
125 °C and 3.6 V. The slowest falling Q takes 19.6 ns at slow, 125 °C and
3.0 V, which leaves 5.4 ns of the 25 ns half period. The falling edge is the
slow one, because sl is then raised by the long stacked pMOS rather than
pulled down by the pass stack.

Signoff judges the rows on the extracted cell. In the signoff run of
`make check` on commit 8bfe3f9 the extracted cell holds 10.11 at the same worst
point, with 53.11 uA against 5.25 uA, and writes at all 27 points. Its slowest
falling Q takes 21.83 ns at slow, 125 °C and 3.0 V, which leaves 3.2 ns of the
half period.

The bench's figure at the worst point is compared with a hand calculation from
single-device currents. The deck benches/write_ratio_devices.sp sweeps XN2,
XN3 and XN0 of the pull-down and XP6 and XP7 of the pull-up alone, each with
its size and bulk from the schematic, and benches/series_stack.py finds the
inner node voltages of each stack by bisection, where the devices in series
carry the same current. The test tests/test_write_lsup_lo.py holds the two
within 15% and the ratio with XN3 at half width below 10. On commit 80babb7
the hand calculation gave 52.87 uA against 5.251 uA, a ratio of 10.068, with
ml at 0.125 V, xn at 0.023 V and pl at 3.00 V, and the bench on the schematic
gave 52.85 uA against 5.251 uA, a ratio of 10.064.

## 4 Pass Width against Slave pMOS Length

For each slave pMOS length, the least pass width that holds 10 at the worst
point was found in steps of 0.1 um, and that variant was then run over the
full sweep. The table below gives the width, the ratio at the worst point
with that width and with 0.1 um less, the pull-up current there, and the
slowest delays of the sweep.

| Slave pMOS L (um) | Least pass W (um) | Fingers | Ratio | Ratio at 0.1 um less | Pull-up (uA) | Slowest rise (ns) | Slowest fall (ns) | Writes at all 27 points |
|-------------------|-------------------|---------|-------|----------------------|--------------|-------------------|-------------------|-------------------------|
| 2.00              | 9.10              | 9       | 10.03 | 9.94                 | 10.39        | 0.74              | 8.32              | yes                     |
| 3.00              | 5.50              | 6       | 10.04 | 9.87                 | 6.98         | 0.98              | 13.56             | yes                     |
| 4.00              | 3.90              | 4       | 10.06 | 9.81                 | 5.25         | 1.30              | 19.62             | yes                     |
| 5.00              | 3.00              | 3       | 10.01 | 9.67                 | 4.21         | 1.70              | 25.63             | no                      |
| 6.00              | 2.60              | 3       | 10.39 | 9.98                 | 3.51         | 2.05              | 29.12             | no                      |

The worst point of the ratio is slow, −40 °C and 3.6 V at every length. The
pull-up current there falls as 1/L, with L times the current between 20.8 and
21.1 uA·um, so the least pass width falls from 9.10 um to 2.60 um as the
pMOS grows from 2 to 6 um. At 4 um, 4.00 um of pass width gives 10.31. The
same weak pull-up raises sl in the falling write, so the slowest fall grows
about in proportion to L. At 5 um the falling Q misses the half period at
slow, 125 °C and 3.0 V, and at 6 um it misses at all nine points of 125 °C,
taking 26.4 to 29.1 ns. The slowest rise is at slow, 125 °C and 3.6 V for
every length. The slowest fall is at slow, 125 °C and 3.0 V, except at 6 um,
where it is at skew, 125 °C and 3.0 V.

The ratio does not always grow with width across a finger step. At 5 um,
3.10 um on four fingers gives 10.013 against 10.008 for 3.00 um on three, and
at 2 um, 9.20 um on ten fingers gives 10.02 against 10.03 for 9.10 um on nine,
because a narrower finger carries less current per micrometre. The least
width is therefore taken on the fewest fingers. The finger widths at 3 um and
6 um, 0.917 and 0.867 um, fall between points of the 5 nm grid and would be
drawn at 0.920 and 0.870 um.

The table below gives what each length costs in standby current and in cell
width. The hold current is hold_vddh_na of the static bench, given in pA.

| Slave pMOS L (um) | Pass W (um) | Fingers | Hold VDDH, slow 125 °C (pA) | Hold VDDH, typ 25 °C (pA) | N33 pitches (um) | Estimated width (um) | Sites |
|-------------------|-------------|---------|-----------------------------|---------------------------|------------------|----------------------|-------|
| 2.00              | 9.10        | 9       | 44.2                        | 0.50                      | 5.54             | 35.32                | 74    |
| 3.00              | 5.50        | 6       | 36.8                        | 0.43                      | 7.54             | 25.36                | 53    |
| 4.00              | 3.90        | 4       | 33.4                        | 0.40                      | 9.54             | 18.72                | 39    |
| 5.00              | 3.00        | 3       | 31.4                        | 0.39                      | 11.54            | 15.40                | 33    |
| 6.00              | 2.60        | 3       | 30.6                        | 0.38                      | 13.54            | 15.40                | 33    |

The hold current falls by about a third from 2 to 6 um, as the pass devices
narrow and the slave pMOS lengthen. It is tens of picoamperes at slow and
125 °C and below 1 pA at typ and 25 °C for every length, so the choice
barely moves the standby power. Of the two held states, the one after a
written low draws more, because the output pMOS is then off across the full
VDDH.

The widths are estimates from the row template's pitches, starting from the
drawn cell of commit b07d3cc, which has this study's sizing and is 39 sites
(18.72 um) wide. Band P1 holds the two pass chains, each of two devices in
series, with the slave nMOS pairs stacked one above the other between them.
Each pass finger gained or lost in all four devices moves P1 by four gate
pitches of 0.83 um, which is 3.32 um. Band N33 holds the two slave pMOS pairs,
also one above the other, and the output pMOS. Their pitches of L + 0.38 um
add up to the N33 figure, which stays below the P1 length at every length,
so P1 sets the cell width throughout. Only the 39 sites are drawn.

## 5 Thin D-Stage nMOS

The thin nMOS that holds the stack's source node low carries the whole write
current, in series with the pass stack. The table below compares its present
width with half of it at the worst point, with the slave pMOS at 4 um.

| XN0, XN1 W/L (um) | Fingers | Pull-down (uA) | Ratio with 3.90 um pass devices | Least pass W for 10 (um) |
|-------------------|---------|----------------|---------------------------------|--------------------------|
| 2.00/0.13         | 2       | 52.85          | 10.06                           | 3.90, 4 fingers          |
| 1.00/0.13         | 1       | 46.35          | 8.83                            | 4.70, 5 fingers          |

At 1.0 um the voltage across the thin nMOS raises the source of the lower
pass device, which loses gate drive and gains body effect, and the ratio
falls by 12% to 8.83. Holding 10 then needs pass devices of 4.70 um on five
fingers, since 4.60 um gives 9.91. That adds four gate pitches to P1, about
7 sites. The thin devices sit in band P2, which does not set the cell width,
so the 2.0 um costs no area and stays.

## 6 Pass Device at Half Width

The planned fault halves the lower pass nMOS of the stack on sl, XN3, which
is gated by x and has its source on xn. The table below gives the ratio that
it leaves, with the upper device XN2 at half width for the record. Each
variant ran over the full sweep, except the one on two fingers, which ran at
the worst point alone.

| Variant                            | XN2 W (um), fingers | XN3 W (um), fingers | Ratio at worst point | Share of stack current | Points below 10 | Writes at all 27 points |
|------------------------------------|---------------------|---------------------|----------------------|------------------------|-----------------|-------------------------|
| chosen sizing                      | 3.90, 4             | 3.90, 4             | 10.06                | 1                      | 0               | yes                     |
| lower at half width                | 3.90, 4             | 1.95, 4             | 6.09                 | 0.605                  | 15              | yes                     |
| upper at half width                | 1.95, 4             | 3.90, 4             | 7.07                 | 0.703                  | 10              | yes                     |
| lower at half width on two fingers | 3.90, 4             | 1.95, 2             | 6.57                 | 0.653                  | not run         | not run                 |

The fault leaves 6.09 at the worst point, which is below 10, so the
write-ability row lsup_lo_write_ratio catches it and the fault is not a miss.
The sized ratio has no margin to hide it, as the Ocels Design Review foresaw
in its finding 9. The lower device keeps 60% of the stack current and the
upper one 70%, close to the review's 0.59 and 0.685 at ss and 25 °C. The
transient write still succeeds at all 27 points with either device halved,
so the write row lsup_lo_write alone would not catch the fault. The ratio
bench measures only the stack on sl, so the fault's patch must halve XN2 or
XN3 and not a device of the stack on sr.

## 7 Choice

The schematic keeps pass devices of 3.90/0.45 um on four fingers, slave pMOS
of 0.30/4.00 um and thin D-stage nMOS of 2.00/0.13 um. A length of 4 um is
the longest of the five at which the falling write fits the half period at
all 27 points. Shorter pMOS write faster but need more pass fingers, and
the cell grows to an estimated 53 sites at 3 um and 74 at 2 um. At 5 um the
cell would be about six sites smaller, but it misses the write row at slow,
125 °C and 3.0 V. Three fingers carry at most 3.06 um, which first holds 10
near 5 um, so no length between 4 and 5 um saves a finger within the write
time.

A slave pMOS of 3.90 um with pass devices of 4.00 um on four fingers holds
10.06 at the worst point and writes the falling Q in 19.0 ns at slow, 125 °C
and 3.0 V. It is 0.6 ns faster at the same estimated width. Only its slow
corner was run, and the gain does not justify redrawing the cell.

## 8 Runs

Every figure above comes from schematic runs of commit fafc379, which was
the head of the repository when the runs were made, with the commands and
edits of section 2. The width of 39 sites is the drawn layout of commit
b07d3cc, and the other widths are estimates. The schematic and the write
bench of the two commits are the same.

The study itself did not run the extracted netlist, whose figures in section 3
come from the signoff run named there, and it did not run device mismatch, which the architecture
leaves to later work. It ran no slave pMOS length outside the five lengths
and 3.90 um, and it read the hold current only at the two points of
section 2. The half-width fault ran as an edited schematic and not as a
patch through signoff's faults check, which has no entry for it yet.

## 9 LCRFF_X1

LCRFF_X1 takes the pass network and the slave latch of LSUP_LO_X1 unchanged.
The master's two inverters take the place of the thin D stage, so the
pull-down of sl is the clock-gated device XN6, the device XN7 gated by x with
its source on xn, and the master's thin nMOS XN3 that holds xn low. The
kit's generator draws the study's pass devices of 3.90 um on four fingers as
fingers of 0.98 um, so the flip-flop's schematic gives the drawn 3.92 um. The
write bench write_lcrff holds the master's node a at VDD in the copy with CLK
high, which sets x high and xn low through the master inverters, so the thin
nMOS stays in the path. Its transient copy writes Q high and then low in two
CLK pulses of 25 ns and judges Q at 90% and 10% of VDD.

The table below gives the lowest ratio of each corner over its nine points
of VDDH and temperature, each at −40 °C and VDDH 3.6 V, on the schematic and
on the extracted cell.

| Corner | Schematic | Extracted |
|--------|-----------|-----------|
| typ    | 20.80     | 20.80     |
| slow   | 10.11     | 10.11     |
| skew   | 10.82     | 10.82     |

The worst point is again slow, −40 °C and VDDH 3.6 V, where 53.11 uA of
pull-down meets 5.25 uA of pull-up for a ratio of 10.11. The master's thin
nMOS of 2.00 um on two fingers holds xn at 0.023 V there, the same as the thin
D stage of LSUP_LO_X1, so the flip-flop needs no wider device. The extracted
cell gives the same ratio as the schematic, because the schematic already
holds the drawn widths and the DC currents do not see the wiring
capacitance. The hand calculation of section 3, extended to XN6 and XN7,
gives 53.13 uA against 5.251 uA, a ratio of 10.118, within 0.04% of the bench,
and tests/test_write_lcrff.py holds the two within 15%.

The cell writes at all 27 points on the extracted netlist. The slowest
falling Q takes 19.1 ns at slow, 125 °C and 3.0 V, which leaves 5.9 ns of
the half period. Q falls once sl passes the trip point of the level-down
inverter on VDD, which lies lower than that of LSUP_LO_X1's output inverter
on VDDH.

The planted fault halves XN7 to 1.96 um on four fingers of 0.49 um. It leaves
a ratio of 6.12 at the worst point on the schematic and on the extracted
layout of the patched schematic, with 32.14 uA of pull-down. The write row
lcrff_write_ratio therefore catches it, and the fault is not a miss. The
transient write still succeeds at that point, as it did for LSUP_LO_X1.

The schematic figures come from `signoff sim signoff/ocels.toml write_lcrff
--schematic` at each corner and the extracted ones from the same command
without `--schematic`, on the sources of commit e54d620. The bench then ran as
one deck. It now runs its ratio copies and its written copy as two ngspice
runs with a maximum step of 50 ps in the transient, and the same command on
the extracted cell gave the same ratios and delays within 5 ps at all 27
points. The half-width
figure on the extracted layout comes from a scratch copy of that commit with
tests/faults/pass_half_width.patch applied and the cell's GDS rebuilt, run at
the worst point alone. No mismatch was run.
