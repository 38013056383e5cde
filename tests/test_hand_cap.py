"""The hand capacitance model of issue 29 (shiver.cap2d, shiver.hand_cap, shiver.hand_geom,
shiver.hand_net) on cases with a known answer: parallel-plate limits, the textbook closed
form inside its range, the geometry reader on a small GDS written here, the order of the
hand range, and the kit table / a layer that is not there raising."""
import klayout.db as kdb
import pytest

from shiver import cap2d, hand_cap, hand_geom, hand_net

EPS = 4.1 * cap2d.EPS0


# ------------------------------------------------------------------ the 2-D solver
def test_plate_filling_the_width_is_eps_w_over_h():
    # a plate touching both (zero-field) side walls has no fringe: exactly eps w / h
    _, C = cap2d.Section([(100, 4.1)], [("a", -1, 1, 1.0, 1.5)], width=2.0, top=3).matrix()
    assert C[0, 0] == pytest.approx(EPS * 2 / 1.0, rel=1e-9)


def test_plate_over_two_dielectrics_is_the_series_plate():
    _, C = cap2d.Section([(0.5, 2.0), (100, 4.0)], [("a", -1, 1, 1.0, 1.5)], width=2.0, top=3).matrix()
    assert C[0, 0] == pytest.approx(cap2d.EPS0 * 2 / (0.5 / 2 + 0.5 / 4), rel=1e-9)


def test_wide_line_over_plane_tends_to_eps_w_over_h():
    h, t = 1.0, 0.2
    ratios = [cap2d.one_line([(100, 4.1)], w, t, h) / (EPS * w / h) for w in (2.0, 10.0, 40.0)]
    assert all(r > 1 for r in ratios)                      # the fringe only adds
    assert ratios[0] > ratios[1] > ratios[2]
    assert ratios[2] == pytest.approx(1.0, abs=0.08)                 # w/h = 40: within 8 %


def test_wide_close_lines_tend_to_eps_t_over_s():
    r = cap2d.two_lines([(100, 4.1)], w=1.0, t=4.0, zb=2.0, s=0.1)
    plate = hand_cap.plate_side(4.0, 0.1, 4.1)
    assert plate < r["couple"] < 1.1 * plate


def test_sidewall_plate_is_a_lower_bound_and_coupling_falls_with_spacing():
    c = [cap2d.two_lines([(100, 4.1)], 0.2, 0.49, 2.0, s)["couple"] for s in (0.21, 0.28, 0.5)]
    assert c[0] > c[1] > c[2]
    for s, v in zip((0.21, 0.28, 0.5), c):
        assert v > hand_cap.plate_side(0.49, s, 4.1)


def test_solver_meets_sakurai_inside_its_range():
    # w/h = t/h = s/h = 1: inside both fits' ranges (6 % and 10 %)
    line, ok1 = hand_cap.sakurai_line(1.0, 1.0, 1.0, 4.1)
    c21, ok2 = hand_cap.sakurai_couple(1.0, 1.0, 1.0, 1.0, 4.1)
    assert ok1 and ok2
    assert cap2d.one_line([(100, 4.1)], 1.0, 1.0, 1.0) == pytest.approx(line, rel=0.06)
    # the array fit is of the middle line's total (C1 + 2 C21), not of its split
    _, C = cap2d.Section([(100, 4.1)], [("l", -2.5, -1.5, 1, 2), ("m", -0.5, 0.5, 1, 2),
                                         ("r", 1.5, 2.5, 1, 2)]).matrix()
    assert C[1, 1] == pytest.approx(line + 2 * c21, rel=0.10)
    assert -C[1, 0] > c21                     # its C21 is below the mutual part of the solution
    assert not hand_cap.sakurai_couple(0.2, 0.49, 2.0, 0.21, 4.1)[1]   # min-width wires: outside


def test_grounded_planes_above_and_below_lower_the_coupling():
    bands = [(100, 4.1)]
    open_ = cap2d.two_lines(bands, 0.2, 0.49, 2.0, 0.28)["couple"]
    dense = cap2d.two_lines(bands, 0.2, 0.49, 2.0, 0.28, planes=[(1.0, 1.5), (3.0, 3.5)])["couple"]
    assert dense < open_


# ------------------------------------------------------------------ kit table and tools
def test_missing_itf_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        hand_cap.read_itf(tmp_path / "none.itf")
    (tmp_path / "empty.itf").write_text("DIELECTRIC ox {THICKNESS=1 ER=4}\n")
    with pytest.raises(ValueError):
        hand_cap.read_itf(tmp_path / "empty.itf")


def test_unknown_layer_raises():
    st = hand_cap.Stack([("DIELECTRIC", "ox", {"THICKNESS": 1.0, "ER": 4.0}),
                         ("CONDUCTOR", "M", {"THICKNESS": 0.5}),
                         ("DIELECTRIC", "sub", {"THICKNESS": 0.5, "ER": 4.0})])
    assert st.z("M") == (0.0, 0.5)               # on the ground plane: the top of the lowest dielectric
    with pytest.raises(KeyError):
        st.z("Metal9")
    with pytest.raises(KeyError):
        hand_geom.gds_layer("Metal9")
    with pytest.raises(KeyError):
        hand_cap.tool_couple({"sidewall": {}}, "Metal9", 0.2, "magic")
    with pytest.raises(ValueError):
        hand_cap.tool_couple({"sidewall": {"M": (40.0, 0.0)}}, "M", 0.2, "other")


