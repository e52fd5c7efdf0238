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
    return "logic"


def power(folder):
    log = session_log(folder / "power.log")
    if number(r"^unannotated\s+(\d+)", log, "power.log") != 0:
        raise Missing("power.log: pins without activity from the VCD")
    total = number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", log, "power.log")
    masters = {}
    for line in read(folder / "cells.txt").splitlines():
        name, master = line.split()
        masters[name] = master
    groups = {}
    counted = set()
    for line in read(folder / "instances.rpt").splitlines():
        fields = line.split()
        if len(fields) != 5 or not re.match(r"-?\d", fields[0]):
            continue
        name = fields[4].replace("\\", "")
        if name not in masters:
            raise Missing(f"instances.rpt: {name} is not in cells.txt")
        group = kind(name, masters[name])
        groups[group] = groups.get(group, 0.0) + float(fields[3])
        counted.add(name)
    if counted != set(masters):
        raise Missing("instances.rpt does not list every instance")
    if abs(sum(groups.values()) - total) > 0.01 * total:
        raise Missing("instance powers do not add up to the total")
    return total, groups, masters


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

        figures["route_violations"] = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

        for corner in CORNERS:
            text = session_log(out / f"timing_{corner}.log")
            figures[f"setup_slack_{corner}_ns"] = number(r"^worst slack max (\S+)$", text, corner)
            figures[f"hold_slack_{corner}_ns"] = number(r"^worst slack min (\S+)$", text, corner)
        figures["setup_slack_ns"] = min(figures[f"setup_slack_{c}_ns"] for c in CORNERS)
        figures["hold_slack_ns"] = min(figures[f"hold_slack_{c}_ns"] for c in CORNERS)

        figures["cell_area_um2"] = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")

        simulation = read(out / "power/simulation.log")
        checks = number(r"^gate_level_checks = (\d+)$", simulation, "simulation.log")
        errors = number(r"^gate_level_errors = (\d+)$", simulation, "simulation.log")
        unknown = number(r"^gate_level_unknown = (\d+)$", simulation, "simulation.log")
        if checks != check_count() or errors or unknown:
            raise Missing(f"gate-level run: {checks:g} checks, {errors:g} wrong, {unknown:g} unknown")

        total, groups, masters = power(out / "power")
        kinds = [kind(name, master) for name, master in masters.items()]
        figures["flip_flops"] = sum(1 for name, master in masters.items() if re.match(r"sg13g2_s?df", master))
        figures["clock_gates"] = kinds.count("clock_gates")
        figures["clock_buffers"] = kinds.count("clock_tree")
        figures["hold_buffers"] = kinds.count("hold_buffers")
        figures["port_buffers"] = kinds.count("port_buffers")
        for group in ("clock_tree", "clock_gates", "registers", "hold_buffers", "port_buffers", "logic"):
            figures[f"{group}_power_uw"] = groups.get(group, 0.0) * 1e6
        figures["controller_power_uw"] = total * 1e6
        figures["controller_current_ua"] = total / VDD * 1e6
    except (Missing, ValueError) as error:
        sys.exit(f"flow figures: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
