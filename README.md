# Tomkeep

Tomkeep is a 16-word by 16-bit 8T SRAM macro on IHP SG13G2 (sg13_lv devices) for image-sensor line buffers. It does one read or write in every 10 ns clock from 1.0 to 1.32 V and -20 to 85 C. Each single-ended read bitline has a three-bit binary-weighted PMOS keeper, and a replica column of sixteen leaky read stacks sets the keeper code at reset and on RECAL through a small SystemVerilog controller.

```
        A[3:0] D[15:0] WE CE RECAL RST_N              CLK
             |                                         |
     +-------v----------------+  REP_Q   +-------------v---+
     | tk_ctrl (RTL)          |<---------| tk_replica      |
     | input registers        |  TRIAL   | 16 leaky stacks |
     | calibration search     |--------->| keeper + sense  |
     +--+------+-----+-----+--+          +-----------------+
        |ROW_A |RD,WR|WD   |CODE            ^ PCHB, LE_REP
   tk_ctrl_driver / tk_code_driver          |
        |      |     |     |KB       +------+--------+
   +----v----+ |     |     |         | tk_clock      |<-- CLK
   |tk_decoder|<-----+-----+---------| dummy wordline|
   +----+----+ RD_PH, WR_PH, PCHB    +---------------+
        | RWL[15:0], WWL[15:0]
   +----v--------------------------------------------+
   | tk_array: 16 x tk_column                        |
   |   16 x tk_bitcell, tk_write_driver,             |
   |   tk_pch_keeper (KB[2:0]), tk_sense_latch       |--> Q[15:0]
   +-------------------------------------------------+
```

## Results

Figures at the typical corner (tt, 1.2 V, 27 C) unless the row names another corner. Rows of the bitcell are taken at 1.0 V at both ends of the temperature range, over 40 fixed-seed mismatch samples, as the specification asks. *Schematic* means the transistor blocks with estimated wire loads; nothing is extracted yet. Every figure comes from one run: CI's `signoff run signoff/tomkeep.toml` (`.ci/run` on a fresh clone of commit 94b5a15, 2026-12-25), read from its report and run folders. That run ended SIGNOFF FAIL only on two pending rows for read_access and rbl_droop under which nothing failed; they have since been removed from the pending list, and no figure changed. The column *every corner* gives the worst of the five corners, from the same run at each corner.

| Row | Limit | Figure | From | Run | Every corner | State |
|---|---|---|---|---|---|---|
| pattern_typical: checkerboard and inverse over 256 bits, calibration through d_cosim | 0 errors at typical | 0 errors (code 1, access 1.00 ns) | schematic | macro_pattern, typ | | met |
| pattern_corners: the same at every corner | 0 errors | 0 errors at typical | schematic | macro_pattern, typ | 0 errors at all five corners, code 1 at each; access 2.03 ns at slow (macro_pattern at each corner) | met |
| read_access: clock edge to latched data | 5 ns, extracted column | 0.90 ns | schematic column | column_read, typ | 1.81 ns at slow (column_read at each corner) | met on the schematic column; the extracted column waits for the drawn column (pending item drawn_column) |
| rbl_droop: one evaluation window after calibration, worst-case data | 150 mV at fast, extracted column | 0.52 mV at fast (0.62 mV at typical) | schematic column | column_read, fast and typ | | met on the schematic column; the extracted column waits for the drawn column (pending item drawn_column) |
| write_trip_margin: worst of 40 at 1.0 V | at least 150 mV | 247.6 mV | schematic | write_trip, typ | 193.8 mV at slow, -20 C (write_trip at each corner) | met |
| hold_snm: worst of 40 at 1.0 V | at least 180 mV | 344.1 mV | schematic | hold_snm, typ | 316.2 mV at fast, 85 C (hold_snm at each corner) | met |
| write_at_0v9 (stretch): every sample writes at 0.9 V | at least 0 mV | 186.8 mV | schematic | write_trip, typ | 132.0 mV at slow, -20 C | printed, gates nothing |
| array_standby | 3 uA at fast | 0.86 uA at fast | schematic | array_standby, fast | | met |
| active_current: alternating reads and writes at 100 MHz | 200 uA at typical | 102.4 uA, transistors only | schematic | macro_power, typ | | met; the controller's share waits for its flow |
| model_access: model against the extracted column | 15% | none | | | | pending: model not built |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none | | | | pending: not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0 markers, slack at least 0 | none | | | | pending: flow not built |
| launch_gap (project): last wordline below 10% to the first move of latched address or data | at least 0 ns | 0.35 ns | schematic | macro_pattern, typ | 0.24 ns at fast (macro_pattern at each corner) | met |
| calibration_code (project): committed code against the open-loop sweep, three REP_WL levels | 0 codes | 0 (codes 1, 4 and 7) | schematic | replica_cal, typ | 0 at every corner (replica_cal at each corner) | met |
| calibration_flag (project): CAL_FAIL against the open-loop sweep | 0 flags | 0 | schematic | replica_cal, typ | 0 at every corner (replica_cal at each corner) | met |

