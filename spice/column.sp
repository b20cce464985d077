* Bitcell column

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B PDX_B VPRE DW DWB WSEL SAE VBN SO VDDP VDD VSSA VSS
* Place the 16 cells, row r on WLr, their sources on the array source line
XCELL0 BL BLB WL0 VDD VSSA VSS bitcell
XCELL1 BL BLB WL1 VDD VSSA VSS bitcell
XCELL2 BL BLB WL2 VDD VSSA VSS bitcell
XCELL3 BL BLB WL3 VDD VSSA VSS bitcell
XCELL4 BL BLB WL4 VDD VSSA VSS bitcell
XCELL5 BL BLB WL5 VDD VSSA VSS bitcell
XCELL6 BL BLB WL6 VDD VSSA VSS bitcell
XCELL7 BL BLB WL7 VDD VSSA VSS bitcell
XCELL8 BL BLB WL8 VDD VSSA VSS bitcell
XCELL9 BL BLB WL9 VDD VSSA VSS bitcell
XCELL10 BL BLB WL10 VDD VSSA VSS bitcell
XCELL11 BL BLB WL11 VDD VSSA VSS bitcell
XCELL12 BL BLB WL12 VDD VSSA VSS bitcell
XCELL13 BL BLB WL13 VDD VSSA VSS bitcell
XCELL14 BL BLB WL14 VDD VSSA VSS bitcell
XCELL15 BL BLB WL15 VDD VSSA VSS bitcell

* Precharge, write and sense at the foot of the column
XPRECHARGE BL BLB PRE_B PDX_B VPRE VDD VSS precharge
XWRITE BL BLB DW DWB WSEL VSS write_driver
XSENSE BL BLB SAE VBN SO VDDP VDD VSS sense_amp
.ends column
