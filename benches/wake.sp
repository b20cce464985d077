* flowsense wake bench
.include $ROOT/spice/column.sp
.include $ROOT/spice/flowsense.sp
.include $ROOT/benches/stim/wake.inc
.include $ROOT/benches/stim/wake_state.inc
.include $ROOT/benches/macro_harness.inc

.save v(clk) v(vdd) v(pd) i(vdd) v(xmacro.sae) v(xmacro.vddp) v(xmacro.vbn) v(xmacro.vpre)
.save @n.xmacro.xpdc.xheader.nsg13_lv_pmos[ids] v(xmacro.xbias.r)
.save v(xmacro.vssa) @n.xmacro.xvssa.xfoot.nsg13_lv_nmos[ids] @n.xmacro.xvssa.xcn4.nsg13_lv_nmos[ids]
.save @n.xmacro.xvssa.xcp.nsg13_lv_pmos[ids] @n.xmacro.xpdc.xseqhead.nsg13_lv_pmos[ids]
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* every cell's Q node, for the check that no cell changes state
.save v(xmacro.xcol0.xcell0_q) v(xmacro.xcol0.xcell1_q) v(xmacro.xcol0.xcell2_q) v(xmacro.xcol0.xcell3_q) v(xmacro.xcol0.xcell4_q) v(xmacro.xcol0.xcell5_q) v(xmacro.xcol0.xcell6_q) v(xmacro.xcol0.xcell7_q) v(xmacro.xcol0.xcell8_q) v(xmacro.xcol0.xcell9_q) v(xmacro.xcol0.xcell10_q) v(xmacro.xcol0.xcell11_q) v(xmacro.xcol0.xcell12_q) v(xmacro.xcol0.xcell13_q) v(xmacro.xcol0.xcell14_q) v(xmacro.xcol0.xcell15_q) v(xmacro.xcol1.xcell0_q) v(xmacro.xcol1.xcell1_q) v(xmacro.xcol1.xcell2_q) v(xmacro.xcol1.xcell3_q) v(xmacro.xcol1.xcell4_q) v(xmacro.xcol1.xcell5_q) v(xmacro.xcol1.xcell6_q) v(xmacro.xcol1.xcell7_q) v(xmacro.xcol1.xcell8_q) v(xmacro.xcol1.xcell9_q) v(xmacro.xcol1.xcell10_q) v(xmacro.xcol1.xcell11_q) v(xmacro.xcol1.xcell12_q) v(xmacro.xcol1.xcell13_q) v(xmacro.xcol1.xcell14_q) v(xmacro.xcol1.xcell15_q) v(xmacro.xcol2.xcell0_q) v(xmacro.xcol2.xcell1_q) v(xmacro.xcol2.xcell2_q) v(xmacro.xcol2.xcell3_q) v(xmacro.xcol2.xcell4_q) v(xmacro.xcol2.xcell5_q) v(xmacro.xcol2.xcell6_q) v(xmacro.xcol2.xcell7_q) v(xmacro.xcol2.xcell8_q) v(xmacro.xcol2.xcell9_q) v(xmacro.xcol2.xcell10_q) v(xmacro.xcol2.xcell11_q) v(xmacro.xcol2.xcell12_q) v(xmacro.xcol2.xcell13_q) v(xmacro.xcol2.xcell14_q) v(xmacro.xcol2.xcell15_q) v(xmacro.xcol3.xcell0_q) v(xmacro.xcol3.xcell1_q) v(xmacro.xcol3.xcell2_q) v(xmacro.xcol3.xcell3_q) v(xmacro.xcol3.xcell4_q) v(xmacro.xcol3.xcell5_q) v(xmacro.xcol3.xcell6_q) v(xmacro.xcol3.xcell7_q) v(xmacro.xcol3.xcell8_q) v(xmacro.xcol3.xcell9_q) v(xmacro.xcol3.xcell10_q) v(xmacro.xcol3.xcell11_q) v(xmacro.xcol3.xcell12_q) v(xmacro.xcol3.xcell13_q) v(xmacro.xcol3.xcell14_q) v(xmacro.xcol3.xcell15_q) v(xmacro.xcol4.xcell0_q) v(xmacro.xcol4.xcell1_q) v(xmacro.xcol4.xcell2_q) v(xmacro.xcol4.xcell3_q) v(xmacro.xcol4.xcell4_q) v(xmacro.xcol4.xcell5_q) v(xmacro.xcol4.xcell6_q) v(xmacro.xcol4.xcell7_q) v(xmacro.xcol4.xcell8_q) v(xmacro.xcol4.xcell9_q) v(xmacro.xcol4.xcell10_q) v(xmacro.xcol4.xcell11_q) v(xmacro.xcol4.xcell12_q) v(xmacro.xcol4.xcell13_q) v(xmacro.xcol4.xcell14_q) v(xmacro.xcol4.xcell15_q) v(xmacro.xcol5.xcell0_q) v(xmacro.xcol5.xcell1_q) v(xmacro.xcol5.xcell2_q) v(xmacro.xcol5.xcell3_q) v(xmacro.xcol5.xcell4_q) v(xmacro.xcol5.xcell5_q) v(xmacro.xcol5.xcell6_q) v(xmacro.xcol5.xcell7_q) v(xmacro.xcol5.xcell8_q) v(xmacro.xcol5.xcell9_q) v(xmacro.xcol5.xcell10_q) v(xmacro.xcol5.xcell11_q) v(xmacro.xcol5.xcell12_q) v(xmacro.xcol5.xcell13_q) v(xmacro.xcol5.xcell14_q) v(xmacro.xcol5.xcell15_q) v(xmacro.xcol6.xcell0_q) v(xmacro.xcol6.xcell1_q) v(xmacro.xcol6.xcell2_q) v(xmacro.xcol6.xcell3_q) v(xmacro.xcol6.xcell4_q) v(xmacro.xcol6.xcell5_q) v(xmacro.xcol6.xcell6_q) v(xmacro.xcol6.xcell7_q) v(xmacro.xcol6.xcell8_q) v(xmacro.xcol6.xcell9_q) v(xmacro.xcol6.xcell10_q) v(xmacro.xcol6.xcell11_q) v(xmacro.xcol6.xcell12_q) v(xmacro.xcol6.xcell13_q) v(xmacro.xcol6.xcell14_q) v(xmacro.xcol6.xcell15_q) v(xmacro.xcol7.xcell0_q) v(xmacro.xcol7.xcell1_q) v(xmacro.xcol7.xcell2_q) v(xmacro.xcol7.xcell3_q) v(xmacro.xcol7.xcell4_q) v(xmacro.xcol7.xcell5_q) v(xmacro.xcol7.xcell6_q) v(xmacro.xcol7.xcell7_q) v(xmacro.xcol7.xcell8_q) v(xmacro.xcol7.xcell9_q) v(xmacro.xcol7.xcell10_q) v(xmacro.xcol7.xcell11_q) v(xmacro.xcol7.xcell12_q) v(xmacro.xcol7.xcell13_q) v(xmacro.xcol7.xcell14_q) v(xmacro.xcol7.xcell15_q) v(xmacro.xcol8.xcell0_q) v(xmacro.xcol8.xcell1_q) v(xmacro.xcol8.xcell2_q) v(xmacro.xcol8.xcell3_q) v(xmacro.xcol8.xcell4_q) v(xmacro.xcol8.xcell5_q) v(xmacro.xcol8.xcell6_q) v(xmacro.xcol8.xcell7_q) v(xmacro.xcol8.xcell8_q) v(xmacro.xcol8.xcell9_q) v(xmacro.xcol8.xcell10_q) v(xmacro.xcol8.xcell11_q) v(xmacro.xcol8.xcell12_q) v(xmacro.xcol8.xcell13_q) v(xmacro.xcol8.xcell14_q) v(xmacro.xcol8.xcell15_q) v(xmacro.xcol9.xcell0_q) v(xmacro.xcol9.xcell1_q) v(xmacro.xcol9.xcell2_q) v(xmacro.xcol9.xcell3_q) v(xmacro.xcol9.xcell4_q) v(xmacro.xcol9.xcell5_q) v(xmacro.xcol9.xcell6_q) v(xmacro.xcol9.xcell7_q) v(xmacro.xcol9.xcell8_q) v(xmacro.xcol9.xcell9_q) v(xmacro.xcol9.xcell10_q) v(xmacro.xcol9.xcell11_q) v(xmacro.xcol9.xcell12_q) v(xmacro.xcol9.xcell13_q) v(xmacro.xcol9.xcell14_q) v(xmacro.xcol9.xcell15_q) v(xmacro.xcol10.xcell0_q) v(xmacro.xcol10.xcell1_q) v(xmacro.xcol10.xcell2_q) v(xmacro.xcol10.xcell3_q) v(xmacro.xcol10.xcell4_q) v(xmacro.xcol10.xcell5_q) v(xmacro.xcol10.xcell6_q) v(xmacro.xcol10.xcell7_q) v(xmacro.xcol10.xcell8_q) v(xmacro.xcol10.xcell9_q) v(xmacro.xcol10.xcell10_q) v(xmacro.xcol10.xcell11_q) v(xmacro.xcol10.xcell12_q) v(xmacro.xcol10.xcell13_q) v(xmacro.xcol10.xcell14_q) v(xmacro.xcol10.xcell15_q) v(xmacro.xcol11.xcell0_q) v(xmacro.xcol11.xcell1_q) v(xmacro.xcol11.xcell2_q) v(xmacro.xcol11.xcell3_q) v(xmacro.xcol11.xcell4_q) v(xmacro.xcol11.xcell5_q) v(xmacro.xcol11.xcell6_q) v(xmacro.xcol11.xcell7_q) v(xmacro.xcol11.xcell8_q) v(xmacro.xcol11.xcell9_q) v(xmacro.xcol11.xcell10_q) v(xmacro.xcol11.xcell11_q) v(xmacro.xcol11.xcell12_q) v(xmacro.xcol11.xcell13_q) v(xmacro.xcol11.xcell14_q) v(xmacro.xcol11.xcell15_q) v(xmacro.xcol12.xcell0_q) v(xmacro.xcol12.xcell1_q) v(xmacro.xcol12.xcell2_q) v(xmacro.xcol12.xcell3_q) v(xmacro.xcol12.xcell4_q) v(xmacro.xcol12.xcell5_q) v(xmacro.xcol12.xcell6_q) v(xmacro.xcol12.xcell7_q) v(xmacro.xcol12.xcell8_q) v(xmacro.xcol12.xcell9_q) v(xmacro.xcol12.xcell10_q) v(xmacro.xcol12.xcell11_q) v(xmacro.xcol12.xcell12_q) v(xmacro.xcol12.xcell13_q) v(xmacro.xcol12.xcell14_q) v(xmacro.xcol12.xcell15_q) v(xmacro.xcol13.xcell0_q) v(xmacro.xcol13.xcell1_q) v(xmacro.xcol13.xcell2_q) v(xmacro.xcol13.xcell3_q) v(xmacro.xcol13.xcell4_q) v(xmacro.xcol13.xcell5_q) v(xmacro.xcol13.xcell6_q) v(xmacro.xcol13.xcell7_q) v(xmacro.xcol13.xcell8_q) v(xmacro.xcol13.xcell9_q) v(xmacro.xcol13.xcell10_q) v(xmacro.xcol13.xcell11_q) v(xmacro.xcol13.xcell12_q) v(xmacro.xcol13.xcell13_q) v(xmacro.xcol13.xcell14_q) v(xmacro.xcol13.xcell15_q) v(xmacro.xcol14.xcell0_q) v(xmacro.xcol14.xcell1_q) v(xmacro.xcol14.xcell2_q) v(xmacro.xcol14.xcell3_q) v(xmacro.xcol14.xcell4_q) v(xmacro.xcol14.xcell5_q) v(xmacro.xcol14.xcell6_q) v(xmacro.xcol14.xcell7_q) v(xmacro.xcol14.xcell8_q) v(xmacro.xcol14.xcell9_q) v(xmacro.xcol14.xcell10_q) v(xmacro.xcol14.xcell11_q) v(xmacro.xcol14.xcell12_q) v(xmacro.xcol14.xcell13_q) v(xmacro.xcol14.xcell14_q) v(xmacro.xcol14.xcell15_q) v(xmacro.xcol15.xcell0_q) v(xmacro.xcol15.xcell1_q) v(xmacro.xcol15.xcell2_q) v(xmacro.xcol15.xcell3_q) v(xmacro.xcol15.xcell4_q) v(xmacro.xcol15.xcell5_q) v(xmacro.xcol15.xcell6_q) v(xmacro.xcol15.xcell7_q) v(xmacro.xcol15.xcell8_q) v(xmacro.xcol15.xcell9_q) v(xmacro.xcol15.xcell10_q) v(xmacro.xcol15.xcell11_q) v(xmacro.xcol15.xcell12_q) v(xmacro.xcol15.xcell13_q) v(xmacro.xcol15.xcell14_q) v(xmacro.xcol15.xcell15_q)
.tran 1n 2375n 0 0.15n

