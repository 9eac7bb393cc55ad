# Ocels Sign-off Record

## 1 State

`signoff run signoff/ocels.toml` ends in SIGNOFF OPEN for the template cells
INV_X1, BUF_X2, TIEHI_X1, TIELO_X1, TAP_X1, FILL1 and FILL2, all drawn on the
thick gate oxide band of the row template, for the level-up shifter
LSUP_XC_X1, for the level-up latch LSUP_LO_X1 and for the retention flip-flop
LCRFF_X1. The checks lock, drc, abutment, lvs, pex, lef, original, liberty,
logic, arcs and rebuilt pass for all ten cells at the typ and slow corners,
and logic also at the skew corner. For LSUP_LO_X1 and LCRFF_X1, the clocked
cells, arcs also runs each setup, hold and pulse width of their Liberty
files. The exposure row of each cell passes with no thin-oxide
device on a VDDH level. The rows lsup_xc_switch, lsup_xc_static and
lsup_xc_vdd_off pass at all three corners, and so do lsup_lo_write_ratio,
lsup_lo_write and lsup_lo_static, and lcrff_write_ratio and lcrff_write. The
seven retention rows of LCRFF_X1 pass at all three corners, and the two with
mismatch in 30 samples at typ. Its four stretch rows of standby power,
energy, clock rate and retention margin print figures (doc/LCRFF_X1.md,
sections 5 and 6). The project's own rows on a VDD that returns
with A low come from the review's case 3. Of those, lsup_xc_vdd_ramp_level
passes and lsup_xc_vdd_ramp is not met, with its figures in signoff/pending.
The bench compare_levelup runs LSUP_XC_X1 beside the kit's sg13g2_LevelUp at
all three corners, and its three ratios are printed as stretch rows that gate
nothing (doc/LSUP_XC_X1.md, section 6). The bench compare_lsup runs
LSUP_LO_X1 beside LSUP_XC_X1 in the same way, with one stretch row
(doc/LSUP_LO_X1.md, section 6), and the bench compare_dfrbpq runs LCRFF_X1
beside the kit's sg13g2_dfrbpq_1, with two stretch rows (doc/LCRFF_X1.md,
section 7). The check routed passes on the block of
section 5, which uses all ten cells. The faults check plants the five faults
of LCRFF_X1 listed in section 6, and each is caught. Only the specification
rows of the parts not built yet are open, and signoff/pending gives the reason
for each of them.

`make check` also runs the project's tie check over every cell, which follows
each NWell and the substrate to its supply label (doc/template.md, section 2),
and it fails on a floating or mis-tied tie. It then runs the exposure check
over every schematic, which is the same rule that signoff's exposure benches
apply to the extracted netlists, and the level check of section 5 on the
block's netlist.

## 2 Run Times

The times below were taken on commit c2c3b1f on 2026-12-20, on a machine with
8 cores, in a clean clone and starting from an empty build/ folder. Other
work ran on the machine at the same time, so they are upper bounds.

| Step                                | Time    |
|-------------------------------------|---------|
| `make all`, run serially            | 64.5 s  |
| characterisation at typ, 113 decks  | 12.8 s  |
| characterisation at slow, 113 decks | 13.8 s  |
| `signoff run signoff/ocels.toml`    | 22.2 s  |
| `bash .ci/run`, with an empty HOME  | 138.6 s |

The characteriser runs 104 transient decks and 9 operating points at each
corner for the seven cells, eight decks at a time. In the run of `.ci/run`
the two corners took 17.9 s and 18.0 s. Before the characteriser, on commit
9a4d492, `make all` took 17.2 s and signoff 14.1 s. With LSUP_XC_X1, in the
`bash .ci/run` on commit 2483637, the two corners took 19.1 s and 28.7 s and
the whole run 183 s, while other simulations ran on the machine. With the
level check and the comparison bench compare_levelup, the `bash .ci/run` on
commit 4609c83 took 207 s, with 19.8 s and 31.6 s for the two corners and
37 s for the check spec, again beside other work on the machine.

