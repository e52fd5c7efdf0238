# Tomkeep datasheet

Tomkeep is a 16-word by 16-bit SRAM macro with 8T cells on IHP SG13G2 sg13_lv devices, for line buffers of an image sensor. It performs one read or one write in each 10 ns clock cycle from 1.0 to 1.32 V and -20 to 85 C. The read port of each cell is a two-transistor stack on a single-ended read bitline, so reads never disturb the stored data. Every read bitline has a three-bit binary-weighted keeper whose code is set by a replica column at reset and whenever RECAL rises.

The read column is drawn, and the read-path figures below come from its extraction (capacitance only) driven by the schematic decoder, clock, sense timer and replica. The bitcell rows and the replica's calibration are from the schematic, with estimated wire loads. The controller's figures come from its routed netlist, and the model's from the real-number model against the extracted column.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz; the high half precharges, the low half reads or writes |
| RST_N | in | reset, low active, asserted asynchronously and released through two flip-flops; a calibration starts on its release |
| RECAL | in | asynchronous; a rising level starts a new calibration beside normal accesses |
| CE | in | access enable, launched by the host on the rising edge and sampled as the array's latches close after the falling edge; ignored while READY is low |
| WE | in | 1 write, 0 read, launched and sampled like CE |
| A[3:0] | in | word address, launched and sampled like CE |
| D[15:0] | in | write data, launched and sampled like CE |
| Q[15:0] | out | read data, settled within the access time after the falling edge and held until the next read's latch opens, so the host captures it on the next rising edge |
| READY | out | low from reset until the first calibration commits a code; accesses are ignored only then |
| CAL_FAIL | out | the last calibration could not add a margin code and committed code 7 |
| REP_WL | in | the gates of the replica's sixteen access devices; tied to VSS in use. Held high, the replica discharges in every trial, so the search commits code 7 with CAL_FAIL and every read runs at code 7. Only the replica_cal and column_code7 benches raise it |
| VDD, VSS | supply | one supply, 1.0 to 1.32 V |

The host launches A, D, WE and CE on the rising edge and holds them until the next rising edge. They pass latches in the array that are transparent while PCHB is low, in the high half, and are sampled as PCHB rises after the falling edge, so their setup is to the falling edge and their hold is met by the host holding them to the next rising edge. The controller has no register on them: RD and WR are CE and WE gated by READY. A read has one cycle of latency, and the host's own setup margin on Q is the half period less the access time.

## Cycle

| Event | Order |
|---|---|
| rising edge | LE falls, then the wordline of the last cycle, then PCHB, which precharges every read bitline and opens the array's input latches; the write bitlines are released high. The host launches its inputs |
| high half | the address, the read and write enables and, in a write cycle only, the write data pass the input latches |
| falling edge | PCHB rises and closes the latches (the sampling edge); in a write the bitline drivers take the write bitlines to the data; then the selected wordline rises, then LE in a read |
| low half | a read discharges the bitline through the cell's stack against the keeper and the latch passes the sense output to Q; a write flips the cell |

PCHB is timed from a dummy wordline with one row's load, so the latches never open while a wordline of the last cycle is still high. LE is timed from a sense timer, a copy of a read on a bitline with 3.5 column loads, two cell stacks and two keepers on the committed code, on a wordline of its own with a read wordline's load, so it opens 1.75 times a cell's discharge after the wordline at every code and corner. The ratio margin of 0.75 covers the latest of 256 cells at 5 sigma and the lowest sense trip of sixteen columns. The write driver's data latch opens only in the high half of a write cycle, and its bitline drivers act only in the low half of a write, so outside a write both write bitlines stay high and no node of the write path moves.

```
          rising edge          falling edge                        rising edge
CLK   ____/~~~~~~~~~~~~~~~~~~~~\______________________________________/~~~~
A,D,  ==X== launched 0.13 ns after the edge, held =====================X====
WE,CE      (setup to the falling edge)       ^ sampled as PCHB rises
PCHB  ~~~~\_________ precharge __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____
RWL   ________________________.../~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______
RBL   ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____ (a read of 1) ___________/~~~~~
LE    ______________________________________/~~~~~~~~~~~~~~~~~~~~~\_______
Q     ====== last read ================================X=== this read ====>
                                                          host captures ^
```

## Calibration

After reset the controller precharges the replica bitline, whose sixteen stacks hold the discharging value, and floats it for one low half with the keeper at the trial code. The trial starts at 0 and steps up while the replica's latch shows a flip. The controller registers the latch's output at the falling edge, half a cycle after the latch has closed, and applies the next trial one edge ahead, so each trial still takes one cycle. The first trial with no flip commits CODE = trial + 1. Where that trial is 7, or 7 still flips, code 7 is committed with CAL_FAIL. A search commits at most nine cycles after the rising edge that starts it (the logic bench checks the commit edge of every case). A RECAL search runs beside accesses, and the columns keep the old code until the new one is committed.

