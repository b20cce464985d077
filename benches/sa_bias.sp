sa_bias: sense amplifier window against the replica-set rail

* power the cells
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vss vss 0 0

* draw the reference from a supply of its own, 20 Mohm output resistance
Virs irs 0 {vdd}
Iref irs iref 10u
Rirs irs iref 20meg

* wake the bias, precharge on
Vpdx pdx 0 0
Vpdxb pdx_b 0 {vdd}
Vpreb pre_b 0 0
Xbias iref pdx pdx_b pre_b vbn vpre vddp vdd vss bias
Cvpre vpre vss 60f
Cvbn vbn vss 20f

* Drive the bitlines from VPRE. BL = kbl*(VPRE + cm) + dif/2 and
* BLB = kblb*(VPRE + cm) - dif/2, so a zero k grounds that input.
Bbl blx 0 v = v(kbl)*(v(vpre) + v(cm)) + 0.5*v(dif)
Bblb blbx 0 v = v(kblb)*(v(vpre) + v(cm)) - 0.5*v(dif)
Vkbl kbl 0 1
Vkblb kblb 0 1
Vcm cm 0 0
Vdif dif 0 0
Rbl blx bl 1k
Rblb blbx blb 1k
Cbl bl vss 50f
Cblb blb vss 50f

* enable the amplifier, loaded by a gate like the data-out register's
Vsae sae 0 {vdd}
Xsa bl blb sae vbn so vddp vdd vss sense_amp
Xload soq so vddp vss sg13g2_inv_1

.options method=gear reltol=1e-4

.control
save all @n.xsa.xm1.nsg13_lv_nmos[vdss] @n.xsa.xm2.nsg13_lv_nmos[vdss] @n.xsa.xm5.nsg13_lv_nmos[vdss]

* read the rail and the bias
op
let vh = v(vdd)/2
set vh = $&vh
let vpre_v = v(vpre)
set vpre = $&vpre_v
let vbn_v = v(vbn)
let delta_mv = 1000*(v(xbias.dr) - v(xbias.y))
print vpre_v vbn_v delta_mv

* Evaluate Eq. 6.3-40 of CMOS Analog Circuit Design, Section 6.3, at the
* balance point. The diode side is M2 and M3, and beta3 comes from the
* square law through M3's own current.
let iss = @n.xsa.xm1.nsg13_lv_nmos[ids] + @n.xsa.xm2.nsg13_lv_nmos[ids]
let id3 = abs(@n.xsa.xm3.nsg13_lv_pmos[ids])
let vsg3 = v(vddp) - v(xsa.d)
let vto3 = abs(@n.xsa.xm3.nsg13_lv_pmos[vth])
let vt1 = @n.xsa.xm2.nsg13_lv_nmos[vth]
let beta3 = 2*id3/(vsg3 - vto3)^2
let vg1max_square_law_mv = 1000*(v(vddp) - sqrt(iss/beta3) - vto3 + vt1)
print vg1max_square_law_mv

* check pair saturation at balance
let sat1 = v(xsa.out) - v(xsa.s) - @n.xsa.xm1.nsg13_lv_nmos[vdss]
let sat2 = v(xsa.d) - v(xsa.s) - @n.xsa.xm2.nsg13_lv_nmos[vdss]
let sat_balance = min(sat1, sat2)
set sat_balance = $&sat_balance

* Hold BLB at VPRE and BL 80 mV below, which steers the tail into the diode side.
alter vcm dc = -0.04
alter vdif dc = -0.08
op
let sat1 = v(xsa.out) - v(xsa.s) - @n.xsa.xm1.nsg13_lv_nmos[vdss]
let sat2 = v(xsa.d) - v(xsa.s) - @n.xsa.xm2.nsg13_lv_nmos[vdss]
let pair_sat_mv = 1000*min($sat_balance, min(sat1, sat2))
print pair_sat_mv

* Measure tail headroom with BLB at VPRE and BL at ground, so the diode side takes
* the whole tail current. With BLB at ground instead, M3 and M4 carry
* nothing and the tail starves, so that case says nothing about headroom.
alter vcm dc = 0
alter vdif dc = 0
alter vkbl dc = 0
op
let tail_headroom_mv = 1000*(v(xsa.t) - @n.xsa.xm5.nsg13_lv_nmos[vdss])
print tail_headroom_mv
alter vkbl dc = 1

* find VG1(max), where an input device reaches the simulator's VDSAT
dc vcm -0.2 0.4 0.001
let edge1 = v(xsa.out) - v(xsa.s) - @n.xsa.xm1.nsg13_lv_nmos[vdss]
let edge2 = v(xsa.d) - v(xsa.s) - @n.xsa.xm2.nsg13_lv_nmos[vdss]
meas dc cm_edge1 when edge1=0 fall=1
meas dc cm_edge2 when edge2=0 fall=1
let rail_margin_mv = 1000*min(cm_edge1, cm_edge2)
let vg1max_mv = 1000*$vpre + rail_margin_mv
print vg1max_mv rail_margin_mv

* compare the offset at VPRE and after a 200 mV common-mode droop
dc vdif -0.03 0.03 0.0001
meas dc offset_rail when v(so)=$vh rise=1
set offset_rail = $&offset_rail
alter vcm dc = -0.2
dc vdif -0.03 0.03 0.0001
meas dc offset_droop when v(so)=$vh rise=1
let cm_error_mv = 1000*abs(offset_droop - $offset_rail)
print cm_error_mv
.endc

.end
