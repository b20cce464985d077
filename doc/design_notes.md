# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures come from schematic simulations at the corner named.

## Bitcell and array

- **Cell leakage too high for the power-down row.** The first sizing leaked 5.2 nA a cell at ff_hot, and the resized cell (pull-up 0.15/0.13, pull-down 0.5/0.13, access 0.2/0.13) still leaks 4.19 nA, so 256 cells take 1.07 uA against the whole 1.0 uA limit. Minimum devices still leak 3.4 to 3.6 nA a cell. The cells' pull-down sources now sit on an array source line, VSSA, which a footer holds at VSS in operation and a clamp holds between 0.25 and 0.35 V in power-down (Power-down revision, below).
- **Butterfly benches lost the half-cell.** signoff pulls a cell's file into a run only when the deck places that cell, so a deck that placed only `bitcell_half` failed with an unknown subcircuit. The butterfly decks place one whole bitcell as well.
- **ngspice dropped a `let` vector after the first DC sweep** changed the current plot. The sweep limit is kept in a shell variable.

## Precharge and write

- **PMOS precharge too weak at the low-rail corners.** The precharge PMOS gets only VPRE of gate drive, which is 0.57 V at fs_hot, and a written bitline was still 53 mV short of VPRE 7 ns into precharge; 6 um devices did not recover either. The precharge is now a transmission gate, with an NMOS half driven from a local inverter on VDD, which is strong exactly where the rail is low.

## Decoder and power-down control

- **An internal node named `hold` was the HOLD port**, because SPICE ignores case, so the buffer drove the input pin. The node is now `clamp_on`.
- **Decoder too slow.** The first sizing took 0.50 ns from WLEN to the wordline at 90 % at ss_cold. Wider enable NAND, NOR PMOS and drivers bring it to 0.43 ns.
- **Header drive.** One 40 um finger dropped 107 mV at 0.5 mA, because the model gives a single finger much wider than 10 um too little drive. Sixteen fingers drop 45 mV.
- **Header leakage.** At L = 0.13 um the header leaked 213 nA at ff_hot with VDDP clamped. L = 0.2 um at 40 um leaks 69 nA.
- **HOLD latch wired with gate and source swapped**, so HOLD fell while READY was still low. The pins are now in order.
- **Break-before-make dead time** was 91 ps at ff_hot with one-inverter sensing. Three stages, the middle one long and narrow, give 241 to 529 ps at every corner.

## Sense amplifier and rail

- **IREF switch.** An NMOS switch gated by PDX_B passed no current at ss_cold, and the IREF pin rose to 4.8 V. It is a PMOS gated by PDX.
- **Replica split.** MR3 got 4 uA because the tail copy and the R feed were mirrored separately. MPF, a copy of M4 on the replica's diode node, now feeds MRX.
- **Tail ratio.** A single 4 um finger against a 2 um diode gave a wrong ratio. Tails are built from fingers of the diode's width.
- **Slow sense output.** With M7 a copy of M3, SAE to SO took 0.9 to 1.4 ns at ss_cold and SO stayed high after SAE fell. An idle bias, an OUT to D equaliser, an SO pull-down and an output stage whose pull-down copies M7's current at D (M11, M12) bring it to 0.35 to 0.44 ns with the trip point at the balance level.
- **Static rail error.** Class-A 1:10 sink mirrors at 0.13 um gave -5 to -22 mV from channel-length modulation. The sink is a cascoded mirror with balanced ratios.
- **Slow write recovery.** The class-A source topped out near 170 uA. Degenerated diode loads make the output class AB.
- **Phase margin** was 34 degrees with precharge off, from the pass device's gate pole. Load resistance, widths and 2 pF of decoupling were retuned to 59 degrees or more.
- **VBN restart** took 7 to 8 ns into about 90 fF. A 1 um reference diode, half-width tails and a 45 fF kick capacitor charged in power-down bring it to 0.6 to 4.7 ns.
- **VPRE restart** took about 18 ns. An exponential sink boost was added. Its first version held its gate at VDD in power-down, which pushed R to 1.1 V, so the gate is now clamped to VSS. Its NMOS switch starved at ss_cold, so it is a PMOS at VPRE.
- **Power-down leakage of the bias** was 340 nA at ff_hot through the pass, sink and boost devices. In this kit PMOS leaks least at L = 0.25 um and NMOS at 0.13 um, which brought it to 97 nA.
- **delta too large.** 270 mV at tt left 3 mV of tail headroom at fs_hot. A 19 kOhm rppd gives 186 to 248 mV.
- **The rail is lower than planned.** The plan's window put VPRE near 0.82 V at ss_cold. In this kit the rail runs from 0.57 V (fs_hot) to 0.83 V (ff_hot), which is what the precharge and the bitcell see.
- **The reference net delayed the wake (DR-13).** In power-down the IREF switch clamped the pin to VSS, so at release 10 uA first had to recharge the net outside the macro, and with 200 fF on it VBN was late. The reference is now steered into a copy of the VBN diode in power-down, so the pin stays at its operating level, and every bench that feeds IREF puts 200 fF on the net.

