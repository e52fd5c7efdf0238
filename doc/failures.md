# Design failures

Each entry is a failure met while building the macro, with its cause and the fix that landed.

## Read outputs stuck between the rails

The first column_read run saw Q at 1.10 V and 0.09 V instead of the rails, and every read failed the 10% band. The load on Q was the kit's sg13g2_inv_1, whose port order is Y A VDD VSS, and it was instantiated as if A came first, so the kit inverter drove Q against the sense latch. The loads now name Y first, and the same slip was mended on REP_Q.

## Preset data overwritten at power-up

The worst-case data that column_read presets with .ic was gone by the first read. The operating point settled with the clock low, a write latch set and a write wordline high, so the cell was written at t = 0 from whatever state the write driver had taken. The benches now start with the clock high, so that no wordline can rise before the controller's reset values have passed the input latches. A macro's contents are undefined at power-up in any case; only the bench's preset data was at risk.

## A node named le

ngspice's `save` read `v(le)` as the operator le and stopped with a syntax error. The latch enable net at the bench and macro level is now sense_le; the block ports keep the name LE.

## Both hold curves in one plot

`write` with vectors of two DC plots wrote a single plot with mangled names, so the hold SNM post could not find Q and QB. The deck now writes each sweep as it ends, with `set appendwrite`, which gives two plots in one raw file.

## Low node outside the rail band at the start of a write ramp

With the wordline high and both write bitlines at VDD the low storage node sits at the divider of pass gate and pull-down, 0.09 to 0.14 V at 1.0 V across the corners, so the first trip-point check (both nodes within 10% of VDD) would have failed every healthy cell. The high node is still held within 10% of VDD, and the low node is now held below a quarter of VDD, which a cell on its way to a disturb flip passes.

## Command bench missing its cells

replica_cal first stopped with an unknown subcircuit tk_latch. A command bench receives only the cells that it lists, so it now lists every leaf block that its decks instantiate.

## Mixed-signal runs at a tight truncation tolerance

ngspice lowers trtol to 1 whenever an XSPICE device is present. A copy of the column_read deck cut to 80 ns took 107 s at the typical corner, and with the KLU solver and `set xtrtol=7` (the analog default) 67 s at the same 20 ps step limit. Both runs were made once each, outside the benches, while other runs shared the machine. The benches now set both.

## Replica level on the edge of a code

The first replica_cal run at fs and 85 C committed code 2 where its open-loop sweep asked for 3 (code_error = 1). The bisection had stopped at the first REP_WL level that gave a first no-flip code between 2 and 5, 312.5 mV, which left code 1 a few millivolts from the sense trip at the end of the window. The open and closed loops then fairly disagreed on a flip that either could show. The bench now finds both edges of the level range that gives the same first no-flip code and runs both loops at its middle.

## Replica latch still resolving at the sample

The first replica_cal run at slow, 1.0 V and -20 C stopped with REP_Q at 0.537 V, 1 ns after a rising edge. One probe of the edge search had put REP_WL within a millivolt of the level at which the replica's bitline reaches the sense trip just as LE_REP closes, and the latch took about 2 ns to resolve there. The bench stopped on the first undecided sample, though the probe only marks where the edge lies. The search now counts an undecided probe as lying on an edge, and the levels at which the loops are compared must still be decided at every code.

## Controller reading the replica latch while it was still transparent

With the edge search mended, replica_cal at slow, 1.0 V and -20 C committed code 2 where the open-loop sweep asked for 3 (code_error = 1), at the middle of the REP_WL range. The replica's bitline crossed the sense trip in the last few hundred picoseconds of the window, so REP_Q rose only as LE_REP closed, just after the rising edge, while tk_ctrl registered REP_Q at that same edge and saw no flip. The controller's window was therefore shorter than the latch's by the latch's delay, in the direction that commits too little keeper. tk_ctrl now registers REP_Q at the falling edge, half a cycle after the latch has closed, and applies the next trial one edge ahead, since the search only moves up by one. A search takes one cycle more, ten at most. The open-loop sweep samples REP_Q at the same moment.

## Controller image path lowercased

In the first CI run in a fresh clone, whose folder name held capital letters, every closed loop of replica_cal logged "Unable to open input file" for a lowercased copy of the image's path, and the run at slow hung with both of its threads waiting, so the controller never ran. ngspice lowercases the d_cosim sim_args path. The benches that `signoff` runs were not hit, since it copies the image into each run folder. replica_cal now does the same, under a lowercase name.

