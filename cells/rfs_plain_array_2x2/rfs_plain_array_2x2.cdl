* ----------------------------------------------------------------------------
* rfs_plain_array_2x2.cdl  2 x 2 test array of rfs_plain_bit
* ----------------------------------------------------------------------------
* Written by hand rather than by the tiler, so that LVS compares two descriptions.
.SUBCKT rfs_plain_array_2x2 WWL0 RWL0 RWLB0 WWL1 RWL1 RWLB1
+ WBLa0 WBLc0 WBLBb0 WBLBd0 RBL0 RBLB0 WBLa1 WBLc1 WBLBb1 WBLBd1 RBL1 RBLB1 VDD VSS
* word 0: tap, bit 0, bit 1, tap
XT00 VDD VSS WWL0 RWL0 RWLB0 rfs_tap_edge
XB00 WWL0 RWL0 RWLB0 WBLa0 WBLc0 WBLBb0 WBLBd0 RBL0 RBLB0 VDD VSS rfs_plain_bit
XB01 WWL0 RWL0 RWLB0 WBLa1 WBLc1 WBLBb1 WBLBd1 RBL1 RBLB1 VDD VSS rfs_plain_bit
XT01 VDD VSS WWL0 RWL0 RWLB0 rfs_tap_edge
* word 1, mirrored about x, sharing VDD with word 0
XT10 VDD VSS WWL1 RWL1 RWLB1 rfs_tap_edge
XB10 WWL1 RWL1 RWLB1 WBLa0 WBLc0 WBLBb0 WBLBd0 RBL0 RBLB0 VDD VSS rfs_plain_bit
XB11 WWL1 RWL1 RWLB1 WBLa1 WBLc1 WBLBb1 WBLBd1 RBL1 RBLB1 VDD VSS rfs_plain_bit
XT11 VDD VSS WWL1 RWL1 RWLB1 rfs_tap_edge
.ENDS rfs_plain_array_2x2
