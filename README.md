# Tomkeep

Tomkeep is a 16-word by 16-bit 8T SRAM macro on IHP SG13G2 (sg13_lv devices) for image-sensor line buffers. It does one read or write in every 10 ns clock from 1.0 to 1.32 V and -20 to 85 C. The host launches the address, data and enables on the rising edge, and the array's own latches sample them as the clock falls, so the controller holds no access register. Each single-ended read bitline has a three-bit binary-weighted PMOS keeper, and a replica column of sixteen leaky read stacks sets the keeper code at reset and on RECAL through a small SystemVerilog controller. A sense timer, a copy of a read on a bitline of 3.5 column loads with its keepers on the same code, opens the sense latches, so the read margin is a ratio that follows the code. The read column is drawn, and every bench that holds a column simulates its extraction.

```
     WE CE RECAL RST_N                                    CLK
          |                                                |
     +----v------------------+  REP_Q   +------------------v--+
     | tk_ctrl (RTL)         |<---------| tk_replica          |
     | READY gating of CE,WE |  TRIAL   | 16 leaky stacks     |
     | calibration search    |--------->| keeper + sense      |
     +--+-----+--------+-----+          +---------------------+
        |RD,WR |CAL    |CODE                   ^ PCHB, LE_REP
   tk_ctrl_driver     tk_code_driver           |
        |      |       |KB          +----------+-----------+
  A[3:0]|      +-------|----------->| tk_clock             |<-- CLK
  pin   |              |            | dummy wordline, TWL, |
  drivers  RD_PH, WR_PH, PCHB       | WEN, WCK, LE         |
   +----v-----+<--------------------+--+--------------^----+
   |tk_decoder|                    TWL |              | TSNS -> LE
   +----+-----+                    +---v--------------+---+
        |                          | tk_sense_timer (KB)  |
        | RWL[15:0], WWL[15:0]     +----------------------+
   +----v--------------------------------------------+
   | tk_array: 16 x tk_column                        |<-- D[15:0] (pin drivers)
   |   16 x tk_bitcell, tk_write_driver,             |
   |   tk_pch_keeper (KB[2:0]), tk_sense_latch       |--> Q[15:0]
   +-------------------------------------------------+
```

## Results

Figures at the typical corner (tt, 1.2 V, 27 C) unless the row names another corner; the column *every corner* gives the worst of the five corners. Rows of the bitcell are taken at 1.0 V at both ends of the temperature range over 40 fixed-seed mismatch samples, as the specification asks. *Extracted column* means the drawn read column after extraction (capacitance only) driven by the schematic decoder, clock, sense timer and replica; *schematic* means transistor blocks with estimated wire loads. The figures come from `signoff sim signoff/tomkeep.toml BENCH --corner CORNER`, each bench at each of its corners, at commit af05a69 (2026-12-26), and the rows of the drawn column from `signoff run signoff/column.toml` at the same commit, except three benches whose decks and cells have not changed since their runs: read_spread and array_standby at commit e8c42c1, and the bitcell rows at commit ab0c1d4 (`--samples 40`).

