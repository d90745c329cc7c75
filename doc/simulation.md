# Atvorn Simulation Layer

Every ngspice run of the project is started by the package `atvorn.spice`.
The signoff FO4 bench (`atvorn.bench.fo4`), the supply study
(`atvorn.study.supply`), the characteriser (`atvorn.char`) and the studies
that come later build their decks on it and read their results through it.
The layer knows the kit, the corners and how a run is judged complete. It
knows nothing of delays, energies or working supplies, which stay with the
bench that measures them.

## 1 Modules

The layer and the two small modules beside it are listed in the table below.

| Module | Contents |
|---|---|
| `atvorn/spice/kit.py` | kit paths, the corners of the locked limits file, the deck header |
| `atvorn/spice/pool.py` | tasks, the worker pool with one run folder per worker, where every batch run of ngspice is started |
| `atvorn/spice/session.py` | sessions that hold libngspice with one circuit loaded and run each order in a forked copy of it, exact number expressions and the reader of printed vectors |
| `atvorn/spice/wave.py` | crossings, settling times and trapezoid integrals of sampled traces |
| `atvorn/spice/read.py` | strict readers of printed values, of `wrdata` tables and of the run log |
| `atvorn/spice/extracted.py` | reader of the netlists that `signoff extract` writes, instance lines |
| `atvorn/spice/fo4.py` | the FO4 chain builder |
| `atvorn/logic.py` | parser and evaluator of a cell's Boolean function, sensitised inputs |
| `atvorn/library.py` | the library's cell list, read from signoff/atvorn.toml |
| `atvorn/pending.py` | reader of signoff/pending and the gate of every hand comparison on it |

The packages stand on the layer as shown below. No module of `atvorn.spice`
imports from `bench`, `study`, `char`, `views` or `cli`, and `char` no longer
imports `cli`.

| Package | Imports |
|---|---|
| `atvorn.spice` | `atvorn`, `atvorn.logic`, `atvorn.netlist` |
| `atvorn.logic` | nothing of the project |
| `atvorn.bench` | `atvorn.spice`, `atvorn.logic`, `atvorn.netlist` |
| `atvorn.study.supply` | `atvorn.spice`, `atvorn.logic`, `atvorn.netlist`, `atvorn.runs`, `atvorn.pending` |
| `atvorn.char` | `atvorn.spice`, `atvorn.logic`, `atvorn.library`, `atvorn.netlist` |
| `atvorn.char.hand` | as `atvorn.char`, and `atvorn.runs` and `atvorn.pending`. No module of `atvorn.char` imports a study |
| `atvorn.views` | `atvorn.logic`, `atvorn.netlist` |
| `atvorn.cli` | `atvorn.library`, `atvorn.layout`, `atvorn.views` |

Inside `atvorn.char`, `index.py` takes its corners from `atvorn.spice.kit`
and no longer imports `characterise.py`, so the two modules form no circle.

## 2 Corners and Deck Header

The corners are read from the `[[corner]]` tables of
signoff/atvorn.limits.toml (name, process, vdd, temp) and are never typed
again in the code. The process selects the hv model section of
cornerMOShv.lib (tt to mos_tt, ss to mos_ss), and any other process is
refused by name. The header of a deck is the three lines below, where the
supply may be overridden by a study that moves it.

    .lib cornerMOShv.lib mos_tt
    .temp 25
    .param vdd=3.3

Under signoff's `[[bench]]`, signoff supplies its own header file for the
corner (`$SIGNOFF_HEADER`), and the deck includes that file in place of the
three lines. The kit's .spiceinit is copied beside the deck in both cases, so
the OSDI models and the model search path come from the kit alone. Every
deck's control block holds `set num_threads = 1`, and the pool refuses a deck
without it.

## 3 Runs

A task is a deck name, the deck's text, the values it prints, the `wrdata`
files it writes and any further files to place beside it. The pool makes one
folder per worker, each with its own copy of the kit's .spiceinit, and runs
`ngspice -b` there with one OpenMP thread, PDK_ROOT and PDK set and no
standard input. A run writes its log beside the deck. The results of a run
are read as follows, and any failure stops the run with the deck's path in
the message.

| Condition | Result |
|---|---|
| ngspice exits with a non-zero status | failure |
| a log line that starts with "Error", reports a failed measure, "Timestep too small" or "simulation(s) aborted" | failure |
| a requested value is missing, printed twice, not a number or not finite | failure |
| a requested table is missing, shorter than two rows, has a row of the wrong width, an unreadable or non-finite entry | failure |
| every requested value and table present and finite | the values and the tables' columns by vector name |

ngspice exits with 0 after it aborts a transient, and the measures then end
at the abort, so the log is the only sign of it. Every table a task names is
deleted before the run, so a table left by an earlier run is never read.

No run is limited in seconds. A transient is bounded by its own step count
(stop time over the least step) and by ngspice's iteration limits, and a
search is bounded by its count of bisection steps or doublings. A deck that
ends without printing what it promised fails on the missing value. The pool
gives back the results in the order of the tasks, whichever worker finishes
first, and the first failure cancels the tasks not yet started. A study that
runs a sequence of tasks per item (the supply search) hands the pool a
function per item in the same way. The function runs its decks one at a time
through the pool, which lends it a free worker folder for each run, so an
item never holds a folder while it waits and items cannot block each other.
Note that ngspice-45 has no option that bounds the total count of time
points of a transient (`.option itl5` is ignored), so a circuit that
oscillates with an ideal switch can run for a very long time. The cells'
benches hold no such element.

