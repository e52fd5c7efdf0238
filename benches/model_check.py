import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

from tomkeep import command, measure, raw, schedule  # noqa: E402
from tomkeep.post import check_reads, clock_fall, report  # noqa: E402
from column_wire import value as capacitance  # noqa: E402
from decks import (RELTOL, ROWS, STEP, TRTOL, bus, clock_source, column_nets, gate_loads, level, mos, ns,  # noqa: E402
                   other_column_gates, static_loads, timing_and_decoder, two_columns, wire_loads)
from tk_column import CELL_HEIGHT, RBL_ROW  # noqa: E402
from tk_column import ROWS as DRAWN_ROWS  # noqa: E402

MODEL = ROOT / "model" / "tk_macro.sv"
ROW = schedule.COLUMN_ROW
INITIAL = {ROW: 0b10}                 # column 0 holds 0 among ones, column 1 holds 1 among zeros
BRIDGE_DELAY = 0.13e-9                # the controller's outputs move this long after their inputs
DC_STEP = 0.005                       # of vdd
RAMP = (1e-9, 2e-9)                   # RBL ramp of the capacitance run
PERIPHERY_CYCLES = 3
# The read stack draws most of its current only near the top of the
# wordline's swing, so a discharge is taken to start when its wordline
# passes 75% of vdd. The point is the model's own choice, set once against
# the extracted column's read at typical; the delays to it are measured at
# each corner.
ONSET = 0.75
ROW_NET = re.compile(r"^(rwl\d+|wwl\d+|s\d+|sb\d+|xc\d+_.*)$", re.IGNORECASE)

# Column read: a read, a write of the opposite data, then two reads, so each
# column reads each value once and column 0 reads its discharging value twice.
ACCESSES = [schedule.Access(0, False, ROW), schedule.Access(1, True, ROW, 0b01),
            schedule.Access(2, False, ROW), schedule.Access(3, False, ROW)]


class CheckError(Exception):
    pass


def other_loads(gates, nets, row, others):
    """The other columns' gates and wire, and the replica's gates on PCHB and LE_REP."""
    return f"""{gate_loads()}
{gates}
{static_loads(others, [r for r in range(16) if r != row])}
{mos("REPPC", "vdd", "pchb", "vdd", "pmos", 0.6)}
{mos("REPLP", "vdd", "le_rep", "vdd", "pmos", 0.45)}
{mos("REPLN", "0", "le_rep", "0", "nmos", 0.3)}
{wire_loads(others, nets)}"""


def simulate(folder, name, deck):
    try:
        return command.simulate(folder, name, deck)[0]
    except command.SimulationError as error:
        raise CheckError(str(error))


def solver(raw_name, stop, vectors, step=STEP):
    saves = " ".join(vectors)
    return f""".option method=gear reltol={RELTOL} trtol={TRTOL} klu

.control
save {saves}
tran {step} {ns(stop)}
write {raw_name} {saves}
quit
.endc
.end
"""


def swing_mean(sweep, current, low, high):
    """Mean of a current over the bitline swing from high down to low."""
    sweep, current = np.asarray(sweep), np.asarray(current)
    inside = (sweep > low) & (sweep < high)
    grid = np.concatenate(([low], sweep[inside], [high]))
    values = np.interp(grid, sweep, current)
    return float(np.trapezoid(values, grid) / (high - low))


# BLOCK CURRENTS AND SENSE TRIP
# One bitcell holding 1 with its read wordline high, one holding 1 with it low,
# a keeper at each code with precharge off and SNS low, all on one swept
# bitline through their own 0 V sources; then the sense inverter's transfer.

