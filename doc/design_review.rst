..
   ------------------------------------------------------------------------------
   design_review.rst    design review findings and their coverage
   ------------------------------------------------------------------------------

==========================
Ocels Design Review Record
==========================

1 Scope
=======

This document is the project's own table of the findings of the plan's design
review (Ocels Design Review, section 2) and of the six cases of the second
review. Each row gives the failing case, the fix that was taken and the test or
run that covers it. Where that test does not exist yet, the row names the
pending row that stands in the sign-off configuration until it does.

The cells drawn today are the template cells INV_X1, BUF_X2, TIEHI_X1,
TIELO_X1, TAP_X1, FILL1 and FILL2, all on the thick gate oxide band of the row
template, the level-up shifter LSUP_XC_X1, the level-up latch LSUP_LO_X1 and
the retention flip-flop LCRFF_X1. The template cells run on VDDH with
thick-oxide devices, and TAP_X1, FILL1 and FILL2 hold no devices. The other
three cells add thin-oxide devices on VDD. The exposure check runs on all of
them. LCRFF_SP_X1, RSBRFF_X1 and ISOLO_X1 are not built, so every row that
depends on them names a pending row. Section 5
records the random fault draw on the template cells and what it changed,
section 6 the findings of the second review round that LSUP_XC_X1 answers, and
section 7 the findings of the third round on the flip-flops.

2 Plan Review Findings
======================

