# Atvorn CI Stage Times

.ci/run prints the time of each stage, and the budget of the architecture
(section 12) is kept per stage on two cores. The table below gives two runs
of `bash .ci/run` with an empty HOME on 2026-12-19: one on a clean clone of
commit 5c51630 with all 8 cores of the machine, and one on a clean clone of
commit 6f0cbed pinned to two of them with `taskset -c 0,1`. The two commits
differ only in documents and in one row of signoff/pending. Both build five
cells (INV_X1, NAND2_X1, NOR2_X1, TAP and FILL) in the 18-track row, the
block of doc/block.md and the seven release 0.2 routing cases.

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| install (system packages present) | 1 | 0 | 3 min with the build |
| venv (pip install into .venv) | 19 | 13 | 3 min with the build |
| library (`make cells`, 5 cells, all views) | 1 | 1 | 3 min with the install |
| block (`make block`, synthesis to merged GDS) | 12 | 11 | 5 min |
| supply (bisection, 50 mV sweep, hand comparison) | 186 | 212 | 3 min |
| routing cases and pytest | 40 | 35 | 2 min |
| signoff run (five faults, routed block, FO4 spec rows) | 32 | 73 | 22 min |
| own checks (rings, drain spacing, connectivity with the cases' lvs) | 8 | 7 | part of the margin |
| whole run (sum of the stages) | 299 | 352 | 60 min |

The supply stage is over its budget on two cores, and signoff/pending lists
that. It runs at most three ngspice workers, so 8 cores shorten it little.
Characterisation is not built yet, so its stage does not appear. Within
signoff on two cores, the spec check (the FO4 bench at both corners)
took 45 s. `make row-height` and `make study` are studies and are not part
of CI.
