"""The registry of the three rival cores, one package each (a: dual-oscillator sampling,
b: delay-line sampling, c: edge racing with its drift trim and tuning loop).  The flows take
the cores from here; lower layers never import a core (shiver/layers.py)."""
from importlib import import_module

NAMES = ("A", "B", "C")


def get(name: str):
    """The interface (shiver.cores.base.Core) of rival `name` (A, B or C)."""
    if str(name).upper() not in NAMES:
        from ..paths import ShiverError
        raise ShiverError(f"no core {name!r} (cores: {', '.join(NAMES)})")
    return import_module(f"{__name__}.{name.lower()}").CORE


def all_cores() -> list:
    return [get(n) for n in NAMES]


def generator(row: dict, flicker_scale: float | None = None):
    """The generator of one jitter-table row, made by the row's core (column `rival`)."""
    return get(row["rival"].strip()).generator(row, flicker_scale)
