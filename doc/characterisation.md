# Atvorn Characterisation

The timing and power views of Atvorn are made by the project's own
characteriser, atvorn.char, from the netlists that `signoff extract`
writes. It runs plain ngspice decks with the kit's `.spiceinit` and
`cornerMOShv.lib` at each corner of the locked limits (tt at 3.30 V and
25 C, ss at 2.97 V and 125 C). Every ngspice run is started by the worker
pool of the simulation layer (Atvorn Simulation Layer, section 3), has one
thread and runs in the folder of its worker, and the number of workers is a
setting that defaults to the machine's cores. The results are stored in
`build/char` as JSON, and the Liberty writer reads only those files, so
Liberty can be written again without simulating.

## 1. Measurements

Each arc is one input edge that moves the output with the other inputs
held at a state that lets it through. Every such side state is run, and
the table holds at each grid point the side state with the greatest delay,
with the transition and energy of that same state. One deck is written per
arc and grid point. The input is a straight ramp, the output drives an
ideal capacitor, and the window after the ramp is 10 ns, in which the
output must settle within 1 % of its rail or the run fails. The quantities
are defined in the table below.

| Quantity | Definition |
|---|---|
| Cell delay | input at 50 % to output at 50 % of the supply |
| Output transition | 10 % to 90 % of the supply, the slew thresholds of the Liberty header |
| Input slew | 10 % to 90 % time of the ramp, so the ramp lasts slew / 0.8 |
| Internal energy | energy drawn from VDD over the whole run, less each side's leakage over the same time, less C V^2 of the load on a rising output |
| Pin capacitance | charge through the input source over the supply, at the FO4 point of the cell's drive, the greatest over the side states |
| Leakage | supply current times VDD in a DC operating point of every input state |

A run that fails or aborts its transient, a measure that ngspice reports as
failed or does not print, and a value that cannot be read stop the
characteriser with the name of the deck. Leakage is a plain DC operating
point per input state until the leakage state check is built.
cell_leakage_power is the leakiest state. max_transition and
max_capacitance of every pin are the largest slew and load of the index.

Each Liberty file maps VDD to the supply of its corner and VSS to 0 V in
a voltage_map. Every cell, TAP and FILL included, holds a pg_pin group of
VDD (primary_power) and one of VSS (primary_ground), and every signal pin
names them as its related_power_pin and related_ground_pin. The writer
stops on a cell whose cell.toml does not list both supplies among its pins.

## 2. Template

The slew and load index are derived at each corner by the unit-load
testbench in `benches/` and by drive benches built on the FO4 chain of the
simulation layer (Atvorn Simulation Layer, section 4). Both are described,
with the bench results, in the Atvorn Characterisation Template. The drive
benches switch every input of each logic cell in turn, so the ends of the
slew index hold for whichever input is fastest at one unit load and
slowest at the largest fanout. Each axis has seven points. The figures
below are those of the index in the store written by `python -m
atvorn.char.characterise --jobs 4 --netlists build/char/extracted` at
commit a005269 on 2026-12-21, at the cell sizes of spec/sizing.toml.

| Corner | Slew (ps) | Load (fF) | Slowest edge at the largest fanout |
|---|---|---|---|
| tt | 183.2 to 1247 | 3.663 to 58.61 | NAND2_X1 input A, output fall |
| ss | 282.7 to 1957 | 3.587 to 57.39 | NOR2_X1 input B, output rise |

The least load is one INV_X1 input. The FO4 point of drive 1 (371.0 ps
and 14.65 fF at tt, slew[2] and load[3]) is a grid point, and the Verilog
models take their specify delays from the tt tables there.

## 3. Results

The figures below are from the tables at the FO4 point of drive 1 at each
corner, in the same store. Each delay is the slowest arc to that output
edge, and the mean leakage is over the input states. The pin capacitance
is the mean of the rise and fall values, as the Liberty capacitance
attribute gives it.

| Cell | Corner | Delay, output rise (ps) | Delay, output fall (ps) | Leakage, leakiest state (pW) | Leakage, mean (pW) | Pin capacitance (fF) |
|---|---|---|---|---|---|---|
| INV_X1 | tt | 256.3 | 253.7 | 0.434 | 0.293 | A 3.665 |
| NAND2_X1 | tt | 285.3 | 259.3 | 0.868 | 0.319 | A 4.187, B 3.351 |
| NOR2_X1 | tt | 255.2 | 305.2 | 0.847 | 0.524 | A 4.305, B 5.088 |
| INV_X1 | ss | 396.3 | 387.1 | 51.5 | 32.4 | A 3.587 |
| NAND2_X1 | ss | 441.5 | 411.3 | 103 | 33.8 | A 4.082, B 3.244 |
| NOR2_X1 | ss | 403.1 | 461.5 | 127 | 76.7 | A 4.184, B 4.968 |