## Power-down revision

- **A bare diode clamp did not hold VSSA's window.** A diode-connected 0.5/0.13 um NMOS set VSSA between 234 and 310 mV, under 250 mV at tt and fs_hot, with sf_hot and fs_hot 80 mV apart. A PMOS diode in parallel, in its own n-well on VSSA, cancels the two skews, and a stack of four minimum NMOS with their gates on VSSA centres the level (vssa bench, schematic).
- **A longer NMOS leaks more in this kit.** A single clamp NMOS at L = 0.2 or 0.3 um has a lower threshold and pulled VSSA to 170 to 200 mV. Stacks of minimum-length devices are used instead, in the clamp and in the delay stages of pd_control that are off in power-down.
- **The footer's off current is part of the clamp's sink.** The first 48 um footer passed 89 nA at 0.3 V at ff_hot. It is 32 um, which still drops under 18 mV at 0.6 mA, and the clamp was tuned with it in place.
- **The state presets pulled VSSA to VSS.** Setting each cell's low node to 0 by .ic held VSSA at VSS in the operating point, so the wake bench never started from the settled level. Only the high node is set now.
- **Cells in the vssa bench were metastable.** Nodesets inside subcircuits left the 256 cells metastable at tt, ss_cold and sf_hot (VSSA 460 to 640 mV). An .ic on each high node fixes it, and the settled level is read from the transient's operating point.
- **pd_control did not converge in the vssa deck.** Sparse ran for over 10 minutes and KLU found VSSA at 851 mV, so that deck drives the footer gate from a source with pd_control's edge. In the whole macro at ss_cold VSSA was within 10 mV of VSS 0.98 ns after release.
- **gmin stepping in cell_mc lost the nodesets.** With the bias block in the deck every operating point stepped gmin, which left read cells metastable (read current 0) and flipped a write cell in 2 or 3 of 30 samples. The deck powers the bias block down once its rail is read and reads the cell from a preset state over a 1 ns transient.
- **The precharge inverter leaked in power-down.** XPINV was off at the full VDS, 4.9 nA at ff_hot in each of 16 columns. It is 0.8/0.2 um.
- **The sequencer behind the main header would wake late (DR-17).** It has a 4 um header of its own, L = 0.2 um, switched straight from not PD, and its reset is released from a delayed copy of that enable. At ss_cold, with PD released 1 ns before an edge, its supply reaches 0.9 V 0.6 ns after release, the reset releases 0.58 ns before the gated clock's edge, and READY rises on the first edge. READY is isolated from the collapsed sequencer by a gate cut by not PD.
- **A long pull-up lost read margin at the real rail.** With the bitlines at the bias block's VPRE (0.570 V at fs_hot), the access device pulls the node holding 1 toward the rail, and a pull-up at L = 0.25 um could not hold it under mismatch: cell_rnm_mismatch 38.9 mV at fs_hot against 100. At L = 0.13 um it is 124.5 mV. The shorter pull-up leaks more, which raised VSSA at ff_hot from 330 to 360 mV, above the window, so the clamp's PMOS diode went from L = 1 um to 0.5 um (255 mV at tt to 344 mV at ff_hot), and a short power-down run of the macro at ff_hot drew 0.91 uA with the clock running.
- **The planted bitcell fault escaped at the real rail.** With the pull-up at L = 0.13 um and the bitlines at VPRE, a pull-down drawn at the access width (cell ratio 1) still gave 157.7 mV of read noise margin at fs_hot, because the node holding 1, not the pull-down, sets the margin at that rail. The planted fault now draws the access device at the pull-down's width instead, which gives 113 mV at fs_hot against 150.
- **VSSA below its window at a crossing.** At sf_cold (slow NMOS, fast PMOS, 1.08 V, -40 C) the settled VSSA is 233 mV against the window's 250 mV (make crossings, commit d6f98ac, schematic). The fast PMOS diode takes more of the cells' leakage than at sf_hot, where the level is 311 mV. Not mended yet; it is listed in signoff/pending.

