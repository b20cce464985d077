* flowsense wake under mismatch

* supplies and reference, as in the whole-macro benches
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 10u
Rref vref iref 10Meg
Ciref iref 0 200f

* Start in power-down and release PD 1 ns before the first rising edge,
* the late release of the wake bench. READY rises on that edge (WAKE = 0),
* HOLD falls with CLK at 6.5 ns, and the edge at 11.5 ns is the first that
* HOLD lets through. The host stays idle throughout.
Vpd pd_src 0 PWL(0 {vdd} 0.45n {vdd} 0.55n 0)
Rpd pd_src pd 1k
Vclk clk_src 0 PULSE(0 {vdd} 1.45n 0.1n 0.1n 4.9n 10n)
Rclk clk_src clk 100
Rce ce 0 1k
Rwe we 0 1k
Ra0 a0 0 1k
Ra1 a1 0 1k
Ra2 a2 0 1k
Ra3 a3 0 1k
Rbe0 be0 0 1k
Rbe1 be1 0 1k
Rd d 0 1k
Rwake0 wake0 0 1k
Rwake1 wake1 0 1k

* power-down control, sequencer and array source
Xpdc pd clk ready_s ready vddp pdx pdx_b hold seq_clk seq_rst_b vdds foot_gate vdd 0 pd_control
Xseq seq_clk seq_rst_b wake0 wake1 ready_s vdds 0 wake_sequencer
Xvssa vssa foot_gate 0 array_source
Xdecap vddp 0 cap_cmim w=30u l=30u

* control, decoder, bias and one extracted column with its data bit
Xctl clk ce we a0 a1 a2 a3 be0 be1 ready hold pdx ar0 ar1 ar2 ar3 wlen sae strobe pre_b wsel0 wsel1 dclk vddp vdd 0 control
Xdec ar0 ar1 ar2 ar3 wlen hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 row_decoder
Xbias iref pdx pdx_b pre_b vbn vpre vddp vdd 0 bias
Xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b pdx_b vpre dw dwb wsel0 sae vbn so vddp vdd vssa 0 column
Xio d dclk so strobe hold q dw dwb vddp vdd 0 io

* Q load, the input of a kit flip-flop and 20 fF of wire
Cq q 0 21.42f

* Load the shared nets with the other 15 columns and io cells. The values
* are those of the read-path model's slice in the model bench's run at
* ss_cold: its stage_load charge run of one extracted column and io per
* net, times the cells left out, plus the top level's wire estimate.
Cload_wl0 wl0 0 28.59f
Cload_wl1 wl1 0 28.59f
Cload_wl2 wl2 0 28.59f
Cload_wl3 wl3 0 28.59f
Cload_wl4 wl4 0 28.59f
Cload_wl5 wl5 0 28.59f
Cload_wl6 wl6 0 28.59f
Cload_wl7 wl7 0 28.59f
Cload_wl8 wl8 0 28.59f
Cload_wl9 wl9 0 28.59f
Cload_wl10 wl10 0 28.59f
Cload_wl11 wl11 0 28.59f
Cload_wl12 wl12 0 28.59f
Cload_wl13 wl13 0 28.59f
Cload_wl14 wl14 0 28.59f
Cload_wl15 wl15 0 28.59f
Cload_sae sae 0 177.2f
Cload_pre_b pre_b 0 216.9f
Cload_pdx_b pdx_b 0 49.8f
Cload_vpre vpre 0 1170f
Cload_vbn vbn 0 84.08f
Cload_strobe strobe 0 56.38f
Cload_dclk dclk 0 44.6f
Cload_hold hold 0 201.5f
Cload_wsel0 wsel0 0 42.19f
Cload_wsel1 wsel1 0 46.08f
Cload_wlen wlen 0 10f
Cload_pdx pdx 0 30f
Cload_ar0 ar0 0 10f
Cload_ar1 ar1 0 10f
Cload_ar2 ar2 0 10f
Cload_ar3 ar3 0 10f
Cload_so so 0 3f
Cload_dw dw 0 3f
Cload_dwb dwb 0 3f

* Load VDDP with the other 15 columns and io cells, 60 fF each from the
* vddp_load bench at ss_cold, which keeps the slow corner's ramp (95 fF at
* ff_hot, where that bench's settled-current correction is coarser)
Cload_vddp vddp 0 901f

* stored words, the high node of each cell, as column 0 of the wake bench
.ic v(xcol.xcell0_q)={vdd}
.ic v(xcol.xcell1_q)={vdd}
.ic v(xcol.xcell2_qb)={vdd}
.ic v(xcol.xcell3_q)={vdd}
.ic v(xcol.xcell4_qb)={vdd}
.ic v(xcol.xcell5_q)={vdd}
.ic v(xcol.xcell6_qb)={vdd}
.ic v(xcol.xcell7_q)={vdd}
.ic v(xcol.xcell8_qb)={vdd}
.ic v(xcol.xcell9_q)={vdd}
.ic v(xcol.xcell10_qb)={vdd}
.ic v(xcol.xcell11_q)={vdd}
.ic v(xcol.xcell12_qb)={vdd}
.ic v(xcol.xcell13_q)={vdd}
.ic v(xcol.xcell14_qb)={vdd}
.ic v(xcol.xcell15_q)={vdd}

