"""Setup of the host's inputs to the falling edge.

One input group (A, WE or CE) moves toward the falling edge in a write of
the data opposite to the last write into a new word, while an old word holds
the opposite, on two columns of the array with the other fourteen's gates.
D moves on the whole macro, all sixteen bits at once, in two writes: zeros to
ones over a word of zeros, then ones to zeros over a word of ones. The words
are read back, and every wordline that the access does not select is
watched. With TOMKEEP_PIN_BISECT set to a number of steps, the bench finds
each group's smallest passing setup instead (make pin-setup).
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tomkeep import command, measure, schedule  # noqa: E402
from tomkeep.post import calibration_errors, check_cosim, check_reads, clock_fall, report  # noqa: E402
from decks import (COLUMN_OUTPUT_LOADS, clock_source, column_drivers, column_nets, control, controller,  # noqa: E402
                   gate_loads, includes, level, macro_deck, macro_vectors, mos, ns, pin_values, pwl, static_loads,
                   timing_and_decoder, two_columns, wire_loads)

GROUPS = {"a": [f"a{bit}" for bit in range(4)], "d": [f"d{bit}" for bit in range(16)], "we": ["we"], "ce": ["ce"]}

# DATASHEET SETUP
# ns from an input's edge to the falling clock edge, both at 50% at their
# sources, as the datasheet gives them: the smallest passing setup that make
# pin-setup found, plus 0.1 ns, rounded up to 0.05 ns. CE and WE also carry
# the routed controller's whole CE and WE to RD and WR delay from the flow
# bench (0.287 ns at slow with the 1.0 V derate, 0.119 ns at fast), although
# the bench's bridge already takes 0.13 ns of it. A, WE and CE have a setup at
# slow and fast. D has one setup for every corner, set by fast, where it
# needs most (-0.174 ns against -0.243 at typical and -0.312 to -0.426 at the
# 1.0 V corners): it may move a little after the falling edge, since the
# data latch closes only as WCK falls with PCHB's rise. CI probes D at fast,
# where its need comes closest to the setup, and at slow with the others.
D_SETUP_NS = -0.05
SETUP_NS = {
    "slow_1p00V_m20C": {"a": 0.1, "d": D_SETUP_NS, "we": 1.35, "ce": 1.3},
    "fast_1p32V_85C": {"a": 0.15, "d": D_SETUP_NS, "we": 0.65, "ce": 0.65},
}

OLD_ROW, NEW_ROW = 5, 10          # every address bit moves between them
OLD_DATA, NEW_DATA = 0b01, 0b10   # bits 0 and 1, the two columns of the bench
PROBE_CYCLE = schedule.FIRST_ACCESS_CYCLE + 4
WATCH_FROM = 2.5e-9               # after a rising edge, when the last cycle's wordline has fallen
BISECT_LOW = -1.0e-9              # an input this long after the falling edge is not sampled
BISECT_HIGH = schedule.PERIOD / 2 - schedule.INPUT_DELAY


def accesses():
    """Both words written, the old one read, an idle cycle, then the probed
    write of the opposite data and a read of each word."""
    first = schedule.FIRST_ACCESS_CYCLE
    sequence = [schedule.Access(first, True, NEW_ROW, OLD_DATA),
                schedule.Access(first + 1, True, OLD_ROW, OLD_DATA),
                schedule.Access(first + 2, False, OLD_ROW),
                schedule.Access(PROBE_CYCLE, True, NEW_ROW, NEW_DATA),
                schedule.Access(PROBE_CYCLE + 1, False, NEW_ROW),
                schedule.Access(PROBE_CYCLE + 2, False, OLD_ROW)]
    return sequence


def source(name, values, late=None):
    """PWL of one host pin. In the probe cycle a late pin moves `late`
    seconds before the falling edge, otherwise INPUT_DELAY after the rising edge."""
    moves = pwl(values, 0, late=None if late is None else {PROBE_CYCLE: late})
    return f"V{name} {name}s 0 {moves}\nR{name} {name}s {name} 100"


def deck(header, netlist, image, group, setup, raw):
    sequence = accesses()
    pins = pin_values(sequence)
    late = set(GROUPS[group])
    sources = [source(name, values, setup if name in late else None)
               for name, values in pins.items() if name in ("ce", "we", "a0", "a1", "a2", "a3", "d0", "d1")]
    release = schedule.rise(schedule.RESET_RELEASE_CYCLE) + schedule.INPUT_DELAY
    stop = schedule.rise(schedule.last_cycle(sequence)) + schedule.PERIOD / 2
    states = [f".ic v(xcol{column}.s{r})={level(1 - column)} v(xcol{column}.sb{r})={level(column)}"
              for column in (0, 1) for r in range(16)]
    others = range(2, 16)
    loads = "\n".join(f"XRG{c} rwl{OLD_ROW} pchb sense_le vdd column_read_gates\n"
                      f"XWG{c} wwl{OLD_ROW} wen wck wckb vdd column_write_gates\n"
                      f"XNG{c} rwl{NEW_ROW} wwl{NEW_ROW} vdd row_gates" for c in others)
    nets = column_nets()
    columns = two_columns()
    vectors = ["v(vdd)", "v(clk)", "v(sense_le)", "v(ready)", "v(cal_fail)", "v(rd)", "v(wr)", "v(q0)", "v(q1)"]
    vectors += [f"v({kind}wl{r})" for kind in "rw" for r in range(16)]
    return f"""* pin_timing, {group.upper()} {setup * 1e9:.4g} ns before the falling edge