## Write trip taken on a ramp that was too fast

The first write_trip bench ramped each write bitline 1.3 V in 50 ns, and the cell's flip lagged the ramp, so every trip read low. With no mismatch at slow, 1.0 V and -20 C (`signoff sim signoff/tomkeep.toml write_trip --corner slow_1p00V_m20C --samples 0`), side A tripped at 250.7 mV on that ramp, and copies of the deck with slower ramps gave 271.2 mV at 0.5 us, 275.6 mV at 5 us and 276.8 mV at both 50 us and 500 us.

The bench is now one DC sweep with the wordline high, in which each point starts from the one before, so the cell stays on its branch until the branch ends. The trip is the bitline at the last point that still holds, so it can read up to one step high. The same command gives 277.4 mV on both sides at the bench's 1 mV step, and a copy of the deck at a 0.1 mV step gives 276.8 mV. On the 80 samples of the slow corner at 1.0 V, the sweep stayed within -0.04 to +1.3 mV of a 50 us ramp on both sides. A sample costs about 0.55 CPU-s in ngspice, against 0.85 CPU-s for the 50 ns ramp.

## Second sweep started from the wrong state

A sweep of side B after `alterparam` and `reset` started with Q high, as side A had, and not from its new `.nodeset` values, so the cell was already on the wrong side at the first point. The sweep now writes its own start state: its first point holds WBLB below ground with the wordline high, which leaves one operating point, and both sides follow in one sweep.

## Bitline driver extrapolated past its last point

In the first two-sided sweep side B tripped at 300 mV where side A gave 277 mV on a cell without mismatch. The B source's `pwl()` extrapolates the last segment past its last point, and WBL rose to 10 V while WBLB was swept. Each driver now ends on a flat segment, and the post fails a sweep in which the other bitline's source leaves VDD.

## Q column stepping width between two strips

The first bitcell failed Gat.c and Gat.b where the Q gate column narrows from the pull-down's 0.18 um to the read device's 0.13 um. With 0.25 um between the read stack and the main strip, the width step could not keep 0.18 um of end cap from both strips, and the read access gate came 0.13 um from the wider part. The main strip now sits 0.36 um above the read stack, the step is on the left edge away from RA, and PG2 keeps 0.18 um from RA's end.

## NAND pins on the output turn

The first LVS of the drawn column merged WBL with DB and WBLB with D. The NAND2 inputs had been moved to the opposite pin rows, which put input b's Metal1 pad on the vertical leg of the output's turn. The inputs went back to their rows (a on HIGH, b on LOW), and the direction of each stub, not its row, now chooses the channel.

## Enable tracks that stopped short of their crossing

In the same run LE reached only one of its clocked inverters. The LE and LEB tracks above the sense row had no via at the Metal2 crossings to the tracks below it, so they ended at their own pins. The crossings are now listed with the channel's spines, which extend each track to them.

## Timer slips hidden by the latch-enable gates

With the ratio margin in place, the timer's output still passes a NAND3 and the LE driver before LE rises, about 0.4 ns at slow, 1.0 V and -20 C, and no bench without mismatch counts that path against the cells. A copy of tk_sense_timer with its dummy junctions and MIM capacitor left out, so that TRBL carries about 1.7 column loads instead of 3.5, still gave a sense order of +125 ps in column_read at slow. Such a slip is left to read_order: the same copy gave 81 ps at slow and 56 ps at sf there without mismatch, far under the mean bounds of 650 and 450 ps. The planted circuit fault is therefore a latch enable taken from the dummy wordline, which the sense order of every corner catches.

## Planted fault ending the column_read post

The latch enable taken from the dummy wordline gave sense orders of -375, -132, -92 and -199 ps in column_read at slow, typical, fast and fs, but at sf it put four wrong values on Q at code 1, and the post stopped on the read errors before it printed any figure. signoff counts that as a crash, not a catch. The fault is aimed at column_code7 instead, whose post counts read errors as a figure and prints the sense order beside them; there it gave -704 to -213 ps at all five corners with no read error.

## Read bitline heavier than planned

