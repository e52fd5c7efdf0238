Design review
=============

The plan was reviewed for faults that could be shown with a concrete case before design work began. The table keeps each finding, what was changed, and the test or run that covers it. A row marked *not yet run* has its cover listed in ``signoff/pending``.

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
     - tk_replica has a REP_WL port (ground in the macro). The replica latch closes on LE_REP before PCHB falls, and tk_ctrl registers REP_Q at the falling edge after that, so it reads the held result (a search then takes ten cycles at most). CAL_FAIL counts as an error in macro_pattern.
     - replica_cal at three REP_WL levels, open-loop sweep against the committed code, with project rows calibration_code and calibration_flag at 0. Run at every corner by CI. The planted controller fault is not yet built.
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
     - Not yet run: the column is not drawn.
   * - R6
     - A RECAL lowers READY for a search and an access issued on READY is lost.
     - blocks system use
     - READY is low only from reset to the first commit; a recalibration runs beside accesses and commits at a rising edge.
     - In tk_ctrl. Not yet run: the logic bench is not built.
   * - R7
     - A first no-flip at trial 7 commits code 7 with no margin and no flag.
     - costs margin
     - CAL_FAIL is raised when the first no-flip is 7 or 7 still flips; CODE is 7 in both cases.
     - replica_cal's top level (flip at every code) checks code 7 with CAL_FAIL. The cases of a first no-flip at 6 and at 7 wait for the logic bench.
   * - R8
     - RST_N released with no synchroniser can start the search from a split state.
     - costs margin
     - Reset asserted asynchronously, released through a two-flop synchroniser.
     - In tk_ctrl. Not yet run: the reset test is not built.
   * - R9
     - Whole-macro runs exceed signoff's default 30 minutes, and mismatch rows multiply the CPU time.
     - blocks CI
     - The whole-macro decks keep a 50 ps print step, set minutes = 90, and are never the target of a planted fault.
     - macro_pattern timed at the slow corner and the whole CI run timed; both in the README.
   * - R10
     - Unclocked controller flip-flops draw about 110 uA and push the macro near 300 uA.
     - blocks active_current
     - Clock gates (sg13g2_lgcp_1) on the data register outside writes and on the calibration state after commit. macro_power discharges all 16 RBLs and toggles every write bitline.
     - macro_power at typical (transistors only). The flow's power report is not yet run.
   * - R11
     - A keeper gated by SNS on long devices loads SNS with about 130 fF and slows the slow-corner read to about 5.4 ns.
     - blocks read_access
     - Each keeper unit is a long KB-gated device on the VDD side in series with a minimum SNS-gated device on the RBL side. Code 7 is sized near a fifth of the read current at sf and -20 C.
     - column_read at every corner at the committed code. Not yet run: column_read at code 7 forced through the replica's top level.
   * - R12
     - Hold SNM at fs and 85 C falls to 156 to 177 mV for the worst of 40 samples.
     - likely blocks hold_snm
     - The pull-down is 0.18 um long and the pull-up 0.26 um, which keeps the switching point up.
     - hold_snm at every corner and both temperature ends, 40 samples.
   * - R13
     - The flow's slow library is at 1.08 V and does not cover 1.0 V.
     - minor
     - A setup derate from a kit inverter chain at 1.0 V and 1.08 V.
     - Not yet run: the flow is not built.