.include {header}
.include {netlist}
{includes("tk_decoder", "tk_clock", "tk_sense_timer", "tk_replica", root=ROOT)}

Vdd vdd 0 {{vdd}}

{controller(image)}

* DRIVERS
{column_drivers()}

* TIMING, DECODE, COLUMNS AND REPLICA
{timing_and_decoder()}
{columns}
XREP 0 pchb tkb2 tkb1 tkb0 le_rep rep_q vdd 0 tk_replica

* OTHER COLUMNS
* Rows {OLD_ROW} and {NEW_ROW} switch and carry the fourteen columns' gates one by
* one; the other rows and the keeper code lines carry them lumped.
{gate_loads()}

.subckt row_gates RWL WWL vdd
{mos("RA", "0", "RWL", "0", "nmos", 0.3)}
{mos("GA", "0", "WWL", "0", "nmos", 0.15)}
{mos("GB", "vdd", "WWL", "vdd", "nmos", 0.15)}
.ends row_gates
{loads}
{static_loads(len(others), [r for r in range(16) if r not in (OLD_ROW, NEW_ROW)])}

* WIRE ESTIMATES
{wire_loads(len(others), nets)}

* OUTPUT LOADS
{COLUMN_OUTPUT_LOADS}

* DATA
* Column 0 holds ones and column 1 zeros until the writes.
{chr(10).join(states)}

* CLOCK AND INPUTS
* 100 ps edges through 100 ohm; the clock starts high.
{clock_source()}
Rclk clks clk 100
Vrst_n rst_ns 0 pwl(0 0 {ns(release)} 0 {ns(release + schedule.EDGE)} {{vdd}})
Rrst_n rst_ns rst_n 100
Vrecal recal 0 0
{chr(10).join(sources)}

