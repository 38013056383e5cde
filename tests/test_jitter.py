"""Jitter model against hand-computed values and the dissertation's numbers."""
import numpy as np
import pytest

from shiver import jitter as J


def test_stage_variance_hand_value():
    # T=300 K, gamma=1, td=10 ps, I=100 uA, VDD-Vt=0.8 V, C=5 fF
    kT = 1.380649e-23 * 300
    thermal = 4 * kT * 1.0 * 10e-12 / (100e-6 * 0.8)   # 2.0709735e-27
    ktc = kT * 5e-15 / (100e-6) ** 2                    # 2.0709735e-27
    s2 = J.stage_delay_variance(300, 1.0, 10e-12, 100e-6, 1.2, 0.4, 5e-15)
    assert s2 == pytest.approx(thermal + ktc, rel=1e-12)
    assert s2 == pytest.approx(4.141947e-27, rel=1e-6)
    # kappa = sigma/sqrt(td): sqrt(4.141947e-27/1e-11) = 2.0352e-8
    assert J.kappa_from_stage(s2, 10e-12) == pytest.approx(2.03518e-8, rel=1e-4)


def test_stage_variance_scaling():
    a = J.stage_delay_variance(300, 1, 10e-12, 100e-6, 1.2, 0.4, 0)
    assert J.stage_delay_variance(300, 1, 10e-12, 50e-6, 1.2, 0.4, 0) == pytest.approx(2 * a)
    assert J.stage_delay_variance(600, 1, 10e-12, 100e-6, 1.2, 0.4, 0) == pytest.approx(2 * a)


@pytest.mark.parametrize("kappa,fc,zeta_pred", [
    # jitter dissertation Table 3.1, "Pred. zeta" from measured kappa and fc by eq. (3.45)
    (4.49e-9, 1.14e6, 2.40e-5), (3.13e-9, 950e3, 1.53e-5), (1.80e-9, 1.13e6, 9.57e-6),
    (1.45e-9, 805e3, 6.50e-6), (4.48e-9, 921e3, 2.15e-5), (9.76e-9, 766e3, 4.27e-5),
])
def test_zeta_table_3_1(kappa, fc, zeta_pred):
    assert J.zeta_from_corner(kappa, fc) == pytest.approx(zeta_pred, rel=0.01)


def test_alpha_about_five_in_measurement_window():
    # jitter dissertation §3.3.4: alpha ~ 5 for 2 pi gamma dT in the usual range (Fig. 3.12: 3..8)
    for x in (1e-9, 1e-6, 1e-3):
        a = J.alpha_flicker(x / (2 * np.pi), 1.0)
        assert 3 < a < 8
    # hand: Ci(1e-6) = 0.5772157 + ln(1e-6) = -13.2383 -> alpha^2 = 11/3 + 26.4766
    assert J.alpha_flicker(1e-6 / (2 * np.pi), 1.0) == pytest.approx(np.sqrt(11 / 3 + 26.47663), rel=1e-5)


def test_sigma_acc_and_fit_roundtrip():
    dT = np.logspace(-9, -5, 30)
    k, z = 3e-8, 2e-5
    s = J.sigma_acc(dT, k, z)
    assert s[0] == pytest.approx(np.sqrt(k * k * 1e-9 + z * z * 1e-18))
    kf, zf = J.fit_kappa_zeta(dT, s)
    assert kf == pytest.approx(k, rel=1e-6) and zf == pytest.approx(z, rel=1e-6)
    assert J.transition_time(k, z) == pytest.approx(2.25e-6)


def test_hmin_A_limits_and_hand_value():
    T = 400e-12
    assert J.hmin_A(1e-15, T) < 0.01                 # no jitter: deterministic
    assert J.hmin_A(2 * T, T) > 0.999                # jitter >> period: full entropy
    # hand: sigma/T = 0.3 -> p = 1/2 + (2/pi) e^{-2 pi^2 0.09} = 0.6078
    # (3rd harmonic e^{-18 pi^2 .09} = 1.1e-7 negligible) -> H = 0.7184
    assert J.hmin_A(0.3 * T, T) == pytest.approx(0.71836, abs=2e-4)
    assert J.hmin_A_approx(0.3 * T, T) == pytest.approx(0.71836, abs=2e-4)
    s = J.sigma_needed_A(0.9, T)
    assert J.hmin_A(s, T) == pytest.approx(0.9, abs=1e-3)


def test_hmin_B_uniform_equals_A_and_mismatch_hurts():
    tau = 15e-12
    taps = np.full(10, tau)
    assert J.hmin_B(8e-12, taps) == pytest.approx(J.hmin_A(8e-12, 2 * tau), abs=1e-3)
    bad = taps.copy(); bad[3] *= 3
    assert J.hmin_B(8e-12, bad) < J.hmin_B(8e-12, taps) - 0.05


def test_collapse_ig_and_lsb_entropy():
    mean, lam = J.collapse_params(d0=50e-12, drift=0.5e-12, sigma_stage=0.3e-12, S=16)
    assert mean == pytest.approx(100.0)
    assert lam == pytest.approx(50e-12 ** 2 / (2 * 16 * 0.09e-24))
    k, p = J.collapse_pmf(mean, lam)
    assert (k * p).sum() == pytest.approx(mean, rel=0.01)
    assert np.sqrt(((k - mean) ** 2 * p).sum()) == pytest.approx(J.collapse_sd(mean, lam), rel=0.02)
    # sd >> 2: LSB nearly uniform; sd << 1: LSB nearly fixed
    assert J.hmin_C(mean, lam, 1) > 0.99
    assert J.hmin_C(100.0, 1e9, 1) < 0.5
