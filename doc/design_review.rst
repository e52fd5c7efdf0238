Design review
=============

The plan was reviewed for faults that could be shown with a concrete case before design work began (R1 to R13), and the first cut was reviewed again by running and reading it, together with the change to the sense timing (R14 to R27). The table keeps each finding, what was changed, and the test or run that covers it. A row marked *not yet run* has its cover listed in ``signoff/pending``. A bench named in the last column was run at each of its corners with ``signoff sim`` at commit f31439e (figures in the README), and again by the clean-clone CI run of commit b178a31, which printed the same worst figures. The clean-clone CI runs of commits 96f509b, 1b4c3c1 and 1bf624b ran every bench again, with model_check, logic and flow, and printed the same figures for the benches that they share with those runs. The landed macro was then read and run again, and the change of plan that followed (the host-launched interface, the supply-current cuts and the read-speed levers) worked through by reading and hand calculation (R28 to R43); the runs named in their last column are at commit af05a69 unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The next cycle's address and write data reach the array while the last wordline is still falling, so back-to-back writes of opposite data overwrite the row just written, and the bridge delay rather than the design picks the winner.
     - blocks the pattern rows
     - Address, enables, column select and write data pass through latches that are transparent only while PCHB is low. PCHB falls only after a dummy wordline with one row's load has fallen. The bridges after tk_ctrl switch 0.13 ns after the edge.
     - macro_pattern (back-to-back opposite writes, write then read of one row) and its figure launch_gap_ns, held at 0 or more by the project row launch_gap. Run: see the README's table.
   * - R2
     - At 16 rows the replica droops a few millivolts, so CODE = 1 whatever the loop does. An inverted REP_Q, swapped keeper polarity or a late replica latch would pass every locked row.
     - blocks the calibration
     - tk_replica has a REP_WL port (ground in the macro). The replica latch closes on LE_REP before PCHB falls, and tk_ctrl registers REP_Q at the falling edge after that, so it reads the held result (a search then commits at most nine cycles after the edge that starts it). CAL_FAIL counts as an error in macro_pattern.
     - replica_cal at three REP_WL levels, open-loop sweep against the committed code, with project rows calibration_code and calibration_flag at 0. Run at every corner by CI. The planted controller fault (CAL_FAIL only when trial 7 still flips) is aimed at the logic bench, which runs the first no-flip at 7 that replica_cal's three levels do not reach.
   * - R3
     - A write-trip bench that ramps one bitline sees one side only, reads a disturbed cell as about 1 V of margin, and can print 0 for a cell that never flips.
     - blocks write_trip_margin
     - Both sides are ramped in one run and the smaller trip is reported. A sample fails if the high node is not within 10% of VDD, or the low node is above a quarter of VDD, when its ramp starts, or if it never flips.
     - write_trip at every corner, 40 samples; tests test_trip_* with unequal sides in both orders, a disturbed start and a cell that never flips.
   * - R4
     - The access measurement can take a late wrong crossing as an access time, and a repeated read of the discharging value glitches Q.
     - hides a read failure
     - The last crossing is taken inside the read's low half, and Q must then reach and keep the expected rail within 10% of VDD until LE falls. column_read reads each value twice in a row.
     - tests test_read_* (late wrong crossing, glitch that returns, glitch that does not); column_read at every corner.
   * - R5
     - Two discharging neighbour RBLs on adjacent tracks couple about 0.4 V into a held RBL.
     - blocks rbl_droop when drawn
     - Each RBL runs between its own column's static WBL and WBLB; supply lines at the column edges.
     - The drawn column (layout/tk_column.py) and its rule script, whose row track_order in ``signoff/column.toml`` counts Metal3 neighbours of RBL other than WBL and WBLB and edge tracks that carry no supply (0). column_read's droop on the extracted column at fast. Two neighbour columns' RBLs are never beside this one, so their coupling is not simulated.
   * - R6
     - A RECAL lowers READY for a search and an access issued on READY is lost.
     - blocks system use
     - READY is low only from reset to the first commit; a recalibration runs beside accesses and commits at a rising edge.
     - The logic bench (benches/logic.py, row logic_bench): RECAL at ten offsets in the cycle (0.02 to 9.98 ns after the rising edge) during a stream of writes and reads around the real-number model, each read judged on Q against the bench's own copy of the array, READY held high and the commit at its expected rising edge. Run: ``signoff sim signoff/tomkeep.toml logic``, failures 0 (README).
   * - R7
     - A first no-flip at trial 7 commits code 7 with no margin and no flag.
     - costs margin
     - CAL_FAIL is raised when the first no-flip is 7 or 7 still flips; CODE is 7 in both cases.
     - The logic bench's calibration cases: first no-flip at 0, 3 and 6 (CODE 1, 4 and 7 without CAL_FAIL), first no-flip at 7 and a flip at 7 (CODE 7 with CAL_FAIL), each leakage set on the model and its flips checked before the controller is judged. replica_cal's top level checks a flip at every code on transistors. The planted controller fault (CAL_FAIL only when trial 7 still flips) gives 2 failures. Run: the logic bench at the README's commit.
   * - R8
     - RST_N released with no synchroniser can start the search from a split state.
     - costs margin
     - Reset asserted asynchronously, released through a two-flop synchroniser.
     - The logic bench's reset cases (RST_N asserted during a search, during accesses, during a RECAL search, near each clock edge and as a 0.3 ns pulse; READY, RD and WR low 10 ps after RST_N falls, and the search restarted from trial 0), and the reset test (row logic_reset), which counts every controller output with an X or Z bit while reset is held and for 24 cycles after its release. Run: the logic bench at the README's commit, 0 failures and 0 unknown outputs.
   * - R9
     - Whole-macro runs exceed signoff's default 30 minutes, and mismatch rows multiply the CPU time.
     - blocks CI
     - The whole-macro decks set minutes = 90 and are never the target of a planted fault. They now run at reltol 2e-3, trtol 10 and a 200 ps largest step (R26).
     - macro_pattern timed at each corner and the whole CI run timed; both in the README.
   * - R10
     - Unclocked controller flip-flops draw about 110 uA and push the macro near 300 uA.
     - blocks active_current
     - Clock gates (sg13g2_lgcp_1) on the data register outside writes, and on the calibration state and the synchronisers' holding stages once they settle. macro_power discharges all 16 RBLs and toggles every write bitline.
     - macro_power at typical (transistors only, 195.6 uA) and the flow bench's power at the same workload, from a gate-level run of the routed controller (155.7 uA, commit 392338f). The sum, 351.3 uA, is the project goal supply_current_total_ua, open on the pending list after three recorded cuts of the controller's power (design failures).
   * - R11
     - A keeper gated by SNS on long devices loads SNS with about 130 fF and slows the slow-corner read to about 5.4 ns.
     - blocks read_access
     - Each keeper unit is a long KB-gated device on the VDD side in series with a minimum SNS-gated device on the RBL side. Code 7 is sized near a fifth of the read current at sf and -20 C.
     - column_read at every corner at the committed code, and column_code7 at every corner, where the controller commits code 7 with the replica's REP_WL at VDD (project row code7_access).
   * - R12
     - Hold SNM at fs and 85 C falls to 156 to 177 mV for the worst of 40 samples.
     - likely blocks hold_snm
     - The pull-down is 0.18 um long and the pull-up 0.26 um, which keeps the switching point up.
     - hold_snm at every corner and both temperature ends, 40 samples.
   * - R13
     - The flow's slow library is at 1.08 V and does not cover 1.0 V.
     - minor
     - A setup derate from a kit inverter chain at 1.0 V and 1.08 V.
     - The flow bench (benches entry flow, flow/voltage_ratio.py) simulates the kit's sg13g2_inv_1 chain at ss: 910.9 ps at 1.0 V and -20 C against 715.7 ps at the slow Liberty's 1.08 V and 125 C, a ratio of 1.273 (856.4 ps at 1.0 V and 125 C). The late derate of 1.05 is multiplied by it at both corners, since the derate takes no corner. Setup slack 1.45 ns at slow, hold slack 0.124 ns at fast, 0 route violations. Run: ``signoff sim signoff/tomkeep.toml flow`` at commit 3deae71.
   * - R14
     - LE opens before SNS crosses VDD/2 on a read of the discharging value at every corner, and with code 7 forced a repeated read of the discharging value puts a wrong value on Q at slow and sf.
     - blocks reads at high keeper codes
     - LE is timed from tk_sense_timer, a timing bitline with 2(1 + r) = 3.5 column loads, two read stacks and two keepers on the committed code, and a sense inverter copy of four column inverters; LE = RDL & CKB & TSNS with no delay chain. The sense inverter's trip comment now reads 0.52 VDD at slow.
     - column_read's sense_order_ps at every corner (project row sense_order), column_code7 (code7_sense_order) and read_order.
   * - R15
     - No bench reads at code 7.
     - hides a read failure
     - column_code7: column_read with REP_WL at VDD through 1 kohm, so that the controller commits code 7 with CAL_FAIL.
     - column_code7 at every corner, project rows code7_errors, code7_access and code7_sense_order.
   * - R16
     - column_read carries 2 of 16 gates on RWL and light PCHB, CS and KB lines, so its access is 11% fast.
     - figure 11% optimistic
     - The other fourteen columns' gates hang on every switching line one by one; the rows that stay low and the keeper code lines carry them lumped; every line carries the other columns' extracted wire (checked against the extraction by the column_wire row).
     - column_read against macro_pattern's access at each corner (README).
   * - R17
     - droop_mv measured the dip at the precharge-off edge, not the droop in the window.
     - can pass a real failure
     - Window from PCHB at 90% of VDD to LE falling, on reads of the held value; largest fall from any earlier level; rbl_low_mv beside it; as_printed dropped.
     - test_rbl_droop_after_kick (28 mV kick then 21 mV fall gives 21 mV) and column_read.
   * - R18
     - The 50 ns write ramp is not quasi-static, so every trip read about 10% low.
     - figures 10% pessimistic
     - One DC sweep of both sides that follows its branch; a flip only below ground is printed negative.
     - write_trip at every corner; the convergence run in the design failures (276.8 mV at a 50 us ramp and at a 0.1 mV DC step, 277.4 mV at the bench's 1 mV step).
   * - R19
     - The worst picks over reads, check_reads and the calibration counts were untested.
     - breaks the rule on worst picks
     - worst_access, worst_droop and worst_launch_gap in the measurement package.
     - test_worst_picks_* in both orders, tests/test_post.py for check_reads and calibration_errors.
   * - R20
     - replica_cal did not check that the open-loop flips fall monotonically with the code.
     - hides a keeper slip
     - A flip above a code that held counts as a code error; the Vtrial sources drive through 100 ohm.
     - test_expected_code_out_of_order, and a copy of replica_cal with keeper bits 1 and 2 swapped, which gave code_error 1 (run once outside the project).
   * - R21
     - A read whose latch never opened passed as held; access was taken from the source's edge.
     - hides a read failure
     - Such a read is an error; access runs from CLK at 50% at the macro's pin.
     - test_read_latch_never_opened, test_access_from_clock_at_half_swing, test_check_reads_latch_never_opened.
   * - R22
     - A margin of 3 sigma of one stack covers one cell, not the slowest of 256 against the timer's single draw.
     - costs margin
     - r = 0.75, from read_spread: 5 sigma of a cell against the timer's two stacks and 3.4 sigma of the sense trips of sixteen columns against the copy, at ss and sf, codes 1 and 7.
     - read_spread (project row timer_margin, mean of 3 samples at slow and sf) and read_order.
   * - R23
     - Without mismatch the timer trails a nominal cell by the NAND and LE driver, so no bench without mismatch sees the order fail.
     - hides a read failure
     - read_order: tk_clock, the timer and one column with the array's loads and wire, 40 seeds at slow and sf, codes 1 and 7.
     - read_order, project rows read_order_mean_* and read_order_sigma_* (mean at least M, sigma at most M/5).
   * - R24
     - A fixed margin delay sized at sf code 7 is 2.4 times what code 1 needs.
     - costs margin
     - The margin is a ratio (TRBL at 2(1 + r) loads), so it grows with the code; no delay chain.
     - column_read and column_code7 access at each corner (README).
   * - R25
     - The model fits leakage, keeper and read current but not what sets LE, so it reads 15 to 25% fast.
     - blocks model_access
     - The model carries TRBL at 2(1 + r) loads and the inverter-to-LE delay from a block simulation.
     - model_check at every corner: the model's access against a read of the extracted column, 2.87% at typical, 3.01% at slow, 2.97% at fast, 3.20% at sf and 1.41% at fs. The timer's bitline measured 4.1 to 4.5 column loads, not the 3.5 built for, and the model takes the measured figure (design failures). The planted circuit fault (read stack at the pull-ups' size in the bitcell schematic) moves I_READ from 58.3 to 30.0 uA at typical and the error to 22.1%. Run: ``signoff sim signoff/tomkeep.toml model_check`` at commit 3deae71.
   * - R26
     - CI took 13,478 CPU-s and would miss 120 minutes on two cores.
     - blocks landing
     - Every mixed-signal bench at reltol 2e-3, trtol 10 and a 200 ps largest step; reset released at the first rising edge, accesses started after the short search where REP_WL is at ground, bench inputs moved with the falling clock edge, and the sense timer's dummy junctions merged nine to a device. Each step was checked at every corner against the figures before it (design failures).
     - The clean-clone CI run of commit b178a31: 7,673 CPU-s in 1,034 s on 8 cores. On a slower machine, after the posts' OpenBLAS was held to one thread, the runs of commit 8389ec1 on 8 cores (10,380 CPU-s in 1,378 s) and of be53cb2 on 2 cores (9,356 CPU-s in 79.6 minutes) are over the budget, which stays open on the pending list (README, Run times; design failures).
   * - R27
     - macro_pattern's last launch-gap window ended on the exact stop time, so another sequence length failed by rounding.
     - breaks the bench on a new sequence
     - Window ends may lie up to one print step past the data and are cut at the last sample.
     - test_launch_gap_window_ends_on_last_sample.
   * - R28
     - macro_power read 195.6 uA of the 200 uA limit on the transistors: write drivers 70.1 uA (13 in cycles without a write, from each column's PCHB inverter and data and column-select latches), PCHB 34.1, RBL restore 18.5, sense latches 12.0, sense timer 10.4 (every cycle), decoder 9.3; the periphery's drawing adds wire to every line it drives.
     - blocks drawing the rest
     - The write driver's data latch opens only in the high half of a write cycle (WCK); its bitline drivers act only in the low half of a write, on one buffered enable from tk_clock (WEN = WRL & (CKN | PCHB)); the per-column PCHB inverter and column-select latch are gone, so PCHB ends at the precharge gates and its driver is a third as wide; the write bitlines sit 0.24 um further from the supply tracks (15.8 against 21.7 fF each, RBL 12.2 against 11.45 fF); the sense timer runs on its own read-phase wordline TWL; LE_REP opens only during a search. The enables tried on the way are in the design failures.
     - macro_power at typical, 142.6 uA, with each block's share from its supply probe (README, Supply current), held at 160 uA or less by the project row transistor_current. Run: ``signoff sim signoff/tomkeep.toml macro_power --corner typ_1p20V_27C`` at commit af05a69.
   * - R29
     - The controller's 22 access flip-flops duplicated the array's PCHB-timed latches, drew 152 of its 187 uW, and timed the pins for a host launching on the falling edge; a host launching on the rising edge with zero delay broke hold at them by 0.94 ns at slow and 0.39 ns at fast.
     - blocks use in a system, and the 200 uA goal
     - The host launches A, D, WE and CE on the rising edge; the array's latches sample them as PCHB rises after the falling edge. tk_ctrl keeps the synchronisers, READY, CAL_FAIL and the search; RD and WR are CE and WE gated by READY, and A and D go to the pin drivers. Every bench's inputs move 0.13 ns after the rising edge.
     - The flow with a host launching on the rising edge at 0 to 1.0 ns: hold slack 0.116 ns at fast, setup slack 0.213 ns at slow with the 1.0 V derate, 0 route violations. pin_timing at slow and fast. The goal supply_current_total_ua, 151.9 uA. Runs: ``signoff sim`` of flow, pin_timing and macro_power at commit af05a69.
   * - R30
     - OpenSTA charged a flip-flop with steady data its clock pin's conditional internal-power group plus the group without a condition; without the duplicates the first cut's controller read 110.9 uA, not 155.7.
     - a figure about 40% high
     - A one-flop check decides it in every flow run; OpenSTA reads a Liberty copy that keeps one internal-power group a pin state, written by flow/power_groups.py into the run folder, and the flow prints both figures.
     - The flow bench: one sg13g2_dfrbpq_1 with steady data, 19.1 and 19.2 fJ a cycle in ngspice against 51.8 and 62.4 fJ from the kit's Liberty and 20.8 and 31.4 fJ from the copy; the controller at the macro_power workload 9.33 uA from the copy and 14.60 uA as read. tests/test_flow.py holds the copy's rule. Run: ``signoff sim signoff/tomkeep.toml flow`` at commit af05a69.
   * - R31
     - The model and RTL swallowed X: a write with an unknown row or enable changed no row, a read with an unknown enable held Q, an unknown code read as code 7 with clean data, and an unknown REP_Q while judging counted as a flip.
     - hides a fault
     - The calibration's next state is written as gates, so an unknown REP_Q while judging makes the state unknown; the model writes X into every row an unknown write may hit and puts X on Q where a read with an unknown enable, row or code may reach. An unknown RST_N is still swallowed by the RTL's asynchronous-reset form, the form that synthesis maps to the kit's flip-flops; no case drives it.
     - The logic bench's X cases (X on CE, WE, A and D in writes and reads, and on REP_Q while judging and elsewhere), each expecting X exactly where gates carry it; 0 failures over 45 cases. Run: ``signoff sim signoff/tomkeep.toml logic`` at commit af05a69.
   * - R32
     - A RECAL that commits the same code, every RECAL at 16 rows, was never checked, and a RECAL held high across a search and then raised again was untested.
     - hides a fault
     - Every search is watched edge by edge: TRIAL restarts at 0 and steps by one, CAL stays high through it, and CODE, CAL_FAIL and READY move only at the commit edge.
     - The logic bench: seven RECALs that commit the code already there (four of them the same code), and a RECAL held through a search, lowered for one cycle and raised, which starts a second search. Run: as R31.
   * - R33
     - CPU time differs between machines by about 1.8 times, so a budget in CPU-s decides nothing, and a bisection in CI would eat the rest of it.
     - blocks the budget's purpose
     - At most 180 column_reads at typical, measured in the same session, for the whole of .ci/run with every configuration; sweeps and bisections are make targets with recorded results.
     - The clean-clone CI run of commit ebe89d3: 6,306.5 CPU-s in 16 minutes on 8 cores, 169.7 times the 37.16 CPU-s of column_read at typical measured in the same session (README, Run times).
   * - R34
     - pin_timing's first plan could pass a setup that corrupts another word: a late address pulses the last row's WWL while the new word still reads right, and a late WE writes the data latch's stale value; the controller's CE and WE to RD and WR delay was the 0.13 ns bridge in every bench.
     - setups too short in the datasheet
     - Each probe writes data opposite to the last write into a new word (every address bit moving) beside an old word of the opposite data, reads both, and watches every wordline the access does not select; CE is a group of its own; the routed delay (0.287 ns at slow) is added in full to the CE and WE setups.
     - pin_timing at the datasheet's setups at slow and fast in CI (project row pin_setup, 0 failures at commit af05a69), and ``make pin-setup`` at commit 97e4828, whose smallest passing setups the datasheet records (Pin timing).
   * - R35
     - The latch's held value settles 0.87 ns after LE at slow against 0.41 ns for a read of 1: its pull-up pair waits for a local LEB from a minimum inverter and charges X through two 0.3 um PMOS.
     - costs 0.3 to 0.4 ns
     - A wider pull-up pair and an LEB that never leads LE, or a held-value path that does not wait for it.
     - not yet run: the read-speed work that follows changes the sense latch (signoff/pending).
   * - R36
     - The timer's bitline measures 4.1 to 4.5 column loads against 3.5 designed; read_order takes the smaller code in each sample, hiding code 7's sigma.
     - costs margin, hides a tail
     - Per-code rows on mean less 5 sigma; the trim stops where every row holds; TWL and LEB loads in column_read and read_order.
     - not yet run: TWL now carries a read wordline's load in column_read and read_order (it crosses VDD/2 within 2 ps of RWL at slow), but the per-code rows and the trim come with the read-speed work (signoff/pending). At commit af05a69 read_order printed code 7's sigma beside code 1's: 127 and 84.9 ps at slow, 101 and 66.5 ps at sf.
   * - R37
     - The keeper's least unit is 75 times the leakage of fifteen stacks at fast and 85 C, and its unused SNS-gated legs cost 91 ps at slow; a much weaker unit would empty replica_cal's middle band.
     - costs margin; could hide a keeper slip
     - Fewer SNS-gated devices; the unit two to three times weaker at most; replica_cal fails on an empty band.
     - The legs and unit: not yet run (signoff/pending). replica_cal stops when no REP_WL level gives a first no-flip code of 2 to 5.
   * - R38
     - DWL carried an 8 fF estimate against RWL's 23.4 fF and extraction, so a timer on it would not follow a slower wordline; PCHB reaches 90% only 90 ps after RWL reaches 10% at slow.
     - costs margin
     - TWL with a read wordline's load and a row's driver for the timer; DWL unchanged for PCHB; a row on the precharge release.
     - TWL built: column_read at every corner, commit af05a69. The precharge_release_ps row is not yet run (signoff/pending).
   * - R39
     - model_check's agreement rests on fixed delays from the same periphery, and the cell's equation never enters the figure.
     - the model's agreement is not earned
     - Errors on the cell's fall, the timer's fall and the sense order, each held by a row.
     - not yet run (signoff/pending).
   * - R40
     - The column's Q and WD pins lie under the Metal4 bitline spines, VDD and VSS are only Metal3 labels mid-array, and NWell and pSD overhang its boundary.
     - blocks the whole macro's drawing
     - Pins on the bottom edge at fixed x on a free metal, supply straps on the edges, the boundary at the drawn extent.
     - not yet run (signoff/pending).
   * - R41
     - The keeper, precharge and sense inverter are drawn flat in tk_column, while the timer and replica must hold their ratio to a column in the drawing.
     - blocks matching the timer when drawn
     - Separate drawn cells that the column, timer and replica place.
     - not yet run (signoff/pending).
   * - R42
     - column_wire can't read an RC extraction (Magic splits each net into subnodes).
     - minor
     - Merge subnodes before summing.
     - not yet run (signoff/pending).
   * - R43
     - Leaves abut at their drawn extents, so only the assembled macro can show a short or spacing error at a join.
     - blocks the drawn macro
     - A configuration for the assembled macro with its cheapest row, counted in the CI budget.
     - not yet run (signoff/pending).
   * - R44
     - D's setup came from two columns at trtol 10; sixteen flipping latches pull WCK early, and -0.50 ns failed at slow.
     - setup too short
     - Whole-macro D probe, all bits, trtol 1; setup -0.05 ns.
     - pin_timing, commit 7eb5aa9.
   * - R45
     - The 0.86 uA standby is of the 256 cells alone, without the column periphery; the pin table lacked REP_WL, which held high commits code 7.
     - misleads users
     - Rows name the cells alone; REP_WL row, tied to VSS.
     - column_code7 (REP_WL high).
