* flowsense sense amplifier

.subckt sense_amp BL BLB SAE VBN SO VDDP VDD VSS

* sense the bitlines
XM1 OUT BL S VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ 3 um2 for 3.2 mV pair sigma, wide for weak inversion and a low VDSAT
XM2 D BLB S VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ matches M1, two fingers each for the common centroid

* Mirror from the BLB side, so that OUT falls and SO rises when BL is above
* BLB. The diode side is therefore M2, and the saturation edge is taken on it.
XM3 D D VDDP VDD sg13_lv_pmos w=4u l=0.75u ng=2 $ 3 um2, long enough that gm3/gm1 stays under 0.5
XM4 OUT D VDDP VDD sg13_lv_pmos w=4u l=0.75u ng=2 $ matches M3

* switch the tail
XM6 S SAE T VSS sg13_lv_nmos w=2u l=0.13u $ under 20 mV at 20 uA
XM5 T VBN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ two fingers of the 1 um VBN diode, short for a light VBN

* Keep a few microamps in the pair while SAE is low, and tie OUT to D, so the
* mirror starts near its balance level and holds no state from the last access.
XM9 S VBN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, about 2 uA
XM10 OUT SAE D VDD sg13_lv_pmos w=0.5u l=0.13u $ settles OUT within a precharge

* Invert OUT. M11 and M12 set the pull-down to what M7 carries when OUT sits
* at D, so the trip point follows the balance level at every corner.
XM7 SO OUT VDDP VDD sg13_lv_pmos w=2u l=0.13u $ short for a light OUT, SO at mid-rail 0.45 ns after SAE
XM8 SO N VSS VSS sg13_lv_nmos w=1u l=0.13u $ matches M12
XM11 N D VDDP VDD sg13_lv_pmos w=2u l=0.13u $ matches M7
XM12 N N VSS VSS sg13_lv_nmos w=1u l=0.13u $ matches M8

* hold SO low while SAE is low
XM13 SAEB SAE VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
XM14 SAEB SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter
XM15 SO SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ outruns M7 at the idle bias
.ends sense_amp
