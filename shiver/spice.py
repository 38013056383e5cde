"""Batch ngspice runner and parsers.

Every bench is a SPICE deck text (usually rendered from a template in
``benches/``) with a ``.control`` block. `run()` writes it into its own folder
under build/work, puts the kit's .spiceinit beside it (PDK=ihp-sg13g2; plus one
model-evaluation thread per process, SPICEINIT_EXTRA), runs
``ngspice -b`` and returns the log plus parsed ``meas``/``print`` scalars and any
``wrdata`` tables. `run_many()` runs decks in parallel processes.

No run has a wall-clock limit: its length is set by its deck's counts (tstop =
N periods / laps / races, and the max step), so a slow machine gives the same
run, later.  The one stop besides is ngspice's own count guard: a transient
whose step falls below its minimum stops ("timestep too small"); at the
operating point it prints "Error:", which run(check=True) raises on.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import noisesrc, paths
from .paths import ShiverError

# the operating conditions of spec/spec.toml [conditions]
from . import spec as _spec  # noqa: E402
_COND = _spec.conditions()
CORNERS = tuple(_COND["process"])
VDDS = tuple(float(v) for v in _COND["vdd"])
TEMPS = tuple(float(t) for t in _COND["temp"])
#: tt, the slow extreme (mos_ss, low supply, hot) and fast extreme (mos_ff, high supply, cold)
TT, SLOW, FAST = ((_COND[k][0], float(_COND[k][1]), float(_COND[k][2])) for k in ("tt", "slow", "fast"))
SHORT_CORNERS = (TT, SLOW, FAST)


def all_corners():
    return [(c, v, t) for c in CORNERS for v in VDDS for t in TEMPS]


def corner_name(corner) -> str:
    c, v, t = corner
    return f"{c}_{v:.2f}V_{int(t)}C".replace("-", "m")


def corner(name: str):
    """The corner named on a command line: tt, ss, ff (TT, SLOW, FAST) or one
    of the 27 corner_name()s, e.g. mos_ss_1.08V_125C."""
    known = {"tt": TT, "ss": SLOW, "ff": FAST, **{corner_name(c): c for c in all_corners()}}
    if name not in known:
        raise ShiverError(f"unknown corner {name!r}; known: tt, ss, ff, or "
                          "{mos_tt|mos_ss|mos_ff}_{1.08|1.20|1.32}V_{m40|27|125}C (27 names, "
                          "e.g. mos_tt_1.20V_27C)")
    return known[name]


def model_lib_line(corner: str) -> str:
    """``.lib`` line for MOS corner (mos_tt, mos_ss, mos_ff, mos_tt_mismatch)."""
    if corner.removesuffix("_mismatch") not in CORNERS:
        raise ShiverError(f"unknown MOS corner {corner!r}; known: mos_tt, mos_ss, mos_ff "
                          "(each also with _mismatch)")
    return f".lib cornerMOSlv.lib {corner}"


class SpiceError(RuntimeError):
    pass


@dataclass
class Result:
    deck: Path
    log: str
    values: dict = field(default_factory=dict)

    def __getitem__(self, k):
        return self.values[k]

    def table(self, name: str) -> np.ndarray:
        """A wrdata file written by the deck into its folder, as an array."""
        return read_wrdata(self.deck.parent / name)


_SCALAR = re.compile(r"^\s*([@A-Za-z_][\w\.\(\)#\[\]:-]*)\s*=\s*([-+0-9.eEinfa]+)", re.M)


def parse_scalars(log: str) -> dict:
    vals = {}
    for m in _SCALAR.finditer(log):
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return vals


def read_wrdata(path) -> np.ndarray:
    """ngspice ``wrdata`` output (x y pairs per vector, whitespace separated)."""
    return np.loadtxt(path, ndmin=2)


SPICEINIT_EXTRA = "\n* shiver (shiver/spice.py): one model-evaluation thread per ngspice\nset num_threads=1\n"


_INCLUDE = re.compile(r"^\.(?:include|inc|lib)\s+[\"']?(/[^\s\"']+)", re.M | re.I)


_TRNOISE = re.compile(r"^[^*\n][^\n]*\btr(?:noise|random)\s*\(", re.M | re.I)


def run(deck: str, name: str | None = None, workdir: Path | None = None,
        check: bool = True, trnoise_ok: bool = False) -> Result:
    """Run `deck` in workdir, or paths.WORK / name (name: the deck's sha1).
    No wall-clock limit: the deck's counts (tstop, max step) set its length.
    Bad input (kit, ngspice, a file the deck includes) is a ShiverError
    raised before anything is written.  A deck with ngspice's trnoise or
    trrandom (not seedable: its figure moves run to run) is refused unless
    trnoise_ok (the static test's reference run): benches use the seeded
    sources of shiver.noisesrc."""
    paths.check_kit()
    if not trnoise_ok and _TRNOISE.search(deck):
        raise ShiverError("the deck uses ngspice's trnoise/trrandom, which ngspice 45 cannot seed; "
                          "pass seed=<key> to shiver.noise.source(s) (shiver.noisesrc)")
    if shutil.which("ngspice") is None:
        raise ShiverError("ngspice is not on PATH; install it (make setup does: apt-get install ngspice)")
    for inc in _INCLUDE.findall(deck):
        if not Path(inc).exists():
            raise ShiverError(f"the deck includes {inc}, which is missing; write it first "
                              "(the make target of its block, mk/*.mk)")
    if name is None:
        name = hashlib.sha1(deck.encode()).hexdigest()[:12]
    d = Path(workdir) if workdir else paths.WORK / name
    d.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit (OSDI models, source path) + one OpenMP thread: ngspice 45
    # evaluates the OSDI PSP devices on 2 threads by default, which gave no speed-up
    # on a rival B deck (11.9 s vs 11.5 s wall) for +65 % CPU, and far worse under
    # load; the waveforms are bit-identical (tests/test_spice.py)
    (d / ".spiceinit").write_text(paths.SPICEINIT.read_text() + SPICEINIT_EXTRA)
    f = d / "deck.cir"
    f.write_text(deck)
    noisesrc.write_streams(deck, d)        # the seeded noise sources' files (*@noise lines)
    env = dict(os.environ, PDK_ROOT=str(paths.PDK_ROOT), PDK=paths.PDK,
               OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", f.name], cwd=d, env=env,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    (d / "ngspice.log").write_text(log)
    bad = p.returncode != 0 or re.search(
        r"^(Error|.*fatal|.*no such|.*could not find)", log, re.M | re.I)
    if check and bad:
        raise SpiceError(f"ngspice failed in {d} (rc={p.returncode}):\n{log[-3000:]}")
    return Result(f, log, parse_scalars(log))


def run_many(decks: dict, jobs: int | None = None, **kw) -> dict:
    """Run {name: deck} in parallel ngspice processes; returns {name: Result}."""
    jobs = jobs or int(os.environ.get("NPROC", os.cpu_count() or 2))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {k: ex.submit(run, v, k, **kw) for k, v in decks.items()}
        return {k: f.result() for k, f in futs.items()}


# --- the kit model's stated range -------------------------------------------------

def model_range() -> dict:
    """{'L': (lo, hi), 'W': (lo, hi)} in um: the valid range the kit states
    for its lv MOS model (header of cornerMOSlv.lib, 'Valid range for model')."""
    text = (paths.NGSPICE_MODELS / "cornerMOSlv.lib").read_text()
    i = text.index("Valid range for model")
    out = {}
    for k, lo, hi in re.findall(r"([LW])\s*=\s*\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*um", text[i:i + 300]):
        out[k] = (float(lo), float(hi))
    if set(out) != {"L", "W"}:
        raise ShiverError(f"{paths.NGSPICE_MODELS / 'cornerMOSlv.lib'}: no L and W valid range in its header")
    return out


def out_of_range(netlist: str, rng: dict | None = None) -> list[str]:
    """Our own sg13_lv_nmos/pmos instances of a netlist whose W or L (per
    finger) lies outside the kit model's valid range: 'XNAME w=..u l=..u'."""
    rng = rng or model_range()
    bad = []
    for ln in netlist.splitlines():
        f = ln.split()
        if not f or f[0][0] not in "xX" or not any(x in ("sg13_lv_nmos", "sg13_lv_pmos") for x in f):
            continue
        kv = dict(x.lower().split("=", 1) for x in f if "=" in x)
        w = float(kv["w"].rstrip("u")) / float(kv.get("ng", 1))
        l = float(kv["l"].rstrip("u"))
        if not (rng["W"][0] <= w <= rng["W"][1] and rng["L"][0] <= l <= rng["L"][1]):
            bad.append(f"{f[0]} w={w:g}u l={l:g}u")
    return bad
