"""Tests of model/coeffs.py: the crossover formula, the quantized coefficients in the discrete loop with the
RTL's latency (the input register's period, EXTRA_DELAY; rtl/tb/tb_pipra_core.sv checks that the RTL's step
response follows that latency), and the gain calibration's tolerance (review R-2)."""
import math
import pathlib
import subprocess
import sys

import control
import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import coeffs  # noqa: E402

T_REF = 4e-9

# (KDCO Hz/LSB, TDC step s) spanning the corners: KDCO 1..4 MHz/LSB, step 4..7 ps.
PAIRS = [(1e6, 4e-12), (1e6, 7e-12), (2e6, 5.5e-12), (4e6, 4e-12), (4e6, 7e-12),
         (1.5e6, 6e-12), (3e6, 5e-12)]


def test_crossover_stated_case():
    # Kp = 0.5, KDCO = 2 MHz/LSB, step 5.5 ps, f_out 3.0 GHz:
    # wc = 0.5 * 2e6 / (5.5e-12 * 3e9) = 6.0606e7 rad/s (9.646 MHz).
    wc = coeffs.proportional_crossover(0.5, 2e6, 5.5e-12, 3e9)
    assert wc == pytest.approx(6.0606e7, rel=1e-4)
    # It is the unity crossover of the proportional path Kp*K/s, K = G/T_ref steps/s/LSB ...
    g = coeffs.dco_gain(2e6, 5.5e-12, 3e9, 250e6)
    assert g == pytest.approx(0.48485, rel=1e-4)
    assert 0.5 * (g / T_REF) / wc == pytest.approx(1.0, rel=1e-12)
    # ... and of the discrete proportional loop of the RTL (its latency and hold included) within 1 %,
    # since wc*T_ref = 0.24 rad is small (the latency turns the phase, not the magnitude).
    lz, _ = coeffs.loop(0.5, 0.0, g, T_REF)
    mag = abs(lz(np.exp(1j * wc * T_REF)))
    assert mag == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("kdco,step", PAIRS)
def test_quantized_coefficients_meet_targets(kdco, step):
    d = coeffs.design(kdco, step)
    assert d.kp_code == round(d.kp * 256) and 1 <= d.kp_code < 4096
    assert d.ki_code == round(d.ki * 65536) and 1 <= d.ki_code < 65536
    # Independent check: build the loop again from the quantized codes, dt = T_ref.
    lz, hz = coeffs.loop(d.kp_code / 256, d.ki_code / 65536, d.g, T_REF)
    assert np.all(np.abs(control.poles(hz)) < 1)
    bw = coeffs.bandwidth_hz(hz, T_REF)
    assert bw == pytest.approx(coeffs.BW_DESIGN_HZ, rel=0.10)
    gm, pm, *_ = control.stability_margins(lz)
    assert pm == pytest.approx(60.0, abs=3.0)
    assert d.bw_hz == pytest.approx(bw, rel=1e-6)
    assert d.pm_deg == pytest.approx(pm, abs=0.05)


def test_difference_equations_match_transfer_function():
    d = coeffs.design(2e6, 5.5e-12)
    n = 400
    ref = np.ones(n) * 10.0          # reference phase step of 10 TDC steps at edge 0
    theta = coeffs.simulate(d.kp_q, d.ki_q, d.g, ref)
    _, hz = coeffs.loop(d.kp_q, d.ki_q, d.g, T_REF)
    t = np.arange(n) * T_REF
    _, y = control.forced_response(hz, t, ref)
    # e = theta - ref, u = C*e, theta = -P*u, so theta = L/(1 + L) * ref = H*ref.
    assert np.max(np.abs(theta - y)) < 1e-9
    assert theta[-1] == pytest.approx(10.0, abs=1e-3)


def test_cli_prints_figures():
    out = subprocess.run([sys.executable, str(pathlib.Path(coeffs.__file__)), "--kdco-mhz", "2",
                          "--step-ps", "5.5"], capture_output=True, text=True, check=True).stdout
    vals = dict(line.split(" = ") for line in out.strip().splitlines())
    assert int(vals["kp_code"]) > 0 and int(vals["ki_code"]) > 0
    assert math.isclose(float(vals["bw_mhz"]), 12.5, rel_tol=0.1)


def test_latency_is_the_rtls():
    assert coeffs.EXTRA_DELAY == 1
    # the loop's denominator has the input register's pole at z = 0: order 2 + EXTRA_DELAY + 1
    lz, _ = coeffs.loop(0.3, 0.01, 0.5, T_REF)
    assert len(np.atleast_1d(np.squeeze(lz.den))) - 1 == 3 + coeffs.EXTRA_DELAY


@pytest.mark.parametrize("kdco,step", PAIRS)
def test_gain_calibration_tolerance(kdco, step):
    """R-2: with the calibrated G within +-10 % of the true G, the loop stays within 10..15 MHz and keeps
    at least 50 degrees of margin, at the design's target (coeffs.BW_DESIGN_HZ, 60 degrees)."""
    d = coeffs.design(kdco, step)
    for m in (0.9, 1.0, 1.1):
        bw, pm = coeffs.figures(d.kp_q, d.ki_q, d.g * m, T_REF)
        assert 10e6 <= bw <= 15e6, (m, bw)
        assert pm >= 50.0, (m, pm)


def test_design_at_g_nom():
    """The firmware's KP0, KI0: designed at G_NOM; rescaled by G_NOM/G they give the same loop at any G."""
    d = coeffs.design_g(coeffs.G_NOM)
    assert d.g == pytest.approx(coeffs.G_NOM, rel=1e-9)
    assert d.bw_hz == pytest.approx(coeffs.BW_DESIGN_HZ, rel=0.10) and d.pm_deg == pytest.approx(60.0, abs=3.0)
    for g in (0.3, 0.6, 1.2):
        r = coeffs.G_NOM / g
        bw, pm = coeffs.figures(d.kp_q * r, d.ki_q * r, g, T_REF)
        assert bw == pytest.approx(d.bw_hz, rel=1e-6) and pm == pytest.approx(d.pm_deg, abs=1e-6)
