"""Planted faults as patches on copies: a deliberate test bug is a unified diff in tests/faults/
that a test or a fault flow applies, with patch -F0 (no fuzz), to COPIES of product files in a
run folder, never to the product itself.  A patch that does not apply whole is an error (the
product moved: write the patch again), never a silent pass."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from . import paths

FAULTS = paths.ROOT / "tests" / "faults"


def copy_patched(patch: Path, files: list[Path], dst: Path) -> list[Path]:
    """Copy `files` into folder `dst` under their own names and apply `patch` there (its paths
    a/<name>, b/<name>); returns the copies, in the order of `files`."""
    patch, dst = Path(patch), Path(dst)
    paths.need(patch, "the fault's patch, committed in tests/faults/")
    dst.mkdir(parents=True, exist_ok=True)
    out = []
    for f in files:
        out.append(dst / Path(f).name)
        shutil.copyfile(paths.need(f, "the product file the fault patches"), out[-1])
    p = subprocess.run(["patch", "--batch", "--binary", "-F0", "--no-backup-if-mismatch", "-r", "-", "-p1", "-d", str(dst),
                        "-i", str(patch.resolve())], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise paths.ShiverError(f"{patch.name} does not apply to copies of "
                                f"{', '.join(Path(f).name for f in files)}:\n{p.stdout}{p.stderr}")
    return out
