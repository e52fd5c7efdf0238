"""Replica calibration against an open-loop sweep of the keeper code.

At three REP_WL levels (flip at no code, at some codes, at every code) the
replica is first run open loop over the eight codes, which gives the code
that the controller should commit, and then closed loop with tk_ctrl
through d_cosim from reset. The middle level is found by bisection on the
open-loop result, since the leakage that it needs moves with the corner.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tomkeep import command, measure, schedule  # noqa: E402
from tomkeep.post import check_cosim, logic_level, report  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from decks import clock_source, control, controller, ns  # noqa: E402

OPEN_CYCLES = 9           # code k is applied in cycle k, cycle 8 closes the sweep
CLOSED_CYCLES = 16
BISECTION_STEPS = 12
EDGE_STEPS = 5
# No access runs: RECAL, CE and WE are tied low.
CLOSED_INPUTS = "clk rst_n 0 0 0 rep_q"
SAMPLE_LEAD = 100e-12     # open-loop sample ahead of the falling edge at which tk_ctrl registers REP_Q


def clock_and_replica(header, netlist, rep_wl):
    return f"""* replica calibration bench
.include {header}
.include {netlist}
.include {ROOT}/cells/tk_replica.spice
.include {ROOT}/cells/tk_clock.spice

Vdd vdd 0 {{vdd}}
{clock_source()}
Rclk clks clk 100
Vrep_wl rep_wls 0 {rep_wl:.6f}
Rrep_wl rep_wls rep_wl 1k

* No access runs, so the read and write enables stay low; CAL opens the
* replica's latch in every low half of a search.
XCLK clk 0 0 cali pchb rd_ph wr_ph sense_le le_rep twl 0 wen wck wckb vdd 0 tk_clock
XDCAL cal cali vdd 0 tk_ctrl_driver
XREP rep_wl pchb tkb2 tkb1 tkb0 le_rep rep_q vdd 0 tk_replica
XDT0 trial0 tkb0 vdd 0 tk_code_driver
XDT1 trial1 tkb1 vdd 0 tk_code_driver
XDT2 trial2 tkb2 vdd 0 tk_code_driver
XLREP repl rep_q vdd 0 sg13g2_inv_1
"""


def code_sources():
    """Trial bits stepping through the codes, 0.13 ns after each rising edge, as the controller would."""
    lines = []
    for bit in range(3):
        points = ["0 0"]
        current = 0
        for code in range(8):
            value = (code >> bit) & 1
            if value != current:
                start = schedule.rise(code) + 0.13e-9
                points += [f"{ns(start)} {'{vdd}' if current else 0}",
                           f"{ns(start + 20e-12)} {'{vdd}' if value else 0}"]
                current = value
        lines += [f"Vtrial{bit} trials{bit} 0 pwl({' '.join(points)})", f"Rtrial{bit} trials{bit} trial{bit} 100"]
    return "\n".join(lines)


def simulate(folder, name, deck):
    try:
        result, log = command.simulate(folder, name, deck)
    except command.SimulationError as error:
        raise SystemExit(f"replica_cal: {error}")
    check_cosim(log)
    return result.plot


def open_loop(header, netlist, folder, rep_wl, vdd, tag, undecided_ok=False):
    """Flip (1) or not (0) for each code, sampled as tk_ctrl registers it:
    just before the falling edge after the replica latch has closed.

    With undecided_ok, a REP_Q still between the logic levels gives None
    instead of failing: the search below probes levels that can leave the
    replica's bitline at the sense trip as the latch closes, and the latch
    may then still be resolving at the sample.
    """
    deck = clock_and_replica(header, netlist, rep_wl) + code_sources() + """
* The sweep runs as a search would, with CAL high throughout.
Vcal cals 0 {vdd}
Rcal cals cal 100

""" + control(
        f"open_{tag}.raw", schedule.rise(OPEN_CYCLES), ["v(rep_q)"])
    plot = simulate(folder, f"open_{tag}", deck)
    flips = []
    for code in range(8):
        try:
            flips.append(logic_level(plot, "rep_q", schedule.fall(code + 1) - SAMPLE_LEAD, vdd))
        except measure.MeasurementError:
            if not undecided_ok:
                raise
            flips.append(None)
    return flips


def closed_loop(header, netlist, folder, rep_wl, vdd, tag):
    release = schedule.rise(schedule.RESET_RELEASE_CYCLE) + schedule.INPUT_DELAY
    deck = clock_and_replica(header, netlist, rep_wl) + f"""
