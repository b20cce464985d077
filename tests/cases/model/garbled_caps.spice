* column, extracted by Magic
.subckt column BL BLB VSS
C0 BL VSS 10f
Cw1 BL VSS tenf
.ends column
