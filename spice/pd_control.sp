* Power-down control

.subckt pd_control PD CLK READY_S READY VDDP PDX PDX_B HOLD SEQ_CLK SEQ_RST_B VDDS FOOT_GATE VDD VSS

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
* long and narrow, so that the dead time stays above 200 ps at ff_hot. Its
* NMOS is two devices in series, because it is off in power-down and a
* single long NMOS leaks more in this kit than a short one.
XPH4 header_delay header_gate VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNH4 header_delay header_gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPH5 header_delay_b header_delay VDD VDD sg13_lv_pmos w=0.15u l=0.4u
XNH5A header_delay_b header_delay header_delay_s VSS sg13_lv_nmos w=0.15u l=0.2u
XNH5B header_delay_s header_delay VSS VSS sg13_lv_nmos w=0.15u l=0.2u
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
XNC5A clamp_delay_b clamp_delay clamp_delay_s VSS sg13_lv_nmos w=0.15u l=0.2u
XNC5B clamp_delay_s clamp_delay VSS VSS sg13_lv_nmos w=0.15u l=0.2u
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

* Switch the sequencer's own supply VDDS straight from not PD, outside the
* break-before-make, so that it is up well before the first edge of a late
* release. With 4 um, VDDS reaches 0.9 V some 0.6 ns after PD falls at
* ss_cold, and at L = 0.2 um the header leaks 7 nA at ff_hot. VDDS is not
* clamped, so it sinks until the header's leakage meets the sequencer's.
XPS2 seq_head_gate pd_b VDD VDD sg13_lv_pmos w=0.4u l=0.2u
XNS2 seq_head_gate pd_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XSEQHEAD VDDS seq_head_gate VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2

* Release the sequencer reset from a delayed copy of not PD, so that VDDS
* is up before the flip-flops leave reset. At ss_cold the reset releases
* 0.8 ns after PD falls, 0.6 ns ahead of the gated clock's first edge on a
* late release.
XPR0 reset_delay pd_b VDD VDD sg13_lv_pmos w=0.15u l=0.4u
XNR0A reset_delay pd_b reset_delay_s VSS sg13_lv_nmos w=0.15u l=0.2u
XNR0B reset_delay_s pd_b VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XPR1 reset_delay_b reset_delay VDD VDD sg13_lv_pmos w=0.15u l=0.6u
XNR1 reset_delay_b reset_delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPR2 reset_drive reset_delay_b VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNR2 reset_drive reset_delay_b VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* sized for the reset pins of three flip-flops
XPS1 SEQ_RST_B reset_drive VDD VDD sg13_lv_pmos w=0.6u l=0.2u
XNS1 SEQ_RST_B reset_drive VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Isolate READY from the collapsed sequencer. The NMOS stack is cut by not
* PD, so a sequencer output at any level draws nothing in power-down.
XPY0 ready_nand READY_S VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPY1 ready_nand pd_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNY0 ready_nand READY_S ready_stack VSS sg13_lv_nmos w=0.4u l=0.13u
XNY1 ready_stack pd_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* drives the control, the latch and the decoder, some 20 fF
XPY2 READY ready_nand VDD VDD sg13_lv_pmos w=0.8u l=0.2u
XNY2 READY ready_nand VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* Hold VSSA at VSS in operation and let the clamp raise it in power-down.
* The footer gate, about 60 fF, follows not PD through two stages of its
* own, so it is on before the header and long before the first wordline.
XPF0 foot_b pd_b VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNF0 foot_b pd_b VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPF1 FOOT_GATE foot_b VDD VDD sg13_lv_pmos w=1.5u l=0.25u
XNF1 FOOT_GATE foot_b VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends pd_control
