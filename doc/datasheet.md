# Tomkeep datasheet

Tomkeep is a 16-word by 16-bit SRAM macro with 8T cells on IHP SG13G2 sg13_lv devices, for line buffers of an image sensor. It performs one read or one write in each 10 ns clock cycle from 1.0 to 1.32 V and -20 to 85 C. The read port of each cell is a two-transistor stack on a single-ended read bitline, so reads never disturb the stored data. Every read bitline has a three-bit binary-weighted keeper whose code is set by a replica column at reset and whenever RECAL rises.

The read column is drawn, and the read-path figures below come from its extraction (capacitance only) driven by the schematic decoder, clock, sense timer and replica. The bitcell rows and the replica's calibration are from the schematic, with estimated wire loads.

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

PCHB is timed from a dummy wordline with one row's load, so the latches never open while a wordline of the last cycle is still high. LE is timed from a sense timer, a copy of a read on a bitline with 3.5 column loads, two cell stacks and two keepers on the committed code, so it opens 1.75 times a cell's discharge after the wordline at every code and corner. The ratio margin of 0.75 covers the latest of 256 cells at 5 sigma and the lowest sense trip of sixteen columns.

```
          rising edge          falling edge                        rising edge
CLK   ____/~~~~~~~~~~~~~~~~~~~~\______________________________________/~~~~
PCHB  ~~~~\_________ precharge __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____
RWL   ________________________.../~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______
RBL   ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____ (a read of 1) ___________/~~~~~
LE    ______________________________________/~~~~~~~~~~~~~~~~~~~~~\_______
Q     ====== last read ================================X=== this read =====
```

## Calibration

After reset the controller precharges the replica bitline, whose sixteen stacks hold the discharging value, and floats it for one low half with the keeper at the trial code. The trial starts at 0 and steps up while the replica's latch shows a flip. The controller registers the latch's output at the falling edge, half a cycle after the latch has closed, and applies the next trial one edge ahead, so each trial still takes one cycle. The first trial with no flip commits CODE = trial + 1. Where that trial is 7, or 7 still flips, code 7 is committed with CAL_FAIL. A search commits at most nine cycles after the rising edge that starts it (the logic bench checks the commit edge of every case). A RECAL search runs beside accesses, and the columns keep the old code until the new one is committed.

At 16 rows the replica's leakage is far below one keeper unit, so the committed code is 1 at every corner. The replica_cal bench raises the replica's access gates (REP_WL) to show the loop at work: at no leakage, at a level where some codes flip and at a level where every code flips, the committed code and CAL_FAIL must equal what an open-loop sweep of the eight codes asks for.

## Characteristics

Figures from `signoff sim signoff/tomkeep.toml BENCH --corner CORNER`, one bench at one corner, at commit f31439e (2026-12-25); read_order at slow from the CI run of commit b178a31, which differs from f31439e in its documents and deck comments only; array_standby and read_spread from commit e8c42c1, whose decks are the same. The bitcell rows are the worst of 40 fixed-seed mismatch samples at both ends of the temperature range, from runs at commit ab0c1d4, whose bitcell is the same.

| Figure | Bench | From | typ 1.2 V 27 C | slow 1.0 V -20 C | fast 1.32 V 85 C | sf 1.0 V -20 C | fs 1.0 V 85 C | Limit |
|---|---|---|---|---|---|---|---|---|
| read access at the committed code (ns) | column_read | extracted column | 1.61 | 3.73 | 1.13 | 2.72 | 2.48 | 5 |
| read access at code 7 (ns) | column_code7 | extracted column | 1.78 | 4.13 | 1.23 | 3.09 | 2.73 | 5 (project) |
| sense order, committed code (ps) | column_read | extracted column | 288 | 888 | 210 | 622 | 481 | above 0 (project) |
| read-bitline droop (mV) | column_read | extracted column | 12.1 | 8.7 | 14.8 | 10.2 | 7.4 | 150 at fast |
| committed keeper code | column_read | extracted column | 1 | 1 | 1 | 1 | 1 | |
| pattern errors over 256 bits, checkerboard and inverse | macro_pattern | extracted column | 0 | 0 | 0 | 0 | 0 | 0 |
| read access in the whole macro (ns) | macro_pattern | extracted column | 1.61 | 3.81 | 1.11 | 2.76 | 2.49 | |
| launch gap (ns) | macro_pattern | extracted column | 0.22 | 0.51 | 0.15 | 0.32 | 0.35 | at least 0 (project) |
| write trip at 1.0 V (mV) | write_trip | schematic | 269.5 | 217.4 | 317.7 | 219.6 | 316.5 | at least 150 |
| write trip at 0.9 V (mV) | write_trip | schematic | 209.4 | 157.3 | 257.5 | 159.5 | 258.3 | at least 0 (stretch) |
| hold SNM at 1.0 V (mV) | hold_snm | schematic | 344.1 | 373.0 | 316.2 | 364.8 | 320.0 | at least 180 |

