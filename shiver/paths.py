"""Where things live. One place, so a report line can name its origin.

WORK is the run folder root: build/work, or build/work/<worker> under a
pytest-xdist worker (PYTEST_XDIST_WORKER, which xdist sets before a worker
imports anything), so two workers never share a folder for the same deck.
Caches shared on purpose between workers (signoff.once_per_run, under
build/<core>_layout/) are not run folders and do not live here.
"""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
WORK = BUILD / "work" / os.environ.get("PYTEST_XDIST_WORKER", "")
REPORTS = ROOT / "reports"
SPEC = ROOT / "spec"
BENCHES = ROOT / "benches"
BLOCKS = ROOT / "blocks"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "ihp-sg13g2")
KIT = PDK_ROOT / PDK
NGSPICE_MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice"


class ShiverError(Exception):
    """Bad input (kit, corner, missing file): its message is one line that
    names what is missing and how to fix it (shiver.cli prints just that)."""


def check_kit() -> None:
    """The kit the benches are written for is the one set, and it is there."""
    if PDK != "ihp-sg13g2":
        raise ShiverError(f"PDK={PDK}: shiver's benches are written for ihp-sg13g2; "
                          "set PDK=ihp-sg13g2 (make does)")
    if not SPICEINIT.is_file():
        raise ShiverError(f"PDK_ROOT={PDK_ROOT}: no ihp-sg13g2 kit there ({SPICEINIT} is missing); "
                          "set PDK_ROOT to the folder that holds ihp-sg13g2 (make's default: /opt/pdk)")


def need(path, how: str) -> Path:
    """`path`, which must exist; else a ShiverError naming it and `how` it is written."""
    p = Path(path)
    if not p.exists():
        raise ShiverError(f"{p} is missing: {how} writes it")
    return p


def csv_rows(path) -> list[dict]:
    """The rows of one of our committed csv files (its '#' comment lines skipped)."""
    import csv
    with open(path) as fh:
        return list(csv.DictReader(ln for ln in fh if not ln.startswith("#")))


def code_commit() -> str:
    """The commit of the code that writes a long report (git HEAD, 12
    digits), '+dirty' when shiver/, benches/, blocks/ or spec/ differ from it:
    a long report carries it with its noise seed key (issue 16), so its
    figures can be reproduced from that commit."""
    import subprocess
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short=12", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", "shiver", "benches", "blocks", "spec")
    return head + ("+dirty" if dirty else "")
