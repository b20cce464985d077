offset: sense amplifier input offset inside the column

.include $ROOT/spice/column.sp

* power the cells
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vss vss 0 0

* draw the reference from a supply of its own, 20 Mohm output resistance
* and 200 fF of net
Virs irs 0 {vdd}
Iref irs iref 10u
Rirs irs iref 20meg
Ciref iref vss 200f

* wake the bias, precharge off so that the bench holds the bitlines
Vpdx pdx 0 0
Vpdxb pdx_b 0 {vdd}
Vpreb pre_b 0 {vdd}
Xbias iref pdx pdx_b pre_b vbn vpre vddp vdd vss bias
Cvpre vpre vss 60f
Cvbn vbn vss 20f

* split the bitlines about VPRE by dif, through 1 kohm
Bbl blx 0 v = v(vpre) + 0.5*v(dif)
Bblb blbx 0 v = v(vpre) - 0.5*v(dif)
Vdif dif 0 0
Rbl blx bl 1k
Rblb blbx blb 1k

* turn the wordlines and write drivers off, enable the amplifier
Vwl wl 0 0
Vwr wr 0 0
Vsae sae 0 {vdd}
Xcol bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_b pdx_b vpre wr wr wr sae vbn so vddp vdd vss vss column

* load SO with a gate like the data-out register's
Xload soq so vddp vss sg13g2_inv_1

.options method=gear reltol=1e-4

.control
save so vdd
op
let vh = v(vdd)/2
set vh = $&vh
dc vdif -0.04 0.04 0.0001
meas dc offset when v(so)=$vh rise=1
let offset_mv = 1000*offset
print offset_mv
.endc

.end
