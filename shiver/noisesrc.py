"""Seeded drain-current noise for ``.tran``: the same spectrum as ngspice's
``trnoise``, but from a numpy stream that a fixed seed reproduces.

ngspice 45 fills trnoise's random pool from its process id, whatever
``rndseed``, ``setseed`` or ``.options seed`` say (issue 16), so a trnoise
figure moves from run to run.  Here each source is an XSPICE ``filesource``
(an analog code model of the ngspice distribution, bench files only) that
reads a two-column file (time, current) written by `write_streams()` into the
run folder just before ngspice starts:

* the samples: white ``NA * N(0,1)`` every NT, plus (flicker) ``NAMP * N(0,1)``
  filtered by Kasdin's ``(1 - z^-1)^(-af/2)``, the generator trnoise itself
  uses (src/frontend/trannoise/1-f-code.c), so NA, NAMP, NT come from the same
  sizing (`noise.trnoise`) and the one-sided PSD is the same:
  ``2 NA^2 NT sinc^4(f NT) + 2 NAMP^2 NT sinc^4(f NT) / (2 pi f NT)^af``;
* the 1/f filter is a *circular* convolution over the record (as trnoise's
  FFT product of length n), so the stream is stationary: every stretch of the
  record, the first included, holds the same low-frequency content down to
  1/record.  A linear convolution from a zero state would start with no
  history (the variance of a mean over the first fifth of the record is 0.42x
  the stationary one at af = 1; a bench that measures right after t = 0,
  C's race, would see too little drift).  Unlike trnoise we do not subtract
  the first sample (trnoise pins its 1/f part to 0 A at t = 0, which adds a
  per-run constant of one sample's whole flicker variance);
* hold/interpolation: filesource interpolates linearly between the samples
  (``amplstep=false``), as trnoise does: sinc^4(f NT), -1 dB at 0.19/NT, above
  the ring's band for NT = t_stage/5.  Unlike trnoise it sets no breakpoint at
  the samples; the solver finds the slope changes by its truncation-error
  control (accepted and rejected steps: reports/noise_static.md);
* the seed: ``sha256(key)`` of a text key that names the bench, corner,
  device and run (`stream_seed`).  The key, not the amplitude, picks the
  stream: the same key at scale 0.1 or 0 is the same waveform x0.1 or x0 (the
  noise/10 fault, the solver's floor).

The deck carries one ``*@noise`` line per source with every number the file is
made from; the deck's own text therefore names its run folder (spice.run: sha1
of the deck) and the same deck always gives the same file and the same figure.
"""
from __future__ import annotations

import hashlib
import math
import re
from pathlib import Path

import numpy as np

from .paths import ShiverError

#: the file of one source in its run folder
_LINE = re.compile(r"^\*@noise\s+(.*)$", re.M)
_TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.M | re.I)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def stream_seed(key: str) -> int:
    """64-bit seed of the stream named `key` (bench|corner|device|run)."""
    return int.from_bytes(hashlib.sha256(key.encode()).digest()[:8], "little")


def kasdin(af: float, n: int) -> np.ndarray:
    """Impulse response of (1 - z^-1)^(-af/2), n taps: h0 = 1,
    h_k = h_{k-1} (k - 1 + af/2) / k."""
    k = np.arange(1, n)
    return np.concatenate(([1.0], np.cumprod((k - 1 + af / 2) / k)))


def samples(na: float, nt: float, af: float, namp: float, n: int, seed: int) -> np.ndarray:
    """n samples (A) every nt: white NA-rms plus Kasdin 1/f^af of NAMP-rms
    white, circularly filtered (none if namp = 0), from one numpy stream."""
    rng = np.random.default_rng(seed)
    x = rng.standard_normal(n) * na
    if namp > 0:      # circular: stationary over the record (module docstring)
        w = rng.standard_normal(n) * namp
        x += np.fft.irfft(np.fft.rfft(w) * np.fft.rfft(kasdin(af, n)), n)
    return x


def lines(name: str, pos: str, neg: str, na: float, nt: float, af: float, namp: float,
          key: str, kind: str = "i") -> str:
    """Deck lines of one seeded source from `pos` to `neg` (a current, like
    ``I<name> pos neg``; kind "v": a voltage source between them)."""
    name = name.lower()
    port = "%id" if kind == "i" else "%vd"
    return (f"a{name} {port}([{pos} {neg}]) nzm_{name}\n"
            f".model nzm_{name} filesource (file=\"nz_{name}.txt\" amploffset=[0] amplscale=[1] "
            f"timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
            f"*@noise file=nz_{name}.txt na={na:.6g} nt={nt:.6g} af={af:.4g} namp={namp:.6g} "
            f"seed={stream_seed(key)} key={key}\n")


def number(text: str) -> float:
    """A SPICE number: 2u, 1.5e-9, 10meg."""
    m = re.fullmatch(r"([-+0-9.eE]+?)(t|g|meg|k|m|u|n|p|f)?[a-z]*", text.strip().lower())
    if not m:
        raise ShiverError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def tstop(deck: str) -> float:
    """The longest ``tran`` stop time of a deck."""
    stops = [number(m.group(2)) for m in _TRAN.finditer(deck)]
    if not stops:
        raise ShiverError("a deck with seeded noise sources (*@noise) has no tran line to size them by")
    return max(stops)


def directives(deck: str) -> list[dict]:
    out = []
    for m in _LINE.finditer(deck):
        kv = dict(x.split("=", 1) for x in m.group(1).split())
        out.append(kv)
    return out


def write_streams(deck: str, folder: Path) -> int:
    """Write every ``*@noise`` source's file of `deck` into `folder`, covering
    the deck's tran stop (+ 2 samples); returns the number of samples written."""
    ds = directives(deck)
    if not ds:
        return 0
    t_end, total = tstop(deck), 0
    for d in ds:
        nt = float(d["nt"])
        n = int(math.ceil(t_end / nt)) + 2
        x = samples(float(d["na"]), nt, float(d["af"]), float(d["namp"]), n, int(d["seed"]))
        np.savetxt(Path(folder) / d["file"], np.column_stack((np.arange(n) * nt, x)), fmt="%.10e %.7e")
        total += n
    return total
