* flowsense data bit

.subckt io D DCLK SO STROBE HOLD Q DW DWB VDDP VDD VSS

* invert the clocks
XPC1 dclk_b DCLK VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ four minimum gates
XNC1 dclk_b DCLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XPC2 strobe_b STROBE VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ opens the wide slave pass gate early in a short STROBE
XNC2 strobe_b STROBE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half the PMOS

* Buffer the pin ahead of the pass gate. The pin then sees a gate alone in
* power-down, and the inverter's delay adds to the hold margin.
XPI n0 D VDDP VDD sg13_lv_pmos w=0.3u l=1u $ long channel delays the data for hold margin
XNI n0 D VSS VSS sg13_lv_nmos w=0.15u l=1u $ long channel delays the data for hold margin

* sample D while DCLK is low
XNM1 n0 dclk_b m1 VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum pass device
XPM1 n0 DCLK m1 VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum pass device
XPM2 m2 m1 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ drives the slave pass gate
XNM2 m2 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XPM3 pm m2 VDDP VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XPM4 m1 dclk_b pm VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XNM4 m1 DCLK nm VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XNM3 nm m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum

* Pass to the slave, whose storage node is DW. The write driver's gate
* and wire on DW only add to the stored charge.
XNS1 m2 DCLK DW VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum pass device
XPS1 m2 dclk_b DW VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum pass device
XPS2 DWB DW VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ write driver gate and wire in about 50 ps
XNS2 DWB DW VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half the PMOS
XPS3 ps DWB VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, holds DW against coupling from the bitline
XPS4 DW DCLK ps VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, holds DW against coupling from the bitline
XNS4 DW dclk_b ns VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XNS3 ns DWB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum

* sample SO while STROBE is low
XNO1 SO strobe_b o1 VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum pass device
XPO1 SO STROBE o1 VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum pass device
XPO2 o2 o1 VDDP VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the slave and the Q gate through the pass gate
XNO2 o2 o1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ half the PMOS
XPO3 po o2 VDDP VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XPO4 o1 strobe_b po VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XNO4 o1 STROBE no VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XNO3 no o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum

* Pass to the slave, which HOLD clears. The slave wakes in any state and
* reads 0 from then until the first STROBE.
XNO5 o2 STROBE o3 VSS sg13_lv_nmos w=0.6u l=0.13u $ wide, so the slave follows within a short STROBE
XPO5 o2 strobe_b o3 VDD sg13_lv_pmos w=0.6u l=0.13u $ wide, so the slave follows within a short STROBE
XPO6 po6 HOLD VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ two in series drive the keeper only
XPO7 o4 o3 po6 VDD sg13_lv_pmos w=0.3u l=0.13u $ two in series drive the keeper only
XNO6 o4 o3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XNO7 o4 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, HOLD is static
XPO8 po8 o4 VDDP VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XPO9 o3 STROBE po8 VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XNO9 o3 strobe_b no8 VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XNO8 no8 o4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum

* Drive Q from VDD, low while HOLD is high. The HOLD device sits next to VDD,
* so the collapsed slave node opens no path into VDDP.
XPQ1 pq HOLD VDD VDD sg13_lv_pmos w=3u l=0.25u $ off in power-down at the full VDS, so long: 4 nA at ff_hot against 24 nA at 0.13 um
XPQ2 Q o3 pq VDD sg13_lv_pmos w=3u l=0.13u $ two in series drive a flip-flop input and 20 fF in about 60 ps
XNQ1 Q o3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ half the stacked PMOS width, for a falling Q as fast as a rising one
XNQ2 Q HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u $ HOLD is static, sized to hold Q against the load's coupling
.ends io
