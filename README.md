# flowsense

flowsense is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2 at 1.2 V, meant as the scratchpad of a small processor or accelerator tile. Its array is 256 6T cells under ordinary logic rules. A static current-mirror sense amplifier, sized for offset, reads each column against a precharge rail that a replica of the amplifier's own load branch sets from the 10 uA reference, so the input pair stays saturated at every corner. A power-down mode collapses the periphery and keeps the data, and a wake-up sequencer synthesised onto the kit's standard cells tells the host when the macro is ready again.

Every analog block is hand-written SPICE on sg13_lv devices and is simulated from its transistors. The column (16 cells, precharge, write driver and sense amplifier) is drawn by scripts/draw_column.py and passes the kit's KLayout DRC and signoff's LVS, and every bench that places a column simulates its extracted netlist. The other blocks are simulated from their schematics with estimated wire loads.

## Block diagram

```
               always-on VDD                            gated VDDP (behind the header)
 PD ─────────► pd_control ──► header, VDDP clamp, HOLD, VSSA footer ─────────────────┐
 WAKE[1:0] ──► wake_sequencer ──► READY                                              │
 CLK, CE, WE ► control ── PRE_B, WLEN, WSEL, SAE, STROBE, DCLK ──┐                   │
 A[3:0], BE        └──► row_decoder ── WL[15:0] ──► column ×16 ──┴──► io ×16 ──► Q[15:0]
 D[15:0] ──────────────────────────────────────────────────────────► io ──► DW, DWB
 IREF ───────► bias ── VBN (tail bias), VPRE (precharge rail) ──► every column
```

| Block | File | Contents |
|---|---|---|
| bitcell | spice/bitcell.sp | 6T cell from two half-cells, on VDD, pull-down sources on the array source line VSSA |
| precharge | spice/precharge.sp | transmission gates to VPRE, PMOS equaliser, PMOS holders to VDD |
| write_driver | spice/write_driver.sp | NMOS stacks, column select in series with the data |
| sense_amp | spice/sense_amp.sp | NMOS pair, PMOS mirror load, switched tail, inverter tripping at the mirror's balance level |
| column | spice/column.sp, scripts/draw_column.py | 16 bitcells, precharge, write driver, sense amplifier; drawn, 5.39 by 83.8 um |
| array_source | spice/array_source.sp | VSSA footer, on in operation, and the clamp that holds VSSA at 0.25 to 0.35 V in power-down |
| row_decoder | spice/row_decoder.sp | two 2-to-4 predecoders, 16 NAND drivers, a clamp on every wordline |
| control | spice/control.sp | clock buffer, input registers, one delay line with its WL, SAE, STROBE and write taps, PRE_B driver |
| io | spice/io.sp | data-in register, data-out register loaded at STROBE, Q isolation gate |
| bias | spice/bias.sp | IREF switch, a dummy diode that keeps IREF at its level in power-down, tail mirror, rail replica, class-AB rail regulator, MIM decoupling |
| pd_control | spice/pd_control.sp | header and VDDP clamp with break-before-make, HOLD latch, sequencer clock gate, the sequencer's own header and READY isolation, the footer's gate drive |
| wake_sequencer | rtl/wake_sequencer.sv | READY counter, three flip-flops, synthesised onto sg13g2_stdcell |
| flowsense | spice/flowsense.sp | top level with the estimated wire loads, written by scripts/make_top.py |

## Results

Every figure below comes from the `signoff run signoff/flowsense.toml` of `bash .ci/run` on a clean clone of commit b897b47 on 2026-12-26, alone on the 8-core design machine. The column is simulated from its extracted layout (capacitance only) wherever a bench places it, and every other block from its schematic. Each row gives the worst corner of those it names, and a row with samples gives its statistic over fixed-seed mismatch samples. Only a run whose last line is `SIGNOFF PASS` is signed off. This run ended in `SIGNOFF OPEN` for the macro and `SIGNOFF PASS` for the column: every whole-macro run reached its end at every corner, and every row that failed is listed in signoff/pending.

