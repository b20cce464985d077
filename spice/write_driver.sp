* Write driver

.subckt write_driver BL BLB DW DWB WSEL VSS
* Pull BLB low to write a 1. The select sits on the bitline side, so data
* that changes during a read never reaches the bitline. 1.2 um each pulls
* 50 fF from the rail below 0.1 V in about 0.4 ns at ss_cold.
XNSELB BLB WSEL stack_blb VSS sg13_lv_nmos w=1.2u l=0.13u
XNDATB stack_blb DW VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* Pull BL low to write a 0
XNSEL BL WSEL stack_bl VSS sg13_lv_nmos w=1.2u l=0.13u
XNDAT stack_bl DWB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends write_driver