The slowest delay of each cell lies 15 % to 54 % above the worst FO4
delay that the specification's testbench gives the same cell (the signoff
run at commit 581dea1, Atvorn X1 Logic Cell Specification, section 4).
The FO4 testbench drives each cell from a copy at a fanout of one, whose
edge is faster than the FO4 slew of the index. In the drive bench of the
index, the logic cells at one unit load give output slews of 183 ps to
251 ps at tt, about half to two thirds of the 371.0 ps FO4 slew. The
faster edge of a cell can still fall below the testbench's worst figure,
which is taken over both edges. NOR2_X1 at tt gives 255.2 ps on the
output rise against 266.3 ps in the testbench, where the worst edge is
the output fall.

The store records 1,032 ngspice runs for the two corners. At each corner
16 runs set the index, 10 measure the leakage states and 490 fill the
tables.

## 4. Sign-off

`signoff run` names both Liberty files in its corners. Its liberty check
reads them with OpenSTA and Yosys, and holds each specify delay of the
Verilog models to its table. Its arcs check simulates the tables again at
one grid point of every arc, and the leakage states, pin capacitances and
rise plus fall energy of every pin. In the CI run of a clean clone of
commit 5582954 on 2026-12-20, liberty passed 53 of 53 items, arcs 77 of 77
and rebuilt 15 of 15, and the whole run ended in SIGNOFF PASS.

## 5. Hand Comparison

### 5.1 Internal Energy and Pin Capacitance

Two figures that the arcs check judges only as a sum or within a factor of
1.35 are compared per edge, once, for INV_X1 at tt. Both are taken at the
FO4 point of drive 1 (slew[2] = 371.0 ps and load[3] = 14.65 fF at the
sizes of spec/sizing.toml), which is a grid point inside the index, and
each must agree within a factor of 1.5. The comparison stops with an error
when that point lies on the first or last slew or load of the index.

The characterised internal energy holds the charge that the arc deck's VDD
source delivers over the run (10.51 ns at this slew), times VDD, less the
mean leakage of the two states over the run, less the load's C V^2 on a
rising output. Every element of the extracted cell that ends on VDD is in
that charge, the capacitor from A to VDD and the pmos gate included, so
the charge that the input couples into VDD through them is booked to VDD.
The input source's charge goes into the pin capacitance, and the charge of
VSS into no figure.

The hand value of the internal energy is a second ngspice run of the same
extracted elements, written out flat, from the same ideal ramp on A into a
capacitor of the grid load. Each terminal on a rail has a voltage source of
its own and each terminal on A is fed through a 0 V probe of its own, so
the charge of every element is measured apart. The netlist reader keeps no
bulk terminal, so the pmos bulk is placed on VDD and the nmos bulk on VSS,
where the guard ring of each device ties it. The hand value holds the
charges of the VDD sources times VDD, less the standing power of the state
before the edge up to the middle of the input ramp and of the state after
from there, each from its own operating point, less VDD times the charge
measured into the load on a rising output. The charges that the sources
deliver must match the charge taken by the load within 0.1 % of the
largest charge of the run, or the comparison stops with an error.

The charges of the run are given in the table below, in fC. A supply's
charge is the charge it delivers into the cell, and a probe's the charge
from A into its element.

| Source | Output rise | Output fall |
|---|---|---|
| VDD, pmos source | 59.7744 | -0.7996 |
| VDD, pmos bulk | -0.4293 | 0.4298 |
| VDD, capacitor to A | 0.9667 | -0.9667 |
| VDD, capacitor to Y | -0.8343 | 0.8343 |
| VDD, capacitor to VSS | 0.0000 | 0.0000 |
| VDD, total | 59.4776 | -0.5022 |
| VSS, nmos source | 0.5147 | -59.4505 |
| VSS, nmos bulk | 0.2249 | -0.2640 |
| VSS, capacitor to A | 1.4096 | -1.4096 |
| VSS, capacitor to Y | -1.1869 | 1.1869 |
| VSS, total | 0.9623 | -59.9373 |
| A, nmos gate | -2.2992 | 2.3008 |
| A, pmos gate | -3.0320 | 3.0295 |
| A, capacitors to VDD, VSS and Y | -6.7638 | 6.7639 |
| A, total (input source) | -12.0951 | 12.0941 |
| Taken by the load | 48.3449 | -48.3453 |

Rebuilt from the stored internal energy, the characteriser's VDD charge is
59.4764 fC on the output rise and -0.5024 fC on the output fall, and its
stored input charge is -12.0948 fC and 12.0941 fC.

