* rfs_dice_bit: DICE bit cell (architecture 5.1). Hand-written, apart from the layout.
* Storage: the SET study's DICE latch, four nodes X1..X4; node Xi has a PMOS from VDD gated by
* X(i-1) and an NMOS to VSS gated by X(i+1). A stored 1 is X1..X4 = 1, 0, 1, 0.
* Write access: NMOS gated by WWL, one write line a node: X1-WBLa, X3-WBLc, X2-WBLBb, X4-WBLBd.
* Read: two tri-state drivers; RBL's PMOS from X2 and NMOS from X4 (RBL = X1 when read),
* RBLB's PMOS from X1 and NMOS from X3, enabled by RWL = 1 and RWLB = 0. Each stack has the
* data device at the bit line and the enable device at the rail.
.SUBCKT rfs_dice_bit WWL RWL RWLB WBLa WBLc WBLBb WBLBd RBL RBLB VDD VSS
* storage: pull-downs
MN1 X1 X2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 X2 X3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MN3 X3 X4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MN4 X4 X1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* storage: pull-ups
MP1 X1 X4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MP2 X2 X1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MP3 X3 X2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MP4 X4 X3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* write access
MA1 WBLa WWL X1 VSS sg13_lv_nmos w=0.4u l=0.2u
MA2 WBLBb WWL X2 VSS sg13_lv_nmos w=0.4u l=0.2u
MA3 WBLc WWL X3 VSS sg13_lv_nmos w=0.4u l=0.2u
MA4 WBLBd WWL X4 VSS sg13_lv_nmos w=0.4u l=0.2u
* read driver of RBL: PMOS data X2, NMOS data X4
MRN1 RBL X4 nr1 VSS sg13_lv_nmos w=0.7u l=0.13u
MRN2 nr1 RWL VSS VSS sg13_lv_nmos w=0.7u l=0.13u
MRP1 RBL X2 pr1 VDD sg13_lv_pmos w=0.64u l=0.13u
MRP2 pr1 RWLB VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* read driver of RBLB: PMOS data X1, NMOS data X3
MRN3 RBLB X3 nr2 VSS sg13_lv_nmos w=0.7u l=0.13u
MRN4 nr2 RWL VSS VSS sg13_lv_nmos w=0.7u l=0.13u
MRP3 RBLB X1 pr2 VDD sg13_lv_pmos w=0.64u l=0.13u
MRP4 pr2 RWLB VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS rfs_dice_bit
