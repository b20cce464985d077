* array source line bench

* Place the 256 cells in words of 16, alternate bits holding 1 and the
* next word holding the inverse. The bitlines sit at VDD as the holders
* leave them in power-down, and every wordline is low.
.subckt word BIT WL VDD VSSA VSS
XC0 BIT BIT WL VDD VSSA VSS bitcell
XC1 BIT BIT WL VDD VSSA VSS bitcell
XC2 BIT BIT WL VDD VSSA VSS bitcell
XC3 BIT BIT WL VDD VSSA VSS bitcell
XC4 BIT BIT WL VDD VSSA VSS bitcell
XC5 BIT BIT WL VDD VSSA VSS bitcell
XC6 BIT BIT WL VDD VSSA VSS bitcell
XC7 BIT BIT WL VDD VSSA VSS bitcell
XC8 BIT BIT WL VDD VSSA VSS bitcell
XC9 BIT BIT WL VDD VSSA VSS bitcell
XC10 BIT BIT WL VDD VSSA VSS bitcell
XC11 BIT BIT WL VDD VSSA VSS bitcell
XC12 BIT BIT WL VDD VSSA VSS bitcell
XC13 BIT BIT WL VDD VSSA VSS bitcell
XC14 BIT BIT WL VDD VSSA VSS bitcell
XC15 BIT BIT WL VDD VSSA VSS bitcell
.ends word

