"""Delay of the kit's inverter chain at ss and 1.0 V against the slow Liberty's 1.08 V and 125 C."""
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LIBERTY = (1.08, 125)
# The macro's slow corner is at -20 C; 125 C is kept as well in case the
# chain is slower hot at 1.0 V.
TARGETS = [(1.0, -20), (1.0, 125)]

STAGES = 8
FANOUT = 4
MEASURED = (2, 8)   # stage outputs between which the delay is taken


def deck(vdd, temp):
    lines = [f"inverter chain, ss, {vdd} V, {temp} C",
             f".lib {kit.MOS_MODELS} mos_ss",
             f".include {kit.STDCELL_SPICE}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vin s0 0 pulse(0 {vdd} 0.5n 50p 50p 3n 6n)"]
    for stage in range(1, STAGES + 1):
        lines.append(f"xchain{stage} s{stage} s{stage - 1} vdd 0 sg13g2_inv_1")
        for load in range(1, FANOUT):
            lines.append(f"xload{stage}_{load} l{stage}_{load} s{stage} vdd 0 sg13g2_inv_1")
    start, end = (f"s{i}" for i in MEASURED)
    half = vdd / 2
    lines += [".tran 2p 6.5n",
              f".meas tran rising trig v({start}) val={half} rise=1 targ v({end}) val={half} rise=1",
              f".meas tran falling trig v({start}) val={half} fall=1 targ v({end}) val={half} fall=1",
              ".end"]
    return "\n".join(lines) + "\n"


def label(vdd, temp):
    return f"{vdd:.2f}V_{temp:g}C".replace(".", "p").replace("-", "m")


def chain_delay(folder, vdd, temp):
    name = f"chain_{label(vdd, temp)}"
    (folder / f"{name}.sp").write_text(deck(vdd, temp))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"error|failed", log, re.IGNORECASE):
        sys.exit(f"voltage_ratio: ngspice failed on {name}, see {folder / name}.log")
    delays = []
    for edge in ("rising", "falling"):
        found = re.search(rf"^{edge}\s*=\s*(\S+)", log, re.MULTILINE)
        value = float(found.group(1)) if found else math.nan
        if not (math.isfinite(value) and 1e-12 < value < 1e-9):
            sys.exit(f"voltage_ratio: no {edge} delay in {folder / name}.log")
        delays.append(value)
    return sum(delays) / 2


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: voltage_ratio.py FOLDER")
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    reference = chain_delay(folder, *LIBERTY)
    targets = {point: chain_delay(folder, *point) for point in TARGETS}
    for (vdd, temp), delay in [(LIBERTY, reference), *targets.items()]:
        print(f"chain_{label(vdd, temp)}_ps = {delay * 1e12:.2f}")
    print(f"voltage_ratio = {max(targets.values()) / reference:.4f}")


if __name__ == "__main__":
    main(sys.argv)