def block_currents(header, netlist, folder, vdd):
    keepers = []
    for code in range(1, 8):
        bits = " ".join("0" if (code >> bit) & 1 else "vdd" for bit in (2, 1, 0))
        keepers += [f"Vk{code} bl k{code} 0", f"XK{code} k{code} vdd 0 {bits} vdd 0 tk_pch_keeper"]
    deck = f"""* model_check block currents and sense trip
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vbl bl 0 {{vdd}}

* READ STACK
Vread bl rbl_read 0
XREAD 0 vdd vdd vdd rbl_read q_read qb_read vdd 0 tk_bitcell
Vq_read q_read 0 {{vdd}}
Vqb_read qb_read 0 0

* OFF STACK
Vleak bl rbl_leak 0
XLEAK 0 0 vdd vdd rbl_leak q_leak qb_leak vdd 0 tk_bitcell
Vq_leak q_leak 0 {{vdd}}
Vqb_leak qb_leak 0 0

* KEEPERS
{chr(10).join(keepers)}

* SENSE INVERTER
Vsense sense 0 0
XSL sense sns 0 q vdd 0 tk_sense_latch

.option reltol={RELTOL} klu
.control
set appendwrite
dc vbl 0 {vdd} {DC_STEP * vdd:.6g}
write blocks.raw v(bl) i(vread) i(vleak) {' '.join(f'i(vk{code})' for code in range(1, 8))}
dc vsense 0 {vdd} {DC_STEP * vdd / 4:.6g}
write blocks.raw v(sense) v(sns)
quit
.endc
.end
"""
    currents, transfer = simulate(folder, "blocks", deck).plots
    trip = measure.inverter_trip(transfer.trace("sense"), transfer.trace("sns"))
    if not 0.2 * vdd < trip < 0.8 * vdd:
        raise CheckError(f"sense trip {trip:.4g} V is outside 20 to 80% of vdd")

    sweep = currents.trace("bl")
    figures = {"v_trip": trip,
               "i_read": swing_mean(sweep, currents.trace("i(vread)"), trip, vdd),
               "i_leak": float(np.interp(vdd, sweep, currents.trace("i(vleak)")))}
    for code in range(1, 8):
        figures[f"i_keep{code}"] = -swing_mean(sweep, currents.trace(f"i(vk{code})"), trip, vdd)
    for name in ("i_read", "i_leak", "i_keep1"):
        if not figures[name] > 0:
            raise CheckError(f"{name} is {figures[name]:.4g} A, not positive")
    return figures


# RBL CAPACITANCE
# The extracted column with its RBL as a port, driven down from vdd to the
# sense trip; a second copy has its cells' access drains and the wire between
# RBL and the row nets moved off RBL, which leaves the rows' share.

def column_subcircuit(netlist):
    lines, inside, found = [], False, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "tk_column":
            inside = found = True
        if inside:
            if line.startswith("+"):
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
        if inside and words and words[0].lower() == ".ends":
            inside = False
    if not found or inside:
        raise CheckError(f"{netlist} holds no complete tk_column subcircuit")
    return lines


def rbl_variants(netlist):
    """Two copies of the extracted column with RBL as a port: whole, and
    without its rows. Returns their text, the number of access devices moved
    and the wire from RBL to nets other than the rows' (F)."""
    lines = column_subcircuit(netlist)
    header, body = lines[0].split(), lines[1:]
    whole, bare = [], []
    moved, shared = 0, 0.0
    for line in body:
        words = line.split()
        name = words[0].lower() if words else ""
        if name.startswith("x") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            drain, gate, source = words[1:4]
            if re.fullmatch(r"rwl\d+", gate, re.IGNORECASE) and "rbl" in (drain.lower(), source.lower()):
                words = [words[0]] + ["VDD" if node.lower() == "rbl" else node for node in words[1:4]] + words[4:]
                moved += 1
                bare.append(" ".join(words))
                whole.append(line)
                continue
        if name.startswith("c") and len(words) >= 4 and "rbl" in (words[1].lower(), words[2].lower()):
            other = words[2] if words[1].lower() == "rbl" else words[1]
            if ROW_NET.match(other):
                whole.append(line)
                continue
            shared += capacitance(words[3])
        whole.append(line)
        bare.append(line)
    if moved != DRAWN_ROWS:
        raise CheckError(f"found {moved} read-access devices on RBL in the extracted column, not {DRAWN_ROWS}")
    ports = " ".join(header[2:])
    text = "\n".join([f".subckt tk_column_rbl {ports} rbl"] + whole[:-1] + [".ends tk_column_rbl", "",
                      f".subckt tk_column_rbl_bare {ports} rbl"] + bare[:-1] + [".ends tk_column_rbl_bare"])
    return text, shared


