"""Cross-check pairs of the benches' figures (issue 17, item 4): area (layout
boundary vs LEF SIZE), bit rate (1/T_slow vs the strobe count), core current
(a second bench vs the whole-core sweep), C's collapse count (tapb edges vs
the counter flops); and the second measurement of the figures CI's benches
record (second, seconds)."""
from __future__ import annotations

import json
import tempfile
from pathlib import Path

from .. import paths, spice
from .xcheck_pair import FF, SS, SWEEP, TT, Pair, _csv, _sweep, record

# tt and the corner where each row binds (min rows: the slowest; max rows: the fastest)
BIND = {"bit_rate": (TT, SS), "core_current": (TT, FF), "rival_c_count_window": (TT, SS)}


def second(block: str, row: str, corner: str):
    """(value, source) of the second measurement of a pre-layout figure at a
    corner of the committed whole-core sweep, or None: the sweep's strobe count
    (bit_rate, A and B), its supply charge over whole periods (core_current),
    C's count from the counter flops (rival_c_counter.md).  For the benches
    that record a datasheet figure in CI (tests/test_rival_{a,b,c}*.py); at tt
    and the corner where the row binds (BIND).  Post-layout bit rate of A and
    B: the strobe count of the whole extracted core (rival_a_resim.csv, the
    rival_b-resim table)."""
    post = corner.endswith(" post-layout")
    if post and row == "bit_rate" and block in "AB" and corner[:-12] in BIND[row]:
        if block == "A":
            return (float(_csv("rival_a_resim.csv")[corner[:-12] + " post"]["f_slow"]),
                    "reports/rival_a_resim.csv post (CLKO edges, whole kpex core)")
        from ..cores.b.post import committed_resim
        return (committed_resim()[0][corner[:-12]]["post-layout"]["f_slow"],
                "reports/rival_b_signoff.md (make rival_b-resim: CLK rises of the kpex core)")
    if corner not in BIND.get(row, ()):
        return None
    if row == "rival_c_count_window" and block == "C":
        from ..cores.c import counter
        return float(counter.committed_counter()[corner]["count"]), "reports/rival_c_counter.md counter flops (whole core)"
    if row == "core_current" or (row == "bit_rate" and block in "AB"):
        r = _sweep(block)[corner]
        return ((r.bit_rate, SWEEP + ": strobe edges") if row == "bit_rate" else
                (r.i_avg, SWEEP + ": charge over whole periods"))
    return None


def seconds(recs: list[dict]) -> list[dict]:
    """The gate records ('<rival> xcheck_<row> <scope>') of every record in
    recs that has a second measurement (second()); hold them with the rest."""
    out = []
    for r in recs:
        s = second(r["block"], r["row"], r["corner"])
        if s:
            out.append(record(Pair(r["block"], r["row"], r["corner"], r["value"], r["source"], *s)))
    return out


# ------------------------------------------------------------------ area
def area_pairs() -> list[Pair]:
    """Area row: each rival's block on die (views.DIES: A, B their cores, C the block
    of core, trim and loop), its drawn boundary (blocks/<block>/layout.py build, the figure
    the layout tests record) against the committed LEF's SIZE."""
    from . import views
    got = {}
    with tempfile.TemporaryDirectory() as d:
        for c in views.DIES:
            b = views.layout_module(c).build(Path(d) / c)
            w, h = views.parse_lef((paths.BLOCKS / c / f"{c}.lef").read_text())["size"]
            got[c] = (b["area_um2"] * 1e-12, w * h * 1e-12, w, h)
    out = []
    for i, c in enumerate(views.DIES):
        a, lef, w, h = got[c]
        other = got[views.DIES[(i + 1) % len(views.DIES)]][0]
        out.append(Pair(views.RIVAL[c], "area", "layout", a, f"blocks/{c}/layout.py boundary",
                        lef, f"blocks/{c}/{c}.lef SIZE {w:g} x {h:g} um",
                        slips={"x2": 2 * a, "/2": a / 2, "side squared (w*w for w*h)": w * w * 1e-12,
                               "another rival's area": other}))
    return out


# ------------------------------------------------------------------ bit rate
def bit_rate_pairs() -> list[Pair]:
    """A and B: 1/T_slow of the slow-ring bench (the committed noisy ring
    benches, rival_<x>_jitter.csv; post-layout: the ring benches in the
    extracted core) against the strobe count of the whole core (CLKO / CLK
    rising edges over whole strobe periods: core_sweep.csv pre, the
    rival_a-resim core post; B post: the resim's strobe window)."""
    out = []
    for x in "AB":
        ring, sw = _csv(f"rival_{x.lower()}_jitter.csv"), _sweep(x)
        f = {c: float(ring[c]["f_slow"]) for c in (TT, SS, FF)}
        for c, other in ((TT, SS), (SS, TT)):
            a = f[c]
            out.append(Pair(x, "bit_rate", c, a, f"reports/rival_{x.lower()}_jitter.csv f_slow (slow-ring bench)",
                            sw[c].bit_rate, SWEEP + ": strobe edges",
                            slips={"x2 (both strobe edges)": 2 * a, "/2": a / 2, f"{other[4:6]} for {c[4:6]}": f[other],
                                   f"ff (the max) for {c[4:6]}": f[FF]}))
    post = _csv("rival_a_postlayout.csv")
    res = _csv("rival_a_resim.csv")
    fp = {c: float(post[c]["f_slow"]) for c in (TT, SS, FF)}
    for c, other in ((TT, SS), (SS, TT)):
        a = fp[c]
        out.append(Pair("A", "bit_rate", c + " post-layout", a,
                        "reports/rival_a_postlayout.csv f_slow (ring benches in the kpex core)",
                        float(res[c + " post"]["f_slow"]), "reports/rival_a_resim.csv post (CLKO edges, whole kpex core)",
                        slips={"x2 (both strobe edges)": 2 * a, "/2": a / 2, f"{other[4:6]} for {c[4:6]}": fp[other],
                               "pre-layout for post": float(_csv("rival_a_jitter.csv")[c]["f_slow"])}))
    from ..cores.b.post import committed_resim
    rb, _ = committed_resim()
    bp = {d["corner"]: d for d in json.loads((paths.REPORTS / "rival_b_postlayout.json").read_text())}
    for c, other in ((TT, SS), (SS, TT)):
        a = rb[c]["post-layout"]["f_slow"]
        out.append(Pair("B", "bit_rate", c + " post-layout", a,
                        "reports/rival_b_signoff.md (make rival_b-resim: CLK rises of the kpex core)",
                        bp[c]["slow"]["f"], "reports/rival_b_postlayout.json slow f (seeded noisy bench, kpex core)",
                        slips={"x2 (both strobe edges)": 2 * a, "/2": a / 2,
                               f"{other[4:6]} for {c[4:6]}": rb[other]["post-layout"]["f_slow"],
                               "pre-layout for post": rb[c]["pre-layout"]["f_slow"]}))
    return out


