# Ocels Row Template

## 1 Row

Ocels cells sit on rows 7.56 um tall, which is 18 Metal1 tracks of 0.42 um, on
the site Ocels18T of 0.48 um. Rows are flipped in alternation, so neighbouring
rows share VSS at one edge and VDD at the other. Cell widths are whole sites.
The constants below live in ocels/template.py, and every cell layout takes
them from there.

The row is split into four horizontal bands that keep their y range in every
cell.

| Band | y range (um)  | Holds                                                        |
|------|---------------|--------------------------------------------------------------|
| P1   | 0.00 to 2.10  | VSS rail over the substrate tie strip, thick-oxide nMOS      |
| N33  | 2.10 to 3.90  | NWell on VDDH, thick-oxide pMOS, the N33 tie, the VDDH track  |
| P2   | 3.90 to 5.70  | PWell gap of 1.80 um between the two NWells (NW.b1), thin-oxide nMOS |
| N12  | 5.70 to 7.56  | NWell on VDD, pMOS on VDD, VDD rail over the NWell tie strip  |

## 2 Supplies and Ties

VSS and VDD are Metal1 rails 0.44 um wide, centred on the bottom and top cell
edges. VDDH is a Metal2 track from 3.14 to 3.58 um across the full cell width,
so it joins by abutment into one line per row. Signal pins are reached by
Metal2 from below the track.

Each cell draws a substrate tie strip under VSS and an NWell tie strip under
VDD. Both strips are Activ 0.30 um tall across the full width with one contact
per site, so they join by abutment and keep LU.c and LU.d in any row. The
substrate strip carries pSD from 0.21 um below to 0.21 um above the edge and
0.07 um past each side. That height gives FILL1 alone 0.26 um² of pSD, above
the 0.25 um² of pSD.k, so no cell relies on its neighbours for that rule. With
the earlier strip of 0.36 um FILL1 alone had 0.22 um² and failed pSD.k. In a
row that never showed, because the strips of abutting cells merge into one pSD
region, and signoff's DRC places each row cell between taps for the same
reason.

Each cell also ties its own N33 NWell to the VDDH track. A cell with thick-oxide
pMOS butts the tie to the source of its first pMOS. The source Activ runs
0.30 um past the pSD edge (pSD.f) and carries its own contact in N+ Activ.
Fill and tap cells use a tie of 0.26 by 0.50 um under a Via1 to the track. Both
kinds lie under the thick gate oxide band of section 4, so they are thick-oxide
ties, which the kit's DRC and Magic's extraction both accept.

TAP_X1 adds a substrate tie in band P2, strapped down to the VSS rail. Its pSD
of 0.52 by 0.60 um keeps half of pSD.b from each cell side, and its Metal1 strap
runs beside the N33 tie's pad rather than over it. The cell is therefore two
sites wide.

## 3 Wells

The cell layout draws each band's NWell as one rectangle across the full cell
width and 0.24 um past each side, as in the kit's own cells. The N12 NWell
reaches 0.39 um above the top edge to enclose the VDD tie strip. The NWell and
ThickGateOx that Magic's generators paint around a device are taken out.

All cells carry DigiBnd over their full outline, which gives NW.c1, NW.d1 and
NW.e1 their digital value of 0.31, 0.31 and 0.24 um.

## 4 Thick Gate Oxide Band

Every cell, fill and tap cells included, draws one ThickGateOx band across
bands P1 and N33. Abutting cells merge their bands into one region per row, so a
thick-oxide device needs no inset from the cell sides. The table below gives
each edge of the band and the rule that sets it.

| Edge   | Position                  | Set by                                                                 |
|--------|---------------------------|------------------------------------------------------------------------|
| bottom | 0.43 um                   | TGO.e of 0.86 um to the band of the mirrored row across the VSS rail   |
| top    | 3.93 um                   | the highest N33 pMOS gate at 3.59 um plus TGO.c of 0.34 um            |
| sides  | 0.19 um past each side    | TGO.f for FILL1 alone (0.86 um wide), and TGO.a at the ends of a row  |

The bottom edge also keeps 0.28 um from the substrate tie strip, which is
thin-oxide Activ, against the 0.27 um of TGO.b.

Every gap in a row must hold a filler. An empty gap of one site leaves 0.10 um
between the bands on either side, and one of two sites leaves 0.58 um, both
below TGO.e.

The kit's deck does not flag an Activ that crosses the edge of a ThickGateOx
region, and Magic would then type the device by the part under the oxide. The
cell layout therefore refuses to write a cell in which any Activ crosses a
ThickGateOx edge, or in which a thick-oxide device lies outside the oxide or a
thin-oxide device under it. It also refuses to place a thin-oxide device in band
P1 or N33. Each refusal names the device. Gate poly alone may cross the edge.

## 5 Thick-Oxide Devices on VDDH

A thick-oxide channel keeps 0.34 um of ThickGateOx around it (TGO.c), so an nMOS
channel in band P1 starts at 0.77 um. A pMOS in band N33 keeps 0.31 um of NWell
(NW.c1) and lies between 2.41 and 3.59 um. An nMOS in band P1 keeps 0.31 um
from the N33 NWell (NW.d1) and ends at 1.79 um at most.