def timer_variant():
    """tk_sense_timer with TRBL as a port."""
    text = (ROOT / "cells" / "tk_sense_timer.spice").read_text()
    opening = ".subckt tk_sense_timer TWL PCHB KB2 KB1 KB0 TSNS VDD VSS"
    if text.count(opening) != 1 or text.count(".ends tk_sense_timer") != 1:
        raise CheckError("tk_sense_timer's subcircuit line is not the one that model_check expects")
    return (text.replace(opening, ".subckt tk_sense_timer_trbl TWL PCHB KB2 KB1 KB0 TSNS VDD VSS TRBL")
            .replace(".ends tk_sense_timer", ".ends tk_sense_timer_trbl"))


def rbl_capacitance(header, netlist, folder, vdd, trip):
    variants, shared = rbl_variants(netlist)
    (folder / "column_rbl.spice").write_text(variants + "\n\n" + timer_variant())
    rows = " ".join(["0"] * 32)
    start, stop = RAMP
    states = " ".join(f"v(x{copy}.s{r})={level(r == ROW)} v(x{copy}.sb{r})={level(r != ROW)}"
                      for copy in ("whole", "bare") for r in range(16))
    deck = f"""* model_check RBL capacitance of the extracted column
.include {header}
.include {netlist}
.include column_rbl.spice

Vdd vdd 0 {{vdd}}
* Precharge and keeper off, sense and data latches closed, no write.
Vrbl_whole rbl_whole 0 pwl(0 {vdd} {ns(start)} {vdd} {ns(stop)} {trip:.6f} {ns(stop + 1e-9)} {trip:.6f})
Vrbl_bare rbl_bare 0 pwl(0 {vdd} {ns(start)} {vdd} {ns(stop)} {trip:.6f} {ns(stop + 1e-9)} {trip:.6f})
Vrbl_timer rbl_timer 0 pwl(0 {vdd} {ns(start)} {vdd} {ns(stop)} {trip:.6f} {ns(stop + 1e-9)} {trip:.6f})
XWHOLE {rows} vdd vdd vdd vdd 0 0 0 0 vdd q_whole vdd 0 rbl_whole tk_column_rbl
XBARE {rows} vdd vdd vdd vdd 0 0 0 0 vdd q_bare vdd 0 rbl_bare tk_column_rbl_bare
XTIMER 0 vdd vdd vdd vdd tsns vdd 0 rbl_timer tk_sense_timer_trbl
.ic {states}
* The charge is integrated from the source's current, so the step is held at 20 ps.
.option method=gear reltol=1e-3 klu

.control
tran 20p {ns(stop + 1e-9)} 0 20p
write rbl.raw i(vrbl_whole) i(vrbl_bare) i(vrbl_timer)
quit
.endc
.end
"""
    plot = simulate(folder, "rbl", deck).plot
    time = plot.trace("time")
    swing = vdd - trip
    figures = {}
    for copy in ("whole", "bare", "timer"):
        current = plot.trace(f"i(vrbl_{copy})")
        window = (time >= start) & (time <= stop + 0.5e-9)
        held = (time >= stop + 0.5e-9)
        leak = float(np.mean(current[held]))
        charge = float(np.trapezoid(current[window] - leak, time[window]))
        figures[copy] = charge / swing
    if not figures["whole"] > figures["bare"] > 0:
        raise CheckError(f"RBL capacitance {figures['whole']:.4g} F whole against {figures['bare']:.4g} F "
                         "without its rows")
    # The rows' share of the wire to supplies and bitlines follows the length
    # of the RBL track over the cells, from the keeper's contact row to the top.
    track = DRAWN_ROWS * CELL_HEIGHT - RBL_ROW
    per_row = (figures["whole"] - figures["bare"]) / DRAWN_ROWS + shared * CELL_HEIGHT / track
    return {"c_rbl": figures["whole"], "c_rbl_row": per_row,
            "c_rbl_fixed": figures["whole"] - DRAWN_ROWS * per_row,
            "c_trbl": figures["timer"], "timer_loads": figures["timer"] / figures["whole"]}