* Set each cell's high node for the operating point. Its low node follows
* the pull-down to VSSA, so the operating point is the settled source line,
* which a transient of microseconds would not reach at ss_cold.
.ic v(xword0.xc0.q)={vdd} v(xword0.xc1.qb)={vdd} v(xword0.xc2.q)={vdd} v(xword0.xc3.qb)={vdd} v(xword0.xc4.q)={vdd} v(xword0.xc5.qb)={vdd} v(xword0.xc6.q)={vdd} v(xword0.xc7.qb)={vdd}
.ic v(xword0.xc8.q)={vdd} v(xword0.xc9.qb)={vdd} v(xword0.xc10.q)={vdd} v(xword0.xc11.qb)={vdd} v(xword0.xc12.q)={vdd} v(xword0.xc13.qb)={vdd} v(xword0.xc14.q)={vdd} v(xword0.xc15.qb)={vdd}
.ic v(xword1.xc0.qb)={vdd} v(xword1.xc1.q)={vdd} v(xword1.xc2.qb)={vdd} v(xword1.xc3.q)={vdd} v(xword1.xc4.qb)={vdd} v(xword1.xc5.q)={vdd} v(xword1.xc6.qb)={vdd} v(xword1.xc7.q)={vdd}
.ic v(xword1.xc8.qb)={vdd} v(xword1.xc9.q)={vdd} v(xword1.xc10.qb)={vdd} v(xword1.xc11.q)={vdd} v(xword1.xc12.qb)={vdd} v(xword1.xc13.q)={vdd} v(xword1.xc14.qb)={vdd} v(xword1.xc15.q)={vdd}
.ic v(xword2.xc0.q)={vdd} v(xword2.xc1.qb)={vdd} v(xword2.xc2.q)={vdd} v(xword2.xc3.qb)={vdd} v(xword2.xc4.q)={vdd} v(xword2.xc5.qb)={vdd} v(xword2.xc6.q)={vdd} v(xword2.xc7.qb)={vdd}
.ic v(xword2.xc8.q)={vdd} v(xword2.xc9.qb)={vdd} v(xword2.xc10.q)={vdd} v(xword2.xc11.qb)={vdd} v(xword2.xc12.q)={vdd} v(xword2.xc13.qb)={vdd} v(xword2.xc14.q)={vdd} v(xword2.xc15.qb)={vdd}
.ic v(xword3.xc0.qb)={vdd} v(xword3.xc1.q)={vdd} v(xword3.xc2.qb)={vdd} v(xword3.xc3.q)={vdd} v(xword3.xc4.qb)={vdd} v(xword3.xc5.q)={vdd} v(xword3.xc6.qb)={vdd} v(xword3.xc7.q)={vdd}
.ic v(xword3.xc8.qb)={vdd} v(xword3.xc9.q)={vdd} v(xword3.xc10.qb)={vdd} v(xword3.xc11.q)={vdd} v(xword3.xc12.qb)={vdd} v(xword3.xc13.q)={vdd} v(xword3.xc14.qb)={vdd} v(xword3.xc15.q)={vdd}
.ic v(xword4.xc0.q)={vdd} v(xword4.xc1.qb)={vdd} v(xword4.xc2.q)={vdd} v(xword4.xc3.qb)={vdd} v(xword4.xc4.q)={vdd} v(xword4.xc5.qb)={vdd} v(xword4.xc6.q)={vdd} v(xword4.xc7.qb)={vdd}
.ic v(xword4.xc8.q)={vdd} v(xword4.xc9.qb)={vdd} v(xword4.xc10.q)={vdd} v(xword4.xc11.qb)={vdd} v(xword4.xc12.q)={vdd} v(xword4.xc13.qb)={vdd} v(xword4.xc14.q)={vdd} v(xword4.xc15.qb)={vdd}
.ic v(xword5.xc0.qb)={vdd} v(xword5.xc1.q)={vdd} v(xword5.xc2.qb)={vdd} v(xword5.xc3.q)={vdd} v(xword5.xc4.qb)={vdd} v(xword5.xc5.q)={vdd} v(xword5.xc6.qb)={vdd} v(xword5.xc7.q)={vdd}
.ic v(xword5.xc8.qb)={vdd} v(xword5.xc9.q)={vdd} v(xword5.xc10.qb)={vdd} v(xword5.xc11.q)={vdd} v(xword5.xc12.qb)={vdd} v(xword5.xc13.q)={vdd} v(xword5.xc14.qb)={vdd} v(xword5.xc15.q)={vdd}
.ic v(xword6.xc0.q)={vdd} v(xword6.xc1.qb)={vdd} v(xword6.xc2.q)={vdd} v(xword6.xc3.qb)={vdd} v(xword6.xc4.q)={vdd} v(xword6.xc5.qb)={vdd} v(xword6.xc6.q)={vdd} v(xword6.xc7.qb)={vdd}
.ic v(xword6.xc8.q)={vdd} v(xword6.xc9.qb)={vdd} v(xword6.xc10.q)={vdd} v(xword6.xc11.qb)={vdd} v(xword6.xc12.q)={vdd} v(xword6.xc13.qb)={vdd} v(xword6.xc14.q)={vdd} v(xword6.xc15.qb)={vdd}
.ic v(xword7.xc0.qb)={vdd} v(xword7.xc1.q)={vdd} v(xword7.xc2.qb)={vdd} v(xword7.xc3.q)={vdd} v(xword7.xc4.qb)={vdd} v(xword7.xc5.q)={vdd} v(xword7.xc6.qb)={vdd} v(xword7.xc7.q)={vdd}
.ic v(xword7.xc8.qb)={vdd} v(xword7.xc9.q)={vdd} v(xword7.xc10.qb)={vdd} v(xword7.xc11.q)={vdd} v(xword7.xc12.qb)={vdd} v(xword7.xc13.q)={vdd} v(xword7.xc14.qb)={vdd} v(xword7.xc15.q)={vdd}
.ic v(xword8.xc0.q)={vdd} v(xword8.xc1.qb)={vdd} v(xword8.xc2.q)={vdd} v(xword8.xc3.qb)={vdd} v(xword8.xc4.q)={vdd} v(xword8.xc5.qb)={vdd} v(xword8.xc6.q)={vdd} v(xword8.xc7.qb)={vdd}
.ic v(xword8.xc8.q)={vdd} v(xword8.xc9.qb)={vdd} v(xword8.xc10.q)={vdd} v(xword8.xc11.qb)={vdd} v(xword8.xc12.q)={vdd} v(xword8.xc13.qb)={vdd} v(xword8.xc14.q)={vdd} v(xword8.xc15.qb)={vdd}
.ic v(xword9.xc0.qb)={vdd} v(xword9.xc1.q)={vdd} v(xword9.xc2.qb)={vdd} v(xword9.xc3.q)={vdd} v(xword9.xc4.qb)={vdd} v(xword9.xc5.q)={vdd} v(xword9.xc6.qb)={vdd} v(xword9.xc7.q)={vdd}
.ic v(xword9.xc8.qb)={vdd} v(xword9.xc9.q)={vdd} v(xword9.xc10.qb)={vdd} v(xword9.xc11.q)={vdd} v(xword9.xc12.qb)={vdd} v(xword9.xc13.q)={vdd} v(xword9.xc14.qb)={vdd} v(xword9.xc15.q)={vdd}
.ic v(xword10.xc0.q)={vdd} v(xword10.xc1.qb)={vdd} v(xword10.xc2.q)={vdd} v(xword10.xc3.qb)={vdd} v(xword10.xc4.q)={vdd} v(xword10.xc5.qb)={vdd} v(xword10.xc6.q)={vdd} v(xword10.xc7.qb)={vdd}
.ic v(xword10.xc8.q)={vdd} v(xword10.xc9.qb)={vdd} v(xword10.xc10.q)={vdd} v(xword10.xc11.qb)={vdd} v(xword10.xc12.q)={vdd} v(xword10.xc13.qb)={vdd} v(xword10.xc14.q)={vdd} v(xword10.xc15.qb)={vdd}
.ic v(xword11.xc0.qb)={vdd} v(xword11.xc1.q)={vdd} v(xword11.xc2.qb)={vdd} v(xword11.xc3.q)={vdd} v(xword11.xc4.qb)={vdd} v(xword11.xc5.q)={vdd} v(xword11.xc6.qb)={vdd} v(xword11.xc7.q)={vdd}
.ic v(xword11.xc8.qb)={vdd} v(xword11.xc9.q)={vdd} v(xword11.xc10.qb)={vdd} v(xword11.xc11.q)={vdd} v(xword11.xc12.qb)={vdd} v(xword11.xc13.q)={vdd} v(xword11.xc14.qb)={vdd} v(xword11.xc15.q)={vdd}
.ic v(xword12.xc0.q)={vdd} v(xword12.xc1.qb)={vdd} v(xword12.xc2.q)={vdd} v(xword12.xc3.qb)={vdd} v(xword12.xc4.q)={vdd} v(xword12.xc5.qb)={vdd} v(xword12.xc6.q)={vdd} v(xword12.xc7.qb)={vdd}
.ic v(xword12.xc8.q)={vdd} v(xword12.xc9.qb)={vdd} v(xword12.xc10.q)={vdd} v(xword12.xc11.qb)={vdd} v(xword12.xc12.q)={vdd} v(xword12.xc13.qb)={vdd} v(xword12.xc14.q)={vdd} v(xword12.xc15.qb)={vdd}
.ic v(xword13.xc0.qb)={vdd} v(xword13.xc1.q)={vdd} v(xword13.xc2.qb)={vdd} v(xword13.xc3.q)={vdd} v(xword13.xc4.qb)={vdd} v(xword13.xc5.q)={vdd} v(xword13.xc6.qb)={vdd} v(xword13.xc7.q)={vdd}
.ic v(xword13.xc8.qb)={vdd} v(xword13.xc9.q)={vdd} v(xword13.xc10.qb)={vdd} v(xword13.xc11.q)={vdd} v(xword13.xc12.qb)={vdd} v(xword13.xc13.q)={vdd} v(xword13.xc14.qb)={vdd} v(xword13.xc15.q)={vdd}
.ic v(xword14.xc0.q)={vdd} v(xword14.xc1.qb)={vdd} v(xword14.xc2.q)={vdd} v(xword14.xc3.qb)={vdd} v(xword14.xc4.q)={vdd} v(xword14.xc5.qb)={vdd} v(xword14.xc6.q)={vdd} v(xword14.xc7.qb)={vdd}
.ic v(xword14.xc8.q)={vdd} v(xword14.xc9.qb)={vdd} v(xword14.xc10.q)={vdd} v(xword14.xc11.qb)={vdd} v(xword14.xc12.q)={vdd} v(xword14.xc13.qb)={vdd} v(xword14.xc14.q)={vdd} v(xword14.xc15.qb)={vdd}
.ic v(xword15.xc0.qb)={vdd} v(xword15.xc1.q)={vdd} v(xword15.xc2.qb)={vdd} v(xword15.xc3.q)={vdd} v(xword15.xc4.qb)={vdd} v(xword15.xc5.q)={vdd} v(xword15.xc6.qb)={vdd} v(xword15.xc7.q)={vdd}
.ic v(xword15.xc8.qb)={vdd} v(xword15.xc9.q)={vdd} v(xword15.xc10.qb)={vdd} v(xword15.xc11.q)={vdd} v(xword15.xc12.qb)={vdd} v(xword15.xc13.q)={vdd} v(xword15.xc14.qb)={vdd} v(xword15.xc15.q)={vdd}

