* set_hand.sp: node capacitance and restoring current of rfs_plain_bit's QB
* ----------------------------------------------------------------------------
* set_hand.sp          hand estimate of the plain cell's critical charge
* ----------------------------------------------------------------------------
* QB holds 1 (a stored 0). The hand estimate of its critical charge under an n+ strike is
* C_QB x VDD/2 + I_restore x tau_fall, I_restore being QB's pull-up at VDD/2.
.include corner.inc
.include rfs_plain_bit.spice

vdd   vdd   0 {vdd}
vwwl  wwl   0 0
vrwl  rwl   0 0
vrwlb rwlb  0 {vdd}
vwbla wbla  0 {vdd}
vwblc wblc  0 {vdd}
vwblb wblbb 0 {vdd}
vwbld wblbd 0 {vdd}
xbit wwl rwl rwlb wbla wblc wblbb wblbd rbl rblb vdd 0 rfs_plain_bit
.nodeset v(xbit.q)=0 v(xbit.qb)={vdd}

* small-signal current into QB: at 20 GHz the imaginary part of 1/V is w C
iac 0 xbit.qb dc 0 ac 1

* QB's pull-up (rfs_plain_bit.cdl MP2, w 0.3 um) with its gate at Q = 0 and QB at VDD/2
vd  dr 0 {vdd/2}
xmp dr 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* ngspice's .meas does not read this AC run, so the figures are printed from .control.
.control
ac lin 1 20g 20g
let c_qb_ff = imag(1/v(xbit.qb))/(2*pi*20e9)*1e15
print c_qb_ff
op
let i_restore_ua = i(vd)*1e6
print i_restore_ua
.endc
.end
