# Ocels Sign-off Record

## 1 State

`signoff run signoff/ocels.toml` ends in SIGNOFF OPEN for the template cells
INV_X1, BUF_X2, TIEHI_X1, TIELO_X1, TAP_X1, FILL1 and FILL2. The checks lock,
drc, abutment, lvs, pex, lef, original, logic and rebuilt pass for all seven
cells. The checks liberty, arcs, routed and the specification rows are open,
and signoff/pending gives the reason for each of them.

## 2 Run Times

The times below were taken on commit ab1ec2c on 2026-12-20, on a machine with
8 cores, starting from an empty build/ folder.

| Step                            | Time   |
|---------------------------------|--------|
| `make all`, run serially        | 11.2 s |
| `signoff run signoff/ocels.toml` | 10.7 s |

## 3 Area

The table compares each cell with the nearest cell of the kit's standard-cell
library. The Ocels areas are signoff's figures CELL.area_um2 of the same run.
The kit's cells are thin-oxide 1.2 V cells on a row of 3.78 um, while the Ocels
cells are thick-oxide 3.3 V cells on a row of 7.56 um.

| Cell     | Size (um)   | Area (um²) | Kit cell      | Kit size (um) | Kit area (um²) | Ratio |
|----------|-------------|------------|---------------|---------------|----------------|-------|
| INV_X1   | 2.88 x 7.56 | 21.77      | sg13g2_inv_1  | 1.44 x 3.78   | 5.44           | 4.0   |
| BUF_X2   | 5.28 x 7.56 | 39.92      | sg13g2_buf_2  | 2.40 x 3.78   | 9.07           | 4.4   |
| TIEHI_X1 | 2.88 x 7.56 | 21.77      | sg13g2_tiehi  | 1.92 x 3.78   | 7.26           | 3.0   |
| TIELO_X1 | 2.88 x 7.56 | 21.77      | sg13g2_tielo  | 1.92 x 3.78   | 7.26           | 3.0   |
| TAP_X1   | 1.44 x 7.56 | 10.89      | none          |               |                |       |
| FILL1    | 0.48 x 7.56 | 3.63       | sg13g2_fill_1 | 0.48 x 3.78   | 1.81           | 2.0   |
| FILL2    | 0.96 x 7.56 | 7.26       | sg13g2_fill_2 | 0.96 x 3.78   | 3.63           | 2.0   |

The kit has no tap cell, because each of its cells carries its own ties.
