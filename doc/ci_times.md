# Atvorn CI Stage Times

.ci/run prints the time of each stage, and the budget of the architecture
(section 12) is kept per stage on two cores. The table below gives two runs
of `bash .ci/run` on a clean clone of commit 06d5721 with an empty HOME, on
2026-12-19, with five cells (INV_X1, NAND2_X1, NOR2_X1, TAP and FILL). The
first run used all 8 cores of the machine, and the second was pinned to two
of them with `taskset -c 0,1`.

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| install (system packages present) | 0 | 0 | 3 min with the build |
| venv (pip install into .venv) | 19 | 17 | 3 min with the build |
| library (5 cells, all views) | 1 | 0 | 3 min with the install |
| pytest | 19 | 16 | 2 min |
| signoff run (with the ring_gap fault) | 13 | 29 | 22 min |
| own checks (guard rings on cells and the abutment array) | 2 | 2 | part of the margin |
| whole run (wall clock) | 56 | 67 | 60 min |

Characterisation and the block are not built yet, so their stages do not
appear. Within signoff on two cores, drc took 14 s, logic 21 s and abutment
26 s, and these checks ran in parallel.
