* read_port_drive.sp: output drive of rfs_read_port_1 against the kit's sg13g2_ebufn_2
* ----------------------------------------------------------------------------
* read_port_drive.sp   DOUT against ebufn_2 Z, same loads
* ----------------------------------------------------------------------------
.include corner.inc
.include rfs_read_port_1.spice
.include sg13g2_stdcell.spice

* The read lines come from ideal sources here: only the output stages are compared.
.param c_load  = 10f
.param c_heavy = 50f
.param r_pull  = 50k
.param edge    = 50p

vdd   VDD 0 {vdd}
vmid  mid 0 {vdd / 2}
vre   re  0 {vdd}
vteb  teb 0 0

* ----------------------------------------------------------------------------
* Inputs: RBL rises at 1 ns and falls at 3 ns, RBLB opposite; A the same as RBL
* ----------------------------------------------------------------------------
vrbl  rbl  0 pwl(0 0 1n 0 {1n + edge} {vdd} 3n {vdd} {3n + edge} 0)
vrblb rblb 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0 3n 0 {3n + edge} {vdd})
va    a    0 pwl(0 0 1n 0 {1n + edge} {vdd} 3n {vdd} {3n + edge} 0)

* ----------------------------------------------------------------------------
* Outputs: the function bench's load, and a heavier one
* ----------------------------------------------------------------------------
xrp1  rbl rblb re dout1 VDD 0 rfs_read_port_1
xrp2  rbl rblb re dout2 VDD 0 rfs_read_port_1
xeb1  z1 a teb VDD 0 sg13g2_ebufn_2
xeb2  z2 a teb VDD 0 sg13g2_ebufn_2
cd1   dout1 0 {c_load}
rd1   dout1 mid {r_pull}
cd2   dout2 0 {c_heavy}
rd2   dout2 mid {r_pull}
cz1   z1 0 {c_load}
rz1   z1 mid {r_pull}
cz2   z2 0 {c_heavy}
rz2   z2 mid {r_pull}

.tran 2p 5n

* ----------------------------------------------------------------------------
* Figures: 20-80% output edges, and the last stage's delay (zb to DOUT, A to Z)
* ----------------------------------------------------------------------------
.meas tran rp_rise_10f trig v(dout1) val={0.2 * vdd} rise=1 targ v(dout1) val={0.8 * vdd} rise=1
.meas tran rp_fall_10f trig v(dout1) val={0.8 * vdd} fall=1 targ v(dout1) val={0.2 * vdd} fall=1
.meas tran rp_rise_50f trig v(dout2) val={0.2 * vdd} rise=1 targ v(dout2) val={0.8 * vdd} rise=1
.meas tran rp_fall_50f trig v(dout2) val={0.8 * vdd} fall=1 targ v(dout2) val={0.2 * vdd} fall=1
.meas tran eb_rise_10f trig v(z1) val={0.2 * vdd} rise=1 targ v(z1) val={0.8 * vdd} rise=1
.meas tran eb_fall_10f trig v(z1) val={0.8 * vdd} fall=1 targ v(z1) val={0.2 * vdd} fall=1
.meas tran eb_rise_50f trig v(z2) val={0.2 * vdd} rise=1 targ v(z2) val={0.8 * vdd} rise=1
.meas tran eb_fall_50f trig v(z2) val={0.8 * vdd} fall=1 targ v(z2) val={0.2 * vdd} fall=1
.meas tran rp_zb_dout_rise_10f trig v(xrp1.zb) val={vdd/2} fall=1 targ v(dout1) val={vdd/2} rise=1
.meas tran rp_zb_dout_fall_10f trig v(xrp1.zb) val={vdd/2} rise=1 targ v(dout1) val={vdd/2} fall=1
.meas tran eb_a_z_rise_10f trig v(a) val={vdd/2} rise=1 targ v(z1) val={vdd/2} rise=1
.meas tran eb_a_z_fall_10f trig v(a) val={vdd/2} fall=1 targ v(z1) val={vdd/2} fall=1

.end
