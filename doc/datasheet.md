# Tomkeep datasheet

Tomkeep is a 16-word by 16-bit SRAM macro with 8T cells on IHP SG13G2 sg13_lv devices, for line buffers of an image sensor. It performs one read or one write in each 10 ns clock cycle from 1.0 to 1.32 V and -20 to 85 C. The read port of each cell is a two-transistor stack on a single-ended read bitline, so reads never disturb the stored data. Every read bitline has a three-bit binary-weighted keeper whose code is set by a replica column at reset and whenever RECAL rises.

This is the first cut. Every figure below is from the schematic blocks on transistors with estimated wire loads; no block is drawn yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz; the high half precharges, the low half reads or writes |
| RST_N | in | reset, low active, asserted asynchronously and released through two flip-flops; a calibration starts on its release |
| RECAL | in | asynchronous; a rising level starts a new calibration beside normal accesses |
| CE | in | access enable, registered on the rising edge |
| WE | in | 1 write, 0 read, registered on the rising edge |
| A[3:0] | in | word address, registered on the rising edge |
| D[15:0] | in | write data, registered on the rising edge |
| Q[15:0] | out | read data, valid within the access time after the falling edge and held until the next read's falling edge |
| READY | out | low from reset until the first calibration commits a code; accesses are ignored only then |
| CAL_FAIL | out | the last calibration could not add a margin code and committed code 7 |
| VDD, VSS | supply | one supply, 1.0 to 1.32 V |

## Cycle

| Event | Order |
|---|---|
| rising edge | LE falls, then the wordline of the last cycle, then PCHB, which precharges every read bitline and opens the input latches of the array |
| high half | the registered address, enables and write data pass the input latches; in a write the write bitlines take the data |
| falling edge | PCHB rises and closes the latches, then the selected wordline rises, then LE in a read |
| low half | a read discharges the bitline through the cell's stack against the keeper and the latch passes the sense output to Q; a write flips the cell |

PCHB is timed from a dummy wordline with one row's load, so the latches never open while a wordline of the last cycle is still high. LE rises four inverter delays after the dummy wordline, so that the sense output has settled when the latch opens.

## Calibration

After reset the controller precharges the replica bitline, whose sixteen stacks hold the discharging value, and floats it for one low half with the keeper at the trial code. The trial starts at 0 and steps up while the replica's latch shows a flip. The controller registers the latch's output at the falling edge, half a cycle after the latch has closed, and applies the next trial one edge ahead, so each trial still takes one cycle. The first trial with no flip commits CODE = trial + 1. Where that trial is 7, or 7 still flips, code 7 is committed with CAL_FAIL. A search takes at most ten cycles. A RECAL search runs beside accesses, and the columns keep the old code until the new one is committed.

At 16 rows the replica's leakage is far below one keeper unit, so the committed code is 1 at every corner. The replica_cal bench raises the replica's access gates (REP_WL) to show the loop at work: at no leakage, at a level where some codes flip and at a level where every code flips, the committed code and CAL_FAIL must equal what an open-loop sweep of the eight codes asks for.

## Characteristics

All figures are from the schematic on transistors, from CI's `signoff run signoff/tomkeep.toml` (`.ci/run` on a fresh clone of commit 94b5a15, 2026-12-25), read from its report and run folders. Bitcell figures are the worst of 40 fixed-seed mismatch samples at both ends of the temperature range.

| Figure | Bench | typ 1.2 V 27 C | slow 1.0 V -20 C | fast 1.32 V 85 C | sf 1.0 V -20 C | fs 1.0 V 85 C | Limit |
|---|---|---|---|---|---|---|---|
| read access, schematic column (ns) | column_read | 0.90 | 1.81 | 0.65 | 1.42 | 1.36 | 5 (extracted) |
| read-bitline droop (mV) | column_read | 0.62 | 0.83 | 0.52 | 0.63 | 0.61 | 150 at fast (extracted) |
| committed keeper code | column_read | 1 | 1 | 1 | 1 | 1 | |
| pattern errors over 256 bits, checkerboard and inverse | macro_pattern | 0 | 0 | 0 | 0 | 0 | 0 |
| read access in the whole macro (ns) | macro_pattern | 1.00 | 2.03 | 0.72 | 1.50 | 1.52 | |
| launch gap (ns) | macro_pattern | 0.35 | 0.75 | 0.24 | 0.57 | 0.53 | at least 0 |
| write trip at 1.0 V (mV) | write_trip | 247.6 | 193.8 | 297.9 | 199.0 | 294.2 | at least 150 |
| write trip at 0.9 V (mV) | write_trip | 186.8 | 132.0 | 236.8 | 137.6 | 233.9 | at least 0 (stretch) |
| hold SNM at 1.0 V (mV) | hold_snm | 344.1 | 373.0 | 316.2 | 364.8 | 320.0 | at least 180 |

| Figure | Bench | Corner | Value | Limit |
|---|---|---|---|---|
| array standby current (uA) | array_standby | fast | 0.86 | 3 |
| supply current at 100 MHz, reads and writes alternating (uA) | macro_power | typ | 102.4 | 200 |
| replica droop over one window (mV) | column_read | fast | 0.53 | |

The supply current covers the transistor blocks only. The controller runs as RTL under d_cosim and draws nothing in ngspice; its share waits for the controller's flow.

## Curves

![Hold butterfly](img/hold_butterfly.png)

The hold butterfly of one cell at tt, 1.0 V and 85 C, mismatch sample 1 (schematic, `signoff sim signoff/tomkeep.toml hold_snm --corner typ_1p20V_27C`).

![Column read at the slow corner](img/column_read_slow_1p00V_m20C.png)

Reads of row 15 in two columns at ss, 1.0 V and -20 C (schematic, `signoff sim signoff/tomkeep.toml column_read --corner slow_1p00V_m20C`). Column 0 holds 0 among ones and column 1 holds 1 among zeros; each value is read after the other and twice in a row.

Both plots are drawn by `doc/plots.py` from the raw files of those runs.

## Limitations of this cut

- No block is drawn. The rows on the extracted column (read access and read-bitline droop) are shown on the schematic column only.
- The controller's own supply current is not in the macro's figure, since it runs as RTL; it waits for the controller's flow.
- The real-number model, the logic bench and the controller's flow are not built yet.
