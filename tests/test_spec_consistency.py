"""Issue 14 item 6: the corners, the MC library/seeds/runs, the extraction per
corner and every limit quoted in the reports are held to spec/spec.toml
([conditions] and the rows).  No ngspice: the MC code paths run with
spice.run / run_many replaced by a recorder that keeps each deck and stops."""
import concurrent.futures
import inspect
import re
from types import SimpleNamespace

import pytest

from shiver.flows import corebench
from shiver import mismatch, noise, paths, ringbench, ringsim, signoff, spec, spice
from shiver.cores.a import design as rival_a_design, mc as rival_a_mc, sampler as rival_a_sampler
from shiver.cores.b import benches as b_benches, mc as b_mc, post as b_post
from shiver.cores.c import mc, post

COND = spec.conditions()
ROWS = spec.load()
MC = ROWS["mc_spread"]
SEEDS = [int(MC["seed"]) + k for k in range(int(MC["runs"]))]


def _corner(k):
    c, v, t = COND[k]
    return (c, float(v), float(t))


# ---------------------------------------------------------------- (1) corners
def test_corner_set_is_the_spec():
    want = {(c, float(v), float(t)) for c in COND["process"] for v in COND["vdd"] for t in COND["temp"]}
    got = spice.all_corners()
    assert len(got) == len(set(got)) == 27 and set(got) == want
    assert spice.SHORT_CORNERS == (_corner("tt"), _corner("slow"), _corner("fast"))
    assert (min(COND["vdd"]), max(COND["vdd"])) == (ROWS["supply"]["lo"], ROWS["supply"]["hi"])
    order = corebench.extremes_first(spice.all_corners())
    assert sorted(order) == sorted(want) and order[:2] == [spice.SLOW, spice.FAST]
    assert not [k for k in spec.load() if k == "conditions"]         # load(): rows only


# ------------------------------------------------- (2), (3) MC library, seeds, runs
class _Stop(Exception):
    pass


class _Serial:
    """ThreadPoolExecutor stand-in: every job is called (in order) even when
    an earlier one stopped, so all the runs a code path asks for are seen."""
    def __init__(self, *a, **k):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *a):
        return False

    def map(self, fn, *its):
        out, stop = [], None
        for args in zip(*its):
            try:
                out.append(fn(*args))
            except _Stop as e:
                stop = e
        if stop:
            raise stop
        return out


@pytest.fixture
def rec(monkeypatch, tmp_path):
    """[(deck text incl. its circuit.cir, name)] of every ngspice run asked for."""
    calls = []
    monkeypatch.setattr(concurrent.futures, "ThreadPoolExecutor", _Serial)
    monkeypatch.setattr(corebench, "ThreadPoolExecutor", _Serial)
    monkeypatch.setattr(rival_a_mc, "ThreadPoolExecutor", _Serial)

    def run(deck, name, *a, **k):
        circ = tmp_path / name / "circuit.cir"
        calls.append((deck + (circ.read_text() if circ.exists() else ""), name))
        raise _Stop(name)

    def run_many(decks, *a, **k):
        calls.extend((d, n) for n, d in decks.items())
        raise _Stop("run_many")

    monkeypatch.setattr(paths, "WORK", tmp_path)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "run_many", run_many)
    return calls


def _mc(calls):
    """(seed, {MOS lib sections}) of the seeded runs, in seed order."""
    out = []
    for deck, _ in calls:
        libs = set(re.findall(r"\.lib cornerMOSlv\.lib (\S+)", deck))
        m = re.search(r"set rndseed=(\d+)", deck) or re.search(r"\.option seed=(\d+)", deck)
        if m and ("rndseed" in m.group(0) or any(x.endswith("_mismatch") for x in libs)):
            out.append((int(m.group(1)), libs))     # a nominal (trnoise-seeded) run is not MC
    return sorted(out)


def _post_stub(c, post, periods=6):         # b_mc.mc_post's extracted-core deck, pre-layout here
    return b_benches.ring_deck(c, "slow", 8, noise_scale=0.0)


MC_PATHS = {   # name: (call, the seeds seen: b_mc.mc runs 2 decks a seed; mc_a stops at its first ring)
    "rival_a_mc.mc_a": (lambda c: rival_a_mc.mc_a(corner=c), SEEDS),
    "rival_a_mc.mc_a_sampler": (lambda c: rival_a_mc.mc_a_sampler(corners=[c], netlist="core.spice"), SEEDS),
    "b_mc.mc": (lambda c: b_mc.mc(corner=c), sorted(SEEDS * 2)),
    "b_mc.mc_post": (lambda c: b_mc.mc_post(corners=[c], post="core.spice"), SEEDS),
    "rival_c.mc": (lambda c: mc.mc(c), SEEDS),
    "ringbench.monte_carlo": (lambda c: ringbench.monte_carlo(corner=c), SEEDS),
    "rival_a_sampler.sens_main": (lambda c: rival_a_sampler.sens_main(c, n_mc=3, path=paths.WORK / "x.csv"),
                                  SEEDS[:1]),
}


