* Row decoder and wordline drivers

.subckt row_decoder A0 A1 A2 A3 WLEN HOLD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS

* Buffer HOLD on VDD, since the clamps must work while VDDP is down. Both
* stages stay narrow for their leakage in power-down. The second one
* releases the 16 clamp gates within 1 ns at ss_cold, and HOLD falls half
* a period before the first access.
XPB0 hold_b HOLD VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNB0 hold_b HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPB1 clamp_on hold_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNB1 clamp_on hold_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* Invert the address, unit inverters
XPA0 a0_b A0 VDDP VDD sg13_lv_pmos w=0.6u l=0.13u
XNA0 a0_b A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPA1 a1_b A1 VDDP VDD sg13_lv_pmos w=0.6u l=0.13u
XNA1 a1_b A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPA2 a2_b A2 VDDP VDD sg13_lv_pmos w=0.6u l=0.13u
XNA2 a2_b A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPA3 a3_b A3 VDDP VDD sg13_lv_pmos w=0.6u l=0.13u
XNA3 a3_b A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Enable the low predecoder while WLEN is high and HOLD is low. The
* pull-down is wide because its fall starts the wordline.
XPE0 enable_b WLEN VDDP VDD sg13_lv_pmos w=2u l=0.13u
XPE1 enable_b hold_b VDDP VDD sg13_lv_pmos w=2u l=0.13u
XNE0 enable_b WLEN enable_s VSS sg13_lv_nmos w=3u l=0.13u
XNE1 enable_s hold_b VSS VSS sg13_lv_nmos w=3u l=0.13u

* Predecode A3:A2, static and settled before WLEN, so small
XPH0A high_b0 a3_b VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XPH0B high_b0 a2_b VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XNH0A high_b0 a3_b high_s0 VSS sg13_lv_nmos w=0.5u l=0.13u
XNH0B high_s0 a2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPH0C high0 high_b0 VDDP VDD sg13_lv_pmos w=1u l=0.13u
XNH0C high0 high_b0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u

XPH1A high_b1 a3_b VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XPH1B high_b1 A2 VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XNH1A high_b1 a3_b high_s1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNH1B high_s1 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPH1C high1 high_b1 VDDP VDD sg13_lv_pmos w=1u l=0.13u
XNH1C high1 high_b1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u

XPH2A high_b2 A3 VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XPH2B high_b2 a2_b VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XNH2A high_b2 A3 high_s2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNH2B high_s2 a2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPH2C high2 high_b2 VDDP VDD sg13_lv_pmos w=1u l=0.13u
XNH2C high2 high_b2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u

