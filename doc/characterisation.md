# Atvorn Characterisation

The timing and power views of Atvorn are made by the project's own
characteriser, atvorn.char, from the netlists that `signoff extract` writes.
It runs plain ngspice decks with the kit's `.spiceinit` and
`cornerMOShv.lib` at each corner of the locked limits (tt at 3.30 V and
25 C, ss at 2.97 V and 125 C). Every ngspice run has one thread and runs in
the folder of its worker, and the number of workers is a setting that
defaults to the machine's cores. The results are stored in `build/char` as
JSON, and the Liberty writer reads only those files, so Liberty can be
written again without simulating.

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

A run that fails, a measure that ngspice reports as failed or does not
print, and a value that cannot be read stop the characteriser with the
name of the deck. Leakage is a plain DC operating point per input state
until the leakage state check is built. cell_leakage_power is the leakiest
state. max_transition and max_capacitance of every pin are the largest
slew and load of the index.

## 2. Template

The slew and load index are derived at each corner by the testbenches in
`benches/` and are described, with the bench results, in the Atvorn
Characterisation Template. Each axis has seven points. At tt the slew runs
from 134.4 ps to 937.9 ps and the load from 5.142 fF (one INV_X1 input) to
82.27 fF. At ss they run from 204.5 ps to 1436 ps and from 4.985 fF to
79.76 fF. The FO4 point of drive 1 (279.1 ps and 20.57 fF at tt) is a grid
point, and the Verilog models take their specify delays from the tt tables
there.

## 3. Results

The figures below are from the tables at the FO4 point of drive 1 at each
corner, written by `make characterise` on 2026-12-20 with the characteriser
sources of commit 0290c6e. Each delay is the slowest arc to that output
edge, and the mean leakage is over the input states.

| Cell | Corner | Delay, output rise (ps) | Delay, output fall (ps) | Leakage, leakiest state (pW) | Leakage, mean (pW) | Pin capacitance (fF) |
|---|---|---|---|---|---|---|
| INV_X1 | tt | 194.8 | 192.3 | 0.661 | 0.451 | A 5.14 |
| NAND2_X1 | tt | 225.0 | 163.7 | 1.32 | 0.558 | A 7.03, B 6.23 |
| NOR2_X1 | tt | 189.1 | 237.1 | 1.32 | 0.830 | A 6.67, B 7.48 |
| INV_X1 | ss | 294.9 | 289.5 | 85.4 | 51.3 | A 4.99 |
| NAND2_X1 | ss | 341.6 | 260.0 | 171 | 60.4 | A 6.81, B 6.00 |
| NOR2_X1 | ss | 290.9 | 353.4 | 230 | 133 | A 6.43, B 7.25 |

The delays are longer than the FO4 testbench's of the specification,
because the FO4 testbench drives each cell from a copy at a fanout of one,
whose edge is about half the FO4 slew of the index.

Both corners took 1,020 ngspice runs, of which 10 per corner set the index,
10 measure the leakage states and 490 fill the tables.

## 4. Sign-off

`signoff run` names both Liberty files in its corners. Its liberty check
reads them with OpenSTA and Yosys, and holds each specify delay of the
Verilog models to its table. Its arcs check simulates the tables again at
one grid point of every arc, and the leakage states, pin capacitances and
rise plus fall energy of every pin. In a run of `signoff run
signoff/atvorn.toml --only liberty,arcs,rebuilt` on 2026-12-20 all 78 arc
items and all 54 liberty items passed, and [[rebuilt]] found the committed
Liberty files equal to the rebuilt ones.