# PERIPHERY DELAYS
# tk_clock, tk_sense_timer and tk_decoder reading row 15 in every cycle with
# the loads of sixteen columns on each line. One of them is the extracted
# column with its RBL driven: low at a cell's mean slope, then held high, then
# low again, so that Q rises, falls and rises after LE.

def pwl_steps(initial, changes, edge=schedule.EDGE, ramp=None):
    """A level that moves at the given moments, falling over ramp seconds
    where one is given."""
    points, current = [f"0 {initial}"], initial
    for moment, target in changes:
        duration = ramp if (ramp and target == "0") else edge
        points += [f"{ns(moment)} {current}", f"{ns(moment + duration)} {target}"]
        current = target
    return "pwl(" + " ".join(points) + ")"


def reads_one(cycle):
    return cycle % 2 == 0


def periphery(header, netlist, folder, vdd, code, trip, ramp):
    rbl = [(schedule.rise(cycle) + 1e-9, "0" if reads_one(cycle) else f"{vdd}") for cycle in range(PERIPHERY_CYCLES)]
    others = range(1, 16)
    gates = "\n".join(f"XRG{c} rwl{ROW} pchb sense_le vdd column_read_gates" for c in others)
    nets = {f"{kind}wl{r}": f"{kind}wl" for r in range(16) for kind in "rw"}
    nets.update(pchb="pchb", sense_le="le", kb2="kb2", kb1="kb1", kb0="kb0")
    codes = "\n".join(f"Vcode{bit} code{bit} 0 {vdd if (code >> bit) & 1 else 0}\n"
                      f"XDK{bit} code{bit} kb{bit} vdd 0 tk_code_driver" for bit in range(3))
    address = "\n".join(f"XDA{bit} vdd ai{bit} vdd 0 tk_ctrl_driver" for bit in range(4))
    stop = schedule.rise(PERIPHERY_CYCLES) + 1e-9
    vectors = ["v(clk)", "v(twl)", "v(xclk.dwl)", f"v(rwl{ROW})", "v(xtim.trbl)", "v(sense_le)", "v(rbl)", "v(xcol.sns)", "v(q)"]
    deck = f"""* model_check periphery delays
.include {header}
.include {netlist}
.include column_rbl.spice
.include {ROOT}/cells/tk_decoder.spice
.include {ROOT}/cells/tk_clock.spice
.include {ROOT}/cells/tk_sense_timer.spice

Vdd vdd 0 {{vdd}}
{clock_source()}
Rclk clks clk 100

* READ OF ROW {ROW} IN EVERY CYCLE, KEEPER AT CODE {code}
Vrd rd 0 {{vdd}}
XDRD rd rdi vdd 0 tk_ctrl_driver
{address}
{codes}

* TIMING AND DECODE
{timing_and_decoder(write="0", search="0")}

* EXTRACTED COLUMN, RBL DRIVEN
Vrbl rbl 0 {pwl_steps(f'{vdd}', rbl, ramp=ramp)}
XCOL {bus('rwl', ROWS)}
+ {bus('wwl', ROWS)}
+ pchb kb2 kb1 kb0 sense_le 0 0 0 vdd q vdd 0 rbl tk_column_rbl
XLQ ql q vdd 0 sg13g2_inv_1

* OTHER COLUMNS AND THE REPLICA
{other_loads(gates, nets, ROW, len(others))}

{solver("periphery.raw", stop, vectors)}"""
    plot = simulate(folder, "periphery", deck).plot
    time = plot.trace("time")
    half, onset = vdd / 2, ONSET * vdd
    delays = {name: [] for name in ("t_wordline", "t_timer_wl", "t_dummy", "t_timer_le", "t_sense", "t_q_rise",
                                    "t_q_fall")}
    for cycle in range(1, PERIPHERY_CYCLES):
        edge, end = clock_fall(plot, cycle, vdd), schedule.rise(cycle + 1)

        def crossing(name, threshold, rising, start=edge, stop=end):
            return measure.first_crossing(time, plot.trace(name), threshold, rising, start, stop)

        delays["t_wordline"].append(crossing(f"rwl{ROW}", onset, True) - edge)
        delays["t_timer_wl"].append(crossing("twl", onset, True) - edge)
        delays["t_dummy"].append(crossing("xclk.dwl", onset, True) - edge)
        opens = crossing("sense_le", half, True)
        delays["t_timer_le"].append(opens - crossing("xtim.trbl", trip, False))
        one = reads_one(cycle)
        if one:
            start = schedule.rise(cycle) + 1e-9
            delays["t_sense"].append(crossing("xcol.sns", half, True, start, edge)
                                     - crossing("rbl", trip, False, start, edge))
        moves = crossing("q", half, one, opens)
        delays["t_q_rise" if one else "t_q_fall"].append(moves - opens)
    return {name: float(np.mean(values)) for name, values in delays.items()}


