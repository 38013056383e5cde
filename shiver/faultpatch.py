"""Planted faults as patches on copies: a deliberate test bug is a unified diff in tests/faults/
that a test or a fault flow applies, with patch -F0 (no fuzz), to COPIES of product files in a
run folder, never to the product itself.  A patch that does not apply whole is an error (the
product moved: write the patch again), never a silent pass."""
from __future__ import annotations

import shutil
import subprocess
import sys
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


def load_patched(patch: Path, file: Path, dst: Path, package: str = ""):
    """A patched copy of the Python file `file` (copy_patched into `dst`), loaded as a module
    of its own (named after the file and the patch; inside `package`, e.g. "shiver.layout",
    so the copy of a package module resolves its relative imports there), so a test calls
    the faulty code without running it as a script.  The copy must find its inputs by the
    checkout's paths (shiver.paths), not by its own __file__."""
    import importlib.util
    cp, = copy_patched(patch, [file], dst)
    name = f"{Path(file).stem}__{Path(patch).stem}"
    s = importlib.util.spec_from_file_location(f"{package}.{name}" if package else name, cp)
    m = importlib.util.module_from_spec(s)
    sys.modules[s.name] = m          # dataclasses and pickling look a module up by its name
    s.loader.exec_module(m)
    return m


def ring_cells(fault: str, dst: Path):
    """shiver.layout.cells with the ring's planted fault tests/faults/ring_<fault>.patch, as a
    patched copy in `dst` (for shiver.signoff.build(..., draw=) or its ring_cell)."""
    return load_patched(FAULTS / f"ring_{fault}.patch", paths.ROOT / "shiver" / "layout" / "cells.py",
                        dst, package="shiver.layout")