## Column layout

- **PMOS implant too tight (pSD.i, pSD.b).** Each PMOS strip first got its own pSD, drawn 0.18 um around its diffusion as pSD.c asks. That encloses the gates by 0.18 um where pSD.i asks 0.30 um, and it leaves the implants of strips 0.5 um apart only 0.14 um apart where pSD.b asks 0.31 um. One implant now covers every PMOS of a group, 0.3 um past the widest diffusion, and stops short of the well tap below.
- **Gate poly too close to the contact landings (Gat.d).** The first gate-to-contact pitch in the periphery strips came from the contact-to-gate spacing alone (0.19 um + L/2). A device narrower than 0.3 um has its contact rows widened to 0.3 um, and those landings came 0.04 um from the gate poly, where Gat.d asks 0.07 um. The pitch became 0.22 um + L/2.
- **Two vias on one track too close (V1.b).** At 0.22 um + L/2 a gate row and the next contact row of the same net land on one Metal2 track, as the diode-connected M12 of the sense amplifier does on the N track, and their Via1 cuts were 0.095 um apart. The Metal1 links of neighbouring rows were also 0.075 um apart (M1.b). The pitch is now at least 0.41 um, which gives exactly the 0.22 um of V1.b.
- **Landing metal drawn to the cut (V1.c1, M1.c1, M2.d).** The Metal1 links from a contact row out to its track ended flush with the outer contact and with the Via1, where the endcap must be 0.05 um. A Metal2 track piece that holds one via was only the via plus its endcaps, under the 0.144 um2 of M2.d. The links now overhang every cut by 0.05 um at the ends, and a Metal2 track piece is at least 0.75 um long.
- **The offset row fell back to the schematic.** The first column configuration ran the macro's offset bench, which places the bias block beside the column. The bias block has no layout, so signoff judged offset_sigma on the schematic only (the item offset_sigma/schematic) and failed the row itself. The column has its own bench (column_offset), where a 1 um diode like the bias block's sets VBN from the 10 uA reference and VPRE is held at the bias block's level for each corner, taken from the schematic offset bench with the bias block (0.571 V at fs_hot to 0.834 V at ff_hot). The row now runs on the extracted column at all five corners, 3.38 to 3.52 mV sigma over 30 samples in `signoff run signoff/column.toml`.

## Whole macro

