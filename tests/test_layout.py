"""Own sg13_lv_nmos/pmos primitives: zero errors on the kit's full DRC deck (no
density) and extraction by the kit LVS as the intended device with the drawn
W, L (and ng gate channels), over a sweep of sizes."""
import klayout.db as kdb
import pytest

from shiver import paths, signoff
from shiver.layout import mos

OUT = paths.BUILD / "signoff" / "devices"
# (kind, total W nm, L nm, fingers): minimum W/L, long L, wide multi-finger
SWEEP = [("n", 150, 130, 1), ("p", 150, 130, 1), ("n", 1000, 2000, 1),
         ("p", 2000, 500, 4), ("n", 8000, 130, 8), ("p", 6000, 130, 6)]


def _name(c):
    return "{}mos_w{}_l{}_ng{}".format(*c)


@pytest.fixture(scope="module")
def devices():
    ly = mos.new_layout()
    top = ly.create_cell("devsweep")
    x = 0
    cells = {}
    for c in SWEEP:
        cell = mos.device_cell(ly, *c)
        bb = cell.bbox()
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - bb.left, 0)))
        x += bb.width() + 3000
        cells[c] = cell
        mos.write(cell, OUT / f"{_name(c)}.gds")
        (OUT / f"{_name(c)}.cir").write_text(mos.device_netlist(*c))
    mos.write(top, OUT / "devsweep.gds")
    return ly, cells


def test_sweep_drc_clean(devices):
    errs = signoff.drc(OUT / "devsweep.gds", "devsweep", OUT / "drc", mp=1)
    assert sum(errs.values()) == 0, dict(errs)


@pytest.mark.parametrize("c", SWEEP, ids=_name)
def test_device_lvs(devices, c):
    kind, w, l, ng = c
    assert mos.gate_count(devices[1][c]) == ng
    n = _name(c)
    r = signoff.lvs(OUT / f"{n}.gds", OUT / f"{n}.cir", n, OUT / f"lvs_{n}")
    assert r.match, r.log[-2000:]
    (model, p), = r.layout_devices
    assert model == f"sg13_lv_{kind}mos"
    assert p["W"] == pytest.approx(w / 1000) and p["L"] == pytest.approx(l / 1000)


CHAIN = ((400, 800, 1, 130), (800, 1600, 2, 130), (1200, 2400, 3, 200))


def test_row_template_chain_multifinger():
    """Row template: three inverters (1, 2, 3 fingers; L 0.13/0.2 um) wired in
    a chain are DRC-clean and match tests/cases/row_chain.cir."""
    from shiver.layout import cells
    ly = mos.new_layout()
    c = cells.inverter_chain(ly, stages=CHAIN, name="chain")
    gds = mos.write(c, OUT / "chain" / "chain.gds")
    errs = signoff.drc(gds, "chain", OUT / "chain" / "drc", mp=1)
    assert sum(errs.values()) == 0, dict(errs)
    r = signoff.lvs(gds, paths.ROOT / "tests" / "cases" / "row_chain.cir", "chain", OUT / "chain" / "lvs")
    assert r.match, r.log[-2000:]
    assert sorted((m, round(p["W"], 3), round(p["L"], 3)) for m, p in r.layout_devices) == sorted(
        (f"sg13_lv_{k}mos", w / 1000 * 1, l / 1000) for wn, wp, ng, l in CHAIN
        for k, w in (("n", wn), ("p", wp)))