@pytest.mark.parametrize("name", MC_PATHS)
@pytest.mark.parametrize("which", ["tt", "slow", "fast"])
def test_mc_library_seeds_and_runs(rec, monkeypatch, name, which):
    """Each MC code path, at each CI corner: the corner's mismatch library of
    [conditions] and seeds mc_spread.seed + k, k < mc_spread.runs (the CI tests
    pass a smaller runs; the seeds stay these).  rival_a_sampler.sens_main's dice stop
    at the first, so only its first seed is seen."""
    monkeypatch.setattr(b_mc, "mc_taps_deck", _post_stub)
    monkeypatch.setattr(b_mc, "post_sigma_w", lambda c, *a: 1.0)
    dn = noise.DevNoise(1e-24, 0.0, 1.0, 0.0)
    monkeypatch.setattr(b_benches, "dev_noise", lambda c, dev, t_stage: noise.InvNoise(c, 0.6, 1e-6, dn, dn))
    monkeypatch.setattr(ringsim, "power", lambda c, r: SimpleNamespace(f=2.5e9))
    nom = SimpleNamespace(edge_rise=1e-10, edge_fall=1e-10, dt_rise=0.0, dt_fall=0.0)
    monkeypatch.setattr(rival_a_sampler, "skew_sensitivity", lambda *a, **k: dict(rows=[], nominal=nom))
    c = _corner(which)
    call, seeds = MC_PATHS[name]
    with pytest.raises(_Stop):
        call(c)
    mc = _mc(rec)
    assert [s for s, _ in mc] == seeds
    assert all(libs == {COND["mismatch"][c[0]]} for _, libs in mc), mc[:3]


def test_mismatch_lib_is_the_spec():
    for p in COND["process"]:
        deck = "x\n" + spice.model_lib_line(p) + "\ny\n"
        assert mismatch.mismatch_lib(deck, p) == "x\n" + spice.model_lib_line(COND["mismatch"][p]) + "\ny\n"


def test_mismatch_sections_exist_in_the_kit():
    lib = (paths.NGSPICE_MODELS / "cornerMOSlv.lib").read_text()
    for p in COND["process"]:
        for sec in (p, COND["mismatch"][p]):
            assert re.search(rf"^\.LIB {sec}\s*$", lib, re.M | re.I), sec


# ---------------------------------------------------------------- (4) extraction
def test_extraction_pairing(monkeypatch, tmp_path):
    """One kpex 2.5D extraction per core serves every simulation corner: the
    spec pairs each process corner with it, the kpex call carries the spec's
    arguments and no corner, and no extraction entry point takes a corner."""
    assert set(COND["extraction"]) == set(COND["process"])
    assert set(COND["extraction"].values()) == {"kpex 2.5D"}
    import pex_gates
    cmd, args = pex_gates.kpex_command(monkeypatch, tmp_path), COND["extraction_args"]
    it = iter(cmd)
    assert all(a in it for a in args), cmd                  # in this order
    assert not [x for x in cmd if re.search(r"corner|temp|mos_", x, re.I)], cmd
    mods = [rival_a_design.layout(), b_post.layout_module(), post.layout_module()]
    for f in [signoff.pex, signoff.extracted, b_post.post_netlist, post.post_netlist] + [m.extracted for m in mods]:
        assert not [p for p in inspect.signature(f).parameters if re.search(r"corner|temp|vdd", p)], f


# ---------------------------------------------------------------- (5) quoted limits
_NUM = r"(\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
_UNITS = {"uA": ("core_current", 1e-6), "µA": ("core_current", 1e-6), "Mbit/s": ("bit_rate", 1e6),
          "um^2": ("area", 1e-12), "µm²": ("area", 1e-12), "bit/bit": ("min_entropy", 1)}
# a unitless figure belongs to the nearest of these keywords at most 50 characters before it
_KEYS = [(r"min_entropy|min-entropy|H_min", "min_entropy"), (r"vn_bias|vN bias", "vn_bias")]
_CMP = r"(?:\blimit\b[\s*:]*(?:<=|>=|≤|≥)?|<=|>=|≤|≥)[\s*]*"
_PATTERNS = [   # (regex, how its numbers are read)
    (re.compile(_CMP + _NUM + r"(?:\s?(uA|µA|Mbit/s|um\^2|µm²|bit/bit)|(?![\w.%]|\s?[^\W\d]))", re.I), "one"),
    (re.compile(_NUM + r"\s?V?\s?(?:\.\.|–|-|to)\s?" + _NUM + r"\s?V\b"), "supply"),
    (re.compile(r"(?:window|\blimit)[`*\s(\[]{0,6}" + _NUM + r"\s?(?:\.\.|–|-|,)\s?" + _NUM + r"(?![\d.]|\s?V\b)",
                re.I), "window"),
]


