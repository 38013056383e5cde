"""Where things live. One place, so a report line can name its origin."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
WORK = BUILD / "work"
REPORTS = ROOT / "reports"
SPEC = ROOT / "spec"
BENCHES = ROOT / "benches"
BLOCKS = ROOT / "blocks"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
KIT = PDK_ROOT / PDK
NGSPICE_MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice"


def csv_rows(path) -> list[dict]:
    """The rows of one of our committed csv files (its '#' comment lines skipped)."""
    import csv
    with open(path) as fh:
        return list(csv.DictReader(ln for ln in fh if not ln.startswith("#")))
