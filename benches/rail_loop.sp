rail_loop: precharge rail regulator phase margin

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

* wake the bias, with the top level's wire loads
Vpdx pdx 0 0
Vpdxb pdx_b 0 {vdd}
Vpreb pre_b 0 0
Xbias iref pdx pdx_b pre_b vbn vpre vddp vdd vss bias
Cvpre vpre vss 60f
Cvbn vbn vss 20f

* The loop closes inside the block on the VPRE net, where no element of the
* bench can cut it. Drive the regulator's reference node R instead and take
* the loop gain from the closed loop, T = H/(1 - H) with H = VPRE/R, which
* holds for a follower whose error amplifier sees R - VPRE.
Iinj vss xbias.r dc 0 ac 1u

* load VPRE with sixteen columns of precharge devices and bitlines
Xpre0 bl0 blb0 pre_b pdx_b vpre vdd vss precharge
Cbl0 bl0 vss 50f
Cblb0 blb0 vss 50f
Xpre1 bl1 blb1 pre_b pdx_b vpre vdd vss precharge
Cbl1 bl1 vss 50f
Cblb1 blb1 vss 50f
Xpre2 bl2 blb2 pre_b pdx_b vpre vdd vss precharge
Cbl2 bl2 vss 50f
Cblb2 blb2 vss 50f
Xpre3 bl3 blb3 pre_b pdx_b vpre vdd vss precharge
Cbl3 bl3 vss 50f
Cblb3 blb3 vss 50f
Xpre4 bl4 blb4 pre_b pdx_b vpre vdd vss precharge
Cbl4 bl4 vss 50f
Cblb4 blb4 vss 50f
Xpre5 bl5 blb5 pre_b pdx_b vpre vdd vss precharge
Cbl5 bl5 vss 50f
Cblb5 blb5 vss 50f
Xpre6 bl6 blb6 pre_b pdx_b vpre vdd vss precharge
Cbl6 bl6 vss 50f
Cblb6 blb6 vss 50f
Xpre7 bl7 blb7 pre_b pdx_b vpre vdd vss precharge
Cbl7 bl7 vss 50f
Cblb7 blb7 vss 50f
Xpre8 bl8 blb8 pre_b pdx_b vpre vdd vss precharge
Cbl8 bl8 vss 50f
Cblb8 blb8 vss 50f
Xpre9 bl9 blb9 pre_b pdx_b vpre vdd vss precharge
Cbl9 bl9 vss 50f
Cblb9 blb9 vss 50f
Xpre10 bl10 blb10 pre_b pdx_b vpre vdd vss precharge
Cbl10 bl10 vss 50f
Cblb10 blb10 vss 50f
Xpre11 bl11 blb11 pre_b pdx_b vpre vdd vss precharge
Cbl11 bl11 vss 50f
Cblb11 blb11 vss 50f
Xpre12 bl12 blb12 pre_b pdx_b vpre vdd vss precharge
Cbl12 bl12 vss 50f
Cblb12 blb12 vss 50f
Xpre13 bl13 blb13 pre_b pdx_b vpre vdd vss precharge
Cbl13 bl13 vss 50f
Cblb13 blb13 vss 50f
Xpre14 bl14 blb14 pre_b pdx_b vpre vdd vss precharge
Cbl14 bl14 vss 50f
Cblb14 blb14 vss 50f
Xpre15 bl15 blb15 pre_b pdx_b vpre vdd vss precharge
Cbl15 bl15 vss 50f
Cblb15 blb15 vss 50f

.control
save vpre xbias.r vdd

* measure with precharge on, bitlines on the rail
op
let vh = v(vdd)
set vh = $&vh
ac dec 50 1e5 1e10
let h = v(vpre)/v(xbias.r)
let gain = mag(h/(1 - h))
let phase = cph(h/(1 - h))*180/pi
meas ac unity_on_hz when gain=1 fall=1
meas ac phase_on find phase when gain=1 fall=1
let pm_on = 180 + phase_on
set pm_on = $&pm_on
print pm_on

* measure with precharge off, VPRE carrying its decoupling and wire alone
alter vpreb dc = $vh
op
ac dec 50 1e5 1e10
let h = v(vpre)/v(xbias.r)
let gain = mag(h/(1 - h))
let phase = cph(h/(1 - h))*180/pi
meas ac unity_off_hz when gain=1 fall=1
meas ac phase_off find phase when gain=1 fall=1
let pm_off = 180 + phase_off
let phase_margin_deg = min($pm_on, pm_off)
print pm_off phase_margin_deg
.endc

.end
