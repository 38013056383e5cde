"""Rival C, edge racing: two edges race round one ring until one catches the other, a
stdcell counter counts the laps (blocks/rival_c); the trimmed core (blocks/rival_c_trim) and
its tuning loop (blocks/rival_c_tune), on die as one block (blocks/rival_c_block).  CORE is what it declares to the lower layers and the
flows (shiver.cores.base.Core)."""
from ... import paths
from ..base import Bench, Core

JITTER_CSV = "rival_c_trim_jitter.csv"
_NODES = ("v(xc.n0)", "v(xc.tapb)") + tuple(f"v(Q{i})" for i in range(8)) + ("v(OVF)",)

#: the trimmed core in the whole-core bench; TRIM0..4 held at a code by the bench's sources
TRIM_BENCH = Bench("C", paths.BLOCKS / "rival_c_trim" / "rival_c_trim.spice",
                   "XC EN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 OVF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DIR VDD 0 rival_c_trim",
                   _NODES, "race", 0.0, 10e-12, stdcells=True, en_pin="EN")


def noise_geometries() -> list:
    """The ring's reference inverter (150/300 nm at the ring's L), stage delay per corner."""
    from ... import noise
    from .design import DESIGN
    return [(noise.Geometry("C ring", 150e-9, 300e-9, DESIGN.l * 1e-9, "rival_c_jitter.csv t_stage"),
             {c: float(r["t_stage"]) for c, r in noise.corner_rows("rival_c_jitter.csv")})]


def generator(row: dict, flicker_scale: float | None = None):
    """A row of the trimmed core with its loop (a `plant` column): shiver.cores.c.gen; an
    untrimmed row: bitgen's race model."""
    if (row.get("plant") or "").strip():
        from .gen import from_row
        return from_row(row, flicker_scale)
    from ... import bitgen
    return bitgen.make_rival(row, flicker_scale)


CORE = Core(
    name="C", block="rival_c", what="edge racing with a stdcell collapse counter", jitter_csv=JITTER_CSV,
    bench=Bench("C", paths.BLOCKS / "rival_c" / "rival_c.spice",
                "XC EN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 OVF VDD 0 rival_c", _NODES, "race", 0.0, 10e-12,
                stdcells=True, en_pin="EN"),
    noise_geometries=noise_geometries, generator=generator,
    die="rival_c_block")       # the trimmed core, its trim and loop as one block (issue 28)
