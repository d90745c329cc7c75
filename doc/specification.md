<!-- -------------------------------------------------------------------------
     specification.md : delay and leakage datasheet of the X1 logic cells
     ------------------------------------------------------------------------- -->

# Atvorn X1 Logic Cell Specification

## 1. Cells and Corners

The specification covers the X1 logic cells INV_X1, NAND2_X1 and NOR2_X1. Each is judged on the netlist that `signoff extract` writes from its layout, at the two corners of signoff/atvorn.limits.toml listed below.

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 3.30 | 25 |
| ss | ss | 2.97 | 125 |

## 2. Limits

Every X1 logic cell must meet the limits below at the corner named in each column. A goal is printed by signoff and never gates the sign-off.

| Figure | Unit | tt | ss | Kind |
|---|---|---|---|---|
| Worst FO4 delay | ps | at most 300 | at most 450 | limit |
| Leakage power of the leakiest input state | pW | at most 5 | at most 300 | limit |
| Mean leakage power of the input states | pW | at most 0.16 | at most 30 | goal |

The goals are 1/300 (tt) and 1/10 (ss) of the mean leakage of the kit's sg13g2_inv_1 on the same testbench, which the specification gives as 47 pW at typ and 302 pW at slow. Those two kit figures were not measured by the runs named in this document.

The worst energy per transition has no limit and is recorded only.

## 3. Testbench

The testbench is atvorn/bench/fo4.py, run by signoff as the bench `fo4` once per corner around the netlist and model header that signoff supplies. Its FO4 chains come from the chain builder of the simulation layer (Atvorn Simulation Layer, section 4). Each cell is simulated in one ngspice run on one thread, with the kit's .spiceinit copied beside the deck, and the cells of one corner run in parallel.

An ideal ramp drives a copy of the cell, which drives the cell under test. The cell under test drives four copies of itself, and each of these drives four more. All copies are driven on the switching pin. Inputs that do not switch are tied to their non-controlling level (high for NAND2_X1, low for NOR2_X1), and every input that can move the output is switched in its own chain. Only the cell under test is fed from its own supply source, so the energy is that cell's alone. The bench settings are listed below.

| Setting | Value |
|---|---|
| Source ramp, 0 to 100 % | 100 ps |
| Input edges | 1 ns and 11 ns |
| Transient stop, maximum step | 21 ns, 10 ps |
| Settling band | 0.1 % of VDD from the final rail |

The figures are defined as follows.

| Figure | Definition |
|---|---|
| FO4 delay | 50 % of the input to 50 % of the output of the cell under test, the greatest over every input and both edges |
| Energy per transition | charge drawn from the cell's supply times VDD, from the start of the source ramp until the output stays within the settling band, less the leakage of the states before and after the edge over the same window. The greatest over every input and both edges |
| Leakage power | VDD times the supply current at a DC operating point, for each input state. The leakiest state and the mean of all states are given |

On a falling output the energy can be slightly negative, because the rising input returns charge to the supply through its extracted capacitance to VDD. In the run of section 4 the worst energy of every cell at both corners is that of a rising output, and the falling output of INV_X1 and that of NOR2_X1 on input B are negative, from -11.8 fJ to -3.5 fJ.

A settle measure that is not found within 10 ns of the edge, a missing or unreadable value, an ngspice error line or a non-zero exit stops the bench with a non-zero exit, so signoff fails the rows. Each run leaves fo4.csv with every edge and state in build/signoff/atvorn/spec/fo4/CORNER/, and the deck and log of each cell (CELL.sp, CELL.log) in one of its worker folders, runs/workerN/.

## 4. Measured Values

The figures below come from `signoff run signoff/atvorn.toml` on 2026-12-20 at commit 581dea1 (spec/values.csv and fo4.csv of that run), which ended in SIGNOFF PASS with 14 checks passed. The spec check passed 12 of 12 items, so every limit of section 2 is met and signoff/pending holds no spec row. The mean leakage goals are still missed by every cell at both corners, as the stretch notes of the signoff log list them.

The worst figures at tt (3.30 V, 25 C) are given below.

| Cell | FO4 delay (ps) | Worst input edge | Energy (fJ) | Leakiest state | Leakage (pW) | Mean leakage (pW) |
|---|---|---|---|---|---|---|
| INV_X1 | 169.8 | A rise | 193.7 | A=1 | 0.434 | 0.293 |
| NAND2_X1 | 210.5 | A fall | 225.2 | A=1 B=1 | 0.868 | 0.319 |
| NOR2_X1 | 266.3 | A rise | 281.8 | A=0 B=1 | 0.847 | 0.524 |