## 4 FO4 Chain

One builder writes the FO4 circuit for every bench that measures a cell in
its own fanout. The cell is used as a one-input stage, with the switching
input and the other inputs tied to VDD or VSS in a sensitised state from
`atvorn.logic`. The stages of one chain are listed in the table below.

| Stage | Input | Output | Supply |
|---|---|---|---|
| shaper, a copy of the cell | in | a | vdd |
| cell under test | a | y | its own source, vdut |
| four loads | y | l1 to l4 | vdd |
| sixteen tails, four on each load | l1 to l4 | t1_1 to t4_4 | vdd |

Side inputs of every stage, the cell under test included, tie to the node
vdd or to ground, so the current of the cell under test's own source is its
supply current alone. Several chains may share one deck, each with its own
node suffix. The builder writes the stages and the vdut source. The input
source on node in is written by the bench, because its timing is the
bench's. The users of the builder are listed in the table below.

| User | Chain | Input source | What is measured |
|---|---|---|---|
| signoff `[[bench]]` fo4 | FO4, one chain per sensitised state in one deck | two edges, at 1 ns and 11 ns, 100 ps ramps | delay, settling, charge of vdut, leakage copies |
| supply study | FO4, one chain per run | one edge at 0, 50 ps ramp, window doubled | levels and crossings from `wrdata` |
| characteriser drive benches | one chain per sensitised state, each in its own run, shaper loaded by the cell and three more copies, the cell on vdd, a capacitor of 1, 4 x drive or 16 x drive unit loads in place of the loads | two edges, at 50 ps and 10 ns, 100 ps ramps | output slew, 10 % to 90 % |
| INV_X1 hand comparison | no shaper, the ramp drives a | one edge at the characterised slew | energy |

The drive bench measures no supply current, so its cell under test stays on
vdd as in the committed deck it replaced. A second ideal source of the same
value changes the solver's time points, and it moved three of the bench's
slews in their fifth digit and with them the index comment of the Liberty
files.

The sensitised states are taken in the cell's input order, with the other
inputs' levels counted up in binary. The first of them sets the stage of
the unit-load bench and, for a drive strength without an inverter, the
FO4 point of the index. The drive benches run every state, so that the
ends of the slew index cover the slower and faster inputs of each cell.

The supply study keeps its 50 ps input ramp so that its published figures
stay as they are. The shaper sits between the ramp and the cell under test in
all FO4 users, so the cell's own input edge differs little between the two
ramps.

## 5 Supply Study Order

Each point of the supply study starts its window ladder at a rung taken from
a fixed rule, so two runs write the same report whatever order the workers
finish in. The bisection of each cell and corner runs its points one after
another, and each point records its least working rung. A point's first rung
comes from the record of its own cell and corner, from the two recorded
supplies nearest to it, extrapolated in the log of the window as before. The
record is closed when the bisection ends. The dense sweep, the supply sweep
and the hand comparison read it and never write it.

The first run of the rising edge of each stage of a point runs a DC sweep of
its source to 0 and to VDD ahead of the transient, in the same ngspice run.
The DC states depend on neither the edge nor the window, so the other runs
of the point leave the sweep out. Each sweep costs about 0.4 s of ngspice
time at low supply, where both operating points need gmin stepping. When any of the nodes a, y, l1 and
t1_1 lies outside 10 % of its rail in either state, the point fails at once
with the DC level as its reason, and no window is doubled for it. A point
that settles today has passed both states as the operating points of its
transients, so the check fails no working point.

The supply study runs its transients and DC sweeps in sessions rather
than as batch decks, because loading the hv models took about 39 % of each
batch run. A session is a Python process that loads libngspice and one FO4
chain once. Every run of that chain is an order to the session, which runs
it in a forked copy of itself, so each run starts from the freshly loaded
chain as a batch deck does. Reusing one loaded circuit across runs is not
equivalent, because near the lowest supply the device currents are close
to ngspice's absolute tolerance and the operating point then depends on the
previous run (NOR2_X1 at tt failed at 0.1595 V that way). The supply and the
input ramp are moved by `alter` to values written as exact expressions of
the doubles that the netlist parser makes of a bench deck's numbers, and
each run checks that the sources hold exactly those values. An order whose
log holds an error line, that writes no log, or whose forked copy ends with
a non-zero status fails like a batch run. A run whose chain, supply, ramp
and commands equal an earlier one takes that run's result. In the runs of `make supply` at
929573f and later, build/study/supply/ci.json was byte for byte the file
written by the batch runs at a82c26e.

## 6 Boolean Functions

A cell's function in cell.toml ("Y = !(A & B)") is parsed once into a tree
over the cell's inputs with the operators ! & ^ | and ?: in that order of
precedence, and with parentheses. The tree is evaluated for the FO4 bench and
the characteriser's arcs, and the Verilog writer and the Liberty writer take
their text from the checked function. Verilog keeps the written form with !
turned into ~, because its precedence is the parser's. Liberty ranks ^ above
&, so its text is written from the tree with every operand that is another
binary operation in parentheses and ?: written out as (S & A1) | (!S & A0).
Both views of INV_X1, NAND2_X1 and NOR2_X1 stay byte for byte as before. A name that is not an input, an unknown operator, an unbalanced
parenthesis or an empty operand is an error that names the cell. Python's
eval is no longer used. Constants 0 and 1 are read for the tie cells.
Storage cells name a state variable in their function, and that reading
comes with DFFR_X1. Its constraint searches judge capture from values that
every run prints, so the strict reader stays as it is.
