"""The loop bench's timeline on a behavioural loop (design review P-1), before any transistor run.

The loop bench (benches/loop.py) runs 64 tracking cycles a corner: the DCO started phase-aligned from preset
codes, the reference phase stepped by T/16 at the first tracking cycle, lock_det counting 16 good cycles,
and `locked` judged over the last 40 cycles. This test runs the same timeline on a behavioural loop that
follows the RTL line for line (mid-rise decode, PI with the Tustin integrator, first-order sigma-delta on
the fine code, the input register and the code register: the code answering a reference edge in force from
1.5 to 2.5 periods after it, lock_det's 16-cycle count) with
the coefficients of model/coeffs.py, over the corners' measured gains, and checks:
  - with the T/16 step the flag rises by tracking cycle 24 (before the 40-cycle window) and the loop is
    judged locked in at least 90 % of the cases (preset off by up to 0.1 LSB, start off by up to 1/2 step).
    The presets must be that close: run here with 0.15 LSB, two ff cases overshoot past 2 steps and the
    flag rises at cycles 30 and 34; with 0.25 LSB, 4 of 27 cases miss. Hence the loop bench measures the
    band, fine code and KDCO on transistors at the loop deck's own step;
  - P-1's counter-cases: a T/8 step, or a start 11 TDC steps off, leave the flag rising inside the window
    in some case, which is why the bench uses neither.
Corner gains: the first cut's measured TDC step and fine LSB (tt 5.34 ps and 3.57 MHz, ss 7.41 ps and
4.39 MHz, ff 4.08 ps and 3.25 MHz: README results table of commit 0002d95).
"""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import coeffs  # noqa: E402

F_OUT = 3.0e9
T_OUT = 1 / F_OUT
TRACK = 64          # tracking cycles
WINDOW = 40         # last cycles judged
LOCK_COUNT = 16     # lock_det's good cycles
CORNERS = {"tt": (5.34e-12, 3.57e6), "ss": (7.41e-12, 4.39e6), "ff": (4.08e-12, 3.25e6)}


def run(step_s, kdco, step_frac, preset_err_lsb, start_steps, cycles=TRACK):
    """Tracking cycles 1..cycles; returns (lock flag per cycle, e per cycle)."""
    d = coeffs.design(kdco, step_s)
    kp, ki, g = d.kp_q, d.ki_q, d.g
    ntap = round(T_OUT / 8 / step_s * 8) / 8
    c0 = 30.37                          # the fine code of exactly 3.0 GHz (any fractional value)
    acc = c0 + preset_err_lsb          # integrator preset (Q6.8 in the RTL; fine enough here)
    sd = 0.0
    fine_prev = fine = pending = math.floor(acc)
    lead = start_steps + step_frac * T_OUT / step_s      # DCO lead over the reference, TDC steps
    e_prev = 0.0
    n_good, locked = 0, False
    flags, es = [], []
    for _ in range(cycles):
        # decode: mid-rise, floor of the true lead plus one half, wrapped to [-4 ntap, 4 ntap)
        e = math.floor(lead) + 0.5
        if e >= 4 * ntap:
            e -= 8 * ntap
        elif e < -4 * ntap:
            e += 8 * ntap
        # PI (Tustin) and the first-order sigma-delta, as rtl/lf.sv
        acc = min(max(acc + ki * (e + e_prev) / 2, 0.0), 64 - 2 ** -20)
        u = min(max(acc + kp * e, 0.0), 64 - 2 ** -10)
        s = sd + (u - math.floor(u))
        carry = 1 if s >= 1 else 0
        sd = s - carry
        fine_new = min(math.floor(u) + carry, 63)
        # lock_det: 16 consecutive |e| <= 2
        if not locked:
            n_good = n_good + 1 if abs(e) <= 2 else 0
            locked = n_good >= LOCK_COUNT
        flags.append(locked)
        es.append(e)
        # the DCO: the old code for the first half period, the new one for the second (ckr latency); the new
        # one is the answer to the last edge's reading (the input register's period)
        fine_prev, fine = fine, pending
        pending = fine_new
        lead -= g * ((fine_prev - c0) + (fine - c0)) / 2
        e_prev = e
    return flags, es


def judged_locked(flags, es):
    return all(flags[-WINDOW:]) and all(abs(e) <= 2 for e in es[-WINDOW:])


def rise_cycle(flags):
    for i in range(len(flags)):
        if all(flags[i:]):
            return i + 1
    return None


CASES = [(c, p, s) for c in CORNERS for p in (-0.1, 0.0, 0.1) for s in (-0.5, 0.0, 0.5)]


def test_t16_step_locks_before_the_window():
    ok, rises = 0, []
    for c, p, s in CASES:
        step, kdco = CORNERS[c]
        flags, es = run(step, kdco, 1 / 16, p, s)
        if judged_locked(flags, es):
            ok += 1
            rises.append(rise_cycle(flags))
    assert ok >= 0.9 * len(CASES), f"only {ok} of {len(CASES)} cases locked"
    assert max(rises) <= TRACK - WINDOW, f"flag rose at cycle {max(rises)}"


@pytest.mark.parametrize("what", ["t8_step", "start_11_steps"])
def test_p1_counter_cases_rise_inside_the_window(what):
    late = []
    for c, p, s in CASES:
        step, kdco = CORNERS[c]
        if what == "t8_step":
            flags, es = run(step, kdco, 1 / 8, p, s)
        else:
            flags, es = run(step, kdco, 0.0, p, s + 11)
        r = rise_cycle(flags)
        if r is None or r > TRACK - WINDOW:
            late.append((c, p, s, r))
    assert late, f"{what}: every case locked before the window"