| Row | Limit | Figure | From | Bench | Every corner | State |
|---|---|---|---|---|---|---|
| pattern_typical: checkerboard and inverse over 256 bits, calibration through d_cosim | 0 errors at typical | 0 errors (code 1, access 1.67 ns) | extracted column | macro_pattern, typ | | met |
| pattern_corners: the same at every corner | 0 errors | 0 errors | extracted column | macro_pattern | 0 errors and code 1 at all five corners; access 3.85 ns at slow | met |
| read_access: clock edge to latched data | 5 ns | 1.66 ns | extracted column | column_read, typ | 3.84 ns at slow | met |
| rbl_droop: one evaluation window after calibration, worst-case data | 150 mV at fast | 14.8 mV at fast (12.2 mV at typical) | extracted column | column_read, fast | | met |
| write_trip_margin: worst of 40 at 1.0 V | at least 150 mV | 269.5 mV | schematic | write_trip, typ | 217.4 mV at slow, -20 C | met |
| hold_snm: worst of 40 at 1.0 V | at least 180 mV | 344.1 mV | schematic | hold_snm, typ | 316.2 mV at fast, 85 C | met |
| write_at_0v9 (stretch): every sample writes at 0.9 V | at least 0 mV | 209.4 mV | schematic | write_trip, typ | 157.3 mV at slow, -20 C | printed, gates nothing |
| array_standby: the 256 cells alone, without the column periphery (each column's keeper, sense latch and write driver) | 3 uA at fast | 0.86 uA at fast | schematic | array_standby, fast | | met |
| active_current: alternating reads and writes at 100 MHz | 200 uA at typical | 142.6 uA, transistors only | extracted column | macro_power, typ | | met; with the controller see the goal below |
| transistor_current (project): the same figure, with room for the controller and the periphery's drawn wire | at most 160 uA | 142.6 uA | extracted column | macro_power, typ | | met |
| model_access: real-number model against the extracted column | 15% | 3.83% | model against extracted column | model_check, typ | 5.80% at sf | met |
| logic_bench: controller around the model, 45 cases | 0 failures | 0 | RTL and model (Icarus) | logic | | met |
| logic_reset: controller outputs unknown after reset | 0 | 0 | RTL (Icarus) | logic | | met |
| flow_violations, flow_setup_slack, flow_hold_slack: controller through the stock OpenROAD flow, slow and fast, 5% derate and 1.273 for 1.0 V, a host launching on the rising edge | 0 markers, slack at least 0 | 0; 0.213 ns (slow); 0.116 ns (fast) | routed controller | flow | | met |
| controller_current (project, stretch): routed controller at the macro_power workload | 40 uA (the architecture's budget) | 9.33 uA (14.60 uA from the kit's Liberty as read) | routed controller, typical library | flow | | met |
| supply_current_total_ua (project goal): macro_power plus the routed controller | 200 uA | 151.9 uA | extracted column and routed controller | macro_power, flow | | met |
| launch_gap (project): last wordline below 10% to the first move of latched address, data or write enable | at least 0 ns | 0.112 ns | extracted column | macro_pattern, typ | 0.088 ns at fast | met |
| pin_setup (project): A, D, WE and CE each at the datasheet's setup, old and new word read back, other wordlines watched; D on the whole macro, all sixteen bits moving | 0 failures at slow and fast | 0 and 0 | extracted column | pin_timing, slow and fast | | met |
| calibration_code, calibration_flag (project): committed code and CAL_FAIL against the open-loop sweep, three REP_WL levels | 0 | 0 and 0 | schematic | replica_cal, typ | 0 and 0 at every corner | met |
| sense_order (project): latest SNS through VDD/2 to LE through VDD/2 on reads of 1 | above 0 ps | 321 ps | extracted column | column_read, typ | 243 ps at fast | met |
| code7_errors, code7_access, code7_sense_order (project): the column read at keeper code 7, committed by the controller | 0 errors, 5 ns, above 0 ps | 0, 1.83 ns, 346 ps | extracted column | column_code7, typ | 0 errors; 4.22 ns at slow; 247 ps at fast | met |
| timer_margin (project): the ratio margin that the mismatch spread asks for | at most 0.75 | 0.725 at slow (mean of 3 samples) | schematic | read_spread, slow and sf | 0.693 at sf | met |
| read_order_mean_*, read_order_sigma_* (project): sense order under mismatch, 40 samples, codes 1 and 7 | mean at least 650 and sigma at most 130 ps at slow; 450 and 90 ps at sf | 926.4 and 92.5 ps at slow | extracted column | read_order, slow and sf | 649.5 and 73.3 ps at sf | met |
| rbl_discharge (column): RWL15 to RBL at VDD/2, keeper at code 7 | at most 0.9 ns | 0.426 ns | extracted column | column_rbl, typ | 0.855 ns at slow | met |
| tie_distance, metal1_wide_space, metal3_wide_space, track_order, array_edges, abutment_drc, column_wire (column) | 20 um; 0.22 um; 0.24 um; 0; 0; 0; 5% | 3.66 um; 2.38 um; 0.48 um; 0; 0; 0; 0.36% | drawn column | rules, abutment, column_wire | | met |

The rows of the column are in `signoff/column.toml`, a configuration of kind analog that also holds the drawn column to zero DRC errors, an LVS match and its extraction; `signoff run signoff/column.toml` ends SIGNOFF PASS. A row marked *pending* is listed, with its reason, in `signoff/pending`, which also lists the design review's fixes that are not built yet.

## Read path at the corners

LE is timed by a sense timer, a copy of a read on a bitline with 3.5 column loads, two cell stacks and two keepers on the committed code, so it opens 1.75 times a cell's discharge after the wordline at every code and corner. The timer's stacks sit on a wordline of their own (TWL), a copy of a row's NAND3 and driver on the read phase with a read wordline's load, so the timer's bitline discharges only in reads and its wordline rises as late as a real row's. The ratio margin r = 0.75 covers the latest of 256 cells at 5 sigma against the timer's two stacks and the sense trip of the latest of sixteen columns against the timer's copy. column_code7 lets the controller commit code 7 itself (the replica's REP_WL at VDD, with CAL_FAIL), which answers what a keeper sized for the fast hot corner would cost a slow cold read: 0.39 ns at slow and 0.40 ns at sf. Figures on the extracted column (`signoff sim`, commit af05a69):

| Corner | access at the committed code (ns) | access at code 7 (ns) | sense order at the committed code and code 7 (ps) | droop (mV) | access in the whole macro (ns) |
|---|---|---|---|---|---|
| typ 1.2 V 27 C | 1.66 | 1.83 | 321 and 346 | 12.2 | 1.67 |
| slow 1.0 V -20 C | 3.84 | 4.22 | 932 and 976 | 8.8 | 3.85 |
| fast 1.32 V 85 C | 1.14 | 1.24 | 243 and 247 | 14.8 | 1.15 |
| sf 1.0 V -20 C | 2.75 | 3.15 | 659 and 710 | 10.5 | 2.81 |
| fs 1.0 V 85 C | 2.55 | 2.81 | 526 and 537 | 7.8 | 2.59 |

Against the read of commit f31439e, where the timer's stacks sat on the dummy wordline with its 8 fF wire estimate, the access at slow grew from 3.73 to 3.84 ns and the sense order from 888 to 932 ps, since the timer now waits for a wordline as slow as a real row's. column_read loads every shared line as the array does, and its access lies within 60 ps of macro_pattern's at every corner. The read takes longer than the architecture's budget at slow; the latch's held-value path, the timer's load and the keeper's legs are the levers, and the 5 ns limit is met with 0.78 ns to spare at code 7.

## Crossings

`make crossings` ran each block's shortest bench at the nine crossings of `benches/crossings.toml`: ss at 1.0 V and 85 C, ff at 1.32 V and -20 C, ff at 1.0 V and 85 C, sf and fs at 1.32 V at both ends of the temperature range, and slow and fast transistors against the passives' other extreme. Every bench ran and every figure met its limit there (`doc/crossings.md`, commit fa44e27, whose decks and cells are those of f31439e). The slowest read is 3.63 ns at ss with bcs passives, 1.0 V and -20 C, where the sense timer's MIM capacitor is at its small end, with a sense order of 756 ps; the smallest sense order is 201 ps at ff, 1.32 V and -20 C. Against the run at commit 7dbdfb8, before the solver settings and input timing of the CI time repair, the accesses moved by -22 to +83 ps and the sense orders by -38 to +9 ps.

## Calibration at the corners

At 16 rows the replica's leakage is far below one keeper unit, so the search stops at the first trial and commits code 1; column_read and macro_pattern committed code 1 at all five corners. The replica's latch opens only in the cycles of a search (CAL from the controller), so REP_Q holds between searches. replica_cal shows the loop moving. With REP_WL at 0, at a level found per corner and at VDD, the committed code and CAL_FAIL equalled the open-loop sweep at every corner, with CAL_FAIL only at VDD (schematic, replica_cal at each corner, commit af05a69):

| Corner | Codes at REP_WL 0, middle, VDD | Middle REP_WL | code_error | calfail_error |
|---|---|---|---|---|
| typ 1.2 V 27 C | 1, 3, 7 | 409.0 mV | 0 | 0 |
| slow 1.0 V -20 C | 1, 6, 7 | 532.2 mV | 0 | 0 |
| fast 1.32 V 85 C | 1, 3, 7 | 291.3 mV | 0 | 0 |
| sf 1.0 V -20 C | 1, 6, 7 | 500.0 mV | 0 | 0 |
| fs 1.0 V 85 C | 1, 4, 7 | 327.6 mV | 0 | 0 |

## Supply current

macro_power reads 142.6 uA at typical on the transistors (commit af05a69), against 195.6 uA at commit f31439e. The bench moves every block's supply pins onto a node of their own, fed from VDD through a 0 V source, in copies of the extracted column, the clock block and the macro's netlist written into its run folder, so one run gives the total and each block's share:

| Block | uA |
|---|---|
| write drivers (sixteen columns) | 35.7 |
| RBL restore (precharge devices) | 16.9 |
| decoder and its address latches | 14.5 |
| write enable and data latch clocks (tk_clock) | 13.2 |
| sense latches | 11.3 |
| dummy phase, dummy wordline and timer wordline | 11.0 |
| LE driver | 8.4 |
| clock buffer, phases, access latches and LE_REP | 8.3 |
| PCHB driver | 8.3 |
| sense timer | 5.4 |
| pin drivers of A and D | 4.2 |
| cells | 3.0 |
| keepers | 2.1 |
| controller output drivers | 0.7 |
| replica, and the wire's coupling to VDD | -0.5 |
| transistors in all | 142.6 |
| routed controller (flow, typical library at 1.2 V) | 9.3 |
| macro in all | 151.9 |

The cuts against f31439e: the write driver's data latch opens only in the high half of a write cycle, its bitline drivers act only in the low half of a write, from one buffered enable (WEN = WRL & (CKN | PCHB)) that opens at the falling edge and releases the bitlines once the wordlines are down, and the per-column PCHB inverter and column-select latch are gone, so PCHB ends at the precharge gates (1.51 fF of wire a column against 10.45 fF) and its driver is a third as wide. The write bitlines moved 0.24 um off the supply tracks (15.8 fF of wire each against 21.7 fF, RBL 12.2 fF against 11.45 fF). The sense timer's bitline discharges only in reads, and the replica's latch opens only during a search. The design failures hold the enables tried for the write drivers on the way.

The controller has no access registers any more. Its 20 flip-flops are the synchronisers and the calibration state, which run on a clock gate outside a search, so at the macro_power workload it draws 11.2 uW, 9.3 uA at 1.2 V, from a gate-level run of the routed netlist read by OpenSTA with a Liberty copy that keeps one internal-power group a pin state (`signoff sim signoff/tomkeep.toml flow`, commit af05a69). The kit's Liberty as read gives 14.6 uA, because OpenSTA adds a clock pin's unconditioned internal-power group to its conditional ones. The flow bench decides between the two on one sg13g2_dfrbpq_1 clocked with steady data: ngspice on the kit's netlist gives 19.1 fJ a cycle (D = 0) and 19.2 fJ (D = 1), OpenSTA 51.8 and 62.4 fJ from the Liberty as read and 20.8 and 31.4 fJ from the copy, so the copy stands.

## Drawn column

![Three abutted columns](doc/img/tk_column.png)

`make layout` draws the column with `layout/tk_column.py` (gdstk, ordinary logic rules). Sixteen bitcells sit above the keeper, sense latch and write driver, all on the 4.2 um cell pitch, and neighbouring columns abut mirrored, sharing their edge supplies. The picture, drawn by `layout/plot.py`, shows three abutted copies. RBL runs in the middle of the pitch between the column's own WBL and WBLB, with VSS and VDD at the edges. The write bitlines sit 0.48 um from the supply tracks and 1.1 um from RBL, the balance between their own wire and RBL's. Areas from the drawing, beside the kit's own SRAM macros (from their LEF):

| Item | Area |
|---|---|
| bitcell, 4.2 x 3.13 um | 13.15 um2 |
| column, 4.2 x 76.04 um, 16 bits with keeper, sense latch and write driver | 319.4 um2, 20.0 um2 a bit |
| sixteen columns, 67.2 um wide, without decoder and control | 5,110 um2 |
| kit one-port macro, 256 x 8 (the smallest) | 17,547 um2, 8.6 um2 a bit |
| kit 64 x 64 macro | 12.3 um2 a bit with periphery |

Our cell is drawn under ordinary logic rules, without the kit's SRAM rule set, and has eight transistors, so it is larger than the kit's bit; the periphery of a 16-row column takes 34% of its height.

## Run times

| Run | CPU | Wall time | Conditions |
|---|---|---|---|
| whole CI (`.ci/run` on a fresh clone beside a copy of the shared folder, empty HOME) on 8 cores | 9,605.5 s (9,389.5 user and 216.1 system) | 1,556.9 s (26 min) | commit cb33920, `/usr/bin/time` around `.ci/run`, on a machine whose column_read took 62.75 to 70.23 CPU-s in the same session (three runs): 153.1 times the smallest |
| the same, an earlier run on a faster machine | 6,306.5 s (6,234.3 user and 72.3 system) | 959.6 s (16 min) | commit ebe89d3, `/usr/bin/time` around `.ci/run`; 169.7 times the column_read below |
| column_read at typical, alone, in the same session | 37.16 s (36.92 user and 0.24 system) | 36.5 s | `/usr/bin/time` around `signoff sim signoff/tomkeep.toml column_read --corner typ_1p20V_27C` at commit af05a69, whose cells and benches are those of ebe89d3 |
| `make pin-setup` (outside CI) for A, WE and CE, slow and fast, groups side by side | 2,594 s (2,588.1 user and 6.0 system) with D on two columns | 340 s | commit 97e4828, `JOBS=4`, seven steps |
| pin_timing's bisection of D on the whole macro, one corner, eight steps | 1,906 to 2,126 s | 1,907 to 2,127 s | the D deck and bisection of commit 7eb5aa9, started outside signoff, the five corners side by side |
| flow (OpenROAD on two threads, one-flop check, power run) | 64.6 s | 55 s | `signoff sim signoff/tomkeep.toml flow` at commit 7e2cf0a, on a branch whose flow files are those of af05a69 |
| whole CI (`.ci/run` on a fresh clone, empty HOME) on 2 cores | 9,356 s (9,207.3 user and 148.9 system) | 4,773 s (79.6 min) | commit be53cb2, `/usr/bin/time` around `.ci/run`, confined to two of this machine's cores with taskset |
| the same on 8 cores | 10,380 s (10,200.5 user and 179.4 system) | 1,378 s (23 min) | commit 8389ec1, whose cells and benches are those of be53cb2 |
| the same on 8 cores, again | 11,347 s (11,148.4 user and 198.8 system) | 1,511 s (25 min) | commit 446b87c, the same cells and benches and the same figures; the 9% between the two runs is this machine's own spread |
| the same on 8 cores of an earlier, faster machine | 7,673 s (7,505.5 user and 167.8 system) | 1,034 s | commit b178a31 |
| the same on 8 cores, with the model_check, logic and flow benches and their two planted faults | 10,333 s (10,168.9 user and 164.5 system) | 1,522 s (25 min) | commit 96f509b; every other bench's figures equal those of the run of commit 27c97a8 |
| the same on 8 cores, again | 11,310 s (11,099.0 user and 211.1 system) | 1,646 s (27 min) | commit 1b4c3c1, which shares the command benches' code in tomkeep.command; the same figures as the run of 96f509b |
| the same on 8 cores, again | 11,283 s (11,066.4 user and 216.9 system) | 1,647 s (27 min) | commit 1bf624b, which shares the timing and decoder netlist and the logic benches' harness; the same figures |
| macro_pattern, one corner | | 936 to 991 s | the 2-core CI run of be53cb2, two runs sharing the two cores |
| macro_power at typical | | 380 s | the same |
| column_read, one corner | | 70 to 77 s | the same |
| column_code7, one corner | | 94 to 112 s | the same |
| replica_cal, one corner | | 111 to 146 s | the same |
| read_order at sf, 40 samples | | 212 s | the same |
| model_check, one corner | 45 to 56 s | about 50 s | `signoff sim` at commit 27c97a8 with the model's files not yet committed, two runs sharing the cores with other work |
| logic | 2.2 s | 1.5 s | the same |
| flow (OpenROAD on two threads, power run) | 126 s (109 user and 17 system) | 103 s | `signoff sim ... flow` on the tree of commit 3deae71 |
| `make model-sweep` (outside CI) | 341 s | 125 s | commit 3deae71, three jobs |

CPU time differs between machines by about 1.8 times, so the budget of CI is set against the machine itself: the whole of `.ci/run`, with every configuration in `signoff/`, may take at most 180 times the CPU of one column_read at typical measured in the same session. The clean-clone run of commit cb33920, whose pin_timing probes D on the whole macro, took 9,605.5 CPU-s, 153.1 times the smallest of three column_reads at typical in the same session (62.75 CPU-s; budget 11,295 CPU-s), with SIGNOFF PASS on both configurations; the run of commit ebe89d3 on a faster machine took 169.7 times its column_read. The earlier runs above were held to 9,000 CPU-s on machines whose column_read was not measured in the same session. A whole-macro run is one ngspice thread, so the main job, `make pattern`, takes about 16 minutes on a 2-core machine as on this one, plus about a minute for the set-up, the controller image and the drawn column. Every mixed-signal bench runs at reltol 2e-3, trtol 10 and a 200 ps largest step (gear, KLU), but for pin_timing's D probe at trtol 1; the design failures hold the comparisons. Sweeps and bisections (`make crossings`, `make model-sweep`, `make pin-setup`) stay outside CI, and their results are recorded in the documents.

## Commands

| Purpose | Command |
|---|---|
| Main job: the whole macro writes and reads its checkerboard and inverse at the typical corner and prints its errors | `make pattern` |
| Tests, as CI runs them | `make test` |
| The drawn column, `build/gds/tk_column.gds` | `make layout` |
| Each block's shortest bench at the crossings of the ranges, outside CI, into `doc/crossings.md` | `make crossings` |
| The real-number model's keeper code and access against rows and temperature at slow and fast, outside CI, into `model/sweep.csv` and `doc/img/model_code.png` | `make model-sweep` |
| Each input group's smallest passing setup to the falling edge, by a bisection of eight pin_timing probes, D at every corner and A, WE and CE at slow and fast, outside CI (`JOBS=4` runs a corner's groups side by side) | `make pin-setup` |

Both main commands do their own set-up: they install the Python packages that the project imports (numpy, spicelib, pytest and gdstk, by name from the registry), build the controller image and draw the column. `make test` also writes the generated files, runs the tests with pytest, and then `signoff run` on each configuration in `signoff/`. CI calls it through `.ci/run`, which installs the system packages first.

## Sign-off tool

The project needs `signoff`, the sign-off command installed on the design machines, which judges what the project has built. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Design notes

- No block contains a feedback amplifier or a self-biased circuit, so the specification's stability and start-up rows have nothing to show here.
- The controller runs inside ngspice through d_cosim with Icarus Verilog. Its outputs reach the analog blocks through transistor drivers (tk_ctrl_driver, and tk_code_driver for the keeper codes), and the bridges switch 0.13 ns after their input. Every bench's host inputs move 0.13 ns after the rising edge through 100 ohm, so RD and WR follow CE and WE 0.26 ns after it; the routed controller's own CE and WE to RD and WR delay is 0.287 ns at slow with the 1.0 V derate, and the datasheet's CE and WE setups carry it in full.
- ngspice raw files are read with spicelib, which reads the binary format, behind the small checks in `tomkeep/raw.py`.
- Mixed-signal decks set `xtrtol` to 10, because ngspice otherwise drops the truncation tolerance to 1 as soon as an XSPICE device is present, which costs about 1.5 times the CPU. At slow, trtol 10 puts the read access about 0.1 ns late and the write drivers' latch clock about 50 ps late against trtol 1 and a much tighter run, so the access figures err long; pin_timing's D probe, a race against that clock, runs at trtol 1 (design failures).
- Every MOS carries its junction areas as contacted diffusions 0.34 um long on each side (as = w x 0.34 um, ps = 2 (w + 0.34 um)), the rule of the sizing tables. Wire loads outside the drawn column are capacitors labelled as estimates beside each one. The drawn column's own wire comes from its extraction, and the column benches hang the per-column extracted wire of the columns that they leave out on each shared line; the column_wire row of `signoff/column.toml` holds those figures, and the bitline estimates of the sense timer and the replica, within 5% of the extraction.
- The sense timer's MIM capacitor follows the kit's passive corners (wcs at slow, bcs at fast), while the extracted wire does not; `make crossings` also runs slow transistors with bcs passives and fast ones with wcs.
- signoff prints "met on the schematic" for the rows of benches that hold the extracted column beside schematic blocks; the column in those runs is the extracted one (`tk_column, extracted by Magic` in each run's `cells.spice`).
- The benches start with the clock high, so that no wordline can rise before the controller's reset values reach the input latches.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `levels.py` writes the column, array and macro levels |
| `rtl/` | `tk_ctrl.sv` and the single-vector wrapper for d_cosim |
| `model/` | the real-number SystemVerilog model (`tk_macro.sv`) and its sweep against rows and temperature |
| `flow/` | the controller's OpenROAD flow: configuration, constraints, the 1.0 V derate run, the pin drivers' gate load, the one-flop power check and the Liberty copy with one internal-power group a pin state, the gate-level power run and the figures |
| `benches/` | ngspice decks, the replica_cal, model_check, macro_power (with its supply probe), pin_timing, logic and column_wire command benches (the logic testbenches in `benches/logic/`), `decks.py`, which writes the regular decks, and the crossings script with its corners |
| `layout/` | the column's gdstk script, its rule script, the abutment check and the picture's generator |
| `tomkeep/` | measurements, raw-file reader, access schedule and bench posts |
| `sizing/` | gm/ID, device and FO4 tables from ngspice sweeps, with their generator |
| `signoff/` | the locked limits, the macro's configuration (`tomkeep.toml`), the drawn column's (`column.toml`) and the pending list |
| `doc/` | datasheet, design review, design failures, crossings table |
| `tests/` | tests of the measurements and rule scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
