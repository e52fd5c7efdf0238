"""Gate-level testbench of the routed tk_ctrl at the macro_power workload."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tomkeep import schedule  # noqa: E402
from decks import pin_values  # noqa: E402

# The replica never flips at 16 rows, so the search commits code 1 at the
# fifth rising edge, two after the synchroniser has released it.
EXPECTED_CODE = 1
COMMIT_EDGE = 5


def ns(seconds):
    return f"{seconds * 1e9:.3f}"


def input_events(accesses):
    """(time, assignment) for every input change, at the falling edge ahead
    of the rising edge that registers it, as in the benches' sources."""
    events = [(schedule.rise(schedule.RESET_RELEASE_CYCLE) - schedule.SETUP, "rst_n = 1'b1;")]
    for name, values in pin_values(accesses).items():
        current = 0
        for cycle in sorted(values):
            if values[cycle] != current:
                current = values[cycle]
                port = name if name in ("ce", "we") else f"{name[0]}[{name[1:]}]"
                events.append((schedule.rise(cycle) - schedule.SETUP, f"{port} = 1'b{current};"))
    return sorted(events)


def checks(accesses):
    """Outputs in the high half after the commit and after each access's
    registering edge."""
    lines = [(schedule.rise(COMMIT_EDGE - 1) + schedule.PERIOD / 4, ["ready !== 1'b0"]),
             (schedule.rise(COMMIT_EDGE) + schedule.PERIOD / 4, ["ready !== 1'b1", f"code !== 3'd{EXPECTED_CODE}"])]
    data = None
    for access in accesses:
        if access.write:
            data = access.data
        expected = [f"row_a !== 4'd{access.address}", f"rd !== 1'b{int(not access.write)}",
                    f"wr !== 1'b{int(access.write)}", "ready !== 1'b1", "cal_fail !== 1'b0",
                    f"code !== 3'd{EXPECTED_CODE}"]
        if data is not None:
            expected.append(f"wd !== 16'h{data:04x}")
        lines.append((schedule.rise(access.cycle) + schedule.PERIOD / 4, expected))
    return lines


def check_count():
    return len(checks(schedule.macro_power()))


def testbench(vcd):
    accesses = schedule.macro_power()
    start, stop = schedule.power_window()
    # The window opens and closes 1 ps ahead of a rising edge, so that it
    # holds exactly the edges of its cycles and what they move.
    start -= 1e-12
    stop -= 1e-12
    events = input_events(accesses)
    events += [(time, f"check({' || '.join(expected)});") for time, expected in checks(accesses)]
    events += [(start, f'$dumpfile("{vcd}"); $dumpvars(0, tb.dut);'), (stop, "$dumpflush; finish_run;")]
    body = "\n".join(f"    #({ns(time)} - $realtime) {line}" for time, line in sorted(events, key=lambda e: e[0]))
    return f"""`timescale 1ns/1ps
module tb;
  reg clk = 1'b1, rst_n = 1'b0, recal = 1'b0, ce = 1'b0, we = 1'b0, rep_q = 1'b0;
  reg [3:0] a = 4'd0;
  reg [15:0] d = 16'd0;
  wire [3:0] row_a;
  wire [15:0] wd;
  wire [2:0] code, trial;
  wire rd, wr, ready, cal_fail;
  integer checked = 0;
  integer errors = 0;
  integer unknown = 0;

  tk_ctrl dut (.clk(clk), .rst_n(rst_n), .recal(recal), .ce(ce), .we(we), .a(a), .d(d), .rep_q(rep_q),
               .row_a(row_a), .rd(rd), .wr(wr), .wd(wd), .code(code), .trial(trial), .ready(ready),
               .cal_fail(cal_fail));

  // The clock starts high, as in the benches.
  initial begin
    #({ns(schedule.fall(0))}) clk = 1'b0;
    forever #({ns(schedule.PERIOD / 2)}) clk = ~clk;
  end

  task check(input bad);
    begin
      checked = checked + 1;
      if (^{{row_a, rd, wr, wd, code, trial, ready, cal_fail}} === 1'bx) unknown = unknown + 1;
      else if (bad) begin
        errors = errors + 1;
        $display("mismatch at %0t: row_a %h rd %b wr %b wd %h code %d ready %b cal_fail %b",
                 $time, row_a, rd, wr, wd, code, ready, cal_fail);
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
