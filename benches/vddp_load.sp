* flowsense column and io load on VDDP

* supplies
Vdd vdd 0 {vdd}
Vddp vddp 0 PWL(0 0 1n 0 2n {vdd})

* Ramp VDDP as a wake does, with PRE_B following it, the bitline holders
* on and the bias nets still low
Vpre_b pre_b 0 PWL(0 0 1n 0 2n {vdd})
Vpdx_b pdx_b 0 0
Vvpre vpre 0 0
Vvbn vbn 0 0
Vsae sae 0 0
Vwsel wsel 0 0
Vstrobe strobe 0 0
Vdclk dclk 0 0
Vhold hold 0 {vdd}
Vwl wl 0 0

* one extracted column and its data bit
Xcol bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_b pdx_b vpre dw dwb wsel sae vbn so vddp vdd 0 0 column
Xio d dclk so strobe hold q dw dwb vddp vdd 0 io
Cso so 0 3f
Cq q 0 21.42f
Rd d 0 1k
.ic v(xcol.xcell0_q)={vdd}

.options method=gear reltol=1e-4 rshunt=1e13 klu

.control
set num_threads=1
save v(vdd) i(vddp)
tran 5p 5n 0 20p

* Take the charge of the ramp less the settled current, which flows
* through the held bitlines and is no load
meas tran vdd_level find v(vdd) at=1n
meas tran charge integ i(vddp) from=0.9n to=4.9n
meas tran settled find i(vddp) at=4.9n
let vddp_load_ff = -1e15*(charge - 4e-9*settled)/vdd_level
let settled_ua = -1e6*settled
print vddp_load_ff settled_ua
.endc
.end