At 16 rows the replica's leakage is far below one keeper unit, so the committed code is 1 at every corner. The replica_cal bench raises the replica's access gates (REP_WL) to show the loop at work: at no leakage, at a level where some codes flip and at a level where every code flips, the committed code and CAL_FAIL must equal what an open-loop sweep of the eight codes asks for.

## Pin timing

Setup is from an input's edge to the falling clock edge, both at 50% at the macro's pins. The host holds every input until the next rising edge, so no hold time is asked of it. A pin_timing probe moves one group toward the falling edge and fails on a wrong or missing read or on any wordline that the access does not select rising above 10% of VDD. For A, WE and CE it writes data opposite to the last write into a new word (row 10 after row 5, so every address bit moves) and reads back that word and the old one, which holds the opposite data, on two extracted columns with the other fourteen columns' gates, the schematic periphery and the controller through d_cosim. For D it runs the whole macro, with the extracted column in all sixteen places, and moves all sixteen bits at once: zeros to ones into a word of zeros, then ones to zeros into a word of ones, each read back. The D probe runs at trtol 1, at which the write drivers' latch clock WCK falls within 5 ps of a run at reltol 1e-4 and a 20 ps step at slow. pin_timing's bisection, which `make pin-setup` runs, finds each group's smallest passing setup between 1 ns after and 4.87 ns before the falling edge. D's figures are from eight steps (23 ps a step) at every corner, with the D deck and bisection of commit 7eb5aa9 started outside signoff on signoff's corner headers; those of A, WE and CE from `make pin-setup` at slow and fast in seven steps (46 ps) at commit 97e4828, whose cells are those of af05a69, at the benches' common solver settings (trtol 10).

| Input | smallest passing setup (ns), typ | slow | fast | sf | fs | datasheet setup (ns) |
|---|---|---|---|---|---|---|
| A[3:0] | not probed | -0.04 | 0.01 | not probed | not probed | 0.10 at slow, 0.15 at fast |
| D[15:0] | -0.243 | -0.426 | -0.174 | -0.312 | -0.403 | -0.05 at every corner |
| WE | not probed | 0.93 | 0.42 | not probed | not probed | 1.35 at slow, 0.65 at fast |
| CE | not probed | 0.88 | 0.42 | not probed | not probed | 1.30 at slow, 0.65 at fast |

The datasheet's setup is the smallest passing one plus 0.1 ns, rounded up to 0.05 ns. D has one setup for every corner, set by fast, where it needs most; A, WE and CE have theirs at slow and fast, the corners at which they were probed. For CE and WE the setup also carries the routed controller's whole CE and WE to RD and WR delay (0.287 ns at slow with the 1.0 V derate, 0.119 ns at fast, from the flow bench), although the benches' bridge already stands for 0.13 ns of it. D's negative setup means that it may still move 0.05 ns after the falling edge: each write driver's data latch closes only as WCK falls with PCHB's rise, 0.39 to 0.43 ns after the edge at fast and 1.12 to 1.18 ns at slow in the bisection's probes, and a late word of ones over zeros fails first, as the latches are still flipping when WCK falls. pin_timing probes every group at its setup at slow and fast in CI, D at fast because its need comes closest to its setup there (0.124 ns below it, against 0.193 ns at typical and 0.262 to 0.376 ns at the 1.0 V corners); at commit 7eb5aa9 it gave 0 failures at both, with the slowest read settling 3.84 ns (slow) and 1.15 ns (fast) after the falling edge. Q is valid from the access time after the falling edge until the next read's latch opens, so a host captures it on the next rising edge with 5 ns less the access time to spare, 1.16 ns at slow.

## Characteristics

Figures from `signoff sim signoff/tomkeep.toml BENCH --corner CORNER`, each bench at each of its corners, at commit af05a69 (2026-12-26); array_standby and read_spread from commit e8c42c1, whose decks are the same. The bitcell rows are the worst of 40 fixed-seed mismatch samples at both ends of the temperature range, from runs at commit ab0c1d4, whose bitcell is the same.

