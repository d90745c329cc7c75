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

On a falling output the energy can be slightly negative, because the rising input returns charge to the supply through its extracted capacitance to VDD. In this run the worst energy of every cell is that of a rising output.

A settle measure that is not found within 10 ns of the edge, a missing or unreadable value, an ngspice error line or a non-zero exit stops the bench with a non-zero exit, so signoff fails the rows. Each run leaves fo4.csv with every edge and state in build/signoff/atvorn/spec/fo4/CORNER/, and the deck and log of each cell (CELL.sp, CELL.log) in one of its worker folders, runs/workerN/.

## 4. Measured Values

The figures below come from `signoff run signoff/atvorn.toml` on 2026-12-19 at commit 37905f5 (spec/values.csv and fo4.csv of that run). Every limit of section 2 is met, so signoff/pending holds no spec row. The mean leakage goals are missed by every cell at both corners.

The worst figures at tt (3.30 V, 25 C) are given below.

| Cell | FO4 delay (ps) | Worst input edge | Energy (fJ) | Leakiest state | Leakage (pW) | Mean leakage (pW) |
|---|---|---|---|---|---|---|
| INV_X1 | 132.1 | A rise | 270.5 | A=1 | 0.661 | 0.451 |
| NAND2_X1 | 190.8 | B fall | 366.3 | A=1 B=1 | 1.322 | 0.558 |
| NOR2_X1 | 220.9 | A rise | 410.5 | A=0 B=1 | 1.321 | 0.830 |

The worst figures at ss (2.97 V, 125 C) are given below.

| Cell | FO4 delay (ps) | Worst input edge | Energy (fJ) | Leakiest state | Leakage (pW) | Mean leakage (pW) |
|---|---|---|---|---|---|---|
| INV_X1 | 195.5 | A fall | 213.3 | A=1 | 85.4 | 51.3 |
| NAND2_X1 | 290.8 | B fall | 288.0 | A=1 B=1 | 170.8 | 60.4 |
| NOR2_X1 | 325.2 | A rise | 322.9 | A=1 B=0 | 230.2 | 133.1 |

The leakage of every input state in the same run is listed below.

| Cell | State | tt (pW) | ss (pW) |
|---|---|---|---|
| INV_X1 | A=0 | 0.240 | 17.1 |
| INV_X1 | A=1 | 0.661 | 85.4 |
| NAND2_X1 | A=0 B=0 | 0.077 | 8.7 |
| NAND2_X1 | A=0 B=1 | 0.472 | 34.1 |
| NAND2_X1 | A=1 B=0 | 0.361 | 27.8 |
| NAND2_X1 | A=1 B=1 | 1.322 | 170.8 |
| NOR2_X1 | A=0 B=0 | 0.480 | 34.3 |
| NOR2_X1 | A=0 B=1 | 1.321 | 169.7 |
| NOR2_X1 | A=1 B=0 | 0.748 | 230.2 |
| NOR2_X1 | A=1 B=1 | 0.773 | 98.4 |

NOR2_X1 at ss is the figure nearest its limit, with 325 ps against 450 ps and 230 pW against 300 pW. The mean leakage stays above the goals by a factor of 2.8 to 5.2 at tt and 1.7 to 4.4 at ss. The spec check took 29 s of the whole signoff run of 38 s, and 21 s when run alone with `--only spec`, with both corners simulated at the same time.
