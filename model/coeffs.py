#!/usr/bin/env python3
"""Loop coefficients of PIPRA: Kp, Ki from the loop bandwidth and the phase margin.

The loop is written in the plain equations of the RTL (rtl/pipra_core.sv, rtl/lf.sv, rtl/pd_decode.sv),
one reference period T = 1/f_ref a sample:

    e[n]     phase error in TDC steps at reference edge n (e > 0: the DCO leads)
    acc[n] = acc[n-1] + Ki*(e[n] + e[n-1])/2         Tustin integrator of R + 1/(sC): Kp = R, Ki = T/C
    u[n]   = acc[n] + Kp*e[n]                         fine code in LSB; a larger code is a lower frequency
    theta[n+1] = theta[n] - G*(u[n-2] + u[n-1])/2     DCO phase lead in TDC steps

The RTL's input register takes the reading of reference edge n at the ckr edge half a period later, and
the code register answers it at the next ckr edge (docs/logic.md; R-2, S-2): u[n] holds from 1.5 to 2.5
periods after edge n, so u[n-2] holds for the first half of period n and u[n-1] for the second half. The
half-period, the input register's whole period (EXTRA_DELAY) and the zero-order hold together are the
factor z^-EXTRA_DELAY * (1 + z^-1)/2. The DCO gain in TDC steps per reference cycle per LSB is

    G = T_ref * KDCO / (f_out * tdc_step)

and the proportional path alone crosses unity at wc = Kp*KDCO/(tdc_step*f_out) rad/s (architecture,
Loop design). In z (dt = T_ref):

    C(z) = Kp + Ki*(z + 1)/(2*(z - 1))
    P(z) = G*(z + 1)/(2*z^(1 + EXTRA_DELAY)*(z - 1))
    L(z) = C(z)*P(z),   H(z) = L/(1 + L)  (reference phase to DCO phase)

design() solves Kp, Ki so that H has its -3 dB bandwidth at bw_hz and L its phase margin at pm_deg,
then quantizes them to the RTL formats and reports bandwidth and margin of the quantized pair.
The start point is the charge-pump analogy of "A 0.5 V Low Power All-Digital Phase-Locked Loop",
Section 4.2: with the Tustin integrator, Kp = R and Ki = T/C exactly.

RTL formats: kp unsigned Q4.8 (12 bits, 0 to 15.996), ki unsigned Q0.16 (16 bits, 0 to 0.99998).
Over KDCO 1 to 4 MHz/LSB and steps of 4 to 7 ps at 3.0 GHz (G = 0.19 to 1.33), Kp spans about 0.14 to
1.0 (codes 37 to 257) and Ki about 0.0097 to 0.068 (codes 635 to 4442): Kp's rounding is at most 1.4 %
of its value, Ki's under 0.1 %, and both formats leave headroom for the gain calibration's rescaling
(Kp code 18 at twice the nominal G is still within 3 %).

CLI: python3 model/coeffs.py --kdco-mhz 2 --step-ps 5.5   (prints name = value lines)
"""
from __future__ import annotations

import argparse
import math
from dataclasses import dataclass, asdict

import control
import numpy as np
from scipy import optimize

EXTRA_DELAY = 1      # reference periods of the RTL's input register (rtl/pipra_core.sv)
G_NOM = 0.5          # the G at which the firmware's KP0, KI0 are designed (gain_cal rescales by G_NOM/G)
# The design's bandwidth: the specification's window is 10 to 15 MHz, and the transistor loop's fitted step
# response runs 1.03 to 1.23 times this model's (loop bench runs of 2026-12-22 at ff and tt, R-8), so the
# model is designed at 11.75 MHz: gain calibration's -10 % leaves 10.2 MHz, tt's transistors about 14.5
BW_DESIGN_HZ = 11.75e6
KP_FRAC = 8          # kp: unsigned Q4.8
KP_BITS = 12
KI_FRAC = 16         # ki: unsigned Q0.16
KI_BITS = 16


def dco_gain(kdco_hz_per_lsb: float, tdc_step_s: float, f_out: float = 3e9,
             f_ref: float = 250e6) -> float:
    """G in TDC steps per reference cycle per LSB."""
    return kdco_hz_per_lsb / (f_ref * f_out * tdc_step_s)


