"""Rival C's on-die tuning loop (issues 18, 28, blocks/rival_c_tune): the committed
gate-level views are yosys's output of the RTL now, with NB + K flops (LOCK and FLAG are
gates) and an area under the limit of the reduced loop; the gate-level netlist (kit cell
models in iverilog) and the Python model (shiver.cores.c.tune.Loop) give the same code, LOCK
and FLAG race for race; the loop's window edges (40, 160), the timeout and the side
(DIR) each steer the code the way the design note says, with a case just past each
edge; a lone or alternating outlier never steps the code; saturation raises FLAG exactly
at the end code; FREEZE holds the code."""
import numpy as np
import pytest

from shiver import paths
from shiver.cores.c import tune

N = 1 << tune.NB
AREA_MAX = 650.0     # um^2, the reduced loop (issue 28: was 1045 um^2 with 9 flops); kit Liberty areas


def _const(count, pos, races=12):
    """A plant that answers `count` and side `pos` at every code."""
    return np.full((races, N), count), np.full((races, N), pos)


def test_loop_window_is_the_spec_window():
    """The loop's vote edges (tune.LO, tune.HI: the gates of the RTL, held at 39/40 and
    159/160 below) are the spec's count window: a spec change cannot pass silently."""
    assert (tune.LO, tune.HI) == tune.spec_window()


def test_committed_views_are_yosys_output(tmp_path):
    r = tune.synth(out=tmp_path)
    assert (tmp_path / tune.GL.name).read_text() == tune.GL.read_text()
    assert (tmp_path / tune.SPICE.name).read_text() == tune.SPICE.read_text()
    flops = {c: n for c, n in r["cells"].items() if c.startswith(("sg13g2_df", "sg13g2_sdf", "sg13g2_dl"))}
    assert flops == {"sg13g2_dfrbpq_1": tune.NB + tune.K}             # the code and the vote flop; LOCK, FLAG gates
    n_x = sum(1 for ln in tune.SPICE.read_text().splitlines() if ln.startswith("X"))
    assert n_x == r["n_cells"]
    assert r["area_um2"] <= AREA_MAX, r                               # 617 um^2 at commit time (notes.md)
    assert all(c.endswith("_1") for c in r["cells"]), r["cells"]     # 1x drive cells only


def test_ports_in_the_kept_order():
    head = next(ln for ln in tune.SPICE.read_text().splitlines() if ln.startswith(".subckt"))
    assert head.split()[1:] == ["rival_c_tune", "SMP", "RESET_B", "FREEZE", *[f"Q_{i}" for i in range(8)], "OVF",
                                "DIR", *[f"TRIM_{i}" for i in range(tune.NB)], "LOCK", "FLAG", "VDD", "VSS"]


