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

RESULTS_TABLE

The figures above come from `signoff`, which runs the benches listed in `signoff/tomkeep.toml` at the corners of each row. Every row is judged on transistors: the macro and column benches run the schematic blocks with estimated wire loads, and no block is drawn yet. A row marked *pending* is listed, with its reason, in `signoff/pending`.

RUNTIMES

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