# COLUMN READ
# Two extracted columns of the array on the schematic decoder, clock and
# sense timer, as in column_read, with the controller's outputs and the
# keeper code from sources.

def column(header, netlist, folder, vdd, code):
    row = ROW
    states = []
    for index in (0, 1):
        for r in range(16):
            bit = (INITIAL[row] >> index) & 1 if r == row else 1 - ((INITIAL[row] >> index) & 1)
            states.append(f".ic v(xcol{index}.s{r})={level(bit)} v(xcol{index}.sb{r})={level(1 - bit)}")

    def moments(values, delay=schedule.INPUT_DELAY + BRIDGE_DELAY):
        return [(schedule.rise(cycle) + delay, "{vdd}" if value else "0") for cycle, value in values]

    reads = [(access.cycle, int(not access.write)) for access in ACCESSES]
    writes = [(access.cycle, int(access.write)) for access in ACCESSES]
    data = {bit: [(access.cycle, (access.data >> bit) & 1) for access in ACCESSES if access.write]
            for bit in (0, 1)}
    sources = [f"Vrd rd 0 {pwl_steps('0', moments(reads))}",
               f"Vwr wr 0 {pwl_steps('0', moments(writes))}"]
    for bit in (0, 1):
        initial = "{vdd}" if (INITIAL[row] >> bit) & 1 else "0"
        sources.append(f"Vwd{bit} wd{bit} 0 {pwl_steps(initial, moments(data[bit], schedule.INPUT_DELAY))}")
    codes = "\n".join(f"Vcode{bit} code{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}\n"
                      f"XDK{bit} code{bit} kb{bit} vdd 0 tk_code_driver" for bit in range(3))
    address = "\n".join(f"XDA{bit} {'vdd' if (row >> bit) & 1 else '0'} ai{bit} vdd 0 tk_ctrl_driver"
                        for bit in range(4))
    columns = two_columns()
    others = range(2, 16)
    gates = other_column_gates(row, others)
    nets = column_nets()
    stop = schedule.rise(ACCESSES[-1].cycle + 1) + 1.5e-9
    vectors = ["v(vdd)", "v(clk)", "v(rd)", "v(sense_le)", "v(q0)", "v(q1)", "v(pchb)",
               "v(xcol0.rbl)", "v(xcol1.rbl)", "v(xcol0.sns)", "v(xcol1.sns)", "v(xtim.trbl)", "v(twl)",
               f"v(rwl{row})"]
    deck = f"""* model_check column read at keeper code {code}
.include {header}
.include {netlist}
.include {ROOT}/cells/tk_decoder.spice
.include {ROOT}/cells/tk_clock.spice
.include {ROOT}/cells/tk_sense_timer.spice

Vdd vdd 0 {{vdd}}
{clock_source()}
Rclk clks clk 100

* HOST AND CONTROLLER
* The host's data moves {schedule.INPUT_DELAY * 1e9:g} ns after the rising edge, and read and
* write {BRIDGE_DELAY * 1e9:g} ns later, as the controller's bridges pass them; row {row} and
* the code are static.
{chr(10).join(sources)}

* DRIVERS
{address}
XDRD rd rdi vdd 0 tk_ctrl_driver
XDWR wr wri vdd 0 tk_ctrl_driver
XDWD0 wd0 wdi0 vdd 0 tk_ctrl_driver
XDWD1 wd1 wdi1 vdd 0 tk_ctrl_driver
{codes}

* TIMING, DECODE AND COLUMNS
{timing_and_decoder(search="0")}
{columns}

* OTHER COLUMNS AND THE REPLICA
{other_loads(gates, nets, row, len(others))}

* OUTPUT LOADS
XLQ0 ql0 q0 vdd 0 sg13g2_inv_1
XLQ1 ql1 q1 vdd 0 sg13g2_inv_1

* WORST-CASE DATA
{chr(10).join(states)}

{solver("column.raw", stop, vectors)}"""
    plot = simulate(folder, "column", deck).plot
    expected = schedule.expected_reads(ACCESSES, INITIAL)
    accesses, errors, missing = check_reads(plot, expected, (0, 1), vdd, "sense_le")
    if errors or missing:
        raise CheckError(f"the column read {errors} bits wrong and missed {missing} reads")
    return measure.worst_access(accesses)


