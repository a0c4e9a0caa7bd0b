* ----------------------------------------------------------------------------
* rfs_read_port_1.cdl  column read port, hand-written schematic
* ----------------------------------------------------------------------------
.SUBCKT rfs_read_port_1 RBL RBLB RE DOUT VDD VSS
* RBL holder: a = !RBL, weak a -> RBL
MNA a RBL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MPA a RBL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MNKA RBL a VSS VSS sg13_lv_nmos w=0.15u l=1.0u
MPKA RBL a VDD VDD sg13_lv_pmos w=0.15u l=1.0u
* RBLB holder: b = !RBLB, two fingers, weak b -> RBLB
MNB1 b RBLB VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MNB2 b RBLB VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MPB1 b RBLB VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MPB2 b RBLB VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MNKB RBLB b VSS VSS sg13_lv_nmos w=0.15u l=1.0u
MPKB RBLB b VDD VDD sg13_lv_pmos w=0.15u l=1.0u
* C-element on RBL and b, two fingers: z = !RBL when they agree
MNC1 z RBL nc1 VSS sg13_lv_nmos w=0.62u l=0.13u
MNC2 nc1 b VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MNC3 z RBL nc2 VSS sg13_lv_nmos w=0.62u l=0.13u
MNC4 nc2 b VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MPC1 z RBL pc1 VDD sg13_lv_pmos w=0.96u l=0.13u
MPC2 pc1 b VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MPC3 z RBL pc2 VDD sg13_lv_pmos w=0.96u l=0.13u
MPC4 pc2 b VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* zb = !z, weak zb -> z keeps the C-element's state
MNZ zb z VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MPZ zb z VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MNKZ z zb VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MPKZ z zb VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* RE inverter
MNE REB RE VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MPE REB RE VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* tri-state output, two fingers: DOUT = !z while RE = 1
MNO1 n1 RE VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MNO2 DOUT z n1 VSS sg13_lv_nmos w=0.70u l=0.13u
MNO3 DOUT z n2 VSS sg13_lv_nmos w=0.70u l=0.13u
MNO4 n2 RE VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MPO1 p1 REB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MPO2 DOUT z p1 VDD sg13_lv_pmos w=1.00u l=0.13u
MPO3 DOUT z p2 VDD sg13_lv_pmos w=1.00u l=0.13u
MPO4 p2 REB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS rfs_read_port_1