The findings below keep the numbering and severity of the plan's design review.
The fix of each is already part of the Ocels Library Architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 1
     - high
     - Setup and hold tables of 5 x 5 points with about 14 bisection steps
       need about 8,600 decks for the three clocked cells at two corners. That
       is 26 minutes on 8 cores and 105 minutes on 2.
     - Constraint tables of 3 x 3 points, 8 bisection steps that start from
       the neighbouring point, a fixed maximum time step, and a worker count
       taken from ``nproc``.
     - The characterisation time of each clocked cell, recorded in doc/, and
       signoff's arcs check on its constraint tables. The characteriser
       (ocels.characterize) holds the seeded 3 x 3 search and its tests, and
       its time for the template cells is in doc/signoff.md. The times of
       LSUP_LO_X1 and LCRFF_X1 are in sections 9.6 and 10.8 of the Ocels
       Characterisation and section 2 of the Ocels Sign-off Record. Pending
       row ``plan:cell:RSBRFF_X1`` stands for the last clocked cell.
   * - 2
     - high
     - A fault build that remade every view would characterise LCRFF_X1 again
       for each fault. A layout-only fault would stop signoff's extraction, so
       no catch would be scored. A bench that read build/extracted/ would
       simulate the clean cell.
     - A fault build remakes only the patched cell's GDS. Benches take the
       netlist that signoff supplies. An own check prints its finding as a
       figure and exits non-zero only when it cannot run.
     - signoff's faults check on every entry. The five faults of LCRFF_X1
       are [[fault]] entries of the sign-off configuration. Each layout fault
       builds only the cell's GDS with ``make build/gds/LCRFF_X1.gds``, the
       lv slave fault builds nothing, and the write bench takes the netlist
       that signoff extracts. The RESTORE and CLK fault waits for RSBRFF_X1,
       pending row ``plan:fault:restore_clk_swapped``.
   * - 3
     - medium
     - The lv slave-device patch left the device under the cell's single
       ThickGateOx rectangle. Magic extracted it as a thick-oxide pMOS and the
       exposure check printed 0.
     - The patch changes the schematic. Since the thick gate oxide band, a
       thin device in band N33 cannot be drawn at all, because the cell
       layout refuses it, so the exposure rule also runs on the schematic
       and the fault has no layout build.
     - The fault entry lv_slave_device, whose patch makes XP10 of LCRFF_X1 an
       sg13_lv_pmos in the schematic. Its command ``make exposure`` fails and
       prints "LCRFF_X1: XP10 sg13_lv_pmos" with the VDDH level on each
       terminal. The row lcrff_x1_exposure reads 0 on the clean cell.
   * - 4
     - medium
     - ThickGateOx drawn to the cell edge leaves 0.48 um between regions
       across FILL1 and 0.43 um beside an inset cell, against TGO.e of 0.86 um.
       Beside a thin-oxide master it comes within 0.105 um of lv Activ, against
       TGO.b of 0.27 um.
     - The first fix kept every region 0.43 um inside the cell edges. It was
       replaced by one band from 0.43 to 3.93 um that every cell draws 0.19 um
       past its sides, so that abutting cells merge it. Only a thick pMOS on
       VDD keeps a region of its own, inset by 0.43 um.
     - Every template cell draws the band, and signoff's drc and abutment
       checks run on all of them, FILL1 included. The case of fillers between
       thick-oxide cells in placed rows comes with the routed block's DRC,
       pending rows ``ocels:routed`` and ``plan:cell:ocels_block``.
   * - 5
     - medium
     - Magic's thick-oxide pMOS carries an NWell 0.62 um around its diffusion.
       A 1.0 um finger centred in N33 then reaches 1.58 um from N12, against
       NW.b1 of 1.80 um, and 0.09 um from a P1 nMOS.
     - The cell layout draws the NWells of N33 (2.10 to 3.90 um) and N12 (5.70
       to 7.95 um) as full-width rectangles and removes the generator's NWell
       and ThickGateOx.
     - signoff's drc on BUF_X2, which holds the widest pMOS finger of band N33
       at 1.18 um. LCRFF_X1 holds the widest thick-oxide pMOS finger of band
       N12, 0.78 um, in its level-down inverters, and signoff's drc and
       abutment pass on it (Ocels Row Template, section 7).
   * - 6
     - medium
     - FILL1 without ties broke the rule of ties in every cell, although the
       kit's own 0.48 um filler carries tie strips under its rails that join by
       abutment.
     - Every cell, FILL1 included, draws full-width tie strips under VSS and
       VDD and its own N33 tie to VDDH.
     - Every template cell has both strips, and the FILL and TAP cells have an
       N33 tie under the band strapped to the VDDH track. signoff's drc and
       abutment checks run on FILL1, and the project's tie check runs on every
       cell in ``make check``. LU.c and LU.d over whole rows come with the
       routed block's DRC, pending rows ``ocels:routed`` and
       ``plan:cell:ocels_block``.
   * - 7
     - medium
     - Contention was checked only at the two corners. A cross-coupled pair
       with thick-oxide pMOS of 0.3/1.0 um switches with a 0.40 um nMOS at both
       corners, needs 0.60 um at ss, 25 °C and 3.6 V, and fails even at 0.60 um
       at −40 °C.
     - The switch rows of LSUP_XC_X1 and ISOLO_X1 and the write rows of the
       flip-flops and LSUP_LO_X1 sweep VDDH over 3.0, 3.3 and 3.6 V and the
       temperature over −40, 25 and 125 °C at each corner.
     - The specification rows lsup_xc_switch, isolo_switch and the write rows,
       which carry the sweep. lsup_xc_switch, lsup_lo_write_ratio and
       lsup_lo_write meet all 27 points in the signoff run of ``make check`` on
       commit 8bfe3f9, and lcrff_write_ratio and lcrff_write in the signoff
       run of ``make check`` on commit e54d620. Pending rows
       ``ocels:spec:isolo_*``, ``ocels:spec:lcrff_sp_*`` and
       ``ocels:spec:rsbrff_*``.
   * - 8
     - medium
     - A hold of 1 us cannot show retention. A 5 fF slave node held only by
       charge droops 9 mV in 1 us at ss and 125 °C, so a latch with a broken
       keeper passes.
     - The retention bench holds for 1 ms with VDD at 0 V.
     - The bench retention_lcrff (benches/retention.py) holds LCRFF_X1 for
       1 ms at VDD = 0 V and also asks that the DC operating point at
       VDD = 0 V, started from the held state, keep the stored value. In
       tests/test_retention.py a copy of the cell has its slave pull-ups cut
       from VDDH and fed from VDD, so the retained high rests on charge in
       the hold. At the slow corner the bench gives match = 0 for it, with
       no held steady state and the retained high below 0.6 of VDDH. The
       other flip-flops stand as pending rows ``ocels:spec:lcrff_sp_*`` and
       ``ocels:spec:rsbrff_*``.
   * - 9
     - medium
     - The half-width fault passes when the sized ratio has margin. Halving the
       upper pass device keeps 0.685 of the stack current and halving the lower
       one keeps 0.59 at ss and 25 °C, so a worst-case ratio above about 15
       hides the fault. The worst point is ss at 25 °C.
     - The pass devices get the least width that holds 10 at the worst point
       of the sweep. The patch halves the lower device, the ratio it leaves is
       recorded, and the fault is listed as a miss if that ratio is 10 or more.
     - The fault entry pass_half_width, whose patch halves XN7 of LCRFF_X1
       to 1.96 um in the schematic and which must fail lcrff_write_ratio. It
       leaves 6.12 at the worst point on the extracted layout of the patched
       schematic, and LCRFF_X1 itself holds 10.11 there (Ocels Sizing Study,
       section 9). The single-device run of section 4 puts the lowest ratio
       at ss and 25 °C. The sizing of LSUP_LO_X1, whose pass
       network LCRFF_X1 reuses, holds 10.06 at its worst point on the
       schematic and leaves 6.09 with the lower pass device at half width
       (Ocels Sizing Study, sections 3 and 6). Its worst point is slow at
       −40 °C and 3.6 V, a temperature that the single-device run did not
       cover, and slow at 25 °C gives 10.44.
   * - 10
     - low
     - A clamp limit of 0.1 x VDDH cannot be written as a fixed bound, because
       VDDH changes with the corner and the sweep.
     - The clamp bench prints Y over VDDH as iso_clamp.y_ratio, with a maximum
       of 0.1.
     - The specification row isolo_clamp. Pending row ``ocels:spec:isolo_*``.
   * - 11
     - low
     - The rival was stated in two orders, and the requirements' order would
       put a VDDH-level D on the thin-oxide gates of the kit's flip-flop.
     - The rival is drawn with the kit's flip-flop on VDD followed by
       LSUP_XC_X1, and the plan states why.
     - The note under the comparison table. Pending row
       ``plan:study:comparison``.
   * - 12
     - medium
     - A full-width thin-oxide tie strip in band N33 cannot sit beside a
       thick-oxide pMOS. With the pMOS Activ from 2.70 to 3.30 um, ThickGateOx
       reaches 3.64 um and the tie, 0.27 um above it and 0.24 um inside the
       NWell, needs the band to reach 4.45 um against its top at 3.90 um.
     - Each cell has its own N33 tie. Under the band it is a thick-oxide tie,
       butted to the first pMOS source where the cell has one.
     - INV_X1 butts its N33 tie to its pMOS source, and the FILL and TAP cells
       strap a tie of their own to the VDDH track, all under the band.
       signoff's drc and the project's tie check run on every template cell.
       LU.a over whole rows comes with the routed block's DRC, pending rows
       ``ocels:routed`` and ``plan:cell:ocels_block``.