# MODEL

PARAMETERS = {
    "C_RBL_FIXED": "c_rbl_fixed", "C_RBL_ROW": "c_rbl_row", "V_TRIP": "v_trip",
    "I_READ": "i_read", "I_LEAK": "i_leak", "TIMER_LOADS": "timer_loads",
    **{f"I_KEEP{code}": f"i_keep{code}" for code in range(1, 8)},
    "T_WORDLINE": "t_wordline", "T_TIMER_WL": "t_timer_wl", "T_DUMMY": "t_dummy", "T_TIMER_LE": "t_timer_le",
    "T_SENSE": "t_sense", "T_Q_RISE": "t_q_rise", "T_Q_FALL": "t_q_fall",
}
DELAYS = {"T_WORDLINE", "T_TIMER_WL", "T_DUMMY", "T_TIMER_LE", "T_SENSE", "T_Q_RISE", "T_Q_FALL"}


def overrides(figures, vdd, rows=DRAWN_ROWS):
    values = [f".ROWS({rows})", f".VDD({vdd!r})"]
    for parameter, name in PARAMETERS.items():
        if name in figures:
            scale = 1e9 if parameter in DELAYS else 1.0
            values.append(f".{parameter}({figures[name] * scale:.6e})")
    return ", ".join(values)


def run_model(folder, name, testbench):
    source = folder / f"{name}.sv"
    source.write_text(testbench)
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb", str(MODEL), str(source)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise CheckError(f"iverilog failed on {name}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"vvp failed on {name}, see {folder / (name + '.log')}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            values.setdefault(match.group(1), []).append(match.group(2))
    return values


def testbench_top(figures, vdd, rows):
    """Opening of a testbench module tb around the model, with its ports idle."""
    return f"""`timescale 1ns/1ps
module tb;
  logic clk = 1'b1, rd = 1'b0, wr = 1'b0, cal = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [2:0] code = 3'd0, trial = 3'd0;
  logic rep_q;
  logic [15:0] q;

  tk_macro_model #({overrides(figures, vdd, rows)}) dut (.*);
"""


def calibration_bench(figures, vdd, rows=DRAWN_ROWS, scale=1.0):
    """The controller's search on the model's replica: code after the first
    trial with no flip, 7 when that is 7 or every trial flips."""
    return f"""{testbench_top(figures, vdd, rows)}
  int first;

  initial begin
    dut.rep_leak_scale = {scale!r};
    first = 8;
    for (int k = 7; k >= 0; k--)
      if (!dut.replica_flips(k[2:0])) first = k;
    $display("code = %0d", (first >= 7) ? 7 : first + 1);
    $display("cal_fail = %0d", (first >= 7) ? 1 : 0);
  end
endmodule
"""


