"""Wire of the drawn column's lines from its extraction, against the
per-column figures that the column benches load with and the bitline
estimates of the sense timer and the replica.

Prints wire_deviation_pct, the largest deviation of a bench figure from the
extraction, and each extracted line in fF.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from decks import COLUMN_WIRE_FF  # noqa: E402

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
# Blocks that carry one column's RBL wire as an estimate of their own.
COPIES = [(ROOT / "cells" / "tk_sense_timer.spice", "CTRBL", "TRBL"),
          (ROOT / "cells" / "tk_replica.spice", "CRBL", "RBL")]

# Nets of each line in the extracted subcircuit, matched without case.
LINES = {
    "rbl": ["rbl"], "wbl": ["wbl"], "wblb": ["wblb"],
    "rwl": [f"rwl{row}" for row in range(16)],
    "wwl": [f"wwl{row}" for row in range(16)],
    "pchb": ["pchb"], "le": ["le"],
    "wen": ["wen"], "wck": ["wck"], "wckb": ["wckb"],
    "kb2": ["kb2"], "kb1": ["kb1"], "kb0": ["kb0"],
}


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise SystemExit(f"column_wire: capacitor value {text!r} is not a number")
    suffix = match.group(2).lower()
    if suffix and suffix[0] not in SUFFIX:
        raise SystemExit(f"column_wire: capacitor value {text!r} has an unknown unit")
    return float(match.group(1)) * (SUFFIX[suffix[0]] if suffix else 1)


def wire(netlist, cell="tk_column"):
    """Total capacitance of every net of one subcircuit, in farads."""
    totals, inside, found = {}, False, False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise SystemExit(f"column_wire: capacitor line {line!r} is short")
            for net in words[1:3]:
                totals[net.lower()] = totals.get(net.lower(), 0.0) + value(words[3])
    if not found:
        raise SystemExit(f"column_wire: no subcircuit {cell} in {netlist}")
    return totals


def copied_wire():
    """The RBL estimates of the blocks that copy one column's bitline, in farads."""
    values = []
    for path, name, net in COPIES:
        match = re.search(rf"^{name}\s+{net}\s+VSS\s+(\S+)$", path.read_text(), re.M)
        if not match:
            raise SystemExit(f"column_wire: no {name} line in {path}")
        values.append(value(match.group(1)))
    return values


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise SystemExit("column_wire: SIGNOFF_NETLIST is not set or missing")
    totals = wire(Path(netlist))
    deviations = []
    for line, nets in LINES.items():
        missing = [net for net in nets if net not in totals]
        if missing:
            raise SystemExit(f"column_wire: the extraction has no wire on {', '.join(missing)}")
        extracted = sum(totals[net] for net in nets) / len(nets) * 1e15
        print(f"{line}_ff = {extracted:.4g}")
        if line not in COLUMN_WIRE_FF:
            raise SystemExit(f"column_wire: the column benches carry no figure for {line}")
        deviations.append(abs(COLUMN_WIRE_FF[line] - extracted) / extracted)
        if line == "rbl":
            deviations += [abs(copy * 1e15 - extracted) / extracted for copy in copied_wire()]
    print(f"wire_deviation_pct = {max(deviations) * 100:.3g}")


if __name__ == "__main__":
    main()
