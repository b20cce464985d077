# flowsense datasheet

flowsense is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2 at 1.2 V. You use it as the scratchpad of a small processor or accelerator tile: every access starts at a rising clock edge, a read holds its word at Q until the next read, and a power-down mode keeps the data at well under a microampere. The array is 256 6T cells under ordinary logic rules. Each column is read by a static current-mirror sense amplifier whose input pair is sized for offset, against a precharge rail that a replica of the amplifier's load branch sets from your 10 uA reference.

Every figure in this datasheet names the run that made it and says whether it comes from the model, from the schematic or from the extracted layout. The column is drawn, and every bench that places it simulates its extracted netlist (capacitance only). The other analog blocks are simulated from their schematics with estimated wire loads.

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

The periphery runs on VDDP, which a PMOS header switches from VDD. The cells stay on VDD, and their pull-down sources sit on the array source line VSSA, which a footer holds at VSS in operation and a clamp holds between 0.25 and 0.35 V in power-down, so that the cells leak less and keep their data. The wake-up sequencer is synthesised onto the kit's standard cells and has a small header of its own.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock. Every access is timed from its rising edge |
| CE | input | Access enable, registered at the rising edge |
| WE | input | 1 writes, 0 reads, registered at the rising edge |
| A[3:0] | input | Word address, registered at the rising edge |
| BE[1:0] | input | Byte write enables (BE[0] for D[7:0]) |
| D[15:0] | input | Write data, registered at the rising edge |
| Q[15:0] | output | Read data, changed once a read, at the strobe. Low from power-down until the first read after it |
| PD | input | Power-down. Hold it high from power-up until VDD is in range and the IREF net has charged. Assert it with no access in flight, and release it while CLK is low and at least 1 ns before a rising edge |
| WAKE[1:0] | input | READY rises on the (WAKE + 1)th rising edge after PD is released |
| READY | output | High when accesses are accepted. Low in power-down and during wake-up |
| IREF | input | 10 uA reference current into the macro |
| VDD, VSS | supply | One 1.2 V supply. VDDP is internal |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Junction temperature | -40 to 105 C |
| Clock | up to 100 MHz, 50 % duty cycle |
| IREF | 10 uA from a source of 10 MOhm or more; the wake-up holds with 200 fF to 200 pF on the net once the net has charged after power-up |
| Q load | one kit flip-flop input and 20 fF of wire per pin, as simulated |
| Input edges | as simulated: 100 ps edges through 1 kOhm, changing 0.2 ns after the rising edge |

The macro is judged at five corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), sf_hot and fs_hot (1.08 V, 105 C), with the kit's matching resistor and capacitor corners.

## Read and write

An access is accepted when CE and READY are high at a rising CLK edge. The edge loads the address, WE, BE and D into the input registers, turns the precharge off and fires one self-timed pulse from a delay line. Nothing that you change after the edge reaches the array, and the falling edge does nothing.

On a read, the wordline rises about 0.6 ns after the edge at tt. The cell pulls one bitline of each column down from the precharge rail VPRE, SAE switches on every sense amplifier's tail once the split has developed, and STROBE loads the data-out registers once the amplifiers have resolved. Q changes exactly once, at STROBE, and holds until the next read. The wordline and SAE fall one short stage after STROBE, and the precharge then restores the bitlines to VPRE before the next edge.

![Read of word 1, column 0](read_cycle.png)

On a write, the same edge drives the column's write driver (selected by BE) and holds the wordline to a later tap of the delay line, sized for the slowest write. The bitline that is to go low is pulled to VSS and the cell flips. Q does not change on a write.

![Write of a 1 into word 1, column 0](write_cycle.png)

Both figures come from the pattern bench at tt in the CI run named under Electrical characteristics (schematic, extracted column).

## Electrical characteristics

The table lists every row of the specification and of the project, as `signoff run signoff/flowsense.toml` judged it in `bash .ci/run` on a clean clone of commit b897b47 on 2026-12-26, alone on an 8-core machine. A row gives its worst corner, or its statistic over fixed-seed mismatch samples. A row marked as in signoff/pending is missed and listed there with its reason. The two stretch rows, which gate nothing, are left out of signoff's table: the model's pfail at ss_cold and 1.08 V is 1.5e-720 against a goal of 1e-6 (model_pfail), and the offset sigma of the offset bench meets the 5 mV stretch goal (offset_sigma_stretch) with the figure of offset_sigma below.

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

## Read access

