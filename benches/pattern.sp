* flowsense pattern bench
.include $ROOT/spice/column.sp
.include $ROOT/spice/flowsense.sp
.include $ROOT/benches/stim/pattern.inc

* supplies and reference
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 10u
Rref vref iref 10Meg

* wake count tied to zero
Rwake0 wake0 0 1k
Rwake1 wake1 0 1k

* macro
Xmacro clk ce we a0 a1 a2 a3 be0 be1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd wake0 wake1 ready iref vdd 0 flowsense

* Q loads: a kit flip-flop input, on a supply of its own, and 20 fF of wire on each pin
Xload0 qff0 clk q0 vload vload 0 sg13g2_dfrbpq_1
Cq0 q0 0 20f
Xload1 qff1 clk q1 vload vload 0 sg13g2_dfrbpq_1
Cq1 q1 0 20f
Xload2 qff2 clk q2 vload vload 0 sg13g2_dfrbpq_1
Cq2 q2 0 20f
Xload3 qff3 clk q3 vload vload 0 sg13g2_dfrbpq_1
Cq3 q3 0 20f
Xload4 qff4 clk q4 vload vload 0 sg13g2_dfrbpq_1
Cq4 q4 0 20f
Xload5 qff5 clk q5 vload vload 0 sg13g2_dfrbpq_1
Cq5 q5 0 20f
Xload6 qff6 clk q6 vload vload 0 sg13g2_dfrbpq_1
Cq6 q6 0 20f
Xload7 qff7 clk q7 vload vload 0 sg13g2_dfrbpq_1
Cq7 q7 0 20f
Xload8 qff8 clk q8 vload vload 0 sg13g2_dfrbpq_1
Cq8 q8 0 20f
Xload9 qff9 clk q9 vload vload 0 sg13g2_dfrbpq_1
Cq9 q9 0 20f
Xload10 qff10 clk q10 vload vload 0 sg13g2_dfrbpq_1
Cq10 q10 0 20f
Xload11 qff11 clk q11 vload vload 0 sg13g2_dfrbpq_1
Cq11 q11 0 20f
Xload12 qff12 clk q12 vload vload 0 sg13g2_dfrbpq_1
Cq12 q12 0 20f
Xload13 qff13 clk q13 vload vload 0 sg13g2_dfrbpq_1
Cq13 q13 0 20f
Xload14 qff14 clk q14 vload vload 0 sg13g2_dfrbpq_1
Cq14 q14 0 20f
Xload15 qff15 clk q15 vload vload 0 sg13g2_dfrbpq_1
Cq15 q15 0 20f

* Integrate with the trapezoidal rule, and cap the step at 0.2 ns, because
* longer steps let Newton flip bitcells with every wordline low. Gear
* stopped some corners with 'timestep too small' and the trapezoidal rule
* others, so a run that stops short is repeated once with gear below.
.options method=trap reltol=1e-3 klu
.save v(clk) v(vdd) v(xmacro.sae) v(xmacro.strobe) v(xmacro.vpre)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7) v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11) v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15)
.save v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7) v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11) v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15)
* every wordline, for the check that no unaddressed one rises (DR-2)
.save v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
.tran 1n 725n 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run

* repeat a run that stopped short with gear
let stop_reached = time[length(time) - 1]
if stop_reached < 725e-9 * 0.999
  echo "trapezoidal run stopped at $&stop_reached s, repeated with gear"
  reset
  option method=gear
  run
end

wrdata pattern.txt v(clk) v(vdd) v(xmacro.sae) v(xmacro.strobe) v(xmacro.vpre) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7) v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11) v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15) v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7) v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11) v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
.endc
.end
