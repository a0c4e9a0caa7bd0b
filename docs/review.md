# The project's review table

Each finding R1..R9 of the design review of the architecture (revision 1, "Design review of
the architecture"), with the test or run that now shows it in this project, or the row of
signoff/pending that keeps it open. Updated by each issue.

| # | finding | state here | shown by, or kept open by |
|---|---|---|---|
| R1 | the macro's LVS compared the tiler with itself | open for the macro. The one tiled layout so far, rfs_plain_array_2x2, is compared by signoff lvs with a CDL written by hand in cells/rfs_plain_array_2x2/, apart from rfslices/tiler.py | `signoff run signoff/rfslices.toml` lvs item rfs_plain_array_2x2 (56 devices, 20 ports); open: brief:macro:rfs_rf16x8_dice, brief:fault:read_port_swap |
| R2 | RE gated the read word lines | open: no periphery slice exists yet | brief:cell:rfs_predec24_1, brief:cell:rfs_read_port_1, brief:macro:rfs_rf16x8_dice |
| R3 | one write bit line served both nodes of a sensitive pair | each column has four write lines on their own Metal2 tracks (WBLa, WBLc, WBLBb, WBLBd) beside RBL and RBLB. rfs_dice_bit connects each through its own access NMOS to one node: X1-WBLa, X3-WBLc, X2-WBLBb, X4-WBLBd, and its layout matches that CDL (MA1..MA4); rfs_plain_bit carries WBLc and WBLBd through. The SET cases on the write lines, driven by the extracted write driver, are not built yet | `signoff run signoff/rfslices.toml` lvs item rfs_dice_bit (20 devices, 11 ports match) and rfs_dice_array_2x2 (two words share each write line, one node a word); tests/test_template.py (two lines on one track fail); open: brief:cell:rfs_write_driver_1, brief:set:study |
| R4 | a strike in the write control could write a wrong word | open | brief:cell:rfs_wen_cg_1, brief:set:study |
| R5 | the SET bench could not tell a failed write from a flip | open | brief:set:study, brief:fault:dice_cut_wire |
| R6 | the run budgets did not add up | .ci/run prints each stage's time, the ngspice runs of the project's stages and those signoff recorded, and signoff's seconds per check. Timed once on two cores (see below) | .ci/run; the run recorded below |
| R7 | the macro's timing cannot be simulated on the full netlist in CI | open | brief:macro:rfs_rf16x8_dice |
| R8 | the locked area goal compared unlike things | the goal rfs_rf16x8_dice.area_um2 <= 7,571 um2 stands in the locked signoff/rfslices.limits.toml; it is unmeasured until the macro exists | rfslices:goals:rfs_rf16x8_dice.area_um2, brief:comparison |
| R9 | the periphery did not fit the floorplan's rows | open: the periphery slices and the macro's floorplan are not drawn yet | brief:cell:rfs_read_port_1, brief:macro:rfs_rf16x8_dice |

Below the bar:

| finding | state here | shown by, or kept open by |
|---|---|---|
| the tiler accepts 4, 8, 12 or 16 words and 1 to 32 bits | rfslices/tiler.py refuses any other count | tests/test_tiler.py |
| make_tracks.tcl of the ORFS platform swaps the Metal2 and Metal3 pitches | the slices' pins lie on sg13g2_tech.lef's pitches (Metal2 0.48 um, Metal3 0.42 um); the block is not built | brief:routed |
| tap_removed is caught by LU.a of the extra rules; the interval is sized by LU.a and checked against LU.b | the interval (4 columns) and its arithmetic for both rules are in docs/template.md | tests/test_taps.py; open: brief:fault:tap_removed |

## R6: CI on two cores

Run: `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, at commit 8836ea4
(the template, rfs_plain_bit, rfs_tap_edge and rfs_plain_array_2x2), on this 8-core machine
limited to two cores.

| stage | time (s) |
|---|---|
| install (venv, pytest) | 10 |
| test (`make test`, 185 tests) | 2 |
| views (`make -j2 views`) | 5 |
| signoff (`make signoff`: drc 29 s, abutment 32 s, lvs 3 s, pex 3 s, checks run in parallel) | 34 |
| whole run (wall clock) | 51 |

ngspice runs: none (no bench exists yet), 0 core-minutes of simulation. The same run on all
8 cores took 32 s.

Run: `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, at commit ac2d45d
(adds rfs_dice_bit, rfs_dice_array_2x2 and the spacing_dice_bit bench).

| stage | time (s) |
|---|---|
| install (venv, pytest) | 11 |
| test (`make test`, 198 tests) | 5 |
| views (`make -j2 views`) | 4 |
| signoff (`make signoff`: drc 28 s, abutment 40 s, spec 28 s with the spacing bench at three corners, lvs 4 s, pex 4 s; checks run in parallel) | 41 |
| whole run (wall clock) | 61 |

ngspice runs: none in CI (the spacing bench measures the layout, it simulates nothing), 0
core-minutes of simulation.