- **Kit cells inside a netlist cell were not pulled in.** Listed as `netlist`, the synthesised sequencer reached the run without the kit cells it instantiates. It is listed with `schematic`, which signoff reads for its instances.
- **Whole-macro runs too slow.** The first pattern run at tt did not finish in 23 minutes. The transient step was capped at its 50 ps print step, and reltol = 1e-4 tripled the Newton work. With tmax at 2 ns and reltol = 1e-3 a 60 ns slice takes 76 s.
- **STROBE was a runt on reads.** STROBE ended at the write tap, which a read reaches one short stage after tap_read, so it lasted about 0.3 ns, rose to 0.3 to 0.4 V in the whole macro, and the data-out registers never loaded (Q stayed low in the first smoke run at tt). The data-out registers load on the rising edge, so STROBE now starts at tap_strobe while SAE still holds the outputs and ends when the delay line clears: 2.6 ns wide at tt in the control block's own run, and a write, write, read, read run of the whole macro at tt then read both words correctly.
- **A whole-macro run misses the 12-minute budget on one core (DR-12), still open.** The first full pattern run at tt (`signoff sim signoff/flowsense.toml pattern --corner tt`, schematic) took 21.0 minutes of wall time on one ngspice thread while five other runs shared the 8 cores. Analysis: ngspice's own statistics for an 85 ns write-and-read slice at tt show 111 s of its 120 s in loading the matrix, that is, evaluating the kit's PSP transistors (about 3,500 of them, 13,447 equations) at 24 ms a Newton iteration, so only fewer iterations or fewer transistors help. Three recorded attempts on that slice, one core each: (1) step capped at 2 ns with reltol = 1e-3 instead of a 50 ps cap and 1e-4, which made the full run finish at all (first entry above); (2) trapezoidal integration, 81 to 94 s of analysis against 114 s, a gain of at most 29 % that would still leave the run near 15 minutes, while gear is what keeps this kit's transistors clear of timestep errors; (3) a ten times looser charge tolerance with 0.5 pF on the IREF pin, 88 s, while the same tolerance with a looser reltol, a larger truncation factor, or with trapezoidal integration stopped with 'timestep too small' at node iref. None reaches 12 minutes, so the decks keep gear with reltol = 1e-3, and the budget stays open in signoff/pending with its best figure.
- **Power-down current at tt was 1.28 uA, mostly not leakage.** The wake bench keeps CLK running at 100 MHz in power-down, and CLK still switched the HOLD latch's clock inverter and the internal nodes of the sequencer's kit clock gate, both on VDD: 1.19 uA of the 1.20 uA at tt and 1.5 uA at ff_hot, in a per-block run of the schematic with a supply of its own for each block. The local clock is now a NAND of CLK and not PD, which leaves 4 nA at tt. At ff_hot 2.0 uA of static leakage remains: the cells 0.85 uA, the bitline holders feeding the access devices 0.29 uA, the Q drivers 0.28 uA, the sequencer 0.18 uA, the header 0.07 uA. A longer Q-driver PMOS and precharge inverter brought that to 1.76 uA in a trial, with their timing not checked. pd_current stays open in signoff/pending.
- **Bitcells flipped in the simulator with every wordline low.** The first wake run at tt lost 80 bits after the second wake. The waveforms showed ten cells of one column changing state at once, 1 ns after a read, with every wordline at 0 V and the bitlines quiet, in a 0.5 ns to 0.9 ns transient step. Newton had settled the cross-coupled cells in their other state over a long step. The whole-macro decks now cap the step at 0.2 ns, which cost 5 % on an 85 ns slice at tt, and the same wake run then kept all 512 bits.
- **Gear integration stopped whole-macro runs with 'timestep too small'.** With gear and reltol = 1e-3, the pattern run stopped at ss_cold and fs_hot and the wake run at ss_cold and ff_hot, always reporting node clk, at times from 10 ns to 293 ns. Sparse instead of KLU, reltol = 5e-4, itl4 = 100, gmin = 1e-11, a looser abstol or vntol, rshunt = 1e12, first-order gear, 20 fF on CLK, a static clock on the Q-load flip-flops and a 0.1 ns or 0.2 ns step cap each moved the stop or left it in place. The trapezoidal rule with the 0.2 ns cap ran the pattern bench to the end at ss_cold and fs_hot, and the wake bench at ss_cold and ff_hot, with the pattern figures within 0.1 ns and 0.5 mV of the gear run at fs_hot. The pattern, wake and active decks use it, and the smaller benches keep gear.
- **The trapezoidal rule stopped the wake run at fs_hot.** In the first whole CI run the wake bench stopped at 2.497 us at fs_hot with 'timestep too small', where gear had run the same corner to the end (512 bits kept, wake in 17.3 ns). Neither method runs every corner, so the whole-macro decks start with the trapezoidal rule and repeat a run that stops short once with gear, saying so in the run's log.
- **The gear repeat did not satisfy signoff.** In the second whole CI run the wake run at fs_hot stopped at 2.497 us under the trapezoidal rule, and the gear repeat ran to the end (17.3 ns wake, 512 bits kept, measured by the post script on its waveforms), but signoff reads the first run's stop in the log and takes the run as failed. The repeat is gone, and every whole-macro deck now runs at the one setting below.
- **The stops at node clk were a failure of the whole solution, not a fault at clk.** A gear run of the pattern bench at tt, with the cells set by .ic, stopped at 69.373 ns. The same deck with only its stop time cut to 75 ns passed that point, so any change of the step sequence moves the stop. With itl4 = 100 it stopped at the same time point. With the clock source and the macro instance moved to the end of the netlist, the run stopped at the same time point and named node ce instead. ngspice names the first node in the matrix that fails its convergence test, and the stimulus, included first, made that node clk. A pin node like ce, driven through 1 kOhm and loaded by gates alone, fails that test only when the whole solution is bad, and every step cut, from 0.2 ns down to 2.5e-22 s, restarts Newton from the same accepted point and fails again. The likeliest cause is a NaN from a device evaluation. With `set ngdebug`, a failed wake run at tt reported NaN iterates at the first node ten times, but all in the first iterations of its operating point, before the warning limit silenced the rest, so the NaN at the stop itself was not seen. No device was found to return a NaN. Each of the 3,303 PSP devices of a failed wake run at tt, run alone at the terminal voltages of its last accepted point, gave finite currents in an operating point and in a short transient. The kit's PSP source loads the induced-gate-noise branch (internal node NOI, with a conductance of 1/mig that the model clips at 1e-40 and can divide by a vanishing g_ideal) into the drain current in every analysis, which makes it the likeliest source, but that was not shown. With no device to mend, the fix is one setting whose runs all reach the end at every corner, shown by the CI run. Any change of a deck or a device can bring a stop back, and a stopped run fails its rows, so it cannot pass unseen.
- **The operating point failed at ss_cold with one Q-load flip-flop.** With fifteen of the sixteen Q-load flip-flops replaced by their input capacitance, the power-down operating point at ss_cold was singular at keeper stack nodes and at the PSP noise nodes of off devices (VDDP collapsed, -40 C), and gmin stepping, true gmin stepping and source stepping all failed. rshunt = 1e13 puts 0.1 pS on every node, at most 2 nA in all for about 13,400 nodes at 1.32 V, which the power-down current includes. The operating point then converges at every corner.
- **Storage nodes were metastable after the operating point (DR-21).** At tt the operating point left every cell at 0.506 V on both nodes until the first clock edge. The benches start in power-down, so the registers and latches behind the header sit at VSS. The cells and the Q-load flip-flop's slave now get their state by .ic from benches/stim/state.inc (every cell 0) and benches/stim/wake_state.inc (the wake bench's words), both written by scripts/make_stimulus.py, and the operating point holds them at those levels at every corner.
- **A cell flipped by the simulator could pass unseen (DR-21).** A flipped cell that is written again before it is read leaves no trace in the read data. The pattern bench now saves every cell's Q node, and its post script counts each change of state that falls outside a write cycle to that word, or that has no pulse on the word's wordline in the 2 ns before (unwritten_changes, held to at most 0 by the project row unwritten_cells). A cell that flips during a read therefore counts too.
- **Consistency run of the integration setting (DR-21), outside CI.** The pattern bench ran at tt and ss_cold under a second setting, gear with reltol = 5e-4 instead of 1e-3, from copies of the decks that `signoff sim` writes, with the figures taken by measure/pattern.py. Both settings read 512 bits and 48 extra bits with no Q glitch, and every one of the 392 cell changes came under its own wordline pulse (unwritten_changes 0). Access time was 2.027 against 2.034 ns at tt and 2.811 against 2.826 ns at ss_cold, the split at SAE 651 against 647 mV and 442 against 441 mV, and the VPRE step after the all-column write 0.63 against 0.61 mV and 6.1 against 7.0 mV. Gear with Sparse 1.3 instead of KLU gave the KLU figures at tt to six digits, and its operating point failed at ss_cold. The trapezoidal rule with Sparse 1.3 stopped at 199.8 ns at tt, and its operating point failed at ss_cold.