<!-- results table: written by scripts/results_table.py -->
| Row | What it holds | Result | Source | Status |
|---|---|---|---|---|
| function_tt | Checkerboard and inverse written to all 16 words and read back at 100 MHz, typical corner | 512 bits (at least 512) at tt | schematic, extracted column | met |
| pattern | Pattern write and read correct at 100 MHz | 512 bits (at least 512) at tt; 5 values from 512 to 512 | schematic, extracted column | met |
| read_access | Read access, clock edge to valid output | 3.05299 ns (at most 4) at ss_cold; 5 values from 1.7572 to 3.053 | schematic, extracted column | met |
| bl_split | Bitline split at sense enable | 157.295 mV (at least 80) at ss_cold; 5 values from 157.29 to 338.94 | schematic, extracted column | met |
| offset_sigma | Sense-amplifier input offset sigma, untrimmed | 3.183407 mV (at most 8) at tt, sigma of 30 samples | schematic bias, extracted column | met |
| rail_margin | Precharge rail below the pair's VG1(max) | 86.89882 mV (at least 50) at fs_hot; 5 values from 86.899 to 124.62 | schematic, extracted column | met |
| pair_saturation | Input pair VDS above VDSAT, both devices | 67.0823 mV (at least 0) at ss_cold | schematic, extracted column | met |
| tail_headroom | Tail VDS above VDSAT with one input at the rail and the other at ground | 22.30152 mV (at least 0) at fs_hot; 5 values from 22.302 to 247.11 | schematic, extracted column | met |
| cm_rejection | Input-referred error for a 200 mV common-mode bitline droop | 0.2871068 mV (at most 10) at sf_hot; 5 values from 0.05676 to 0.28711 | schematic, extracted column | met |
| rnm | Bitcell butterfly read noise margin, no mismatch, bitlines at the rail | 201.429 mV (at least 150) at fs_hot; 5 values from 201.43 to 280.71 | schematic | met |
| wake_time | Power-down release to first correct read | 17.4551 ns (at most 20) at ss_cold; 5 values from 16.37 to 17.455 | schematic, extracted column | met |
| wake_retention | Data read back after each of two 1 us power-downs | 512 bits (at least 512) at tt; 5 values from 512 to 512 | schematic, extracted column | met |
| pd_current | Power-down supply current, bench reference excluded | 0.891837 uA (at most 1) at ff_hot | schematic, extracted column | met |
| active_current | Supply current, alternating reads and writes at 100 MHz | 0.528917 mA (at most 1.5) at tt | schematic, extracted column | met |
| rail_stability | Precharge rail regulator phase margin, least of both loads | 59.3062 deg (at least 50) at ss_cold; 5 values from 59.306 to 65.66 | schematic | met |
| model_agreement | Model read access against the transistors, same corner | 2.30278 % (at most 15) at ss_cold; 5 values from 1.0433 to 2.3028 | model, from block runs of the schematic and the extracted column | met |
| logic_checks | Wake-up sequencer bench, checks made | 75840 checks (at least 16) at tt | RTL and gate netlist in Icarus | met |
| logic_failures | Wake-up sequencer bench, checks failed | 0 checks (at most 0) at tt | RTL and gate netlist in Icarus | met |
| logic_reset | Unknown outputs after reset, Icarus | 0 outputs (at most 0) at tt | RTL and gate netlist in Icarus | met |
| flow_setup | Sequencer setup slack, slow and fast corners, 5% derate | 0.115 ns (at least 0) at tt | routed layout, OpenSTA | met |
| flow_hold | Sequencer hold slack, slow and fast corners, 5% derate | 0.163 ns (at least 0) at tt | routed layout, OpenSTA | met |
| flow_routing | Sequencer routed with no violation | 0 violations (at most 0) at tt | routed layout, OpenSTA | met |
| q_glitches | Q excursions on a word read twice more | 0 excursions (at most 0) at tt; 5 values from 0 to 0 | schematic, extracted column | met |
| unaddressed_wordline | Highest level of any wordline that its cycle does not address, idle cycles included (DR-2) | 22.2932 mV (at most 300) at ff_hot; 5 values from 12.669 to 22.293 | schematic, extracted column | met |
| unwritten_cells | Cell state changes outside a write to the cell's word, or with its wordline low for the 2 ns before (DR-21) | 0 changes (at most 0) at tt; 5 values from 0 to 0 | schematic, extracted column | met |
| wake_cells | Cell state changes in the wake bench, which writes nothing, through both power-downs and their reads | 0 changes (at most 0) at tt; 5 values from 0 to 0 | schematic, extracted column | met |
| model_offset_sigma | Sense-amplifier offset sigma that the model takes from its own 20 fixed-seed mismatch runs of the extracted column | 3.54098 mV (at most 8) at tt | model, from block runs of the schematic and the extracted column | met |
| dr11_sequencer_leakage | Sequencer supply current in power-down, behind its own header (DR-11) | 0.00707604 uA (at most 0.05) at ff_hot | schematic, extracted column | met |
| extra_reads | Read at once after an all-column write, then twice more | 48 bits (at least 48) at tt; 5 values from 48 to 48 | schematic, extracted column | met |
| rail_recovery | Largest \|VPRE - R\| at the rising clock edge of every read cycle (DR-14) | 17.9271 mV (at most 10) at fs_hot; 5 values from 1.2459 to 17.927, 2 outside | schematic, extracted column | missed, in signoff/pending |
| cell_read_current | Bitcell read current into a bitline at the rail, under mismatch, mean less 3 sigma | 19.97272 uA (at least 12) at ss_cold, 3sigma of 30 samples; 4 values from 19.973 to 37.495 | schematic | met |
| cell_write_margin | Bitcell write margin (VDD less the wordline level that flips it), under mismatch, mean less 3 sigma | 167.9839 mV (at least 50) at ss_cold, 3sigma of 30 samples; 4 values from 167.98 to 311.88 | schematic | met |
| cell_rnm_mismatch | Bitcell read noise margin under mismatch, mean less 3 sigma | 124.5164 mV (at least 100) at fs_hot, 3sigma of 30 samples; 2 values from 124.52 to 249.81 | schematic | met |
| rail_margin_mc | Precharge rail below the pair's VG1(max) under mismatch of the bias block, its replica and the measured amplifier, mean less 3 sigma | -31.02283 mV (at least 0) at sf_hot, 3sigma of 30 samples; 4 values from -31.023 to 175.72, 2 outside | schematic, under mismatch | missed, in signoff/pending |
| tail_headroom_mc | Tail VDS above VDSAT with BLB at the rail and BL at ground, under mismatch, mean less 3 sigma | -72.0898 mV (at least 0) at fs_hot, 3sigma of 30 samples; 2 values from -72.09 to 130.16, 1 outside | schematic, under mismatch | missed, in signoff/pending |
| vssa_window | Array source line VSSA in power-down, settled (DC operating point) with the clamp sinking the array's leakage | 254.9271 mV (at least 250, at most 350) at tt; 5 values from 254.93 to 344.12 | schematic | met |
| hold_margin | Bitcell hold margin at the settled VSSA, wordline low and bitlines at VDD | 306.391 mV (at least 100) at sf_hot; 5 values from 306.39 to 404.07 | schematic | met |
| footer_drop | Footer drop under a whole row's read current of 0.6 mA | 17.63315 mV (at most 20) at sf_hot; 5 values from 12.508 to 17.633 | schematic | met |
| vssa_recovery | Footer gate at mid-rail to VSSA within 10 mV of VSS, against the first rising edge 1 ns after a late release | 0.117455 ns (at most 1) at sf_hot; 5 values from 0.081264 to 0.11746 | schematic | met |
| wake_mc_cells | Cells off their preset after a late release from power-down and an idle edge, under mismatch (R2-1) | 0 changes (at most 0) at ss_cold sample 1; 20 values from 0 to 0 | schematic, extracted column, under mismatch | met |
| wake_mc_wordline | Highest level of any wordline through the wake, under mismatch, the bound of unaddressed_wordline (R2-1) | 6.106576 mV (at most 300) at ff_hot sample 6; 20 values from 2.1033 to 6.1066 | schematic, extracted column, under mismatch | met |
| wake_mc_q | Highest Q level through the wake, under mismatch; a tenth of the lowest supply, far below any input threshold of the host (R2-1) | 3.678301 mV (at most 100) at ff_hot sample 3; 20 values from 2.2508 to 3.6783 | schematic, extracted column, under mismatch | met |
| fault ready_one_edge_late | planted fault | caught by spec:logic_failures: 12160 checks (at most 0) at tt | | caught |
| fault access_at_pulldown_width | planted fault | caught by spec:rnm: 112.969 mV (at least 150) at fs_hot; 5 values from 112.97 to 231.26, 1 outside | | caught |
| fault sense_pair_short | planted fault | caught by spec:offset_sigma: 8.322217 mV (at most 8) at tt, sigma of 30 samples | | caught |
| fault sense_pair_short_model | planted fault | caught by spec:model_offset_sigma: 10.9318 mV (at most 8) at tt | | caught |
<!-- end of results table -->

