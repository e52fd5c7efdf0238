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

After reset the controller precharges the replica bitline, whose sixteen stacks hold the discharging value, and floats it for one low half with the keeper at the trial code. The trial starts at 0 and steps up while the replica's latch shows a flip. The first trial with no flip commits CODE = trial + 1. Where that trial is 7, or 7 still flips, code 7 is committed with CAL_FAIL. A search takes at most nine cycles. A RECAL search runs beside accesses, and the columns keep the old code until the new one is committed.

At 16 rows the replica's leakage is far below one keeper unit, so the committed code is 1 at every corner. The replica_cal bench raises the replica's access gates (REP_WL) to show the loop at work: at no leakage, at a level where some codes flip and at a level where every code flips, the committed code and CAL_FAIL must equal what an open-loop sweep of the eight codes asks for.

## Characteristics

RESULTS_TABLE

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
