# flowsense

flowsense is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2 at 1.2 V, meant as the scratchpad of a small processor or accelerator tile. Its array is 256 6T cells under ordinary logic rules. A static current-mirror sense amplifier, sized for offset, reads each column against a precharge rail that a replica of the amplifier's own load branch sets from the 10 uA reference, so the input pair stays saturated at every corner. A power-down mode collapses the periphery and keeps the data, and a wake-up sequencer synthesised onto the kit's standard cells tells the host when the macro is ready again.

Every analog block is hand-written SPICE on sg13_lv devices and is simulated from its transistors. This is the first cut: every block exists and the whole macro runs, but no block has been polished or drawn yet.

## Block diagram

```
               always-on VDD                            gated VDDP (behind the header)
 PD ─────────► pd_control ──► header, VDDP clamp, HOLD ──────────────────────────────┐
 WAKE[1:0] ──► wake_sequencer ──► READY                                              │
 CLK, CE, WE ► control ── PRE_B, WLEN, WSEL, SAE, STROBE, DCLK ──┐                   │
 A[3:0], BE        └──► row_decoder ── WL[15:0] ──► column ×16 ──┴──► io ×16 ──► Q[15:0]
 D[15:0] ──────────────────────────────────────────────────────────► io ──► DW, DWB
 IREF ───────► bias ── VBN (tail bias), VPRE (precharge rail) ──► every column
```

| Block | File | Contents |
|---|---|---|
| bitcell | spice/bitcell.sp | 6T cell from two half-cells, on VDD |
| precharge | spice/precharge.sp | transmission gates to VPRE, PMOS equaliser, PMOS holders to VDD |
| write_driver | spice/write_driver.sp | NMOS stacks, column select in series with the data |
| sense_amp | spice/sense_amp.sp | NMOS pair, PMOS mirror load, switched tail, inverter tripping at the mirror's balance level |
| column | spice/column.sp | 16 bitcells, precharge, write driver, sense amplifier |
| row_decoder | spice/row_decoder.sp | two 2-to-4 predecoders, 16 NAND drivers, a clamp on every wordline |
| control | spice/control.sp | clock buffer, input registers, one delay line with its WL, SAE, STROBE and write taps, PRE_B driver |
| io | spice/io.sp | data-in register, data-out register loaded at STROBE, Q isolation gate |
| bias | spice/bias.sp | IREF switch and clamps, tail mirror, rail replica, class-AB rail regulator, MIM decoupling |
| pd_control | spice/pd_control.sp | header and VDDP clamp with break-before-make, HOLD latch, sequencer clock gate |
| wake_sequencer | rtl/wake_sequencer.sv | READY counter, three flip-flops, synthesised onto sg13g2_stdcell |
| flowsense | spice/flowsense.sp | top level with the estimated wire loads, written by scripts/make_top.py |

## Results

RESULTS_TABLE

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
| PD | input | Power-down. Assert it with no access in flight, and release it while CLK is low and at least 1 ns before a rising edge |
| WAKE[1:0] | input | READY rises on the (WAKE + 1)th rising edge after PD is released |
| READY | output | High when accesses are accepted |
| IREF | input | 10 uA reference current into the macro |
| VDD, VSS | supply | One 1.2 V supply. VDDP is internal |

An access is accepted when CE and READY are high at the rising edge. After a wake, accesses start on the rising edge after the first falling edge that follows READY, because HOLD keeps the wordlines clamped and the write drivers off until then.

## Using the project

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Yosys with read_slang, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the design machines. The project writes no checks of its own that `signoff` makes. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

To run the macro at the typical corner (the Python packages that the measurement needs are installed, the sequencer is synthesised, then the pattern bench runs):

    make

To install what the checks use and pass every test:

    bash .ci/run

`make check` runs the measurement tests with pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending. To run one bench at one corner while you work:

    signoff sim signoff/flowsense.toml pattern --corner tt

## Benches

| Bench | Deck | Figures |
|---|---|---|
| pattern | benches/pattern.sp, whole macro | bits_ok, access_ns, split_mv, split_strobe_mv, q_glitches, extra_bits_ok, vpre_step_mv, wl_off_mv |
| active | benches/active.sp, whole macro | idd_ma |
| wake | benches/wake.sp, whole macro | wake_ns, bits_kept, pd_ua, current of each domain, VDDP at release, VBN, R and VPRE - R at the first SAE |
| offset | benches/offset.sp, column | offset_mv |
| sa_bias | benches/sa_bias.sp, sense_amp and bias | rail_margin_mv, pair_sat_mv, tail_headroom_mv, cm_error_mv |
| butterfly | benches/butterfly.sp, bitcell | rnm_mv |
| cell_mc | benches/cell_mc.sp, bitcell under mismatch | read_ua, write_margin_mv, rnm_mv |
| rail_loop | benches/rail_loop.sp, bias | phase_margin_deg |

The whole-macro benches drive every input pin through 1 kOhm with 100 ps edges, changing 0.2 ns after each rising edge as a host's flip-flops would. Q is loaded by a kit flip-flop on a supply of its own and 20 fF of wire, and IREF comes from a current source with 10 MOhm of output resistance on its own supply, so the macro's supply current excludes the bench reference. Access time, bitline split, pattern correctness, wake time and the read noise margin are measured by the Python in measure/ from the waveforms that the decks write. Its tests in tests/ run on known waveforms in tests/cases/, written by tests/cases/make_cases.py.

The wordline, bitline and control wires are estimated as plain capacitors on the ports of each block at the level above it (scripts/make_top.py lists the values). Designed capacitors and resistors are the kit's cap_cmim and rppd.

## Simulation time

SIMULATION_TIME

## Open items

Everything that is not met or not built yet is listed in signoff/pending with its reason, and CI prints that list. The read-path model, the sequencer's own bench, reset test and OpenROAD flow, the column's layout, the planted faults, the layout-rule script and the datasheet come in later steps. Design failures met so far, with their causes and fixes, are kept in the design notes, and the review of the plan is the design review table, both under doc/.
