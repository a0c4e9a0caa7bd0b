* wl_load.sp: word-line load of one rfs_dice_bit
* ----------------------------------------------------------------------------
* wl_load.sp           charge per word line, one extracted bit
* ----------------------------------------------------------------------------
.include corner.inc
.include rfs_dice_bit.spice

* supplies and idle write lines
vdd   vdd   0 {vdd}
vwbla wbla  0 {vdd}
vwblc wblc  0 {vdd}
vwblb wblbb 0 {vdd}
vwbld wblbd 0 {vdd}

* one bit, storing a 1
xbit wwl rwl rwlb wbla wblc wblbb wblbd rbl rblb vdd 0 rfs_dice_bit
.nodeset v(xbit.x1)={vdd} v(xbit.x2)=0 v(xbit.x3)={vdd} v(xbit.x4)=0

* each word line swings once, the others idle
vwwl  wwl  0 pwl(0 0 1n 0 1.1n {vdd})
vrwl  rwl  0 pwl(0 0 3n 0 3.1n {vdd})
vrwlb rwlb 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

.tran 1p 7n

* charge from each source over its edge
.meas tran q_wwl  integ i(vwwl)  from=0.9n to=2n
.meas tran q_rwl  integ i(vrwl)  from=2.9n to=4n
.meas tran q_rwlb integ i(vrwlb) from=4.9n to=6n
.meas tran c_wwl_bit_ff  param='-q_wwl/vdd*1e15'
.meas tran c_rwl_bit_ff  param='-q_rwl/vdd*1e15'
.meas tran c_rwlb_bit_ff param='q_rwlb/vdd*1e15'
.end
