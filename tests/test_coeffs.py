"""Tests of model/coeffs.py: the crossover formula, and the quantized coefficients in the discrete loop."""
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
    # ... and of the discrete proportional loop of the RTL (half-period latency and hold included)
    # within 1 %, since wc*T_ref = 0.24 rad is small.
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
    assert bw == pytest.approx(12.5e6, rel=0.10)
    gm, pm, *_ = control.stability_margins(lz)
    assert pm == pytest.approx(60.0, abs=3.0)
    assert d.bw_hz == pytest.approx(bw, rel=1e-6)
    assert d.pm_deg == pytest.approx(pm, abs=0.05)


def test_difference_equations_match_transfer_function():
    d = coeffs.design(2e6, 5.5e-12)
    n = 200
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
