* wire loads of a two-bit top level, for the timing tests
.subckt flowsense CLK Q0 Q1 VDD VSS
Xdecap VDDP VSS cap_cmim w=30u l=30u
Cso0 SO0 VSS 3f
Cdw0 DW0 VSS 3f
Cdwb0 DWB0 VSS 3f
Cso1 SO1 VSS 7f
Cdw1 DW1 VSS 7f
Cdwb1 DWB1 VSS 7f
Car0 AR0 VSS 10f
Car1 AR1 VSS 11f
Car2 AR2 VSS 12f
Car3 AR3 VSS 13f
Cvpre VPRE VSS 60f
Cvbn VBN VSS 20f
Csae SAE VSS 20f
Cstrobe STROBE VSS 20f
Cpre_b PRE_B VSS 30f
Cdclk DCLK VSS 20f
Cwlen WLEN VSS 10f
Chold HOLD VSS 30f
Cpdx PDX VSS 30f
Cpdx_b PDX_B VSS 30f
Cwsel0 WSEL0 VSS 15f
Cwsel1 WSEL1 VSS 16f
.ends flowsense
