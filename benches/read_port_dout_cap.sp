* read_port_dout_cap.sp: DOUT capacitance of rfs_read_port_1 by AC
* ----------------------------------------------------------------------------
* read_port_dout_cap.sp  DOUT capacitance, driver off, AC
* ----------------------------------------------------------------------------
.include corner.inc
.include rfs_read_port_1.spice

* supplies; RE low turns the output stage off; the rails hold a 1
vdd  vdd  0 {vdd}
vre  re   0 0
vrbl rbl  0 {vdd}
vrbb rblb 0 0

* DOUT biased at mid-rail with a small AC swing
vout dout 0 dc {vdd/2} ac 1
x1 rbl rblb re dout vdd 0 rfs_read_port_1

* C = Im(I) / (2 pi f); the source's current flows into it from DOUT, hence the sign
.control
ac lin 1 10meg 10meg
let cap = -imag(i(vout)) / (2 * pi * 10e6) * 1e15
echo dout_cap_ff = $&cap
.endc
.end