3 Second Review Cases
=====================

The second review raised six cases against the plan. Each row below gives the
case, its status and the rule that the part must follow when it is built. The
status is one of fixed, built for a cell, already handled, not built yet,
still open or wrong. Cases 1 to 5 hold for the plan as written. Case 2 is
fixed in the exposure check. Cases 1 and 5 are built for LCRFF_X1 and wait
for RSBRFF_X1, and case 4 concerns that cell alone, so each of them stands as
a project row in the pending list. Case 3 is benched with A low and
not met, and its row in the pending list gives the figures. Case 6 does
not hold for the long slave pull-up it was argued from, but it holds for a
short pull-up, as section 4 shows, and the specification now has a skew
corner for it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 44 14

   * - No.
     - Case
     - Status
     - Rule for the part
     - Pending row
   * - 1
     - The no-DC-path row is a ratio, so a flip-flop that always draws 5 uA
       gives 1.0 and passes. The absolute 10 nA rows cover only LSUP_XC_X1,
       LSUP_LO_X1 and ISOLO_X1, and the current during the hold is a stretch
       row only.
     - built for LCRFF_X1
     - The retention bench of each flip-flop bounds the VDD and the VDDH
       current alone, for both stored values, before power-down, during the
       hold and after restore. The specification now holds these as the rows
       of the current at rest, 100 nA, and in the hold, 10 nA, at every
       corner, beside the dc_ratio rows. retention_lcrff meets them for
       LCRFF_X1 with 1.728 nA at rest and 0.0117 nA in the hold, both at
       slow. RSBRFF_X1 is not drawn yet.
     - ``plan:review:case1``
   * - 2
     - The exposure check starts only the supply nets at a level, so input
       pins have none. A thin-oxide gate on ISO, which is driven at VDDH, is
       then not counted.
     - fixed
     - Each input pin starts at the maximum of its related supply, so ISO and
       the template cells' inputs start at VDDH and core inputs at VDD. The
       relation comes from the cell's sources (ocels/library.py), because a
       fault build remakes no Liberty. A device terminal whose net has no
       level makes the check exit non-zero. tests/test_exposure.py holds a
       thin-oxide gate on an ISO pin related to VDDH, which prints 1 and 0
       with the pin related to VDD, and a gate net with no level, which fails.
     - none
   * - 3
     - With VDD at 0 V, A and its complement in LSUP_XC_X1 are both at 0 V and
       both pull-downs are off. The internal node that was low then floats on
       the gate of a cross-coupled pMOS, and no row sets VDD to 0 V for this
       cell.
     - still open
     - LSUP_XC_X1 holds Y at a defined level for VDD from 0 to 1.32 V with A
       low and with A open. A project row extends the static conditions of
       LSUP_XC_X1 to that VDD range. It checks that Y stays within 0.1 x VDDH
       of its defined level and that the supply current stays within 10 nA.
       The rows lsup_xc_vdd_ramp and lsup_xc_vdd_ramp_level of the project's
       configuration do so with A low. The bench static_lsup_xc sweeps VDD
       from 0 to 1.32 V in DC steps of 10 mV from each held value. Y stays at
       a rail at every step, but with Y held high the pull-down of x fights
       the latch pMOS until the latch flips near 0.92 V, and VDDH then draws
       43.8 uA at typ, 28.4 uA at slow and 56.0 uA at skew (signoff sim on
       the extracted netlist, at 25 °C). tests/test_static_lsup_xc.py finds
       42.5 uA on the schematic at typ in a transient ramp of 200 us, against
       43.8 uA from the sweep. Meeting 10 nA needs the writes blocked until
       VDD is within its range, and the cell has no input for that, so
       lsup_xc_vdd_ramp stays pending with these figures. A open has no bench
       yet.
     - ``plan:review:case3``
   * - 4
     - RSBRFF_X1 has no control that tells restore from save. As VDD rises,
       the thin-oxide core latch can settle to a wrong value before the
       thick-oxide access devices conduct, whose threshold lies at 0.64 to
       0.74 V, and then work against the retention latch.
     - not built yet
     - The retention latch stays isolated from the core latch until VDD is
       within its range, and a control at VDDH level then forces the restore
       in one direction. The schematic's header states where that control
       comes from, since the flip-flops have no retention pin. The retention
       bench starts the core latch at the opposite of the stored value as VDD
       rises.
     - ``plan:review:case4``
   * - 5
     - The retention bench can pass a cell that lost its state, because D
       still carries the stored value when VDD returns.
     - built for LCRFF_X1
     - After the write and with CLK low, D takes the opposite value before VDD
       falls and keeps it through restore, for both stored values. The bench's
       tests include a cell that takes D on restore, which the bench must
       fail. In tests/test_retention.py the level-down inverter of a copy of
       LCRFF_X1 takes its input from the master, so Q shows D, and the bench
       gives match = 0. RSBRFF_X1 is not drawn yet.
     - ``plan:review:case5``
   * - 6
     - The write and switch sweeps leave out slow nMOS with fast pMOS. The case
       pairs the least thick-oxide nMOS current of the plan, 23 uA, with the
       greatest pMOS current, 54 uA, and gives 19 x 23/54 = 8.1.
     - fixed
     - In this kit section mos_sf is slow nMOS with fast pMOS. For the slave
       pull-up of L = 2 um the first run of section 4 gives sf a higher
       quotient of nMOS over pMOS current than ss at each temperature, so the
       case's figure of 8.1, which pairs currents from two sections, does not
       hold there. For a pull-up of L = 0.4 um the second run gives sf the
       lower quotient, 0.113 at 125 °C against 0.135 for ss, so a shifter or
       latch with short pull-ups is worst at sf. The specification's skew
       corner (sf, VDD 1.08 V, −40 °C, VDDH 3.6 V) runs every write and switch
       row, over the same sweep of VDDH and temperature as the other corners.
     - ``plan:review:case6``