The first drawing extracted 20.3 fF of wire on RBL, 8.27 fF of it to WBLB, and rbl_discharge took 1.077 ns at slow against its 0.9 ns bound. RBL ran 0.32 um from WBLB and 1.78 um from WBL over the whole array, WBLB stayed beside it down past the keeper, and the RBL and SNS tracks of the periphery ran side by side. RBL now sits in the middle of the pitch, 1.34 um from each write bitline, and jogs to its via on Metal3, which couples less to RWL than the Metal2 jog did. The track ends on the keeper's contact row at the foot of the array, with the sense inverter's gate on the way down, and SNS leaves to the left on Metal1 and Metal2. The same command (`signoff extract signoff/column.toml tk_column`) now gives 11.45 fF on RBL, 1.80 fF of it to WBLB and 0.31 fF to SNS, and rbl_discharge takes 0.837 ns at slow.

## Periphery wider than the column pitch

The keeper, sense latch and write driver of the first drawing spread over 10.1 um beside a 4.2 um cell, so sixteen columns could not abut. The periphery is now six stacked logic rows and a keeper of seven upright fingers, all within the pitch. Every row line and shared line crosses the column from edge to edge on its own track, and the supplies sit on the edges, where a mirrored neighbour shares them. The rule script counts lines that miss an edge (array_edges), and layout/abut.py runs the kit's DRC on three columns side by side with the middle one mirrored (abutment_drc).

## Shared keeper diffusion counted three times over

The first keeper in the new pitch hung its seven fingers and the precharge drain from one P+ bar. It was 1.06 um² as drawn, but Magic gave the eight devices 3.01 um² and 22.8 um of perimeter between them, so the simulated RBL carried about 2 fF of junction that was not there. A test cell with two fingers on one bar was split exactly, and one with seven fingers came out 3.5 times over. The fingers now share an RBL contact in pairs at most, and the precharge has its own drain, which gives 0.83 um² and 8.9 um. A wide P+ bar shared by many devices is kept for VDD, where the extra junction does no harm.

## Whole-macro runs too long for CI on two cores

CI took 13,478 CPU-s, most of it in five macro_pattern runs of about 2,200 s each at reltol 1e-4 and a 50 ps largest step, so a 2-core machine would have missed the 120-minute limit. The mixed-signal decks now run at reltol 1e-3 with a 100 ps largest step (gear, KLU). Each setting was checked on the landed circuit (commit e449cfc against cb553fe, which differ only in these settings, one `signoff sim` run of each bench at each corner, up to eight runs sharing the cores, so the CPU figures are within about 20%):

| Corner | column_read access, before and after (ns) | column_read CPU (s) | macro_pattern access (ns) | launch gap (ns) | macro_pattern errors, code | macro_pattern time (s) |
|---|---|---|---|---|---|---|
| typ | 0.900 and 0.901 | 204 and 69 | 1.00 and 1.03 | 0.35 and 0.33 | 0 and 0, 1 | 2,292 wall and 1,065 CPU |
| slow | 1.810 and 1.886 | 184 and 59 | 2.03 and 2.09 | 0.75 and 0.70 | 0 and 0, 1 | 2,210 wall and 950 CPU |
| fast | 0.649 and 0.640 | 226 and 65 | 0.72 and 0.74 | 0.24 and 0.22 | 0 and 0, 1 | 1,072 CPU after |
| sf | 1.422 and 1.438 | 208 and 65 | 1.50 and 1.57 | 0.57 and 0.53 | 0 and 0, 1 | 977 CPU after |
| fs | 1.358 and 1.372 | 217 and 58 | 1.52 and 1.55 | 0.53 and 0.49 | 0 and 0, 1 | 961 CPU after |

The macro_pattern figures before are those of the landed CI run, whose run time was recorded at typical and slow only, as wall time with other runs sharing the cores; the column_read figures before come from a `signoff sim` run at each corner. macro_power at typical read 102.73 uA against 102.4 uA, in 511 CPU-s. replica_cal committed the same codes at every corner (1, 4 and 7 at typical and sf; 1, 3 and 7 at slow, fast and fs), with middle REP_WL levels within 0.7 mV of the landed run, in 103 to 118 CPU-s a corner.

The runs are limited by the step: at 1e-3 the solver took its largest step through the Q edges, and column_read at slow read 76 ps (4%) late and the launch gap up to 52 ps short, both on the pessimistic side. At slow we also tried column_read at 1e-3 with 50 ps (1.842 ns, 92 s), at 1e-3 with 20 ps (1.810 ns, 200 s), at 1e-4 with 100 ps (1.823 ns, 126 s) and at 1e-3 with 100 ps and trtol 1 (1.835 ns, 103 s), and macro_pattern at 1e-3 with 200 ps at fast and slow, which took as long as at 100 ps (945 s and 985 s), because the solver then rejected more steps. We kept 1e-3 and 100 ps, since no limit lies near the shift: the read access has over 0.9 ns to spare at its worst corner and the launch gap over 0.2 ns.