| Figure | Bench | From | Corner | Value | Limit |
|---|---|---|---|---|---|
| array standby current (uA) | array_standby | schematic | fast | 0.86 | 3 |
| supply current at 100 MHz, reads and writes alternating (uA) | macro_power | extracted column | typ | 195.6 | 200 |
| sense order under mismatch, mean and sigma of 40 samples, codes 1 and 7 (ps) | read_order | extracted column | slow | 867.4 and 99.1 | mean at least 650, sigma at most 130 (project) |
| the same | read_order | extracted column | sf | 609.2 and 73.5 | mean at least 450, sigma at most 90 (project) |
| RBL discharge from RWL to VDD/2 at code 7 (ns) | column_rbl | extracted column | typ, slow, fast | 0.418, 0.837, 0.326 | 0.9 (project) |

The supply current covers the transistor blocks only. The controller runs as RTL under d_cosim and draws nothing in ngspice; its share waits for the controller's flow, and it will not fit inside 200 uA until the transistors' share is cut (see the README's section on supply current). The crossings of the ranges (slow and hot, fast and cold, fast at low supply, sf and fs at high supply, passives against transistors) are in `doc/crossings.md`; every block worked and met its limits there.

## Layout

![Three abutted columns](img/tk_column.png)

The column is 4.2 um wide and 78.76 um tall (330.8 um2 for 16 bits), with a 13.15 um2 bitcell, drawn under ordinary logic rules by `layout/tk_column.py`; the picture shows three abutted copies, the middle one mirrored (`layout/plot.py`). Its own configuration, `signoff/column.toml`, holds it to zero DRC errors, an LVS match and its extraction.

## Curves

![Hold butterfly](img/hold_butterfly.png)

The hold butterfly of one cell at tt, 1.0 V and 85 C, mismatch sample 1 (schematic, `signoff sim signoff/tomkeep.toml hold_snm --corner typ_1p20V_27C`).

![Column read at the slow corner](img/column_read_slow_1p00V_m20C.png)

Reads of row 15 in two columns at ss, 1.0 V and -20 C (extracted column, `signoff sim signoff/tomkeep.toml column_read --corner slow_1p00V_m20C` at commit f31439e). Column 0 holds 0 among ones and column 1 holds 1 among zeros; each value is read after the other and twice in a row. The sense timer's bitline (xtim.trbl) reaches VDD/2 1.71 times later after its wordline than a column's after RWL (1.75 by design), and LE rises once it has crossed the sense trip.

Both plots are drawn by `doc/plots.py` from the raw files of those runs (the butterfly from a run of the first cut, commit 540e714, whose bitcell is the same).

## Limitations

- The real-number model, the logic bench and the controller's flow are not built yet, so the controller's area, slack and power are not given.
- The controller's own supply current is not in the macro's figure, since it runs as RTL.
- The read takes longer than the architecture's 2.5 ns budget at slow (3.73 ns at the committed code, 4.13 ns at code 7), mostly in the latch-enable path and the sense latch's held-value path; the 5 ns limit is met.
- Only one column is drawn. The decoder, clock, sense timer, replica and controller drivers are schematic, with their wire as estimates.
