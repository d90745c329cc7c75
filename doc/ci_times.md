# Atvorn CI Stage Times

.ci/run prints the time of each stage, and the budget of the architecture
(section 12) is kept per stage on two cores. The table below gives two runs
of `bash .ci/run` with an empty HOME and CI=true on 2026-12-20, both on
clean clones of commit f95edec with nothing else running on the machine:
one with all 8 cores, and one pinned to two of them with `taskset -c 0,1`,
run one after the other. Both build five cells (INV_X1, NAND2_X1, NOR2_X1,
TAP and FILL) at the sizes of spec/sizing.toml in the 18-track row, the
block of doc/block.md, the Liberty files of both corners and the seven
release 0.2 routing cases. Both passed 2,055 tests with 3 listed misses and
ended with SIGNOFF PASS.

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| install (system packages present) | 0 | 1 | 3 min with the build |
| venv (pip install into .venv) | 24 | 24 | 3 min with the build |
| library (`make cells`, 5 cells, all views) | 1 | 1 | 3 min with the install |
| block (`make block`, synthesis to merged GDS) | 11 | 17 | 5 min |
| supply (bisection, 50 mV sweep, hand comparison, 725 runs in sessions) | 79 | 128 | 3 min |
| sizing (extraction of three cells, recheck of the chosen L step and its neighbour, 64 ngspice runs) | 49 | 137 | from the margin |
| characterise (extraction, 1,020 ngspice runs, Liberty, both hand comparisons) | 34 | 139 | 8 min |
| test (routing cases, pytest, signoff run, own checks) | 155 | 172 | 2 min pytest, 22 min signoff |
| whole run (sum of the stages that .ci/run prints) | 353 | 619 | 60 min |

Within the test stage, pytest took 102 s and 78 s, the signoff run (five
faults, routed block, FO4 spec rows, liberty and arcs) 38 s and 76 s, and
the own checks (rings, drain spacing, connectivity with the cases' lvs) 7 s
and 9 s. The sizing stage has no budget of its own in the architecture and
is taken from the margin of 20 min.

The supply stage is still over two thirds of its budget (120 s) on two
cores, and signoff/pending lists that with the figures. Since commit
929573f the study loads each FO4 chain once into an ngspice session and
runs every supply point in a forked copy of it (Atvorn Simulation Layer,
section 5), because loading the hv models took 39 % of every batch run.
The runs before and after the change are compared below, on the same
day. The first two rows are the clean-clone CI runs named in each row,
the last two are `make supply` runs pinned to cores 6 and 7 while other
work loaded cores 0 to 5.

| Sources | Runs | Supply stage, 2 cores (s) |
|---|---|---|
| b2d1f49, batch runs (clean-clone CI) | 634 | 190 |
| f95edec, sessions (clean-clone CI) | 725 orders, 17 sessions, 87 repeats | 128 |
| a82c26e, batch runs (`make supply`, shared machine) | 634 | 242 |
| 3ad9fa4, sessions (`make supply`, shared machine) | not kept | 145 and 142 |

A session run counts each DC sweep apart from its transient, so it makes
more runs than the batch study for the same points. Of the time left, the
transients whose window is doubled because the outputs have not settled
take about 40 %. They are part of the method of the supply study
(architecture, section 7.1), and no shortcut was found that keeps the
figures equal.

Times on this machine move by a third or more during a day. In the pinned
runs of that day the supply stage took between 100 s and 145 s with
sessions and between 212 s and 242 s with batch runs. `make
row-height`, `make sizing` and `make study` are studies and are not part
of CI.