## Whole-macro runs still too long with the drawn column

With the extracted columns and the sense timer, a macro_pattern run took 1,173 to 1,277 CPU-s and the sum of CI's runs came to about 11,000 CPU-s. On a copy of the macro_pattern deck cut to 300 ns at fast, ngspice took 15,760 iterations at reltol 1e-3 with trtol 7 and a 100 ps step, 13,938 at reltol 2e-3, 14,324 at trtol 10, 13,612 with both, 13,620 at a 200 ps step and 11,330 with all three (trapezoidal integration and 50 ps bridge edges gained under 5%). The whole-macro benches and replica_cal now run at reltol 2e-3, trtol 10 and a 200 ps step, and the column benches keep 1e-3, 7 and 100 ps, since they time the sense order to tens of picoseconds. The benches also release reset at the first rising edge and start their accesses at edge 14, two cycles earlier; a search that flips at every trial still commits at edge 12.

Each change was checked at every corner against the runs before it (`signoff sim`, commit e8c42c1 before and 281bb79 after, eight runs sharing the cores):

| Corner | macro_pattern errors and code | access (ns) | launch gap (ns) | CPU (s) | replica_cal codes, middle REP_WL (mV) | replica_cal CPU (s) |
|---|---|---|---|---|---|---|
| typ | 0 and 1, both | 1.621 and 1.635 | 0.273 and 0.225 | 1,256 and 849 | 1, 3, 7 at 408.4, both | 106 and 73 |
| slow | 0 and 1, both | 3.713 and 3.809 | 0.623 and 0.506 | 1,193 and 847 | 1, 6, 7 at 531.7 and 531.3 | 113 and 85 |
| fast | 0 and 1, both | 1.126 and 1.111 | 0.179 and 0.149 | 1,277 and 861 | 1, 3, 7 at 290.0, both | 105 and 70 |
| sf | 0 and 1, both | 2.693 and 2.721 | 0.426 and 0.325 | 1,207 and 859 | 1, 4, 7 at 485.4, both | 121 and 93 |
| fs | 0 and 1, both | 2.486 and 2.470 | 0.438 and 0.354 | 1,173 and 812 | 1, 4, 7 at 326.7, both | 121 and 85 |

macro_power at typical read 195.77 and 195.58 uA, in 613 and 361 CPU-s. The column benches, whose solver did not change, moved by under 1 ps with the earlier start (column_read at slow 3.6757 and 3.6756 ns, column_code7 at typical 1.7881 and 1.7886 ns). The looser settings read the launch gap up to 117 ps shorter, on the pessimistic side, and it keeps 0.149 ns at its worst corner; the pattern's bits, the codes and the supply current did not move.

## CI over its CPU budget with the drawn column

The first clean-clone CI run with the drawn column (commit c569f03, empty HOME, 8 cores) ended as it should but took 9,758 CPU-s (9,585 user and 173 system) in 1,314 s, over the 9,000 CPU-s budget. Five macro_pattern runs took about half of it; column_read, column_code7, the planted timer fault and read_order about a fifth. Four changes followed, each on the circuit as it was:

- the column benches and read_order moved from reltol 1e-3, trtol 7 and a 100 ps largest step to the whole-macro setting, reltol 2e-3, trtol 10 and 200 ps, so that every mixed-signal deck runs at one setting;
- the column benches, whose REP_WL is at ground, start their accesses at edge 7, right after the short search, instead of 14; column_code7, whose search runs all seven trials, keeps 14;
- the sense timer's 54 dummy junctions were merged nine to a device, six devices of the same total width, area and perimeter;
- the bench inputs move with the falling clock edge, 5 ns before the rising edge that registers them, instead of 3 ns before it, which cut the whole-macro iterations by about 4% on a shortened copy of the deck.

Each was checked at every corner against the runs before it (`signoff sim`, commit 281bb79 before and f31439e after, up to eight runs sharing the cores; every run had 0 errors, code 1 at the committed code and code 7 with CAL_FAIL in column_code7, and replica_cal committed the same codes at the same REP_WL levels, 1, 3 and 7 at typical and fast, 1, 6 and 7 at slow, 1, 4 and 7 at sf and fs):

