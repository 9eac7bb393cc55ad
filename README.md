# Ocels

Ocels is a standard-cell library for the IHP SG13G2 process that keeps 1.2 V
core data on the always-on 3.3 V supply VDDH while the core regulator is off.
Its cells sit on one row template of 7.56 um on the site Ocels18T. Every row
cell carries the core supply VDD and ground VSS as Metal1 rails and VDDH as a
Metal2 track, so any cell abuts any other.

## 1 Cells

The library holds the following cells today. Each cell has its own folder
under cells/ with its schematic, its layout generator, its Verilog model and
its LEF abstract. The Liberty files of the typ and slow corners are in lib/.

| Cell       | Function                                      | Supplies       |
|------------|-----------------------------------------------|----------------|
| INV_X1     | Y = !A on the always-on domain                | VDDH, VSS      |
| BUF_X2     | Y = A on the always-on domain, double drive   | VDDH, VSS      |
| TIEHI_X1   | Y = 1 at VDDH level                           | VDDH, VSS      |
| TIELO_X1   | Y = 0                                         | VDDH, VSS      |
| TAP_X1     | substrate and NWell ties, no logic            | VDD, VDDH, VSS |
| FILL1      | filler with ties, rails and the VDDH track    | VDD, VDDH, VSS |
| FILL2      | filler with ties, rails and the VDDH track    | VDD, VDDH, VSS |
| LSUP_XC_X1 | Y at VDDH = A at VDD, Y held while VDD is off | VDD, VDDH, VSS |
| LSUP_LO_X1 | Q at VDDH follows D at VDD while CLK is high  | VDD, VDDH, VSS |
| LCRFF_X1   | retention flip-flop, state on VDDH, Q at VDD  | VDD, VDDH, VSS |

The always-on cells use thick-oxide devices only, so their inputs must come
from VDDH circuits. LSUP_XC_X1 takes a core signal at VDD level and drives an
always-on load. LSUP_LO_X1 is a latch that is transparent while CLK is high.
Its core-level pass network only ever pulls a node of its slave latch on VDDH
low, as in the reference retention flip-flop, and it is the first clocked cell
of the library. LCRFF_X1 is the level-converting retention flip-flop built
around the same pass network and slave latch. Its master runs on VDD, its
slave on VDDH keeps the state while VDD is off and CLK is held low, and
thick-oxide inverters on VDD give Q. The benches of these cells under benches/
run in the sign-off. Among them, benches/retention.py takes LCRFF_X1 through
its standby sequence with a hold of 1 ms at VDD = 0 V, compares Q after the
restore with the Verilog model in Icarus Verilog and bounds the supply
currents before, during and after the hold.
The row template and the rules behind it are described in doc/template.md, the
characterisation and the shifter's sizing in doc/characterization.md, the
write-ability sizing of the pass network in doc/sizing.md, and the state of
the sign-off in doc/signoff.md. The datasheets are doc/LSUP_XC_X1.md, with its
comparison against the kit's sg13g2_LevelUp, doc/LSUP_LO_X1.md, with its
comparison against LSUP_XC_X1, and doc/LCRFF_X1.md, with its comparison
against the kit's sg13g2_dfrbpq_1.

## 2 Tools

The build needs the following tools on PATH, together with the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool           | Used for                                              |
|----------------|-------------------------------------------------------|
| Magic          | device generation, LEF abstracts, extraction          |
| KLayout        | cell layout through klayout.db, the kit's DRC deck    |
| ngspice        | simulation of the extracted cells                     |
| Netgen         | LVS                                                   |
| OpenROAD       | place and route of the test block                     |
| Yosys          | reading the Liberty files                             |
| OpenSTA        | reading the Liberty files                             |
| Icarus Verilog | simulation of the Verilog models                      |
| signoff        | the project's sign-off                                |

The Python packages are listed in requirements.txt.

`signoff run signoff/ocels.toml` is the project's sign-off. Its last line
gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed with its reason in signoff/pending.

## 3 Commands

`make all` first installs the Python packages of requirements.txt, then builds
every cell and view under build/. It draws the cells, writes
their LEF abstracts, extracts them with `signoff extract`, characterises them
at the typ and slow corners and writes the Verilog models with their specify
blocks. It then places and routes the test block ocels_block with OpenROAD
(`make block`), as described in section 5 of the Ocels Sign-off Record.
`make check` runs the tests, the project's tie check over every cell, the
exposure check over every schematic, the level check of the block's netlist
(section 5 of the Ocels Sign-off Record), the energy check of the committed Liberty
files (section 7 of the Ocels Characterisation), and then
`signoff run signoff/ocels.toml`.
A single cell is rebuilt with `make CELL`, for example `make INV_X1`.
`make compare` prints the area, delay, energy and leakage of the Ocels cells
beside the kit's nearest cells. `make figures` draws the layout picture and
the retention plot of doc/LCRFF_X1.md into doc/figures/ from the built GDS
and the extracted netlist.

The committed LEF, Liberty and Verilog files are compared with the rebuilt
ones by the sign-off. After a change to a layout, a schematic or the
characteriser, `make commit-views` copies the rebuilt views into cells/ and
lib/.
