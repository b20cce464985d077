* The cells of bench model
* column, extracted by Magic
.subckt column BL BLB WL0 VDD VSS
X0 BL WL0 q VSS sg13_lv_nmos w=0.2u l=0.13u
C0 BL VSS 10f
Cw1 BLB BL 2.5e-15
Cw2 bl WL0 c=1.5f
Cw3 VDD
+ BL 500a
Cw4 BLB VSS 7f
Cw5 BL BL 3f
Cw6 BLX VSS 4f
.ends column

* bias
.subckt bias BL VSS
C0 BL VSS 100f
.ends bias
