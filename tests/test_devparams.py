"""Kit device figures for the model: one corner in CI (make params runs 27)."""
import pytest

from shiver import devparams, jitter, spice


@pytest.fixture(scope="module")
def tt():
    return devparams.extract([spice.TT])[0]


def test_devparams_physical(tt):
    assert 0.5 < tt.gamma_n < 2.0 and 0.5 < tt.gamma_p < 2.0      # channel thermal noise
    assert 0.3 < tt.vt_n < 0.6 and 0.3 < tt.vt_p < 0.6
    assert 10e-12 < tt.td < 60e-12
    assert tt.idsat_n > tt.ieff_n > 0
    assert 1e6 < tt.fc_n < 1e8                                   # 1/f corner of a short device


def test_ring_current_is_c_v_over_2td(tt):
    # a ring with one edge in flight draws ~C*VDD/(2 td) from the supply
    assert tt.i_ring == pytest.approx(tt.C * tt.vdd / (2 * tt.td), rel=0.6)


def test_model_kappa_reasonable(tt):
    k = tt.kappa()
    assert 5e-9 < k < 1e-7
    # thermal term dominates kTC term for a fast minimum stage
    th = 4 * jitter.K_B * jitter.kelvin(tt.temp) * tt.gamma * tt.td / (tt.ieff * (tt.vdd - tt.vt))
    assert th > 0.5 * tt.sigma2_stage()


def test_row_equals_the_committed_report(tt, tmp_path):
    """reports/devparams.csv is what `make params` writes today: this run's
    tt row, written by the same code, is the committed tt row byte for byte
    (issue 16; the 26 other corners are the same code at other conditions)."""
    devparams.write_csv([tt], tmp_path / "tt.csv")
    mine = (tmp_path / "tt.csv").read_bytes().splitlines(keepends=True)
    committed = (devparams.paths.REPORTS / "devparams.csv").read_bytes().splitlines(keepends=True)
    assert mine[0] == committed[0], "reports/devparams.csv columns stale: make params"
    assert mine[1] in committed, "reports/devparams.csv tt row stale: make params"
