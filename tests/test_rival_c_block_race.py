"""Rival C's whole block raced at a preset trim code (shiver.cores.c.block_race, issue 29
item 2) and its run table (shiver.cores.c.block_drift).

Fast: the bench deck of a code presets exactly that code's value on each loop flop (the
schematic netlist, and a netlist in the post-layout form: Xe<i> instances, the file's own
dfrbpq_1 with its pins in another order; the real post-layout netlist is held to the same
in tests/test_rival_c_block_pex.py, whose fixture extracts it); a netlist missing a flop, a
flop cell whose slave latch its wiring does not show (kpex's
anonymous internal nets are found by wiring), a TRIM read back unreadable or not the code, and a run
that only the backstop ended each fail; the figures of a synthetic race of known drift, lap
and count come back; the csv reader rejects garbled rows.

One real race (tt 1.2 V 27 C, code 16, the schematic netlist, lap stop at 16 laps, max step
10 ps: 2356 accepted steps, ~1.5 min on one core): the preset reads back, the counter and n0
both say 16 laps, and drift and lap agree with the ring-only core's row in
reports/rival_c_trim.csv (drift -1.043 ps/lap, lap 1346.7 ps) within 0.25 ps/lap (under a
tenth of tt's 15 -> 16 code step, 2.9 ps/lap; the 16-lap race fits 8 laps, the csv 20) and
0.5 %.  At 5 ps the same race is 4638 steps, drift -0.952 ps/lap, lap 1346.8 ps.

The committed runs (reports/rival_c_block_drift.csv, too long for CI): every race of the plan on
both views, on the current schematic netlist, the schematic block within 0.25 ps/lap of the
ring-only core (tests/test_rival_c_block_pex.py checks the post rows name this extraction).
"""
import re

import numpy as np
import pytest

from shiver import paths, spice
from shiver.cores.c import block, block_drift as bd, block_race as br, trim

pytestmark = pytest.mark.filterwarnings("ignore::DeprecationWarning")


def _ics(deck: str) -> dict:
    """{flop path: the bit its net5 is preset to} from a deck's .ic lines (1 = VDD)."""
    out = {}
    for p, hi, n2, n1 in re.findall(r"^\.ic v\((\S+)\.[^.\s]+\)=(\S+) v\(\1\.[^.\s]+\)=(\S+) v\(\1\.[^.\s]+\)=(\S+)$",
                                    deck, re.M):
        assert float(hi) + float(n2) == pytest.approx(1.2) and n2 == n1
        out[p] = int(float(hi) > 0.6)
    return out


def _expected(fl: dict, code: int) -> dict:
    """The value each flop must hold: TRIM<i> flops bit i, s_4 the inverted MSB, the other 0."""
    out = {}
    for p, (q, *_) in fl.items():
        m = re.fullmatch(r"TRIM(\d)", q)
        out[p] = (code >> int(m.group(1))) & 1 if m else (1 - ((code >> 4) & 1)) if q == "s_4" else 0
    return out


def post_form(path) -> str:
    """The schematic netlist rewritten in the post-layout form: one flat .SUBCKT rival_c_block
    whose kit cells are Xe<i>, and the file's own sg13g2_dfrbpq_1 with its pins in another order."""
    pins = br.stdcells_pins()
    own = ["VDD", "VSS", *[p for p in pins[br.FLOP] if p not in ("VDD", "VSS")][::-1]]
    body, k = [], 0
    for f in block.flat(path):
        if f["kind"] in ("n", "p"):
            continue
        order = own if f["kind"] == br.FLOP else pins[f["kind"]]
        body.append(f"Xe{k} {' '.join(f['nets'][p] for p in order)} {f['kind']}")
        k += 1
    kit = br.subckts(br.kit_text())[br.FLOP][1]
    return (f".SUBCKT {block.NAME} {' '.join(block.PORTS)}\n" + "\n".join(body) + f"\n.ENDS {block.NAME}\n"
            f".SUBCKT {br.FLOP} {' '.join(own)}\n" + "\n".join(kit) + f"\n.ENDS {br.FLOP}\n")


@pytest.fixture
def post_copy(tmp_path):
    p = tmp_path / "post_form.spice"
    p.write_text(post_form(br.SCH))
    return p


# ------------------------------------------------------------------ the preset
@pytest.mark.parametrize("code", [0, 5, 15, 16, 26, 31])
def test_deck_presets_the_code_schematic(code):
    fl = br.flops(br.SCH)
    assert sorted(v[0] for v in fl.values()) == ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "armed", "s_4"]
    assert all(p.startswith("xb.xloop.x_") for p in fl)
    got = _ics(br.deck(br.SCH, False, code))
    assert got == _expected(fl, code)
    trim_ = sum(got[p] << int(q[4]) for p, (q, *_) in fl.items() if q.startswith("TRIM"))
    s4 = next(got[p] for p, (q, *_) in fl.items() if q == "s_4")
    assert trim_ | ((1 - s4) << 4) == code


