"""The kit's files that the flow's own ngspice and OpenSTA runs read."""
import os
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
MOS_MODELS = PDK / "libs.tech/ngspice/models/cornerMOSlv.lib"
# The kit's RF device variants name the NQS model, so it is loaded too.
OSDI = [PDK / "libs.tech/ngspice/osdi/psp103.osdi", PDK / "libs.tech/ngspice/osdi/psp103_nqs.osdi"]
STDCELL_SPICE = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/ihp-sg13g2"
TECH_LEF = PLATFORM / "lef/sg13g2_tech.lef"
STDCELL_LEF = PLATFORM / "lef/sg13g2_stdcell.lef"


def spiceinit(folder):
    """The kit's .spiceinit reduced to the MOS models that these decks load, on one thread."""
    for path in (MOS_MODELS, *OSDI, STDCELL_SPICE):
        if not path.is_file():
            raise SystemExit(f"kit: {path} is missing")
    lines = [f"osdi {path}" for path in OSDI] + ["set num_threads=1"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