The capacitance of pin A is set beside the charge that the kit's model
gives the two gates of INV_X1 over the 0 to 3.3 V swing, plus the
extracted capacitors on A. The gate charge comes from one ngspice run of
the nmos and pmos of the schematic alone, at the sizes of
cells/INV_X1/INV_X1.sp, with their sources and bulks at the rails and each
gate ramped at the FO4 slew. The drains are joined as in the inverter
rather than held at a rail, so that the gate-drain overlap takes its
Miller charge just as the extracted A-to-Y capacitor does. That capacitor
is counted twice, because its two ends swing in opposite directions. The
devices are run with pre_layout=0, as in the extracted netlist. The
model's default of 1 adds its own estimate of fringe and overlap
capacitance, which would be counted twice beside the extracted
capacitors. The schematic's devices on A must match the extracted ones in
kind, W and L.

The parts of the capacitance hand value are given in the table below.

| Part | Capacitance (fF) |
|---|---|
| Gate charge of nmos 0.30 x 0.45 um (2.300 fC) and pmos 0.75 x 0.40 um (3.030 fC) over 3.3 V | 1.615 |
| Extracted, A to VDD | 0.293 |
| Extracted, A to VSS | 0.427 |
| Extracted, A to Y (0.665 fF, counted twice) | 1.330 |
| Total | 3.665 |

The comparison is given in the table below.

| Figure | Characterised | Hand | Ratio | Result |
|---|---|---|---|---|
| Internal energy, output rise (fJ) | 36.734 | 36.738 | 1.000 | pass |
| Internal energy, output fall (fJ) | -1.658 | -1.657 | 1.000 | pass |
| Capacitance of A, rise (fF) | 3.665 | 3.665 | 1.000 | pass |
| Capacitance of A, fall (fF) | 3.665 | 3.665 | 1.000 | pass |

Both hand values are second simulations of the elements that the
characteriser drives, so they check the characteriser's booking (the
source it integrates, its window, its signs, the load and leakage it takes
off, the edge and the grid point it stores) and the elements counted on
the pin, not the model. The capacitances agree to the printed 0.001 fF,
because the gate charge of a charge-conserving model depends only on the
terminal voltages at the two ends of the swing. The two energies differ in
sign, so a swap of the edges fails, and a doubled energy of either edge
lies outside the factor. The rise and fall capacitances of A are equal as
printed, so a swap of those cannot show.

Until commit 2d42827 the energy's hand value came from the supply study's
bench, which drives A from the same ramp but loads Y with four INV_X1
inputs, and the falling output missed at -1.658 fJ against -1.080 fJ (1.54
times, in the run at commit 915c968 on the store built at commit
b66460c). The same split run with those four inputs, each driving four more
on a supply of its own, in place of the capacitor is printed beside the
comparison and not gated. It gives 37.172 fJ on the rise (0.988) and
-1.093 fJ on the fall (1.517). Both loads book the same charges to the same
sources. Every VDD element carries the same charge to 0.0001 fC except the
pmos source, which returns 0.6284 fC to VDD on the output fall with the
four inputs against 0.7996 fC with the capacitor. That current flows
through the pmos while the input ramps and depends on the shape of the
output's fall, which the four real inputs and a capacitor of the same
charge over the swing give differently. The falling output's net VDD
charge is only -0.5022 fC, the charge that A couples into VDD less the
charges that the pmos and the output's capacitance draw, so the 0.171 fC
shift moves it by a third. The miss therefore came from the load, not from
the booking, and the hand value now takes the characteriser's capacitor.

The figures were made by `make hand-comparison` at commit 2d42827 in five
ngspice runs, four of the split bench and one of the gate charge, on the
store that `make library CHAR_JOBS=2` built at commit 5f8609e, whose
characteriser sources are those of 2d42827.

### 5.2 Effective Resistance

The sizing study sizes every network by its effective resistance
(Atvorn Sizing Study, section 5). atvorn/study/reff_hand.py, which `make
hand-comparison` runs after the energy and capacitance comparison, checks
that figure for INV_X1 at tt (3.3 V) at the sizes of the sizing table's
choice (Wn 0.3 um, Wp 0.75 um, L 0.45 um nmos and 0.40 um pmos), the
same as the extracted INV_X1. R_eff is the average V/I of the path over
the output's move from its rail to VDD/2 into a 10 fF capacitor, which
gives 14676.2 ohm for the nmos and 13613.5 ohm for the pmos.

The first hand value is the RC model of the thesis "Flow for Generation
and Characterisation of Standard-Cell Libraries for Ultra-Low-Power
Applications", section 2.3.1, as its equation 2.21 writes it, t_p = R C.
R is taken as t_p / C, with t_p the characterised INV_X1 delay at the
FO4 point of drive 1 (253.7 ps on the output fall for the nmos, 256.3 ps
on the output rise for the pmos). C is the total capacitance at Y, the
FO4 load and the cell's own part from the extracted INV_X1, as listed
below.