@pytest.mark.parametrize("code", [0, 16, 31])
def test_deck_presets_the_code_post_form(post_copy, code):
    fl = br.flops(post_copy)
    assert all(re.fullmatch(r"xb\.xe\d+", p) for p in fl) and len(fl) == 6
    assert _ics(br.deck(post_copy, True, code)) == _expected(fl, code)


def test_netlist_missing_a_flop_fails(tmp_path, post_copy):
    text = br.SCH.read_text()
    cut, k = re.subn(r"(?m)^X_58_ .*sg13g2_dfrbpq_1\n", "", text)
    assert k == 1
    p = tmp_path / "no_flop.spice"
    p.write_text(cut)
    with pytest.raises(paths.ShiverError, match="not the 5 code bits"):
        br.deck(p, False, 16)
    cut, k = re.subn(r"(?m)^Xe\d+ \S+ \S+ \S+ \S+ \S+ s_4 sg13g2_dfrbpq_1\n", "", post_copy.read_text())
    assert k == 1
    post_copy.write_text(cut)
    with pytest.raises(paths.ShiverError, match="not the 5 code bits"):
        br.flops(post_copy)


def test_storage_nodes_found_by_wiring(post_copy):
    """kpex names the cell's internal nets \\$<k>: the slave latch is found by its wiring."""
    assert br.storage(br.subckts(br.kit_text())[br.FLOP][1]) == ("net5", "net2", "net1")
    text = post_copy.read_text()
    for a, b in (("net5", "\\$12"), ("net2", "\\$6"), ("net1", "\\$7")):
        text = re.sub(rf"\b{a}\b", lambda _: b, text)
    post_copy.write_text(text)
    ics = [ln for ln in br.deck(post_copy, True, 16).splitlines() if ln.startswith(".ic")]
    assert len(ics) == 6 and all(re.fullmatch(r".ic v\(xb\.xe\d+\.\\\$12\)=\S+ v\(xb\.xe\d+\.\\\$6\)=\S+ "
                                              r"v\(xb\.xe\d+\.\\\$7\)=\S+", ln) for ln in ics), ics


def flat_form(path) -> str:
    """The schematic netlist as an extraction of the flattened block comes out of
    block_post.post_netlist: one .SUBCKT of transistors, kit cells expanded, their own nets
    named rc_loop/X_56_/net5 (block_post.cell_net)."""
    from shiver.cores.c import block_post
    cards = [f"Xe{k} {' '.join(f['nets'][t] for t in 'DGSB')} sg13_lv_{f['kind']}mos w={f['w']}n l={f['l']}n"
             for k, f in enumerate(block_post.expand(block.flat(path)))]
    return (f"* {block.NAME} after layout (a test's flat form)\n.SUBCKT {block.NAME} {' '.join(block.PORTS)}\n"
            + "\n".join(cards) + f"\n.ENDS {block.NAME}\n")


@pytest.mark.parametrize("code", [0, 16, 31])
def test_deck_presets_the_code_flat_post_form(tmp_path, code):
    p = tmp_path / "flat_form.spice"
    p.write_text(flat_form(br.SCH))
    fl = br.flops(p)
    assert sorted(v[0] for v in fl.values()) == ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "armed", "s_4"]
    assert all(v[3] == tuple(f"{k}/{n}" for n in ("net5", "net2", "net1")) for k, v in fl.items())
    got = {}
    for k, hi, n2, n1 in re.findall(r"^\.ic v\((\S+)/net5\)=(\S+) v\(\1/net2\)=(\S+) v\(\1/net1\)=(\S+)$",
                                    br.deck(p, True, code), re.M):
        assert float(hi) + float(n2) == pytest.approx(1.2) and n2 == n1
        got[k] = int(float(hi) > 0.6)
    assert got == _expected(fl, code)


def test_flat_post_form_missing_a_latch_node_fails(tmp_path):
    """A flop's net5 under another name (its pairing lost): no preset can be written."""
    text, k = re.subn(r"rc_loop/X_58_/net5\b", "rc_loop/X_58_/netQ", flat_form(br.SCH))
    assert k >= 2
    p = tmp_path / "flat_form.spice"
    p.write_text(text)
    with pytest.raises(paths.ShiverError, match=r"X_58_: slave-latch node\(s\) \['rc_loop/X_58_/net5'\] on no transistor"):
        br.flops(p)


