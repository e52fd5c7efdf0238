"""Supply current of the whole macro at 100 MHz, and its share by block.

Reads of an all-ones row alternate with writes of all zeros and all ones to
another row. Each block's supply pins are moved onto a node of their own,
fed from VDD through a 0 V source, in copies of the extracted column, the
clock block and the macro's netlist written into the run folder; the circuit
is otherwise the one that the other benches simulate.
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tomkeep import command, measure, schedule  # noqa: E402
from tomkeep.post import calibration_errors, check_cosim, report  # noqa: E402
from decks import includes, macro_deck  # noqa: E402

# BLOCKS OF THE EXTRACTED COLUMN
# A device belongs to the first block whose rule its nets meet. The
# extraction names most of a block's inner nets after the schematic instance
# (xwd_, xpk_, xsl_), but not every keeper unit's series node, so a keeper
# device is also known by its KB gate or by its SNS gate between RBL and a
# third net. The precharge device is the one between RBL and PCHB.
COLUMN_RULES = [
    ("write_drivers", lambda nets: any(n.startswith("xwd_") or n in ("wen", "wck", "wckb", "wd", "wbl", "wblb")
                                       for n in nets)),
    ("keepers", lambda nets: (any(n.startswith("xpk_") or n in ("kb0", "kb1", "kb2") for n in nets)
                              or ({"rbl", "sns"} < nets and len(nets) == 3))),
    ("rbl_restore", lambda nets: {"rbl", "pchb"} <= nets),
    ("sense_latches", lambda nets: any(n.startswith("xsl_") or n in ("sns", "le", "q") for n in nets)),
    ("cells", lambda nets: any(re.fullmatch(r"s\d+|sb\d+|xc\d+_\w+", n) for n in nets)),
]

# BLOCKS OF TK_CLOCK, BY DEVICE NAME
CLOCK_RULES = [
    ("pchb_driver", r"X(PAP|PBP|PAN|PBN|P1P|P1N|P2P|P2N)"),
    ("le_driver", r"XE\w+"),
    ("dummy_and_timer_wordlines", r"X(D[A-Z]{2}|WP[ABP]|WN[PAB]|WO[PN]|WL|WI[PN]|T[PN][ABP]|TO[PN]|TL)"),
    ("write_enable", r"X(N[ABC][PN]|NO[PN]|K[ABC][PN]|KO[PN]|KBO[PN])"),
    ("clock", r"X\w+"),
]

# BLOCKS OF TK_MACRO, BY INSTANCE NAME
MACRO_RULES = [
    ("pin_drivers", r"XD[AD]\d+"),
    ("controller_drivers", r"XD(RD|WR|CAL|K\d|T\d)"),
    ("timer", r"XTIM"),
    ("decoder", r"XDEC"),
    ("replica", r"XREP"),
]

BLOCKS = ([name for name, _ in COLUMN_RULES] + [name for name, _ in CLOCK_RULES]
          + [name for name, _ in MACRO_RULES])


class ProbeError(Exception):
    pass


def node(block):
    return f"vdd_{block}"


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def move_supplies(text, subckt, block_of):
    """The text with every VDD of a line inside subcircuit subckt moved onto
    the node of the block that block_of gives the line's words (None keeps
    the line), and the number of lines moved for each block."""
    out, inside, found, counts = [], False, False, {}
    for line in logical_lines(text):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].upper().startswith("X") and any(w.upper() == "VDD" for w in words[1:]):
            block = block_of(words)
            if block is not None:
                counts[block] = counts.get(block, 0) + 1
                line = " ".join([words[0]] + [node(block) if w.upper() == "VDD" else w for w in words[1:]])
        out.append(line)
    if not found:
        raise ProbeError(f"no subcircuit {subckt}")
    return "\n".join(out) + "\n", counts


def column_block(words):
    """Block of an extracted column's device on VDD, by its nets; other lines stay."""
    if not (len(words) > 5 and words[5].startswith("sg13_lv_")):
        return None
    nets = {word.lower() for word in words[1:5]} - {"vdd", "vss"}
    block = next((name for name, rule in COLUMN_RULES if rule(nets)), None)
    if block is None:
        raise ProbeError(f"no block for the column's device {words[0]} on {sorted(nets)}")
    return block