* Integrate with gear under a 0.2 ns step cap, as the active deck does,
* because longer steps let Newton flip held cells.
.options method=gear reltol=1e-3 rshunt=1e13 klu noopiter

.control
set num_threads=1
save v(vdd) v(pd) v(clk) v(ready) v(hold) v(vddp) v(q) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
save v(xcol.xcell0_q) v(xcol.xcell0_qb) v(xcol.xcell1_q) v(xcol.xcell1_qb) v(xcol.xcell2_q) v(xcol.xcell2_qb) v(xcol.xcell3_q) v(xcol.xcell3_qb) v(xcol.xcell4_q) v(xcol.xcell4_qb) v(xcol.xcell5_q) v(xcol.xcell5_qb) v(xcol.xcell6_q) v(xcol.xcell6_qb) v(xcol.xcell7_q) v(xcol.xcell7_qb) v(xcol.xcell8_q) v(xcol.xcell8_qb) v(xcol.xcell9_q) v(xcol.xcell9_qb) v(xcol.xcell10_q) v(xcol.xcell10_qb) v(xcol.xcell11_q) v(xcol.xcell11_qb) v(xcol.xcell12_q) v(xcol.xcell12_qb) v(xcol.xcell13_q) v(xcol.xcell13_qb) v(xcol.xcell14_q) v(xcol.xcell14_qb) v(xcol.xcell15_q) v(xcol.xcell15_qb)
tran 0.1n 14n 0 0.2n

* read the supply and the wake's edges
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let high = 0.9*vdd_level
set vh = $&half
set v90 = $&high
meas tran pd_fall when v(pd)=$vh fall=1
meas tran ready_rise when v(ready)=$vh rise=1
meas tran hold_fall when v(hold)=$vh fall=1
meas tran vddp_up when v(vddp)=$v90 rise=1
meas tran vddp_at_ready find v(vddp) when v(ready)=$vh rise=1
let ready_ns = 1e9*(ready_rise - pd_fall)
let hold_ns = 1e9*(hold_fall - pd_fall)
let vddp_rise_ns = 1e9*(vddp_up - pd_fall)
let vddp_at_ready_mv = 1e3*vddp_at_ready