- **ngspice ignored the cell presets without a word once the column was extracted.** The extracted column names a cell's storage nodes xcellN_q and xcellN_qb, and an `.ic` on a node that does not exist (xcellN.q) is dropped silently, which a three-line deck shows. The presets and the pattern bench's saved nodes use the extracted names.
- **Reads failed with the extracted column, though SO was right.** At tt the data-out register missed its setup: SO crossed mid-rail 0.45 ns after SAE, against about 0.37 ns on the schematic, and STROBE came 0.6 ns after SAE. The extracted netlist had 3.0 fF from SAE to the amplifier's OUT node and 1.5 to 1.8 fF from the bitlines into OUT, D and S, unequal between BL and BLB. SAE's edge kicked OUT up against its fall. The layout now shields SAE and carries it over the pair on Metal4, which removes that coupling, and STROBE waits about 0.9 ns after SAE at ss_cold (tap_strobe at L = 2.4 um). With 2.0 um the register still missed at ss_cold.
- **Sense timing (DR-14).** Shortening the two WL-to-SAE stages from 1.2 um to 0.5 um moved SAE from 441 to 750 mV of split to 165 to 205 mV at ss_cold, and access at ss_cold from 2.83 ns to 2.6 to 2.75 ns in short write-and-read runs of the macro (schematic, extracted column). Stages of 0.45 um (about 150 mV) needed a later STROBE and gave a slower access, 2.66 to 2.84 ns, because the amplifier resolves more slowly from a smaller split.
- **VPRE below R at read edges after back-to-back reads (DR-14), open.** In the short runs VPRE sat up to 16 mV below R at the next read edge at sf_hot and fs_hot, and 7.7 mV at ss_cold. Precharge recharges the read bitlines from VPRE, the regulator's pass device then draws that charge from VDDP through the header, and R, which follows VDDP, recovers faster than VPRE. Three attempts are recorded: the shorter sense timing above (from 10 to 14 mV down to 7.7 mV at ss_cold, schematic column), a VDDP capacitor of 42 by 42 um instead of 30 by 30 um (no change, 10.1 and 12.8 mV at ss_cold), and a VPRE capacitor of 45 by 45 um instead of 37 by 37 um (the run stopped with 'timestep too small' at 47 ns). rail_recovery stays in signoff/pending while it is missed.
- **Tail headroom at the header's rail (DR-19).** With VDDP behind the header and all 16 tails held on in DC, VDDP sat 95 mV low at fs_hot and tail headroom was -25.6 mV. No read holds the tails on for more than about 1 ns, so sa_bias now takes its DC figures with the measured amplifier alone enabled, where VDDP is 22 mV low at fs_hot and tail headroom 22.3 mV, and judges the droop of a sense by a transient with all 16 tails switching: VDDP falls 29 to 36 mV and the pair keeps 141 mV of saturation margin at ss_cold.
- **sa_bias's operating point failed at sf_cold** (1.08 V, -40 C, a crossing) with the header in the deck, at node xpdc.pd_b. A .nodeset with the header on lets it converge.
- **The wake bench's step could not grow while the clock ran.** With a 20 ns cap the step in power-down averaged 0.29 ns, held down by the clock's edges, and the run at ss_cold stopped at 1033.7 ns with 'timestep too small'. The host now stops the clock from 20 ns after entry to 250 ns before release, so pd_ua is still averaged with a running clock, and the wake deck's cap is 1 ns. At tt, on a loaded machine, that run took 718 s of CPU against 1055 s with the 0.2 ns cap, and no cell changed state in either. The wake bench now saves every cell and fails a run in which any cell changes state.
- **A 1 ns cap does not speed the pattern bench.** At tt it used 1037 s of CPU up to 690 ns, as much as the 0.2 ns cap, because the step is held by the accesses themselves, and at ss_cold it stopped at 41.8 ns. The pattern and active decks keep the 0.2 ns cap.
- **Whole-macro runs stopped again after the power-down revision and the sense timing.** The first `signoff run` with every change of this step (commit 0f12831 and its successors, wake deck at a 1 ns cap) stopped five of its eleven whole-macro runs with 'timestep too small': the wake runs at tt (1028.8 ns), ss_cold (1021.4 ns) and ff_hot (2238.3 ns) and the pattern runs at ff_hot (246.4 ns) and sf_hot (367.3 ns). The stops were deterministic: abstol, vntol and gmin left the wake run at tt stopping at exactly 1028.8 ns, and a copy with the schematic column stopped at 1049 ns. A saved-everything run up to the stop showed no NaN and no node out of range, only a 0.46 ns step across a 0.5 V edge just before it. The wake deck went back to the 0.2 ns cap (tt and ss_cold then ran to the end), and the single STROBE stage at L = 2.4 um, which was switching at three of the stops, became two stages at 1.2 um (pattern at sf_hot and ff_hot then ran to the end). The next CI run (commit 9c661cd) stopped the pattern runs at ss_cold and sf_hot at the same write, 447.13 and 447.09 ns; with a 0.15 ns cap both ran past it, and so did sf_hot with reltol = 5e-4. The pattern deck now caps the step at 0.15 ns.