4 Pass and Keeper Currents
==========================

The deck benches/hv_pair_currents.sp biases one sg13_hv_nmos of W = 1 um and
L = 0.45 um at Vgs = 1.08 V and Vds = 1.65 V, which is the pass device with its
gate at the lowest core level and its drain at half of 3.3 V. It biases one
sg13_hv_pmos of W = 1 um and L = 2 um at Vgs = −3.6 V and Vds = −1.8 V, which is
the slave pull-up at the highest VDDH with the slave node at half of it. It
prints the two drain currents in uA as hv_nmos_id_ua and hv_pmos_id_ua.

The deck names section mos_tt of the kit's cornerMOShv.lib and 25 °C. The run
below, from the project's root on 2026-12-20, copies it for each section and
temperature with the kit's .spiceinit beside it, which loads the PSP OSDI
model. Each ngspice run uses one thread.

.. code-block:: sh

   set -eo pipefail
   export PDK=ihp-sg13g2
   mkdir -p build/hvpair
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/hvpair/
   for s in tt ss sf fs; do
     for t in -40 25 125; do
       deck=build/hvpair/deck_${s}_${t}.sp
       sed -e "s/ mos_tt\$/ mos_$s/" -e "s/^\.temp 25\$/.temp $t/" benches/hv_pair_currents.sp > $deck
       grep -q " mos_$s\$" $deck && grep -q "^\.temp $t\$" $deck
       (cd build/hvpair && ngspice -b deck_${s}_${t}.sp) | grep -e "^hv_" -e "TEMP =" | sed "s/^/$s /"
     done
   done

