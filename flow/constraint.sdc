# Wake sequencer constraints

current_design wake_sequencer

# Clock
set clk_period 10.0
create_clock -name seq_clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks seq_clk]
set_clock_uncertainty -hold 0.05 [get_clocks seq_clk]

# Derate cell and wire delays by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads in pd_control
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [get_ports ready]

# Time the reset release against the gated clock at the sequencer's pins.
# pd_control releases rst_n (SEQ_RST_B) from a delayed copy of not PD, and PD
# must fall at least 1 ns before a rising CLK edge. With PD at that limit
# benches/pd_timing.sp (schematic) puts the release 0.64 ns ahead of the
# gated clock's edge at clk (SEQ_CLK) at ss_cold and 0.74 ns at ff_hot, and
# an earlier wake bench run gave 0.58 ns, so 0.5 ns is taken. PD falls while CLK
# is low, so the release also comes at least half a period after the last
# rising edge.
set_input_delay -clock seq_clk -max [expr {$clk_period - 0.5}] [get_ports rst_n]
set_input_delay -clock seq_clk -min [expr {$clk_period / 2}] [get_ports rst_n]

# Budgets for the static WAKE pins and for READY
set_input_delay -clock seq_clk -max 2.0 [get_ports {wake0 wake1}]
set_input_delay -clock seq_clk -min 0.0 [get_ports {wake0 wake1}]
set_output_delay -clock seq_clk -max 2.0 [get_ports ready]
set_output_delay -clock seq_clk -min 0.0 [get_ports ready]
