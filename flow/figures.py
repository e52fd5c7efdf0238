"""Figures of one flow run, as name = number lines."""
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stimulus import check_count  # noqa: E402

VDD = 1.2
CORNERS = ("slow", "fast")
PICOFARAD = 1e-12
INPUT_PORTS = ("clk", "rst_n", "recal", "ce", "we", "rep_q")
ENABLE_INPUTS = ("ce", "we")
ENABLE_OUTPUTS = ("rd", "wr")
ONE_FLOP = [f"flop_clock_{source}_d{data}_fj" for data in (0, 1) for source in ("spice", "sta_as_read", "sta_one_group")]


class Missing(Exception):
    pass


def number(pattern, text, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise Missing(f"{source}: expected one match of {pattern!r}, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise Missing(f"{source}: {pattern!r} is not a number")
    return value


def read(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return path.read_text(errors="replace")


def metric(path, key):
    data = json.loads(read(path))
    if key not in data:
        raise Missing(f"{path}: no {key}")
    return float(data[key])


def session_log(path):
    text = read(path)
    if re.search(r"^\[?ERROR|^Error", text, re.MULTILINE):
        raise Missing(f"{path}: the session reported an error")
    return text


def kind(name, master):
    """Power group of one instance, by the names that the flow gives them."""
    if re.match(r"sg13g2_(s?df|dl[hl])", master):
        return "registers"
    if master.startswith("sg13g2_lgcp") or master.startswith("sg13g2_slgcp"):
        return "clock_gates"
    if re.match(r"(clkbuf|delaybuf|clkload|clkinv)", name):
        return "clock_tree"
    if name.startswith("hold"):
        return "hold_buffers"
    if re.match(r"(input|output)\d+$", name):
        return "port_buffers"
    if re.match(r"sg13g2_(decap|fill)", master):
        return "fill"
    return "logic"


def power(folder, name):
    log = session_log(folder / f"power_{name}.log")
    if number(r"^unannotated\s+(\d+)", log, f"power_{name}.log") != 0:
        raise Missing(f"power_{name}.log: pins without activity from the VCD")
    total = number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", log, f"power_{name}.log")
    masters = {}
    for line in read(folder / f"cells_{name}.txt").splitlines():
        instance, master = line.split()
        masters[instance] = master
    groups = {}
    counted = set()
    for line in read(folder / f"instances_{name}.rpt").splitlines():
        fields = line.split()
        if len(fields) != 5 or not re.match(r"-?\d", fields[0]):
            continue
        instance = fields[4].replace("\\", "")
        if instance not in masters:
            raise Missing(f"instances_{name}.rpt: {instance} is not in cells_{name}.txt")
        group = kind(instance, masters[instance])
        groups[group] = groups.get(group, 0.0) + float(fields[3])
        counted.add(instance)
    if counted != set(masters):
        raise Missing(f"instances_{name}.rpt does not list every instance")
    if abs(sum(groups.values()) - total) > 0.01 * total:
        raise Missing(f"instance powers of {name} do not add up to the total")
    groups["input_nets"] = input_nets(log, f"power_{name}.log")
    return total + groups["input_nets"], groups, masters


def input_nets(log, source):
    """Switching power of the nets from the input ports, which OpenSTA charges
    to no cell: half C V^2 at each transition."""
    found = re.findall(r"^input_net (\S+) (\S+) (\S+)$", log, re.MULTILINE)
    names = [name for name, _, _ in found]
    if sorted(names) != sorted(INPUT_PORTS):
        raise Missing(f"{source}: input nets {sorted(names)}, not {sorted(INPUT_PORTS)}")
    power = 0.0
    for name, capacitance, density in found:
        capacitance, density = float(capacitance) * PICOFARAD, float(density)
        if not (math.isfinite(capacitance) and math.isfinite(density)) or capacitance <= 0 or density < 0:
            raise Missing(f"{source}: input net {name} with {capacitance} F and {density} transitions a second")
        power += 0.5 * capacitance * VDD ** 2 * density
    return power


def printed(path, names):
    """The name = number lines that one of the flow's scripts wrote, which must hold every one of names."""
    text = read(path)
    found = {}
    for line in text.splitlines():
        parts = re.fullmatch(r"(\w+) = (\S+)", line)
        if not parts:
            raise Missing(f"{path.name}: unreadable line {line[:60]!r}")
        found[parts.group(1)] = number(rf"^{parts.group(1)} = (\S+)$", text, path.name)
    missing = [name for name in names if name not in found]
    if missing:
        raise Missing(f"{path.name}: no {', '.join(missing)}")
    return found


def enable_delay(path):
    """Largest delay from the CE or WE port to the RD or WR port over the
    reported paths, with every pair of ports present."""
    try:
        checks = json.loads(read(path))["checks"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise Missing(f"{path.name}: not a report_checks JSON file") from None
    pairs = set()
    largest = None
    for check in checks:
        points = check.get("source_path") or []
        if len(points) < 2 or points[0].get("pin") not in ENABLE_INPUTS or points[-1].get("pin") not in ENABLE_OUTPUTS:
            raise Missing(f"{path.name}: a path that does not run from CE or WE to RD or WR")
        try:
            delay = float(points[-1]["arrival"]) - float(points[0]["arrival"])
        except (KeyError, TypeError, ValueError):
            raise Missing(f"{path.name}: a path point without an arrival") from None
        if not math.isfinite(delay) or delay <= 0:
            raise Missing(f"{path.name}: path delay {delay}")
        pairs.add((points[0]["pin"], points[-1]["pin"]))
        largest = delay if largest is None else max(largest, delay)
    expected = {(start, end) for start in ENABLE_INPUTS for end in ENABLE_OUTPUTS}
    if pairs != expected:
        raise Missing(f"{path.name}: paths for {sorted(pairs)}, not for every pair of {sorted(expected)}")
    return largest


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: figures.py FOLDER")
    out = Path(argv[1])
    logs = out / "orfs/logs/ihp-sg13g2/tk_ctrl/base"
    try:
        figures = {}
        ratio = read(out / "ratio.txt")
        for name in re.findall(r"^(chain_\w+_ps) =", ratio, re.MULTILINE):
            figures[name] = number(rf"^{name} = (\S+)$", ratio, "ratio.txt")
        figures["voltage_ratio"] = number(r"^voltage_ratio = (\S+)$", ratio, "ratio.txt")
        figures |= printed(out / "pin_load.txt", ["pin_gate_ff"])

        figures["route_violations"] = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

        for corner in CORNERS:
            text = session_log(out / f"timing_{corner}.log")
            figures[f"setup_slack_{corner}_ns"] = number(r"^worst slack max (\S+)$", text, corner)
            figures[f"hold_slack_{corner}_ns"] = number(r"^worst slack min (\S+)$", text, corner)
            figures[f"enable_delay_{corner}_ns"] = enable_delay(out / f"enable_{corner}.json") * 1e9
        figures["setup_slack_ns"] = min(figures[f"setup_slack_{c}_ns"] for c in CORNERS)
        figures["hold_slack_ns"] = min(figures[f"hold_slack_{c}_ns"] for c in CORNERS)
        figures["enable_delay_ns"] = max(figures[f"enable_delay_{c}_ns"] for c in CORNERS)

        figures["cell_area_um2"] = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")
        figures["core_area_um2"] = metric(logs / "6_report.json", "finish__design__core__area")

        simulation = read(out / "power/simulation.log")
        checks = number(r"^gate_level_checks = (\d+)$", simulation, "simulation.log")
        errors = number(r"^gate_level_errors = (\d+)$", simulation, "simulation.log")
        unknown = number(r"^gate_level_unknown = (\d+)$", simulation, "simulation.log")
        if checks != check_count() or errors or unknown:
            raise Missing(f"gate-level run: {checks:g} checks, {errors:g} wrong, {unknown:g} unknown")

        figures |= printed(out / "power_groups.txt", ["power_groups_dropped", "power_groups_limited"])
        figures |= printed(out / "one_flop.txt", ONE_FLOP)

        as_read, _, as_read_masters = power(out / "power", "as_read")
        total, groups, masters = power(out / "power", "one_group")
        if set(as_read_masters.items()) != set(masters.items()):
            raise Missing("the two power runs list different instances")
        kinds = [kind(name, master) for name, master in masters.items()]
        figures["cells"] = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
        figures["flip_flops"] = sum(1 for name, master in masters.items() if re.match(r"sg13g2_s?df", master))
        figures["clock_gates"] = kinds.count("clock_gates")
        figures["clock_buffers"] = kinds.count("clock_tree")
        figures["hold_buffers"] = kinds.count("hold_buffers")
        figures["port_buffers"] = kinds.count("port_buffers")
        for group in ("clock_tree", "clock_gates", "registers", "hold_buffers", "port_buffers", "logic", "fill",
                      "input_nets"):
            figures[f"{group}_power_uw"] = groups.get(group, 0.0) * 1e6
        figures["controller_power_as_read_uw"] = as_read * 1e6
        figures["controller_current_as_read_ua"] = as_read / VDD * 1e6
        figures["controller_power_uw"] = total * 1e6
        figures["controller_current_ua"] = total / VDD * 1e6
    except (Missing, ValueError) as error:
        sys.exit(f"flow figures: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