XPH3A high_b3 A3 VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XPH3B high_b3 A2 VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XNH3A high_b3 A3 high_s3 VSS sg13_lv_nmos w=0.5u l=0.13u
XNH3B high_s3 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPH3C high3 high_b3 VDDP VDD sg13_lv_pmos w=1u l=0.13u
XNH3C high3 high_b3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* Predecode A1:A0, gated by the enable. The NOR's series PMOS are wide
* because each line drives four final gates on the rising edge, with the
* late enable next to the output.
XPL0A low_b0 a1_b VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XPL0B low_b0 a0_b VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XNL0A low_b0 a1_b low_s0 VSS sg13_lv_nmos w=0.5u l=0.13u
XNL0B low_s0 a0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPL0C low_p0 low_b0 VDDP VDD sg13_lv_pmos w=2.5u l=0.13u
XPL0D low0 enable_b low_p0 VDD sg13_lv_pmos w=2.5u l=0.13u
XNL0C low0 low_b0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNL0D low0 enable_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XPL1A low_b1 a1_b VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XPL1B low_b1 A0 VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XNL1A low_b1 a1_b low_s1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNL1B low_s1 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPL1C low_p1 low_b1 VDDP VDD sg13_lv_pmos w=2.5u l=0.13u
XPL1D low1 enable_b low_p1 VDD sg13_lv_pmos w=2.5u l=0.13u
XNL1C low1 low_b1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNL1D low1 enable_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XPL2A low_b2 A1 VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XPL2B low_b2 a0_b VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XNL2A low_b2 A1 low_s2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNL2B low_s2 a0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPL2C low_p2 low_b2 VDDP VDD sg13_lv_pmos w=2.5u l=0.13u
XPL2D low2 enable_b low_p2 VDD sg13_lv_pmos w=2.5u l=0.13u
XNL2C low2 low_b2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNL2D low2 enable_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XPL3A low_b3 A1 VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XPL3B low_b3 A0 VDDP VDD sg13_lv_pmos w=0.4u l=0.13u
XNL3A low_b3 A1 low_s3 VSS sg13_lv_nmos w=0.5u l=0.13u
XNL3B low_s3 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPL3C low_p3 low_b3 VDDP VDD sg13_lv_pmos w=2.5u l=0.13u
XPL3D low3 enable_b low_p3 VDD sg13_lv_pmos w=2.5u l=0.13u
XNL3C low3 low_b3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNL3D low3 enable_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* Select one row from the two predecoders, the late low line on top
XPF0A wl_b0 low0 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF0B wl_b0 high0 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF0A wl_b0 low0 final0 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF0B final0 high0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF1A wl_b1 low1 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF1B wl_b1 high0 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF1A wl_b1 low1 final1 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF1B final1 high0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF2A wl_b2 low2 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF2B wl_b2 high0 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF2A wl_b2 low2 final2 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF2B final2 high0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF3A wl_b3 low3 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF3B wl_b3 high0 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF3A wl_b3 low3 final3 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF3B final3 high0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF4A wl_b4 low0 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF4B wl_b4 high1 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF4A wl_b4 low0 final4 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF4B final4 high1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF5A wl_b5 low1 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF5B wl_b5 high1 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF5A wl_b5 low1 final5 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF5B final5 high1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF6A wl_b6 low2 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF6B wl_b6 high1 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF6A wl_b6 low2 final6 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF6B final6 high1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF7A wl_b7 low3 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF7B wl_b7 high1 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF7A wl_b7 low3 final7 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF7B final7 high1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF8A wl_b8 low0 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF8B wl_b8 high2 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF8A wl_b8 low0 final8 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF8B final8 high2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF9A wl_b9 low1 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF9B wl_b9 high2 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF9A wl_b9 low1 final9 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF9B final9 high2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF10A wl_b10 low2 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF10B wl_b10 high2 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF10A wl_b10 low2 final10 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF10B final10 high2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF11A wl_b11 low3 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF11B wl_b11 high2 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF11A wl_b11 low3 final11 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF11B final11 high2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF12A wl_b12 low0 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF12B wl_b12 high3 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF12A wl_b12 low0 final12 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF12B final12 high3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF13A wl_b13 low1 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF13B wl_b13 high3 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF13A wl_b13 low1 final13 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF13B final13 high3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF14A wl_b14 low2 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF14B wl_b14 high3 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF14A wl_b14 low2 final14 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF14B final14 high3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPF15A wl_b15 low3 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XPF15B wl_b15 high3 VDDP VDD sg13_lv_pmos w=0.8u l=0.13u
XNF15A wl_b15 low3 final15 VSS sg13_lv_nmos w=1.2u l=0.13u
XNF15B final15 high3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* Drive the wordlines on VDDP. A wordline carries 32 access gates and
* 15 fF of wire, and 3.5 um reaches 90 % within 0.43 ns of WLEN at
* ss_cold.
XPD0 WL0 wl_b0 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND0 WL0 wl_b0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD1 WL1 wl_b1 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND1 WL1 wl_b1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD2 WL2 wl_b2 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND2 WL2 wl_b2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD3 WL3 wl_b3 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND3 WL3 wl_b3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD4 WL4 wl_b4 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND4 WL4 wl_b4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD5 WL5 wl_b5 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND5 WL5 wl_b5 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD6 WL6 wl_b6 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND6 WL6 wl_b6 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD7 WL7 wl_b7 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND7 WL7 wl_b7 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD8 WL8 wl_b8 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND8 WL8 wl_b8 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD9 WL9 wl_b9 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND9 WL9 wl_b9 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD10 WL10 wl_b10 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND10 WL10 wl_b10 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD11 WL11 wl_b11 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND11 WL11 wl_b11 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD12 WL12 wl_b12 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND12 WL12 wl_b12 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD13 WL13 wl_b13 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND13 WL13 wl_b13 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD14 WL14 wl_b14 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND14 WL14 wl_b14 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD15 WL15 wl_b15 VDDP VDD sg13_lv_pmos w=3.5u l=0.13u
XND15 WL15 wl_b15 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* Clamp every wordline while HOLD is high. At 3 um a clamp holds its
* line under 0.3 V against a driver that is fully on, at every corner.
XNC0 WL0 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC1 WL1 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC2 WL2 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC3 WL3 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC4 WL4 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC5 WL5 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC6 WL6 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC7 WL7 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC8 WL8 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC9 WL9 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC10 WL10 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC11 WL11 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC12 WL12 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC13 WL13 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC14 WL14 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
XNC15 WL15 clamp_on VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends row_decoder