| Figure | Bench | From | typ 1.2 V 27 C | slow 1.0 V -20 C | fast 1.32 V 85 C | sf 1.0 V -20 C | fs 1.0 V 85 C | Limit |
|---|---|---|---|---|---|---|---|---|
| read access at the committed code (ns) | column_read | extracted column | 1.66 | 3.84 | 1.14 | 2.75 | 2.55 | 5 |
| read access at code 7 (ns) | column_code7 | extracted column | 1.83 | 4.22 | 1.24 | 3.15 | 2.81 | 5 (project) |
| sense order, committed code (ps) | column_read | extracted column | 321 | 932 | 243 | 659 | 526 | above 0 (project) |
| read-bitline droop (mV) | column_read | extracted column | 12.2 | 8.8 | 14.8 | 10.5 | 7.8 | 150 at fast |
| committed keeper code | column_read | extracted column | 1 | 1 | 1 | 1 | 1 | |
| pattern errors over 256 bits, checkerboard and inverse | macro_pattern | extracted column | 0 | 0 | 0 | 0 | 0 | 0 |
| read access in the whole macro (ns) | macro_pattern | extracted column | 1.67 | 3.85 | 1.15 | 2.81 | 2.59 | |
| launch gap (ns) | macro_pattern | extracted column | 0.11 | 0.38 | 0.09 | 0.16 | 0.24 | at least 0 (project) |
| write trip at 1.0 V (mV) | write_trip | schematic | 269.5 | 217.4 | 317.7 | 219.6 | 316.5 | at least 150 |
| write trip at 0.9 V (mV) | write_trip | schematic | 209.4 | 157.3 | 257.5 | 159.5 | 258.3 | at least 0 (stretch) |
| hold SNM at 1.0 V (mV) | hold_snm | schematic | 344.1 | 373.0 | 316.2 | 364.8 | 320.0 | at least 180 |