@pytest.mark.parametrize("count,pos,moves", [
    (39, False, +1), (40, False, 0), (159, False, 0), (160, False, -1), (255, False, -1),
    (39, True, -1), (40, True, 0), (159, True, 0), (160, True, +1), (255, True, +1),
    (256, False, -1), (256, True, -1),            # a timeout: the side is unknown, code down
])
def test_window_edges_and_side(count, pos, moves, tmp_path):
    """12 races of one count: in the window the code holds and LOCK is up on every race; out
    of it LOCK is down and the code moves one way only, one step per race from the second
    race on (the first only sets the vote flop)."""
    tab, side = _const(count, pos)
    m = tune.run_model(tab, side)
    g = tune.gate_sim(tab, tmp_path, side)
    assert (g == m).all()
    codes = m[:, 0]
    if moves == 0:
        assert set(codes) == {N // 2} and set(m[:, 2]) == {1}
    else:
        assert list(np.diff(codes)) == [0] + [moves] * (len(codes) - 2), codes
        assert set(m[:, 2]) == {0}
    assert set(m[:, 3]) == {0}                    # never at an end here


def test_votes_reset_by_a_race_in_the_window(tmp_path):
    """Out, in, out, in ...: a race in the window clears the vote flop, so alternating
    outliers never step the code (the loop without the vote flop, K = 0, would, every
    out-of-window race)."""
    tab = np.tile([[30] * N, [80] * N], (20, 1))
    side = np.zeros(tab.shape, dtype=bool)
    m = tune.run_model(tab, side)
    assert (tune.gate_sim(tab, tmp_path, side) == m).all()
    assert set(m[:, 0]) == {N // 2}
    k0 = tune.run_model(tab, side, tune.Loop(k=0))
    assert len(set(k0[:, 0])) > 1


def test_random_races_at_the_edges(tmp_path):
    """300 races of counts drawn from the window edges, the timeout and between, either
    side, at every code: gate level = model race for race (code, count, LOCK, FLAG)."""
    rng = np.random.default_rng(28)
    tab = rng.choice([0, 1, 39, 40, 41, 100, 159, 160, 161, 255, 256], size=(300, N))
    side = rng.random((300, N)) < 0.5
    m = tune.run_model(tab, side)
    assert (tune.gate_sim(tab, tmp_path, side) == m).all()
    assert len(set(m[:, 0])) > 4 and m[:, 2].any() and not m[:, 2].all()


def test_saturation_flag_and_freeze(tmp_path):
    tab, side = _const(256, False, races=4 * N + 8)
    m = tune.run_model(tab, side)
    assert (tune.gate_sim(tab, tmp_path / "down", side) == m).all()
    assert m[-1, 0] == 0 and (m[:, 3] == (m[:, 0] == 0)).all()       # FLAG exactly at the bottom
    assert np.flatnonzero(m[:, 0] == 0)[0] == N // 2 + 1               # one vote, then a step per race
    tab, side = _const(39, False, races=4 * N + 8)
    m = tune.run_model(tab, side)
    assert (tune.gate_sim(tab, tmp_path / "up", side) == m).all()
    assert m[-1, 0] == N - 1 and (m[:, 3] == (m[:, 0] == N - 1)).all()
    frozen = tune.gate_sim(tab, tmp_path / "frozen", side, freeze=True)
    assert set(frozen[:, 0]) == {N // 2} and (frozen == tune.run_model(tab, side, tune.Loop(freeze=True))).all()


def test_closed_loop_settles_both_sides(tmp_path):
    """A synthetic plant (drift linear in the code through zero at code 10): from reset the
    loop settles on the side it starts on and stays in the spec window; from the bottom
    (forced timeouts) too; model = gate level."""
    from shiver.cores.c import trim
    p = trim.Plant(np.array([0, 31]), np.array([-30.0, 63.0]), 1 / 385, 1 / 385, 1 / 300)
    for start in (0, 1 << (tune.NB + tune.K)):
        r = tune.close(p, 300, seed=5, run_dir=tmp_path / f"s{start}", start_low=start)
        assert r["gate_agrees"] and r["settle_races"] >= 0 and not r["flag"], r
        lo, hi = tune.spec_window()
        assert lo <= r["model_count"] <= hi


def _strip_gate(text):
    """The report without its gate-level column (the last cell of each table row)."""
    return [ln.rsplit("|", 2)[0] if ln.startswith("| mos_") else ln for ln in text.splitlines()]


def test_committed_report_regenerates(tmp_path):
    """reports/rival_c_tune.md from the committed reports/rival_c_trim.csv: the model
    side regenerates line for line (no ngspice, fixed seeds); the committed gate-level
    column says yes everywhere, and the gate-level netlist is rerun here on the three CI
    corners' closed loops and must agree with the model."""
    from shiver import spice
    from shiver.cores.c import trim, tune_report
    committed = tune_report.REPORT.read_text()
    got = tune_report.report(gate=False, out=tmp_path / "r.md")
    assert _strip_gate(got) == _strip_gate(committed)
    gate_cells = [ln.rsplit("|", 2)[1].strip() for ln in committed.splitlines() if ln.startswith("| mos_")]
    assert gate_cells and set(gate_cells) == {"yes"}
    assert "Not settled into the spec window, FLAG raised or gate != model: 0 of" in committed
    k_rows = {ln.split("|")[1].strip(): ln.split("|")[3].strip() for ln in committed.split("## The vote flop", 1)[1]
              .splitlines() if ln.startswith("| ") and ln.split("|")[1].strip().isdigit()}
    assert k_rows[str(tune.K)].startswith("0 of"), k_rows                  # the chosen K settles everywhere
    if tune.K:
        assert not k_rows["0"].startswith("0 of"), k_rows                  # the vote flop is needed
    plants = tune.corner_plants(trim.rows())
    for i, c in enumerate(spice.SHORT_CORNERS):
        r = tune.close(plants[(spice.corner_name(c), "nominal")], 200, seed=77 + i, run_dir=tmp_path / f"g{i}")
        assert r["gate_agrees"] and r["settle_races"] >= 0, (c, r)
