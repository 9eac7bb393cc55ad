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
| P1   | 0.00 to 2.10  | VSS rail over the substrate tie strip, nMOS                  |
| N33  | 2.10 to 3.90  | NWell on VDDH, thick-oxide pMOS, the N33 tie, the VDDH track  |
| P2   | 3.90 to 5.70  | PWell gap of 1.80 um between the two NWells (NW.b1)           |
| N12  | 5.70 to 7.56  | NWell on VDD, pMOS on VDD, VDD rail over the NWell tie strip  |

## 2 Supplies and Ties

VSS and VDD are Metal1 rails 0.44 um wide, centred on the bottom and top cell
edges. VDDH is a Metal2 track from 3.14 to 3.58 um across the full cell width,
so it joins by abutment into one line per row. Signal pins are reached by
Metal2 from below the track.

Each cell draws a substrate tie strip under VSS and an NWell tie strip under
VDD. Both strips are Activ 0.30 um tall across the full width with one contact
per site, so they join by abutment and keep LU.c and LU.d in any row. The
substrate strip carries pSD from 0.18 um below to 0.18 um above the edge,
0.07 um past each side.

Each cell also ties its own N33 NWell to the VDDH track. A cell with thick-oxide
pMOS butts the tie to the source of its first pMOS. The source Activ runs
0.30 um past the pSD edge (pSD.f) and carries its own contact in N+ Activ, all
inside the cell's ThickGateOx region. Fill and tap cells use a thin-oxide tie
of 0.26 by 0.50 um under a Via1 to the track.

## 3 Wells and Thick Oxide

The cell layout draws each band's NWell as one rectangle across the full cell
width and 0.24 um past each side, as in the kit's own cells. The N12 NWell
reaches 0.39 um above the top edge to enclose the VDD tie strip. The NWell and
ThickGateOx that Magic's generators paint around a device are taken out.

ThickGateOx is drawn by the cell and stays 0.43 um inside all four cell edges,
so two cells in any order and flip leave at least 0.86 um (TGO.e) between
their regions. All cells carry DigiBnd over their full outline, which gives
NW.c1, NW.d1 and NW.e1 their digital value of 0.31, 0.31 and 0.24 um.

## 4 Thick-Oxide Devices

A thick-oxide channel keeps 0.34 um of ThickGateOx around it (TGO.c), so an nMOS
channel in band P1 starts at 0.77 um rather than at the 0.70 um that TGO.a
alone would give. A pMOS in band N33 keeps 0.31 um of NWell (NW.c1) and lies
between 2.41 and 3.59 um. An nMOS in band P1 keeps 0.31 um from the N33 NWell
(NW.d1) and ends at 1.79 um at most.

The kit also keeps 0.40 um of pSD around a thick-oxide pMOS gate (pSD.i1) and
0.40 um of pSD away from a thick-oxide nMOS gate (pSD.j1). An nMOS and a pMOS
whose gates share one column therefore stand 0.80 um apart. The table below
gives the widest fingers that follow from these rules.

| Device                 | Band | Widest finger (um) | Set by                   |
|------------------------|------|--------------------|--------------------------|
| sg13_hv_pmos           | N33  | 1.18               | NW.c1 at both band edges |
| sg13_hv_nmos, alone    | P1   | 1.02               | TGO.c and NW.d1          |
| sg13_hv_nmos, under the widest pMOS | P1 | 0.84    | pSD.i1 and pSD.j1        |

BUF_X2 holds the widest pMOS finger of band N33 and the nMOS finger of 0.84 um
beneath it in its output stage.

The gates of a stage are joined by a poly bar centred at 2.10 um, which is a
Metal1 track, and the input contact sits on that bar. Features that do not run
the full cell width stay at least half their spacing rule inside the cell
sides, so that every pair of cells abuts in every flip.