.include {ROOT}/benches/lib/tk_ctrl_bridge.spice
{controller(f"./{command.IMAGE}", CLOSED_INPUTS)}
Vrst_n rst_ns 0 pwl(0 0 {ns(release)} 0 {ns(release + schedule.EDGE)} {{vdd}})
Rrst_n rst_ns rst_n 100

""" + control(f"closed_{tag}.raw", schedule.rise(CLOSED_CYCLES),
              ["v(rep_q)", "v(code0)", "v(code1)", "v(code2)", "v(ready)", "v(cal_fail)"])
    plot = simulate(folder, f"closed_{tag}", deck)
    end = schedule.rise(CLOSED_CYCLES) - 1e-9
    if not logic_level(plot, "ready", end, vdd):
        return None, None
    code = sum(logic_level(plot, f"code{bit}", end, vdd) << bit for bit in range(3))
    return code, logic_level(plot, "cal_fail", end, vdd)


def first_no_flip(flips):
    """First code with no flip, 8 if every code flips, None if undecided before it."""
    for code, flip in enumerate(flips):
        if flip is None:
            return None
        if not flip:
            return code
    return 8


def middle_level(header, netlist, folder, vdd):
    """A REP_WL level in the middle of the range over which the first code
    with no flip stays at one value between 2 and 5.

    A level near the edge of that range leaves the replica's last flip a few
    millivolts from the sense trip at the end of the window, where the open
    and closed loops can fairly disagree, so both edges are found and the
    midpoint is used. A probe whose REP_Q is still undecided lies on an edge:
    in the bisection it counts as below the range while the undecided code is
    under 5 (the first code with no flip there is that code or the next),
    and in the edge search it counts as outside.
    """
    def first_at(level, tag):
        flips = open_loop(header, netlist, folder, level, vdd, tag, undecided_ok=True)
        return first_no_flip(flips), flips

    low, high = 0.0, vdd
    for step in range(BISECTION_STEPS):
        level = (low + high) / 2
        first, flips = first_at(level, f"search{step}")
        if first is None:
            if flips.index(None) < 5:
                low = level
            else:
                high = level
            continue
        if 2 <= first <= 5:
            break
        if first < 2:
            low = level
        else:
            high = level
    else:
        raise SystemExit(f"replica_cal: no REP_WL level between 0 and {vdd} V stops the flips at codes 2 to 5")

    target = first
    edges = []
    for name, outside in (("lower", low), ("upper", high)):
        inside = level
        for step in range(EDGE_STEPS):
            probe = (outside + inside) / 2
            if first_at(probe, f"{name}{step}")[0] == target:
                inside = probe
            else:
                outside = probe
        edges.append(inside)
    middle = sum(edges) / 2
    first, flips = first_at(middle, "middle")
    if first != target:
        raise SystemExit(f"replica_cal: the first code with no flip is {first} at {middle:.4f} V, "
                         f"between levels that gave {target}")
    if None in flips:
        raise SystemExit(f"replica_cal: REP_Q is undecided at {middle:.4f} V, flips {flips}")
    return middle, flips


def main():
    header, netlist, folder, vdd = command.environment("replica_cal")
    folder.mkdir(parents=True, exist_ok=True)
    command.copy_image(folder, "replica_cal")
    none = open_loop(header, netlist, folder, 0.0, vdd, "none")
    every = open_loop(header, netlist, folder, vdd, vdd, "all")
    if any(none) or not all(every):
        raise SystemExit(f"replica_cal: REP_WL at 0 flips at {none} and at VDD at {every}, "
                         "not at no code and at every code")
    level, some = middle_level(header, netlist, folder, vdd)
    levels = [("none", 0.0, none), ("some", level, some), ("all", vdd, every)]

    code_error = calfail_error = 0
    for tag, rep_wl, flips in levels:
        want_code, want_fail, disorder = measure.expected_code(flips)
        code, fail = closed_loop(header, netlist, folder, rep_wl, vdd, tag)
        print(f"{tag}: REP_WL {rep_wl:.4f} V, flips {flips}, expected code {want_code} "
              f"cal_fail {want_fail}, flips above a hold {disorder}, committed {code} cal_fail {fail}",
              file=sys.stderr)
        code_error += disorder
        if code is None:
            code_error += 8
            calfail_error += 1
            continue
        code_error += abs(code - want_code)
        calfail_error += abs(fail - want_fail)
        report(f"code_{tag}", code)
        report(f"rep_wl_{tag}_mv", rep_wl * 1e3)

    report("code_error", code_error)
    report("calfail_error", calfail_error)


if __name__ == "__main__":
    main()
