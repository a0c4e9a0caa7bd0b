..  --------------------------------------------------------------------------
..  design_review.rst    the project's review table
..  --------------------------------------------------------------------------

=====================================
hub-regfile-slices: the review table
=====================================

1. Findings
===========

The findings of the design reviews (R1..R9 on revision 1 of the architecture, S1..S6 on
revision 2, T1..T5 on revision 3, and U1..U4 with V1..V5 on revision 4) are listed below. Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run of this project that covers it.
Where the part is not built yet, the row names the line of signoff/pending that keeps it open.
Severity is high where a single fault reaches a wrong stored word, a missed timing path or
an unsound figure, and medium where a figure measures the wrong thing.

.. list-table:: Findings and where they stand
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - The tiler wrote both the macro's GDS and its CDL, so a swapped read port or a shifted
       column appeared in both and LVS matched.
     - high
     - The CDL of every tiled layout is written by hand (the test arrays) or, for the macro,
       by a netlister that shares nothing with rfslices/tiler.py.
     - lvs of rfs_plain_array_2x2 and rfs_dice_array_2x2 against their hand-written CDL,
       and of rfs_rf16x8_dice against the netlister's; the fault read_port_swap (column 7's
       read port turned by the tiler alone), caught by lvs of rfs_rf16x8_dice; a test in
       tests/test_macro.py asserts that rfslices/netlist.py imports nothing of the package
   * - R2
     - RE gated the read word lines, so the output enabled with the old word still held.
     - high
     - RE reaches only the output stage of the read port; the read predecoders have EN tied
       high.
     - rfs_read_port_1: RE drives only its own inverter and the output stack (lvs against
       the hand-written CDL), and the RE -> DOUT enable arcs pass signoff's arcs check at
       every corner; open: brief:cell:rfs_predec24_1, brief:macro:function
   * - R3
     - One write line served both nodes of a same-value pair, so a strike on it pulled X1 and
       X3 down together in every word of the column.
     - high
     - Four write lines a column, one a node (X1-WBLa, X3-WBLc, X2-WBLBb, X4-WBLBd).
     - lvs of rfs_dice_bit (MA1..MA4) and rfs_dice_array_2x2; tests/test_template.py (two
       lines on one track fail); set_dice_bit strikes each write line (doc/set-study.md);
       open: brief:cell:rfs_write_driver_1 (the lines are driven by inverters of
       sg13g2_inv_2's sizes until then), the tied-lines demonstration in brief:set:study
   * - R4
     - A strike in the write control wrote a wrong word.
     - high
     - A DICE latch in the clock gate and the macro's wrong-word study.
     - open: brief:cell:rfs_wen_cg_1, brief:macro:set
   * - R5
     - The SET bench could not tell a failed write from a flip, and the cut-wire copy left a
       floating gate.
     - high
     - stored_ok printed before the strike, a failed write an error; the cut stub labelled
       and held at VSS by .ic through the operating point (a .nodeset is released there).
     - tests/test_bench_set.py (a write too weak stops the bench); the fault dice_cut_wire,
       caught by lvs; its SET copy dice_cut_wire_set, caught by the row dice_bit_single_let
       while the fixture wrote through stand-in inverters, now stops with a failed write of 0
       through the extracted write driver (open: rfslices:faults:dice_cut_wire_set)
   * - R6
     - The run budgets did not add up, and 8-core minutes were taken for 2-core ones.
     - high
     - Budgets in ngspice core-minutes; .ci/run prints each stage's time and the simulation
       it spent; a two-core run is timed.
     - .ci/run (the SET benches' runs and core-minutes too); doc/ci-timings.md
   * - R7
     - The macro's timing cannot be simulated on the full netlist in CI.
     - high
     - A critical-path netlist cut from the extracted macro, under a models configuration.
     - open: brief:macro:rfs_rf16x8_dice
   * - R8
     - The area goal compared a routed macro with cells before placement.
     - medium
     - The locked goal is 0.75 times the routed kit array's core, 7,571 um2.
     - the goal in signoff/rfslices.limits.toml, met by the drawn macro at 7,295.8 um2
       (goals in the sign-off run of `make -j5` at commit c712091; doc/macro.md, section 4)
   * - R9
     - The periphery did not fit the floorplan's rows.
     - high
     - The read port may be two rows high at the column pitch; the left block is sized by the
       clock gate and predecoders.
     - rfs_read_port_1 is two rows at the column pitch (8.16 x 7.56 um) and passes drc, lvs
       and abutment (rows of 7.56 um); rfs_wl_driver_1 is one row, 13.44 um wide; the
       macro's foot holds the write drivers, the read ports and the predecoder row under the
       columns, with the clock gate under the WL-driver column, and passes drc and lvs
       (doc/macro.md, section 2)
   * - S1
     - WE = 0, WCLK high: a strike on the latch node that holds WE pulses the one gated clock
       and writes the word at WA.
     - high
     - Two gated clocks from the latch's two WE-valued nodes, each enabling one write
       predecoder; a word line needs a line of each.
     - rfs_wen_cg_1 (GCLKA from X1, GCLKB from X3; lvs against the hand-written CDL);
       set_wen_cg: no single strike on any net of the cell raises both gated clocks up to
       2000 fC (row wen_cg_single_strike, doc/set-study.md section 8); open for the macro:
       case:S1 (the predecoders and the wrong-word study)
   * - S2
     - A read of the word being written settles after WCLK falls, and no arc from WCLK or WD
       to DOUT lets static timing see it.
     - high
     - Write-through arcs in Liberty and the specify block.
     - open: case:S2
   * - S3
     - The wrong-word figure counted only unaddressed words and kept the struck word's cells
       as loads, so it could report the bound for a macro that is overwritten.
     - high
     - With WE = 0 any word's change counts; the reachable words are live cells preloaded
       with data opposite to WD.
     - open: case:S3
   * - S4
     - A strike on the flip-flop's single inverted clock opens all four master access devices
       while the slave is open, and a new D is written.
     - high
     - Two separately generated clock copies, two series access NMOS in each path; strikes
       with D equal and opposite to the stored word.
     - set_dice_dff over every internal net, both phases and both D cases (rows
       dice_dff_single_node, dice_dff_pair_flip); the tied-copy run in doc/set-study.md 9.5;
       tests/test_bench_set_dff.py
   * - S5
     - One complement data net feeds both nodes of a same-value pair in the flip-flop and the
       clock gate, so one strike on it flips the latch.
     - high
     - One data stage a latch node; the write driver buffers WD once a gated clock.
     - rfs_wen_cg_1 and rfs_dice_dff_1 (one stage a node, lvs against the hand-written CDL);
       set_wen_cg and set_dice_dff strike every data stage (doc/set-study.md sections 8 and
       9); rfs_write_driver_1 takes one inverted copy of WD for each gated clock's pair of
       lines, and tests/test_write_driver.py checks on its CDL, which lvs ties to the layout,
       that no inner net reaches two lines of a same-value pair
   * - S6
     - Only X1/X3 and X2/X4 were declared sensitive and their spacing was taken over any
       diffusion, while adjacent pairs flip at less charge a node.
     - medium
     - Pair strikes on all six pairs in both values; the spacing of exactly the two
       junctions that each value makes sensitive.
     - set_dice_bit's pair cases and spacing_dice_bit, read together in doc/set-study.md
   * - T1
     - The clock gate's four access NMOS shared one inverted WCLK, so one strike on it wrote
       WE = 1 in a WE = 0 cycle.
     - high
     - Two access-clock copies and two series NMOS in each access path; a locked row for
       set_wen_cg.
     - set_wen_cg (rows wen_cg_single_strike, wen_cg_pair_opens): each copy struck alone
       holds to 2000 fC, while the two copies tied into one net open a write at 124 fC (typ)
       and 83 fC (slow) (doc/set-study.md section 8); tests/test_bench_set_cg.py
   * - T2
     - WCLK falling makes no DOUT edge, so a WCLK-falling arc has nothing to compare.
     - high
     - Write-through arcs as through a transparent latch: WCLK rising and WD with a when.
     - open: case:T2
   * - T3
     - The wrong-word study on the full macro costs about 510 core-minutes.
     - high
     - A write-control netlist, sensitive junctions only, the mark and bound for WE = 0.
     - open: case:T3
   * - T4
     - Every junction, value and corner with the full ladder needs thousands of runs.
     - high
     - The sensitive junction only; the ladder at typ_1p20V_25C, the mark and bound elsewhere.
     - set_dice_bit, set_plain_bit, set_dice_dff; their runs and core-minutes in .ci/run and
       doc/set-study.md
   * - T5
     - The spacing bench was to read results of another bench, which signoff does not pass.
     - medium
     - The spacing bench prints all twelve (pair, value) distances and their least.
     - spacing_dice_bit in signoff; tests/test_spacing.py
   * - U1
     - The column read RWL -> DOUT took 1.24 ns (typ_1p20V_25C) and 1.93 ns
       (slow_1p08V_125C) at commit 64129e2, so a 2 ns read cycle fails at the slow corner.
       With the data device at the read line, each idle cell adds its stack's inner node to
       the line (about 53 fF from 15 idle cells).
     - high
     - The word-line device sits at the read line and the data device at the rail; the read
       port's thresholds and the line-side drain are the next levers. Locked rows
       column_read_access (1.2 ns at every corner) and column_read_access_typ (0.75 ns).
     - read_column on the extracted test column rfs_dice_column_16x1 (rows column_read_access
       and column_read_access_typ): 0.715 ns at typ_1p20V_25C and 1.171 ns at
       slow_1p08V_125C in the sign-off run at 7a5caf6, after the new stack order, the read
       port's small skewed input inverters and the word-line driver's own NAND2 for RWLB;
       tests/test_bench_read_port.py reads both values at all three corners
       (rfs_read_port_1 datasheet, section 7)
   * - U2
     - The macro's area had been estimated before any slice was drawn.
     - medium
     - The estimate is made again from the drawn slices' sizes (architecture section 6):
       93.08 x 75.6 um, 7,037 um2.
     - the drawn macro is 95.04 x 75.6 um, 7,185.0 um2 within its boundary, and set beside
       the estimate part by part in doc/macro.md, section 4
   * - U3
     - The specification's acceptance places the macro beside kit logic with a clean merged
       GDS, while the demonstration block holds only abutted rows.
     - high
     - The macro joins the demonstration block as a hard block with its own supply grid.
     - open: brief:routed
   * - U4
     - CI's budgets were estimates (777 s on 8 cores and 51.5 core-minutes of own
       simulation were measured at commit 64129e2).
     - medium
     - The budgets of architecture section 11 are restated from the measured run.
     - .ci/run's stage lines (time and ngspice core-minutes of each stage); doc/ci-timings.md
   * - V1
     - The forecast of own simulation, with the macro's timing views on a 1,800-device cut
       netlist and the wrong-word study at three corners, comes to 107 to 185 and 120 to 210
       core-minutes against budgets of 40 and 20.
     - high
     - CI is held to 60 minutes on the machine that runs it and to 25 minutes as the plan's
       bar; own simulation at most 180 core-minutes and the run's CPU at most 270; the
       macro's views in small tables sized from one timed run; the wrong-word study's WE = 0
       cases at typ_1p20V_25C only.
     - .ci/run's stage lines; the cut netlist around word 5 (2,964 devices) took 240 CPU
       seconds over 12.5 ns and the full macro (4,020 devices) 514 (doc/macro-transient.md);
       open: case:V1 (the 25-minute bar and two SET budgets missed in the CI run of
       commit afa61e7), brief:macro:rfs_rf16x8_dice, brief:macro:set
   * - V2
     - On a cut netlist with one accessed column live, a read of DOUT[6:0] never moves, so 7
       of 8 outputs have no read arc and the macro's function check fails.
     - high
     - Word w and its four address neighbours are live in all eight columns, with a legal
       that holds WA and RA to those five words; one full-macro transient covers the other
       eleven words.
     - rfslices/cut.py writes the cut (words 1, 4, 5, 7 and 13 live around word 5), and the
       cut and the full macro read back both written words as the Verilog model does, and
       the full macro every word at typ_1p20V_25C and slow_1p08V_125C
       (doc/macro-transient.md); open: brief:macro:rfs_rf16x8_dice, brief:macro:function
   * - V3
     - The column bench switched RWLB together with RWL, while in the macro RWLB falls 70 ps
       (typ) to 114 ps (slow) later and the rising read line is pulled up through the PMOS it
       gates.
     - medium-high
     - RWL and RWLB come from the extracted rfs_wl_driver_1 in the column bench, and the
       read budget is restated from the driver's measured RPA -> RWL.
     - read_column drives RPA and RPB of the column's own extracted rfs_wl_driver_1, with the
       macro's other seven bits and one tap on the read word's lines; RWLB now comes from a
       NAND2 of its own and falls 26 ps (typ) and 38 ps (slow) before RWL rises, with RPA ->
       RWL 0.107 ns and 0.167 ns (rfs_read_port_1 datasheet, section 7)
   * - V4
     - OpenRCX stops on the abutted storage rows (ODB-0391), the platform's grid reaches no
       Metal4 strap of the macro, and the platform's 40 um halo does not fit a 100 um core.
     - high
     - No SPEF is claimed while the abutted rows are in the block; a macro grid in
       block/pdn.tcl (Metal5 over the macro, Metal4-Metal5 and Metal5-TopMetal1 connects);
       the macro's place and halo fixed by the block's script.
     - doc/block.md states the block's timing on the global router's estimates; open:
       brief:routed
   * - V5
     - The left logic does not fit under the 21.1 um WL-driver column, and every arrangement
       there breaks the 7,571 um2 goal.
     - medium
     - The predecoders take the foot's fourth row under the columns and the clock gate the
       rows under the WL-driver column: 93.08 x 75.6 um, 7,037 um2.
     - the drawn macro places them so, at 7,295.8 um2 by signoff's goal (doc/macro.md,
       sections 2 and 4)

2. Cases below the bar
======================

Three smaller findings of the first review, and one found later, are kept here with their state.

.. list-table:: Smaller findings
   :header-rows: 1
   :widths: 35 35 30

   * - finding
     - state
     - covered by
   * - The tiler must refuse word counts that leave an address without a word.
     - rfslices/tiler.py accepts 4, 8, 12 or 16 words and 1 to 32 bits.
     - tests/test_tiler.py
   * - The ORFS platform's make_tracks.tcl swaps the Metal2 and Metal3 pitches.
     - The slices' pins lie on sg13g2_tech.lef's pitches (Metal2 0.48 um, Metal3 0.42 um).
     - open: brief:routed
   * - tap_removed must be caught by LU.a of the extra rules.
     - The tap interval (4 columns) is sized by LU.a and LU.b in doc/template.md.
     - tests/test_taps.py; the fault tap_removed (the tap after bit 3 left out of
       rfs_rf16x8_dice), caught by drc's LU.a
   * - The read port's datasheet gave the test column's read as the macro's.
     - Stated as the test column's, its write lines held idle; the macro's read access is not
       characterised.
     - open: brief:macro:rfs_rf16x8_dice
