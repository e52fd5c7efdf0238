"""Draw the datasheet's plots from the raw files and value tables of signoff sim runs.

Usage: python3 doc/plots.py [build/signoff [butterfly] [column_read]]
       python3 doc/plots.py --supply OUT    (signoff sim ... column_read --at vdd=... --at temp=... --out OUT)
       python3 doc/plots.py --write-trip OUT (signoff sim ... write_trip --samples 40 --out OUT)
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tomkeep import raw, schedule  # noqa: E402

OUT = ROOT / "doc" / "img"


def run_folder(base, bench, corner):
    folder = base / f"tomkeep.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"no run of {bench} at {corner} under {base}")
    return folder


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)


# HOLD BUTTERFLY

def butterfly(base):
    folder = run_folder(base, "hold_snm", "typ_1p20V_27C_temp_85_vdd_1.0_sample_1")
    first, second = raw.read(folder / "hold_snm.raw").plots
    figure, axes = plt.subplots(figsize=(4, 4))
    axes.plot(first.trace("q"), first.trace("qb"), label="QB against forced Q")
    axes.plot(second.trace("q"), second.trace("qb"), label="Q against forced QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    axes.set_title("Hold butterfly, tt, 1.0 V, 85 C, sample 1", fontsize=9)
    save(figure, "hold_butterfly.png")


# COLUMN READ

def column_read(base, corner):
    folder = run_folder(base, "column_read", corner)
    plot = raw.read(folder / "column_read.raw").plot
    time = plot.trace("time")
    start, end = schedule.rise(schedule.FIRST_ACCESS_CYCLE) - 1e-9, schedule.rise(schedule.FIRST_ACCESS_CYCLE + 8)
    inside = (time >= start) & (time <= end)
    figure, rows = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    for axes, names in zip(rows, (("clk", "sense_le"), ("xcol0.rbl", "xcol1.rbl", "xtim.trbl"), ("q0", "q1"))):
        for name in names:
            axes.plot(time[inside] * 1e9, plot.trace(name)[inside], label=name)
        axes.legend(fontsize=7, loc="right")
        axes.set_ylabel("V")
    rows[-1].set_xlabel("time (ns)")
    rows[0].set_title(f"column_read at {corner}: column 0 holds 0 among ones, column 1 holds 1 among zeros",
                      fontsize=9)
    save(figure, f"column_read_{corner}.png")


# VALUE TABLES

def values(out, row):
    table = Path(out) / "spec" / "values.csv"
    if not table.is_file():
        raise SystemExit(f"no value table at {table}")
    with open(table) as handle:
        found = [line for line in csv.DictReader(handle) if line["row"] == row]
    if not found:
        raise SystemExit(f"no values of {row} in {table}")
    return found


def where(text, name):
    match = re.search(rf"{name}=(-?[0-9.]+)", text)
    if not match:
        raise SystemExit(f"no {name} in '{text}'")
    return float(match.group(1))


# ACCESS AGAINST SUPPLY

def access_supply(out):
    curves = {}
    for line in values(out, "read_access"):
        corner = line["where"].split()[0]
        key = (corner, where(line["where"], "temp"))
        curves.setdefault(key, []).append((where(line["where"], "vdd"), float(line["value"])))
    figure, axes = plt.subplots(figsize=(5, 3.5))
    for (corner, temp), points in sorted(curves.items()):
        points.sort()
        process = corner.split("_")[0]
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o",
                  label=f"{process}, {temp:g} C")
    axes.axhline(5.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.set_title("Read access at the committed code, extracted column", fontsize=9)
    save(figure, "access_supply.png")


# WRITE TRIP OVER MISMATCH

def write_trip(out):
    lines = values(out, "write_trip_margin")
    trips = [float(line["value"]) for line in lines]
    text = lines[0]["where"]
    label = f"{text.split('_')[0]}, {where(text, 'vdd'):g} V, {where(text, 'temp'):g} C"
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(trips, bins=12, color="tab:blue", edgecolor="white")
    axes.axvline(150, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("write trip, smaller side (mV)")
    axes.set_ylabel("samples")
    axes.set_xlim(left=100)
    axes.set_title(f"Write trip of {len(trips)} mismatch samples at {label}, schematic", fontsize=9)
    save(figure, "write_trip_slow.png")


def main(argv):
    if len(argv) == 3 and argv[1] == "--supply":
        access_supply(argv[2])
        return
    if len(argv) == 3 and argv[1] == "--write-trip":
        write_trip(argv[2])
        return
    base = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    plots = argv[2:] or ["butterfly", "column_read"]
    if "butterfly" in plots:
        butterfly(base)
    if "column_read" in plots:
        column_read(base, "slow_1p00V_m20C")


if __name__ == "__main__":
    main(sys.argv)
