# Atvorn CI Stage Times

.ci/run prints the time of each stage, and the budget of the architecture
(section 12) is kept per stage on two cores. The table below gives two runs
of `bash .ci/run` with an empty HOME on 2026-12-20, both on clean clones of
commit 5582954: one with all 8 cores of the machine, and one pinned to two
of them with `taskset -c 0,1`. Both build five cells (INV_X1, NAND2_X1,
NOR2_X1, TAP and FILL) in the 18-track row, the block of doc/block.md, the
Liberty files of both corners and the seven release 0.2 routing cases.

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| install (system packages present) | 0 | 0 | 3 min with the build |
| venv (pip install into .venv) | 37 | 26 | 3 min with the build |
| library (`make cells`, 5 cells, all views) | 1 | 1 | 3 min with the install |
| block (`make block`, synthesis to merged GDS) | 15 | 15 | 5 min |
| supply (bisection, 50 mV sweep, hand comparison) | 167 | 191 | 3 min |
| characterise (extraction, 1,020 ngspice runs, Liberty, hand comparison) | 41 | 163 | 8 min |
| routing cases and pytest | 47 | 57 | 2 min |
| signoff run (five faults, routed block, FO4 spec rows, liberty and arcs) | 45 | 104 | 22 min |
| own checks (rings, drain spacing, connectivity with the cases' lvs) | 7 | 9 | part of the margin |
| whole run (sum of the stages) | 366 | 574 | 60 min |

The supply stage is over its budget on two cores, and signoff/pending lists
that. It runs at most three ngspice workers, so 8 cores shorten it little.
The characteriser alone took 36 s on 8 workers and 156 s on two, and it
prints its run count per corner. Within signoff on two cores, the spec
check (the FO4 bench at both corners) took 75 s and the routed check 61 s.
A run of a clean clone of commit b997c68 pinned to two cores on the same
day took 115 s in the characteriser, so its time varies by about a third
between runs on this machine. `make row-height` and `make study` are
studies and are not part of CI.