| Part of C at Y | Capacitance (fF) |
|---|---|
| FO4 load, load[3] | 14.650 |
| Extracted, Y to A (counted twice) | 1.330 |
| Extracted, Y to VDD | 0.253 |
| Extracted, Y to VSS | 0.360 |
| nmos junction, area | 0.088 |
| nmos junction, sidewall | 0.031 |
| pmos junction, area | 0.206 |
| pmos junction, sidewall | 0.093 |
| Total | 17.010 |

The total is that of the unrounded parts. The junctions are taken at
zero bias with the kit's area and sidewall figures, which overstates
them. R_eff must agree with R = t_p / C within a factor of 1.5, and an
unlisted miss makes the module exit non-zero (section 5.3). The same comparison with t_p = 0.69
R C is printed and not gated, because 0.69 is the 50 % point of a step
into an RC while the FO4 delay is measured with an input slew of 371.0
ps.

The second hand value is a separate DC sweep of each device alone at
|Vgs| = VDD with its drawn diffusion figures, |Vds| running from VDD down
to VDD/2 in 100 steps. Its average V/I is 14645.7 ohm for the nmos and
13593.8 ohm for the pmos. R_eff x W of each device must agree with the
sweep's within a factor of 1.03, since both see the same channel over the
same swing. The two agree to 0.2 %.

The rows are given in the table below.

| Figure | Of | Measured | Hand | Ratio | Result |
|---|---|---|---|---|---|
| R_eff against t_p = R C (kohm) | fall, nmos | 14.676 | 14.912 | 0.984 | pass |
| R_eff against t_p = R C (kohm) | rise, pmos | 13.614 | 15.067 | 0.904 | pass |
| R_eff x W against the DC sweep (kohm um) | nmos | 4.403 | 4.394 | 1.002 | pass |
| R_eff x W against the DC sweep (kohm um) | pmos | 10.210 | 10.195 | 1.001 | pass |
| R_eff against t_p = 0.69 R C (kohm) | fall, nmos | 14.676 | 21.611 | 0.679 | not gated |
| R_eff against t_p = 0.69 R C (kohm) | rise, pmos | 13.614 | 21.837 | 0.623 | not gated |

The nmos and pmos values against t_p = R C would pass either way round,
so a swap of the two devices cannot show in those rows. It shows against
the DC sweep, where the pmos R_eff x W over the nmos sweep gives 2.324
and the nmos R_eff x W over the pmos sweep gives 0.432. A swap of the two
R_eff values alone, each kept with its own W, moves the rows to 0.93 and
1.08, outside the factor of 1.03 (those two ratios are worked from the
figures above, not from a run). The figures of the table came from
`make hand-comparison` at commit 9ced300 on the store built at commit
b66460c, with the factor of 1.03, in four ngspice runs (two of R_eff and
two of the DC sweep), with no miss. The run at commit 2d42827 on the store
of section 5.1 gave the same figures. The factor was 1.25 until the review
of the sizing study found it too loose to show a swap of the R_eff values
alone.

### 5.3 Misses and the Pending List

Each hand comparison gives every gated row a key under its own prefix and
exits with status 1 on a miss unless signoff/pending holds a row of
exactly that key with its reason. A row under the comparison's prefix
whose comparison now agrees, or that names no row of the comparison, also
fails, so that the row is removed. A listed miss therefore never fails
`make hand-comparison`, and an unlisted one always does. The command
prints every listed miss with the reason from the file, every unlisted
miss and every stale row. `make hand-comparison` runs both comparisons and
fails when either fails.

The keys of the gated rows are given in the table below. The t_p = 0.69 R
C rows and the rows with four INV_X1 inputs as load are printed without a
key and are never misses.

| Comparison | Prefix | Rows |
|---|---|---|
| Internal energy and pin capacitance (section 5.1) | hand:char | energy:rise, energy:fall, capacitance:rise, capacitance:fall |
| Effective resistance (section 5.2) | hand:reff | rc:fall, rc:rise, dc:nmos, dc:pmos |

The pending file is read strictly. Lines that start with '#' and blank
lines are skipped, and every other line is a key of words joined by
colons, then white space and the reason. A line without a reason, a
repeated key, a key of another form and a missing file stop the
comparison with an error. signoff reads the same file and takes the keys
that start with its configuration's name (atvorn) as its own, so no hand
comparison's prefix may start with that name.

## 6. Run Time

CI runs the characteriser and the Liberty writer as its stage
`characterise`, with as many workers as the machine gives it. The stage
times below are from the CI runs of clean clones of commit de89109 on
2026-12-20, which doc/ci_times.md gives in full.

| Machine | ngspice runs | Characteriser (s) | Stage (s) | Budget on 2 cores |
|---|---|---|---|---|
| 8 cores | 1,020 | 63 | 69 | |
| 2 cores (taskset -c 0,1) | 1,020 | 233 | 242 | 8 min |
