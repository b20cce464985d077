* column, extracted by Magic
.subckt column BL BLB VSS
C0 BL VSS
.ends column
