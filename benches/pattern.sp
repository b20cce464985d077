* flowsense pattern bench
.include $ROOT/spice/column.sp
.include $ROOT/spice/flowsense.sp
.include $ROOT/benches/stim/pattern.inc
.include $ROOT/benches/stim/state.inc
.include $ROOT/benches/macro_harness.inc

.save v(clk) v(vdd) v(xmacro.sae) v(xmacro.strobe) v(xmacro.vpre)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7) v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11) v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15)
.save v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7) v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11) v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15)
* every wordline, for the check that no unaddressed one rises (DR-2)
.save v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
* the rail's reference and the periphery supply, for rail_recovery (DR-14)
.save v(xmacro.xbias.r) v(xmacro.vddp)
* every cell's Q node, for the check that no cell changes state unwritten
.save v(xmacro.xcol0.xcell0.q) v(xmacro.xcol0.xcell1.q) v(xmacro.xcol0.xcell2.q) v(xmacro.xcol0.xcell3.q) v(xmacro.xcol0.xcell4.q) v(xmacro.xcol0.xcell5.q) v(xmacro.xcol0.xcell6.q) v(xmacro.xcol0.xcell7.q) v(xmacro.xcol0.xcell8.q) v(xmacro.xcol0.xcell9.q) v(xmacro.xcol0.xcell10.q) v(xmacro.xcol0.xcell11.q) v(xmacro.xcol0.xcell12.q) v(xmacro.xcol0.xcell13.q) v(xmacro.xcol0.xcell14.q) v(xmacro.xcol0.xcell15.q) v(xmacro.xcol1.xcell0.q) v(xmacro.xcol1.xcell1.q) v(xmacro.xcol1.xcell2.q) v(xmacro.xcol1.xcell3.q) v(xmacro.xcol1.xcell4.q) v(xmacro.xcol1.xcell5.q) v(xmacro.xcol1.xcell6.q) v(xmacro.xcol1.xcell7.q) v(xmacro.xcol1.xcell8.q) v(xmacro.xcol1.xcell9.q) v(xmacro.xcol1.xcell10.q) v(xmacro.xcol1.xcell11.q) v(xmacro.xcol1.xcell12.q) v(xmacro.xcol1.xcell13.q) v(xmacro.xcol1.xcell14.q) v(xmacro.xcol1.xcell15.q) v(xmacro.xcol2.xcell0.q) v(xmacro.xcol2.xcell1.q) v(xmacro.xcol2.xcell2.q) v(xmacro.xcol2.xcell3.q) v(xmacro.xcol2.xcell4.q) v(xmacro.xcol2.xcell5.q) v(xmacro.xcol2.xcell6.q) v(xmacro.xcol2.xcell7.q) v(xmacro.xcol2.xcell8.q) v(xmacro.xcol2.xcell9.q) v(xmacro.xcol2.xcell10.q) v(xmacro.xcol2.xcell11.q) v(xmacro.xcol2.xcell12.q) v(xmacro.xcol2.xcell13.q) v(xmacro.xcol2.xcell14.q) v(xmacro.xcol2.xcell15.q) v(xmacro.xcol3.xcell0.q) v(xmacro.xcol3.xcell1.q) v(xmacro.xcol3.xcell2.q) v(xmacro.xcol3.xcell3.q) v(xmacro.xcol3.xcell4.q) v(xmacro.xcol3.xcell5.q) v(xmacro.xcol3.xcell6.q) v(xmacro.xcol3.xcell7.q) v(xmacro.xcol3.xcell8.q) v(xmacro.xcol3.xcell9.q) v(xmacro.xcol3.xcell10.q) v(xmacro.xcol3.xcell11.q) v(xmacro.xcol3.xcell12.q) v(xmacro.xcol3.xcell13.q) v(xmacro.xcol3.xcell14.q) v(xmacro.xcol3.xcell15.q) v(xmacro.xcol4.xcell0.q) v(xmacro.xcol4.xcell1.q) v(xmacro.xcol4.xcell2.q) v(xmacro.xcol4.xcell3.q) v(xmacro.xcol4.xcell4.q) v(xmacro.xcol4.xcell5.q) v(xmacro.xcol4.xcell6.q) v(xmacro.xcol4.xcell7.q) v(xmacro.xcol4.xcell8.q) v(xmacro.xcol4.xcell9.q) v(xmacro.xcol4.xcell10.q) v(xmacro.xcol4.xcell11.q) v(xmacro.xcol4.xcell12.q) v(xmacro.xcol4.xcell13.q) v(xmacro.xcol4.xcell14.q) v(xmacro.xcol4.xcell15.q) v(xmacro.xcol5.xcell0.q) v(xmacro.xcol5.xcell1.q) v(xmacro.xcol5.xcell2.q) v(xmacro.xcol5.xcell3.q) v(xmacro.xcol5.xcell4.q) v(xmacro.xcol5.xcell5.q) v(xmacro.xcol5.xcell6.q) v(xmacro.xcol5.xcell7.q) v(xmacro.xcol5.xcell8.q) v(xmacro.xcol5.xcell9.q) v(xmacro.xcol5.xcell10.q) v(xmacro.xcol5.xcell11.q) v(xmacro.xcol5.xcell12.q) v(xmacro.xcol5.xcell13.q) v(xmacro.xcol5.xcell14.q) v(xmacro.xcol5.xcell15.q) v(xmacro.xcol6.xcell0.q) v(xmacro.xcol6.xcell1.q) v(xmacro.xcol6.xcell2.q) v(xmacro.xcol6.xcell3.q) v(xmacro.xcol6.xcell4.q) v(xmacro.xcol6.xcell5.q) v(xmacro.xcol6.xcell6.q) v(xmacro.xcol6.xcell7.q) v(xmacro.xcol6.xcell8.q) v(xmacro.xcol6.xcell9.q) v(xmacro.xcol6.xcell10.q) v(xmacro.xcol6.xcell11.q) v(xmacro.xcol6.xcell12.q) v(xmacro.xcol6.xcell13.q) v(xmacro.xcol6.xcell14.q) v(xmacro.xcol6.xcell15.q) v(xmacro.xcol7.xcell0.q) v(xmacro.xcol7.xcell1.q) v(xmacro.xcol7.xcell2.q) v(xmacro.xcol7.xcell3.q) v(xmacro.xcol7.xcell4.q) v(xmacro.xcol7.xcell5.q) v(xmacro.xcol7.xcell6.q) v(xmacro.xcol7.xcell7.q) v(xmacro.xcol7.xcell8.q) v(xmacro.xcol7.xcell9.q) v(xmacro.xcol7.xcell10.q) v(xmacro.xcol7.xcell11.q) v(xmacro.xcol7.xcell12.q) v(xmacro.xcol7.xcell13.q) v(xmacro.xcol7.xcell14.q) v(xmacro.xcol7.xcell15.q) v(xmacro.xcol8.xcell0.q) v(xmacro.xcol8.xcell1.q) v(xmacro.xcol8.xcell2.q) v(xmacro.xcol8.xcell3.q) v(xmacro.xcol8.xcell4.q) v(xmacro.xcol8.xcell5.q) v(xmacro.xcol8.xcell6.q) v(xmacro.xcol8.xcell7.q) v(xmacro.xcol8.xcell8.q) v(xmacro.xcol8.xcell9.q) v(xmacro.xcol8.xcell10.q) v(xmacro.xcol8.xcell11.q) v(xmacro.xcol8.xcell12.q) v(xmacro.xcol8.xcell13.q) v(xmacro.xcol8.xcell14.q) v(xmacro.xcol8.xcell15.q) v(xmacro.xcol9.xcell0.q) v(xmacro.xcol9.xcell1.q) v(xmacro.xcol9.xcell2.q) v(xmacro.xcol9.xcell3.q) v(xmacro.xcol9.xcell4.q) v(xmacro.xcol9.xcell5.q) v(xmacro.xcol9.xcell6.q) v(xmacro.xcol9.xcell7.q) v(xmacro.xcol9.xcell8.q) v(xmacro.xcol9.xcell9.q) v(xmacro.xcol9.xcell10.q) v(xmacro.xcol9.xcell11.q) v(xmacro.xcol9.xcell12.q) v(xmacro.xcol9.xcell13.q) v(xmacro.xcol9.xcell14.q) v(xmacro.xcol9.xcell15.q) v(xmacro.xcol10.xcell0.q) v(xmacro.xcol10.xcell1.q) v(xmacro.xcol10.xcell2.q) v(xmacro.xcol10.xcell3.q) v(xmacro.xcol10.xcell4.q) v(xmacro.xcol10.xcell5.q) v(xmacro.xcol10.xcell6.q) v(xmacro.xcol10.xcell7.q) v(xmacro.xcol10.xcell8.q) v(xmacro.xcol10.xcell9.q) v(xmacro.xcol10.xcell10.q) v(xmacro.xcol10.xcell11.q) v(xmacro.xcol10.xcell12.q) v(xmacro.xcol10.xcell13.q) v(xmacro.xcol10.xcell14.q) v(xmacro.xcol10.xcell15.q) v(xmacro.xcol11.xcell0.q) v(xmacro.xcol11.xcell1.q) v(xmacro.xcol11.xcell2.q) v(xmacro.xcol11.xcell3.q) v(xmacro.xcol11.xcell4.q) v(xmacro.xcol11.xcell5.q) v(xmacro.xcol11.xcell6.q) v(xmacro.xcol11.xcell7.q) v(xmacro.xcol11.xcell8.q) v(xmacro.xcol11.xcell9.q) v(xmacro.xcol11.xcell10.q) v(xmacro.xcol11.xcell11.q) v(xmacro.xcol11.xcell12.q) v(xmacro.xcol11.xcell13.q) v(xmacro.xcol11.xcell14.q) v(xmacro.xcol11.xcell15.q) v(xmacro.xcol12.xcell0.q) v(xmacro.xcol12.xcell1.q) v(xmacro.xcol12.xcell2.q) v(xmacro.xcol12.xcell3.q) v(xmacro.xcol12.xcell4.q) v(xmacro.xcol12.xcell5.q) v(xmacro.xcol12.xcell6.q) v(xmacro.xcol12.xcell7.q) v(xmacro.xcol12.xcell8.q) v(xmacro.xcol12.xcell9.q) v(xmacro.xcol12.xcell10.q) v(xmacro.xcol12.xcell11.q) v(xmacro.xcol12.xcell12.q) v(xmacro.xcol12.xcell13.q) v(xmacro.xcol12.xcell14.q) v(xmacro.xcol12.xcell15.q) v(xmacro.xcol13.xcell0.q) v(xmacro.xcol13.xcell1.q) v(xmacro.xcol13.xcell2.q) v(xmacro.xcol13.xcell3.q) v(xmacro.xcol13.xcell4.q) v(xmacro.xcol13.xcell5.q) v(xmacro.xcol13.xcell6.q) v(xmacro.xcol13.xcell7.q) v(xmacro.xcol13.xcell8.q) v(xmacro.xcol13.xcell9.q) v(xmacro.xcol13.xcell10.q) v(xmacro.xcol13.xcell11.q) v(xmacro.xcol13.xcell12.q) v(xmacro.xcol13.xcell13.q) v(xmacro.xcol13.xcell14.q) v(xmacro.xcol13.xcell15.q) v(xmacro.xcol14.xcell0.q) v(xmacro.xcol14.xcell1.q) v(xmacro.xcol14.xcell2.q) v(xmacro.xcol14.xcell3.q) v(xmacro.xcol14.xcell4.q) v(xmacro.xcol14.xcell5.q) v(xmacro.xcol14.xcell6.q) v(xmacro.xcol14.xcell7.q) v(xmacro.xcol14.xcell8.q) v(xmacro.xcol14.xcell9.q) v(xmacro.xcol14.xcell10.q) v(xmacro.xcol14.xcell11.q) v(xmacro.xcol14.xcell12.q) v(xmacro.xcol14.xcell13.q) v(xmacro.xcol14.xcell14.q) v(xmacro.xcol14.xcell15.q) v(xmacro.xcol15.xcell0.q) v(xmacro.xcol15.xcell1.q) v(xmacro.xcol15.xcell2.q) v(xmacro.xcol15.xcell3.q) v(xmacro.xcol15.xcell4.q) v(xmacro.xcol15.xcell5.q) v(xmacro.xcol15.xcell6.q) v(xmacro.xcol15.xcell7.q) v(xmacro.xcol15.xcell8.q) v(xmacro.xcol15.xcell9.q) v(xmacro.xcol15.xcell10.q) v(xmacro.xcol15.xcell11.q) v(xmacro.xcol15.xcell12.q) v(xmacro.xcol15.xcell13.q) v(xmacro.xcol15.xcell14.q) v(xmacro.xcol15.xcell15.q)
.tran 1n 725n 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run