* feed the supplies and the bitlines
vdd vdd 0 {vdd}
vbit vbit 0 {vdd}
vwl wl0 0 0
Xword0 vbit wl0 vdd vssa 0 word
Xword1 vbit wl0 vdd vssa 0 word
Xword2 vbit wl0 vdd vssa 0 word
Xword3 vbit wl0 vdd vssa 0 word
Xword4 vbit wl0 vdd vssa 0 word
Xword5 vbit wl0 vdd vssa 0 word
Xword6 vbit wl0 vdd vssa 0 word
Xword7 vbit wl0 vdd vssa 0 word
Xword8 vbit wl0 vdd vssa 0 word
Xword9 vbit wl0 vdd vssa 0 word
Xword10 vbit wl0 vdd vssa 0 word
Xword11 vbit wl0 vdd vssa 0 word
Xword12 vbit wl0 vdd vssa 0 word
Xword13 vbit wl0 vdd vssa 0 word
Xword14 vbit wl0 vdd vssa 0 word
Xword15 vbit wl0 vdd vssa 0 word

* Hold the footer off as in power-down and turn it on at 1 ns, with the
* edge of pd_control's gate driver. The driver itself is left out, because
* the operating point of its break-before-make loop and latches does not
* converge in this small deck.
vfoot foot_gate 0 PWL(0 0 1n 0 1.05n {vdd})
xsource vssa foot_gate 0 array_source