The four planted faults of the macro are caught: the bitcell's access device drawn at the pull-down's width fails rnm, the sense amplifier's input pair drawn at the logic gate length fails offset_sigma (8.32 mV against 8) and, in one model run at tt, model_offset_sigma, and READY registered once more fails the logic bench. In power-down at ff_hot the wake bench splits the 0.892 uA as 0.413 uA into the array's footer and clamp, 0.069 uA through the header and 0.007 uA into the sequencer's own header, and VSSA is 344 mV at release.

The column alone (signoff/column.toml, extracted) passes the kit's KLayout DRC with no error and signoff's LVS (124 devices and 31 ports), and its offset sigma from 30 fixed-seed samples is 3.6 to 3.8 mV at the five corners. Its planted fault, a missing via on the sense amplifier's D node, fails the column's LVS.

![Column layout](doc/column_layout.png)

The datasheet, doc/datasheet.md, is the user guide: timing of a read and a write, the electrical table, power-down and wake-up, the read-failure model's curves and the layout.

## Read-path model

The model in model/ gives the probability that a bit reads wrong, and the read access time, from block simulations that the `model` bench makes at each corner through signoff's header and netlist:

| Input | Run | Source |
|---|---|---|
| cell read current into a bitline held at VPRE, against supply | read | extracted column, schematic bias block |
| bitline capacitance, wire and total | cbl | extracted column's netlist, and a charge run |
| split onset behind the decoder's wordline edge | onset | extracted column |
| offset mean and sigma, 20 fixed-seed mismatch runs | offset/seed* | extracted column, mismatch sections of the corner |
| input-referred noise | noise | .noise of the extracted column's amplifier at balance, an estimate |
| CLK to WL, SAE and STROBE, wordline edge, data-out clock-to-Q | stage_control | schematic pd_control, control, decoder and io, loaded by the other columns |
| SAE to SO at four held splits | stage_sense | extracted column |
| shortest SO setup that the data-out register captures | stage_io | schematic io |
| other columns' load on each shared net | stage_load | extracted column and io, charge run |