{control(raw, stop, vectors)}"""


# D ON THE WHOLE MACRO
# Every column's data latch and bitline drivers hang on WCK, WCKB and WEN, and
# sixteen latches flipping at once couple into WCK and move the moment at
# which the latches close, so D is probed through all sixteen extracted
# columns rather than two with the others' gates lumped.
# The race is decided by the moment WCK falls, which trtol 10 puts 50 ps late
# at slow; at trtol 1 it is within 5 ps of reltol 1e-4 with a 20 ps step.
WORD = 0xFFFF
D_TRTOL = 1
D_PROBE_CYCLES = (schedule.FIRST_ACCESS_CYCLE + 2, schedule.FIRST_ACCESS_CYCLE + 4)
MACRO_CELLS = ("tk_decoder", "tk_clock", "tk_sense_timer", "tk_array", "tk_replica", "tk_macro")


def macro_accesses():
    """Ones into the old word and zeros into the new, then the two probed
    writes, each over a word and a data latch that hold its opposite, each
    read back: zeros to ones into the new word, ones to zeros into the old."""
    first = schedule.FIRST_ACCESS_CYCLE
    return [schedule.Access(first, True, OLD_ROW, WORD),
            schedule.Access(first + 1, True, NEW_ROW, 0),
            schedule.Access(D_PROBE_CYCLES[0], True, NEW_ROW, WORD),
            schedule.Access(first + 3, False, NEW_ROW),
            schedule.Access(D_PROBE_CYCLES[1], True, OLD_ROW, 0),
            schedule.Access(first + 5, False, OLD_ROW)]


def macro_probe_deck(header, netlist, image, setup, raw):
    opening = f".include {header}\n.include {netlist}\n{includes(*MACRO_CELLS, root=ROOT)}"
    late = {pin: {cycle: setup for cycle in D_PROBE_CYCLES} for pin in GROUPS["d"]}
    return macro_deck(f"* pin_timing, D {setup * 1e9:.4g} ns before the falling edge, whole macro",
                      macro_accesses(), raw, macro_vectors() + ["v(xmacro.wck)"], opening=opening, image=image,
                      late=late, trtol=D_TRTOL)


def wordline_faults(plot, vdd, sequence, prefix=""):
    """Cycles in which a wordline that the access does not select rises
    above 10% of vdd, from WATCH_FROM after the rising edge to the next one."""
    time = plot.trace("time")
    selected = {access.cycle: ("w" if access.write else "r", access.address) for access in sequence}
    faults = []
    for cycle in range(sequence[0].cycle, schedule.last_cycle(sequence)):
        start, end = schedule.rise(cycle) + WATCH_FROM, schedule.rise(cycle + 1)
        for kind in "rw":
            for row in range(16):
                if selected.get(cycle) == (kind, row):
                    continue
                _, values = measure.window(time, plot.trace(f"{prefix}{kind}wl{row}"), start, end)
                if values.max() > measure.RAIL_BAND * vdd:
                    faults.append(f"cycle {cycle}: {kind.upper()}WL{row} reaches {values.max():.3g} V")
    return faults


def probe(header, netlist, folder, image, group, setup):
    """Failures and the slowest read of one probe."""
    name = f"{group}_{'m' if setup < 0 else ''}{abs(setup) * 1e12:.0f}ps"
    if group == "d":
        text, sequence, bits, prefix = (macro_probe_deck(header, netlist, image, setup, f"{name}.raw"),
                                        macro_accesses(), range(16), "xmacro.")
    else:
        text, sequence, bits, prefix = deck(header, netlist, image, group, setup, f"{name}.raw"), accesses(), (0, 1), ""
    try:
        result, log = command.simulate(folder, name, text)
    except command.SimulationError as error:
        raise SystemExit(f"pin_timing: {error}")
    check_cosim(log)
    plot = result.plot
    vdd = plot.trace("vdd")[0]
    reads = schedule.expected_reads(sequence)
    times, bit_errors, missing = check_reads(plot, reads, bits, vdd, f"{prefix}sense_le")
    faults = wordline_faults(plot, vdd, sequence, prefix)
    if group == "d":
        for cycle in D_PROBE_CYCLES:
            edge = clock_fall(plot, cycle, vdd)
            close = measure.first_crossing(plot.trace("time"), plot.trace("xmacro.wck"), vdd / 2, False,
                                           edge, schedule.rise(cycle + 1))
            print(f"{name}: cycle {cycle}: WCK falls {(close - edge) * 1e9:.3f} ns after CLK", file=sys.stderr)
    for fault in faults:
        print(f"{name}: {fault}", file=sys.stderr)
    failures = bit_errors + missing + calibration_errors(plot, vdd) + len(faults)
    print(f"{name}: {bit_errors} bits wrong or unsettled, {missing} reads missing, "
          f"{len(faults)} wordline faults", file=sys.stderr)
    return failures, (measure.worst_access(times) if times else None)


def bisect(header, netlist, folder, image, group, steps):
    """Smallest setup that passes, to within (BISECT_HIGH - BISECT_LOW) / 2^steps,
    with the failures and slowest read of the probe there."""
    low, high = BISECT_LOW, BISECT_HIGH
    passing = probe(header, netlist, folder, image, group, high)
    if passing[0]:
        raise SystemExit(f"pin_timing: {group.upper()} fails even at the benches' own timing")
    result = probe(header, netlist, folder, image, group, low)
    if not result[0]:
        return (low,) + result
    for _ in range(steps):
        middle = (low + high) / 2
        result = probe(header, netlist, folder, image, group, middle)
        if result[0]:
            low = middle
        else:
            high, passing = middle, result
    return (high,) + passing


def main():
    header, netlist, folder, vdd = command.environment("pin_timing")
    folder.mkdir(parents=True, exist_ok=True)
    image = command.copy_image(folder, "pin_timing")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    steps = os.environ.get("TOMKEEP_PIN_BISECT")
    if steps:
        # D is bisected at every corner, A, WE and CE where they have a setup.
        groups = list(SETUP_NS.get(corner, {"d": D_SETUP_NS}))
        jobs = int(os.environ.get("TOMKEEP_PIN_JOBS", "1"))
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            found = dict(zip(groups, pool.map(lambda group: bisect(header, netlist, folder, image, group, int(steps)),
                                              groups)))
        for group, (setup, _, _) in found.items():
            report(f"setup_{group}_ns", setup * 1e9)
        # At the setups found, as the rows read them.
        report("failures", sum(failures for _, failures, _ in found.values()))
        report("q_settle_ns", measure.worst_access([settle for _, _, settle in found.values()]) * 1e9)
        return

    if corner not in SETUP_NS:
        raise SystemExit(f"pin_timing: no setup is probed at the corner {corner!r}")
    failures, settles = 0, []
    for group, setup in SETUP_NS[corner].items():
        count, settle = probe(header, netlist, folder, image, group, setup * 1e-9)
        failures += count
        if settle is not None:
            settles.append(settle)
    report("failures", failures)
    report("q_settle_ns", measure.worst_access(settles) * 1e9)


if __name__ == "__main__":
    main()