def read_bench(figures, vdd, code, rows=DRAWN_ROWS):
    """The column read's sequence on the model, with the same data. The host
    launches A and D, and the controller's RD and WR follow through the bridge."""
    steps = []
    for access in ACCESSES:
        launch = (schedule.rise(access.cycle) + schedule.INPUT_DELAY) * 1e9
        steps.append(f"    #({launch:.4f} - $realtime) a = 4'd{access.address}; d = 16'd{access.data};")
        steps.append(f"    #({launch + BRIDGE_DELAY * 1e9:.4f} - $realtime) rd = 1'b{int(not access.write)};"
                     f" wr = 1'b{int(access.write)};")
        steps.append(f"    #({schedule.rise(access.cycle + 1) * 1e9 - 0.01:.4f} - $realtime);")
        if not access.write:
            steps.append(f"    $display(\"access_ns = %.6f\", dut.access_ns);")
            steps.append(f"    $display(\"le_ns = %.6f\", dut.le_ns);")
            steps.append(f"    $display(\"droop_mv = %.6f\", dut.droop_mv);")
            steps.append(f"    $display(\"q = %b\", q[1:0]);")
    others = sum((1 - ((INITIAL[ROW] >> bit) & 1)) << bit for bit in (0, 1))
    return f"""{testbench_top(figures, vdd, rows)}
  initial begin
    #({(schedule.fall(0) - schedule.PERIOD / 2) * 1e9:.4f});
    forever #({schedule.PERIOD / 2 * 1e9:.4f}) clk = ~clk;
  end

  initial begin
    code = 3'd{code};
    for (int r = 0; r < {rows}; r++) dut.array[r] = 16'd{others};
    dut.array[{ROW}] = 16'd{INITIAL[ROW]};
{chr(10).join(steps)}
    $finish;
  end
endmodule
"""


def model_reads(folder, figures, vdd, code, rows=DRAWN_ROWS, name="model_read"):
    values = run_model(folder, name, read_bench(figures, vdd, code, rows))
    reads = schedule.expected_reads(ACCESSES, INITIAL)
    if len(values.get("q", [])) != len(reads) or len(values.get("access_ns", [])) != len(reads):
        raise CheckError(f"the model printed {len(values.get('q', []))} reads, not {len(reads)}")
    for (access, word), got in zip(reads, values["q"]):
        if got != f"{word & 0b11:02b}":
            raise CheckError(f"the model read {got} in cycle {access.cycle}, not {word & 0b11:02b}")
    return {name: [float(value) for value in series] for name, series in values.items() if name != "q"}


def model_code(folder, figures, vdd, rows=DRAWN_ROWS, scale=1.0, name="model_calibration"):
    values = run_model(folder, name, calibration_bench(figures, vdd, rows, scale))
    if len(values.get("code", [])) != 1:
        raise CheckError("the model's calibration printed no code")
    return int(values["code"][0]), int(values["cal_fail"][0])


def parameters(header, netlist, folder, vdd):
    """Every block figure of the model at this corner, and the committed code."""
    figures = block_currents(header, netlist, folder, vdd)
    figures.update(rbl_capacitance(header, netlist, folder, vdd, figures["v_trip"]))
    code, _ = model_code(folder, figures, vdd)
    net = figures["i_read"] - figures[f"i_keep{code}"]
    if net <= 0:
        raise CheckError(f"the keeper at code {code} holds the read stack")
    ramp = figures["c_rbl"] * vdd / net
    figures.update(periphery(header, netlist, folder, vdd, code, figures["v_trip"], ramp))
    return figures, code


UNITS = {"timer_loads": ("", 1.0), "c_": ("ff", 1e15), "i_read": ("ua", 1e6), "i_keep": ("ua", 1e6),
         "i_leak": ("pa", 1e12), "v_": ("mv", 1e3), "t_": ("ns", 1e9)}


def scaled(name, value):
    for prefix, (unit, factor) in UNITS.items():
        if name.startswith(prefix):
            return (f"{name}_{unit}" if unit else name), value * factor
    raise CheckError(f"no unit for {name}")


def main():
    header, netlist, folder, vdd = command.environment("model_check")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures, code = parameters(header, netlist, folder, vdd)
        model = model_reads(folder, figures, vdd, code)
        column_access = column(header, netlist, folder, vdd, code)
    except (CheckError, measure.MeasurementError, raw.RawFileError) as error:
        raise SystemExit(f"model_check: {error}")

    model_access = measure.worst_access([value * 1e-9 for value in model["access_ns"]])
    report("access_error_pct", 100 * abs(model_access - column_access) / column_access)
    report("model_access_ns", model_access * 1e9)
    report("column_access_ns", column_access * 1e9)
    report("model_le_ns", max(model["le_ns"]))
    report("code", code)
    for name, value in figures.items():
        report(*scaled(name, value))


if __name__ == "__main__":
    main()