.control
set wr_singlescale
set wr_vecnames
run

let i_vdd = -i(vdd)
let i_vddp = @n.xmacro.xpdc.xheader.nsg13_lv_pmos[ids]
let rref = v(xmacro.xbias.r)
let i_array = @n.xmacro.xvssa.xfoot.nsg13_lv_nmos[ids] + @n.xmacro.xvssa.xcn4.nsg13_lv_nmos[ids] + @n.xmacro.xvssa.xcp.nsg13_lv_pmos[ids]
let i_sequencer = @n.xmacro.xpdc.xseqhead.nsg13_lv_pmos[ids]
wrdata cells.txt v(xmacro.xcol0.xcell0_q) v(xmacro.xcol0.xcell1_q) v(xmacro.xcol0.xcell2_q) v(xmacro.xcol0.xcell3_q) v(xmacro.xcol0.xcell4_q) v(xmacro.xcol0.xcell5_q) v(xmacro.xcol0.xcell6_q) v(xmacro.xcol0.xcell7_q) v(xmacro.xcol0.xcell8_q) v(xmacro.xcol0.xcell9_q) v(xmacro.xcol0.xcell10_q) v(xmacro.xcol0.xcell11_q) v(xmacro.xcol0.xcell12_q) v(xmacro.xcol0.xcell13_q) v(xmacro.xcol0.xcell14_q) v(xmacro.xcol0.xcell15_q) v(xmacro.xcol1.xcell0_q) v(xmacro.xcol1.xcell1_q) v(xmacro.xcol1.xcell2_q) v(xmacro.xcol1.xcell3_q) v(xmacro.xcol1.xcell4_q) v(xmacro.xcol1.xcell5_q) v(xmacro.xcol1.xcell6_q) v(xmacro.xcol1.xcell7_q) v(xmacro.xcol1.xcell8_q) v(xmacro.xcol1.xcell9_q) v(xmacro.xcol1.xcell10_q) v(xmacro.xcol1.xcell11_q) v(xmacro.xcol1.xcell12_q) v(xmacro.xcol1.xcell13_q) v(xmacro.xcol1.xcell14_q) v(xmacro.xcol1.xcell15_q) v(xmacro.xcol2.xcell0_q) v(xmacro.xcol2.xcell1_q) v(xmacro.xcol2.xcell2_q) v(xmacro.xcol2.xcell3_q) v(xmacro.xcol2.xcell4_q) v(xmacro.xcol2.xcell5_q) v(xmacro.xcol2.xcell6_q) v(xmacro.xcol2.xcell7_q) v(xmacro.xcol2.xcell8_q) v(xmacro.xcol2.xcell9_q) v(xmacro.xcol2.xcell10_q) v(xmacro.xcol2.xcell11_q) v(xmacro.xcol2.xcell12_q) v(xmacro.xcol2.xcell13_q) v(xmacro.xcol2.xcell14_q) v(xmacro.xcol2.xcell15_q) v(xmacro.xcol3.xcell0_q) v(xmacro.xcol3.xcell1_q) v(xmacro.xcol3.xcell2_q) v(xmacro.xcol3.xcell3_q) v(xmacro.xcol3.xcell4_q) v(xmacro.xcol3.xcell5_q) v(xmacro.xcol3.xcell6_q) v(xmacro.xcol3.xcell7_q) v(xmacro.xcol3.xcell8_q) v(xmacro.xcol3.xcell9_q) v(xmacro.xcol3.xcell10_q) v(xmacro.xcol3.xcell11_q) v(xmacro.xcol3.xcell12_q) v(xmacro.xcol3.xcell13_q) v(xmacro.xcol3.xcell14_q) v(xmacro.xcol3.xcell15_q) v(xmacro.xcol4.xcell0_q) v(xmacro.xcol4.xcell1_q) v(xmacro.xcol4.xcell2_q) v(xmacro.xcol4.xcell3_q) v(xmacro.xcol4.xcell4_q) v(xmacro.xcol4.xcell5_q) v(xmacro.xcol4.xcell6_q) v(xmacro.xcol4.xcell7_q) v(xmacro.xcol4.xcell8_q) v(xmacro.xcol4.xcell9_q) v(xmacro.xcol4.xcell10_q) v(xmacro.xcol4.xcell11_q) v(xmacro.xcol4.xcell12_q) v(xmacro.xcol4.xcell13_q) v(xmacro.xcol4.xcell14_q) v(xmacro.xcol4.xcell15_q) v(xmacro.xcol5.xcell0_q) v(xmacro.xcol5.xcell1_q) v(xmacro.xcol5.xcell2_q) v(xmacro.xcol5.xcell3_q) v(xmacro.xcol5.xcell4_q) v(xmacro.xcol5.xcell5_q) v(xmacro.xcol5.xcell6_q) v(xmacro.xcol5.xcell7_q) v(xmacro.xcol5.xcell8_q) v(xmacro.xcol5.xcell9_q) v(xmacro.xcol5.xcell10_q) v(xmacro.xcol5.xcell11_q) v(xmacro.xcol5.xcell12_q) v(xmacro.xcol5.xcell13_q) v(xmacro.xcol5.xcell14_q) v(xmacro.xcol5.xcell15_q) v(xmacro.xcol6.xcell0_q) v(xmacro.xcol6.xcell1_q) v(xmacro.xcol6.xcell2_q) v(xmacro.xcol6.xcell3_q) v(xmacro.xcol6.xcell4_q) v(xmacro.xcol6.xcell5_q) v(xmacro.xcol6.xcell6_q) v(xmacro.xcol6.xcell7_q) v(xmacro.xcol6.xcell8_q) v(xmacro.xcol6.xcell9_q) v(xmacro.xcol6.xcell10_q) v(xmacro.xcol6.xcell11_q) v(xmacro.xcol6.xcell12_q) v(xmacro.xcol6.xcell13_q) v(xmacro.xcol6.xcell14_q) v(xmacro.xcol6.xcell15_q) v(xmacro.xcol7.xcell0_q) v(xmacro.xcol7.xcell1_q) v(xmacro.xcol7.xcell2_q) v(xmacro.xcol7.xcell3_q) v(xmacro.xcol7.xcell4_q) v(xmacro.xcol7.xcell5_q) v(xmacro.xcol7.xcell6_q) v(xmacro.xcol7.xcell7_q) v(xmacro.xcol7.xcell8_q) v(xmacro.xcol7.xcell9_q) v(xmacro.xcol7.xcell10_q) v(xmacro.xcol7.xcell11_q) v(xmacro.xcol7.xcell12_q) v(xmacro.xcol7.xcell13_q) v(xmacro.xcol7.xcell14_q) v(xmacro.xcol7.xcell15_q) v(xmacro.xcol8.xcell0_q) v(xmacro.xcol8.xcell1_q) v(xmacro.xcol8.xcell2_q) v(xmacro.xcol8.xcell3_q) v(xmacro.xcol8.xcell4_q) v(xmacro.xcol8.xcell5_q) v(xmacro.xcol8.xcell6_q) v(xmacro.xcol8.xcell7_q) v(xmacro.xcol8.xcell8_q) v(xmacro.xcol8.xcell9_q) v(xmacro.xcol8.xcell10_q) v(xmacro.xcol8.xcell11_q) v(xmacro.xcol8.xcell12_q) v(xmacro.xcol8.xcell13_q) v(xmacro.xcol8.xcell14_q) v(xmacro.xcol8.xcell15_q) v(xmacro.xcol9.xcell0_q) v(xmacro.xcol9.xcell1_q) v(xmacro.xcol9.xcell2_q) v(xmacro.xcol9.xcell3_q) v(xmacro.xcol9.xcell4_q) v(xmacro.xcol9.xcell5_q) v(xmacro.xcol9.xcell6_q) v(xmacro.xcol9.xcell7_q) v(xmacro.xcol9.xcell8_q) v(xmacro.xcol9.xcell9_q) v(xmacro.xcol9.xcell10_q) v(xmacro.xcol9.xcell11_q) v(xmacro.xcol9.xcell12_q) v(xmacro.xcol9.xcell13_q) v(xmacro.xcol9.xcell14_q) v(xmacro.xcol9.xcell15_q) v(xmacro.xcol10.xcell0_q) v(xmacro.xcol10.xcell1_q) v(xmacro.xcol10.xcell2_q) v(xmacro.xcol10.xcell3_q) v(xmacro.xcol10.xcell4_q) v(xmacro.xcol10.xcell5_q) v(xmacro.xcol10.xcell6_q) v(xmacro.xcol10.xcell7_q) v(xmacro.xcol10.xcell8_q) v(xmacro.xcol10.xcell9_q) v(xmacro.xcol10.xcell10_q) v(xmacro.xcol10.xcell11_q) v(xmacro.xcol10.xcell12_q) v(xmacro.xcol10.xcell13_q) v(xmacro.xcol10.xcell14_q) v(xmacro.xcol10.xcell15_q) v(xmacro.xcol11.xcell0_q) v(xmacro.xcol11.xcell1_q) v(xmacro.xcol11.xcell2_q) v(xmacro.xcol11.xcell3_q) v(xmacro.xcol11.xcell4_q) v(xmacro.xcol11.xcell5_q) v(xmacro.xcol11.xcell6_q) v(xmacro.xcol11.xcell7_q) v(xmacro.xcol11.xcell8_q) v(xmacro.xcol11.xcell9_q) v(xmacro.xcol11.xcell10_q) v(xmacro.xcol11.xcell11_q) v(xmacro.xcol11.xcell12_q) v(xmacro.xcol11.xcell13_q) v(xmacro.xcol11.xcell14_q) v(xmacro.xcol11.xcell15_q) v(xmacro.xcol12.xcell0_q) v(xmacro.xcol12.xcell1_q) v(xmacro.xcol12.xcell2_q) v(xmacro.xcol12.xcell3_q) v(xmacro.xcol12.xcell4_q) v(xmacro.xcol12.xcell5_q) v(xmacro.xcol12.xcell6_q) v(xmacro.xcol12.xcell7_q) v(xmacro.xcol12.xcell8_q) v(xmacro.xcol12.xcell9_q) v(xmacro.xcol12.xcell10_q) v(xmacro.xcol12.xcell11_q) v(xmacro.xcol12.xcell12_q) v(xmacro.xcol12.xcell13_q) v(xmacro.xcol12.xcell14_q) v(xmacro.xcol12.xcell15_q) v(xmacro.xcol13.xcell0_q) v(xmacro.xcol13.xcell1_q) v(xmacro.xcol13.xcell2_q) v(xmacro.xcol13.xcell3_q) v(xmacro.xcol13.xcell4_q) v(xmacro.xcol13.xcell5_q) v(xmacro.xcol13.xcell6_q) v(xmacro.xcol13.xcell7_q) v(xmacro.xcol13.xcell8_q) v(xmacro.xcol13.xcell9_q) v(xmacro.xcol13.xcell10_q) v(xmacro.xcol13.xcell11_q) v(xmacro.xcol13.xcell12_q) v(xmacro.xcol13.xcell13_q) v(xmacro.xcol13.xcell14_q) v(xmacro.xcol13.xcell15_q) v(xmacro.xcol14.xcell0_q) v(xmacro.xcol14.xcell1_q) v(xmacro.xcol14.xcell2_q) v(xmacro.xcol14.xcell3_q) v(xmacro.xcol14.xcell4_q) v(xmacro.xcol14.xcell5_q) v(xmacro.xcol14.xcell6_q) v(xmacro.xcol14.xcell7_q) v(xmacro.xcol14.xcell8_q) v(xmacro.xcol14.xcell9_q) v(xmacro.xcol14.xcell10_q) v(xmacro.xcol14.xcell11_q) v(xmacro.xcol14.xcell12_q) v(xmacro.xcol14.xcell13_q) v(xmacro.xcol14.xcell14_q) v(xmacro.xcol14.xcell15_q) v(xmacro.xcol15.xcell0_q) v(xmacro.xcol15.xcell1_q) v(xmacro.xcol15.xcell2_q) v(xmacro.xcol15.xcell3_q) v(xmacro.xcol15.xcell4_q) v(xmacro.xcol15.xcell5_q) v(xmacro.xcol15.xcell6_q) v(xmacro.xcol15.xcell7_q) v(xmacro.xcol15.xcell8_q) v(xmacro.xcol15.xcell9_q) v(xmacro.xcol15.xcell10_q) v(xmacro.xcol15.xcell11_q) v(xmacro.xcol15.xcell12_q) v(xmacro.xcol15.xcell13_q) v(xmacro.xcol15.xcell14_q) v(xmacro.xcol15.xcell15_q)
wrdata wake.txt v(clk) v(vdd) v(pd) i_vdd i_vddp rref v(xmacro.sae) v(xmacro.vddp) v(xmacro.vbn) v(xmacro.vpre) i_array i_sequencer v(xmacro.vssa) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