def test_kit_stack_heights_match_the_tools_tables():
    st = hand_cap.Stack()
    assert st.z("Metal2")[0] == pytest.approx(2.00, abs=1e-6)
    assert st.z("Metal3")[0] == pytest.approx(3.03, abs=1e-6)
    mg, kp = hand_cap.magic_coeffs(), hand_cap.kpex_coeffs()
    for L in ("Metal1", "Metal2", "Metal3", "Metal4"):
        assert mg["sidewall"][L] == kp["sidewall"][L]             # one table behind both tools
        assert st.area_cap(L) == pytest.approx(mg["area"][L], rel=0.05)
        assert hand_cap.tool_couple(mg, L, 0.3, "magic") == pytest.approx(2 * hand_cap.tool_couple(kp, L, 0.3, "kpex"))


def test_hand_range_and_deviation_in_both_orders():
    assert hand_cap.hand_range(3.0, 1.0) == hand_cap.hand_range(1.0, 3.0) == (1.0, 3.0)
    for lo, hi in ((1.0, 2.0), (2.0, 1.0)):
        assert hand_cap.deviation(4.0, lo, hi) == pytest.approx(1.0)     # 2x the high end
        assert hand_cap.deviation(0.5, lo, hi) == pytest.approx(-0.5)    # half the low end
        assert hand_cap.deviation(1.5, lo, hi) == 0.0
    with pytest.raises(ValueError):
        hand_cap.hand_range()


# ------------------------------------------------------------------ geometry on a written GDS
def _gds(tmp_path, shield=None):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    m2, m3 = ly.layer(10, 0), ly.layer(30, 0)
    top.shapes(m2).insert(kdb.Box(0, 0, 10000, 200))              # a: 10 um long, 0.2 wide
    top.shapes(m2).insert(kdb.Box(0, 480, 10000, 680))            # b: 0.28 um above it
    top.shapes(ly.layer(10, 25)).insert(kdb.Text("a", kdb.Trans(5000, 100)))
    top.shapes(ly.layer(10, 25)).insert(kdb.Text("b", kdb.Trans(5000, 580)))
    top.shapes(m3).insert(kdb.Box(2000, -500, 2300, 1500))        # c on Metal3 across both
    top.shapes(ly.layer(30, 25)).insert(kdb.Text("c", kdb.Trans(2100, 1400)))
    if shield:
        top.shapes(m2).insert(shield)
    p = tmp_path / "t.gds"
    ly.write(str(p))
    return p


def test_geometry_reads_run_spacing_area_and_overlap(tmp_path):
    g = hand_geom.Geometry(_gds(tmp_path), "t")
    a, b, c = g.net("a"), g.net("b"), g.net("c")
    assert g.runs(a, b, "Metal2") == [(pytest.approx(0.28), pytest.approx(10.0))]
    assert g.runs(b, a, "Metal2") == [(pytest.approx(0.28), pytest.approx(10.0))]
    ap = g.area_perimeter(a)
    assert ap["Metal2"] == (pytest.approx(2.0), pytest.approx(20.4))
    assert g.overlap(c, a, "Metal3", "Metal2") == pytest.approx(0.3 * 0.2)
    assert g.net(point=(5.0, 0.58), layer="Metal2").cluster_id == b.cluster_id
    with pytest.raises(ValueError):
        g.overlap(a, c, "Metal2", "Metal3")
    with pytest.raises(KeyError):
        g.net("nothing")


def test_a_third_wire_in_the_gap_shields_its_part_of_the_run(tmp_path):
    g = hand_geom.Geometry(_gds(tmp_path, shield=kdb.Box(3000, 260, 7000, 420)), "t")
    (s, run), = g.runs(g.net("a"), g.net("b"), "Metal2")
    assert s == pytest.approx(0.28) and run == pytest.approx(6.0)


def test_slices_of_a_long_pair_give_the_2d_coupling_times_length(tmp_path):
    g = hand_geom.Geometry(_gds(tmp_path), "t")
    st = hand_cap.Stack()
    a, b = g.net("a"), g.net("b")
    got = hand_net.net_caps(g, st, a, layers=("Metal2",), jobs=1)
    z0, z1 = st.z("Metal2")
    per_um = cap2d.two_lines(st.cap2d_bands(), 0.2, z1 - z0, z0, 0.28, **hand_net.GRID)["couple"]
    # 10 um of the pair (the Metal3 crossing over 0.3 um of it hardly shields the gap)
    assert got[str(b.cluster_id)] == pytest.approx(per_um * 10e-3, rel=0.03)
    assert got[str(g.net("c").cluster_id)] > 0                       # the crossing couples
    assert got["total"] == pytest.approx(sum(v for k, v in got.items() if k not in ("total", "by_layer", "length")))
    assert got["length"] == {"Metal2": pytest.approx(10.0)}
