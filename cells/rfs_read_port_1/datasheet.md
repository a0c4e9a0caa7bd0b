# rfs_read_port_1: column read port

## 1. Function

The cell is the foot of a register-file column. It receives the column's static differential
read lines RBL and RBLB and drives DOUT through a tri-state output stage. While RE = 1, DOUT
follows RBL when RBL and RBLB differ and holds its value when they agree, so a glitch on one
rail does not reach DOUT. While RE = 0, DOUT is high impedance. RE reaches only the output
stage. Weak holders keep RBL and RBLB at the stored value between reads (RBL = DOUT's value,
RBLB its complement), one holder a line, so no gate floats and a line that a glitch moved
returns. A strike on one line can only release the other line's pull-down, never drive it.
The truth table over the legal inputs (RBL ^ RBLB), read from the Liberty, is the following.

{{function}}

With RBL = RBLB the cell holds DOUT at its last value. These states are outside `legal` in the
Liberty and the logic check, and the function bench covers them (section 7).

## 2. Pins

RBL and RBLB are Metal2 on the template's bit-line tracks (x = 2.88 um and 5.28 um) and reach
the top edge, so the column's lines land on them by abutment. RE is a Metal3 line across the
whole width (y = 1.68 um), so abutting read ports share it. The pins are listed below.

{{pins}}

## 3. Size and layout

The cell is two CoreSite rows high at the column pitch, with VSS at the bottom and top and a
shared VDD rail in the middle. The upper row, mirrored, holds the input inverters ra and rb,
the raa inverter and the line holders. The lower row holds the RE inverter, the output stage,
the C-element and its keeper stage. Four Metal3 jumpers over the VDD rail carry rb, raa, z and
zb between the rows. RE is the only other Metal3 in the cell. The size is given below.

{{size}}

{{layout}}

## 4. Circuit

The column's read lines rise slowly, through one bit cell's PMOS read stack into 16 words, and
fall quickly through its NMOS stack. The C-element must wait for the rising line, so the path
is built to notice a rising line early. Each line drives one input inverter with three NMOS
fingers and one narrow PMOS (ra = !RBL, rb = !RBLB), whose threshold sits near the NMOS's.
These are the only gates on the lines. The inverter raa = !ra, with a wide PMOS, gives the
C-element the RBL phase, and the C-element on raa and rb pulls z to !RBL when the two agree.
The tri-state output inverts z onto DOUT. A small inverter zb = !z drives the C-element's
keeper. The devices and their sizes are these (cells/rfs_read_port_1/rfs_read_port_1.cdl).

| stage | NMOS w/l (um) | PMOS w/l (um) |
|---|---|---|
| input inverters ra = !RBL, rb = !RBLB | 3 x 0.62/0.13 | 0.3/0.13 |
| inverter raa = !ra | 0.62/0.13 | 0.96/0.13 |
| line holders z -> RBL, zb -> RBLB | 0.15/0.13 and 0.15/0.48 in series | 0.15/0.59 |
| C-element on raa and rb, two fingers, each device | 2 x 0.62/0.13 | 2 x 0.96/0.13 |
| inverter zb = !z, the keeper's and the RBLB holder's gate | 0.15/0.13 | 0.15/0.13 |
| keeper zb -> z | 0.15/0.5 | 0.15/0.5 |
| RE inverter | 0.7/0.13 | 1.0/0.13 |
| tri-state output, each device, two fingers | 2 x 0.7/0.13 | 2 x 1.0/0.13 |

The holders take the stored value from z, not from the line. RBL's PMOS holder is gated by z
and its pull-down is two NMOS in series, one gated by z and one by RBLB. In a read the falling
line leads, so the rising line's pull-down has let go before that line leaves 0 V, and the
rising line meets no holder. RBLB's holder is the same with zb and RBL. The pull-downs are
0.48 um long so that a 100 fC glitch still lifts a held line past 0.9 VDD at
fast_1p32V_m40C (section 7).

The skewed input inverters make the path from the leading, falling line slow: rb rises
through its 0.3 um PMOS. In a column read this edge has several hundred picoseconds in hand.
When both lines switch together, as in the characterisation's RBL -> DOUT arc, it sets the
delay (section 5).

The output devices are 95% (NMOS) and 89% (PMOS) of the widths of the kit's sg13g2_ebufn_2
(1.48 um and 2.24 um). Wider devices do not fit the lower row's height. The NMOS must keep
0.30 um from the VSS tie's pSD (pSD.j). The device generator draws pSD 0.30 um beyond the
PMOS, and that pSD must end below the VDD tie's contacts. The three gate tracks between the two
devices keep 0.14 um from both (Cnt.e). A third finger does not fit the row's width beside the
C-element.

The drive bench benches/read_port_drive.sp sets the two output stages into the same loads at
typ_1p20V_25C (tests/test_bench_read_port.py, test_read_port_drive, printed by `make test`).
Its 20% to 80% edges are given below.

| load | edge | rfs_read_port_1 DOUT (ps) | sg13g2_ebufn_2 Z (ps) |
|---|---|---|---|
| 10 fF | rise | 68.4 | 55.1 |
| 10 fF | fall | 57.5 | 40.2 |
| 50 fF | rise | 244.1 | 216.5 |
| 50 fF | fall | 164.6 | 147.5 |

## 5. Timing

The figures below are read from lib/CORNER/rfslices.lib, which `make lib` writes from the
project's ngspice runs on the netlist of `signoff extract`. In the RBL -> DOUT arc, RBLB
switches with RBL in the opposite direction. Signoff's arcs check simulates the delay and
enable tables again at every corner; it does not simulate three_state_disable arcs, whose
delay is taken from the output stage's current through the output threshold.

