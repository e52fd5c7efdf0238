"""Run-time copy of the kit's cell models that Icarus can compile.

Icarus refuses an ifnone condition on an edge-sensitive path ("sorry: ifnone
with an edge-sensitive path is not supported") even with specify blocks off.
The copy drops those path delays and keeps every cell's function as it is.
"""
import os
import re
import sys
from pathlib import Path

MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
IFNONE_PATH = re.compile(r"^[ \t]*ifnone[ \t]*\n[ \t]*\((?:pos|neg)edge [^\n]*\);[ \t]*\n", re.MULTILINE)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: cell_models.py OUTPUT")
    text = MODELS.read_text()
    copy, count = IFNONE_PATH.subn("", text)
    if count == 0 or "ifnone" in copy:
        sys.exit(f"cell_models: unexpected ifnone paths in {MODELS}")
    Path(argv[1]).write_text(copy)


if __name__ == "__main__":
    main(sys.argv)
