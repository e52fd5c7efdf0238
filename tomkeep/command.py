"""Run folder, supply and ngspice runs of the command benches that signoff starts once a corner."""
import os
import shutil
import subprocess
from pathlib import Path

from tomkeep import raw


ROOT = Path(__file__).resolve().parent.parent
IMAGE = "tk_ctrl.vvp"      # controller image in the run folder


class SimulationError(Exception):
    pass


def environment(bench):
    """Header, netlist, run folder and supply that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def simulate(folder, name, deck):
    """Write the deck, run ngspice in the folder and read its raw file.

    ngspice can print an error and still exit with 0, so the log is read too.
    """
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "error:" in text:
        raise SimulationError(f"ngspice failed on {name}, see {log}")
    return raw.read(folder / f"{name}.raw"), log


def copy_image(folder, bench):
    """The controller image, copied into the run folder.

    ngspice lowercases the d_cosim sim_args path, so an absolute path with a
    capital letter in it names a file that does not exist: the controller
    never runs, and one such run hung instead of ending. A lowercase name
    beside the deck avoids it.
    """
    source = ROOT / "build" / "rtl" / "tk_ctrl.vvp"
    if not source.is_file():
        raise SystemExit(f"{bench}: {source} is missing; run make rtl")
    shutil.copyfile(source, folder / IMAGE)
    return f"./{IMAGE}"