def test_flop_whose_latch_is_not_found_fails(post_copy):
    """The output inverter's PMOS gated by another net: net1 is not one node, no preset."""
    text, k = re.subn(r"(?m)^(XP15 Q) net1 ", r"\1 net9 ", post_copy.read_text())
    assert k == 1
    post_copy.write_text(text)
    with pytest.raises(paths.ShiverError, match="slave-latch node net1 .* not found by its wiring"):
        br.deck(post_copy, True, 16)


def test_bad_codes_and_lap_stops_refused():
    with pytest.raises(paths.ShiverError, match="outside"):
        br.deck(br.SCH, False, 32)
    with pytest.raises(paths.ShiverError, match="power of two"):
        br.deck(br.SCH, False, 16, laps=20)


# ------------------------------------------------------------------ the analysis
def synthetic(code=16, lap=1.35e-9, w0=700e-12, drift=-2e-12, laps=24, vdd=1.2, post=False, trim_at=None,
              end_low=False, dir_=0):
    """A wrdata table of a race whose edges are known: edge A (n0 falls) at T_EN + 0.1 ns +
    k lap, edge B (n0 rises) w0 + k drift later; the counter's bits at `laps` at the end."""
    t0 = br.T_EN + 0.1e-9
    edges = sorted([(t0 + k * lap, 0.0) for k in range(laps)] + [(t0 + k * lap + w0 + k * drift, vdd) for k in range(laps)])
    t, n0 = [0.0, br.T_EN - 1e-12, br.T_EN + 1e-12], [vdd] * 3
    for te, new in edges:       # a 10 ps ramp centred on each edge: its crossing is the edge
        t += [te - 5e-12, te + 5e-12]
        n0 += [vdd - new, new]
    if end_low:                 # the other gap closed: n0 falls once more and stays low
        t += [t[-1] + lap - 5e-12, t[-1] + lap + 5e-12]
        n0 += [vdd, 0.0]
    t, n0 = np.array(t + [t[-1] + 5e-9]), np.array(n0 + [n0[-1]])
    cols = {n: np.zeros_like(t) for n in br.nodes(post)}
    cols[br.nodes(post)[0]] = n0
    for i, q in enumerate(block.Q):
        cols[q][:] = vdd * ((laps >> i) & 1)
    for b, n in enumerate(block.TRIM):
        cols[n][:] = vdd * ((code >> b) & 1)
    cols["DIR"][:] = vdd * dir_
    if trim_at is not None:
        cols[block.TRIM[2]][-1] = trim_at
    return np.column_stack([c for n in br.nodes(post) for c in (t, cols[n])])


def test_known_drift_lap_and_count_come_back():
    r = br.analyse(synthetic(), 1.2, 16, False, laps=32)
    assert r["drift"] == pytest.approx(-2e-12, abs=1e-14)
    assert r["w0"] == pytest.approx(700e-12, abs=2e-14)
    assert r["lap"] == pytest.approx(1.35e-9, rel=1e-3)
    assert (r["count"], r["count_n0"], r["ovf"], r["stop"]) == (24, 24, 0, "collapse")


def test_mode_from_n0_and_dir_must_agree():
    r = br.analyse(synthetic(drift=2e-12, end_low=True, dir_=1), 1.2, 16, False)
    assert r["mode"] == "A catches B" and r["drift"] == pytest.approx(2e-12, abs=1e-14)
    assert br.analyse(synthetic(), 1.2, 16, False)["mode"] == "B catches A"
    with pytest.raises(paths.ShiverError, match="DIR 1 at the end, but n0 says B catches A"):
        br.analyse(synthetic(dir_=1), 1.2, 16, False)


def test_unreadable_or_wrong_trim_fails():
    with pytest.raises(paths.ShiverError, match="TRIM2 at 0.600 V .* unreadable"):
        br.analyse(synthetic(trim_at=0.6), 1.2, 16, False)
    with pytest.raises(paths.ShiverError, match="preset did not take: TRIM0..4 read 16 at EN's rise, code 17"):
        br.analyse(synthetic(), 1.2, 17, False)


def test_backstop_end_fails():
    tab = synthetic()
    with pytest.raises(paths.ShiverError, match="backstop"):
        br.analyse(tab, 1.2, 16, False, tstop=tab[-1, 0])


# ------------------------------------------------------------------ the csv
GOOD = dict(corner="mos_tt_1.20V_27C", code=16, view="pre", netlist="rival_c_block.spice", count=210, count_n0=210,
            ovf=0, drift_ps=-1.04, lap_ps=1347.0, w0_ps=731.9, mode="B catches A", steps=60000, tmax_ps=5.0,
            netlist_sha1="0123456789ab", commit="2a0495d")