## Read-path model

- **The model found the data-out register short of setup at ss_cold.** The read-path model placed SO only 0.28 ns ahead of STROBE in its slice at ss_cold, where the register's own run (stage_io) captures SO at 0.30 ns of setup and misses it at 0.25 ns, and clock-to-Q rises steeply near that edge. The model's own SO, from the amplifier's times at held splits, came 0.23 ns ahead, so the model gave a pfail of 1 at ss_cold and at tt (CI run of commit 307f6d2). The whole macro read every bit at every corner, though it is slower than the slice because the other fifteen amplifiers draw on VDDP during the sense. Three ways of delaying STROBE were run through the eleven whole-macro runs: (1) the two tap_strobe stages at L = 1.6 um instead of 1.2 um stopped the pattern run at ss_cold (357.6 ns) and the wake runs at ss_cold and ff_hot with 'timestep too small' (CI run of commit ed3e648); (2) a third stage at 1.2 um stopped the wake run at fs_hot; (3) two further stages at 0.5 um ran every pattern and active run to the end and stopped only the wake run at sf_hot (2296.6 ns), and with the wake deck's step cap at 0.15 ns, as the pattern deck's, every wake run reached its end. The release has the third setting. STROBE comes 1.1 ns after SAE at ss_cold, the model's SO leads it by 0.58 ns, and read access at ss_cold grows from 2.64 to 3.05 ns in the pattern bench. The longer read lengthens the bitline swing that VPRE must recover, and rail_recovery rose from 14.5 to 17.9 mV at fs_hot. With the finer step, the wake runs took 19.0 to 21.9 minutes in the two clean-clone CI runs with this setting and without it (commits 786dc3d and 307f6d2), and the CIs used 236 and 232 CPU-minutes, so the cost of the finer step is small beside the load of the other runs. The stops fell 1.0 to 2.6 ns after a rising clock edge, which by the model's control runs is while the tap_strobe stages switch, though no run saved the stages' nodes to show it.
- **A late SO is a failed read.** The first failure model counted only a wrong decision of the amplifier. It now takes the split that resolves SO in time for the register's shortest setup (required_split_mv, from the amplifier's SAE-to-SO times at four held splits) as the threshold that the split less the offset must clear.
- **The model's split is optimistic.** It takes the full static read current from the wordline's 50 % point, so at ss_cold it predicts 256 mV at SAE where the slice develops 179 mV. The access figure does not rest on it, because STROBE sets the access at every corner, and pfail stays far below its goal either way.
- **The read cell was metastable in a DC sweep.** The bias block's operating point needs gmin stepping, which left the read cell at 0.51 V on both nodes at ss_cold despite its nodesets. The read current is taken from a 1 ns transient at each supply, from .ic states.
- **.noise wrote nothing** with a save list that left out the noise vectors. The noise deck saves every vector.
- **The control block's operating point does not converge,** and the transient that ngspice falls back on leaves its latches undefined. The stage and slice decks start in power-down and release PD at 0.3 ns, as the macro benches do, and READY_S rises after the first edge, as the sequencer's does with WAKE at 0. With READY_S tied high, HOLD fell while VDDP was still rising, which gave a stray STROBE on an idle edge.
- **A split held from the operating point pre-steered the amplifier.** The sense deck steps the split in at the wordline's time, and the sense time is SO at 50 % less SAE at 50 %.
- **ngspice run outside signoff found no PSP models.** The model's decks write their own .spiceinit (one thread, the kit's OSDI files) into their folder.
- **pfail underflows a double.** It is printed from its logarithm in e-notation, with pfail_log10 beside it.
- **Every name = value line that a command prints becomes a figure.** Progress lines go to stderr or carry no equals sign.

