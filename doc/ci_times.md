# Atvorn CI Stage Times

.ci/run prints the time of each stage, and the budget of the architecture
(section 12) is kept per stage on two cores. The table below gives one run
of `bash .ci/run` on a clean clone of commit 395c56f with an empty HOME, on
2026-12-19, pinned to two of the machine's 8 cores with `taskset -c 0,1`.
It builds five cells (INV_X1, NAND2_X1, NOR2_X1, TAP and FILL) in the
18-track row, the block of doc/block.md and the seven release 0.2 routing
cases.

| Stage | 2 cores (s) | Budget on 2 cores |
|---|---|---|
| install (system packages present) | 0 | 3 min with the build |
| venv (pip install into .venv) | 11 | 3 min with the build |
| library (`make cells`, 5 cells, all views) | 1 | 3 min with the install |
| block (`make block`, synthesis to merged GDS) | 11 | 5 min |
| routing cases and pytest | 30 | 2 min |
| signoff run (with five faults and the routed block) | 40 | 22 min |
| own checks (rings, drain spacing, connectivity with the cases' lvs) | 50 | part of the margin |
| whole run (sum of the stages) | 143 | 60 min |

Characterisation is not built yet, so its stage does not appear. Within
signoff, drc took 21 s, abutment 27 s, routed 28 s, logic 29 s and faults
10 s, and these checks ran in parallel. The ring check on the block takes
most of the own checks' time (48 s when run alone, unpinned, on the same
day). `make row-height` is a study and is not part of CI.
