* ----------------------------------------------------------------------------
* rfs_wl_driver_1.cdl  word-line driver schematic, hand-written
* ----------------------------------------------------------------------------
* WWL = WPA & WPB and RWL = RPA & RPB, each a NAND2 and an inverter.
* RWLB is an inverter on RWL, so it follows RWL by one inverter delay.
*
* Load per output, across the 8 bits of the 16x8 macro and its 3 taps
* (8 x 8.16 um + 3 x 0.96 um = 68.2 um of Metal3):
*   WWL   4 access NMOS w=0.4 l=0.2 a bit     41.7 fF + 0.3 fF taps  -> 45 fF
*   RWL   2 read NMOS w=0.7 l=0.13 a bit      43.3 fF + 0.4 fF taps  -> 45 fF
*   RWLB  2 read PMOS w=0.64 l=0.13 a bit     36.6 fF + 0.3 fF taps  -> 45 fF
* A bit's figure is the charge drawn by that word line of the extracted rfs_dice_bit
* over a 0 to 1.2 V swing (benches/wl_load.sp, typ_1p20V_25C): gates, overlap and the
* slice's own Metal3 and stubs. The taps' figure is their extracted wiring.
*
* Sizes: every NMOS w=0.72u, every PMOS w=1.2u, l=0.13u, four fingers a stage.
.SUBCKT rfs_wl_driver_1 WPA WPB RPA RPB WWL RWL RWLB VDD VSS
* write NAND2: two series stacks
MNW1 wm1 WPA VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNW2 nw  WPB wm1 VSS sg13_lv_nmos w=0.72u l=0.13u
MNW3 nw  WPB wm2 VSS sg13_lv_nmos w=0.72u l=0.13u
MNW4 wm2 WPA VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MPW1 nw  WPA VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPW2 nw  WPB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPW3 nw  WPB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPW4 nw  WPA VDD VDD sg13_lv_pmos w=1.2u l=0.13u
* WWL inverter
MNW5 WWL nw VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNW6 WWL nw VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNW7 WWL nw VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNW8 WWL nw VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MPW5 WWL nw VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPW6 WWL nw VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPW7 WWL nw VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPW8 WWL nw VDD VDD sg13_lv_pmos w=1.2u l=0.13u
* read NAND2: two series stacks
MNR1 rm1 RPB VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNR2 nr  RPA rm1 VSS sg13_lv_nmos w=0.72u l=0.13u
MNR3 nr  RPA rm2 VSS sg13_lv_nmos w=0.72u l=0.13u
MNR4 rm2 RPB VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MPR1 nr  RPB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPR2 nr  RPA VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPR3 nr  RPA VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPR4 nr  RPB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
* RWL inverter
MNR5 RWL nr VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNR6 RWL nr VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNR7 RWL nr VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNR8 RWL nr VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MPR5 RWL nr VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPR6 RWL nr VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPR7 RWL nr VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPR8 RWL nr VDD VDD sg13_lv_pmos w=1.2u l=0.13u
* RWLB inverter
MNB1 RWLB RWL VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNB2 RWLB RWL VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNB3 RWLB RWL VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MNB4 RWLB RWL VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MPB1 RWLB RWL VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPB2 RWLB RWL VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPB3 RWLB RWL VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MPB4 RWLB RWL VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS rfs_wl_driver_1