def test_csv_round_trip_and_garbled_rows(tmp_path):
    p = tmp_path / "drift.csv"
    bd.append(GOOD, p)
    bd.append({**GOOD, "code": 15}, p)
    assert [r["code"] for r in bd.rows(p)] == ["16", "15"]
    for bad in ("drift_ps=-1.0x", "mode=sideways", "count="):
        k, v = bad.split("=")
        q = tmp_path / f"bad_{k}.csv"
        bd.append(GOOD, q)
        bd.append({**GOOD, k: v}, q)
        with pytest.raises(paths.ShiverError, match="row 2 garbled"):
            bd.rows(q)
    q = tmp_path / "short.csv"
    bd.append(GOOD, q)
    q.write_text(q.read_text() + "mos_tt_1.20V_27C,16,pre\n")
    with pytest.raises(paths.ShiverError, match="row 2 garbled"):
        bd.rows(q)
    with pytest.raises(paths.ShiverError, match="missing"):
        bd.rows(tmp_path / "none.csv")


def test_plan_covers_the_brief():
    settled = {("mos_tt_1.20V_27C", "nominal"): 15, ("mos_ss_1.08V_125C", "nominal"): 16,
               ("mos_ff_1.32V_m40C", "nominal"): 31}
    got = [(spice.corner_name(c), k) for c, k in bd.plan(settled)]
    assert got == [("mos_tt_1.20V_27C", 0), ("mos_tt_1.20V_27C", 16), ("mos_tt_1.20V_27C", 31),
                   ("mos_tt_1.20V_27C", 15), ("mos_ss_1.08V_125C", 16), ("mos_ss_1.08V_125C", 17),
                   ("mos_ff_1.32V_m40C", 31), ("mos_ff_1.32V_m40C", 30)]


# ------------------------------------------------------------------ one real race
def test_short_real_race_agrees_with_the_trim_characterisation():
    ref = next(r for r in trim.rows() if (r["corner"], r["die"], r["code"]) == ("mos_tt_1.20V_27C", "nominal", "16"))
    r = br.race(br.SCH, False, 16, spice.TT, tmax=10e-12, laps=16, work=paths.WORK / "test_block_race_tt16")
    print(f"tt code 16, 16 laps at 10 ps: drift {r['drift'] * 1e12:.3f} ps/lap (csv {ref['drift_ps']}), "
          f"lap {r['lap'] * 1e12:.1f} ps (csv {ref['lap_ps']}), {r['steps']} steps")
    assert (r["count"], r["count_n0"], r["ovf"], r["stop"]) == (16, 16, 0, "laps")
    assert np.sign(r["drift"]) == np.sign(float(ref["drift_ps"]))
    assert r["drift"] * 1e12 == pytest.approx(float(ref["drift_ps"]), abs=0.25)
    assert r["lap"] * 1e12 == pytest.approx(float(ref["lap_ps"]), rel=5e-3)
    assert r["steps"] < 3000


# ------------------------------------------------------------------ the committed runs
def test_committed_drift_runs_cover_the_plan_and_hold_together():
    """reports/rival_c_block_drift.csv (make rival_c_block-drift, too long for CI): every race of
    the plan on both views (a post-layout race not run yet is a listed miss, `C block_drift
    races post`), made on the block's current schematic netlist, at 5 ps, the counter and n0
    agreeing; the schematic block's drift within 0.25 ps/lap of the ring-only core's
    (reports/rival_c_trim.csv) at every code; the extracted block's lap the longer."""
    from shiver import figures, unmet
    rs = {(r["corner"], int(r["code"]), r["view"]): r for r in bd.rows()}
    tr = {(r["corner"], int(r["code"])): r for r in trim.rows() if r["die"] == "nominal"}
    left = []
    for c, k in bd.plan():
        cn = spice.corner_name(c)
        pre, post = rs[cn, k, "pre"], rs.get((cn, k, "post"))
        assert pre["netlist_sha1"] == bd.sha1(br.SCH)
        if post is None:
            left.append(f"{cn} code {k}")
        for r in (pre, post) if post else (pre,):
            assert float(r["tmax_ps"]) == 5.0 and abs(int(r["count"]) - int(r["count_n0"])) <= 1
        assert float(pre["drift_ps"]) == pytest.approx(float(tr[cn, k]["drift_ps"]), abs=0.25), (cn, k)
        assert post is None or float(post["lap_ps"]) > float(pre["lap_ps"])
    n = len(bd.plan())
    rec = figures.record("C", "block_drift", "all", len(left), "reports/rival_c_block_drift.csv (make rival_c_block-drift)",
                         scope="races post", passed=not left, limit=f"all {n} races of the plan after layout",
                         measured=f"{n - len(left)} of {n} raced" + (f"; not yet: {', '.join(left)}" if left else ""))
    unmet.hold(rec)
