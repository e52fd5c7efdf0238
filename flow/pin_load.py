"""Input capacitance of the macro's pin drivers, which load the controller's array outputs."""
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(FLOW))

import kit  # noqa: E402
from supply import ChargeError, charge  # noqa: E402
from tomkeep import command, raw  # noqa: E402

DRIVERS = {"tk_ctrl_driver": ROOT / "cells/tk_ctrl_driver.spice",
           "tk_code_driver": ROOT / "cells/tk_code_driver.spice"}
CORNERS = [("tt", 1.2, 27), ("ss", 1.0, -20), ("ff", 1.32, 85)]

RISE = 1e-9
HIGH = 6e-9
STOP = 11e-9
EDGE = 100e-12
SETTLE = 0.5e-9    # before each edge, where each charge window opens


class LoadError(Exception):
    pass


def deck(corner, vdd, temp):
    lines = [f"pin drivers' input charge, {corner}, {vdd} V, {temp} C",
             f".lib {kit.MOS_MODELS} mos_{corner}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}"]
    for name, path in DRIVERS.items():
        lines += [f".include {path}",
                  f"v{name} in_{name} 0 pwl(0 0 {RISE} 0 {RISE + EDGE} {vdd} {HIGH} {vdd} {HIGH + EDGE} 0)",
                  f"x{name} in_{name} out_{name} vdd 0 {name}"]
    currents = " ".join(f"i(v{name})" for name in DRIVERS)
    lines += [".control", f"tran 1p {STOP}", f"write pin_load_{corner}.raw {currents}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_capacitance(time, current, vdd):
    """Larger of the charges that the rising and the falling input edge draw, over the swing."""
    rising = -charge(time, current, RISE - SETTLE, HIGH - SETTLE)
    falling = charge(time, current, HIGH - SETTLE, STOP)
    if min(rising, falling) <= 0:
        raise LoadError(f"input charge of the wrong sign ({rising:g} C rising, {falling:g} C falling)")
    return max(rising, falling) / vdd


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: pin_load.py FOLDER")
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    largest = 0.0
    try:
        for corner, vdd, temp in CORNERS:
            result, _ = command.simulate(folder, f"pin_load_{corner}", deck(corner, vdd, temp))
            time = result.trace("time")
            for name in DRIVERS:
                capacitance = input_capacitance(time, result.trace(f"i(v{name})"), vdd)
                print(f"pin_gate_{name}_{corner}_ff = {capacitance * 1e15:.4f}")
                largest = max(largest, capacitance)
    except (command.SimulationError, raw.RawFileError, ChargeError, LoadError) as error:
        sys.exit(f"pin_load: {error}")
    print(f"pin_gate_ff = {largest * 1e15:.4f}")


if __name__ == "__main__":
    main(sys.argv)
