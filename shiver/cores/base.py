"""What a core declares to the lower layers and the flows (one interface): its block, its
whole-core bench, the inverter geometries that size its noise sources, and its generator.
The lower layers take these as arguments; the flows take each core's ``CORE`` from the
registry (shiver.cores)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable


@dataclass(frozen=True)
class Bench:
    """A core in the whole-core bench (shiver.wholecore): supply ramp, enable, a supply step,
    noiseless; the sweep, start-up and max-step flows run it at every corner."""
    name: str             # "A", "B", "C"
    netlist: Path
    dut: str              # instance line (pins by the subckt's port order)
    nodes: tuple          # wrdata nodes (without the supply current)
    kind: str             # "free" (strobe edges) or "race" (EN runs to collapse)
    t_strobe_tt: float    # strobe period at tt (first guess; refined by retry)
    tmax: float           # max time step
    stdcells: bool = False
    en_pin: str = ""      # "" = no enable: start-up from the supply ramp
    loads: str = ""


@dataclass(frozen=True)
class Core:
    name: str                                   # "A", "B", "C"
    block: str                                  # blocks/<block>/: the core of record
    what: str                                   # one line: the principle
    jitter_csv: str                             # reports/<file>: the generator's rows (tt/ss/ff)
    bench: Bench                                # the whole-core bench of the core of record
    noise_geometries: Callable[[], list]        # [(noise.Geometry, {corner: t_stage})] that size its noise
    generator: Callable[..., object]            # (row, flicker_scale) -> the generator of a row
    die: str = ""                               # blocks/<die>/: all on die the core needs (its area row); "" = block

    @property
    def die_block(self) -> str:
        return self.die or self.block