Read access runs from CLK at 50 % to Q at 50 %. STROBE sets it: the data-out registers load SO at STROBE's rising edge, a fixed stretch of the delay line after SAE, long enough that SO arrives ahead of the register's setup at the slowest corner. In the pattern bench (schematic, extracted column, CI run above) it is 2.08 ns at tt, 3.05 ns at ss_cold, 1.76 ns at ff_hot, 2.82 ns at sf_hot and 2.74 ns at fs_hot, against the specification's 4 ns. The split at SAE is 157 mV at ss_cold and 255 mV at tt.

| Step at ss_cold | Time from CLK | Source |
|---|---|---|
| wordline at 50 % | 0.93 ns | model's stage run (schematic, loaded by the other columns) |
| SAE at 50 % | 1.22 ns | model's stage run |
| SO at 50 % | 1.75 ns | model, the amplifier's sense time (extracted column) at the model's split |
| STROBE at 50 % | 2.33 ns | model's stage run |
| Q at 50 % | 2.70 ns | model |
| Q at 50 % in the read-path slice | 2.76 ns | slice (schematic, extracted column) |
| Q at 50 % in the whole macro | 3.05 ns | pattern bench (schematic, extracted column) |

The whole macro is slower than the slice, because in the slice the other fifteen columns are only their capacitance and draw nothing from VDDP during the sense. The data-out register captures SO with 0.3 ns of setup at ss_cold and misses it with 0.25 ns. STROBE was moved two short stages later in this release, after the model found SO only about 0.28 ns ahead of it in the slice, and the read became 0.4 ns slower for it.

## Power-down and wake-up

You assert PD with no access in flight. pd_control then clamps the wordlines and the write drivers (HOLD), switches the header off, lets VSSA rise to the clamp's level and steers IREF into a dummy diode, so that the pin stays at its operating level and the reference net outside the macro keeps its charge. READY falls at once. The host's clock may keep running or stop.

After power-up, hold PD high until VDD is in range and the reference net has charged to the IREF pin's operating level. The 10 uA alone charges the net, so this takes the net's capacitance times that level over 10 uA. Then release PD as after a power-down. READY is not defined until PD has been high once, because only PD resets the sequencer. A host that keeps PD low at power-up, or releases it before the net has charged, reads with the precharge rail and the tail bias not yet up.

You release PD while CLK is low and at least 1 ns before a rising edge. The header and the footer switch on at once, the sequencer's reset releases about 0.5 to 0.8 ns later (benches/pd_timing.sp, schematic), and READY rises on the (WAKE + 1)th rising edge after the release. The first access may start on the rising edge after the first falling edge that follows READY, because HOLD keeps the wordlines clamped until then. Q stays low until the first read after the wake.

| Wake-up figure | Value | Corner | Source |
|---|---|---|---|
| release just after CLK falls to first correct read | 16.4 to 17.5 ns | ff_hot to ss_cold | wake bench, WAKE = 0 |
| release 1 ns before a rising edge to first correct read | 12.7 to 13.8 ns | ff_hot to ss_cold | wake bench, WAKE = 0 |
| power-down current | 0.892 uA | ff_hot | wake bench, averaged over 200 ns with the clock running |
| of which the array's footer and clamp | 0.413 uA | ff_hot | wake bench |
| of which the header | 0.069 uA | ff_hot | wake bench |
| of which the sequencer's own header | 0.007 uA | ff_hot | wake bench |
| VSSA at release | 253 to 344 mV | tt to ff_hot | wake bench |

These come from the wake bench in the same CI run (schematic, extracted column). It starts in power-down with its data on the cells, holds each of two power-downs for 1 us, and reads every word back after each wake, the first word all ones so that every Q must toggle.

The reference net outside the macro may carry a large capacitance, because IREF is kept at its operating level in power-down by a dummy diode. With 2 pF, 20 pF and 200 pF on IREF instead of 200 fF the wake bench at ss_cold gave 17.09, 17.09 and 17.08 ns against 17.09 ns, and at ff_hot 20 pF gave 16.12 ns as 200 fF did, each with every bit kept. The largest capacitance simulated is 200 pF. These runs were made outside CI on the decks of the CI run of commit 36812ec, whose STROBE came two short stages earlier than in this release, which moves the wake by under 0.4 ns.

Under device mismatch the wake stays clean. In 10 fixed-seed samples at ss_cold and at ff_hot of a late release (wake_mc: pd_control, the sequencer, control, decoder, bias and one extracted column with its io, the other columns as their capacitance), no cell changed state and every wordline and Q stayed within a few millivolts of ground through the wake and one idle edge after it.

A release closer than 1 ns to the rising edge can make READY rise one edge late, and never early. The logic bench sweeps the release over a whole clock period in 0.25 ns steps, at every WAKE setting and every PD entry phase in 0.5 ns steps, on the RTL and on the synthesised netlist, with pd_control's delays at ss_cold and at ff_hot.