The figures above come from `signoff`, which runs the benches listed in `signoff/tomkeep.toml` at the corners of each row. Every row is judged on transistors: the macro and column benches run the schematic blocks with estimated wire loads, and no block is drawn yet. A row marked *pending* is listed, with its reason, in `signoff/pending`.

## Calibration at the corners

At 16 rows the replica's leakage is far below one keeper unit, so the search stops at the first trial and commits code 1. column_read and macro_pattern committed code 1 at all five corners, and the replica's bitline drooped 0.53 mV over one evaluation window at the fast corner (column_read, fast). replica_cal shows the loop moving. With REP_WL at 0, at a level found per corner and at VDD, the committed code and CAL_FAIL equalled the open-loop sweep at every corner, with CAL_FAIL only at VDD (schematic, replica_cal at each corner in the same CI run):

| Corner | Codes at REP_WL 0, middle, VDD | Middle REP_WL | code_error | calfail_error |
|---|---|---|---|---|
| typ 1.2 V 27 C | 1, 4, 7 | 412.5 mV | 0 | 0 |
| slow 1.0 V -20 C | 1, 3, 7 | 513.2 mV | 0 | 0 |
| fast 1.32 V 85 C | 1, 3, 7 | 284.9 mV | 0 | 0 |
| sf 1.0 V -20 C | 1, 4, 7 | 481.7 mV | 0 | 0 |
| fs 1.0 V 85 C | 1, 3, 7 | 313.5 mV | 0 | 0 |

The CI clone's folder name held capital letters, the case that once kept the controller from loading (see the design failures).

## Run times

| Run | Wall time | Conditions |
|---|---|---|
| macro_pattern at slow (`signoff sim signoff/tomkeep.toml macro_pattern --corner slow_1p00V_m20C`, 2026-12-24) | 2210 s | as soon as the deck existed, with the LE timing before the sense delay was added, and up to six other ngspice runs sharing the 8 cores |
| macro_pattern at typical (same command, commit 540e714) | 2292 s | two to four other runs sharing the cores |
| macro_power at typical (same command, commit 540e714) | 1002 s | two other runs sharing the cores |
| whole CI (`.ci/run` on a fresh clone of commit 94b5a15, 2026-12-25) | 2406 s | nothing else running; the five macro_pattern runs, one a corner in parallel, set the wall time |

Each whole-macro run is one ngspice thread over 3,658 MOS devices (plus the controller in d_cosim), over 81 cycles for macro_pattern and 38 for macro_power, at a 50 ps print step, so the slowest corner sets CI's wall time.

## Commands

| Purpose | Command |
|---|---|
| Main job: the whole macro writes and reads its checkerboard and inverse at the typical corner and prints its errors | `make pattern` |
| Tests, as CI runs them | `make test` |

`make test` builds the controller image and the generated files, runs the measurement tests with pytest, and then `signoff run` on each configuration in `signoff/`. CI calls it through `.ci/run`, which installs the Python packages first.

## Sign-off tool

The project needs `signoff`, the sign-off command installed on the design machines, which judges what the project has built. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Design notes

- No block contains a feedback amplifier or a self-biased circuit, so the specification's stability and start-up rows have nothing to show here.
- The controller runs inside ngspice through d_cosim with Icarus Verilog. Its outputs reach the analog blocks through transistor drivers (tk_ctrl_driver, and tk_code_driver for the keeper codes), and the bridges switch 0.13 ns after the clock edge.
- ngspice raw files are read with spicelib, which reads the binary format, behind the small checks in `tomkeep/raw.py`.
- Mixed-signal decks set `xtrtol=7`, because ngspice otherwise drops the truncation tolerance to 1 as soon as an XSPICE device is present, which slows the analog part for no gain in accuracy.
- Every MOS carries its junction areas as contacted diffusions 0.34 um long on each side (as = w x 0.34 um, ps = 2 (w + 0.34 um)), the rule of the sizing tables. Wire loads are capacitors labelled as estimates beside each one, from the cell pitch expected in the layout.
- The benches start with the clock high, so that no wordline can rise before the controller's reset values reach the input latches.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `levels.py` writes the column, array and macro levels |
| `rtl/` | `tk_ctrl.sv` and the single-vector wrapper for d_cosim |
| `benches/` | ngspice decks, the replica_cal command bench, and `decks.py`, which writes the regular decks |
| `tomkeep/` | measurements, raw-file reader, access schedule and bench posts |
| `sizing/` | gm/ID, device and FO4 tables from ngspice sweeps, with their generator |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | datasheet, design review, design failures |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