LSUP_LO_X1, the first clocked cell, adds most of the time. In the
`bash .ci/run` on commit f0bce6f, in a clean clone with an empty HOME and
beside no other simulation, the whole run took 818 s. The typ and slow
corners took 136.2 s and 183.4 s, of which LSUP_LO_X1 took 114.4 s and
152.5 s for its 511 and 522 decks, most of them the constraint search of
section 9.3 of the Ocels Characterisation. The tests took 283 s, and signoff's
check spec 115 s, arcs 56 s and logic 50 s. The same commit in another clean clone, with
the whole `bash .ci/run` held to two cores by `taskset -c 0,1`, passed in
1534 s. There the corners took 414.8 s and 379.3 s, of which LSUP_LO_X1 took
346.4 s and 289.7 s, the tests 341 s and the check spec 271 s, and its
rebuilt check found the Liberty files of two workers equal to the committed
ones.

LCRFF_X1, the first flip-flop, adds as much again. In the `make all` of the
sources of commit e54d620 on 8 workers, with no other simulation on the
machine, the characterisation took 457.3 s at typ and 526.3 s at slow, of
which LCRFF_X1 took 235.5 s and 250.0 s for its 442 and 457 decks, and the
whole `make all` took 17 min 37 s. Held to two cores by `taskset -c 0,1`, the
characterisation of LCRFF_X1 alone took 436.5 s at typ and 514.6 s at slow,
951 s in all, with the narrowed constraint search of section 10.3 of the Ocels
Characterisation. With the search of the latch it took 1064 s.

The whole `bash .ci/run` on commit 47207e4, in a clean clone with an empty
HOME and held to two cores by `taskset -c 6,7`, passed in 3612 s, 12 s over
the budget of 60 minutes. Other CI and characterisation runs held to the
other six cores ran beside it throughout. Its typ and slow corners took 851.8 s and 1115.7 s, of
which LSUP_LO_X1 took 370.1 s and 467.5 s and LCRFF_X1 430.4 s and 554.3 s.
The tests took 668 s, and signoff's check spec 530 s, arcs 303 s, faults 199 s
and logic 181 s. The budget therefore stands as the pending row
plan:budget:two_cores with this figure. The retention and comparison benches
of LCRFF_X1, which that run did not have, add to it, as the next paragraph
shows. Two cuts of the characterisation
are not made yet. Most widened brackets of the constraint search lie at the
start of a table row, which a better seed would spare, and the pulse width
search could take 5 steps in place of 8. The run of the same commit held to
six cores, beside it and beside other characterisation runs, passed in
2684 s.

The specification benches ran 174 times in the signoff run on commit 6684c55,
on 8 cores with no other simulation on the machine, and the check spec took
277 s of it. The table lists the benches of LCRFF_X1 with the time of each
run, read from its run folder, and each run holds one ngspice thread at a
time.

| Bench           | Runs                              | Sum of run times | Longest run |
|-----------------|-----------------------------------|------------------|-------------|
| retention_lcrff | 33, three corners and 30 samples  | 795.7 s          | 59.6 s      |
| fmax_lcrff      | 3                                 | 280.3 s          | 104.9 s     |
| write_lcrff     | 27                                | 153.6 s          | 7.5 s       |
| margin_lcrff    | 3                                 | 111.0 s          | 41.0 s      |
| compare_dfrbpq  | 3                                 | 93.4 s           | 34.4 s      |
| energy_lcrff    | 3                                 | 20.1 s           | 7.3 s       |
| standby_lcrff   | 3                                 | 19.2 s           | 6.6 s       |

In that run a retention run held three transient runs of 1.03 ms, one for
each stored value and the halved-step case, nine DC operating points and three
Icarus runs of the model. The halved-step case now takes only the operating
point of the hold and no model run, so a retention run holds seven operating
points and two Icarus runs. The other command benches took 27.2 s for
compare_levelup, 12.1 s for the ten exposure benches and 12.8 s for the two
static benches, each summed over its runs.

With these benches, the whole `bash .ci/run` on commit 459d814, in a clean
clone with an empty HOME and held to six cores by `taskset -c 0-5`, passed in
2376 s. Its characterisation took 557.8 s at typ and 496.1 s at slow, the
tests 540 s and signoff's check spec 392 s. Beside it, the same run on commit
cc1f1e6, held to two cores by `taskset -c 6,7`, passed in 4188 s, 588 s over
the budget of 60 minutes. The two commits differ only in shared test helpers
and one sentence of the datasheet. On two cores the characterisation took
1037.3 s at typ and 949.5 s at slow, the tests 796 s, and signoff's check spec
987 s, arcs 321 s and faults 180 s. The pending row plan:budget:two_cores
carries this figure.

