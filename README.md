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

`make library` needs Python 3.11 or newer as `python3` (make variable
`PYTHON`). Every other Python command in this README is run from the
repository folder as `.venv/bin/python`, the environment that `make
library` creates. The system's `python3` has neither the `atvorn` package
nor the `klayout` module, and a plain shell may have no `python` at all.
Commands that read the kit expect `PDK_ROOT` to name its installation. The
Makefile sets it to `/opt/pdk` unless it is set already.

`make library` creates the Python environment in `.venv`, draws every cell
and writes all views into `build/`, builds the block (`make block`), and
characterises the logic cells and writes their Liberty files (`make
characterise liberty`). The block is a small datapath in `block/` that Yosys
maps onto INV_X1, NAND2_X1 and NOR2_X1 and that a plain OpenROAD flow
places, taps, fills and routes, with its database, DEF and KLayout-merged
GDS in `build/block` (doc/block.md). OpenROAD's thread count is the make
variable `THREADS` (default 4). `make test` also draws the release 0.2
routing cases into `build/cases` (`make cases`), runs the pytest suite and
`signoff run signoff/atvorn.toml`, and then the project's own checks on what
signoff leaves behind. These are the guard-ring check on every cell, on
signoff's abutment array and on the block (`make rings rings-abutment
rings-block`), the drain spacing check on the same three (`make spacing
spacing-abutment spacing-block`), and the router connectivity check (`make
connectivity`). The connectivity check compares the router's wire record of
each cell with its schematic and must give the same verdict as signoff's
lvs, on the library cells and on the routing cases, whose LVS is run by
`signoff run signoff/cases.toml --only lvs`. Every signoff run of `make
test` uses as many cores as the make variable `SIGNOFF_JOBS` gives (`signoff
run -j`), by default all the cores that the shell may use. `make views`
copies the views in `build/` over the committed ones in `lib/`, `lef/`,
`verilog/`, `cdl/` and `doc/cells.md`, and signoff's rebuilt check fails
when they differ.

`make characterise` extracts the cells with `signoff extract` and runs the
characteriser (`.venv/bin/python -m atvorn.char.characterise`) at both
corners. It derives the slew and load index from the unit-load testbench in
`benches/` and from drive benches on the shared FO4 chain, then runs one
ngspice deck per arc and grid point and one per leakage state, on as many
workers as the machine has cores (make variable `CHAR_JOBS`), and stores the
results in `build/char`, together with a record of its own run (command,
date, commit and whether the sources were clean). `make liberty` writes the
Liberty files from those stored results without simulating again, one file
per corner (`lib/atvorn_tt_3p30V_25C.lib` and
`lib/atvorn_ss_2p97V_125C.lib`). Both files carry the supply pins VDD and
VSS on every cell. When the tt file is present, each logic cell's Verilog
model carries its delays at the FO4 point of the cell's drive in a specify
block. `make hand-comparison` sets INV_X1's internal energy of each edge
beside a second run of the cell in which every supply terminal and the input
have sources of their own, its pin capacitance beside a gate charge run of
its devices, and the inverter's effective resistance beside an RC model of
its delay and a DC sweep of each device. It fails on any miss that
signoff/pending does not list under its own key, and on a listed row whose
comparison now agrees.
`make index-report` rewrites doc/index.md, which names the characterisation
run recorded in the store rather than the commit at which the report is
written. doc/characterisation.md describes the method and gives the figures.

CI also runs `make supply`, which finds the lowest working supply of
INV_X1, NAND2_X1 and NOR2_X1 at both corners by bisection, checks it with a
5 mV sweep 50 mV on each side, and compares INV_X1 with a hand calculation,
whose misses are gated by signoff/pending like those of `make
hand-comparison`. The study loads each FO4 chain once into an ngspice
session (atvorn/spice/session.py, which needs the shared library
libngspice) and runs every supply point in a forked copy of it, so that
each run starts from the freshly loaded chain as a batch deck does without
reading the models again. `make study` runs the whole supply study (a
sweep from 0.05 V to 0.60 V and the delay and energy sweep to 3.3 V) and
rewrites doc/supply.md and doc/supply.svg. The run at 929573f took 14 min
30 s on two workers pinned to two cores, in 4,529 runs (the DC runs
counted apart), and left every figure of doc/supply.md unchanged. It is
not part of CI.

`make sizing` runs the whole sizing study, which sweeps L, sizes the
inverter for a ratio of its FO4 output rise and fall times (10 % to 90 %)
between 0.9 and 1.1 and every other network by its effective resistance,
and rewrites spec/sizing.toml, doc/sizing.md, doc/sizing.svg and the
record doc/sizing.json. It extracts INV_X1, NAND2_X1 and NOR2_X1 into its
own folder whenever the cells change. It is not part of CI. The run at
commit e619847 took 3 min 17 s on 8 workers and made 278 ngspice runs.
`.venv/bin/python -m atvorn.study.sizing --report` writes doc/sizing.md and
doc/sizing.svg again from the record without simulating. CI runs `make
sizing-check` as its stage `sizing`, which simulates the chosen L step and
its neighbours again at both corners, in 64 ngspice runs, and fails
unless the same sizes win. The cell netlists and the routing cases take
their W, L and finger counts from spec/sizing.toml, and
tests/test_sizing_table.py fails when they differ from it.

## 2. Sign-off

The command `signoff` (installed on the machine, not part of this
repository) is the project's sign-off and is required. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which also lists every cell,
study and fault of the plan that is not built yet. The configuration is
`signoff/atvorn.toml`, and `signoff/atvorn.limits.toml` is locked.

The locked copy is not part of the repository. It is kept in the folder
`shared/lock` that stands beside the project folder, under the same path
as the project's file (`signoff/atvorn.limits.toml`). `signoff lock` compares the project's file with that copy and prints `LOCK
PASS` when they are equal. Where the folder is missing, `signoff lock`
prints `LOCK N/A` and the lock check of `signoff run` reports N/A, and
neither compares anything. A copy of the project kept elsewhere names the
folder that holds `lock/` with `--shared`.

```
signoff lock
signoff lock --shared DIR
```

The spec check runs the project's FO4 testbench (`.venv/bin/python -m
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

