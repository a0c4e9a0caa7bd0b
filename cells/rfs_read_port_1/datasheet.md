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
shared VDD rail in the middle. The upper row, mirrored, holds the bus holders and the
C-element. The lower row holds the RE inverter, the output stage and the keeper stage. One row
of 8.16 um was not enough: each polarity has 11 gates and at least four diffusion strips,
which leaves no room for keepers long enough to stay weak. The size is given below.

{{size}}

{{layout}}

## 4. Circuit

The devices and their sizes are these (cells/rfs_read_port_1/rfs_read_port_1.cdl).

| stage | NMOS w/l (um) | PMOS w/l (um) |
|---|---|---|
| inverter a = !RBL | 0.5/0.13 | 0.3/0.13 |
| inverter b = !RBLB | 0.3/0.13 | 0.3/0.13 |
| bus holders a -> RBL, b -> RBLB | 0.15/1.0 | 0.15/1.0 |
| C-element on a and RBLB, each device | 0.5/0.13 | 0.6/0.13 |
| inverter z -> zb | 0.66/0.13 | 0.98/0.13 |
| keeper zb -> z | 0.15/0.5 | 0.15/0.5 |
| RE inverter | 0.66/0.13 | 0.98/0.13 |
| tri-state output, each device, two fingers | 2 x 0.66/0.13 | 2 x 0.98/0.13 |

The output devices are 89% (NMOS) and 87.5% (PMOS) of the widths of the kit's sg13g2_ebufn_2.
The drive bench benches/read_port_drive.sp compares the two output stages into the same loads
(section 7).

## 5. Timing

The figures below are read from lib/CORNER/rfslices.lib, which `make lib` writes from the
project's ngspice runs on the netlist of `signoff extract`. In the RBL -> DOUT arc, RBLB
switches with RBL in the opposite direction. Signoff's arcs check simulates the delay and
enable tables again at every corner; it does not simulate three_state_disable arcs, whose
delay is taken from the output stage's current through the output threshold.

{{timing}}

The path RBL -> DOUT runs through four stages (a, the C-element, zb and the output stage),
about 0.4 ns at typ_1p20V_25C. In a read the column's read lines arrive much more slowly
than that (the bit cells' PMOS read stacks into 16 words), and the port waits for the slower
rail.

## 6. Power

Leakage is the mean over the legal input states, from every source as the kit counts it.
Internal energy excludes the load's C V^2.

{{power}}

## 7. Checks and what was not characterised

The function bench benches/read_port_function.sp (tests/test_bench_read_port.py) runs the
extracted read port on 16 extracted rfs_dice_bit cells at typ_1p20V_25C. It shows both reads,
DOUT held through 100 fC glitches on RBL alone, and DOUT high impedance with RE = 0. The drive
bench benches/read_port_drive.sp sets the output stage beside sg13g2_ebufn_2 (the kit's
schematic netlist) into 10 fF and 50 fF, and its test prints the edges.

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
strike (the SET study covers the bit cells), the slow and fast corners of the function bench,
slews above 1.263 ns and loads above 0.3 pF.
