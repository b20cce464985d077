* Bitline precharge and equaliser

.subckt precharge BL BLB PRE_B PDX_B VPRE VDD VSS
* Invert PRE_B on VDD for the NMOS half, so it is off in power-down
XPINV PRE PRE_B VDD VDD sg13_lv_pmos w=0.8u l=0.2u $ drives 1.6 um of NMOS gate, long since it is off in power-down
XNINV PRE PRE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half the PMOS

* Pull both bitlines to the rail through transmission gates. The rail runs
* from 0.57 V (fs_hot) to 0.83 V (ff_hot), so the PMOS alone has only VPRE
* of gate drive; the NMOS half carries the recovery at the low-rail corners.
XPBL BL PRE_B VPRE VDD sg13_lv_pmos w=1.5u l=0.13u $ recovery where the rail is high
XPBLB BLB PRE_B VPRE VDD sg13_lv_pmos w=1.5u l=0.13u $ matches XPBL
XNBL BL PRE VPRE VSS sg13_lv_nmos w=0.8u l=0.13u $ recovery where the rail is low
XNBLB BLB PRE VPRE VSS sg13_lv_nmos w=0.8u l=0.13u $ matches XNBL

* Equalise the pair, a third of the precharge width since more gains little
XPEQ BL PRE_B BLB VDD sg13_lv_pmos w=0.5u l=0.13u $ a third of the precharge width

* Hold both bitlines at VDD in power-down, small because nothing is timed
XPHBL BL PDX_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ no timing, minimum drive
XPHBLB BLB PDX_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ matches XPHBL
.ends precharge