The cells drawn so far are listed below, with sizes from `make cells` at
commit b66460c on 2026-12-20. doc/cells.md gives the same sizes beside the
nearest cell of the kit.

| Cell | Function | Sites | Size (um) | Area (um2) |
|---|---|---|---|---|
| INV_X1 | Y = !A | 5 | 2.40 x 7.56 | 18.14 |
| NAND2_X1 | Y = !(A & B) | 10 | 4.80 x 7.56 | 36.29 |
| NOR2_X1 | Y = !(A \| B) | 14 | 6.72 x 7.56 | 50.80 |
| TAP | ptap1 and ntap1 under the rails | 2 | 0.96 x 7.56 | 7.26 |
| FILL | template bands only | 1 | 0.48 x 7.56 | 3.63 |

The device sizes come from spec/sizing.toml, chosen by the sizing study
(Atvorn Sizing Study, section 6). Every nmos has an L of 0.45 um and every
pmos 0.40 um. The widths are listed below. A series pair gives the width
of each of its two devices, and a device is drawn in one finger unless the
table says otherwise.

| Cell | nmos W (um) | pmos W (um) |
|---|---|---|
| INV_X1 | 0.30 | 0.75 |
| NAND2_X1 | 0.51, in series | 0.75 |
| NOR2_X1 | 0.30 | 1.43 in two fingers, in series |

The kit's `sg13g2_inv_1` is 5.44 um2 and its `sg13g2_nand2_1` and
`sg13g2_nor2_1` 7.26 um2, so the Atvorn cells are three to seven times
larger. The thick-oxide devices, one guard ring per transistor and the
well spacings set that price.

The row is 18 Metal1 tracks (7.56 um) high, with finger limits of 0.60 um
for nmos and 1.40 um for pmos. `make row-height` chose them as the pair of
least total area in which every release 0.1 and 0.2 cell routes, with
DFFR_X1 and MUX2_X1 as routing cases, and rewrites doc/template.md. It takes
about 2 min on 8 workers (`JOBS=8`) and is not part of `make library`.
`spec/template.toml` also holds the NWell, pSD and ThickGateOx band edges
and the tap policy (a TAP at both ends of every row and at most 20 um
between TAP cells). The build checks each band edge against the kit rule
that it serves and stops when one breaks it.

## 5. Using the Library in a Flow