The table gives the two currents, their quotient and two ratios for a pass
device 19 times the pMOS width. Ratio A is 19 x (I_n / 2) / I_p, which halves
the nMOS current for the stacked pass pair and takes one pMOS as the pull-up.
Ratio B is 19 x I_n / I_p, which halves the pull-up as well, as the plan's
stacked slave pull-up does.

======= ====== ========= ========= ========= ======= =======
Section T (°C) I_n (uA)  I_p (uA)  I_n / I_p Ratio A Ratio B
======= ====== ========= ========= ========= ======= =======
tt      −40    46.05     61.80     0.745     7.08    14.16
tt      25     37.58     51.66     0.727     6.91    13.82
tt      125    30.67     40.28     0.761     7.23    14.47
ss      −40    32.28     56.13     0.575     5.46    10.93
ss      25     26.79     47.05     0.569     5.41    10.82
ss      125    22.68     36.87     0.615     5.85    11.69
sf      −40    38.79     64.40     0.602     5.72    11.44
sf      25     31.90     53.81     0.593     5.63    11.26
sf      125    26.48     41.89     0.632     6.01    12.01
fs      −40    53.96     59.04     0.914     8.68    17.37
fs      25     43.82     49.41     0.887     8.43    16.85
fs      125    35.28     38.61     0.914     8.68    17.36
======= ====== ========= ========= ========= ======= =======

At 25 and 125 °C the nMOS current spans 22.68 to 43.82 uA and the pMOS current
36.87 to 53.81 uA, which are the plan's ranges of 23 to 44 uA and 37 to 54 uA.
The nMOS current falls with temperature at this gate voltage, so −40 °C raises
both currents and is not the worst point for the quotient.

Section sf is not worse than ss. Its quotient lies above that of ss at every
temperature, and the least quotient of the run is 0.569 at ss and 25 °C. Ratio
B is then 10.82 at that point, above 10, while ratio A lies below 10 at every
point, tt included. The plan's factor of 19 therefore rests on ratio B, which
counts a stack on both sides. The figure of 8.1 in case 6 takes the nMOS
current from ss at 125 °C and the pMOS current from sf at 25 °C. No section
and temperature of the kit gives that pair, so case 6 does not hold. The run
covers single devices only, and the ratio of the extracted cells stays with the
write-ability rows.

A second run takes the same deck with the pMOS length set to 0.4 um, the
shortest thick-oxide pull-up, for a level shifter or latch whose pull-ups are
short. It was made from the project's root on 2026-12-20 with the loop above,
the deck name changed to ``short_${s}_${t}.sp`` and one more sed expression,
``-e "s/ l=2u / l=0.4u /"``, checked with ``grep -q " l=0.4u "``. The nMOS
currents are those of the first table.

