"""Clock energy of one sg13g2_dfrbpq_1 with steady data: ngspice on the kit's netlist against OpenSTA on two Liberty files."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(FLOW))

import kit  # noqa: E402
from supply import ChargeError, charge  # noqa: E402
from tomkeep import command, raw  # noqa: E402

CELL = "sg13g2_dfrbpq_1"
VDD = 1.2
TEMP = 25
PERIOD = 10e-9
FIRST_RISE = 5e-9
SLEW = 0.1e-9          # 20% to 80%, as the Liberty measures it
RAMP = SLEW / 0.6      # 0% to 100% of the straight ramp with that slew
LOAD = 5e-15           # on Q, which stays still
WARM_CYCLES = 1
CYCLES = 5
WINDOW_LEAD = 0.1e-9   # the window opens this far ahead of a rising edge
RAIL_BAND = 0.1        # of VDD, around the data's rail
DATA = (0, 1)


class CheckError(Exception):
    pass


# NGSPICE

def window():
    start = FIRST_RISE + WARM_CYCLES * PERIOD - WINDOW_LEAD
    return start, start + CYCLES * PERIOD


def deck(data):
    high = PERIOD / 2 - RAMP
    lines = [f"one {CELL} clocked with D at {data}, tt, {VDD} V, {TEMP} C",
             f".lib {kit.MOS_MODELS} mos_tt",
             f".include {kit.STDCELL_SPICE}",
             f".temp {TEMP}",
             f"vdd vdd 0 {VDD}",
             f"vd d 0 {VDD * data}",
             f"vreset reset_b 0 {VDD}",
             f"vclk clk 0 pulse(0 {VDD} {FIRST_RISE} {RAMP} {RAMP} {high} {PERIOD})",
             f"xflop q clk d reset_b vdd 0 {CELL}",
             f"cq q 0 {LOAD}",
             ".control",
             f"tran 5p {window()[1] + WINDOW_LEAD}",
             f"write one_flop_d{data}.raw i(vdd) v(q)",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def energy_per_cycle(time, supply_current, q, data):
    """Energy that VDD delivers in a cycle over the window, with Q held at the data's rail."""
    start, stop = window()
    inside = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    rail = VDD * data
    q = np.asarray(q, dtype=float)
    if not inside.any() or np.max(np.abs(q[inside] - rail)) > RAIL_BAND * VDD:
        raise CheckError(f"Q leaves the {rail:g} V rail with D at {data}")
    # ngspice gives a source's current from its plus node through it, so the
    # supply's own current is negative while it delivers.
    delivered = -charge(time, supply_current, start, stop)
    if delivered <= 0:
        raise CheckError(f"the supply takes charge back over the window ({delivered:g} C)")
    return delivered * VDD / CYCLES


def simulate(folder, data):
    result, _ = command.simulate(folder, f"one_flop_d{data}", deck(data))
    return energy_per_cycle(result.trace("time"), result.trace("i(vdd)"), result.trace("q"), data)


# OPENSTA

def sta_script(liberty, netlist, report):
    lines = [f"read_lef {kit.TECH_LEF}",
             f"read_lef {kit.STDCELL_LEF}",
             f"read_liberty {liberty}",
             f"read_verilog {netlist}",
             "link_design one_flop",
             f"create_clock -name clk -period {PERIOD * 1e9:g} [get_ports clk]",
             "set_propagated_clock [all_clocks]",
             f"set_input_transition {SLEW * 1e9:g} [get_ports clk]",
             f"set_load {LOAD * 1e12:g} [get_ports q]",
             "set_power_activity -input_port reset_b -activity 0 -duty 1"]
    for data in DATA:
        lines += [f"set_power_activity -input_port d -activity 0 -duty {data}",
                  f"report_power -instances [get_cells flop] -digits 6 >> {report}"]
    return "\n".join(lines) + "\n"


def instance_powers(text):
    """Total power of the flop from each report_power -instances table, in file order."""
    found = re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+flop\s*$", text, re.MULTILINE)
    if len(found) != len(DATA):
        raise CheckError(f"expected {len(DATA)} power lines for the flop, found {len(found)}")
    powers = []
    for internal, switching, leakage, total in found:
        try:
            values = [float(internal), float(switching), float(leakage), float(total)]
        except ValueError:
            raise CheckError(f"unreadable power line {internal} {switching} {leakage} {total}") from None
        if not all(np.isfinite(values)) or values[3] <= 0 or abs(sum(values[:3]) - values[3]) > 1e-3 * values[3]:
            raise CheckError(f"power line {values} does not add up")
        powers.append(values[3])
    return powers


def sta(folder, name, liberty):
    netlist = folder / "one_flop.v"
    netlist.write_text("module one_flop (input clk, input d, input reset_b, output q);\n"
                       f"  {CELL} flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));\n"
                       "endmodule\n")
    report = folder / f"{name}.rpt"
    report.unlink(missing_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(sta_script(liberty, netlist, report))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\[?(ERROR|WARNING)|^Error", text, re.MULTILINE):
        raise CheckError(f"OpenSTA failed or warned on {liberty}, see {log}")
    if not report.is_file():
        raise CheckError(f"OpenSTA wrote no {report}")
    return [power * PERIOD for power in instance_powers(report.read_text(errors="replace"))]


# VERDICT

def verdict(spice, as_read, single):
    """Whether the one-group copy is nearer ngspice than the Liberty as read, in every state."""
    for data, (reference, kit_figure, copy_figure) in enumerate(zip(spice, as_read, single)):
        if abs(copy_figure - reference) >= abs(kit_figure - reference):
            raise CheckError(f"with D at {data} the one-group copy ({copy_figure * 1e15:.2f} fJ) is no nearer "
                             f"ngspice ({reference * 1e15:.2f} fJ) than the Liberty as read "
                             f"({kit_figure * 1e15:.2f} fJ), so it must not replace it")


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: one_flop.py FOLDER LIBERTY ONE_GROUP_COPY")
    folder, liberty, single_liberty = Path(argv[1]), Path(argv[2]), Path(argv[3])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for path in (liberty, single_liberty):
            if not path.is_file():
                raise CheckError(f"{path} is missing")
        kit.spiceinit(folder)
        spice = [simulate(folder, data) for data in DATA]
        as_read = sta(folder, "sta_as_read", liberty)
        single = sta(folder, "sta_one_group", single_liberty)
        for data in DATA:
            print(f"flop_clock_spice_d{data}_fj = {spice[data] * 1e15:.3f}")
            print(f"flop_clock_sta_as_read_d{data}_fj = {as_read[data] * 1e15:.3f}")
            print(f"flop_clock_sta_one_group_d{data}_fj = {single[data] * 1e15:.3f}")
        verdict(spice, as_read, single)
    except (CheckError, ChargeError, command.SimulationError, raw.RawFileError) as error:
        sys.exit(f"one_flop: {error}")


if __name__ == "__main__":
    main(sys.argv)