| Figure | Bench | From | Corner | Value | Limit |
|---|---|---|---|---|---|
| array standby current of the 256 cells alone, without the column periphery (each column's keeper, sense latch and write driver) (uA) | array_standby | schematic | fast | 0.86 | 3 |
| supply current at 100 MHz, reads and writes alternating (uA) | macro_power | extracted column | typ | 142.6 | 200; 160 on the transistors (project) |
| sense order under mismatch, mean and sigma of 40 samples, codes 1 and 7 (ps) | read_order | extracted column | slow | 926.4 and 92.5 | mean at least 650, sigma at most 130 (project) |
| the same | read_order | extracted column | sf | 649.5 and 73.3 | mean at least 450, sigma at most 90 (project) |
| RBL discharge from RWL to VDD/2 at code 7 (ns) | column_rbl | extracted column | typ, slow, fast | 0.426, 0.855, 0.333 | 0.9 (project) |

The launch gap, from the last wordline below 10% of VDD to the first move of the array's latched address, data or write enable, fell from 0.149 to 0.088 ns at fast against commit f31439e: PCHB's line is a fifth as heavy now that it ends at the precharge gates, so the latches open sooner after the dummy wordline, which carries less wire than a real row. The crossings of the ranges (slow and hot, fast and cold, fast at low supply, sf and fs at high supply, passives against transistors) are in `doc/crossings.md` from commit fa44e27, before the new interface; they have not been run again since.

## Supply current

macro_power moves every block's supply pins onto a node of their own, each fed from VDD through a 0 V source, so one run gives the macro's current and each block's share (extracted column, typical corner, reads of an all-ones row between writes of all zeros and all ones to another row; `signoff sim signoff/tomkeep.toml macro_power --corner typ_1p20V_27C` at commit af05a69). The controller runs as RTL under d_cosim, and its figure comes from the flow bench at the same workload.

| Block | uA |
|---|---|
| write drivers (sixteen columns) | 35.7 |
| RBL restore (precharge devices) | 16.9 |
| decoder and its address latches | 14.5 |
| write enable and data latch clocks | 13.2 |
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
| routed controller | 9.3 |
| macro in all | 151.9 |

## Real-number model

`model/tk_macro.sv` models the array, the replica and the read timing in SystemVerilog with real numbers. A read of the discharging value takes

t_cell = C_RBL (VDD - V_TRIP) / (I_READ - I_KEEP(code))

after its wordline passes 75% of VDD, and then T_SENSE to the sense output. LE opens when the sense timer's bitline reaches the same trip, by the same equation with TIMER_LOADS column loads against two stacks and two keepers, from the timer's own wordline passing 75% of VDD (T_TIMER_WL), plus T_TIMER_LE. The replica's latch opens T_DUMMY after the falling edge, on the dummy wordline, and only in a low half whose falling edge saw CAL. An unknown enable, row or code puts X into the rows or onto Q that it may reach. Q settles T_Q_RISE after the later of LE and the sense output on a read of 1, and T_Q_FALL after LE on a read of 0. The replica flips at a trial when its sixteen leaking stacks, less the keeper at that trial, take its bitline to the trip within the 5 ns low half. Every parameter is printed by a block run at the corner in question: the read-stack current (mean from VDD to the trip), the leakage of an off stack at full drain bias, the keeper current of each code, the sense trip, the bitline capacitances of the extracted column and of the sense timer, and the fixed delays. The 75% point is the model's own choice, set once against the extracted column at typical.

model_check runs those block simulations, a four-cycle read of the extracted column at the committed code, and the model in Icarus, at each corner (`signoff sim signoff/tomkeep.toml model_check`, commit af05a69):

| Corner | Model access (ns) | Extracted column (ns) | Error (%) | I_READ (uA) | I_LEAK (pA) | I_KEEP at code 1 (uA) | C_RBL (fF) | TIMER_LOADS |
|---|---|---|---|---|---|---|---|---|
| typ 1.2 V 27 C | 1.599 | 1.662 | 3.83 | 58.3 | 5.68 | 0.538 | 19.6 | 4.27 |
| slow 1.0 V -20 C | 3.716 | 3.839 | 3.19 | 22.4 | 0.032 | 0.333 | 19.5 | 4.34 |
| fast 1.32 V 85 C | 1.119 | 1.142 | 1.99 | 84.6 | 528 | 0.597 | 20.3 | 3.96 |
| sf 1.0 V -20 C | 2.635 | 2.798 | 5.80 | 26.1 | 0.095 | 0.416 | 19.3 | 4.21 |
| fs 1.0 V 85 C | 2.484 | 2.559 | 2.95 | 34.3 | 181 | 0.274 | 19.5 | 4.24 |

The sense timer's bitline is built for 3.5 column loads and measures 4.0 to 4.3, so its margin ratio is about 1.0 to 1.2 rather than the 0.75 that the mismatch asks for. By the model's equation this costs about 0.2 ns of access at slow.

`make model-sweep` runs the same block simulations at -20, 27 and 85 C at the slow and fast corners and scales the bitline to 16, 32, 64 and 128 rows (model/sweep.csv, commit 3deae71). The committed code is 1 at every point: the bitline's capacitance grows with the rows as fast as its leakage does, and the committed code moves only when the replica leaks 232 times the kit's figure or more (fast, 85 C, 128 rows), and about 18,000 times or more at slow. The calibration therefore moves the code only for a die far leakier than the kit's fast corner. At slow, from 64 rows on, a read no longer settles inside the 5 ns half period, so a taller array needs a faster read path, not a stronger keeper.

![Model code and access against rows](img/model_code.png)

## Controller

tk_ctrl holds the synchronisers on RST_N's release and on RECAL, READY, CAL_FAIL, the calibration search and the committed CODE and TRIAL; RD and WR are CE and WE gated by READY, without a register. It was run through the kit's stock OpenROAD flow with sg13g2_stdcell (`signoff sim signoff/tomkeep.toml flow`, commit af05a69). It is timed at the slow (1.08 V, 125 C) and fast libraries with a 5% derate, and with the late derate multiplied by 1.273, the delay of the kit's inverter chain at ss and 1.0 V against 1.08 V (910.9 ps at -20 C against 715.7 ps). The host launches CE, WE, RECAL and RST_N on the rising edge, at 0 to 1.0 ns; RD, WR, CAL, CODE and TRIAL settle 1.5 ns ahead of the falling edge, and CE and WE reach RD and WR within 0.5 ns. Each output carries the gate of its pin driver, 0.94 fF from the kit's model at ff, and 2 fF of wire (an estimate). Its power comes from a gate-level run of the routed netlist on the macro_power workload, read at the typical library at 1.2 V.

| Figure | Value |
|---|---|
| cell area | 1,640 um2 |
| cells, flip-flops, clock gates | 79, 20, 1 |
| clock buffers, hold buffers | 5, 6 |
| detailed-route violations | 0 |
| worst setup slack (slow) | 0.213 ns, WE to WR under its 0.5 ns bound; 2.357 ns on the worst clocked path |
| worst hold slack (fast), host launching on the rising edge with no delay | 0.116 ns |
| CE and WE to RD and WR, slow with the derate, and fast | 0.287 ns, 0.119 ns |
| power at the macro_power workload, Liberty copy with one internal-power group a pin state | 11.2 uW (9.3 uA at 1.2 V) |
| the same from the kit's Liberty as read | 17.5 uW (14.6 uA) |
| of which registers, input nets, logic, clock gate | 4.3, 3.2, 1.9, 1.6 uW |

The one-flop check in the flow bench decides between the two Liberty files: one sg13g2_dfrbpq_1 clocked with steady data at 0.1 ns slew and 5 fF takes 19.1 fJ a cycle (D = 0) and 19.2 fJ (D = 1) in ngspice on the kit's netlist, against 51.8 and 62.4 fJ in OpenSTA with the kit's Liberty, which adds the clock pin's unconditioned internal-power group to its conditional ones, and 20.8 and 31.4 fJ with the copy.

The logic bench runs the controller around the real-number model in Icarus: calibrations from reset with a first trial without a flip at 0, 3, 6 and 7 and a flip at 7, RECAL at ten offsets in the cycle during writes and reads, RECALs that commit the code already there (watched edge by edge through the search, not by a change of CODE), a RECAL held across a whole search and raised again, reset at six phases, and X on CE, WE, A, D and REP_Q, each expecting X exactly where gates carry it. It reported 0 failures over 45 cases (520 writes, 303 reads and 120 ignored accesses judged), and the reset test 0 outputs with an unknown value (`signoff sim signoff/tomkeep.toml logic`, commit af05a69).

## Layout

![Three abutted columns](img/tk_column.png)

The column is 4.2 um wide and 76.04 um tall (319.4 um2 for 16 bits), with a 13.15 um2 bitcell, drawn under ordinary logic rules by `layout/tk_column.py`; the picture shows three abutted copies, the middle one mirrored (`layout/plot.py`). Its own configuration, `signoff/column.toml`, holds it to zero DRC errors, an LVS match and its extraction.

## Curves

![Hold butterfly](img/hold_butterfly.png)

The hold butterfly of one cell at tt, 1.0 V and 85 C, mismatch sample 1 (schematic, `signoff sim signoff/tomkeep.toml hold_snm --corner typ_1p20V_27C`).

![Column read at the slow corner](img/column_read_slow_1p00V_m20C.png)

Reads of row 15 in two columns at ss, 1.0 V and -20 C (extracted column, `signoff sim signoff/tomkeep.toml column_read --corner slow_1p00V_m20C` at commit af05a69). Column 0 holds 0 among ones and column 1 holds 1 among zeros; each value is read after the other and twice in a row, with a write between. The timer's wordline crosses VDD/2 within 2 ps of RWL, 1.00 ns after the falling clock; the sense timer's bitline (xtim.trbl) reaches VDD/2 1.77 times later after it than a column's after RWL (1.75 by design), and LE rises 0.74 ns after that. The timer's bitline stays high in the write cycle.

Both plots are drawn by `doc/plots.py` from the raw files of those runs (the butterfly from a run of the first cut, commit 540e714, whose bitcell is the same).

![Read access against supply](img/access_supply.png)

Read access at the committed code against the supply at both ends of the temperature range, at tt and at ss with wcs passives (extracted column, `signoff sim signoff/tomkeep.toml column_read --corner slow_1p00V_m20C,typ_1p20V_27C --at vdd=1.0,1.1,1.2,1.32 --at temp=-20,85` at commit 27c97a8, whose cells and benches are those of 3deae71, before the timer's own wordline, which added 0.11 ns at slow). The slowest read there, 3.73 ns, is at ss, 1.0 V and -20 C. At 1.0 V the read is slower cold than hot, and from 1.2 V up it is slower hot.

![Write trip distribution](img/write_trip_slow.png)

The write trip of the 40 mismatch samples at the worst corner, ss at 1.0 V and -20 C (schematic, `signoff sim signoff/tomkeep.toml write_trip --corner slow_1p00V_m20C --samples 40 --at vdd=1.0 --at temp=-20` at commit 27c97a8). The smallest is 217.4 mV, against 150 mV. Both plots are drawn by `python3 doc/plots.py --supply` and `--write-trip` from the runs' value tables. The model's picture above is drawn by `model/sweep.py`.

## Limitations

- The read takes longer than the architecture's budget at slow (3.84 ns at the committed code, 4.22 ns at code 7), mostly in the latch-enable path and the sense latch's held-value path, and in a sense timer heavier than designed; the 5 ns limit is met.
- At 16 rows the calibration commits code 1 at every corner; the keeper code moves only for a die far leakier than the kit's fast corner.
- Only one column is drawn. The decoder, clock, sense timer, replica and pin and controller drivers are schematic, with their wire as estimates, and their drawing will add wire to every line they drive. The controller is routed on its own, not beside the array.
- A host whose CE or WE arrives late in a read after a write holds the data latch open until WR falls, so the latch can move in that read's high half; no wordline is high then and the write bitlines stay high, so it costs only the latch's own charge.