* Count each cell that is off its preset just after the operating point
* or at the end, and keep the least margin that any cell reached
let margin0 = (v(xcol.xcell0_q) - v(xcol.xcell0_qb))
meas tran start0 find margin0 at=0.4n
meas tran end0 find margin0 at=14n
meas tran least0 min margin0
let margin1 = (v(xcol.xcell1_q) - v(xcol.xcell1_qb))
meas tran start1 find margin1 at=0.4n
meas tran end1 find margin1 at=14n
meas tran least1 min margin1
let margin2 = -(v(xcol.xcell2_q) - v(xcol.xcell2_qb))
meas tran start2 find margin2 at=0.4n
meas tran end2 find margin2 at=14n
meas tran least2 min margin2
let margin3 = (v(xcol.xcell3_q) - v(xcol.xcell3_qb))
meas tran start3 find margin3 at=0.4n
meas tran end3 find margin3 at=14n
meas tran least3 min margin3
let margin4 = -(v(xcol.xcell4_q) - v(xcol.xcell4_qb))
meas tran start4 find margin4 at=0.4n
meas tran end4 find margin4 at=14n
meas tran least4 min margin4
let margin5 = (v(xcol.xcell5_q) - v(xcol.xcell5_qb))
meas tran start5 find margin5 at=0.4n
meas tran end5 find margin5 at=14n
meas tran least5 min margin5
let margin6 = -(v(xcol.xcell6_q) - v(xcol.xcell6_qb))
meas tran start6 find margin6 at=0.4n
meas tran end6 find margin6 at=14n
meas tran least6 min margin6
let margin7 = (v(xcol.xcell7_q) - v(xcol.xcell7_qb))
meas tran start7 find margin7 at=0.4n
meas tran end7 find margin7 at=14n
meas tran least7 min margin7
let margin8 = -(v(xcol.xcell8_q) - v(xcol.xcell8_qb))
meas tran start8 find margin8 at=0.4n
meas tran end8 find margin8 at=14n
meas tran least8 min margin8
let margin9 = (v(xcol.xcell9_q) - v(xcol.xcell9_qb))
meas tran start9 find margin9 at=0.4n
meas tran end9 find margin9 at=14n
meas tran least9 min margin9
let margin10 = -(v(xcol.xcell10_q) - v(xcol.xcell10_qb))
meas tran start10 find margin10 at=0.4n
meas tran end10 find margin10 at=14n
meas tran least10 min margin10
let margin11 = (v(xcol.xcell11_q) - v(xcol.xcell11_qb))
meas tran start11 find margin11 at=0.4n
meas tran end11 find margin11 at=14n
meas tran least11 min margin11
let margin12 = -(v(xcol.xcell12_q) - v(xcol.xcell12_qb))
meas tran start12 find margin12 at=0.4n
meas tran end12 find margin12 at=14n
meas tran least12 min margin12
let margin13 = (v(xcol.xcell13_q) - v(xcol.xcell13_qb))
meas tran start13 find margin13 at=0.4n
meas tran end13 find margin13 at=14n
meas tran least13 min margin13
let margin14 = -(v(xcol.xcell14_q) - v(xcol.xcell14_qb))
meas tran start14 find margin14 at=0.4n
meas tran end14 find margin14 at=14n
meas tran least14 min margin14
let margin15 = (v(xcol.xcell15_q) - v(xcol.xcell15_qb))
meas tran start15 find margin15 at=0.4n
meas tran end15 find margin15 at=14n
meas tran least15 min margin15
let cell_changes = 0
let margins = vector(16)
let cell_changes = cell_changes + ((start0 lt 0) + (end0 lt 0) gt 0)
let margins[0] = least0
let cell_changes = cell_changes + ((start1 lt 0) + (end1 lt 0) gt 0)
let margins[1] = least1
let cell_changes = cell_changes + ((start2 lt 0) + (end2 lt 0) gt 0)
let margins[2] = least2
let cell_changes = cell_changes + ((start3 lt 0) + (end3 lt 0) gt 0)
let margins[3] = least3
let cell_changes = cell_changes + ((start4 lt 0) + (end4 lt 0) gt 0)
let margins[4] = least4
let cell_changes = cell_changes + ((start5 lt 0) + (end5 lt 0) gt 0)
let margins[5] = least5
let cell_changes = cell_changes + ((start6 lt 0) + (end6 lt 0) gt 0)
let margins[6] = least6
let cell_changes = cell_changes + ((start7 lt 0) + (end7 lt 0) gt 0)
let margins[7] = least7
let cell_changes = cell_changes + ((start8 lt 0) + (end8 lt 0) gt 0)
let margins[8] = least8
let cell_changes = cell_changes + ((start9 lt 0) + (end9 lt 0) gt 0)
let margins[9] = least9
let cell_changes = cell_changes + ((start10 lt 0) + (end10 lt 0) gt 0)
let margins[10] = least10
let cell_changes = cell_changes + ((start11 lt 0) + (end11 lt 0) gt 0)
let margins[11] = least11
let cell_changes = cell_changes + ((start12 lt 0) + (end12 lt 0) gt 0)
let margins[12] = least12
let cell_changes = cell_changes + ((start13 lt 0) + (end13 lt 0) gt 0)
let margins[13] = least13
let cell_changes = cell_changes + ((start14 lt 0) + (end14 lt 0) gt 0)
let margins[14] = least14
let cell_changes = cell_changes + ((start15 lt 0) + (end15 lt 0) gt 0)
let margins[15] = least15
let cell_margin_min_mv = 1e3*vecmin(margins)

* Take the highest wordline and Q levels over the whole run
let levels = vector(16)
meas tran wl0_max max v(wl0)
let levels[0] = wl0_max
meas tran wl1_max max v(wl1)
let levels[1] = wl1_max
meas tran wl2_max max v(wl2)
let levels[2] = wl2_max
meas tran wl3_max max v(wl3)
let levels[3] = wl3_max
meas tran wl4_max max v(wl4)
let levels[4] = wl4_max
meas tran wl5_max max v(wl5)
let levels[5] = wl5_max
meas tran wl6_max max v(wl6)
let levels[6] = wl6_max
meas tran wl7_max max v(wl7)
let levels[7] = wl7_max
meas tran wl8_max max v(wl8)
let levels[8] = wl8_max
meas tran wl9_max max v(wl9)
let levels[9] = wl9_max
meas tran wl10_max max v(wl10)
let levels[10] = wl10_max
meas tran wl11_max max v(wl11)
let levels[11] = wl11_max
meas tran wl12_max max v(wl12)
let levels[12] = wl12_max
meas tran wl13_max max v(wl13)
let levels[13] = wl13_max
meas tran wl14_max max v(wl14)
let levels[14] = wl14_max
meas tran wl15_max max v(wl15)
let levels[15] = wl15_max
let wl_max_mv = 1e3*vecmax(levels)
meas tran q_max max v(q)
let q_max_mv = 1e3*q_max

print cell_changes wl_max_mv q_max_mv cell_margin_min_mv
print ready_ns hold_ns vddp_rise_ns vddp_at_ready_mv
.endc
.end
