# Atvorn CI Stage Times

.ci/run prints the time of each stage, and the budget of the architecture
(section 12) is kept per stage on two cores. The table below gives one run
of `bash .ci/run` on a clean clone of commit 515e23e with an empty HOME, on
2026-12-19, pinned to two of the machine's 8 cores with `taskset -c 0,1`.
It builds five cells (INV_X1, NAND2_X1, NOR2_X1, TAP and FILL) in the
18-track row and the seven release 0.2 routing cases.

| Stage | 2 cores (s) | Budget on 2 cores |
|---|---|---|
| install (system packages present) | 0 | 3 min with the build |
| venv (pip install into .venv) | 18 | 3 min with the build |
| library (5 cells, all views) | 1 | 3 min with the install |
| routing cases and pytest | 31 | 2 min |
| signoff run (with five faults) | 31 | 22 min |
| own checks (rings, drain spacing, connectivity with the cases' lvs) | 5 | part of the margin |
| whole run (sum of the stages) | 92 | 60 min |

Characterisation and the block are not built yet, so their stages do not
appear. Within signoff, drc took 14 s, abutment 19 s, logic 16 s and faults
12 s, and these checks ran in parallel. `make row-height` is a study and is
not part of CI.