def split_column(netlist_text):
    """The netlist with the extracted tk_column's devices on their blocks' supplies."""
    return move_supplies(netlist_text, "tk_column", column_block)


def split_by_name(text, subckt, rules, instances=False):
    """A subcircuit with each device's or instance's VDD on the node of the
    first rule that its name matches. A device that no rule names fails; an
    instance stays on VDD."""
    def block_of(words):
        block = next((name for name, pattern in rules if re.fullmatch(pattern, words[0])), None)
        if block is None and not instances:
            raise ProbeError(f"no block for {subckt}'s device {words[0]}")
        return block

    return move_supplies(text, subckt, block_of)


def probe_cells(netlist, folder):
    """Probe copies of the netlist, tk_clock and tk_macro in the run folder."""
    column, column_counts = split_column(Path(netlist).read_text())
    clock, clock_counts = split_by_name((ROOT / "cells" / "tk_clock.spice").read_text(), "tk_clock", CLOCK_RULES)
    macro, macro_counts = split_by_name((ROOT / "cells" / "tk_macro.spice").read_text(), "tk_macro", MACRO_RULES,
                                        instances=True)
    counts = {**column_counts, **clock_counts, **macro_counts}
    missing = [block for block in BLOCKS if not counts.get(block)]
    if missing:
        raise ProbeError(f"no device or instance found for {', '.join(missing)}")
    (folder / "netlist_probe.spice").write_text(column)
    (folder / "tk_clock_probe.spice").write_text(clock)
    (folder / "tk_macro_probe.spice").write_text(macro)
    return counts


def deck(header, image):
    opening = f""".global {' '.join(node(block) for block in BLOCKS)}
.include {header}
.include netlist_probe.spice
.include tk_clock_probe.spice
.include tk_macro_probe.spice
{includes("tk_decoder", "tk_sense_timer", "tk_array", "tk_replica", root=ROOT)}"""
    probes = "\n".join(f"Vp_{block} vdd {node(block)} 0" for block in BLOCKS)
    extra = f"""
* SUPPLY PROBES
* Each block's supply pins sit on a node of their own, fed from VDD through
* a 0 V source. The wire's coupling to VDD stays on VDD itself.
{probes}
"""
    vectors = ["v(vdd)", "i(vdd)", "v(clk)", "v(ready)", "v(cal_fail)", "v(xmacro.sense_le)"]
    vectors += [f"v(q{i})" for i in range(16)] + [f"i(vp_{block})" for block in BLOCKS]
    return macro_deck("tomkeep whole-macro supply current at 100 MHz, by block", schedule.macro_power(),
                      "macro_power.raw", vectors, extra=extra, opening=opening, image=image)


def average(time, current, start, end):
    return float(np.trapezoid(*reversed(measure.window(time, current, start, end))) / (end - start))


def main():
    header, netlist, folder, vdd = command.environment("macro_power")
    folder.mkdir(parents=True, exist_ok=True)
    image = command.copy_image(folder, "macro_power")
    try:
        counts = probe_cells(netlist, folder)
    except ProbeError as error:
        raise SystemExit(f"macro_power: {error}")
    print(f"devices and instances by block: {counts}", file=sys.stderr)
    try:
        result, log = command.simulate(folder, "macro_power", deck(header, image))
    except command.SimulationError as error:
        raise SystemExit(f"macro_power: {error}")
    check_cosim(log)
    plot = result.plot
    time = plot.trace("time")
    if calibration_errors(plot, plot.trace("vdd")[0]):
        raise SystemExit("macro_power: calibration unfinished or failed")

    start, end = schedule.power_window()
    total = -average(time, plot.trace("i(vdd)"), start, end)
    blocks = {block: average(time, plot.trace(f"i(vp_{block})"), start, end) for block in BLOCKS}
    report("idd_ua", total * 1e6)
    for block, current in blocks.items():
        report(f"{block}_ua", current * 1e6)
    report("other_ua", (total - sum(blocks.values())) * 1e6)


if __name__ == "__main__":
    main()