wrdata cells.txt v(xmacro.xcol0.xcell0.q) v(xmacro.xcol0.xcell1.q) v(xmacro.xcol0.xcell2.q) v(xmacro.xcol0.xcell3.q) v(xmacro.xcol0.xcell4.q) v(xmacro.xcol0.xcell5.q) v(xmacro.xcol0.xcell6.q) v(xmacro.xcol0.xcell7.q) v(xmacro.xcol0.xcell8.q) v(xmacro.xcol0.xcell9.q) v(xmacro.xcol0.xcell10.q) v(xmacro.xcol0.xcell11.q) v(xmacro.xcol0.xcell12.q) v(xmacro.xcol0.xcell13.q) v(xmacro.xcol0.xcell14.q) v(xmacro.xcol0.xcell15.q) v(xmacro.xcol1.xcell0.q) v(xmacro.xcol1.xcell1.q) v(xmacro.xcol1.xcell2.q) v(xmacro.xcol1.xcell3.q) v(xmacro.xcol1.xcell4.q) v(xmacro.xcol1.xcell5.q) v(xmacro.xcol1.xcell6.q) v(xmacro.xcol1.xcell7.q) v(xmacro.xcol1.xcell8.q) v(xmacro.xcol1.xcell9.q) v(xmacro.xcol1.xcell10.q) v(xmacro.xcol1.xcell11.q) v(xmacro.xcol1.xcell12.q) v(xmacro.xcol1.xcell13.q) v(xmacro.xcol1.xcell14.q) v(xmacro.xcol1.xcell15.q) v(xmacro.xcol2.xcell0.q) v(xmacro.xcol2.xcell1.q) v(xmacro.xcol2.xcell2.q) v(xmacro.xcol2.xcell3.q) v(xmacro.xcol2.xcell4.q) v(xmacro.xcol2.xcell5.q) v(xmacro.xcol2.xcell6.q) v(xmacro.xcol2.xcell7.q) v(xmacro.xcol2.xcell8.q) v(xmacro.xcol2.xcell9.q) v(xmacro.xcol2.xcell10.q) v(xmacro.xcol2.xcell11.q) v(xmacro.xcol2.xcell12.q) v(xmacro.xcol2.xcell13.q) v(xmacro.xcol2.xcell14.q) v(xmacro.xcol2.xcell15.q) v(xmacro.xcol3.xcell0.q) v(xmacro.xcol3.xcell1.q) v(xmacro.xcol3.xcell2.q) v(xmacro.xcol3.xcell3.q) v(xmacro.xcol3.xcell4.q) v(xmacro.xcol3.xcell5.q) v(xmacro.xcol3.xcell6.q) v(xmacro.xcol3.xcell7.q) v(xmacro.xcol3.xcell8.q) v(xmacro.xcol3.xcell9.q) v(xmacro.xcol3.xcell10.q) v(xmacro.xcol3.xcell11.q) v(xmacro.xcol3.xcell12.q) v(xmacro.xcol3.xcell13.q) v(xmacro.xcol3.xcell14.q) v(xmacro.xcol3.xcell15.q) v(xmacro.xcol4.xcell0.q) v(xmacro.xcol4.xcell1.q) v(xmacro.xcol4.xcell2.q) v(xmacro.xcol4.xcell3.q) v(xmacro.xcol4.xcell4.q) v(xmacro.xcol4.xcell5.q) v(xmacro.xcol4.xcell6.q) v(xmacro.xcol4.xcell7.q) v(xmacro.xcol4.xcell8.q) v(xmacro.xcol4.xcell9.q) v(xmacro.xcol4.xcell10.q) v(xmacro.xcol4.xcell11.q) v(xmacro.xcol4.xcell12.q) v(xmacro.xcol4.xcell13.q) v(xmacro.xcol4.xcell14.q) v(xmacro.xcol4.xcell15.q) v(xmacro.xcol5.xcell0.q) v(xmacro.xcol5.xcell1.q) v(xmacro.xcol5.xcell2.q) v(xmacro.xcol5.xcell3.q) v(xmacro.xcol5.xcell4.q) v(xmacro.xcol5.xcell5.q) v(xmacro.xcol5.xcell6.q) v(xmacro.xcol5.xcell7.q) v(xmacro.xcol5.xcell8.q) v(xmacro.xcol5.xcell9.q) v(xmacro.xcol5.xcell10.q) v(xmacro.xcol5.xcell11.q) v(xmacro.xcol5.xcell12.q) v(xmacro.xcol5.xcell13.q) v(xmacro.xcol5.xcell14.q) v(xmacro.xcol5.xcell15.q) v(xmacro.xcol6.xcell0.q) v(xmacro.xcol6.xcell1.q) v(xmacro.xcol6.xcell2.q) v(xmacro.xcol6.xcell3.q) v(xmacro.xcol6.xcell4.q) v(xmacro.xcol6.xcell5.q) v(xmacro.xcol6.xcell6.q) v(xmacro.xcol6.xcell7.q) v(xmacro.xcol6.xcell8.q) v(xmacro.xcol6.xcell9.q) v(xmacro.xcol6.xcell10.q) v(xmacro.xcol6.xcell11.q) v(xmacro.xcol6.xcell12.q) v(xmacro.xcol6.xcell13.q) v(xmacro.xcol6.xcell14.q) v(xmacro.xcol6.xcell15.q) v(xmacro.xcol7.xcell0.q) v(xmacro.xcol7.xcell1.q) v(xmacro.xcol7.xcell2.q) v(xmacro.xcol7.xcell3.q) v(xmacro.xcol7.xcell4.q) v(xmacro.xcol7.xcell5.q) v(xmacro.xcol7.xcell6.q) v(xmacro.xcol7.xcell7.q) v(xmacro.xcol7.xcell8.q) v(xmacro.xcol7.xcell9.q) v(xmacro.xcol7.xcell10.q) v(xmacro.xcol7.xcell11.q) v(xmacro.xcol7.xcell12.q) v(xmacro.xcol7.xcell13.q) v(xmacro.xcol7.xcell14.q) v(xmacro.xcol7.xcell15.q) v(xmacro.xcol8.xcell0.q) v(xmacro.xcol8.xcell1.q) v(xmacro.xcol8.xcell2.q) v(xmacro.xcol8.xcell3.q) v(xmacro.xcol8.xcell4.q) v(xmacro.xcol8.xcell5.q) v(xmacro.xcol8.xcell6.q) v(xmacro.xcol8.xcell7.q) v(xmacro.xcol8.xcell8.q) v(xmacro.xcol8.xcell9.q) v(xmacro.xcol8.xcell10.q) v(xmacro.xcol8.xcell11.q) v(xmacro.xcol8.xcell12.q) v(xmacro.xcol8.xcell13.q) v(xmacro.xcol8.xcell14.q) v(xmacro.xcol8.xcell15.q) v(xmacro.xcol9.xcell0.q) v(xmacro.xcol9.xcell1.q) v(xmacro.xcol9.xcell2.q) v(xmacro.xcol9.xcell3.q) v(xmacro.xcol9.xcell4.q) v(xmacro.xcol9.xcell5.q) v(xmacro.xcol9.xcell6.q) v(xmacro.xcol9.xcell7.q) v(xmacro.xcol9.xcell8.q) v(xmacro.xcol9.xcell9.q) v(xmacro.xcol9.xcell10.q) v(xmacro.xcol9.xcell11.q) v(xmacro.xcol9.xcell12.q) v(xmacro.xcol9.xcell13.q) v(xmacro.xcol9.xcell14.q) v(xmacro.xcol9.xcell15.q) v(xmacro.xcol10.xcell0.q) v(xmacro.xcol10.xcell1.q) v(xmacro.xcol10.xcell2.q) v(xmacro.xcol10.xcell3.q) v(xmacro.xcol10.xcell4.q) v(xmacro.xcol10.xcell5.q) v(xmacro.xcol10.xcell6.q) v(xmacro.xcol10.xcell7.q) v(xmacro.xcol10.xcell8.q) v(xmacro.xcol10.xcell9.q) v(xmacro.xcol10.xcell10.q) v(xmacro.xcol10.xcell11.q) v(xmacro.xcol10.xcell12.q) v(xmacro.xcol10.xcell13.q) v(xmacro.xcol10.xcell14.q) v(xmacro.xcol10.xcell15.q) v(xmacro.xcol11.xcell0.q) v(xmacro.xcol11.xcell1.q) v(xmacro.xcol11.xcell2.q) v(xmacro.xcol11.xcell3.q) v(xmacro.xcol11.xcell4.q) v(xmacro.xcol11.xcell5.q) v(xmacro.xcol11.xcell6.q) v(xmacro.xcol11.xcell7.q) v(xmacro.xcol11.xcell8.q) v(xmacro.xcol11.xcell9.q) v(xmacro.xcol11.xcell10.q) v(xmacro.xcol11.xcell11.q) v(xmacro.xcol11.xcell12.q) v(xmacro.xcol11.xcell13.q) v(xmacro.xcol11.xcell14.q) v(xmacro.xcol11.xcell15.q) v(xmacro.xcol12.xcell0.q) v(xmacro.xcol12.xcell1.q) v(xmacro.xcol12.xcell2.q) v(xmacro.xcol12.xcell3.q) v(xmacro.xcol12.xcell4.q) v(xmacro.xcol12.xcell5.q) v(xmacro.xcol12.xcell6.q) v(xmacro.xcol12.xcell7.q) v(xmacro.xcol12.xcell8.q) v(xmacro.xcol12.xcell9.q) v(xmacro.xcol12.xcell10.q) v(xmacro.xcol12.xcell11.q) v(xmacro.xcol12.xcell12.q) v(xmacro.xcol12.xcell13.q) v(xmacro.xcol12.xcell14.q) v(xmacro.xcol12.xcell15.q) v(xmacro.xcol13.xcell0.q) v(xmacro.xcol13.xcell1.q) v(xmacro.xcol13.xcell2.q) v(xmacro.xcol13.xcell3.q) v(xmacro.xcol13.xcell4.q) v(xmacro.xcol13.xcell5.q) v(xmacro.xcol13.xcell6.q) v(xmacro.xcol13.xcell7.q) v(xmacro.xcol13.xcell8.q) v(xmacro.xcol13.xcell9.q) v(xmacro.xcol13.xcell10.q) v(xmacro.xcol13.xcell11.q) v(xmacro.xcol13.xcell12.q) v(xmacro.xcol13.xcell13.q) v(xmacro.xcol13.xcell14.q) v(xmacro.xcol13.xcell15.q) v(xmacro.xcol14.xcell0.q) v(xmacro.xcol14.xcell1.q) v(xmacro.xcol14.xcell2.q) v(xmacro.xcol14.xcell3.q) v(xmacro.xcol14.xcell4.q) v(xmacro.xcol14.xcell5.q) v(xmacro.xcol14.xcell6.q) v(xmacro.xcol14.xcell7.q) v(xmacro.xcol14.xcell8.q) v(xmacro.xcol14.xcell9.q) v(xmacro.xcol14.xcell10.q) v(xmacro.xcol14.xcell11.q) v(xmacro.xcol14.xcell12.q) v(xmacro.xcol14.xcell13.q) v(xmacro.xcol14.xcell14.q) v(xmacro.xcol14.xcell15.q) v(xmacro.xcol15.xcell0.q) v(xmacro.xcol15.xcell1.q) v(xmacro.xcol15.xcell2.q) v(xmacro.xcol15.xcell3.q) v(xmacro.xcol15.xcell4.q) v(xmacro.xcol15.xcell5.q) v(xmacro.xcol15.xcell6.q) v(xmacro.xcol15.xcell7.q) v(xmacro.xcol15.xcell8.q) v(xmacro.xcol15.xcell9.q) v(xmacro.xcol15.xcell10.q) v(xmacro.xcol15.xcell11.q) v(xmacro.xcol15.xcell12.q) v(xmacro.xcol15.xcell13.q) v(xmacro.xcol15.xcell14.q) v(xmacro.xcol15.xcell15.q)
wrdata pattern.txt v(clk) v(vdd) v(xmacro.sae) v(xmacro.strobe) v(xmacro.vpre) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7) v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11) v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15) v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7) v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11) v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(xmacro.xbias.r) v(xmacro.vddp)
.endc
.end