The split at SAE is the read current over the bitline capacitance, times the WL-to-SAE time less the onset. A bit fails when that split, less the amplifier's offset and noise, falls short of the split that resolves SO in time for the data-out register's shortest setup, for either stored value. The model's access time is the later of STROBE and SO, plus the register's clock-to-Q. It is compared with a read-path slice (run slice_read): pd_control, control, decoder, bias, one extracted column and its io as transistors, the other fifteen columns as their measured capacitance, reading a 1 and a 0. `make model-curves` runs the model at the five corners and plots doc/model_pfail_timing.png and doc/model_pfail_supply.png from the model.json that each run writes.

## Wake sequencer bench and flow

rtl/wake_sequencer.sv is a 2-bit counter and READY, synthesised by scripts/synth_sequencer.sh onto three kit flip-flops and seven gates for the transistor benches. The `logic` bench (scripts/logic_bench.py, benches/logic/) runs in Icarus on the RTL and on the synthesised netlist with the kit's cell models. It places the kit's clock gate and models pd_control's delays around the sequencer with the figures of benches/pd_timing.sp at ss_cold and at ff_hot. For every WAKE setting, PD entry phase (0.5 ns steps) and release offset over a whole period (0.25 ns steps), it checks that READY falls with PD, that no sequencer clock edge with the reset released is short, that the reset releases outside recovery and removal, that READY rises on the edge that WAKE sets (or at most one edge later for a release under 1 ns ahead of the edge) and that it then stays high. The reset test starts from power-up with every register unknown and fails on any unknown READY after reset, with the clock stopped and running.