def proportional_crossover(kp: float, kdco_hz_per_lsb: float, tdc_step_s: float,
                           f_out: float = 3e9) -> float:
    """wc = Kp*KDCO/(tdc_step*f_out) in rad/s: the unity crossover of the proportional path alone."""
    return kp * kdco_hz_per_lsb / (tdc_step_s * f_out)


def loop(kp: float, ki: float, g: float, t_ref: float = 4e-9, extra: int = EXTRA_DELAY):
    """Open-loop L(z) and closed-loop H(z), dt = T_ref, from the RTL equations (extra: the reference
    periods of latency beyond the half period; the RTL's is EXTRA_DELAY)."""
    z = control.tf([1, 0], [1], t_ref)
    c = kp + ki * (z + 1) / (2 * (z - 1))
    p = g * (z + 1) / (2 * z ** (1 + extra) * (z - 1))
    lz = control.minreal(c * p, verbose=False)
    hz = control.feedback(lz, 1)
    return lz, hz


def _resp(sys, f_hz: np.ndarray, t_ref: float) -> np.ndarray:
    return np.asarray(sys(np.exp(1j * 2 * np.pi * np.asarray(f_hz) * t_ref)))


def bandwidth_hz(hz, t_ref: float = 4e-9) -> float:
    """Closed-loop -3 dB bandwidth: the first frequency where |H| falls below 1/sqrt(2)."""
    f_nyq = 0.5 / t_ref
    f = np.geomspace(1e3, f_nyq * 0.999, 4000)
    m = np.abs(_resp(hz, f, t_ref)) - 1 / math.sqrt(2)
    below = np.nonzero(m < 0)[0]
    if len(below) == 0:
        return f_nyq
    i = below[0]
    if i == 0:
        return f[0]
    return optimize.brentq(lambda x: abs(_resp(hz, x, t_ref)) - 1 / math.sqrt(2), f[i - 1], f[i])


def phase_margin_deg(lz, t_ref: float = 4e-9) -> tuple[float, float]:
    """Phase margin and the unity-gain frequency (Hz) of L(z): the first crossing of |L| = 1."""
    f_nyq = 0.5 / t_ref
    f = np.geomspace(1e3, f_nyq * 0.999, 4000)
    m = np.abs(_resp(lz, f, t_ref)) - 1
    below = np.nonzero(m < 0)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan"), float("nan")
    i = below[0]
    fc = optimize.brentq(lambda x: abs(_resp(lz, x, t_ref)) - 1, f[i - 1], f[i])
    pm = 180.0 + math.degrees(np.angle(_resp(lz, fc, t_ref)))
    return pm, fc


def stable(hz) -> bool:
    return bool(np.all(np.abs(control.poles(hz)) < 1))


def figures(kp: float, ki: float, g: float, t_ref: float = 4e-9) -> tuple[float, float]:
    lz, hz = loop(kp, ki, g, t_ref)
    if not stable(hz):
        return float("nan"), float("nan")
    pm, _ = phase_margin_deg(lz, t_ref)
    return bandwidth_hz(hz, t_ref), pm


def quantize(kp: float, ki: float) -> tuple[int, int]:
    kp_code = int(np.clip(round(kp * 2 ** KP_FRAC), 1, 2 ** KP_BITS - 1))
    ki_code = int(np.clip(round(ki * 2 ** KI_FRAC), 1, 2 ** KI_BITS - 1))
    return kp_code, ki_code


@dataclass
class Design:
    g: float            # DCO gain, TDC steps per reference cycle per LSB
    kp: float           # real coefficients
    ki: float
    kp_code: int        # RTL codes: kp Q4.8, ki Q0.16
    ki_code: int
    kp_q: float         # quantized values
    ki_q: float
    wc_rad_s: float     # proportional crossover of the quantized Kp
    bw_hz: float        # closed-loop -3 dB bandwidth, quantized coefficients
    pm_deg: float       # phase margin, quantized coefficients
    bw_real_hz: float   # same with the real coefficients (the solver's result)
    pm_real_deg: float


