import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "logic" / "tk_ctrl_harness.sv", ROOT / "rtl" / "tk_ctrl.sv", ROOT / "model" / "tk_macro.sv"]
# Summary lines of each testbench, printed as figures. Only failures and
# unknown_outputs hold rows; the counts show what was judged.
TESTBENCHES = {
    "tk_ctrl_tb": ("failures", "cases", "writes_judged", "reads_judged", "ignored_judged", "unknown_judged"),
    "tk_ctrl_reset_tb": ("unknown_outputs",),
}
# Printed by the kit's specify blocks, which Icarus does not time.
HARMLESS = "sorry: ifnone with an edge-sensitive path"


class BenchError(Exception):
    pass


def run_folder(argv):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    if len(argv) == 2:
        return Path(argv[1]).resolve()
    raise BenchError("SIGNOFF_DIR is not set and no run folder was given")


def kit_verilog():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    for name in ("sg13g2_udp.v", "sg13g2_stdcell.v"):
        if not (folder / name).is_file():
            raise BenchError(f"{folder / name} is missing")
    return folder


def compile_bench(top, folder, kit):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.iverilog.log"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top,
               str(ROOT / "benches" / "logic" / f"{top}.sv"), *map(str, SOURCES),
               "-l", str(kit / "sg13g2_udp.v"), "-l", str(kit / "sg13g2_stdcell.v")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    other = [line for line in (result.stdout + result.stderr).splitlines() if line.strip() and HARMLESS not in line]
    if result.returncode != 0 or other or not image.is_file():
        raise BenchError(f"iverilog failed on {top}, see {log}")
    return image


def summary(text, name):
    """The one value printed under name; a missing, repeated or garbled line is an error."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1 or not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"no single summary line '{name} = N' in the run")
    return int(values[0])


def simulate(top, image, folder):
    log = folder / f"{top}.log"
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top} (exit {result.returncode}), see {log}")
    return text


def main(argv):
    folder = run_folder(argv)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_verilog()

    figures = {}
    for top, names in TESTBENCHES.items():
        image = compile_bench(top, folder, kit)
        text = simulate(top, image, folder)
        for name in names:
            figures[name] = summary(text, name)
        for line in text.splitlines():
            if line.startswith(("FAIL", "unknown ")):
                print(f"{top}: {line}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        sys.exit(f"logic: {error}")
