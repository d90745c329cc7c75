# Atvorn

Atvorn is a radiation-tolerant standard-cell library for the IHP SG13G2
process. Every transistor is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos`
with a straight gate, alone in its own closed `ptap1` or `ntap1` guard ring,
and drains of different signal nets are kept 1.20 um apart. The library is
aimed at always-on logic, where standby leakage matters more than speed.

The cells are generated. The Python package `atvorn` reads the kit's rule
table and the row template in `spec/template.toml`, draws each cell with
gdstk from its own device primitive, wires it with its own router on Metal1
and Metal2, and writes every view from that one source.

## 1. Set-up

The library is built and tested on a fresh machine with two commands.

```
make library
make test
```

`make library` creates the Python environment in `.venv`, draws every cell
and writes all views into `build/`, builds the block (`make block`), and
characterises the logic cells and writes their Liberty files (`make
characterise liberty`). The block is a small datapath in `block/` that Yosys maps onto
INV_X1, NAND2_X1 and NOR2_X1 and that a plain OpenROAD flow places, taps,
fills and routes, with its database, DEF and KLayout-merged GDS in
`build/block` (doc/block.md). OpenROAD's thread count is the make variable
`THREADS` (default 4). `make test` also draws the release 0.2 routing cases
into `build/cases` (`make cases`), runs the pytest suite and `signoff run
signoff/atvorn.toml`, and then the project's own checks on what signoff
leaves behind. These are the guard-ring check on every cell, on signoff's
abutment array and on the block (`make rings rings-abutment rings-block`),
the drain spacing check on the same three (`make spacing spacing-abutment
spacing-block`), and the router connectivity check (`make connectivity`).
The connectivity check compares the router's wire record of each cell with
its schematic and must give the same verdict as signoff's lvs, on the
library cells and on the routing cases, whose LVS is run by `signoff run
signoff/cases.toml --only lvs`. `make views` copies the views in `build/`
over the committed ones in `lib/`, `lef/`, `verilog/`, `cdl/` and
`doc/cells.md`,
and signoff's rebuilt check fails when they differ.

`make characterise` extracts the cells with `signoff extract` and runs
the characteriser (`python -m atvorn.char.characterise`) at both corners.
It derives the slew and load index from the testbenches in `benches/`, then
runs one ngspice deck per arc and grid point and one per leakage state, on
as many workers as the machine has cores (make variable `CHAR_JOBS`), and
stores the results in `build/char`. `make liberty` writes the Liberty files
from those stored results without simulating again, one file per corner
(`lib/atvorn_tt_3p30V_25C.lib` and `lib/atvorn_ss_2p97V_125C.lib`). Both
files carry the supply pins VDD and VSS on every cell. When
the tt file is present, each logic cell's Verilog model carries its delays
at the FO4 point of the cell's drive in a specify block. `make
hand-comparison` sets INV_X1's internal energy and pin capacitance at the
FO4 point beside the supply study's bench and a gate charge run of its
devices, and `make index-report`
rewrites doc/index.md. doc/characterisation.md describes the method and
gives the figures.

CI also runs `make supply`, which finds the lowest working supply of
INV_X1, NAND2_X1 and NOR2_X1 at both corners by bisection, checks it with a
5 mV sweep 50 mV on each side, and compares INV_X1 with a hand calculation.
`make study` runs the whole supply study (a sweep from 0.05 V to 0.60 V and
the delay and energy sweep to 3.3 V) and rewrites doc/supply.md and
doc/supply.svg. It took about 17 min on three workers and is not part of
CI.

## 2. Sign-off

The command `signoff` (installed on the machine, not part of this
repository) is the project's sign-off and is required. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which also lists every cell,
study and fault of the plan that is not built yet. The configuration is
`signoff/atvorn.toml`, and `signoff/atvorn.limits.toml` is locked.

The spec check runs the project's FO4 testbench (`python -m
atvorn.bench.fo4`) on the extracted INV_X1, NAND2_X1 and NOR2_X1 at both
corners and holds the worst FO4 delay and the leakiest input state to the
specification's limits. doc/specification.md gives the limits and the
figures of the last run.

## 3. Tools and packages

The tools below are used as installed on the machine.

| Tool | Use |
|---|---|
| signoff | DRC, LVS, extraction, LEF, abutment, logic and model checks |
| ngspice 45 | simulation, with the kit's `.spiceinit` and `cornerMOShv.lib` |
| Magic, netgen | extraction and LVS, run by signoff |
| KLayout | the kit's DRC deck, and the project's own geometry checks |
| OpenROAD, OpenSTA | block place and route, timing |
| Yosys, Icarus Verilog | synthesis and Verilog simulation |
| gdstk, networkx, numpy, klayout (PyPI) | layout generation and own checks |
| liberty-parser (PyPI) | writing and reading the Liberty files |
| pytest | the test suite |

The Python packages are installed from PyPI into `.venv` by `make library`.
The PyPI `klayout` module stands in for the Python inside the KLayout
installation, so that the generator needs only the virtual environment.

## 4. Library

The cells drawn so far are listed below, with sizes from `make library` on
2026-12-19. doc/cells.md, written by the same run, sets each cell beside the
nearest cell of the kit.

| Cell | Function | Sites | Size (um) | Area (um2) |
|---|---|---|---|---|
| INV_X1 | Y = !A | 5 | 2.40 x 7.56 | 18.14 |
| NAND2_X1 | Y = !(A & B) | 14 | 6.72 x 7.56 | 50.80 |
| NOR2_X1 | Y = !(A \| B) | 14 | 6.72 x 7.56 | 50.80 |
| TAP | ptap1 and ntap1 under the rails | 2 | 0.96 x 7.56 | 7.26 |
| FILL | template bands only | 1 | 0.48 x 7.56 | 3.63 |

The series devices of NAND2_X1 and NOR2_X1 are twice the width of INV_X1's
and are drawn as two fingers in one ring. The kit's `sg13g2_inv_1` is
5.44 um2 and its `sg13g2_nand2_1` 7.26 um2, so the Atvorn cells are three to
seven times larger. The thick-oxide devices, one guard ring per transistor
and the well spacings set that price.

The row is 18 Metal1 tracks (7.56 um) high, with finger limits of 0.60 um
for nmos and 1.40 um for pmos. `make row-height` chose them as the pair of
least total area in which every release 0.1 and 0.2 cell routes, with
DFFR_X1 and MUX2_X1 as routing cases, and rewrites doc/template.md. It takes
about 2 min on 8 workers (`JOBS=8`) and is not part of `make library`.
`spec/template.toml` also holds the NWell, pSD and ThickGateOx band edges
and the tap policy (a TAP at both ends of every row and at most 20 um
between TAP cells). The build checks each band edge against the kit rule
that it serves and stops when one breaks it.

## 5. Repository

| Folder | Contents |
|---|---|
| atvorn/ | the generator package, the own geometry checks, the FO4 testbench, the studies and the characteriser |
| block/ | the block's RTL, Yosys script and cell map, OpenROAD flow and GDS merge |
| spec/ | row template and hardening rules |
| cells/CELL/ | hand-written schematic and cell description |
| lib/, lef/, verilog/, cdl/ | committed views, each naming its generator |
| benches/ | testbenches that set the characterisation index |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | cell sizes, specification, row template study, block, design review, plan notes and CI stage times |
| tests/ | pytest suite, own cases (tests/cases) and planted faults (tests/faults) |
