flowsense design review
=======================

Findings DR-1 to DR-12 come from the review of the plan, made from the requirements and the plan alone before design work; each is a concrete failing case, and the plan was changed for each. A second reading of the plan added the cases R2-1 to R2-4, each of which held for the plan. The review of the first cut found DR-13 to DR-21, and a reading of the datasheet DR-22. The status column says whether the test or run that covers a finding exists now or comes with a later part.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A high-impedance OTA driving the pass device puts its gate pole below the loop's crossover with 4 pF on VPRE, leaving 10 to 30 degrees of phase margin, and VPRE can only be pulled up.
     - high
     - Error amplifier with a low-impedance output, an output stage that sinks as well as sources, MIM decoupling.
     - rail_loop at every corner, precharge on and off (rail_stability). The pattern bench's all-column write followed at once by a read, printed as vpre_step_mv against a project row of 10 mV. Covered now.
   * - DR-2
     - Transparent-low input latches let a host that launches A and D from the rising edge change the address and data while WL and the write drivers are on.
     - high
     - Edge-triggered input registers, every access event a self-timed pulse from the rising edge that ends within 3 ns, precharge only while WL and SAE are both low.
     - pattern and active benches with every input changing 0.2 ns after each rising edge, at every corner; the pattern bench's highest unaddressed wordline, wl_off_mv, against a project row of 300 mV. Covered now.
   * - DR-3
     - A weak-inversion replica shift left M1 about one kT/q of saturation margin at ss_cold, lost when a read steers the tail.
     - high
     - VPRE set against the simulated saturation edge; the replica runs M1's copy at M1's own density and a reference-fed rppd drop sets the margin.
     - sa_bias (rail_margin at every corner, pair_saturation at ss_cold, with an 80 mV split steering the diode side). Covered now.
   * - DR-4
     - A transparent data-out latch passes the drifting mirror output to Q on a word read twice.
     - medium
     - Data-out register loaded at STROBE.
     - pattern bench, one word read twice more, q_glitches against a project row of 0. Covered now.
   * - DR-5
     - Turning WL off at SAE leaves the bitlines floating under the pair's kickback, which eats the split at ss_cold.
     - medium
     - WL stays on until after STROBE.
     - pattern bench prints the split at STROBE beside the split at SAE, at every corner. Covered now.
   * - DR-6
     - VBN and a weak-inversion replica need 8 to 30 ns to restart from VSS, while the first read comes 11 ns after a late release.
     - high
     - At most 100 fF on VBN with short-channel tails, replica nodes at the amplifier's own current density, a one-shot boost allowed.
     - wake bench at every corner, released at both ends of the low phase, printing VBN, R and VPRE - R at the first SAE. Covered now.
   * - DR-7
     - Bitlines held at VDD share onto VPRE at wake and land about 100 mV high, with nothing to pull them down.
     - high
     - Regulator output that sinks, sized to bring VPRE and the bitlines to the rail within 3 ns of release.
     - wake bench prints VPRE - R at the first SAE after each release. Covered now.
   * - DR-8
     - VDDP's decoupling keeps it near its active level through 1 us, so the power-down current reads low and the collapsed-domain wake is never run.
     - high
     - NMOS clamp holding VDDP at VSS in power-down, break-before-make with the header.
     - wake bench prints VDDP at each release and the current of each domain, at every corner. Covered now.
   * - DR-9
     - The data-out register keeps the last word read before power-down, so a first read of the same value passes without being read.
     - medium
     - Q held low until the first read after wake; the first word read after each wake is all ones.
     - Measurement tests on known waveforms: Q already correct fails, a wrong first read then a right one gives the later time, a missing release or a garbled file fails. Covered now.
   * - DR-10
     - RESET_B and the clock-gate enable share the PD tree, so a release just before an edge violates recovery and READY comes a cycle late.
     - medium
     - The kit's latch-based clock gate, a separate RESET_B buffer, and PD released at least 1 ns before a rising edge.
     - wake bench releases 1 ns before a rising edge at every corner. The logic bench sweeps the release over a whole period in 0.25 ns steps at every WAKE setting and PD entry phase, on the RTL and the synthesised netlist with pd_control's delays at ss_cold and ff_hot (logic_checks, logic_failures). The flow times recovery and removal of the sequencer's reset at the slow and fast corners (flow_setup, flow_hold). Covered now.
   * - DR-11
     - A large always-on sequencer and precharge devices leaking from the held bitlines into a MOS decoupling capacitor put power-down current over 1 uA.
     - high
     - Sequencer under 200 MOS, VPRE held at VDD in power-down, MIM decoupling, budget from the measured current of each domain.
     - wake bench's pd_ua at ff_hot with the current of each domain, and the sequencer's own current behind its header held to 0.05 uA at ff_hot by the project row dr11_sequencer_leakage. Covered now.
   * - DR-12
     - Eleven whole-macro runs of 3,000 PSP devices, and a model that reruns the macro, push CI past its time.
     - high
     - First pattern run timed and the budget set from it, coarse steps in power-down, a read-path slice for the model, signoff run with -j from nproc.
     - Timed pattern runs at tt and ss_cold and the whole CI's time, recorded in the README. Covered now; the 12-minute budget a run is missed and stays open in signoff/pending with its figure.
   * - R2-1
     - Wordline clamps released with PD while VDDP is still rising let randomly woken registers and delay-line taps write a random word.
     - high
     - HOLD, on VDD, keeps the wordline clamps on, the decoder and write selects off and Q low from power-down until CLK first falls after READY rises.
     - wake bench (bits_kept at every corner) with nominal devices, and wake_mc, a late release with one extracted column and the other columns' loads, 10 fixed-seed mismatch samples at ss_cold and ff_hot, held to the project rows wake_mc_cells, wake_mc_wordline and wake_mc_q. Covered now.
   * - R2-2
     - A replica that stacks MRX's diode above D needs node X above the supply with slow NMOS and fast PMOS, which starves its current source.
     - high
     - The delta resistor sits between D and MRX's source, with the tail copy below it, so R is MRX's gate and drain well below VDDP.
     - sa_bias at every corner (rail_margin, tail_headroom) and the wake bench's R at the first SAE. Covered now.
   * - R2-3
     - No bench runs mismatch on the bitcell, so a cell that is only just writable at sf_hot passes every nominal row.
     - high
     - A fixed-seed mismatch run of the bitcell measuring read noise margin, write margin and read current, each held to a project row.
     - cell_mc bench with 30 fixed-seed samples, held to the project rows cell_read_current and cell_write_margin (ss_cold, sf_hot) and cell_rnm_mismatch (fs_hot). Covered now.
   * - R2-4
     - The specification asks for an own measurement of LU.b and the wide-metal spacing, which the plan had declined, leaving a row that could never close.
     - medium
     - No script of the project's own is written. The kit's KLayout deck that signoff's drc check runs holds LU.b in its front-end run and M1.e, M1.f, Mn.e, Mn.f and TM2.bR in its back-end run, and the project writes no check that signoff makes.
     - The column's DRC in signoff/column.toml, zero errors. The row layout_rule_script stays in signoff/pending with this reason.
   * - DR-13
     - In power-down the IREF pin was clamped to VSS, so at release 10 uA had to recharge the reference net before VBN could rise. With 200 fF on IREF, VBN at the first SAE of a late release at ss_cold was 0.445 V, a tail current of 1 % of nominal.
     - high
     - In power-down the reference is steered into a copy of the VBN diode, so the pin stays at its operating level, and VBN is clamped to VSS. Every bench that feeds IREF puts 200 fF on the net beside the source's 10 MOhm.
     - The wake bench with 200 fF on IREF at every corner, both release phases (wake_time, wake_retention). The offset, sa_bias and rail_loop benches carry the same net.
   * - DR-14
     - SAE fired at 422 to 749 mV of split and the wordline stayed on well after STROBE, so every read took about 0.46 pC from VPRE and the rail sat 43 to 64 mV low at read edges at ss_cold. rail_recovery compared two already-sagged levels.
     - medium
     - The two WL-to-SAE delay stages are shortened so that SAE fires at 156 mV of split at ss_cold (it was 441 mV), and a read ends one minimum stage after STROBE. STROBE waits longer after SAE so that the smaller split resolves before the data-out register loads. The pattern bench saves R and VDDP.
     - The pattern bench at every corner: rail_error_mv, the largest VPRE minus R at any read edge, against the project row rail_recovery (10 mV), beside split_mv and access_ns.
   * - DR-15
     - The butterfly and cell_mc benches held the bitlines at 0.72 VDD, 0.778 V at fs_hot, where the bias block makes 0.570 V.
     - medium
     - Both decks place the bias block with its reference and take the bitline level from its VPRE at that corner.
     - butterfly at every corner (rnm) and cell_mc at the corners of its rows.
   * - DR-16
     - Six defects let failing records pass: a record that stopped early, a butterfly sweep short of its range, lobes split at Q = QB, an invalid bit left out of access_ns, Q judged only at the sample, and a traceback on a file that is not text.
     - medium
     - Each measurement checks that its record reaches the plan's end and that each sweep spans 0 to VDD, splits the lobes at the curves' crossing, sets the access figure to the cycle length when a bit is invalid, judges Q from the sample to the load flip-flop's capture edge, and turns a decoding error into a measurement error.
     - A test on known waveforms for each defect in tests/, with the worst case placed first and last.
   * - DR-17
     - A sequencer behind the main header released its reset only once VDDP was up, 1.5 to 1.8 ns after a late release at ss_cold, so READY rose one edge late.
     - high
     - The sequencer has a 4 um header of its own, switched straight from not PD outside the break-before-make, and its reset is released from a delayed copy of that enable. READY is isolated from the collapsed sequencer.
     - The wake bench's late release, PD falling 1 ns before a rising edge, at every corner (wake2_ns inside wake_time).
   * - DR-18
     - VSSA carries about 0.7 pF and picoamperes at ss_cold, so a 1 us power-down never shows the clamp's settled level, and a 0.2 V low end of the window lets the array exceed its budget at ff_hot.
     - medium
     - The window is 0.25 to 0.35 V, the wake bench starts in power-down from its operating point with the data preset, pd_ua is averaged over the last 200 ns of the power-down, and the hold margin is judged at the settled VSSA.
     - The wake bench printing VSSA at release, and the vssa bench printing the settled VSSA and the hold margin at it at every corner, against project rows.
   * - DR-19
     - At ss_cold the 16 tails and SAE's own edge pull VDDP and every mirror node D down 25 to 65 mV at the start of a sense, which an ideal VDDP in sa_bias did not show.
     - medium
     - sa_bias takes VDDP from the power-down block's header with the macro's VDDP capacitance and switches all 16 tails. Its DC analyses run with the measured amplifier enabled alone, the rail that the macro has between reads.
     - sa_bias at every corner: pair_saturation at ss_cold is the least of the static margins and the margin over the first 0.5 ns of a sense with all 16 tails switching; tail_headroom is taken at the header's rail.
   * - DR-20
     - The measured run times did not fit the compute budget, sixteen Q-load flip-flops cost about 11 % of each whole-macro run, and the wake bench spent 16 write cycles before its first power-down.
     - medium
     - One kit flip-flop loads Q0 and its D-pin capacitance the other fifteen pins. The wake bench starts in power-down from its operating point with the data preset, and both power-downs last 1 us. The wake bench's host clock stops in the middle of each power-down, so no edge holds the step there, but the step keeps its 0.2 ns cap, because a 1 ns cap stopped wake runs.
     - Every whole-macro run's time in the README, from the CI run. Covered now for the times; the budget lines stay in signoff/pending while they are missed.
   * - DR-21
     - The trapezoidal rule flipped held cells in one 0.2 ns step, the operating point failed at ss_cold and left every cell metastable elsewhere, and gear stopped runs with 'timestep too small' at node clk.
     - high
     - Gear under a 0.2 ns cap with rshunt = 1e13 and every cell and the Q-load flip-flop set by .ic. The stop at node clk is a Newton failure of the whole solution, most likely a NaN, that every step cut meets again, named at the first node of the matrix (design notes).
     - The pattern bench's unwritten_changes at every corner (project row unwritten_cells, at most 0), and every whole-macro run reaching its end in the CI run. Covered now. The consistency run under a second setting is recorded in the design notes.
   * - DR-22
     - PD low at power-up leaves READY undefined, and a read may precede the IREF net's charge, with no rail or tail bias.
     - medium
     - Datasheet: PD high until the net has charged.
     - None; no bench powers up.
