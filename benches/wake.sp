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
.tran 1n 2375n 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run

let i_vdd = -i(vdd)
let i_vddp = @n.xmacro.xpdc.xheader.nsg13_lv_pmos[ids]
let rref = v(xmacro.xbias.r)
let i_array = @n.xmacro.xvssa.xfoot.nsg13_lv_nmos[ids] + @n.xmacro.xvssa.xcn4.nsg13_lv_nmos[ids] + @n.xmacro.xvssa.xcp.nsg13_lv_pmos[ids]
let i_sequencer = @n.xmacro.xpdc.xseqhead.nsg13_lv_pmos[ids]
wrdata wake.txt v(clk) v(vdd) v(pd) i_vdd i_vddp rref v(xmacro.sae) v(xmacro.vddp) v(xmacro.vbn) v(xmacro.vpre) i_array i_sequencer v(xmacro.vssa) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
