* Whole-macro bench harness

* supplies and reference
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 10u
Rref vref iref 10Meg
Ciref iref 0 200f

* wake count tied to zero
Rwake0 wake0 0 1k
Rwake1 wake1 0 1k

* macro
Xmacro clk ce we a0 a1 a2 a3 be0 be1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd wake0 wake1 ready iref vdd 0 flowsense

* Q loads: one kit flip-flop on a supply of its own on Q0, its D-pin
* capacitance (1.42 fF in the typical Liberty) on the other pins, and
* 20 fF of wire on each pin
Xload0 qff0 clk q0 vload vload 0 sg13g2_dfrbpq_1
Cq0 q0 0 20f
Cload1 q1 0 1.42f
Cq1 q1 0 20f
Cload2 q2 0 1.42f
Cq2 q2 0 20f
Cload3 q3 0 1.42f
Cq3 q3 0 20f
Cload4 q4 0 1.42f
Cq4 q4 0 20f
Cload5 q5 0 1.42f
Cq5 q5 0 20f
Cload6 q6 0 1.42f
Cq6 q6 0 20f
Cload7 q7 0 1.42f
Cq7 q7 0 20f
Cload8 q8 0 1.42f
Cq8 q8 0 20f
Cload9 q9 0 1.42f
Cq9 q9 0 20f
Cload10 q10 0 1.42f
Cq10 q10 0 20f
Cload11 q11 0 1.42f
Cq11 q11 0 20f
Cload12 q12 0 1.42f
Cq12 q12 0 20f
Cload13 q13 0 1.42f
Cq13 q13 0 20f
Cload14 q14 0 1.42f
Cq14 q14 0 20f
Cload15 q15 0 1.42f
Cq15 q15 0 20f

* Integrate with gear under a 0.15 ns step cap in the pattern and wake
* decks and 0.2 ns in the active deck. The trapezoidal rule, and gear with
* longer steps, let Newton flip held cells with every wordline low. A 1 ns
* cap stopped wake runs with 'timestep too small' after a long step across
* an edge, and the 0.2 ns cap stopped pattern runs at ss_cold and sf_hot at
* the same write, 447.1 ns, and a wake run at sf_hot at its second release.
* rshunt puts 0.1 pS on every node, because the collapsed domain's operating
* point is singular at ss_cold without it (at most 2 nA in all).
.options method=gear reltol=1e-3 rshunt=1e13 klu
