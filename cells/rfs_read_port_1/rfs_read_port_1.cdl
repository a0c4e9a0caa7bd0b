* ----------------------------------------------------------------------------
* rfs_read_port_1.cdl  column read port, hand-written schematic
* ----------------------------------------------------------------------------
.SUBCKT rfs_read_port_1 RBL RBLB RE DOUT VDD VSS
* RBL holder: a = !RBL, weak a -> RBL
MNA a RBL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPA a RBL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MNKA RBL a VSS VSS sg13_lv_nmos w=0.15u l=1.0u
MPKA RBL a VDD VDD sg13_lv_pmos w=0.15u l=1.0u
* RBLB holder: b = !RBLB, weak b -> RBLB
MNB b RBLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MPB b RBLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MNKB RBLB b VSS VSS sg13_lv_nmos w=0.15u l=1.0u
MPKB RBLB b VDD VDD sg13_lv_pmos w=0.15u l=1.0u
* C-element on a and RBLB: z = RBL when they agree
MNC1 z a nc VSS sg13_lv_nmos w=0.5u l=0.13u
MNC2 nc RBLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPC1 z a pc VDD sg13_lv_pmos w=0.6u l=0.13u
MPC2 pc RBLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* zb = !z, weak zb -> z keeps the C-element's state
MNZ zb z VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MPZ zb z VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MNKZ z zb VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MPKZ z zb VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* RE inverter
MNE REB RE VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MPE REB RE VDD VDD sg13_lv_pmos w=0.98u l=0.13u
* tri-state output, two fingers: DOUT = !zb while RE = 1
MNO1 n1 RE VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MNO2 DOUT zb n1 VSS sg13_lv_nmos w=0.66u l=0.13u
MNO3 DOUT zb n2 VSS sg13_lv_nmos w=0.66u l=0.13u
MNO4 n2 RE VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MPO1 p1 REB VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MPO2 DOUT zb p1 VDD sg13_lv_pmos w=0.98u l=0.13u
MPO3 DOUT zb p2 VDD sg13_lv_pmos w=0.98u l=0.13u
MPO4 p2 REB VDD VDD sg13_lv_pmos w=0.98u l=0.13u
.ENDS rfs_read_port_1
