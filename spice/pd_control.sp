* Power-down control

.subckt pd_control PD CLK READY VDDP PDX PDX_B HOLD SEQ_CLK SEQ_RST_B VSSA VDD VSS

* Invert PD for the header, clamp and isolation. A PMOS that is off in
* power-down and not in a stack has L = 0.2 um, which cuts its leakage at
* ff_hot by four.
XPI0 pd_b PD VDD VDD sg13_lv_pmos w=0.4u l=0.2u
XNI0 pd_b PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Allow the header on only once the clamp gate has fallen, small gates
XPH0 header_drive_b pd_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPH1 header_drive_b clamp_sense VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNH0 header_drive_b pd_b header_stack VSS sg13_lv_nmos w=0.4u l=0.13u
XNH1 header_stack clamp_sense VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* Drive the header gate, about 100 fF, in some 100 ps at tt
XPH2 header_drive header_drive_b VDD VDD sg13_lv_pmos w=0.8u l=0.2u
XNH2 header_drive header_drive_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPH3 header_gate header_drive VDD VDD sg13_lv_pmos w=3u l=0.13u
XNH3 header_gate header_drive VSS VSS sg13_lv_nmos w=1u l=0.13u

* Sense the header gate itself for the clamp side. The middle stage is
* long and narrow, so that the dead time stays above 200 ps at ff_hot.
XPH4 header_delay header_gate VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNH4 header_delay header_gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPH5 header_delay_b header_delay VDD VDD sg13_lv_pmos w=0.15u l=0.4u
XNH5 header_delay_b header_delay VSS VSS sg13_lv_nmos w=0.15u l=0.4u
XPH6 header_sense header_delay_b VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNH6 header_sense header_delay_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Allow the clamp on only once the header gate has risen, small gates
XPC0 clamp_drive_b pd_b clamp_stack VDD sg13_lv_pmos w=0.6u l=0.13u
XPC1 clamp_stack header_sense VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC0 clamp_drive_b pd_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNC1 clamp_drive_b header_sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Drive the clamp gate, about 10 fF
XPC2 clamp_drive clamp_drive_b VDD VDD sg13_lv_pmos w=0.6u l=0.2u
XNC2 clamp_drive clamp_drive_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPC3 clamp_gate clamp_drive VDD VDD sg13_lv_pmos w=1u l=0.13u
XNC3 clamp_gate clamp_drive VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Sense the clamp gate itself for the header side, as above
XPC4 clamp_delay clamp_gate VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNC4 clamp_delay clamp_gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPC5 clamp_delay_b clamp_delay VDD VDD sg13_lv_pmos w=0.15u l=0.4u
XNC5 clamp_delay_b clamp_delay VSS VSS sg13_lv_nmos w=0.15u l=0.4u
XPC6 clamp_sense clamp_delay_b VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNC6 clamp_sense clamp_delay_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Switch VDDP from VDD. 40 um drops 45 mV at 0.5 mA at ss_cold, and
* L = 0.2 um holds the off current at the full VDS near 70 nA at ff_hot,
* against some 210 nA at the shortest L. It is split into fingers of
* 2.5 um because the model gives one finger much wider than 10 um too
* little drive.
XHEADER VDDP header_gate VDD VDD sg13_lv_pmos w=40u l=0.2u ng=16

* Clamp VDDP to VSS in power-down. 4 um discharges a few pF of VDDP in
* tens of ns and sinks the header's leakage with no measurable rise.
XCLAMP VDDP clamp_gate VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* Isolate while PD is high and until the header gate has fallen. PDX_B
* drives 32 bitline holders and the bias block, about 50 fF.
XPX0 PDX pd_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPX1 PDX header_sense VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNX0 PDX pd_b pdx_stack VSS sg13_lv_nmos w=0.6u l=0.13u
XNX1 pdx_stack header_sense VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPX2 PDX_B PDX VDD VDD sg13_lv_pmos w=1u l=0.2u
XNX2 PDX_B PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Hold off accesses. PD sets HOLD, and a latch that is transparent while
* CLK is low and loads not READY clears it at the first CLK fall after
* READY has risen. Minimum devices except the output, which drives the
* control, the decoder and 16 io cells.
XPL0 ready_b READY VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNL0 ready_b READY VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* Stop the local clock in power-down. A running CLK switched this node
* and the clock gate's internal ones, about 1.2 uA at tt.
XPL1 clk_b CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPL7 clk_b pd_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNL7 clk_b pd_b clk_stack VSS sg13_lv_nmos w=0.4u l=0.13u
XNL1 clk_stack CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNL2 latch clk_b ready_b VSS sg13_lv_nmos w=0.15u l=0.13u
XPL2 latch CLK ready_b VDD sg13_lv_pmos w=0.15u l=0.13u
XNL3 latch CLK HOLD VSS sg13_lv_nmos w=0.15u l=0.13u
XPL3 latch clk_b HOLD VDD sg13_lv_pmos w=0.15u l=0.13u
XPL4 hold_stack PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPL5 hold_b latch hold_stack VDD sg13_lv_pmos w=0.6u l=0.13u
XNL4 hold_b PD VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL5 hold_b latch VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPL6 HOLD hold_b VDD VDD sg13_lv_pmos w=1u l=0.13u
XNL6 HOLD hold_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Gate the sequencer clock with its own inverter of PD
XPS0 seq_enable PD VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNS0 seq_enable PD VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* clock the gate from the stopped clock
XPL8 clk_gated clk_b VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNL8 clk_gated clk_b VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XGATE SEQ_CLK clk_gated seq_enable VDD VSS sg13g2_lgcp_1

* Release the sequencer reset through an inverter of its own, sized for
* the reset pins of four flip-flops
XPS1 SEQ_RST_B PD VDD VDD sg13_lv_pmos w=0.6u l=0.2u
XNS1 SEQ_RST_B PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Hold the array source line VSSA at VSS in operation, and let it rise in
* power-down, where the cells then leak through a negative access gate
* voltage and a raised pull-down source. The footer carries a whole row's
* read current, under 0.6 mA, with about 10 mV of drop at ss_cold. Its
* gate follows not PD through two stages of its own, so it is on before
* the header and long before the first wordline after release.
XPF0 foot_b pd_b VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNF0 foot_b pd_b VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPF1 foot_gate foot_b VDD VDD sg13_lv_pmos w=2u l=0.2u
XNF1 foot_gate foot_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XFOOT VSSA foot_gate VSS VSS sg13_lv_nmos w=48u l=0.13u ng=16
* Clamp VSSA in power-down with a diode-connected NMOS, which sinks the
* array's leakage at a level of a few hundred millivolts
XVCL VSSA VSSA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends pd_control
