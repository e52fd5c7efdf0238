#!/usr/bin/env python3
"""Writes the raw-file cases of the reader tests from rc.cir.

rc.raw is ngspice's own output (two DC plots and a transient); the others
are cut or corrupted copies of it. They are committed, so that the tests
judge the reader against fixed bytes; rerun this script to rebuild them.
"""
import math
import shutil
import struct
import subprocess
import tempfile
from pathlib import Path

CASES = Path(__file__).resolve().parent
DECK = CASES / "rc.cir"
RECORD = 3 * 8  # sweep or time, v(in), v(out)


def simulate():
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(DECK, folder)
        subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        return (Path(folder) / "rc.raw").read_bytes()


def data_starts(blob):
    starts = []
    mark = blob.find(b"\nBinary:\n")
    while mark >= 0:
        starts.append(mark + len(b"\nBinary:\n"))
        mark = blob.find(b"\nBinary:\n", starts[-1])
    return starts


def main():
    blob = simulate()
    starts = data_starts(blob)
    if len(starts) != 3:
        raise SystemExit(f"expected 3 plots from {DECK.name}, found {len(starts)}")
    dc_points = b"No. Points: 5\n"
    if blob.find(dc_points) < 0:
        raise SystemExit(f"first plot of {DECK.name} does not have 5 points")

    cases = {"rc.raw": blob}

    # SINGLE PLOT: the transient plot alone
    cases["tran.raw"] = blob[blob.rfind(b"Title:", 0, starts[2]):]

    # GARBLED: header line of the first plot overwritten with NUL bytes
    cases["garbled.raw"] = blob.replace(dc_points, bytes(len(dc_points) - 1) + b"\n", 1)

    # TRUNCATED: transient data cut inside point 20
    cases["truncated.raw"] = blob[:starts[2] + 20 * RECORD + 7]

    # NAN: v(out) at transient point 10
    offset = starts[2] + 10 * RECORD + 2 * 8
    cases["nan.raw"] = blob[:offset] + struct.pack("<d", math.nan) + blob[offset + 8:]

    # ZERO POINTS: first plot announces no points and its data is dropped
    first_header = blob[:starts[0]].replace(dc_points, b"No. Points: 0\n")
    cases["zero_points.raw"] = first_header + blob[starts[0] + 5 * RECORD:]

    for name, data in cases.items():
        (CASES / name).write_bytes(data)
        print(f"{name}: {len(data)} bytes")


if __name__ == "__main__":
    main()