| Corner | column_read access (ns) | sense order (ps) | CPU (s) | column_code7 access (ns) | sense order (ps) | CPU (s) | macro_pattern access (ns) | launch gap (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 1.609 and 1.609 | 317 and 288 | 106 and 51 | 1.789 and 1.783 | 346 and 313 | 92 and 69 | 1.635 and 1.612 | 0.225 and 0.225 | 849 and 732 |
| slow | 3.676 and 3.731 | 873 and 888 | 92 and 45 | 4.076 and 4.126 | 912 and 936 | 102 and 74 | 3.809 and 3.812 | 0.506 and 0.506 | 847 and 746 |
| fast | 1.121 and 1.127 | 216 and 210 | 98 and 54 | 1.258 and 1.234 | 243 and 210 | 99 and 64 | 1.111 and 1.111 | 0.149 and 0.149 | 861 and 768 |
| sf | 2.683 and 2.718 | 618 and 622 | 94 and 56 | 3.084 and 3.088 | 658 and 648 | 104 and 69 | 2.721 and 2.762 | 0.325 and 0.325 | 859 and 775 |
| fs | 2.488 and 2.477 | 498 and 481 | 99 and 54 | 2.711 and 2.735 | 510 and 498 | 105 and 62 | 2.470 and 2.494 | 0.354 and 0.353 | 812 and 749 |

The droop at fast read 15.9 and 14.8 mV. macro_power at typical read 195.58 and 195.62 uA in 361 and 324 CPU-s. read_order at sf gave a mean of 621.2 and 609.2 ps and a sigma of 76.0 and 73.5 ps in 328 and 267 CPU-s (40 samples); at slow the looser columns alone (commit 03fefda) gave 869.9 and 98.7 ps against 871.8 and 103.1 ps. The planted timer fault still failed column_code7 at all five corners, with sense orders of -983 ps at slow, -835 at sf, -578 at fs, -434 at typical and -293 at fast (4 read errors at typical and fast). The looser column settings moved the access by up to 55 ps (1.5%) and the sense order by up to 33 ps, both against limits with over 0.8 ns and 200 ps to spare; the CI CPU figure is in the README's run times.

A reltol of 3e-3 with a 400 ps step, also tried for the whole macro, read the launch gap at 0.087 ns at fast and 0.161 ns at sf instead of 0.149 and 0.325 ns, and was dropped.

## CI over its CPU budget on a slower machine

The clean-clone CI run of commit e74c74b (empty HOME, 8 cores) took 11,595 CPU-s (11,380 user and 215 system) in 1,550 s, against 7,673 CPU-s for commit b178a31, whose cells and benches it shares. The machine had changed under it: column_read at typical took 67 CPU-s alone (`signoff sim` at commit fa44e27), where the runs of f31439e took 45 to 56 s with up to seven sharing the cores, and each macro_pattern run took 1,182 to 1,250 s against 732 to 775 s. Three changes were tried:

- The posts import numpy, whose OpenBLAS started a thread for every core at import, and those threads spin: a write_trip post took 1.19 user-s, and 0.24 user-s with OPENBLAS_NUM_THREADS=1, printing the same figures. CI runs about 1,300 posts. The package now holds OpenBLAS to one thread (commit 8389ec1), and the clean-clone CI run of 8389ec1 took 10,380 CPU-s (10,200 user and 179 system) in 1,378 s, with macro_pattern at 1,010 to 1,156 s a corner. Its figures equalled those of e74c74b.
- A 200 ns copy of macro_pattern at typical, run alone, took 241 s: 1,707 timepoints, 7,546 Newton iterations, and 209 s of it in loading the matrix. `perf` on a 60 ns copy put 45% of the time in PSP's evaluation and another 12% in libm's pow, log and exp, for 3,733 PSP devices, 2,048 of them in the cells. Looser settings on the same copy gave these iteration counts: reltol 4e-3, 7,005; trtol 30, 7,244; the trapezoidal rule, 7,307; vntol 1e-5 with abstol 1e-10, 7,484; a 500 ps largest step, 6,929; 500 ps with trtol 30, 6,475; 1 ns, 6,765. Half of the timepoints sat at the 200 ps limit between the clock edges.
- 500 ps with trtol 30 (commit 26eb1e0) stopped three of the five macro_pattern runs and one read_order sample at sf with "timestep too small", read the launch gap at -0.122 ns at sf (0.325 ns before) and 0.041 ns at typical (0.225 ns), and column_code7's sense order at fs as 63 ps (498 ps). 500 ps with trtol 10 (commit fb24720, stopped once column_read had run at every corner) kept the access within 73 ps but read the sense order at sf as 480 ps (622 ps) and at slow as 842 ps (888 ps): a slow bitline ramp crossed over a long step is placed too late. Both were reverted (commits e073165 and be53cb2), and every mixed-signal bench stays at reltol 2e-3, trtol 10 and 200 ps.

Most of what remains is the devices' evaluation in five whole-macro runs, which only fewer devices or fewer corners would cut, and neither serves the specification. Eight runs sharing eight cores also slow each other: the 200 ns copy took 241 s alone, and its vntol copy, at 1% fewer iterations, 284 s with six other copies beside it.

Confined to two cores with taskset, the clean-clone CI run of commit be53cb2, whose cells and benches are those of 8389ec1, took 9,356 CPU-s (9,207 user and 149 system) in 4,773 s (79.6 minutes), with macro_pattern at 936 to 991 s a corner, and printed the same figures as the run on eight cores. A later 8-core run of commit 446b87c, with the same cells and benches, took 11,347 CPU-s in 1,511 s and printed the same figures again: runs on this machine spread by about 9%. It ends 40 minutes inside CI's 120, but both runs are over the 9,000 CPU-s budget on this machine, so the budget stands on the pending list with these figures.

## Model reading the controller a cycle late

The first cut of the real-number model registered the controller's outputs at the rising edge, where the controller itself moves them, so it saw the last cycle's address, enables and data. A write registered at 75 ns landed at 90 ns instead of 80 ns, a read registered at 85 ns put its word on Q at 102 ns, and the replica's result lagged its trial by one, so a search would have committed one code too high. The logic bench showed the late write and read. The model now takes the controller's outputs at the falling edge, as the array's input latches close, and the replica's decision belongs to the trial applied at the edge before the one that closes its latch (commit 3deae71).

## Model reading 22% fast against the drawn column

With the sense timer at its designed 2(1 + r) = 3.5 column loads and the discharges started at the wordlines' half swing, model_check read 22% fast at typical. Two block runs showed why. The timer's bitline (TRBL) charges at 80 to 84 fF across the corners, 4.1 to 4.5 loads of the extracted column's bitline (18.9 fF at typical). Its 41 fF MIM holds an estimate of 12 fF for the keepers, sense inverters and drawn junctions that the copy leaves out, and the whole comes out about 15 fF over 3.5 loads. And a read stack draws most of its current only near the top of its wordline's swing, which is slow at the array's load. The model now takes TRBL's capacitance from its own block run (TIMER_LOADS) and starts each discharge as its wordline passes 75% of VDD, a point set once against the extracted column at typical. model_check then reads within 1.4 to 3.2% at every corner (commit 3deae71).

The heavier timer leaves a ratio margin of about 1.05 to 1.25 instead of 0.75, which costs about 0.2 ns of access at slow. It is kept for now, because the sense order under mismatch (read_order, mean 867 ps at slow against a bound of 650) was measured with it, and a MIM of about 24 fF instead of 41 fF would bring it back to 3.5 loads only with read_order, read_spread and every read bench run again.

## Planted model fault that the model did not notice

The first candidate for the planted circuit fault drew the bitcell's read devices at minimum width (0.15 um) in the schematic. In this kit that cut the stack's current by only about 21% and moved access_error_pct to 5.7% at most, well inside the 15% of model_access, so it was not caught. The planted fault gives the read stack the pull-ups' size (0.15 um by 0.26 um) instead, which model_check catches at typical, fast and fs (tests/faults/read_stack_pullup_size.patch).

## Controller current over the macro's budget

The first flow run of the controller at the macro_power workload (a gate-level run of the routed netlist on that bench's accesses, read at the typical library and 1.2 V) reported 267.3 uW, 222.7 uA, beside the transistors' 195.6 uA: the macro would draw 418 uA against 200. At this workload every cycle is an access, so the address and enable registers clock and toggle in every cycle, and the sixteen write-data registers take alternating all-zero and all-one words. Three cuts were made or tried, each measured with the flow bench on a copy of the project:

- Flow settings: the ports are left unbuffered (each output drives one of the macro's own drivers a few microns away), the clock tree is not balanced against the clock gates' latency, and it is built from the two smallest buffers. 267.3 to 206.3 uW (171.9 uA), with no hold buffer on the inputs, which the SDC times from the falling edge as the benches drive them.
- Clock gates on the synchronisers' holding stages: the reset release stages and the RECAL edge detector's last stage hold once they equal the stage before them, so they are clocked only until then, first through a gate of their own (189.2 uW, 157.6 uA, commit 3deae71), then through the calibration's gate (186.8 uW, 155.7 uA, commit 392338f). Each was compared with the RTL before it in Icarus over 200,000 random cycles with RECAL and resets at random times, with no output differing, and the logic bench passed.
- The write data in the kit's latches (sg13g2_dllrq_1), transparent while the write-gated clock is low: 154.3 uW (128.6 uA). It was dropped, because macro_pattern at slow then read 240 wrong bits. WD followed D from the falling edge, exactly when the array's input latches close as PCHB rises (221 to 627 ps after the clock falls at the corners), so back-to-back writes of opposite data stored the next word. Only a flip-flop launches WD half a cycle away from both the host's edge and the array's.

What remains at 186.8 uW is 82.2 uW in the write-data registers, 39.9 uW in the address registers, 19.8 uW in RD and WR, 10.5 uW in the two free-running RECAL stages, 26.5 uW in the clock tree and 8.1 uW in the clock gates (the breakdown of the 189.2 uW run). None of it is idle power at this workload. For one sg13g2_dfrbpq_1 with a running clock and steady data, OpenSTA reports 63 fJ a cycle where the Liberty's matching conditional table holds 32 fJ and ngspice on the kit's netlist gives about 23 fJ, so the registers' share may be about twice what the cells draw. Even at half, the controller's share is far over the 4.4 uA that the transistors leave, so the goal on the sum stays open with the figure of the last run.

## Write bitlines driven with the last write's data

The first cut of the lean write path enabled the bitline drivers from the latched WR alone (WEN = WRL), as the column-select latch had. macro_power at typical then read 158.7 uA, 49.9 uA of it in the write drivers, and the charge drawn in each half cycle showed 23 to 41 fC a column in the high half of every write, on top of the bitline's restore in the read after it. WEN rose with the latches' opening, while the data latch still held the last write's data, so in a write of opposite data each column first took the other bitline down and back up. Narrowing the drivers' WEN-gated PMOS from 0.6 to 0.3 or 0.15 um, tried first on the idea of a crowbar current, changed nothing (158.5 and 159.2 uA on copies of the run's netlist).

WEN = WRL & PCHB, so that the drivers acted only once the data latch had closed, read 151.2 uA, but a 0.6 mA burst of about 200 fC followed every falling edge: WEN now rose with the write wordline, and the written cell's pull-down fought the bitline on its high side until the other bitline had fallen. WEN = WRL & CKN, four stages ahead of the wordline, cut that to 86 fC (148.1 uA), but released the bitlines at the rising edge while the wordline was still up, which added about 4 fC a column to the restore. WEN = WRL & (CKN | PCHB) opens at the falling edge and releases the bitlines as PCHB falls, after the wordlines: 145.7 uA, and 142.6 uA with the PCHB driver sized for its lighter line (3 um against 9 um; edges still faster than the first drawing's at 250 fF), from `signoff sim signoff/tomkeep.toml macro_power --corner typ_1p20V_27C` at commit 42801cd.

## Replica droop taken in every cycle

Once LE_REP opened only during a search, column_read's post stopped with "latch never opened": it measured the replica's droop in the evaluation window of every read, which no longer exists. The replica floats only in the cycles of the search, so the post now takes its droop in the cycles before the first access in which LE_REP rises.

## Keeper units missed by the supply probe

The first macro_power run with a supply probe stopped on an extracted keeper device with no block: Magic names only one keeper unit's series node after the schematic (xpk_k0) and the others by position (net_1_005_n3_9). A keeper device is now also known by its KB gate, or by an SNS gate between RBL and a third net, and the probe still fails on any device that no rule takes.

## Work of the host-launched interface met while building it

- The column's WCK and WCKB tracks, each reached by straight Metal2 stubs, found no route, because the data latch's two clocked inverters take the clocks on opposite sides at the same x; one short Metal4 spine for each clock serves instead. Moving the write bitlines' spines with their tracks ran WBL into the WCK spine, so the spines stay and a Metal3 turn below RBL's end joins them.
- The moved write-bitline tracks left the bitcell's Metal2 jog under the 0.144 um2 minimum area (32 violations in the column, 96 in the abutment check); the jog grows away from RBL to 0.50 um. The write-bitline positions measured before that fix read 0.5 to 0.8 fF low and were all extracted again. Positions from 0.36 um on brought the WBLB jog too close to RBL's via (M2.b).
- The one-flop power check's OpenSTA session stopped with ORD-2010 until the platform's technology and cell LEF were read first, and its ngspice run took 18 s at a 1 ps step; 5 ps moves the energy by under 0.2%.
- A first SDC held every array output to the rising edge, which made WE to RD the worst hold path (0.029 ns at fast) beyond the repair's 0.05 ns margin; RD, WR and CAL now hold to the falling edge, where their latches close.
- With a clock tree on the free clock, which feeds only the two RECAL stages and the clock gate, the controller drew 17.5 uW; without it, 11.2 uW.
- The logic bench's X case with READY low left X on the host's inputs after READY rose, so X writes hit every row; the model and the bench's copy agreed, so it passed until a mutant of the model showed it. An idle cycle now follows the X cycles.

## Data setup that passed on two columns and failed on the whole macro

The datasheet gave D[15:0] a setup of -0.50 ns at slow and -0.10 ns at fast, from a bisection of pin_timing that wrote two data bits on two extracted columns and hung the other fourteen columns' gates on WCK, WCKB and WEN as lumped devices and wire capacitors, at the benches' common trtol 10. On the whole macro with all sixteen bits moving (pin_timing's D deck as it is now, but at trtol 10), a write of ones over zeros with D 0.50 ns after the falling edge stored nothing at slow: the sixteen data latches began to flip, but WCK fell 1.18 ns after the clock, before they had, and their hold path restored the old data (16 bits wrong). Two things put WCK's fall earlier than the two-column bench had it. In the extracted column WCK couples to the write bitline and to both sides of the data latch (0.42, 0.76 and 0.26 fF), so sixteen latches flipping together pull it down early. And trtol 10 puts WCK's fall about 50 ps late at slow and sf, as runs of the whole-macro D deck with D 0.30 ns after the edge showed (WCK's fall after CLK in the two probed writes, and the slowest read):

| Solver | slow | sf | CPU at slow |
|---|---|---|---|
| reltol 2e-3, trtol 10, 200 ps (the benches' own) | 1.196 and 1.273 ns; 3.843 ns | 0.903 and 0.996 ns; 2.799 ns | 146 s |
| reltol 2e-3, trtol 10, 100 ps | 1.170 and 1.255 ns; 3.818 ns | | 178 s |
| reltol 1e-3, trtol 10, 200 ps | 1.181 and 1.255 ns; 3.827 ns | | 166 s |
| reltol 2e-3, trtol 1, 200 ps | 1.147 and 1.225 ns; 3.738 ns | | 212 s |
| reltol 1e-3, trtol 1, 200 ps | 1.143 and 1.223 ns; 3.731 ns | | 262 s |
| reltol 1e-3, trtol 1, 100 ps | 1.143 and 1.223 ns; 3.737 ns | 0.853 and 0.951 ns; 2.721 ns | 297 s |
| reltol 1e-4, trtol 1, 20 ps | 1.146 and 1.222 ns; 3.735 ns | 0.853 and 0.948 ns; 2.715 ns | 739 s |

trtol carries most of the error: at trtol 10 a 100 ps step or reltol 1e-3 move WCK's first fall by 26 and 15 ps, trtol 1 alone by 49 ps, and trtol 1 at the benches' reltol and step is within 3 ps of the tightest run. The same runs show that trtol 10 also puts the read access about 0.1 ns late at slow (3.84 against 3.74 ns) and 0.08 ns late at sf: the access figures of the other benches are long by that much, not short. The CPU figures are from runs sharing the cores with five to seven others.

pin_timing now probes D on the whole macro, with the extracted column in all sixteen places, moving all sixteen bits at once in both directions, at trtol 1. Its bisection (eight steps, 23 ps) found D's smallest passing setup at -0.243 ns at typical, -0.426 at slow, -0.174 at fast, -0.312 at sf and -0.403 at fs; in every probe that failed near the boundary, the write of ones over zeros failed and the write of zeros over ones held. D now has one setup, -0.05 ns, for every corner, and CI probes it at fast, where it comes closest, and at slow. A first cut of the row also probed D at typical; with three corners pin_timing took 1,106.5 CPU-s against about 484 before, which would have left CI within about 4 column_reads of its budget. The runs were pin_timing's D deck and its bisection as commit 7eb5aa9 has them, started outside signoff with the corner headers that signoff writes, the comparison's solver settings set by hand.