======= ====== ========= ========= =========
Section T (°C) I_n (uA)  I_p (uA)  I_n / I_p
======= ====== ========= ========= =========
tt      −40    46.05     282.24    0.163
tt      25     37.58     252.46    0.149
tt      125    30.67     212.88    0.144
ss      −40    32.28     219.03    0.147
ss      25     26.79     197.17    0.136
ss      125    22.68     168.49    0.135
sf      −40    38.79     313.75    0.124
sf      25     31.90     280.20    0.114
sf      125    26.48     234.97    0.113
fs      −40    53.96     251.34    0.215
fs      25     43.82     225.58    0.194
fs      125    35.28     191.48    0.184
======= ====== ========= ========= =========

With a short pull-up the fast pMOS of sf outweighs its slow nMOS, and sf gives
the least quotient at every temperature, 0.113 at 125 °C against 0.135 at ss.
The worst corner of a contention therefore depends on the pull-up length,
which is why every write and switch row holds at the skew corner as well.

5 Random Fault Draw
===================

The second round of the plan's design review (Ocels Design Review, section 4,
finding 19) drew ten faults at random on the template cells as they were drawn
before the thick gate oxide band, with the seed 20261220. The ten draws gave
nine distinct faults, and signoff's checks caught seven of them. The record of
that draw that the project holds gives the seed, these counts and the two
faults that survived. It does not list the seven caught faults by kind or the
check that caught each, so this section cannot give them, and no draw has been
run again here.

The table below gives the two survivors and what the project did about each.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Fault
     - Why it survived
     - What was done
   * - TAP_X1 with its only N33 tie contact deleted
     - drc, lvs, pex, lef, logic and abutment pass. signoff does not judge a
       tap's ties to its wells inside its own cell, and the kit's LU.a counts
       a tie diffusion without a contact as a tie.
     - The project's tie check (ocels/checks/ties.py) follows each NWell and
       the substrate through tie Activ, Cont, Metal1, Via1 and Metal2 to the
       supply labels, and fails ``make check`` on a floating or mis-tied
       region. Its test draws a tap with the N33 contact removed and expects
       the N33 NWell to be reported floating.
   * - BUF_X2 with the contacts of its butted N33 tie deleted
     - The butted N+ is silicided to the contacted pMOS source, so the tie
       still reaches VDDH and the extracted netlist is unchanged.
     - Nothing in the design, since the cell is still tied. The tie check
       treats a butted tie as tied through the diffusion beside it, and its
       test draws such a tie without contacts and expects no finding.

The tie check judges each tie on its own contacts and leaves the wells out of
its connectivity, so a second tie of a region that loses its contact is found
even while another tie still holds the region. Its test removes the contact of
TAP_X1's substrate tie in band P2, which the VSS strip would otherwise hide.

6 Second Round Findings
=======================