{{timing}}

The stage bench benches/read_port_stages.sp (tests/test_bench_read_port.py,
test_read_port_stages, printed by `make test`) drives the extracted cell as the comparison
does: RBL and RBLB in opposite directions, 96.6 ps slew, 23.4 fF on DOUT, typ_1p20V_25C. Each
stage is timed from the VDD/2 crossing of the one before, and the stages add up to the path.
DOUT rises through RBL -> ra -> raa -> z -> DOUT and falls through RBLB -> rb -> z -> DOUT.
The figures are these.

| DOUT edge | input -> first inverter (ps) | raa (ps) | -> z (ps) | z -> DOUT (ps) | input -> DOUT (ps) |
|---|---|---|---|---|---|
| rise | 33.1 (ra) | 34.3 | 165.4 | 123.3 | 356.2 (from RBL) |
| fall | 42.3 (rb) | | 215.7 | 110.5 | 368.5 (from RBLB) |

Here z waits for the other line's inverter: rb rising, or raa falling after ra rises, each
through a narrow PMOS. In a read the column's lines do not switch together. The leading line
falls several hundred picoseconds before the rising line reaches the input threshold, and
the path from RWL to DOUT is given in section 7.

## 6. Power

Leakage is the mean over the legal input states, from every source as the kit counts it.
Internal energy excludes the load's C V^2.

{{power}}

## 7. Checks and what was not characterised

The function bench benches/read_port_function.sp (tests/test_bench_read_port.py,
test_read_port_function) runs the extracted read port on 16 extracted rfs_dice_bit cells. It
shows both reads, DOUT held through 100 fC glitches on RBL alone, and DOUT high impedance with
RE = 0. `make test` runs it at the three corners, one test case each. Each read lasts 2 ns, and
DOUT is sampled 1.875 ns after RWL rises, at the end of a 2 ns read cycle. The bench switches
RWLB with RWL from ideal 50 ps sources. The results are given below (the read delays run from
RWL at VDD/2 to DOUT at VDD/2), on the bit cells of this tree, whose read stacks have the
word-line device at the line (`make test` at the merge of the read port, the bit cells and the
word-line driver).

| corner | read 1, RWL -> DOUT (ps) | read 0, RWL -> DOUT (ps) | DOUT at the read-1 sample (V) | RBL lifted by the glitch (V) | DOUT moved by the glitches, up and down (mV) | test |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 697.6 | 669.3 | 1.178 | 1.620 | 6.8, 6.6 | passes |
| slow_1p08V_125C | 1125 | 1077 | 1.051 | 1.562 | 5.6, 5.7 | passes |
| fast_1p32V_m40C | 436.1 | 419.0 | 1.303 | 1.576 | 7.8, 5.6 | passes |

The column read is measured on the test column by the bench read_column of
signoff/rfslices.toml, on the extracted test column rfs_dice_column_16x1. There RWL and RWLB
come from the column's own rfs_wl_driver_1, with the load of the macro's other seven bits and
one tap on them, DOUT carries 10 fF, and the four write lines are held at VDD by an ideal
source. The locked rows column_read_access (1.2 ns at every corner) and
column_read_access_typ (0.75 ns) judge its slower read. Its figures, from the
sign-off run `signoff run signoff/rfslices.toml` on commit 7a5caf6 (the bench's command.log at
each corner), are these.

| corner | read 1, RWL -> DOUT (ps) | read 0, RWL -> DOUT (ps) | RPA -> RWL (ps) | RWLB ahead of RWL (ps) | DOUT moved by a 100 fC strike on one line (mV) | bound (ps) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 714.8 | 692.0 | 106.6 | 25.6 | 7.6 | 750 |
| slow_1p08V_125C | 1170.7 | 1135.4 | 167.0 | 38.0 | 7.1 | 1200 |
| fast_1p32V_m40C | 441.1 | 433.4 | 74.0 | 16.1 | 7.4 | 1200 |

These are not the macro's read. In rfs_rf16x8_dice a write in the same cycle couples onto the
rising read line, and DOUT's wiring to the macro's edge runs beside the neighbouring DOUT
lines, so a read during a write fails 1.2 ns at slow_1p08V_125C and a read with no write fails
0.75 ns at typ_1p20V_25C. The macro's read access is not characterised yet (doc/macro.md,
section 7).

Against the read port it replaces (two-finger input inverters and the C-element's gates on the
lines, with always-on weak bus holders), this cell took 19% (typ) and 16% (slow) off the
same column's read, measured on a test column of the project's own under build/ before the
bench read_column existed.

The DOUT capacitance with the driver off is checked against a second method, an AC run at
mid-rail (benches/read_port_dout_cap.sp, tests/test_read_port_capacitance.py), within a band of
0.7 to 1.4.

The characteriser was compared with the kit's own Liberty on the extracted sg13g2_inv_1 at
typ_1p20V_25C, 96.6 ps input slew and 23.4 fF (tests/test_characterise.py,
test_inverter_delay_near_the_kits, which prints both figures in `make test`). The comparison
is given below.

| table | characteriser | kit Liberty | difference |
|---|---|---|---|
| cell_fall | 103.01 ps | 117.85 ps | -12.6% |
| cell_rise | 115.44 ps | 127.38 ps | -9.4% |

Not characterised: the holding states (RBL = RBLB), the line holders' strength against a
strike (the SET study covers the bit cells), slews above 1.263 ns and loads above 0.3 pF.
