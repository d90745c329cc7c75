# Atvorn CI Stage Times

.ci/run prints the time of each stage, and the budget of the architecture
(section 12) is kept per stage on two cores. The table below gives two runs
of `bash .ci/run` with an empty HOME and CI=true on 2026-12-20, both on
clean clones of commit b2d1f49: one with all 8 cores of the machine, and one
pinned to two of them with `taskset -c 0,1`, run one after the other. Both
build five cells (INV_X1, NAND2_X1, NOR2_X1, TAP and FILL) at the sizes of
spec/sizing.toml in the 18-track row, the block of doc/block.md, the
Liberty files of both corners and the seven release 0.2 routing cases, and
both ended with SIGNOFF PASS.

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| install (system packages present) | 0 | 0 | 3 min with the build |
| venv (pip install into .venv) | 22 | 21 | 3 min with the build |
| library (`make cells`, 5 cells, all views) | 1 | 1 | 3 min with the install |
| block (`make block`, synthesis to merged GDS) | 11 | 15 | 5 min |
| supply (bisection, 50 mV sweep, hand comparison, 634 ngspice runs) | 157 | 190 | 3 min |
| sizing (extraction of three cells, recheck of the chosen L step and its neighbour, 64 ngspice runs) | 83 | 149 | from the margin |
| characterise (extraction, 1,020 ngspice runs, Liberty, both hand comparisons) | 41 | 100 | 8 min |
| routing cases and pytest | 83 | 73 | 2 min |
| signoff run (five faults, routed block, FO4 spec rows, liberty and arcs) | 30 | 65 | 22 min |
| own checks (rings, drain spacing, connectivity with the cases' lvs) | 6 | 6 | part of the margin |
| whole run (sum of the stages that .ci/run prints) | 445 | 630 | 60 min |

The sizing stage has no budget of its own in the architecture and is
taken from the margin of 20 min. The runs at de89109 below, on the cells
before the sizing study, took 525 s and 990 s in all.

| Stage | 8 cores (s) | 2 cores (s) |
|---|---|---|
| venv | 37 | 38 |
| block | 21 | 24 |
| supply (641 ngspice runs) | 240 | 393 |
| characterise | 69 | 242 |
| routing cases and pytest | 82 | 110 |
| signoff run | 56 | 154 |
| own checks | 12 | 15 |

The supply stage is over its budget on two cores, and signoff/pending lists
that. It runs at most three ngspice workers, so 8 cores shorten it little.

Times on this machine move by a third or more during a day. The same
pinned stages at commit 5582954 took 191 s (supply), 163 s (characterise)
and 104 s (signoff) earlier on 2026-12-20. To compare the supply study
before and after the shared simulation layer, both versions were run with
`python -m atvorn.study.supply --ci --jobs 3`, pinned to two cores, one
after the other on the same extracted netlists. The results are given in
the table below.

| Sources | ngspice runs | Time (s) |
|---|---|---|
| e352850, own runner and bench | 603 | 313 |
| de89109, shared layer | 641 | 353 |

The shared layer's study makes 38 more runs, because a point now starts its
window ladder from its own bisection's record alone, and its DC sweep costs
about 0.4 s per stage of a point at low supply. The older study's run count
depends on the order in which its workers finish (612 runs in another run of
e352850 on the same day), while the new one made 641 runs in every run.
`make row-height` and `make study` are studies and are not part of CI.