The planted input-pair fault (the pair at L = 0.13 um with 1.4 um fingers, in the schematic and the layout) moves the model at tt as follows, in two model runs of commit ed3e648 with the patch applied and without it (schematic blocks, extracted column):

| Figure | As designed | With the fault |
|---|---|---|
| offset sigma, 20 seeds | 3.54 mV | 10.9 mV |
| offset mean | 0.11 mV | -4.55 mV |
| noise, estimate | 221 uV | 304 uV |
| bitline capacitance | 36.6 fF | 28.8 fF |
| pfail at the design's sense timing | 1e-2541 | 1e-430 |
| shortest WL-to-SAE time for 1e-6 | 12.9 ps | 28.1 ps |

The offset bench with 30 samples gives 8.32 mV sigma with the fault against 8 (3.18 mV as designed), so offset_sigma catches it by 4 %. The project's row model_offset_sigma holds the model's own offset figure to the same 8 mV at tt and catches it at 10.9 mV.

- **A one-column deck wakes too fast without the other columns on VDDP.** The model's slice puts no load of the other fifteen columns on VDDP. With it (15 times 60 fF, from benches/vddp_load.sp at ss_cold), VDDP reached 90 % at 2.5 to 2.6 ns after release instead of 2.2 ns, and was at 0.65 to 0.75 V when READY rose. wake_mc carries that load, and HOLD is what keeps the array safe over that stretch.

## Wake sequencer

