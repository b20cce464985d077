* flowsense column and io loads on the shared nets
.include @HEADER@
.include @NETLIST@

* supplies
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}

* Hold every shared net at its idle level and step one at a time. The
* static nets step by 50 mV while precharge is on, so VPRE sees the
* bitlines as the regulator does between accesses.
Vpre_b pre_b 0 PWL(0 0 5n 0 5.05n {vdd})
Vwl wl5 0 PWL(0 0 7n 0 7.05n {vdd})
Vsae sae 0 PWL(0 0 9n 0 9.05n {vdd})
Vstrobe strobe 0 PWL(0 0 11n 0 11.05n {vdd})
Vdclk dclk 0 PWL(0 0 13n 0 13.05n {vdd})
Vwsel wsel 0 PWL(0 0 15n 0 15.05n {vdd})
Vvpre vpre 0 PWL(0 @VPRE@ 1n @VPRE@ 1.05n {@VPRE@+0.05})
Vvbn vbn 0 PWL(0 @VBN@ 2n @VBN@ 2.05n {@VBN@+0.05})
Vpdx_b pdx_b 0 PWL(0 {vdd} 3n {vdd} 3.05n {vdd-0.05})
Vhold hold 0 PWL(0 0 4n 0 4.05n 0.05)

* the other wordlines stay low
Vwl_off wl_off 0 0

* column and its data bit, stored word 5 holds 1
Xcol bl blb wl_off wl_off wl_off wl_off wl_off wl5 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_b pdx_b vpre dw dwb wsel sae vbn so vddp vdd 0 0 column
Xio d dclk so strobe hold q dw dwb vddp vdd 0 io
Cso so 0 3f
Cq q 0 21.42f
Rd d 0 1k
.ic v(@CELL_Q@)={vdd} v(@CELL_QB@)=0

.options method=gear reltol=1e-4 rshunt=1e13 klu

.control
set num_threads=1
tran 2p 17n 0 10p
meas tran q_vpre integ i(vvpre) from=0.95n to=1.9n
meas tran q_vbn integ i(vvbn) from=1.95n to=2.9n
meas tran q_pdx_b integ i(vpdx_b) from=2.95n to=3.9n
meas tran q_hold integ i(vhold) from=3.95n to=4.9n
meas tran q_pre_b integ i(vpre_b) from=4.95n to=6.9n
meas tran q_wl integ i(vwl) from=6.95n to=8.9n
meas tran q_sae integ i(vsae) from=8.95n to=10.9n
meas tran q_strobe integ i(vstrobe) from=10.95n to=12.9n
meas tran q_dclk integ i(vdclk) from=12.95n to=14.9n
meas tran q_wsel integ i(vwsel) from=14.95n to=16.9n
meas tran cell_start find v(@CELL_Q@) at=0.5n
echo "done"
quit
.endc
.end
