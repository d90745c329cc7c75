<!-- Figures from `make block`, the block's own checks and signoff's routed check in a clean clone of commit 5f8609e on 2026-12-20, as named in each section. -->

# Atvorn Block

## 1. Design

The block `atvorn_block` places and routes every row cell of the library in one design. It is a combinational datapath that adds two 8-bit operands with a carry input, gives the parity of the nine result bits and compares the operands as unsigned numbers. It has no clock and no register, because the library has no flip-flop yet. The RTL is block/atvorn_block.v, and its ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| a | input | 8 | first operand |
| b | input | 8 | second operand |
| carry_in | input | 1 | carry into bit 0 |
| sum | output | 8 | low eight bits of a + b + carry_in |
| carry_out | output | 1 | carry out of bit 7 |
| parity | output | 1 | XOR of carry_out and the eight sum bits |
| less | output | 1 | asserted when a < b |
| equal | output | 1 | asserted when a = b |

## 2. Flow

`make block` runs the steps below, and `make library` runs it after the cells. Every step reads only files of the repository, of build/ and of the kit where they lie.

1. Yosys runs block/synth.ys. It synthesises the RTL, maps it with `abc -g NAND,NOR` onto NAND, NOR and NOT gates, and block/cells_map.v maps these onto NAND2_X1, NOR2_X1 and INV_X1. No Liberty file is read.
2. OpenROAD runs block/flow.tcl with the kit's technology LEF and the library LEFs of build/lef. The core is sized for 50 % utilisation by the logic cells and its origin is on the site grid. Metal1 tracks are 0.42 um apart and Metal2 tracks lie at x = 0.24 + 0.48 k, both taken from spec/template.toml, and the upper metals keep the tracks of the technology LEF.
3. TAP is placed by the flow's own loop at both ends of every row and evenly between, with no gap over taps.max_spacing. The power grid is made of Metal1 followpins of the rail width with straps on Metal4 and Metal5, followed by pin placement, global and detailed placement, FILL in every free site, check_placement, and global and detailed routing on Metal2 to Metal5.
4. The flow stops when the router leaves any violation, and atvorn.checks.block then reads the DEF and the gate netlist. It fails when a logic cell of [library] is missing from the netlist or any library cell from the DEF, when a row lacks a TAP at either end, when two neighbouring TAP cells are more than 20 um apart, or when a site is empty.
5. block/merge_gds.py reads the DEF with KLayout through the kit's layer map and puts in the cells' own GDS from build/gds.

The thread count of OpenROAD is the make variable THREADS (default 4). The files written into build/block are listed below. None of them is committed.

| File | Contents |
|---|---|
| gates.v | gate netlist in Verilog, module atvorn_block, written by Yosys |
| synth.log, synth.stat | Yosys log and cell statistics |
| template.tcl | row template values for the flow, written by `python -m atvorn.cli template` |
| atvorn_block.odb | OpenROAD database after detailed routing |
| atvorn_block.def | DEF 5.8 of the routed block |
| route_drc.rpt | violations left by the router, empty when there are none |
| flow.log | OpenROAD log |
| atvorn_block.gds | merged GDS, top cell atvorn_block |

The top cell of the GDS holds the routing on Metal1 to Metal5 (8/0, 10/0, 30/0, 50/0, 67/0), the pins on 10/2, 30/2 and 67/2 with their labels on 10/25, 30/25 and 67/25, and the die outline on 189/4. The vias are subcells on Via1 to Via4 (19/0, 29/0, 49/0, 66/0). Each library cell is one subcell with its own GDS, which adds Activ, GatPoly, Cont, pSD, NWell and ThickGateOx.

## 3. Floorplan and Cells

The figures below come from `make block` with THREADS=2 in a clone of commit 5f8609e with a clean tree, on 2026-12-20. A second run of `make block` in the same clone wrote the same DEF.

| Figure | Value |
|---|---|
| Die | 133.44 x 143.64 um |
| Core | 114.24 x 128.52 um, lower left corner at (9.60, 7.56) um |
| Rows | 17, each of 238 AtvornSite sites, alternately N and FS |
| Logic cell area | 7341.1 um2, 50.0 % of the core |
| Logic and TAP cell area | 8204.7 um2, 55.9 % of the core |
| TAP cells per row | 7, with gaps of 17.76 um and 18.24 um between neighbours |
| Power straps | Metal4 every 28.80 um and Metal5 every 30.24 um, 1.60 um wide |
| Block pins | 29 signal pins on Metal2 and Metal3, VDD and VSS on the Metal5 straps |

The instances of each cell in the same run are given below. Logic, TAP and FILL cells together cover the core area exactly.

| Cell | Instances | Area (um2) |
|---|---|---|
| INV_X1 | 51 | 925.3 |
| NAND2_X1 | 62 | 2249.9 |
| NOR2_X1 | 82 | 4165.9 |
| TAP | 119 | 863.7 |
| FILL | 1785 | 6477.4 |
| total | 2099 | 14682.1 |

## 4. Routing

Signal nets are routed on Metal2 to Metal5. The violations that the detailed router counted after each of its iterations in the same run are listed below.

| Iteration | Violations |
|---|---|
| 0th optimization | 26 |
| 1st optimization | 8 |
| 2nd optimization | 5 |
| 3rd guides tiles | 0 |

The routed signal wires are 3801 um long (Metal2 1467 um, Metal3 2271 um, Metal4 61 um) with 526 vias.

## 5. Checks

The checks below were run on the block of the same run, in the same clone. Signoff's routed check was run alone (`signoff run signoff/atvorn.toml --only routed -j 2`) and took 27 s.

| Check | Result |
|---|---|
| atvorn.checks.block (in `make block`) | pass, widest TAP gap 18.240 um |
| signoff routed, uses of INV_X1, NAND2_X1, NOR2_X1, TAP and FILL | pass, as now drawn |
| signoff routed, lvs | pass, 678 devices match |
| signoff routed, drc with the kit's KLayout deck | pass, no violation |
| own guard-ring check (`make rings-block`) | pass, 678 transistors in 678 rings |
| own drain spacing check (`make spacing-block`) | pass, 358 nets, least 1.270 um between the drains of nets _024_ and _152_ |

Signoff's routed check does not judge timing, antennas or density, and `make block` runs no timing, although the Liberty files now exist. The gate netlist of the same run was proved equal to the RTL with Yosys (equiv_make, equiv_simple and equiv_induct, 12 of 12 outputs), and this proof is not part of `make block` or CI.

## 6. Run Time

The block stage of CI is `make block` after the cells are built. The time of the second run of section 3, with the cells already built, is given below. The CI stage times on eight and on two cores are kept in Atvorn CI Stage Times.

| Run | Block stage (s) |
|---|---|
| `make block` with THREADS=2 and `taskset -c 0-5`, at 5f8609e on a machine shared with other runs | 25 |

The budget of the block stage is 5 min on two cores.
