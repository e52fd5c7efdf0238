"""Gate-level testbench of the routed tk_ctrl at the macro_power workload."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tomkeep import schedule  # noqa: E402
from decks import pin_values  # noqa: E402

# SEARCH
# The replica never flips at 16 rows, so the search starts at edge 3, once
# the synchroniser has released it, judges trial 0 at edge 4 with trial 1
# applied speculatively, and commits code 1 at edge 5.
SEARCH_START_EDGE = 3
COMMIT_EDGE = 5
EXPECTED_CODE = 1
EXPECTED_TRIAL = 1

CHECK_OFFSET = schedule.PERIOD / 4   # after the falling edge, in the low half


def ns(seconds):
    return f"{seconds * 1e9:.3f}"


def host_levels(accesses):
    """CE and WE as the host holds them in each cycle, from edge 0 to the
    last access."""
    pins = pin_values(accesses)
    levels = []
    current = {"ce": 0, "we": 0}
    for cycle in range(accesses[-1].cycle + 1):
        for name in current:
            current[name] = pins[name].get(cycle, current[name])
        levels.append((current["ce"], current["we"]))
    return levels


def input_events(accesses):
    """(time, assignment) for every input change, INPUT_DELAY after the
    rising edge that launches it, as in the benches' sources."""
    launch = schedule.INPUT_DELAY
    events = [(schedule.rise(schedule.RESET_RELEASE_CYCLE) + launch, "rst_n = 1'b1;")]
    previous = (0, 0)
    for cycle, (ce, we) in enumerate(host_levels(accesses)):
        if ce != previous[0]:
            events.append((schedule.rise(cycle) + launch, f"ce = 1'b{ce};"))
        if we != previous[1]:
            events.append((schedule.rise(cycle) + launch, f"we = 1'b{we};"))
        previous = (ce, we)
    return events


def expected(cycle, ce, we):
    """Outputs in the low half of a cycle."""
    ready = int(cycle >= COMMIT_EDGE)
    busy = int(SEARCH_START_EDGE <= cycle < COMMIT_EDGE)
    values = {"rd": ce & (1 - we) & ready, "wr": ce & we & ready, "cal": busy, "ready": ready,
              "cal_fail": 0}
    if cycle >= COMMIT_EDGE:
        values["code"] = EXPECTED_CODE
        values["trial"] = EXPECTED_TRIAL
    return values


def checks(accesses):
    """(time, expected outputs) in the low half of every cycle after the reset."""
    lines = []
    for cycle, (ce, we) in enumerate(host_levels(accesses)):
        if cycle > schedule.RESET_RELEASE_CYCLE:
            lines.append((schedule.fall(cycle) + CHECK_OFFSET, expected(cycle, ce, we)))
    return lines


def check_count():
    return len(checks(schedule.macro_power()))


def condition(values):
    width = {"code": 3, "trial": 3}
    terms = [f"{name} !== {width.get(name, 1)}'d{value}" for name, value in values.items()]
    return " || ".join(terms)


def testbench(vcd):
    accesses = schedule.macro_power()
    start, stop = schedule.power_window()
    # The window opens and closes 1 ps ahead of a rising edge, so that it
    # holds exactly the edges of its cycles and what they move.
    start -= 1e-12
    stop -= 1e-12
    events = input_events(accesses)
    events += [(time, f"check({condition(values)});") for time, values in checks(accesses)]
    events += [(start, f'$dumpfile("{vcd}"); $dumpvars(0, tb.dut);'), (stop, "$dumpflush; finish_run;")]
    body = "\n".join(f"    #({ns(time)} - $realtime) {line}" for time, line in sorted(events, key=lambda e: e[0]))
    return f"""`timescale 1ns/1ps
module tb;
  reg clk = 1'b1, rst_n = 1'b0, recal = 1'b0, ce = 1'b0, we = 1'b0, rep_q = 1'b0;
  wire [2:0] code, trial;
  wire rd, wr, cal, ready, cal_fail;
  integer checked = 0;
  integer errors = 0;
  integer unknown = 0;

  tk_ctrl dut (.clk(clk), .rst_n(rst_n), .recal(recal), .ce(ce), .we(we), .rep_q(rep_q),
               .rd(rd), .wr(wr), .cal(cal), .code(code), .trial(trial), .ready(ready),
               .cal_fail(cal_fail));

  // The clock starts high, as in the benches.
  initial begin
    #({ns(schedule.fall(0))}) clk = 1'b0;
    forever #({ns(schedule.PERIOD / 2)}) clk = ~clk;
  end

  task check(input bad);
    begin
      checked = checked + 1;
      if (^{{rd, wr, cal, code, trial, ready, cal_fail}} === 1'bx) unknown = unknown + 1;
      else if (bad) begin
        errors = errors + 1;
        $display("mismatch at %0t: ce %b we %b rd %b wr %b cal %b code %d trial %d ready %b cal_fail %b",
                 $time, ce, we, rd, wr, cal, code, trial, ready, cal_fail);
      end
    end
  endtask

  task finish_run;
    begin
      $display("gate_level_checks = %0d", checked);
      $display("gate_level_errors = %0d", errors);
      $display("gate_level_unknown = %0d", unknown);
      $finish;
    end
  endtask

  initial begin
{body}
  end
endmodule
"""


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: stimulus.py VCD")
    print(testbench(argv[1]), end="")


if __name__ == "__main__":
    main(sys.argv)
