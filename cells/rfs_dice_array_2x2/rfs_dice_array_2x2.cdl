* rfs_dice_array_2x2: test array of rfs_dice_bit, 2 words x 2 bits, between rfs_tap_edge
* slices; word 1 mirrored about x and sharing VDD with word 0. Hand-written, apart from the
* tiler (design review R1). Columns, left to right: tap, bit 0, bit 1, tap.
.SUBCKT rfs_dice_array_2x2 WWL0 RWL0 RWLB0 WWL1 RWL1 RWLB1
+ WBLa0 WBLc0 WBLBb0 WBLBd0 RBL0 RBLB0 WBLa1 WBLc1 WBLBb1 WBLBd1 RBL1 RBLB1 VDD VSS
* word 0
XT00 VDD VSS WWL0 RWL0 RWLB0 rfs_tap_edge
XB00 WWL0 RWL0 RWLB0 WBLa0 WBLc0 WBLBb0 WBLBd0 RBL0 RBLB0 VDD VSS rfs_dice_bit
XB01 WWL0 RWL0 RWLB0 WBLa1 WBLc1 WBLBb1 WBLBd1 RBL1 RBLB1 VDD VSS rfs_dice_bit
XT01 VDD VSS WWL0 RWL0 RWLB0 rfs_tap_edge
* word 1
XT10 VDD VSS WWL1 RWL1 RWLB1 rfs_tap_edge
XB10 WWL1 RWL1 RWLB1 WBLa0 WBLc0 WBLBb0 WBLBd0 RBL0 RBLB0 VDD VSS rfs_dice_bit
XB11 WWL1 RWL1 RWLB1 WBLa1 WBLc1 WBLBb1 WBLBd1 RBL1 RBLB1 VDD VSS rfs_dice_bit
XT11 VDD VSS WWL1 RWL1 RWLB1 rfs_tap_edge
.ENDS rfs_dice_array_2x2