The findings below keep the numbering and severity of the second review round
(Ocels Design Review, section 4). Each names the run or test that covers it
for LSUP_XC_X1, and findings 8, 15, 16 and 18 also for LCRFF_X1. The signoff
run cited for LSUP_XC_X1 is `signoff run signoff/ocels.toml` on commit
4efd2de, which ended in SIGNOFF OPEN with every row of the specification for
LSUP_XC_X1 met. The run cited for LCRFF_X1 is the one on commit 6684c55,
which ended in SIGNOFF OPEN with every row of LCRFF_X1 met.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 13
     - medium
     - A shifter sized at ss can stick at sf, because for a pMOS of
       L = 0.4 um sf gives the least quotient of nMOS over pMOS current
       (0.113 against 0.135 at ss, 125 °C).
     - The skew corner (sf, VDD 1.08 V, −40 °C, VDDH 3.6 V) with no Liberty,
       at which every row holds.
     - The row lsup_xc_switch meets all nine points of VDDH and temperature at
       the skew corner in the signoff run. In the sizing study (Ocels
       Characterisation, section 8) pull-downs at 75% of the chosen width
       stick first at skew, −40 °C and 3.6 V. The write rows and isolo_switch
       stay with pending row ``plan:review:case6``.
   * - 14
     - high
     - A plain cross-coupled shifter with VDD at 0 V holds its low node only by
       off devices, so the node drifts to mid-supply, Y leaves its rail and
       VDDH draws tens of microamperes. A 1 ms transient shows only 1.1 mV.
     - LSUP_XC_X1 holds Y in a full latch on VDDH written by core-level
       pull-downs, and the VDD-off rows are judged at steady state, a DC
       operating point at VDD = 0 V started from the held state.
     - The bench static_lsup_xc (benches/static_lsup_xc.py) takes the operating
       point with VDD up for each value of A, and starts the one at VDD = 0 V
       from a nodeset of every inner node at those levels. In the signoff run
       lsup_xc_vdd_off gives held = 1 at all three corners. The review's plain
       pair is the case tests/cases/lsup_plain_pair.spice, and at the skew
       corner the bench gives held = 0 and 81 uA for it in
       tests/test_static_lsup_xc.py. That pair settles at 1.79 V with a
       different output inverter from the review's, which saw 1.58 V.
   * - 15
     - medium
     - A path from VDDH into the VDD net at VDD = 0 V sums to almost nothing,
       so a row on the sum of the supply currents passes it.
     - Every current row bounds the magnitude of each supply's current alone.
     - The bench prints vdd_na and vddh_na apart and takes idd_na as the larger.
       The case tests/cases/lsup_vddh_into_vdd.spice adds a thick pMOS from
       VDDH into VDD, and the bench reports both supplies above 10 nA, equal
       within 1%. In the signoff run lsup_xc_static gives 0.072 nA at most, at
       the skew corner, from the VDD source. The retention bench of LCRFF_X1
       bounds the two supplies of each operating point and of the hold alone
       in the same way, and tests/test_retention.py gives it a path of
       9.44 uA from VDDH into VDD in either sense, which it reports as
       9440 nA.
   * - 16
     - medium
     - Thirty pass or fail mismatch samples pass a restore that fails 1% of
       the time in 74% of draws.
     - A continuous restore margin, the lowest retained high over VDDH, at
       least 0.6 nominal at every corner and three sigma below the mean of
       30 samples at typ.
     - Rows lcrff_restore_margin and lcrff_restore_margin_mismatch in the
       signoff run on commit 6684c55, with 0.99994 at slow, the least corner,
       and 0.99996 three sigma below the mean at typ. The bench reads the
       lowest voltage of the retained high from the start of the power-down
       to the read, and tests/test_retention.py reads it again from the raw
       file of the same run. The other flip-flops stand as pending rows
       ``ocels:spec:lcrff_sp_*`` and ``ocels:spec:rsbrff_*``.
   * - 17
     - medium
     - The exposure check reads one cell at a time, so a block netlist that
       puts a VDDH-level signal on a thin-oxide input passes every cell's row
       and the routed LVS, which compares the layout with the same netlist.
     - The project's level check, ocels/checks/levels.py, compares every load
       pin of the block netlist with its driver's supply, from each pin's
       related power pin in Liberty and a declared supply on each port.
     - ``make check`` runs it on the generated block, and in the
       ``bash .ci/run`` on commit 4609c83 it read 14 nets with none off its
       driver's level. tests/test_levels.py flags a VDDH output on the input
       of LSUP_XC_X1, a core output and a core port on the input of INV_X1,
       and two bad nets in either order, passes the crossing through
       LSUP_XC_X1, and stops on a port with no supply, a pin missing from
       Liberty and a garbled netlist. The fault that swaps RESTORE and CLK
       on an RSBRFF_X1 instance waits for that cell, in pending row
       ``plan:fault:restore_clk_swapped``.
   * - 18
     - medium
     - The budget had no row for the specification benches, whose retention
       runs with a hold of 1 ms would cost hours at the characteriser's fixed
       step.
     - A budget row and a step policy for the hold, with the step bounded on
       ramps and edges and free in the hold.
     - The count and time of the specification benches in the Ocels Sign-off
       Record, section 2. In the signoff run on commit 6684c55 they ran 174
       times and the check spec took 277 s on 8 cores. The 33 runs of
       retention_lcrff took 795.7 s together, each holding three transients
       of 1.03 ms. The whole CI on two cores is open as pending row
       ``plan:budget:two_cores``.
   * - 22
     - medium
     - The full latch adds contention, since its nMOS keeps the other node low
       until the written node passes the trip point.
     - The sizing study sizes the pull-downs against the fully-on latch pMOS at
       all three corners over VDDH and temperature.
     - The sizing study of the Ocels Characterisation, section 8, on the
       schematic, and lsup_xc_switch on the extracted netlist in the signoff
       run. The slowest point is slow, 125 °C and 3.6 V in both.