## Read-failure model

The model in model/ gives the probability that a bit reads wrong from block simulations at each corner: the cell's read current into a bitline at VPRE, the bitline's capacitance from the extracted column, the sense amplifier's offset from 20 fixed-seed mismatch runs of the extracted column, its input-referred noise from a .noise run (an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient), and the split that the amplifier needs to resolve SO in time for the data-out register. A bit fails when the split at SAE, less the amplifier's offset and noise, falls short of that required split.

| Corner | pfail at the design's timing | Split at SAE, model / slice | Offset mean, sigma | Noise, estimate | Split needed for SO in time | Access, model / slice |
|---|---|---|---|---|---|---|
| tt | 3.29e-1626 | 311 / 282 mV | 0.11, 3.54 mV | 221 uV | 4 mV | 1.93 / 1.96 ns |
| ss_cold | 1.48e-720 | 204 / 171 mV | -0.45, 3.44 mV | 181 uV | 5 mV | 2.70 / 2.76 ns |
| ff_hot | 2.34e-2643 | 410 / 378 mV | 1.07, 3.68 mV | 266 uV | 2 mV | 1.64 / 1.66 ns |
| sf_hot | 5.34e-1119 | 263 / 236 mV | -0.41, 3.65 mV | 263 uV | 0.2 mV | 2.60 / 2.65 ns |
| fs_hot | 1.02e-1423 | 291 / 259 mV | 0.25, 3.56 mV | 262 uV | 2 mV | 2.51 / 2.56 ns |

All from the model runs of the CI run above (model; its inputs from the schematic blocks and the extracted column as listed in the README). The model's split is 10 to 20 % above the slice's, because it takes the static read current at the rail for the whole development, while the bitline falls and the rail droops in the slice. The model's access agrees with the slice within 3 % at every corner, against the specification's 15 %. The offset sigma comes from 20 seeds of the model's own, against 30 in the offset bench (3.18 mV at tt), so the two differ by their draws.

The curves below hold each corner's read current, bitline capacitance, offset, noise and needed split, move SAE (and STROBE with it) against the wordline, and move the supply from 1.08 to 1.32 V with only the read current following it. pfail rises past 1e-6 only where the sense timing falls below 87 ps at the worst corner, well inside the design's WL-to-SAE time of 0.22 to 0.33 ns.

With the sense amplifier's input pair drawn at the logic gate length (a planted fault), the model's offset sigma at tt rises from 3.5 to 10.9 mV and its pfail from 1e-2541 to 1e-430, and the shortest sense timing for 1e-6 from 12.9 to 28.1 ps (model runs at tt of commit ed3e648, with and without the fault).

![Model read failure against sense timing](model_pfail_timing.png)

![Model read failure against supply](model_pfail_supply.png)

## Layout

The column is drawn by scripts/draw_column.py at a pitch of 5.39 um and is 83.8 um tall. It holds 16 bitcells, the precharge, the write driver and the sense amplifier, whose input pair is a common-centroid quad. SAE is carried on Metal4 over the pair and shielded from the amplifier's output node. It passes the kit's KLayout DRC with no error and signoff's LVS. The rest of the macro has no layout yet.

![Column layout](column_layout.png)

## Open items

Every figure that is not met and every part that is not built is listed in signoff/pending with its reason, and CI prints that list. They are:

| Item | State |
|---|---|
| rail_recovery | VPRE sits up to 17.9 mV below R at a read edge after back-to-back reads at fs_hot, against 10 mV. Reads are correct at every corner |
| rail_margin_mc, tail_headroom_mc | under mismatch of the bias block's replica and tails, the rail's spread (32 mV sigma at fs_hot) does not fit between the pair's saturation edge and the tail's at 3 sigma |
| vssa_window at the sf_cold crossing | VSSA settles at 233 mV, under the 250 mV window, at slow NMOS, fast PMOS, 1.08 V and -40 C |
| compute budget | a whole CI takes 44 to 76 minutes on 8 cores and its runs sum to about 248 to 431 minutes (CI runs of commits b897b47 and c980d2b), over the architecture's 30 and 190, and would not finish within 120 minutes on 2 cores |
| power-down budget lines | the array's and the always-on logic's shares are over their lines while the total is met |
| sequencer layout | the routed sequencer is not density-filled and is not the netlist that the transistor benches simulate |
| layout-rule script | not written, because the kit's DRC deck holds LU.b and the wide-metal spacings |
| input setup and hold | not characterised; the benches launch every input 0.2 ns after the rising edge |

Only the column is drawn. The rest of the macro has no layout, and no Liberty view is part of this release.
