# CI run times

## 1. Two cores

The budget of the specification is counted for a machine of two cores as well as for this
one of eight. Each run below is `taskset -c 0,1 bash .ci/run` on a clean clone with an empty
HOME, on this 8-core machine limited to two cores.

The first run was made at commit 8836ea4 (the template, rfs_plain_bit, rfs_tap_edge and
rfs_plain_array_2x2). Its stage times are these.

| stage | time (s) |
|---|---|
| install (venv, pytest) | 10 |
| test (`make test`, 185 tests) | 2 |
| views (`make -j2 views`) | 5 |
| signoff (drc 29 s, abutment 32 s, lvs 3 s, pex 3 s; checks run in parallel) | 34 |
| whole run (wall clock) | 51 |

No bench existed, so no ngspice run was made. The same run on all 8 cores took 32 s.

The second run was made at commit ac2d45d (adds rfs_dice_bit, rfs_dice_array_2x2 and the
spacing_dice_bit bench). Its stage times are these.

| stage | time (s) |
|---|---|
| install (venv, pytest) | 11 |
| test (`make test`, 198 tests) | 5 |
| views (`make -j2 views`) | 4 |
| signoff (drc 28 s, abutment 40 s, spec 28 s with the spacing bench at three corners, lvs 4 s, pex 4 s) | 41 |
| whole run (wall clock) | 61 |

The spacing bench measures the layout and simulates nothing, so that run made no ngspice
run either.

## 2. The demonstration block

`make` now runs the ORFS flow of the demonstration block before sign-off. In the run that
doc/block.md names (`make BLOCK_CORES=4 CHAR_JOBS=4` on this 8-core machine, the flow given 4
cores), the flow's six stages took 71 s together, and the whole `make`, with the Liberty
already built, took 195 s of wall clock. `make test` took 104 s for 312 tests in the same
session. The flow was not timed on 8 cores, and `taskset -c 0,1 bash .ci/run` was not run
for this change, so its two-core time is not recorded here yet.
