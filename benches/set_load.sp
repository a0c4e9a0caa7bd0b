* set_load.sp: the load of one idle extracted bit cell on each column line
* ----------------------------------------------------------------------------
* set_load.sp          charge per column line, one idle cell
* ----------------------------------------------------------------------------
* cell.inc, written by rfslices/see/strike.py, holds the instance xbit of the cell.
.include corner.inc
.include cell.spice
.include cell.inc

* supply and idle word lines
vdd  vdd  0 {vdd}
vwwl wwl  0 0
vrwl rwl  0 0
vrwlb rwlb 0 {vdd}

* each line swings once from 0 to vdd, the others held low
vwbla  wbla  0 pwl(0 0 1n 0 1.1n {vdd})
vwblc  wblc  0 pwl(0 0 3n 0 3.1n {vdd})
vwblbb wblbb 0 pwl(0 0 5n 0 5.1n {vdd})
vwblbd wblbd 0 pwl(0 0 7n 0 7.1n {vdd})
vrbl   rbl   0 pwl(0 0 9n 0 9.1n {vdd})
vrblb  rblb  0 pwl(0 0 11n 0 11.1n {vdd})

.tran 5p 13n

* charge from each source over its edge
.meas tran q_wbla  integ i(vwbla)  from=0.9n  to=2n
.meas tran q_wblc  integ i(vwblc)  from=2.9n  to=4n
.meas tran q_wblbb integ i(vwblbb) from=4.9n  to=6n
.meas tran q_wblbd integ i(vwblbd) from=6.9n  to=8n
.meas tran q_rbl   integ i(vrbl)   from=8.9n  to=10n
.meas tran q_rblb  integ i(vrblb)  from=10.9n to=12n
.meas tran c_wbla_ff  param='-q_wbla/vdd*1e15'
.meas tran c_wblc_ff  param='-q_wblc/vdd*1e15'
.meas tran c_wblbb_ff param='-q_wblbb/vdd*1e15'
.meas tran c_wblbd_ff param='-q_wblbd/vdd*1e15'
.meas tran c_rbl_ff   param='-q_rbl/vdd*1e15'
.meas tran c_rblb_ff  param='-q_rblb/vdd*1e15'
.end
