* 6T bitcell

* The cell is built from two half-cells so that the butterfly benches can
* break its loop with the very devices that the array uses. The pull-down
* sources sit on the array source line VSSA, which the footer holds at VSS
* in operation and which rises to about 0.3 V in power-down; every NMOS
* body stays on VSS.
.subckt bitcell_half IN OUT BIT WL VDD VSSA VSS
* Pull up with the narrowest PMOS, so that a write wins at sf_hot, and
* the shortest, because a longer one loses read margin with the bitlines
* at the rail
XPU OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* Pull down at 2.5 times the access width, for read margin at fs_hot
XPD OUT IN VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
* Pass to the bitline with a narrow device, which keeps margin, leakage
* and bitline load down and still reads over 25 uA at ss_cold
XAX BIT WL OUT VSS sg13_lv_nmos w=0.2u l=0.13u
.ends bitcell_half

.subckt bitcell BL BLB WL VDD VSSA VSS
* Cross-couple the halves, Q on the BL side
XA Q QB BLB WL VDD VSSA VSS bitcell_half
XB QB Q BL WL VDD VSSA VSS bitcell_half
.ends bitcell