The write bench runs its ratio copies and its written copy in two ngspice
runs, since in one deck the held copies tripled the time of each transient
step. The faults check of the `make check` on commit e54d620, with the bench
in one deck, took 911 s on 8 cores, of which 852 s went to the 27 points of
the half-width entry.

## 3 Area

The table compares each cell with the nearest cell of the kit's standard-cell
library. The Ocels areas are signoff's figures CELL.area_um2 of the run on
commit 9a4d492. The kit's cells are thin-oxide 1.2 V cells on a row of 3.78 um,
while the Ocels cells are thick-oxide 3.3 V cells on a row of 7.56 um.

| Cell       | Sites | Size (um)    | Area (um²) | Kit cell        | Kit size (um) | Kit area (um²) | Ratio |
|------------|-------|--------------|------------|-----------------|---------------|----------------|-------|
| INV_X1     | 4     | 1.92 x 7.56  | 14.52      | sg13g2_inv_1    | 1.44 x 3.78   | 5.44           | 2.7   |
| BUF_X2     | 9     | 4.32 x 7.56  | 32.66      | sg13g2_buf_2    | 2.40 x 3.78   | 9.07           | 3.6   |
| TIEHI_X1   | 4     | 1.92 x 7.56  | 14.52      | sg13g2_tiehi    | 1.92 x 3.78   | 7.26           | 2.0   |
| TIELO_X1   | 4     | 1.92 x 7.56  | 14.52      | sg13g2_tielo    | 1.92 x 3.78   | 7.26           | 2.0   |
| TAP_X1     | 2     | 0.96 x 7.56  | 7.26       | none            |               |                |       |
| FILL1      | 1     | 0.48 x 7.56  | 3.63       | sg13g2_fill_1   | 0.48 x 3.78   | 1.81           | 2.0   |
| FILL2      | 2     | 0.96 x 7.56  | 7.26       | sg13g2_fill_2   | 0.96 x 3.78   | 3.63           | 2.0   |
| LSUP_XC_X1 | 15    | 7.20 x 7.56  | 54.43      | none            |               |                |       |
| LSUP_LO_X1 | 39    | 18.72 x 7.56 | 141.52     | sg13g2_dlhq_1   | 8.16 x 3.78   | 30.84          | 4.6   |
| LCRFF_X1   | 40    | 19.20 x 7.56 | 145.15     | sg13g2_dfrbpq_1 | 12.96 x 3.78  | 48.99          | 3.0   |

The kit has no tap cell, because each of its cells carries its own ties. Its
standard-cell library has no level shifter either. The area of LSUP_XC_X1 is
signoff's figure of the run on commit 2483637, and that of LSUP_LO_X1 of the
run of `make check` on commit 8bfe3f9. The nearest kit cell to LSUP_LO_X1 is
the thin-oxide latch sg13g2_dlhq_1, which shifts no level and keeps no state
with VDD off. The nearest kit cell to LCRFF_X1 is the flip-flop
sg13g2_dfrbpq_1, which has a reset and keeps its state only while VDD is up.
The area of LCRFF_X1 is signoff's figure of the run of `make check` on commit
e54d620. The kit sizes are the SIZE of the kit's standard-cell LEF.

Before the band each cell drew its own ThickGateOx region 0.43 um inside its
edges. The run on commit ab1ec2c then gave INV_X1, TIEHI_X1 and TIELO_X1 at six
sites, BUF_X2 at eleven and TAP_X1 at three. The band takes INV_X1, TIEHI_X1 and
TIELO_X1 to four sites (−33%) and BUF_X2 to nine (−18%). TAP_X1 goes to two
sites because its P2 substrate tie is now strapped beside the N33 tie's pad
rather than over it.

BUF_X2 keeps its two stages on separate diffusions. Sharing the VDDH and VSS
sources of the two stages would fit it in eight sites by the spacing rules, but
it puts the inner node on the far side of the first stage's gate column, and no
Metal1 track between the bands is free to bring it back to the second stage's
gates.

## 4 Delay and Power

The table compares the typ Liberty file of the Ocels cells with the kit's
standard-cell library at 1.20 V and 25 °C. Each value is taken at an input
transition of 0.25 ns and a load of 15 fF, interpolated in each library's own
tables. The internal energy is the rise and fall energy of the output added.
The table is the output of `make compare` on commit c2c3b1f.

