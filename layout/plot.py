"""Draw doc/img/tk_column.png, three columns side by side as in the array, with the kit's layer colours.

Usage: python3 layout/plot.py [build/gds/tk_column.gds]
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
import abut  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {"Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"}


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / "tk_column.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} does not exist; run make layout first")
    trio = gds.with_name(f"{abut.TOP}.gds")
    abut.abutted(gds, "tk_column", trio)
    view = lay.LayoutView()
    view.load_layout(str(trio), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for layer in view.each_layer():
        layer.visible = layer.name.split(".")[0] in SHOWN and layer.name.endswith("drawing")
    view.select_cell(view.active_cellview().layout().cell(abut.TOP).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc" / "img" / "tk_column.png"
    view.save_image(str(out), 320, 1600)


if __name__ == "__main__":
    main(sys.argv)
