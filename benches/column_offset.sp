column_offset: sense amplifier input offset of the column alone

.include $ROOT/spice/column.sp

* power the column
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vss vss 0 0

* Bias VBN with a diode like the bias block's, from the 10 uA reference.
* VPRE is the bias block's rail level at this corner, from the corner's parameters.
Iref vdd vbn 10u
XMB vbn vbn vss vss sg13_lv_nmos w=1u l=0.13u
Vpre vpre 0 {vpre}

* precharge and power-down holders off, so that the bench holds the bitlines
Vpdxb pdx_b 0 {vdd}
Vpreb pre_b 0 {vdd}

* split the bitlines about VPRE by dif, through 1 kohm
Bbl blx 0 v = v(vpre) + 0.5*v(dif)
Bblb blbx 0 v = v(vpre) - 0.5*v(dif)
Vdif dif 0 0
Rbl blx bl 1k
Rblb blbx blb 1k

* wordlines and write driver off, amplifier enabled
Vwl wl 0 0
Vwr wr 0 0
Vsae sae 0 {vdd}
Xcol bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_b pdx_b vpre wr wr wr sae vbn so vddp vdd vss vss column

* load SO with a gate like the data-out register's
Xload soq so vddp vss sg13g2_inv_1

.options method=gear reltol=1e-4

.control
save so vdd vbn
op
let vbn_mv = 1000*v(vbn)
print vbn_mv
let vh = v(vdd)/2
set vh = $&vh
dc vdif -0.04 0.04 0.0001
meas dc offset when v(so)=$vh rise=1
let offset_mv = 1000*offset
print offset_mv
.endc

.end
