* flowsense control, decoder and data-out register stage delays
.include @HEADER@
.include @NETLIST@

* supply
Vdd vdd 0 {vdd}

* Start in power-down, where the operating point is defined, and release PD
* at 0.3 ns while CLK is low. With PD low from the start, the operating
* point failed at ss_cold.
Vpd pd_src 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0)
Rpd pd_src pd 1k

* Raise the sequencer's ready after the first edge, as it does with WAKE at
* 0, so HOLD clears at the next CLK fall with VDDP up. Tied high, it let
* HOLD fall as VDDP rose, and the control woke with a stray STROBE.
Vready ready_src 0 PWL(0 0 2.2n 0 2.3n {vdd})
Rready ready_src ready_s 1k

* hold the data-in pin low
Rd d 0 1k

* bench clock, rising at 2, 12 and 22 ns
Vclk clk_src 0 PULSE(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
Rclk clk_src clk 100

* idle at 2 ns, read word 5 at 12 ns and word 10 at 22 ns
Vce ce_src 0 PWL(0 0 2.2n 0 2.3n {vdd})
Rce ce_src ce 1k
Vwe we_src 0 0
Rwe we_src we 1k
Va0 a0_src 0 PWL(0 0 2.2n 0 2.3n {vdd} 12.2n {vdd} 12.3n 0)
Ra0 a0_src a0 1k
Va1 a1_src 0 PWL(0 0 12.2n 0 12.3n {vdd})
Ra1 a1_src a1 1k
Va2 a2_src 0 PWL(0 0 2.2n 0 2.3n {vdd} 12.2n {vdd} 12.3n 0)
Ra2 a2_src a2 1k
Va3 a3_src 0 PWL(0 0 12.2n 0 12.3n {vdd})
Ra3 a3_src a3 1k
Vbe be_src 0 PWL(0 0 2.2n 0 2.3n {vdd})
Rbe0 be_src be0 1k
Rbe1 be_src be1 1k

* The sense output stands in for the amplifier, high for the first read
* and low for the second, set up well ahead of each STROBE.
Vso so_src 0 PWL(0 0 12.5n 0 12.6n {vdd} 16n {vdd} 16.1n 0)
Rso so_src so 1k

* blocks under test
Xpdc pd clk ready_s ready vddp pdx pdx_b hold seq_clk seq_rst_b vdds foot_gate vdd 0 pd_control
@DECAP@
Xvssa vssa foot_gate 0 array_source
Xctl clk ce we a0 a1 a2 a3 be0 be1 ready hold pdx ar0 ar1 ar2 ar3 wlen sae strobe pre_b wsel0 wsel1 dclk vddp vdd 0 control
Xdec ar0 ar1 ar2 ar3 wlen hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 row_decoder
Xio d dclk so strobe hold q dw dwb vddp vdd 0 io

@LOADS@

* Q load, the input of a kit flip-flop and 20 fF of wire
Cq q 0 21.42f

.options method=gear reltol=1e-4 rshunt=1e13 klu

.control
set num_threads=1
tran 10p 26n 0 50p
meas tran wl_first trig v(clk) val=@HALF@ rise=2 targ v(wl5) val=@HALF@ td=11.9n rise=1
meas tran wl_second trig v(clk) val=@HALF@ rise=3 targ v(wl10) val=@HALF@ td=21.9n rise=1
meas tran sae_first trig v(clk) val=@HALF@ rise=2 targ v(sae) val=@HALF@ td=11.9n rise=1
meas tran sae_second trig v(clk) val=@HALF@ rise=3 targ v(sae) val=@HALF@ td=21.9n rise=1
meas tran strobe_first trig v(clk) val=@HALF@ rise=2 targ v(strobe) val=@HALF@ td=11.9n rise=1
meas tran strobe_second trig v(clk) val=@HALF@ rise=3 targ v(strobe) val=@HALF@ td=21.9n rise=1
meas tran cq_rise trig v(strobe) val=@HALF@ td=11.9n rise=1 targ v(q) val=@HALF@ td=11.9n rise=1
meas tran cq_fall trig v(strobe) val=@HALF@ td=21.9n rise=1 targ v(q) val=@HALF@ td=21.9n fall=1
meas tran sae_rise_time trig v(sae) val=@LOW@ td=11.9n rise=1 targ v(sae) val=@HIGH@ td=11.9n rise=1
meas tran strobe_rise_time trig v(strobe) val=@LOW@ td=11.9n rise=1 targ v(strobe) val=@HIGH@ td=11.9n rise=1
meas tran wl_rise_time trig v(wl5) val=@LOW@ td=11.9n rise=1 targ v(wl5) val=@HIGH@ td=11.9n rise=1
echo "stage_control done"
quit
.endc
.end