`bash flow/run.sh` (the `flow` bench, or `make flow`) takes the sequencer through the kit's stock OpenROAD flow on one thread with CORNERS = slow fast, a 5 % derate on cell and wire delays, and the reset's recovery and removal timed from an input delay that reflects pd_control's release. It then times the routed design in OpenSTA with both corners' Liberty and prints the worst setup or recovery slack, the worst hold or removal slack, and the count of routing DRC markers and antenna nets.

## Ports

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock. Every access is timed from its rising edge |
| CE | input | Access enable, registered at the rising edge |
| WE | input | 1 writes, 0 reads, registered at the rising edge |
| A[3:0] | input | Word address, registered at the rising edge |
| BE[1:0] | input | Byte write enables (BE[0] for D[7:0]) |
| D[15:0] | input | Write data, registered at the rising edge |
| Q[15:0] | output | Read data, changed once a read at the strobe. Low from power-down until the first read after it |
| PD | input | Power-down. Hold it high from power-up until VDD is in range and the IREF net has charged. Assert it with no access in flight, and release it while CLK is low and at least 1 ns before a rising edge |
| WAKE[1:0] | input | READY rises on the (WAKE + 1)th rising edge after PD is released |
| READY | output | High when accesses are accepted |
| IREF | input | 10 uA reference current into the macro |
| VDD, VSS | supply | One 1.2 V supply. VDDP is internal |

An access is accepted when CE and READY are high at the rising edge. After a wake, accesses start on the rising edge after the first falling edge that follows READY, because HOLD keeps the wordlines clamped and the write drivers off until then.

## Using the project

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Yosys with read_slang, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the design machines. The project writes no checks of its own that `signoff` makes. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

To run the macro at the typical corner (the Python packages that the measurement needs are installed, the sequencer is synthesised, then the pattern bench runs):

    make

To install what the checks use and pass every test:

    bash .ci/run

`make check` draws the column (`make layout`, into build/column.gds, with the picture doc/column_layout.png from `make doc/column_layout.png`), runs the measurement tests with pytest, then `signoff run` on every configuration in signoff/ (signoff/column.toml for the drawn column, signoff/flowsense.toml for the macro), and prints signoff/pending. `make crossings` runs each block's shortest bench at the corner crossings outside CI and writes doc/crossings.md. `make model-curves` runs the read-path model at the five corners and plots its curves, `make flow` places and routes the sequencer into build/flow, and `make datasheet-plots` draws the datasheet's waveforms from a recorded pattern run (PATTERN_RUN names its folder). To run one bench at one corner while you work:

    signoff sim signoff/flowsense.toml pattern --corner tt

## Benches