7 Third Round Findings
======================

The findings below keep the numbering and severity of the third review round
(Ocels Design Review, section 5), which read the two flip-flop circuits, the
Liberty attributes of a retention flip-flop and the budget rows. LCRFF_X1 is
drawn and signed off as a cell, with its retention sequence, currents and
restore margin benched by retention_lcrff. The runs cited are from the signoff
run on commit 6684c55.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 24
     - high
     - A retention run of 1.02 ms with breakpoints only at the ends of a
       10 us VDD ramp takes steps of 20 us, and the slave nodes ring between
       the rails during the ramp. Runs restored the wrong value, stopped with
       a time step too small, or read the retained high near 0 V.
     - The step is bounded on every supply ramp and clock edge, free in the
       hold, and one case per cell runs again with the ramp step halved as
       the second simulation.
     - retention_lcrff puts at least 20 source points on every clock, data
       and supply edge and one every 0.5 ns through each write, and leaves
       the rest and the hold to ngspice's own step. A stored 1 runs again
       with 40 points on each ramp, and match needs that case to read the
       same Q, keep the same steady state and hold its retained high within
       0.02 of VDDH of the first run. All three corners and 30 samples give
       match = 1, and the halved-step case gives 0.99997 against 0.99997 at
       typ. tests/test_retention.py checks the point counts, a case 0.0199
       and one 0.0201 apart, and a halved case with another Q. The write
       bench write_lcrff met the same stall at clock edges of the extracted
       cell and takes the characteriser's solver options and fails any run
       that ends early.
   * - 25
     - medium
     - D held at logic 1 through the hold forward-biases the master
       transmission gate's thin pMOS into the VDD NWell, and the VDD source
       carries milliamperes.
     - D and CLK are driven at the level of VDD, so both are at 0 V while VDD
       is off, and D takes the other value before VDD falls and after it
       returns.
     - In retention_lcrff D and CLK are sources that follow the VDD
       waveform, so both are at 0 V in the hold, and tests/test_retention.py
       checks that for both stored values. The master of LCRFF_X1 has the
       transmission gate that the finding describes (XN2 and XP2 from D onto
       node a). Row lcrff_hold_current gives at most 0.0117 nA, at slow, with
       the VDD source and VDDH each bounded alone.
   * - 26
     - medium
     - A flip-flop deck takes 1.2 to 4.1 s, so four clocked cells would take
       34 to 51 minutes on two cores and the whole CI would pass 60 minutes.
     - One clocked cell is timed on two cores at order 4, and the constraint
       search is cut until the whole CI fits, or the unmet budget becomes a
       pending row.
     - The characterisation of LCRFF_X1 alone took 951 s held to two cores by
       taskset after the search was narrowed (section 10.3 of the Ocels
       Characterisation), against 1064 s with the search of the latch. The
       whole ``bash .ci/run`` held to two cores took 3612 s on commit
       47207e4, 12 s over the 60 minutes (Ocels Sign-off Record, section 2),
       so the budget stands as pending row ``plan:budget:two_cores``. With
       the retention and comparison benches, the same run on commit cc1f1e6
       took 4188 s.
   * - 27
     - low
     - A thick nMOS with its gate at 0.6 V still carries 1.4 to 2.1 uA/um at
       125 °C, about as much as the stacked slave pull-up, so a pass device
       cannot be trusted to stay off at a gate below threshold.
     - The safety of the VDD ramp rests on CLK held at 0 V, where the buffered
       clock stays within tens of millivolts of 0 V.
     - In LCRFF_X1 the clk-gated pass devices XN6 and XN8 take their gate from
       ckp, two thin inverters after CLK, so ckp stays at 0 V while CLK does.
       retention_lcrff ramps VDD down and up in 10 us with CLK at 0 V, and
       the retained high stays at 0.99994 of VDDH or more through both ramps
       at every corner.
