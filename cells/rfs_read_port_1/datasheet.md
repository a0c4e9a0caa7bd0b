# rfs_read_port_1: column read port

## 1. Function

The cell is the foot of a register-file column. It receives the column's static differential
read lines RBL and RBLB and drives DOUT through a tri-state output stage. While RE = 1, DOUT
follows RBL when RBL and RBLB differ and holds its value when they agree, so a glitch on one
rail does not reach DOUT. While RE = 0, DOUT is high impedance. RE reaches only the output
stage. Weak bus holders keep RBL and RBLB at their last levels between reads, one holder a
line, so no gate floats and a strike on one line cannot drag the other. The truth table over
the legal inputs (RBL ^ RBLB), read from the Liberty, is the following.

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
shared VDD rail in the middle. The upper row, mirrored, holds the two bus holders and the b
inverter. The lower row holds the RE inverter, the output stage, the C-element and its keeper
stage. One row of 8.16 um was not enough: each polarity has 16 gates in five diffusion strips,
and the bus holders' long gates take 2.9 um of them. The size is given below.

{{size}}

{{layout}}

## 4. Circuit

The path from the read lines to DOUT has three stages. RBLB is inverted to b, a C-element on
RBL and b pulls z to !RBL when the two agree, and the tri-state output inverts z onto DOUT.
RBL needs no inverter of its own on the path, and the inverter a = !RBL only drives the RBL
holder. A small inverter zb = !z drives the C-element's keeper. The devices and their sizes
are these (cells/rfs_read_port_1/rfs_read_port_1.cdl).

| stage | NMOS w/l (um) | PMOS w/l (um) |
|---|---|---|
| inverter a = !RBL, the RBL holder's gate | 0.6/0.13 | 0.3/0.13 |
| inverter b = !RBLB, two fingers | 2 x 0.62/0.13 | 2 x 0.98/0.13 |
| bus holders a -> RBL, b -> RBLB | 0.15/1.0 | 0.15/1.0 |
| C-element on RBL and b, two fingers, each device | 2 x 0.62/0.13 | 2 x 0.96/0.13 |
| inverter zb = !z, the keeper's gate | 0.15/0.13 | 0.15/0.13 |
| keeper zb -> z | 0.15/0.5 | 0.15/0.5 |
| RE inverter | 0.7/0.13 | 1.0/0.13 |
| tri-state output, each device, two fingers | 2 x 0.7/0.13 | 2 x 1.0/0.13 |

The inverter a has a low threshold, so that the RBL holder lets go early while a bit cell's
PMOS read stack pulls RBL up slowly. In the C-element the RBL devices sit next to z and the b
devices next to the rails.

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
| 10 fF | rise | 64.5 | 55.1 |
| 10 fF | fall | 53.2 | 40.2 |
| 50 fF | rise | 242.6 | 216.5 |
| 50 fF | fall | 160.4 | 147.5 |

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
stage is timed from the VDD/2 crossing of the one before, and the stages add up to the
Liberty's delay at that point. The figures are these.

| DOUT edge | RBLB -> b (ps) | b -> z (ps) | z -> DOUT (ps) | RBL -> DOUT (ps) |
|---|---|---|---|---|
| rise | 58.2 | 54.8 | 114.0 | 227.0 |
| fall | 56.9 | 62.8 | 102.6 | 222.3 |

In a read the column's read lines arrive much more slowly than that (the bit cells' PMOS read
stacks into 16 words), and the port waits for the slower rail.

## 6. Power

Leakage is the mean over the legal input states, from every source as the kit counts it.
Internal energy excludes the load's C V^2.

{{power}}

## 7. Checks and what was not characterised

The function bench benches/read_port_function.sp (tests/test_bench_read_port.py,
test_read_port_function) runs the extracted read port on 16 extracted rfs_dice_bit cells. It
shows both reads, DOUT held through 100 fC glitches on RBL alone, and DOUT high impedance with
RE = 0. `make test` runs it at typ_1p20V_25C, and pytest's `--corner` option runs it at another
corner. Each read lasts 2 ns, and DOUT is sampled 1.875 ns after RWL rises. The results at the
three corners are given below (the read delays run from RWL at VDD/2 to DOUT at VDD/2).

| corner | read 1, RWL -> DOUT (ps) | read 0, RWL -> DOUT (ps) | DOUT at the read-1 sample (V) | DOUT moved by the glitches, up and down (mV) | test |
|---|---|---|---|---|---|
| typ_1p20V_25C | 1238 | 1119 | 1.178 | 2.3, 3.1 | passes |
| slow_1p08V_125C | 1929 | 1746 | 0.324 | 3.4, 5.3 | fails |
| fast_1p32V_m40C | 753 | 699 | 1.303 | 1.6, 2.2 | passes |

At slow_1p08V_125C the read of 1 is late. RBL, pulled up by one bit cell's PMOS read stack,
reaches VDD/2 1.4 ns after RWL, and DOUT follows 0.5 ns later, after the bench's sample. Both
values are read and every other figure of the bench is met there. A 2 ns read cycle of 16
words therefore does not hold at slow_1p08V_125C.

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

Not characterised: the holding states (RBL = RBLB), the bus holders' strength against a
strike (the SET study covers the bit cells), slews above 1.263 ns and loads above 0.3 pF.