The kit also keeps 0.40 um of pSD around a thick-oxide pMOS gate (pSD.i1) and
0.40 um of pSD away from a thick-oxide nMOS gate (pSD.j1). An nMOS and a pMOS
whose gates share one column therefore stand 0.80 um apart. The table below
gives the widest fingers that follow from these rules.

| Device                              | Band | Widest finger (um) | Set by                   |
|-------------------------------------|------|--------------------|--------------------------|
| sg13_hv_pmos                        | N33  | 1.18               | NW.c1 and TGO.c          |
| sg13_hv_nmos, alone                 | P1   | 1.02               | TGO.c and NW.d1          |
| sg13_hv_nmos, under the widest pMOS | P1   | 0.84               | pSD.i1 and pSD.j1        |

BUF_X2 holds the widest pMOS finger of band N33 and the nMOS finger of 0.84 um
beneath it in its output stage.

The gates of a stage are joined by a poly bar centred at 2.10 um, which is a
Metal1 track, and the input contact sits on that bar. Features that do not run
the full cell width stay at least half their spacing rule inside the cell
sides, so that every pair of cells abuts in every flip. For a thick-oxide pMOS
with a butted tie, the tie's Activ keeps 0.105 um (half of Act.b) and the pSD
0.155 um (half of pSD.b) from the sides. An inverter stage of 0.60 and 1.00 um
then fits in four sites.

## 6 Thin-Oxide Windows

Thin-oxide devices sit outside the band, nMOS in P2 and pMOS in N12. The table
below gives the window of each and the rules at its edges.

| Device       | Band | Window (um)    | Lower edge set by                        | Upper edge set by                         |
|--------------|------|----------------|------------------------------------------|-------------------------------------------|
| sg13_lv_nmos | P2   | 4.27 to 5.39   | TGO.d of 0.34 um to the band             | NW.d of 0.31 um to the N12 NWell          |
| sg13_lv_pmos | N12  | 6.01 to 7.08   | NW.c of 0.31 um                          | pSD.i of 0.30 um and pSD.d1 of 0.03 um to the VDD tie strip |

Under a full-height N33 pMOS, whose pSD reaches 3.99 um, a thin nMOS gate keeps
pSD.j of 0.30 um and its window starts at 4.29 um.

LSUP_XC_X1 is the first cell with thin-oxide devices. Its nMOS of 0.30 um
ends on the upper edge of the P2 window at 5.39 um, and its pMOS of 0.50 um
starts on the lower edge of the N12 window at 6.01 um. The cell passes the
kit's DRC in signoff, so these two edges are confirmed. In LCRFF_X1 the thin
pMOS XP0 ends on the upper edge of the N12 window at 7.08 um, and that cell
passes the kit's DRC too. The lower edge of the P2 window is held by no cell
yet.

## 7 Thick-Oxide pMOS on VDD

A thick-oxide pMOS on VDD sits in band N12 under a ThickGateOx region of its
own, which the cell layout draws with `vdd_thick_oxide`. The table below gives
the limits of that region, each of which the layout refuses to pass.

| Edge   | Limit                          | Set by                                        |
|--------|--------------------------------|-----------------------------------------------|
| sides  | at least 0.43 um inside        | TGO.e to a region of the next cell            |
| bottom | at least 4.79 um               | TGO.e of 0.86 um to the band                  |
| top    | at most 7.13 um                | TGO.b of 0.27 um to the thin VDD tie strip    |

The channel keeps TGO.c inside the region and NW.c1 inside the NWell, so it lies
between 6.01 and 6.79 um and its finger is at most 0.78 um. The region also
keeps TGO.b of 0.27 um from thin-oxide Activ and TGO.d of 0.34 um from
thin-oxide gates beside it.

LCRFF_X1 is the first cell with such a region. Its level-down pMOS XP14 and
XP15 share one Activ with fingers of 0.78 um from 6.01 to 6.79 um, and their
region runs from 4.79 to 7.13 um and 0.27 um (TGO.a) past that Activ at each
end. The gates of each device are joined by a poly bar under the Activ, whose
contact lies 0.35 um below the channel inside the region. The cell passes the
kit's DRC and the abutment check in signoff, so the widest finger and the
bottom and top edges are confirmed. Its region lies far from the cell sides,
so the side limit is held by no cell yet.

## 8 Shared Diffusion

A cell may place devices of band P1 in a chain on one Activ, each sharing its
first diffusion column with the last column of the device before it. The
cell layout places the generated devices so that the contacts of the shared
column coincide, which puts two gates 0.83 um apart for L = 0.45 um. The
devices of a chain share one centre line, and their contact rows coincide
where both have a contact.

Where a chain joins a narrow device to a wide one, the wide Activ begins
0.04 um from the end cap of the narrow gate, against the 0.07 um of Gat.d. The
layout then draws the wide Activ back to 0.07 um from that gate outside the
narrow device's Activ, and removes the wide device's contacts in the shared
column that would lose their enclosure there. The shared column keeps the
contact that lies within the narrow Activ.

LSUP_XC_X1 holds two chains in band P1, the latch nMOS and pull-downs of x
and those of xb with the output nMOS, 0.21 um apart (Act.b). Its seven nMOS
gates then fit in fifteen sites.
