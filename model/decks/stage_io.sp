* flowsense data-out register clock-to-Q against the setup of SO
.include @HEADER@
.include @NETLIST@

* supply
Vdd vdd 0 {vdd}

* Start in power-down and release PD at 0.3 ns with CLK held low. HOLD
* clears the slave, so Q starts low, and falls only once the sequencer's
* ready rises at 2.5 ns with VDDP up. Released with VDDP, the slave woke
* high.
Vpd pd_src 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0)
Rpd pd_src pd 1k
Vready ready_src 0 PWL(0 0 2.5n 0 2.6n {vdd})
Rready ready_src ready_s 1k
Vclk clk 0 0

* hold the data-in side still
Rd d 0 1k
Vdclk dclk 0 0

* STROBE and SO ramp with the edges that the control block and the sense
* amplifier give them; SO reaches mid-rail the setup time before STROBE
.param setup=1n
Vstrobe strobe_src 0 PWL(0 0 @STROBE_START@ 0 @STROBE_END@ {vdd})
Rstrobe strobe_src strobe 100
Vso so_src 0 PWL(0 0 {@SO_START@-setup} 0 {@SO_END@-setup} {vdd})
Rso so_src so 100

* blocks
Xpdc pd clk ready_s ready vddp pdx pdx_b hold seq_clk seq_rst_b vdds foot_gate vdd 0 pd_control
@DECAP@
Xio d dclk so strobe hold q dw dwb vddp vdd 0 io
Cq q 0 21.42f

@LOADS@

.options method=gear reltol=1e-4 rshunt=1e13 klu

.control
set num_threads=1
@RUNS@
echo "stage_io done"
quit
.endc
.end