* Load the footer with a whole row's read current at its full gate drive
vfoot_on foot_on 0 {vdd}
irow 0 vrow 0.6m
xrow vrow foot_on 0 array_source

* Break a cell's loop into half-cells on the settled source line, in hold
vhold vhold 0 0.3
vq q 0 0
vqb qb 0 0
xhalf_a q qb_out vdd 0 vdd vhold 0 bitcell_half
xhalf_b qb q_out vdd 0 vdd vhold 0 bitcell_half

.control
save v(vdd) v(vssa) v(vrow) v(foot_gate) v(qb_out) v(q_out)

* Start from the operating point in power-down and turn the footer on
tran 5p 4n
let vssa_mv = v(vssa)[0]*1e3
let foot_drop_mv = v(vrow)[0]*1e3
print vssa_mv foot_drop_mv

* Time the source line's return to within 10 mV of VSS
let vtop = v(vdd)[0]
let half = vtop/2
meas tran foot_rise when v(foot_gate)=half rise=1
meas tran vssa_low when v(vssa)=0.01 fall=1
let vssa_recovery_ns = (vssa_low - foot_rise)*1e9
print vssa_recovery_ns

* Sweep each half-cell in hold with its source at the settled level
set sweep_top = "$&vtop"
let hold_level = vssa_mv/1e3
set hold_value = "$&hold_level"
alter vhold = $hold_value
dc vq 0 $sweep_top 0.001
set wr_singlescale
set wr_vecnames
wrdata hold_a.txt v(qb_out)
dc vqb 0 $sweep_top 0.001
wrdata hold_b.txt v(q_out)
.endc

.end
