# Atvorn CI Stage Times

.ci/run prints the time of each stage, and the budget of the architecture
(section 12) is kept per stage on two cores. The table below gives two runs
of `bash .ci/run` on clean clones of commit 5730213 with an empty HOME, on
2026-12-19. The first used all 8 cores of the machine, and the second was
pinned to two of them with `taskset -c 0,1`. Both build five cells
(INV_X1, NAND2_X1, NOR2_X1, TAP and FILL) in the 18-track row, the block of
doc/block.md and the seven release 0.2 routing cases.

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| install (system packages present) | 0 | 0 | 3 min with the build |
| venv (pip install into .venv) | 15 | 14 | 3 min with the build |
| library (`make cells`, 5 cells, all views) | 1 | 0 | 3 min with the install |
| block (`make block`, synthesis to merged GDS) | 9 | 12 | 5 min |
| routing cases and pytest | 33 | 32 | 2 min |
| signoff run (with five faults and the routed block) | 20 | 41 | 22 min |
| own checks (rings, drain spacing, connectivity with the cases' lvs) | 5 | 6 | part of the margin |
| whole run (sum of the stages) | 83 | 105 | 60 min |

Characterisation is not built yet, so its stage does not appear. Within
signoff on two cores, drc took 17 s, routed 27 s, logic 29 s, abutment
30 s and faults 11 s, and these checks ran in parallel. `make row-height`
is a study and is not part of CI.
