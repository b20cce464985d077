* Array source line footer and clamp

.subckt array_source VSSA FOOT_GATE VSS

* Hold VSSA at VSS in operation. 32 um drops about 15 mV under a whole
* row's read current of 0.6 mA at ss_cold, and its off current at ff_hot
* (about 60 nA at 0.3 V) is part of the clamp's sink in power-down.
XFOOT VSSA FOOT_GATE VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16

* Clamp VSSA in power-down with two weak diodes in parallel. The level
* settles where the clamp sinks the array's leakage, and an NMOS diode
* alone set it 80 mV apart at sf_hot and fs_hot, so a PMOS diode shares the
* current and the two skews cancel. The NMOS diode is four minimum devices
* in series with their gates on VSSA, because a longer single device has a
* lower threshold in this kit and would pull VSSA below 0.25 V.
XCN1 VSSA VSSA clamp_n1 VSS sg13_lv_nmos w=0.15u l=0.13u
XCN2 clamp_n1 VSSA clamp_n2 VSS sg13_lv_nmos w=0.15u l=0.13u
XCN3 clamp_n2 VSSA clamp_n3 VSS sg13_lv_nmos w=0.15u l=0.13u
XCN4 clamp_n3 VSSA VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* Own n-well on VSSA, so that no body effect weakens it. L = 0.5 um
* centres the window with the cells' pull-ups at L = 0.13 um: 255 mV at tt
* to 344 mV at ff_hot.
XCP VSS VSS VSSA VSSA sg13_lv_pmos w=0.15u l=0.5u
.ends array_source
