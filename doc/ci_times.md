# Atvorn CI Stage Times

.ci/run prints the time of each stage, and the budget of the architecture
(section 12) is kept per stage on two cores. The table below gives two runs
of `bash .ci/run` on a clean clone of commit 2df18dd with an empty HOME, on
2026-12-19. The first run used all 8 cores of the machine, and the second was
pinned to two of them with `taskset -c 0,1`.

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| install (system packages present) | 0 | 0 | 3 min with the build |
| venv (pip install into .venv) | 20 | 17 | 3 min with the build |
| library (3 cells, all views) | 1 | 1 | 3 min with the install |
| pytest | 2 | 2 | 2 min |
| signoff run | 7 | 18 | 22 min |
| whole run (wall clock) | 31 | 40 | 60 min |

Characterisation and the block are not built yet, so their stages do not
appear. Within signoff on two cores, drc took 17 s and abutment 18 s, which
matches the single-cell figures that the budget was based on.