A flow reads the views below. `make library` writes all of them into
`build/`, and the committed copies in the repository are equal to them
(signoff's rebuilt check compares the two). The cell GDS files are not
committed, so a user runs `make library` once before placing the cells.

| View | File | Read by |
|---|---|---|
| Liberty, tt (3.30 V, 25 C) | lib/atvorn_tt_3p30V_25C.lib | Yosys `abc -liberty`, OpenSTA, OpenROAD |
| Liberty, ss (2.97 V, 125 C) | lib/atvorn_ss_2p97V_125C.lib | OpenSTA, OpenROAD |
| Site LEF | lef/atvorn_site.lef | OpenROAD, before the cell LEFs |
| Cell LEF | lef/CELL.lef | OpenROAD |
| Technology LEF | the kit's libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef | OpenROAD |
| Verilog models | verilog/CELL.v | Yosys (as `read_verilog -lib`), Icarus Verilog |
| CDL | cdl/atvorn.cdl | LVS of a block |
| Cell GDS | build/gds/CELL.gds | the GDS merge of a block |

Both Liberty files carry a voltage_map of VDD and VSS, pg_pin groups for
VDD and VSS in every cell, and related_power_pin and related_ground_pin on
every signal pin. Delays are measured at 50 percent of the supply and slews
from 10 to 90 percent.

A design is held to the limits below, which the Liberty files give on every
output (max_capacitance) and every pin (max_transition). They are the ends
of the characterisation index, so a net within them is timed inside the
tables. A net that must meet both corners carries at most 57.4 fF.

| Corner | max_capacitance of every output (fF) | max_transition of every pin (ns) |
|---|---|---|
| tt (3.30 V, 25 C) | 58.6 | 1.247 |
| ss (2.97 V, 125 C) | 57.4 | 1.957 |

The input pins present the capacitances below. Both tables are read from
the Liberty files written from the characterisation run at commit a005269
(doc/index.md).

| Cell | Pin | tt (fF) | ss (fF) |
|---|---|---|---|
| INV_X1 | A | 3.66 | 3.59 |
| NAND2_X1 | A | 4.19 | 4.08 |
| NAND2_X1 | B | 3.35 | 3.24 |
| NOR2_X1 | A | 4.30 | 4.18 |
| NOR2_X1 | B | 5.09 | 4.97 |

The cells stand on the site AtvornSite (CLASS CORE, SYMMETRY Y), 0.48 um by
7.56 um. The rails are VDD and VSS on Metal1, 0.44 um wide and centred on
the top and bottom edges, so a flow lays Metal1 followpins of that width.
Signal pins are vertical Metal2 shapes on the tracks below, and no Metal2
or Via1 lies within 0.60 um of the top or bottom edge. The tracks that a
flow must set are printed as Tcl variables by `.venv/bin/python -m
atvorn.cli template`, which block/flow.tcl sources.

| Layer | Direction | Offset (um) | Pitch (um) |
|---|---|---|---|
| Metal1 | horizontal | 0 | 0.42 |
| Metal2 | vertical | 0.24 | 0.48 |
| Metal3 and above | the kit's | the kit's | the kit's |

The kit's own Metal2 tracks start at 0 and put every pin of the library off
track, so they must be replaced. Every guard ring ties its own transistor,
and TAP ties the NWell and pSD bands where a row holds only FILL. The tap
policy of spec/template.toml places a TAP at both ends of every row and no
more than 20 um between neighbouring TAP cells, which keeps every point of
the bands within 10 um of a tie. OpenROAD's `tapcell -distance D`
staggers its rows and leaves 2D between the taps of one row, so it must be
given half the spacing (`-distance 10`). A run of block/flow.tcl on
2026-12-20 with `tapcell -distance 10 -tapcell_master TAP -endcap_master
TAP` in place of its tap loop left at most 18.24 um between neighbouring TAP
cells. block/flow.tcl places the taps with its own loop instead. Every gap in a row and every row end must be filled
with FILL, because a bare gap between two cells breaks the kit's pSD.a,
pSD.b and TGO.f rules. OpenROAD's `filler_placement FILL` does that.

block/merge_gds.py writes the GDS of a routed block from its DEF, with the
cells' own GDS put in. The command below is run from the repository
folder, and its first line names the kit's installation.

```
export PDK_ROOT=/opt/pdk
.venv/bin/python block/merge_gds.py --def BLOCK.def \
    --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/*.lef \
    --map $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map \
    --gds build/gds/*.gds --out BLOCK.gds
```

The block in `block/` is the worked example of the whole path: synthesis
in block/synth.ys, place and route in block/flow.tcl, and the merge above,
as `make block` runs them (doc/block.md). The parts of the path that do not
work yet are listed below.

| Step | State |
|---|---|
| Yosys `abc -liberty` | fails with ABC's default script, because the library holds no buffer. Yosys 0.69 on this machine stops with "ABC failed with status B". ABC's `map` alone works (below). block/synth.ys maps with `abc -g NAND,NOR` and a techmap file until BUF_X2 is drawn |
| Yosys `hilomap` | no tie cells until TIEHI and TIELO are drawn. A constant must not reach a cell input |
| `dfflibmap` | no flip-flop until DFFR_X1 is drawn, so the library serves combinational logic only |
| OpenROAD `repair_design` | no buffer and no inverter stronger than INV_X1 until BUF_X2 and INV_X4 are drawn |

The techmap path costs area. On the block's RTL, block/synth.ys maps 195
cells of 7341.1 um2 in all, while ABC's `map` on the tt Liberty maps 184
cells of 6662.5 um2, so the techmap netlist is 10.2 % larger. Both figures
come from Yosys 0.69 at commit 5f8609e, with the commands below after
`make block`. The netlist of the Liberty mapping was proved equal to the
RTL with Yosys's equiv_make, equiv_simple and equiv_induct (12 of 12
outputs).

