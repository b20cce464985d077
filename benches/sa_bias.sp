sa_bias: sense amplifier window against the replica-set rail

* power the macro's supply, VDDP behind the header with its decoupling
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vclk clk 0 0
Vready ready_s 0 {vdd}
Xpdc pd clk ready_s ready vddp pdx pdx_b hold seq_clk seq_rst_b vdds foot_gate vdd vss pd_control
Xdecap vddp vss cap_cmim w=30u l=30u
* start the operating point with the header on, which it misses at -40 C
.nodeset v(xpdc.pd_b)={vdd} v(xpdc.header_gate)=0 v(xpdc.clamp_gate)=0 v(pdx)=0 v(pdx_b)={vdd} v(vddp)={vdd}

* draw the reference from a supply of its own, 20 Mohm output resistance
* and 200 fF of net
Virs irs 0 {vdd}
Iref irs iref 10u
Rirs irs iref 20meg
Ciref iref vss 200f

* wake the bias, precharge on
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

* Drive SAE from VDDP like the control block's output stage. The DC
* analyses enable the measured amplifier alone, so VDDP carries what it
* carries between reads; the transient raises SAE on all 16 at 1 ns.
Vsaein saein 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
XPS sae saein vddp vdd sg13_lv_pmos w=7.5u l=0.13u
XNS sae saein vss vss sg13_lv_nmos w=2.8u l=0.13u
Csae sae vss 19f
Vsaein0 saein0 0 DC 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
XPS0 sae0 saein0 vddp vdd sg13_lv_pmos w=0.5u l=0.13u
XNS0 sae0 saein0 vss vss sg13_lv_nmos w=0.2u l=0.13u
Csae0 sae0 vss 1f

* measure on the first amplifier, loaded by a gate like the data-out register's
Rbl blx bl 1k
Rblb blbx blb 1k
Cbl bl vss 50f
Cblb blb vss 50f
Xsa bl blb sae0 vbn so vddp vdd vss sense_amp
Xload soq so vddp vss sg13g2_inv_1

* load VDDP and VBN with the other fifteen columns' amplifiers
Rbl1 blx bl1 1k
Rblb1 blbx blb1 1k
Cbl1 bl1 vss 50f
Cblb1 blb1 vss 50f
Xsa1 bl1 blb1 sae vbn so1 vddp vdd vss sense_amp
Rbl2 blx bl2 1k
Rblb2 blbx blb2 1k
Cbl2 bl2 vss 50f
Cblb2 blb2 vss 50f
Xsa2 bl2 blb2 sae vbn so2 vddp vdd vss sense_amp
Rbl3 blx bl3 1k
Rblb3 blbx blb3 1k
Cbl3 bl3 vss 50f
Cblb3 blb3 vss 50f
Xsa3 bl3 blb3 sae vbn so3 vddp vdd vss sense_amp
Rbl4 blx bl4 1k
Rblb4 blbx blb4 1k
Cbl4 bl4 vss 50f
Cblb4 blb4 vss 50f
Xsa4 bl4 blb4 sae vbn so4 vddp vdd vss sense_amp
Rbl5 blx bl5 1k
Rblb5 blbx blb5 1k
Cbl5 bl5 vss 50f
Cblb5 blb5 vss 50f
Xsa5 bl5 blb5 sae vbn so5 vddp vdd vss sense_amp
Rbl6 blx bl6 1k
Rblb6 blbx blb6 1k
Cbl6 bl6 vss 50f
Cblb6 blb6 vss 50f
Xsa6 bl6 blb6 sae vbn so6 vddp vdd vss sense_amp
Rbl7 blx bl7 1k
Rblb7 blbx blb7 1k
Cbl7 bl7 vss 50f
Cblb7 blb7 vss 50f
Xsa7 bl7 blb7 sae vbn so7 vddp vdd vss sense_amp
Rbl8 blx bl8 1k
Rblb8 blbx blb8 1k
Cbl8 bl8 vss 50f
Cblb8 blb8 vss 50f
Xsa8 bl8 blb8 sae vbn so8 vddp vdd vss sense_amp
Rbl9 blx bl9 1k
Rblb9 blbx blb9 1k
Cbl9 bl9 vss 50f
Cblb9 blb9 vss 50f
Xsa9 bl9 blb9 sae vbn so9 vddp vdd vss sense_amp
Rbl10 blx bl10 1k
Rblb10 blbx blb10 1k
Cbl10 bl10 vss 50f
Cblb10 blb10 vss 50f
Xsa10 bl10 blb10 sae vbn so10 vddp vdd vss sense_amp
Rbl11 blx bl11 1k
Rblb11 blbx blb11 1k
Cbl11 bl11 vss 50f
Cblb11 blb11 vss 50f
Xsa11 bl11 blb11 sae vbn so11 vddp vdd vss sense_amp
Rbl12 blx bl12 1k
Rblb12 blbx blb12 1k
Cbl12 bl12 vss 50f
Cblb12 blb12 vss 50f
Xsa12 bl12 blb12 sae vbn so12 vddp vdd vss sense_amp
Rbl13 blx bl13 1k
Rblb13 blbx blb13 1k
Cbl13 bl13 vss 50f
Cblb13 blb13 vss 50f
Xsa13 bl13 blb13 sae vbn so13 vddp vdd vss sense_amp
Rbl14 blx bl14 1k
Rblb14 blbx blb14 1k
Cbl14 bl14 vss 50f
Cblb14 blb14 vss 50f
Xsa14 bl14 blb14 sae vbn so14 vddp vdd vss sense_amp
Rbl15 blx bl15 1k
Rblb15 blbx blb15 1k
Cbl15 bl15 vss 50f
Cblb15 blb15 vss 50f
Xsa15 bl15 blb15 sae vbn so15 vddp vdd vss sense_amp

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
let pair_sat_static_mv = 1000*min($sat_balance, min(sat1, sat2))
print pair_sat_static_mv
set pair_sat_static = $&pair_sat_static_mv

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

* Raise SAE on all 16 amplifiers with BL 80 mV under BLB, and take the
* pair's saturation margin over the first 0.5 ns of sensing, while the
* tails and SAE's own edge pull VDDP and D down.
alter vcm dc = -0.04
alter vdif dc = -0.08
tran 5p 2n
let sat1_t = v(xsa.out) - v(xsa.s) - @n.xsa.xm1.nsg13_lv_nmos[vdss]
let sat2_t = v(xsa.d) - v(xsa.s) - @n.xsa.xm2.nsg13_lv_nmos[vdss]
let vddp_t = v(vddp)
meas tran sat1_min min sat1_t from=1.05n to=1.55n
meas tran sat2_min min sat2_t from=1.05n to=1.55n
meas tran vddp_before find vddp_t at=1n
meas tran vddp_min min vddp_t from=1n to=1.55n
let vddp_droop_mv = 1000*(vddp_before - vddp_min)
let pair_sat_sense_mv = 1000*min(sat1_min, sat2_min)
let pair_sat_mv = min($pair_sat_static, pair_sat_sense_mv)
print vddp_droop_mv pair_sat_sense_mv pair_sat_mv
.endc

.end