def _row_for(line, pos):
    best = None
    for pat, row in _KEYS:
        for m in re.finditer(pat, line[max(0, pos - 50):pos]):
            if best is None or m.start() > best[0]:
                best = (m.start(), row)
    return best and best[1]


def quoted_limits(text):
    """[(line number, row, quoted limit(s), text)] of every limit quoted in text:
    'limit 80 uA', '<= 80 uA', '>= 1 Mbit/s', 'limit 0.9' (row from a keyword
    just before), '1.08..1.32 V', 'window 40-160', 'limit [40, 160]'."""
    out, sect = [], None
    for n, line in enumerate(text.splitlines(), 1):
        h = re.match(r"#+ `(\w+)`", line)          # the datasheet's per-row sections
        sect = h.group(1) if h else None if line.startswith("#") else sect
        for rx, how in _PATTERNS:
            for m in rx.finditer(line):
                if how == "one":
                    unit = m.group(2)
                    row, scale = _UNITS[unit] if unit else (_row_for(line, m.start()) or (
                        sect if line.startswith("Limit **") else None), 1)
                    if row:
                        out.append((n, row, (float(m.group(1)) * scale,), m.group(0)))
                else:
                    out.append((n, "supply" if how == "supply" else "rival_c_count_window",
                                (float(m.group(1)), float(m.group(2))), m.group(0)))
    return out


def drifted(text, rows=ROWS):
    bad = []
    for n, row, vals, txt in quoted_limits(text):
        r = rows[row]
        want = (r["lo"], r["hi"]) if "lo" in r else (r["limit"],)
        if any(abs(a - b) > 1e-9 * abs(b) for a, b in zip(vals, want)):
            bad.append((n, row, txt, want))
    return bad


def test_scanner_catches_a_drifted_limit():
    assert drifted("core current (limit 85 uA)") == [(1, "core_current", "limit 85 uA", (80e-6,))]
    assert drifted("bit rate >= 1.2 Mbit/s")[0][1] == "bit_rate"
    assert drifted("`min_entropy` row (limit 0.85, slowest corner)")[0][1] == "min_entropy"
    assert drifted("vN bias 0.001 (PASS, limit 0.02)")[0][1] == "vn_bias"
    assert drifted("supply 1.1..1.32 V")[0][1] == "supply"
    assert drifted("in window 40-170")[0][1] == "rival_c_count_window"
    assert drifted("area <= 1400 um^2")[0][1] == "area"
    assert drifted("### `vn_bias`: bias\n\nLimit **<= 0.02**; brief")[0][:2] == (3, "vn_bias")
    # measured values, p-values and other units are not limits
    assert not quoted_limits("I_core 68.47 uA; p >= 0.01; <= 1.7 ps; >= 9 of 10; (limit 1 dB); >=256")


def test_scanner_reads_the_quoted_forms():
    got = {(row, tuple(float(f"{x:.6g}") for x in v)) for _, row, v, _ in quoted_limits(
        "limit <= 80 uA\n≥ 1 Mbit/s\n>= 0.9 bit/bit\nvn_bias  <= 0.01\n≤ 1500 µm²\n"
        "Limit **1.08 V .. 1.32 V**\nlimit [40, 160]\n")}
    assert got == {("core_current", (80e-6,)), ("bit_rate", (1e6,)), ("min_entropy", (0.9,)), ("vn_bias", (0.01,)),
                   ("area", (1500e-12,)), ("supply", (1.08, 1.32)), ("rival_c_count_window", (40, 160))}


def test_reports_quote_the_spec_limits():
    bad, n = [], 0
    for f in sorted(paths.REPORTS.glob("*.md")):
        text = f.read_text()
        n += len(quoted_limits(text))
        bad += [f"{f.name}:{ln}: {row} quoted '{txt}', spec {want}" for ln, row, txt, want in drifted(text)]
    assert n > 50, n                           # the scan sees the reports' limits at all
    assert not bad, "\n".join(bad)


def quoted_seeds(text):
    """[(line number, seed, text)] of 'seeds N + k', 'seeded N + k', '`.option seed` = N + run', 'Seeds N..M'."""
    rx = re.compile(r"[Ss]eed(?:s|ed)?[`)]?\s*=?\s*`?(\d{6,})(?:\s?\+\s?(?:k|run)|\.\.)")
    return [(n, int(m.group(1)), m.group(0)) for n, line in enumerate(text.splitlines(), 1)
            for m in rx.finditer(line)]


def test_reports_quote_the_spec_mc_seed():
    assert quoted_seeds("run k seeded 20261218 + k") == [(1, 20261218, "seeded 20261218 + k")]
    bad, n = [], 0
    for f in sorted(paths.REPORTS.glob("*.md")):
        q = quoted_seeds(f.read_text())
        n += len(q)
        bad += [f"{f.name}:{ln}: '{txt}', spec seed {MC['seed']}" for ln, s, txt in q if s != MC["seed"]]
    assert n >= 8, n
    assert not bad, "\n".join(bad)