| Ocels / kit cells     | Area (um2)       | A capacitance (fF) | Rise delay (ps) | Fall delay (ps) | Rise transition (ps) | Fall transition (ps) | Internal energy (fJ) | Leakage (pW)    |
|-----------------------|------------------|--------------------|-----------------|-----------------|----------------------|----------------------|----------------------|-----------------|
| INV_X1 / sg13g2_inv_1 | 14.5152 / 5.4432 | 3.14 / 2.87        | 206.1 / 137.3   | 156.5 / 131.9   | 177.4 / 110.8        | 146.7 / 95.7         | 34.03 / 3.58         | 0.377 / 63.003  |
| BUF_X2 / sg13g2_buf_2 | 32.6592 / 9.0720 | 3.16 / 2.62        | 188.1 / 157.7   | 205.0 / 158.1   | 79.6 / 50.8          | 61.7 / 44.4          | 172.32 / 19.51       | 1.281 / 181.545 |

The Ocels cells switch 3.3 V on thick-oxide devices, while the kit's cells
switch 1.2 V on thin-oxide devices. The square of the swing alone makes the
energy 7.6 times larger, and the longer thick-oxide channels add gate
capacitance. The thick oxide also cuts the leakage by two orders of magnitude.
At the same load the Ocels cells are 1.2 to 1.5 times slower.

## 5 Routed Block

The block ocels_block shows that the cells abut, place and route. Its
structural Verilog is written by block/netlist.py, which refuses a netlist with
an unknown cell or pin, an open input, a net with no driver or with two, a
driven net with no load, two nets that differ only in case, or a logic cell of
the library left unused. The block holds the sections below. The shift
registers of LCRFF_SP_X1 and RSBRFF_X1, the isolated outputs and the RESTORE
buffer join as sections of their own when their cells are drawn.

| Section                 | Cells                                                  | Ports                                                |
|-------------------------|--------------------------------------------------------|------------------------------------------------------|
| always-on control       | BUF_X2 driving INV_X1                                  | ISO in, ISO_N out, both at VDDH level                |
| identity code           | TIEHI_X1 and TIELO_X1, one a bit                       | ID[7:0] out, code C5 hex                             |
| level-up                | LSUP_XC_X1 driving BUF_X2                              | CORE_IN in at VDD, CORE_OUT out at VDDH              |
| level-up latch          | LSUP_LO_X1                                             | LATCH_D and LATCH_CLK in at VDD, LATCH_Q out at VDDH |
| LCRFF_X1 shift register | 16 LCRFF_X1 in a chain, Q of each bit on D of the next | LCRFF_D and LCRFF_CLK in at VDD, LCRFF_Q out at VDD  |

Each port of the block carries its supply as a Verilog attribute, for example
`(* supply = "VDD" *) input CORE_IN;`, which OpenROAD reads past. The
project's level check, ocels/checks/levels.py, runs in `make check` on the
generated netlist. It takes each pin's direction and related power pin from
both committed Liberty files, which must agree, and compares every load pin
with the supply of its net's driver. No cell is exempt. LSUP_XC_X1 passes
because its input A is related to VDD and is driven from the VDD port
CORE_IN. A load on another supply, a net with no driver or with two, and an
unconnected input are reported one a line, and the check then exits with
status 1. A port with no declared supply or on a supply that no cell has, a
cell or pin missing from the Liberty files, a pin with no related power pin
and any Verilog statement the check does not read stop it with status 2.

OpenROAD places and routes the block with the Tcl scripts under block/, run
with `openroad -exit`. The technology LEF is the kit's, copied under
build/block/ with the Ocels18T site added. The floorplan aims at 30% use of a
square core with a margin of 7.56 um above and below and 6.72 um at the sides,
and puts TAP_X1 at both ends of every row. Signal pins sit on Metal3 at the
left and right edges. pdngen draws the VDD and VSS rails on Metal1 and Metal4
straps of 1.20 um every 30.72 um, tied to the rails by stacked vias. The VDDH
track runs inside the row, where pdngen does not reach, so power.tcl draws a
Metal4 VDDH strap 3.60 um beyond each VDD strap and ties it to the Metal2 track
of every row through a Metal3 pad with two Via2 and two Via3 cuts. The track's
position is read from the VDDH pin of TAP_X1. Placement aims at a density of
0.60, FILL2 and FILL1 fill every gap, and the signal nets are routed on Metal2
to Metal5. KLayout then writes the block GDS from the DEF, taking each cell
from its own GDS and the layers from the kit's layer map.