def design(kdco_hz_per_lsb: float, tdc_step_s: float, f_out: float = 3e9, f_ref: float = 250e6,
           bw_hz: float = BW_DESIGN_HZ, pm_deg: float = 60.0) -> Design:
    t_ref = 1.0 / f_ref
    g = dco_gain(kdco_hz_per_lsb, tdc_step_s, f_out, f_ref)
    k = g / t_ref                               # steps per second per LSB
    # Start: continuous type-II loop (thesis Section 4.2.1, eqs. 4.8 and 4.9), crossover ~ bw/1.3.
    wc = 2 * math.pi * bw_hz / 1.3
    wz = wc / math.tan(math.radians(pm_deg))
    kp0 = wc ** 2 / (k * math.hypot(wc, wz))
    ki0 = kp0 * wz * t_ref

    def resid(x):
        kp, ki = np.exp(x)
        bw, pm = figures(kp, ki, g, t_ref)
        if not np.isfinite(bw) or not np.isfinite(pm):
            return [10.0, 10.0]
        return [bw / bw_hz - 1.0, (pm - pm_deg) / 60.0]

    sol = optimize.least_squares(resid, np.log([kp0, ki0]), xtol=1e-12, ftol=1e-12)
    kp, ki = (float(v) for v in np.exp(sol.x))
    bw_r, pm_r = figures(kp, ki, g, t_ref)
    if abs(bw_r / bw_hz - 1) > 1e-3 or abs(pm_r - pm_deg) > 0.1:
        raise RuntimeError(f"no solution: bw {bw_r:.4g} Hz, pm {pm_r:.3g} deg")
    kp_code, ki_code = quantize(kp, ki)
    kp_q, ki_q = kp_code / 2 ** KP_FRAC, ki_code / 2 ** KI_FRAC
    bw_q, pm_q = figures(kp_q, ki_q, g, t_ref)
    return Design(g=g, kp=kp, ki=ki, kp_code=kp_code, ki_code=ki_code, kp_q=kp_q, ki_q=ki_q,
                  wc_rad_s=proportional_crossover(kp_q, kdco_hz_per_lsb, tdc_step_s, f_out),
                  bw_hz=bw_q, pm_deg=pm_q, bw_real_hz=bw_r, pm_real_deg=pm_r)


def design_g(g: float, bw_hz: float = BW_DESIGN_HZ, pm_deg: float = 60.0, f_ref: float = 250e6) -> Design:
    """design() for a given G (steps a reference cycle a LSB): e.g. G_NOM, the firmware's KP0 and KI0."""
    f_out = 3e9
    step = 5e-12
    kdco = g * f_ref * f_out * step                 # any (KDCO, step) pair with this G
    return design(kdco, step, f_out, f_ref, bw_hz, pm_deg)


def simulate(kp: float, ki: float, g: float, ref: np.ndarray, extra: int = EXTRA_DELAY) -> np.ndarray:
    """The loop's difference equations, line for line as the RTL, without quantization.
    ref[n]: reference phase (TDC steps) at edge n. Returns the DCO phase theta[n]."""
    theta = np.zeros(len(ref))
    acc = e_prev = 0.0
    us = [0.0] * (extra + 2)                    # u[n - extra - 1], ..., u[n]: the codes in force
    for n in range(len(ref)):
        e = theta[n] - ref[n]
        acc = acc + ki * (e + e_prev) / 2
        u = acc + kp * e
        us = us[1:] + [u]
        if n + 1 < len(ref):
            theta[n + 1] = theta[n] - g * (us[0] + us[1]) / 2
        e_prev = e
    return theta


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kdco-mhz", type=float, default=2.0, help="DCO gain, MHz per fine LSB")
    ap.add_argument("--step-ps", type=float, default=5.5, help="TDC step, ps")
    ap.add_argument("--fout-ghz", type=float, default=3.0)
    ap.add_argument("--fref-mhz", type=float, default=250.0)
    ap.add_argument("--bw-mhz", type=float, default=BW_DESIGN_HZ / 1e6)
    ap.add_argument("--pm-deg", type=float, default=60.0)
    a = ap.parse_args()
    d = design(a.kdco_mhz * 1e6, a.step_ps * 1e-12, a.fout_ghz * 1e9, a.fref_mhz * 1e6,
               a.bw_mhz * 1e6, a.pm_deg)
    for name, v in asdict(d).items():
        if name.endswith("_hz"):
            print(f"{name[:-3]}_mhz = {v / 1e6:.4f}")
        elif isinstance(v, int):
            print(f"{name} = {v}")
        else:
            print(f"{name} = {v:.6g}")


if __name__ == "__main__":
    main()
