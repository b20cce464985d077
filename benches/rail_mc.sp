rail_mc: sense amplifier rail margin and tail headroom, DC

* power the macro's supply, VDDP behind the header
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vclk clk 0 0
Vready ready_s 0 {vdd}
Xpdc pd clk ready_s ready vddp pdx pdx_b hold seq_clk seq_rst_b vdds foot_gate vdd vss pd_control
* start the operating point with the header on, which it misses at -40 C
.nodeset v(xpdc.pd_b)={vdd} v(xpdc.header_gate)=0 v(xpdc.clamp_gate)=0 v(pdx)=0 v(pdx_b)={vdd} v(vddp)={vdd}

* draw the reference from a supply of its own, 20 Mohm output resistance
Virs irs 0 {vdd}
Iref irs iref 10u
Rirs irs iref 20meg

* wake the bias, precharge on
Vpreb pre_b 0 0
Xbias iref pdx pdx_b pre_b vbn vpre vddp vdd vss bias

* Drive both bitlines at VPRE + cm, BL scaled by kbl so that kbl = 0 grounds it
Bbl bl 0 v = v(kbl)*(v(vpre) + v(cm))
Bblb blb 0 v = v(vpre) + v(cm)
Vkbl kbl 0 1
Vcm cm 0 0

* drive SAE from VDDP, high on the measured amplifier and low on the rest
Vsaein saein 0 {vdd}
XPS sae saein vddp vdd sg13_lv_pmos w=7.5u l=0.13u
XNS sae saein vss vss sg13_lv_nmos w=2.8u l=0.13u
Vsaein0 saein0 0 0
XPS0 sae0 saein0 vddp vdd sg13_lv_pmos w=0.5u l=0.13u
XNS0 sae0 saein0 vss vss sg13_lv_nmos w=0.2u l=0.13u

* measure on the first amplifier, loaded by a gate like the data-out register's
Xsa bl blb sae0 vbn so vddp vdd vss sense_amp
Xload soq so vddp vss sg13g2_inv_1

* load VDDP and VBN with the other fifteen columns' amplifiers, idle
Xsa1 bl blb sae vbn so1 vddp vdd vss sense_amp
Xsa2 bl blb sae vbn so2 vddp vdd vss sense_amp
Xsa3 bl blb sae vbn so3 vddp vdd vss sense_amp
Xsa4 bl blb sae vbn so4 vddp vdd vss sense_amp
Xsa5 bl blb sae vbn so5 vddp vdd vss sense_amp
Xsa6 bl blb sae vbn so6 vddp vdd vss sense_amp
Xsa7 bl blb sae vbn so7 vddp vdd vss sense_amp
Xsa8 bl blb sae vbn so8 vddp vdd vss sense_amp
Xsa9 bl blb sae vbn so9 vddp vdd vss sense_amp
Xsa10 bl blb sae vbn so10 vddp vdd vss sense_amp
Xsa11 bl blb sae vbn so11 vddp vdd vss sense_amp
Xsa12 bl blb sae vbn so12 vddp vdd vss sense_amp
Xsa13 bl blb sae vbn so13 vddp vdd vss sense_amp
Xsa14 bl blb sae vbn so14 vddp vdd vss sense_amp
Xsa15 bl blb sae vbn so15 vddp vdd vss sense_amp

* Start both operating points near the typical solution. The measured
* amplifier is set as for the tail measurement, and the idle amplifiers'
* tails follow BL. From the header's nodeset alone, an operating point takes
* 300 to 900 Newton iterations, most of the run.
.nodeset v(xpdc.clamp_sense)={vdd} v(xpdc.header_sense)={vdd} v(xpdc.latch)=0
+ v(xpdc.ready_stack)=0 v(xpdc.reset_drive)=0 v(xpdc.xgate.clkbb)=0
+ v(xpdc.xgate.net3)={vdd} v(xpdc.xgate.net4)=0 v(xpdc.xgate.net5)={vdd}
+ v(xpdc.xgate.net6)={vdd} v(xpdc.xgate.net7)=0
.nodeset v(vpre)=0.76 v(xbias.r)=0.76 v(xbias.es)=0.40 v(xbias.ga)=0.59
+ v(xbias.gp)=0.59 v(xbias.gc)=0.65
.nodeset v(xsa.out)={vdd} v(so)=0 v(soq)={vdd} v(xsa.d)=0.54 v(xsa.s)=0.35
.nodeset v(xsa1.s)=0.45 v(xsa2.s)=0.45 v(xsa3.s)=0.45 v(xsa4.s)=0.45
+ v(xsa5.s)=0.45 v(xsa6.s)=0.45 v(xsa7.s)=0.45 v(xsa8.s)=0.45 v(xsa9.s)=0.45
+ v(xsa10.s)=0.45 v(xsa11.s)=0.45 v(xsa12.s)=0.45 v(xsa13.s)=0.45
+ v(xsa14.s)=0.45 v(xsa15.s)=0.45

.options method=gear reltol=1e-4

.control
save v(vpre) v(xsa.out) v(xsa.d) v(xsa.s) v(xsa.t) @n.xsa.xm1.nsg13_lv_nmos[vdss] @n.xsa.xm2.nsg13_lv_nmos[vdss] @n.xsa.xm5.nsg13_lv_nmos[vdss]

* Find VG1(max), where an input device reaches the simulator's VDSAT. The
* sweep runs down from 0.4 V, where the pair is in triode and the operating
* point converges more readily than at balance. The last rising crossing is
* therefore the first falling one of an upward sweep. Linear interpolation between 10 mV steps moves
* the crossing by under 0.01 mV against 1 mV steps.
dc vcm 0.4 -0.2 -0.01
let edge1 = v(xsa.out) - v(xsa.s) - @n.xsa.xm1.nsg13_lv_nmos[vdss]
let edge2 = v(xsa.d) - v(xsa.s) - @n.xsa.xm2.nsg13_lv_nmos[vdss]
meas dc cm_edge1 when edge1=0 rise=last
meas dc cm_edge2 when edge2=0 rise=last
let rail_margin_mv = 1000*min(cm_edge1, cm_edge2)
print rail_margin_mv

* read the rail with both inputs on it
meas dc vpre_v find v(vpre) at=0
let vpre_mv = 1000*vpre_v
print vpre_mv

* Measure tail headroom with BLB at VPRE and BL at ground, so the diode side
* takes the whole tail current.
alter vcm dc = 0
alter vkbl dc = 0
op
let tail_headroom_mv = 1000*(v(xsa.t) - @n.xsa.xm5.nsg13_lv_nmos[vdss])
print tail_headroom_mv
.endc

.end