| Bench | Deck | Figures |
|---|---|---|
| pattern | benches/pattern.sp, whole macro | bits_ok, access_ns, split_mv, split_strobe_mv, q_glitches, extra_bits_ok, vpre_step_mv, rail_error_mv, wl_off_mv, unwritten_changes |
| active | benches/active.sp, whole macro | idd_ma |
| wake | benches/wake.sp, whole macro | wake_ns, bits_kept, pd_ua with the array's, the header's and the sequencer's share, VSSA and VDDP at each release, VBN, R and VPRE - R at the first SAE, cell_changes |
| offset | benches/offset.sp, column with the bias block | offset_mv |
| sa_bias | benches/sa_bias.sp, 16 sense amplifiers and the bias block behind the header | rail_margin_mv, pair_sat_mv, tail_headroom_mv, cm_error_mv, vddp_droop_mv |
| rail_mc | benches/rail_mc.sp, the DC half of sa_bias, under mismatch at fs_hot and sf_hot | rail_margin_mv, tail_headroom_mv, vpre_mv |
| butterfly | benches/butterfly.sp, bitcell at the bias block's rail | rnm_mv |
| cell_mc | benches/cell_mc.sp, bitcell under mismatch, through the footer, at the bias block's rail | read_ua, write_margin_mv, rnm_mv |
| rail_loop | benches/rail_loop.sp, bias | phase_margin_deg |
| vssa | benches/vssa.sp, 256 cells with the footer and clamp | vssa_mv, hold_mv, foot_drop_mv, vssa_recovery_ns |
| column_offset | benches/column_offset.sp, the extracted column alone (signoff/column.toml) | offset_mv |
| wake_mc | benches/wake_mc.sp, pd_control, sequencer, control, decoder, bias and one column with its io, under mismatch | cell_changes, wl_max_mv, q_max_mv through a late release and an idle edge |
| model | python3 -m model, command | pfail, access_error_pct and the model's inputs (Read-path model, above) |
| logic | scripts/logic_bench.py, command, Icarus | checks, failures, reset_unknowns |
| flow | flow/run.sh, command, OpenROAD | setup_slack_ns, hold_slack_ns, violations |
| pd_timing | benches/pd_timing.sp, pd_control and the synthesised sequencer | reset_delay_ns, clock_delay_ns, enable_delay_ns, ready_delay_ns (no row; the logic bench's delays) |
| vddp_load | benches/vddp_load.sp, one extracted column and io | vddp_load_ff, settled_ua (no row; the wake_mc deck's load) |

The whole-macro benches drive every input pin through 1 kOhm with 100 ps edges, changing 0.2 ns after each rising edge as a host's flip-flops would. Q0 is loaded by a kit flip-flop on a supply of its own, the other Q pins by that flip-flop's D-pin capacitance (1.42 fF in the kit's typical Liberty), every pin by 20 fF of wire, and IREF comes from a current source with 10 MOhm of output resistance and 200 fF of net on its own supply, so the macro's supply current excludes the bench reference. Every other bench that feeds IREF carries the same 200 fF. The wake bench starts in power-down from its operating point with its words preset on the cells. The host stops the clock from 20 ns after each power-down entry until 250 ns before release, so the supply current is averaged over the last 200 ns with a running clock. Access time, bitline split, pattern correctness, wake time and the read noise margin are measured by the Python in measure/ from the waveforms that the decks write. Its tests in tests/ run on known waveforms in tests/cases/, written by tests/cases/make_cases.py. A read is judged on Q from its sample, 9 ns after the read edge, through the next rising edge, where the Q-load flip-flop captures it. A bit that is not valid over that whole stretch counts as wrong and sets the access figure to the 10 ns cycle, so read_access fails with it. rail_error_mv is the largest difference between VPRE and the bias block's reference R at the rising edge of any read cycle. The read noise margin splits the butterfly's two lobes where the transfer curves cross between them, which for an asymmetric cell lies away from Q = QB. A record that stops before the end of its bench's plan, a transfer-curve sweep that does not run from 0 to the corner's VDD, and a file that is not text each end in a measurement error, so the rows that rest on them fail.

The three whole-macro decks share benches/macro_harness.inc, which holds the supplies, the reference, the macro, the Q loads and the solver options. They integrate with gear under a 0.15 ns step cap (0.2 ns in the active deck), with reltol = 1e-3, KLU and 0.1 pS from every node to ground (rshunt = 1e13, at most 2 nA of supply current in all). Longer steps, and the trapezoidal rule, let the simulator flip cells that nothing drives, and a 1 ns cap in the wake deck stopped runs. The cells and the Q-load flip-flop get their state by .ic from benches/stim/, so that the operating point, taken in power-down, leaves no storage node metastable. The pattern and wake benches save every cell's Q node, and fail a run in which a cell changes state outside a write to its word (the wake bench writes none). A run can still stop with 'timestep too small' when Newton fails on the whole solution at every step size, which any change of a deck can cause or cure (the design notes give the analysis), and signoff then fails its rows.

The drawn column replaces its estimated bitline and wordline wire loads with its extracted capacitance. The control, decoder and bias wires are still estimated as plain capacitors on the ports of each block at the level above it (scripts/make_top.py lists the values). Designed capacitors and resistors are the kit's cap_cmim and rppd.

## Simulation time

Each whole-macro run is one ngspice thread of about 3,300 PSP transistors, and evaluating them takes over 90 % of its time. These are wall times on the 8-core design machine, with other runs sharing it:

| Run | Settings | Time |
|---|---|---|
| first pattern run at tt | gear, 2 ns step cap | 21.0 min |
| first pattern run at ss_cold | gear, 2 ns step cap | stopped at 62 ns ('timestep too small') |
| first complete pattern run at ss_cold | trapezoidal rule, 0.2 ns step cap | 16.5 min |
| wake run at ss_cold and ff_hot, writing its data first | trapezoidal rule, 0.2 ns step cap | 32 and 31 min |
| whole CI (`bash .ci/run`), commit 4573aed | 8 cores | 46 min |
| whole CI, commit 50fc861, with the wake run at fs_hot repeated with gear | 8 cores | 81 min |
| pattern run at tt, one Q-load flip-flop, cells set by .ic | gear, 0.2 ns step cap | 16.9 min |
| wake run at each corner, starting in power-down with its data preset | gear, 0.2 ns step cap, rshunt = 1e13 | 20.5 to 21.7 min |
| whole CI on a clean clone, commit 9771f3d, with three other runs sharing the cores for its first 35 minutes | 8 cores, 207 CPU-minutes | 45 min |
| whole CI on a clean clone, commit ae0620c, alone on the machine | 8 cores, 210 CPU-minutes | 38.5 min |
| whole CI on a clean clone, commit adc578b, alone on the machine, column extracted | 8 cores, 194 CPU-minutes | 33.6 min |
| whole CI on a clean clone, commit 36812ec, the same decks | 8 cores, 205 CPU-minutes | 35.6 min |
| whole CI on a clean clone, commit 307f6d2, with the model, logic, flow and mismatch benches | 8 cores, 232 CPU-minutes | 39.0 min |
| whole CI on a clean clone, commit 786dc3d, STROBE two stages later and the wake deck at 0.15 ns | 8 cores, 236 CPU-minutes | 41.3 min |
| whole CI on a clean clone, commit b897b47, the release | 8 cores, 253 CPU-minutes | 44.2 min |
| whole CI on a clean clone, commit c980d2b, the release's decks, alone on the machine of a later session | 8 cores, 429 CPU-minutes | 75.5 min |

In the CI run of commit b897b47 the pattern runs took 18.6 to 20.7 minutes, the wake runs 22.5 to 23.3 minutes and the active run 6.2 minutes. The model took about 2 minutes at each corner, the flow about one minute and the logic bench a second. The pattern and wake decks cap the step at 0.15 ns and the active deck at 0.2 ns, and the wake bench's host clock stops in the middle of each power-down.

In the CI run of commit c980d2b the same decks took 32.0 to 35.7 minutes for the pattern runs and 36.9 to 39.7 for the wake runs, and the runs that signoff recorded sum to about 431 minutes by their logs' file times.

Every line of the architecture's compute budget is missed. The whole CI took 44.2 minutes (commit b897b47) and 75.5 minutes (commit c980d2b) on 8 cores, against 30, and the runs that signoff recorded sum to about 248 and 431 minutes, against 190. Their 253 and 429 CPU-minutes of user time make about 124 to 215 minutes of simulation on a 2-core machine, against 100 for the whole CI there and CI's own 120, so CI there would not finish. The per-run lines of 18 minutes for a pattern run and 12 for a wake run, one core alone, and the 12-minute line of DR-12, are missed by every run above. The rows compute_budget and dr12_run_budget in signoff/pending keep them open, and the design notes hold the attempts.

## Open items

Everything that is not met or not built yet is listed in signoff/pending with its reason, and CI prints that list. The rail does not recover within 10 mV of R by the next read edge after back-to-back reads at fs_hot and sf_hot. Under mismatch of the bias block's replica and tails the rail's spread does not fit between the pair's saturation edge and the tail's at 3 sigma. At the sf_cold crossing the settled VSSA sits at 233 mV, under its 250 mV window. The compute budget and two power-down budget lines are over, the routed sequencer is not density-filled and is not the netlist that the benches simulate, the inputs' setup and hold are not characterised, and the layout-rule script is not written. Design failures with their causes and fixes are kept in doc/design_notes.md, the review of the plan and of the first cut in doc/design_review.rst, and the block benches at the corner crossings in doc/crossings.md.
