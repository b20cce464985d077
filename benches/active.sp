* flowsense active current bench
.include $ROOT/spice/column.sp
.include $ROOT/spice/flowsense.sp
.include $ROOT/benches/stim/active.inc
.include $ROOT/benches/stim/state.inc
.include $ROOT/benches/macro_harness.inc

.save v(clk) v(vdd) i(vdd)
.tran 1n 225n 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run

let i_vdd = -i(vdd)
wrdata active.txt v(clk) v(vdd) i_vdd
.endc
.end