```
yosys -p 'read_verilog -lib verilog/INV_X1.v verilog/NAND2_X1.v verilog/NOR2_X1.v
    read_verilog build/block/gates.v
    stat -liberty lib/atvorn_tt_3p30V_25C.lib' | grep "Chip area"
yosys -p 'read_verilog block/atvorn_block.v
    synth -top atvorn_block -flatten
    abc -liberty lib/atvorn_tt_3p30V_25C.lib -script "+strash;map"
    opt_clean -purge
    stat -liberty lib/atvorn_tt_3p30V_25C.lib' | grep "Chip area"
```

The make variables below share a machine between several runs.

| Variable | Default | Used by |
|---|---|---|
| CHAR_JOBS | the number of cores | characteriser workers, each running one single-thread ngspice |
| THREADS | 4 | OpenROAD threads of `make block` |
| JOBS | 4 | workers of the supply study and of `make row-height` |
| SIZING_JOBS | the number of cores | workers of `make sizing` and `make sizing-check` |
| SIGNOFF_JOBS | the number of cores | cores of every `signoff run` in `make test`, `make signoff` and `make connectivity` |

The run times below were measured on clean clones of commit 4f54fda with an
empty HOME on 2026-12-20, once with all 8 cores of the machine and once
pinned to two of them with `taskset -c 0,1`, one after the other with
nothing else running. `make library` includes the Python environment
(about 25 s of pip) and the characterisation of both corners (1,020 ngspice
runs), and `make test` includes the pytest suite and the signoff run.

| Command | 8 cores (s) | 2 cores (s) |
|---|---|---|
| `make library` | 96 | 138 |
| `make test` | 168 | 243 |

`make test` prints SIGNOFF PARTIAL for signoff/cases.toml. The routing cases
of release 0.2 are drawn by `make cases` and run through signoff's lvs
alone (`--only lvs`), so that the router connectivity check has an LVS
verdict to agree with. They are not library cells yet, so the other checks
are left out on purpose. The library itself is judged by the run of
signoff/atvorn.toml, whose last line must be SIGNOFF PASS.

## 6. Repository

| Folder | Contents |
|---|---|
| atvorn/ | the generator package, the own geometry checks, the FO4 testbench, the studies, the characteriser and the simulation layer (atvorn/spice) that starts every ngspice run |
| block/ | the block's RTL, Yosys script and cell map, OpenROAD flow and GDS merge |
| spec/ | row template, hardening rules and the sizing table |
| cells/CELL/ | hand-written schematic and cell description |
| lib/, lef/, verilog/, cdl/ | committed views, each naming its generator |
| benches/ | the unit-load testbench of the characterisation index |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | cell sizes, specification, row template study, block, design review, plan notes and CI stage times |
| tests/ | pytest suite, own cases (tests/cases) and planted faults (tests/faults) |