# ------------------------------------------------------------------ current
def current_pairs() -> list[Pair]:
    """Pre-layout core current at tt and ff (the row binds at ff): the
    datasheet's bench against the whole-core sweep's supply charge over whole
    strobe (A, B) or run (C) periods; B's post-layout bench (the resim's split
    windows) against the same sweep on its pre-layout netlist."""
    from ..cores.c import benches, counter
    from ..cores.b.post import committed_resim
    out = []
    res = _csv("rival_a_resim.csv")
    bj = {d["corner"]: d for d in json.loads((paths.REPORTS / "rival_b_benches.json").read_text())}
    cc = counter.committed_counter()
    rbs, _ = committed_resim()
    first = {
        "A": ({c: float(res[c + " pre"]["i_avg"]) for c in (TT, SS, FF)},
              "reports/rival_a_resim.csv pre (make rival_a-resim, whole core, 20 ps)"),
        "B": ({c: bj[c]["i_core"] for c in (TT, SS, FF)},
              "reports/rival_b.md / rival_b_benches.json i_core (split ring benches + flops)"),
        "C": ({c: cc[c]["q_fc"] * 1e-15 / benches.T_RUN for c in (TT, SS, FF)},
              "reports/rival_c_counter.md (counter race, charge per T_RUN)"),
        "B resim": ({c: rbs[c]["pre-layout"]["i_core"] for c in (TT, SS, FF)},
                    "reports/rival_b_signoff.md pre (make rival_b-resim, noiseless split windows, CLK held: the "
                    "bench of B's post-layout current)"),
    }
    for x, (v, src) in first.items():
        sw = _sweep(x.split()[0])
        for c in (TT, FF):
            a = v[c]
            slips = {"x2": 2 * a, "/2": a / 2, "ss (the min) for ff" if c == FF else "ss for tt": v[SS]}
            if c == FF:
                slips["tt for ff"] = v[TT]
            out.append(Pair(x.split()[0], "core_current", c, a, src, sw[c].i_avg,
                            SWEEP + ": charge over whole periods", slips=slips,
                            scope=f"{c[4:6]} pre resim-bench" if " " in x else ""))
    return out


A_RESIM_POST = "reports/rival_a_resim.csv post (make rival_a-resim: whole kpex core from the DC state of EN low, 20 ps)"


def a_post_current_pair(corner, i: float, src: str) -> Pair:
    """A's post-layout core current at a corner: the committed rival_a-resim
    figure (the datasheet's; CI's ff post run repeats its deck) against i, a
    second bench on the same extracted core (blocks/rival_a/layout.py
    post_current: the sweep's supply ramp and EN, one whole strobe period
    after the start-up one).  Slips: x2, /2, each other corner's resim figure."""
    res = _csv("rival_a_resim.csv")
    v = {c: float(res[c + " post"]["i_avg"]) for c in (TT, SS, FF)}
    cn = spice.corner_name(corner)
    a = v[cn]
    return Pair("A", "core_current", cn + " post-layout", a, A_RESIM_POST, i, src,
                slips={"x2": 2 * a, "/2": a / 2, **{f"{o[4:6]} for {cn[4:6]}": v[o] for o in v if o != cn}})


# ------------------------------------------------------------------ C's count
def count_pairs() -> list[Pair]:
    """C's collapse count at tt and ss (the window's low end binds at ss): the
    counter's clock edges at tapb of the ring-only race (the datasheet's bench,
    tests/test_rival_c.py short form) against the count read from the counter
    flops of the whole core (reports/rival_c_counter.md)."""
    from ..cores.c import counter
    cc = counter.committed_counter()
    out = []
    for c, other in ((TT, SS), (SS, TT)):
        a = cc[c]["ring_count"]
        out.append(Pair("C", "rival_c_count_window", c, a, "reports/rival_c_counter.md ring-only race (tapb edges)",
                        cc[c]["count"], "reports/rival_c_counter.md counter flops (whole core)",
                        slips={"x2 (both edges of tapb)": 2 * a, "/2": a / 2, f"{other[4:6]} for {c[4:6]}":
                               cc[other]["ring_count"], f"ff (the max) for {c[4:6]}": cc[FF]["ring_count"]}))
    return out

