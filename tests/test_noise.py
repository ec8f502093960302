"""Unit tests of the noise budget's pure parts (benches/noise_meas.py): the loop's transfer functions, the
integrals and the quantization variances, against closed forms and seeded time-domain runs of
model/coeffs.py's loop equations. No ngspice; seconds."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import noise_meas as nm  # noqa: E402
from model import coeffs  # noqa: E402

T_REF = 1 / nm.F_REF
# a calibrated loop as the logic holds it: the nominal design at G_NOM
NOM = coeffs.design_g(coeffs.G_NOM)
KP, KI, G = NOM.kp_q, NOM.ki_q, coeffs.G_NOM


def test_integrate_power_law():
    # integral of f^-2 from a to b is 1/a - 1/b
    f = np.geomspace(1e4, 1.25e8, 601)
    assert nm.integrate(f, f ** -2.0) == pytest.approx(1 / 1e4 - 1 / 1.25e8, rel=1e-4)


def test_random_walk_through_first_order_high_pass():
    # K/f^2 through |1 - H|^2 with H = 1/(1 + j f/fc): K/(f^2 + fc^2), integral K/fc (atan(b/fc) - atan(a/fc))
    k, fc, a, b = 1e3, 12.5e6, 1e4, 1.25e8
    f = np.geomspace(a, b, 2001)
    h = 1 / (1 + 1j * f / fc)
    got = nm.integrate(f, k / f ** 2 * np.abs(1 - h) ** 2)
    assert got == pytest.approx(k / fc * (math.atan(b / fc) - math.atan(a / fc)), rel=1e-4)


def test_loop_tf_is_coeffs_loop():
    f = np.array([1e3, coeffs.bandwidth_hz(coeffs.loop(KP, KI, G)[1])])
    h = nm.loop_tf(KP, KI, G, f)
    assert abs(h[0]) == pytest.approx(1, abs=1e-3)
    assert abs(h[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-4)


def test_white_reference_noise_through_h_parseval():
    # white sampled noise of variance s2 has the single-sided PSD 2 s2/f_ref; through H its variance at the
    # samples is s2 * sum(h[n]^2) (Parseval), h[n] the impulse response of the RTL's equations
    imp = np.zeros(4000)
    imp[0] = 1.0
    hn = coeffs.simulate(KP, KI, G, imp)
    f = np.geomspace(1.0, nm.F_REF / 2, 20001)
    got = nm.integrate(f, 2 / nm.F_REF * np.abs(nm.loop_tf(KP, KI, G, f)) ** 2)
    assert got == pytest.approx(float(np.sum(hn ** 2)), rel=2e-3)


def test_dco_random_walk_through_one_minus_h():
    # a DCO phase random walk (step variance s2 a reference period) in the loop: the phase error's variance
    # from the equations (seeded) against the integral of 2 s2/f_ref / |2 sin(pi f T)|^2 * |1 - H|^2
    rng = np.random.default_rng(1)
    n, s2 = 200000, 1.0
    phi = np.cumsum(rng.normal(0, math.sqrt(s2), n))
    theta = coeffs.simulate(KP, KI, G, -phi)           # the DCO's noise enters as a reference of -phi
    err = (theta + phi)[5000:]
    f = np.geomspace(1e2, nm.F_REF / 2, 20001)
    s = 2 * s2 / nm.F_REF / (2 * np.sin(np.pi * f * T_REF)) ** 2
    want = nm.integrate(f, s * np.abs(1 - nm.loop_tf(KP, KI, G, f)) ** 2)
    assert float(np.var(err)) == pytest.approx(want, rel=0.05)


def test_tdc_variance_equal_bins():
    assert nm.tdc_variance([7.0] * 15) == pytest.approx(49 / 12)


def test_tdc_variance_uneven_bins_monte_carlo():
    # a uniform phase over uneven bins, each read at its bin's middle
    bins = np.array([5.0, 9.0, 6.5, 7.2, 4.1, 8.8])
    edges = np.concatenate([[0], np.cumsum(bins)])
    rng = np.random.default_rng(2)
    x = rng.uniform(0, edges[-1], 400000)
    k = np.searchsorted(edges, x) - 1
    mid = (edges[k] + edges[k + 1]) / 2
    assert nm.tdc_variance(bins) == pytest.approx(float(np.var(x - mid)), rel=0.01)
    assert nm.tdc_variance(bins) == pytest.approx(float(np.sum(bins ** 3) / (12 * np.sum(bins))))


def test_tdc_psd_integrates_to_its_variance():
    sig = 2e-12
    f = np.geomspace(1.0, nm.F_REF / 2, 2001)
    got = nm.integrate(f, nm.s_tdc(f, sig))
    assert got == pytest.approx((2 * math.pi * nm.F0 * sig) ** 2, rel=1e-4)


def test_sigma_delta_as_built_first_order():
    # rtl/lf.sv's carry accumulator: the error's running sum is bounded (first order: the error is a first
    # difference), its mean is the Q6.10 truncation, and the summed error (the DCO's phase) has variance 1/12
    u = 31.0 + 0.3711
    e = nm.sd_error(u, 100000)
    run = np.cumsum(e)
    assert np.all(np.abs(run) < 1.0 + 1e-9)
    assert abs(np.mean(e)) < 1e-3
    assert float(np.var(run)) == pytest.approx(1 / 12, rel=0.05)


def test_sigma_delta_psd_low_frequency_limit():
    # white phase of variance (2 pi KDCO T)^2/12 at the samples: 2 sigma^2/f_ref at low offsets
    kdco = 3e6
    s0 = nm.s_sigma_delta(np.array([1e3]), kdco)[0]
    assert s0 == pytest.approx(2 * (2 * math.pi * kdco * T_REF) ** 2 / 12 / nm.F_REF, rel=1e-5)


def test_isf_white_constant():
    h, s = 3e14, 4e-24
    w, fl = nm.isf_phase_noise(np.full((1, 16), h), np.full((1, 16), s), np.zeros((1, 16)), [1.0],
                               np.array([1e6]), n_stages=1)
    assert w[0] == pytest.approx(h ** 2 * s / (2 * math.pi * 1e6) ** 2)
    assert fl[0] == 0


def test_isf_flicker_through_mean():
    x = np.arange(64) / 64
    c = np.cos(2 * np.pi * x)
    b = 1e-18
    # zero-mean ISF and constant flicker: no flicker upconversion
    _, fl = nm.isf_phase_noise(c[None], np.zeros((1, 64)), np.full((1, 64), b), [1.0], np.array([1e5]), 1)
    assert fl[0] == pytest.approx(0, abs=1e-30)
    # h = 1 + cos and sqrt(B) = sqrt(b) (1 + cos): <h sqrt(B)> = 1.5 sqrt(b)
    _, fl = nm.isf_phase_noise((1 + c)[None], np.zeros((1, 64)), (b * (1 + c) ** 2)[None], [1.0],
                               np.array([1e5]), 1)
    assert fl[0] == pytest.approx(2.25 * b / 1e5 / (2 * math.pi * 1e5) ** 2, rel=1e-9)


def test_periodic_interp_wraps():
    xs, ys = [0.1, 0.5, 0.9], [1.0, 3.0, 2.0]
    assert nm.periodic_interp(xs, ys, 0.0) == pytest.approx(1.5)
    assert nm.periodic_interp(xs, ys, 0.3) == pytest.approx(2.0)


def test_code_3g_from_table():
    table = {"4": [3.4, 3.2, 3.0, 2.8, 2.63], "5": [3.1, 2.9, 2.7, 2.5, 2.33]}
    cc, ff, f, kdco = nm.code_3g(table)
    assert (cc, ff) == (4, 32)
    assert kdco == pytest.approx(0.2e9 / 16)


def test_memory_term_random_walk_of_frequency():
    # a node that keeps its charge: frequency k*Q, Q the integral of the noise current; phase 2 pi times
    # the integral of frequency: S_phi = k^2 S_i / ((2 pi f)^2 f^2)
    k, s, f = 2e19, 1e-24, np.array([1e5, 1e6])
    got = nm.memory_phase_noise([k], np.full((1, 8), s), np.zeros((1, 8)), [1.0], f, n_stages=1)
    assert np.allclose(got, k ** 2 * s / ((2 * np.pi * f) ** 2 * f ** 2), rtol=1e-12)
    # seeded time-domain check at one offset: white charge noise integrated twice, its periodogram
    rng = np.random.default_rng(3)
    dt, n = 1e-9, 2 ** 18
    i = rng.normal(0, math.sqrt(s / 2 / dt), n)       # two-sided s/2 a hertz, sampled at 1/dt
    phi = 2 * np.pi * np.cumsum(k * np.cumsum(i) * dt) * dt
    spec = np.abs(np.fft.rfft(phi * np.hanning(n))) ** 2 * 2 * dt / np.sum(np.hanning(n) ** 2)
    fr = np.fft.rfftfreq(n, dt)
    band = (fr > 2e5) & (fr < 4e5)
    want = nm.memory_phase_noise([k], np.full((1, 8), s), np.zeros((1, 8)), [1.0], fr[band], n_stages=1)
    assert float(np.mean(spec[band] / want)) == pytest.approx(1.0, rel=0.15)