The worst figures at ss (2.97 V, 125 C) are given below.

| Cell | FO4 delay (ps) | Worst input edge | Energy (fJ) | Leakiest state | Leakage (pW) | Mean leakage (pW) |
|---|---|---|---|---|---|---|
| INV_X1 | 256.7 | A fall | 153.9 | A=1 | 51.5 | 32.4 |
| NAND2_X1 | 326.8 | A fall | 178.2 | A=1 B=1 | 103.1 | 33.8 |
| NOR2_X1 | 398.6 | A rise | 223.5 | A=1 B=0 | 127.2 | 76.7 |

The leakage of every input state in the same run is listed below, with the tt figures to the four decimals that fo4.csv holds.

| Cell | State | tt (pW) | ss (pW) |
|---|---|---|---|
| INV_X1 | A=0 | 0.1522 | 13.2 |
| INV_X1 | A=1 | 0.4342 | 51.5 |
| NAND2_X1 | A=0 B=0 | 0.0370 | 4.0 |
| NAND2_X1 | A=0 B=1 | 0.2085 | 15.5 |
| NAND2_X1 | A=1 B=0 | 0.1622 | 12.7 |
| NAND2_X1 | A=1 B=1 | 0.8685 | 103.1 |
| NOR2_X1 | A=0 B=0 | 0.3045 | 26.5 |
| NOR2_X1 | A=0 B=1 | 0.8474 | 99.1 |
| NOR2_X1 | A=1 B=0 | 0.5085 | 127.2 |
| NOR2_X1 | A=1 B=1 | 0.4373 | 53.9 |

NOR2_X1 is the cell nearest its limits, with 266 ps against 300 ps at tt and 399 ps against 450 ps at ss. Both lie inside the bound of 0.9 times the limit that the sizing study applies (Atvorn Sizing Study, section 4). No leakage comes within half of its limit. The mean leakage stays above the goals by a factor of 1.8 to 3.3 at tt and 1.08 to 2.6 at ss. INV_X1 at ss is the nearest miss, with 32.4 pW against 30 pW. The signoff log prints 24 s on the line of the spec check, and the log gives no total time for the run.

### 4.1 Before and After the Resizing

The X1 cells were redrawn at the device sizes chosen by the sizing study (Atvorn Sizing Study, section 6). L stays at 0.45 um for the nmos and 0.40 um for the pmos. The widths are listed below, with the finger count in parentheses where it is more than one. Each of the two series devices of NAND2_X1 (nmos) and NOR2_X1 (pmos) has the width given.

| Cell | nmos W before (um) | pmos W before (um) | nmos W after (um) | pmos W after (um) |
|---|---|---|---|---|
| INV_X1 | 0.6 | 1.4 | 0.3 | 0.75 |
| NAND2_X1 | 1.2 (2) | 1.4 | 0.51 | 0.75 |
| NOR2_X1 | 0.6 | 2.8 (2) | 0.3 | 1.43 (2) |

The figures before and after are set side by side below. The before figures are those of the signoff run on 2026-12-19 at commit 37905f5, which this section held until the resizing, and the after figures, areas included, are those that the run above printed.

| Cell | Sizes | Area (um2) | FO4 delay tt (ps) | FO4 delay ss (ps) | Mean leakage tt (pW) | Mean leakage ss (pW) |
|---|---|---|---|---|---|---|
| INV_X1 | before | 18.144 | 132.1 | 195.5 | 0.451 | 51.3 |
| INV_X1 | after | 18.144 | 169.8 | 256.7 | 0.293 | 32.4 |
| NAND2_X1 | before | 50.803 | 190.8 | 290.8 | 0.558 | 60.4 |
| NAND2_X1 | after | 36.288 | 210.5 | 326.8 | 0.319 | 33.8 |
| NOR2_X1 | before | 50.803 | 220.9 | 325.2 | 0.830 | 133.1 |
| NOR2_X1 | after | 50.803 | 266.3 | 398.6 | 0.524 | 76.7 |

The resizing lowers the mean leakage by 35 % to 44 % at both corners and lengthens the worst FO4 delay by 10 % to 31 %. NAND2_X1 shrinks by 29 % in area, and INV_X1 and NOR2_X1 keep theirs.