- **A release while CLK is high clips a pulse onto the sequencer clock.** The clock gate's latch is transparent while its clock input is low, and that input is CLK gated by not PD, so a release in CLK's high phase passes the rest of that phase as a short pulse. It arrives 0.2 to 0.4 ns before the reset releases, so the flip-flops ignore it. The logic bench judges only the edges that reach the flip-flops with their reset released, and counts every one of those that is shorter than a full phase.
- **pd_control's delays as bench parameters.** benches/pd_timing.sp gives the reset release 0.80 ns after PD falls at ss_cold and 0.48 ns at ff_hot, CLK to the sequencer clock 0.44 and 0.22 ns, and PD to the gate's enable 0.084 and 0.055 ns (schematic with the synthesised sequencer). The logic bench runs with both sets, and a release 1 ns or more ahead of an edge leaves the reset 0.64 to 0.74 ns ahead of the gated edge, against a recovery of at most 0.4 ns in the kit's slow Liberty.
- **The stock power grid failed on a small core** (PDN-0185): its TopMetal1 straps did not fit a 36 um core set by utilisation. The flow uses a fixed 60 by 60 um core in a 95 by 95 um die.
- **Recovery failed without credit for the clock gate's delay.** Taking the reset release as only 0.2 ns ahead of the edge gave -0.16 ns at the slow corner. The SDC takes the measured 0.58 ns lead, rounded down to 0.5 ns, so the recovery margin rests on the clock gate's own delay.
- **The platform reads the synthesis clock period from the SDC's text,** from `set clk_period` or a literal `-period`. A period in a variable of another name gave 0 ps.
- **Hold repair added four delay cells on the static WAKE inputs,** because their least input delay of 0 meets about 0.11 ns of clock latency at the fast corner. They stay, so those ports keep their hold check.

## Reference net

- **The wake does not depend on the IREF net's capacitance.** With the reference steered into a dummy diode in power-down, the wake bench at ss_cold gave 17.09 ns with 2 pF and 20 pF on IREF and 17.08 ns with 200 pF, against 17.09 ns with 200 fF, and kept all 512 bits. At ff_hot 20 pF gave 16.12 ns, as 200 fF did. These runs were made on copies of the CI run's decks of commit 36812ec with only the IREF capacitor changed, outside CI (schematic, extracted column).

## Corner crossings

- **VSSA under its window at sf_cold, three recorded attempts.** The settled VSSA is 233 mV at sf_cold, where the fast PMOS diode of the clamp takes the most current. In the vssa bench (schematic): (1) the PMOS diode at L = 0.7 um instead of 0.5 um gave 237 mV at sf_cold but 352 mV at ff_hot, over the window's top; (2) a thick-oxide NMOS diode (1 um by 0.45 um) in place of the four-device stack gave 233 mV at sf_cold and 376 mV at ff_hot, because it hardly conducts at 0.3 V; (3) a stack of three devices with the PMOS diode at L = 1 um gave 242 mV at sf_cold, 260 mV at tt and 348 mV at ff_hot. Over the five corners and the crossings the settled level spans about 120 mV, more than the 100 mV window, because the array's leakage and the clamp's sink do not follow temperature and the PMOS-NMOS skew alike. The clamp is kept as it was.

## Rail under mismatch

- **The rail's spread does not fit between the pair's saturation edge and the tail's.** rail_mc repeats the DC part of sa_bias under mismatch of the bias block, its replica and the measured amplifier (30 fixed-seed samples, schematic). At fs_hot VPRE spreads 32.5 mV sigma, because the replica's tail copy XMRT and the VBN diode XMB, both at L = 0.13 um, give the replica branch 12 % current sigma, and the amplifier's own tail spreads its VG1(max) by 27 mV sigma. rail_margin_mc is -27.3 mV and tail_headroom_mc -72.1 mV at mean less 3 sigma. Three attempts, each run with rail_mc at fs_hot on a copy of the netlists: (1) the replica branch at four times its area (XMR3, XMPF, XMRX, XMRS, XMRT and XMRI four times as wide, XRD a quarter of its resistance) gave 27.6 mV of VPRE sigma and -58.6 and -41.2 mV, since the nominal rail moved up; (2) every device on VBN (XMB, XMDD, XMRT, XMRI, XMET, XMIC, and the amplifier's M5 and M9) at L = 0.52 um and four times the width cut VPRE's sigma to 10.4 mV and met rail_margin_mc at +4.1 mV, but tail_headroom_mc stayed at -14.5 mV from a nominal 17.3 mV; (3) the same with XRD at l = 33.5 um, 18 mV more rail, gave -14.8 and -0.8 mV at fs_hot and -6.4 mV of rail margin at sf_hot. VG1(max) still spreads about 21 mV sigma from the pair and its load, so the roughly 100 mV between it and the tail's edge at fs_hot cannot hold 3 sigma on both sides. Attempt 2 changes the drawn column's tail, so it is not taken into this release. Both rows stay in signoff/pending.
- **A device value in a DC sweep that is not saved stays at its last point.** An @dev[vdss] left out of the save list gave a wrong margin (68.5 against 57.3 mV) in a scratch deck. sa_bias and rail_mc both save it.
- **Any element with mismatch reorders every sample's draws.** Removing the VDDP capacitor from a deck changed every sample, so sample sets from before and after such a change cannot be compared one to one.
