pd_timing: PD and clock paths from pd_control into the wake sequencer

* supplies and a header load like the macro's decoupling
Vdd vdd 0 {vdd}
Cvddp vddp 0 50p

* PD falls 1 ns before the third rising CLK edge, through 1 kohm with
* 50 ps edges
Vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Rpd pd_drive pd 1k
Vclk clk_drive 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Rclk clk_drive clk 1k

* pd_control with the synthesised sequencer at WAKE = 1
Xpdc pd clk ready_s ready vddp pdx pdx_b hold seq_clk seq_rst_b vdds foot_gate vdd 0 pd_control
Xseq seq_clk seq_rst_b vdd 0 ready_s vdds 0 wake_sequencer

.options method=gear reltol=1e-3
.ic v(vddp)=0

.control
save vdd pd clk seq_clk seq_rst_b ready xpdc.seq_enable
tran 10p 36n
let half = v(vdd)[0]/2
set vh = $&half
meas tran reset_delay trig v(pd) val=$vh fall=1 targ v(seq_rst_b) val=$vh rise=1
meas tran clock_delay trig v(clk) val=$vh rise=3 targ v(seq_clk) val=$vh rise=1
meas tran enable_delay trig v(pd) val=$vh fall=1 targ v(xpdc.seq_enable) val=$vh rise=1
meas tran ready_delay trig v(pd) val=$vh fall=1 targ v(ready) val=$vh rise=1
let reset_delay_ns = 1e9*reset_delay
let clock_delay_ns = 1e9*clock_delay
let enable_delay_ns = 1e9*enable_delay
let ready_delay_ns = 1e9*ready_delay
print reset_delay_ns clock_delay_ns enable_delay_ns ready_delay_ns
.endc

.end
