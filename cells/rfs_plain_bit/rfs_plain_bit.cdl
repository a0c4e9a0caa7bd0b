* rfs_plain_bit: plain reference bit cell (architecture 5.2). Hand-written, apart from the
* layout. Cross-coupled inverters Q/QB; NMOS write access Q-WBLa and QB-WBLBb gated by WWL;
* WBLc and WBLBd pass through. Two tri-state read drivers: RBL = !QB and RBLB = !Q while
* RWL = 1 and RWLB = 0, each a stack of the data device at the bit line and the enable
* device at the rail.
.SUBCKT rfs_plain_bit WWL RWL RWLB WBLa WBLc WBLBb WBLBd RBL RBLB VDD VSS
* storage
MN1 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP1 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* write access
MA1 WBLa WWL Q VSS sg13_lv_nmos w=0.5u l=0.2u
MA2 WBLBb WWL QB VSS sg13_lv_nmos w=0.5u l=0.2u
* read driver of RBL, data QB
MRN1 RBL QB nr1 VSS sg13_lv_nmos w=0.7u l=0.13u
MRN2 nr1 RWL VSS VSS sg13_lv_nmos w=0.7u l=0.13u
MRP1 RBL QB pr1 VDD sg13_lv_pmos w=0.64u l=0.13u
MRP2 pr1 RWLB VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* read driver of RBLB, data Q
MRN3 RBLB Q nr2 VSS sg13_lv_nmos w=0.7u l=0.13u
MRN4 nr2 RWL VSS VSS sg13_lv_nmos w=0.7u l=0.13u
MRP3 RBLB Q pr2 VDD sg13_lv_pmos w=0.64u l=0.13u
MRP4 pr2 RWLB VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS rfs_plain_bit