The table below gives the size of the block from build/block/report.txt of
the `make all` of the sources of commit e54d620, and the time of the check
routed from the signoff run of the `make check` that followed it.

| Figure                           | Value            |
|----------------------------------|------------------|
| instances                        | 848              |
| logic cells                      | 29               |
| TAP_X1 at row ends               | 24               |
| FILL1 and FILL2                  | 795              |
| rows                             | 12 of 198 sites  |
| core                             | 95.04 x 90.72 um |
| core area                        | 8622.03 um²      |
| routed signal nets               | 35               |
| signal wire length               | 998.39 um        |
| OpenROAD flow                    | 28.4 s           |
| check routed, in the signoff run | 17 s             |

The core area is twelve rows of 198 sites of 0.48 x 7.56 um, which gives
8622.03 um². The sixteen LCRFF_X1 of the shift register take 640 sites, and
the floorplan's use of 30% sets the rest. The wire length is the sum of
OpenROAD's detailed-route length of each signal net. In the test case
two_inverters the report must give the sum of the two routes' segments,
6.44 um, within 0.01 um. The signoff run of that `make check` passed routed,
and its level check found 35 nets and none off its driver's level. The clock
LCRFF_CLK reaches all sixteen flip-flops as one signal net with no tree.
Before LCRFF_X1 joined, in the `bash .ci/run` on commit f0bce6f, the block had
113 instances in four rows of 75 sites, 1088.64 um², and 17 signal nets with
283.94 um of wire. On commit 4609c83, before LSUP_LO_X1, it had 70 instances
in three rows of 60 sites, and with the template cells alone, on commit
d405b43, 61 instances in three rows of 48 sites.

The kit's DRC deck and LVS run on the block GDS inside signoff's check routed,
and that check notes that the block's timing, antennas and density are not
judged. OpenROAD reads the GatPoly shapes that Magic lists under the input pins
of the cells' LEF without a warning. The only warnings in the flow log are
DRT-0349 on LEF58_ENCLOSURE rules of the kit's technology LEF, which the
detailed router skips.

## 6 Faults

The sign-off configuration holds the five planted faults of LCRFF_X1 as
[[fault]] entries. Each patch lies in tests/faults/ and its first lines say
that it is a deliberate test bug. Signoff applies it to a copy of the project,
runs the entry's build and expects the named check to fail. The table below
gives each fault and the failure that signoff reported in the run of
`make check` on commit e54d620, where all five were caught.

| Fault           | Patch                                                                  | Build                         | Caught by                                                                        |
|-----------------|------------------------------------------------------------------------|-------------------------------|----------------------------------------------------------------------------------|
| lv_slave_device | XP10 becomes sg13_lv_pmos in the schematic                             | none                          | `make exposure` exits 2 and prints "LCRFF_X1: XP10 sg13_lv_pmos"                 |
| vddh_strap_cut  | the two vias from the slave pMOS sources to the VDDH track are removed | `make build/gds/LCRFF_X1.gds` | lvs, port VDDH lacks 2 sg13_hv_pmos source/drain                                 |
| nwells_merged   | an NWell across band P2 joins the N33 and N12 NWells                   | `make build/gds/LCRFF_X1.gds` | lvs, the ports VDD and VDDH are shorted                                          |
| d_clk_swapped   | D and CLK exchanged in the schematic and the pin labels                | `make build/gds/LCRFF_X1.gds` | logic, 13 of 23 steps differ at typ                                              |
| pass_half_width | XN7 at 1.96 um in the schematic                                        | `make build/gds/LCRFF_X1.gds` | spec lcrff_write_ratio, 6.12 at slow, −40 °C and 3.6 V, 15 of 27 points below 10 |

The thin slave pMOS has no layout build, because layout.py refuses a
thin-oxide device in band N33. The half-width fault builds a layout of the
patched schematic that passes LVS, since layout.py draws every device from
the schematic's W, L and fingers, so the write row judges the narrower device.
The fault that swaps RESTORE and CLK in the block waits for RSBRFF_X1.
