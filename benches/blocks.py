"""Command bench `blocks` (and `wire2` with --wire 2): every leaf block on transistors at the corner.

Measures, with the plain decks under benches/decks/ (values set by .param) and the TDC and divider
measurements of tdc_meas.py and div_meas.py, all run by ngspice:
  DCO   every fine code 0..63 of the band whose fine 32 is nearest 3.0 GHz (monotonic, DNL, largest and
        smallest step), and all 32 coarse bands at fine 0, 16, 32, 48, 63 (decks/dco_band.sp, one run a band, the fine code
        stepped inside it), every ring node loaded as in the loop (tapbuf, 3 fF pin, refbuf replica, the
        divider's clock-input capacitance); each band at about 50 steps a cycle of its own fastest code,
        each code held for MEAS_CYC periods after its switch; the extreme points (f_max, f_min) again at
        200 steps a cycle (the same runs: fine 0 alone for f_max, the five codes for f_min), which give
        f_min_ghz and f_max_ghz, and the sweep's own step error there (dco_step_err_ppm)
  start restart latency L from en to the first ring edge, and the chains' phase after the start, at fine 32
        of every band that holds 2.5..3.5 GHz (the row) and at the fastest and slowest codes (printed apart;
        the same deck with a static code, 200 steps a cycle, at most 2 ps)
  boost the cells' boosted gate nodes (the weakest cell's swing in units of VDD) and the worst |Vgs|, |Vgd|,
        |Vds| of the cell's FinFETs at the 3.0 GHz, slowest and fastest codes (benches/boost_meas.py)
  TDC   thermometer code against a swept start-stop interval: step, worst bin, every interior bin's error
        against the mean, span in tap intervals
  det   the phase selector and TDC behind an ideal eight-phase source swept across lock at N = 12
        (benches/det_meas.py): the decision delay that the model takes, fitted around lock
  div   every ratio 10..14 clocked at 1.1 x the DCO's measured top frequency: wrong counts
  search the two trial steps of the `search` bench (benches/search_step.py: the analog top with the real search
        logic, N = 12) in the band of 3.0 GHz at the codes of this table nearest 1 % fast and 1 % slow: each
        trial's fb lead and ring frequency give the model's restart slip (model_run.fit_slip; the mean is taken)
  power all analog blocks together at 3.0 GHz with the reference (decks/power.sp: the analog top with
        static codes, one reference period after the start)
and prints `name = number` figures, the CPU minutes of each part and bench_wall_min. Then the model rows
(benches/model_rows.py): the real-number block models fitted to these measurements, run with the real logic
from reset at N = 10..14: lock time, bandwidth and phase margin after gain calibration, and the review's model
cases (DR-2, DR-3, DR-4, P-5, and DR-7 at ss). At ss, the noise budget (benches/noise_meas.py, an estimate):
the DCO's phase noise from its impulse sensitivity (charge kicks in one transient) and .noise at the cycle's
bias points, the TDC's quantization from the measured bins and the fine code's sigma-delta quantization,
through the loop that the logic calibrated on the model at N = 12: `rj_ps` and each source's share.
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
from tdc_meas import measure_tdc  # noqa: E402
from det_meas import measure_detector  # noqa: E402
from div_meas import measure_div, oneshot_delay_ps  # noqa: E402
import model_rows  # noqa: E402
import model_run  # noqa: E402
import boost_meas  # noqa: E402
from noise_meas import measure_noise  # noqa: E402

DECKS = HERE / "decks"
FINE = [0, 16, 32, 48, 63]
CDIVIN = "0.12f"      # divider clock-input capacitance at tt, copied as a dummy on every ring node (see analog/top.sp)

# The DCO sweep. Known here: 50 steps a cycle for a frequency. The trapezoidal step lengthens the period by
# about 6 (h/T)^2 (216 ppm at 2 ps at tt, 3.3 GHz; the sweep read f_max 2435 ppm low at tt, 1801 at ss), the
# same share in bands at the same steps a cycle, so the overlap and the fine LSB (ratios of neighbouring
# frequencies) carry little of it; f_min and f_max are measured again at REF_STEPS a cycle, and the
# difference is printed (dco_step_err_ppm).
STEPS = 50            # steps a cycle of the band's fastest code
REF_STEPS = 200       # steps a cycle for f_min, f_max and the restart latency
TEN_NS = 0.1          # en rises here (the bias is on from the operating point)
WARM_NS = 1.0         # the first code is held this much longer: the ring settles within 1 ns of en
SWITCH_NS = 0.01      # a fine code switches over 10 ps; every r0 period that starts after it is the new code's
MEAS_CYC = 2          # periods measured for each fine code (flat within 0.05 % after the first, at tt)
SLACK_CYC = 1.3       # a segment holds SLACK_CYC + MEAS_CYC periods: its first r0 edge comes within one
MARGIN = 1.03         # period of the switch; sized for periods this much longer than predicted
MIN_STEPS = 40        # a band run with fewer steps a cycle than this, or a window with fewer than
                      # MEAS_CYC periods, is run again at its measured periods
STALL_SHRINK = 0.9    # a band run that stops with "timestep too small" is run again at this much of its
                      # step, and no later band runs at a larger step (the corner's largest step that runs);
                      # small, so that adjacent bands differ in step by at most this factor
FIRST_SHRINK = 0.75   # the same for the first two bands (band 31 runs again at the final cap if above it)
MAX_STALLS = 6        # a band that stops more often than this fails the bench

# The loop bench's preset runs (benches/loop.py): its own timing, 2 ps (the loop deck's step)
SEG_NS = 2.4
SETTLE_NS = 0.25
START_NS = 0.3


def seg_start(s, ten=START_NS, warm=WARM_NS, seg=SEG_NS):
    """Start of fine segment s (ns): the ring starts at ten; segment 0 is warm longer."""
    return ten + (warm if s else 0) + s * seg


def seg_window(s, ten=START_NS, warm=WARM_NS, seg=SEG_NS, settle=SETTLE_NS):
    """The part of segment s over which the period is taken (ns)."""
    return seg_start(s, ten, warm, seg) + (warm if s == 0 else settle), seg_start(s + 1, ten, warm, seg)


def bits(value, n, prefix):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(n)}


def band_text(wire, cc, fines, ten_ns, warm_ns, seg_ns, stop_ns, step_ps):
    """decks/dco_band.sp with its parameters; fines: up to five codes, the last one held to the end."""
    fs = list(fines) + [fines[-1]] * (5 - len(fines))
    if len(fs) != 5:
        raise spice.SimError(f"dco_band.sp takes at most five fine codes, not {fines}")
    return spice.set_params((DECKS / "dco_band.sp").read_text(), wire=wire, cdivin=CDIVIN, cc=cc,
                            **{f"fs{i}": f for i, f in enumerate(fs)}, ten=f"{ten_ns:.4f}n",
                            twarm=f"{warm_ns:.4f}n", tseg=f"{seg_ns:.4f}n", tstop=f"{stop_ns:.4f}n",
                            step=f"{step_ps:.4f}p")


def dco_deck(c, wire, cc, fine_steps, stop_ns, ff=0):
    """The loop bench's preset deck: band cc, fine_steps (or the static code ff) on seg_start/seg_window's
    timing, at the loop deck's 2 ps step."""
    return band_text(wire, cc, fine_steps or [ff], START_NS, WARM_NS, SEG_NS, stop_ns, 2.0)


def periods(t, v, level, t0, t1):
    tc = [x for x in spice.crossings(t, v, level) if t0 <= x <= t1]
    if len(tc) < 2:
        raise spice.SimError(f"fewer than two r0 edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return (tc[-1] - tc[0]) / (len(tc) - 1)


def window_periods(t, v, level, t0, t1):
    """Mean period and the number of whole periods between t0 and t1."""
    tc = [x for x in spice.crossings(t, v, level) if t0 <= x <= t1]
    if len(tc) < 2:
        return float("nan"), 0
    return (tc[-1] - tc[0]) / (len(tc) - 1), len(tc) - 1


class Band:
    """One run of decks/dco_band.sp sized from predicted periods (s) of the band's fastest and slowest
    code: the step at STEPS a cycle of the fastest (at most cap_ps), each segment MEAS_CYC + SLACK_CYC
    slowest periods; a segment's periods are taken from its first r0 edge after the code has switched."""

    def __init__(self, cc, t_fast, t_slow, fines=FINE, steps=STEPS, cap_ps=None):
        self.cc, self.fines, self.steps = cc, list(fines), steps
        self.t_fast, self.t_slow = t_fast, t_slow
        self.step_ps = t_fast / steps * 1e12
        if cap_ps is not None:
            self.step_ps = min(self.step_ps, cap_ps)
        self.seg_ns = (MEAS_CYC + SLACK_CYC) * t_slow * MARGIN * 1e9
        self.stop_ns = TEN_NS + WARM_NS + len(self.fines) * self.seg_ns

    def text(self, wire):
        return band_text(wire, self.cc, self.fines, TEN_NS, WARM_NS, self.seg_ns, self.stop_ns, self.step_ps)

    def read(self, c, d):
        """Frequencies (GHz) of the segments; None when the run was not sized right for its periods."""
        t, (r0, r4, en) = spice.read_wrdata(d / "ring.txt", 3)
        out, ok = [], True
        for s in range(len(self.fines)):
            w0, w1 = seg_window(s, TEN_NS, WARM_NS, self.seg_ns, SWITCH_NS)
            T, n = window_periods(t, r0, c.vdd / 2, w0 * 1e-9, w1 * 1e-9)
            if n < MEAS_CYC or T * 1e12 < MIN_STEPS * self.step_ps:
                ok = False
            out.append((T, n))
        self.measured = out
        return [1e-9 / T for T, _ in out] if ok else None


def run_bands(c, wire, plans, cap, tag="dco", shrink=STALL_SHRINK, key=lambda b: b.cc):
    """Run Band plans in order, PIPRA_JOBS at a time. A band not sized right for its measured periods is
    run once more at them; a band that stops with "timestep too small" is run again at STALL_SHRINK of its
    step, and cap[0] (the largest step to use, ps) comes down with it. Returns rows (by key(plan): the band)
    and the reruns."""
    rows, reruns, todo = {}, dict(sized=0, stalled=0), list(plans)
    jobs = max(1, int(os.environ.get("PIPRA_JOBS", "1")))
    while todo:
        chunk, todo = todo[:jobs], todo[jobs:]
        for b in chunk:
            if cap[0] is not None and b.step_ps > cap[0]:
                b.step_ps = cap[0]
        names = [f"{tag}_c{b.cc:02d}{'' if key(b) == b.cc else f'_k{key(b)}'}_h{b.step_ps:.2f}" for b in chunk]
        res = [None] * len(chunk)

        def one(i):
            try:
                res[i] = spice.run(c, names[i], chunk[i].text(wire), ["done"])[1]
            except spice.SimError as e:
                if "timestep too small" not in str(e).lower():
                    raise
                res[i] = e
        if len(chunk) == 1:
            one(0)
        else:
            with ThreadPoolExecutor(max_workers=len(chunk)) as ex:
                list(ex.map(one, range(len(chunk))))
        again = []
        for b, d in zip(chunk, res):
            if isinstance(d, spice.SimError):
                reruns["stalled"] += 1
                b.stalls = getattr(b, "stalls", 0) + 1
                new = b.step_ps * shrink
                if b.stalls > MAX_STALLS:
                    raise spice.SimError(f"DCO band {b.cc}: stopped {b.stalls} times, down to {b.step_ps:.2f} ps: {d}")
                cap[0] = new if cap[0] is None else min(cap[0], new)
                b.step_ps = new
                again.append(b)
                continue
            row = b.read(c, d)
            if row is None:
                if getattr(b, "resized", False):
                    raise spice.SimError(f"DCO band {b.cc}: periods {b.measured} do not fit the run sized "
                                         f"for them (see {d})")
                reruns["sized"] += 1
                Ts = [T for T, n in b.measured if n >= 1]
                full = len(Ts) == len(b.fines)
                nb = Band(b.cc, min(Ts) if Ts else b.t_fast, (max(Ts) if full else 2 * b.t_slow), b.fines,
                          b.steps, cap[0])
                nb.resized = True
                again.append(nb)
            else:
                rows[key(b)] = (row, b)
        todo = again + todo
    return rows, reruns


def point_ref(c, wire, cc, fines, t_fast, t_slow, name, cap_ps=None):
    """The band run again at REF_STEPS a cycle (at most cap_ps) with the sweep's own timing: fines as in
    the sweep up to the code wanted (the last one). Returns (GHz of the last code, step_ps)."""
    for _ in range(2):
        b = Band(cc, t_fast, t_slow, fines, steps=REF_STEPS, cap_ps=cap_ps)
        _, d = spice.run(c, name, b.text(wire), ["done"])
        f = b.read(c, d)
        if f is not None:
            return f[-1], b.step_ps
        Ts = [T for T, n in b.measured if n >= 1]
        t_fast, t_slow = (min(Ts), max(Ts)) if len(Ts) == len(fines) else (t_fast, 2 * t_slow)
        name += "_again"
    raise spice.SimError(f"DCO band {cc} fine {fines[-1]}: no settled period at {REF_STEPS} steps a cycle")


def measure_dco(c, wire):
    """All bands at STEPS a cycle of their own frequency, from periods predicted by bands 0 and 31."""
    cap = [None]
    # bands 0 and 31 first, from a first guess of their periods (a wrong guess costs a rerun)
    first, n0 = run_bands(c, wire, [Band(0, 1 / 5e9, 1.1 / 5e9), Band(31, 1 / 1.8e9, 1.1 / 1.8e9)], cap,
                          shrink=FIRST_SHRINK)
    (r0_, _), (r31, _) = first[0], first[31]
    # the period grows nearly in proportion to the coarse code (binary-weighted load capacitors)
    tf = lambda cc: (1 / r0_[0] + (1 / r31[0] - 1 / r0_[0]) * cc / 31) * 1e-9      # noqa: E731
    ts = lambda cc: (1 / r0_[-1] + (1 / r31[-1] - 1 / r0_[-1]) * cc / 31) * 1e-9   # noqa: E731
    rest, n1 = run_bands(c, wire, [Band(cc, tf(cc), ts(cc), cap_ps=cap[0]) for cc in range(1, 31)], cap)
    rows = {**first, **rest}
    if cap[0] is not None and rows[31][1].step_ps > 1.02 * cap[0]:
        # band 31 ran before the cap came down: again at the cap, like its neighbour
        row = rows[31][0]
        last, n2 = run_bands(c, wire, [Band(31, 1e-9 / row[0], 1e-9 / row[-1], cap_ps=cap[0])], cap,
                             tag="dco_last")
        rows[31] = last[31]
        n1 = {k: n1[k] + n2[k] for k in n1}
        n1["capped"] = 1
    table = {cc: rows[cc][0] for cc in range(32)}
    steps = {cc: rows[cc][1].step_ps for cc in range(32)}
    reruns = {k: n0[k] + n1[k] for k in n0}
    reruns["capped"] = n1.get("capped", 0)
    return table, steps, reruns, cap[0]


# The restart latency row holds in every band that holds the output range (architecture, the `dco` row): each
# such band at fine 32; the fastest and slowest codes of the whole DCO are measured too and printed apart.
RANGE_GHZ = (2.5, 3.5)


def latency_codes(table):
    """(band, fine, column of FINE, in_range): fine 32 of every band whose fine range meets RANGE_GHZ, then
    the fastest and slowest codes of the DCO (in_range False unless their band is one of those)."""
    lo, hi = RANGE_GHZ
    held = [cc for cc in sorted(table) if table[cc][-1] <= hi and table[cc][0] >= lo]
    if not held:
        raise spice.SimError(f"no band holds any of {lo}..{hi} GHz: no restart latency in range")
    codes = [(cc, 32, FINE.index(32), True) for cc in held]
    fast = max(table, key=lambda k: table[k][0])
    slow = min(table, key=lambda k: table[k][-1])
    codes += [(fast, 0, 0, False), (slow, 63, len(FINE) - 1, False)]
    return codes


def fine_codes(c, wire, table, cc, cap):
    """Every fine code 0..63 of band cc (decks/dco_band.sp, five codes a run in code order, 13 runs, at
    STEPS a cycle of the band's fastest code): GHz by code. The five-code sweep of every band cannot see a
    step that goes the wrong way between its codes; this can, in the band that holds 3.0 GHz."""
    row = table[cc]
    codes = list(range(64))
    plans = [Band(cc, 1e-9 / row[0], 1e-9 / row[-1], codes[i:i + 5], cap_ps=cap) for i in range(0, 64, 5)]
    got, reruns = run_bands(c, wire, plans, [cap], tag="fine", key=lambda b: b.fines[0])
    f = {}
    for row_f, b in got.values():
        f.update(zip(b.fines, row_f))
    if sorted(f) != codes:
        raise spice.SimError(f"fine sweep of band {cc}: codes {sorted(set(codes) - set(f))} not measured")
    return [f[x] for x in codes], reruns


def latency(c, wire, table):
    """Restart latency: en crossing vdd/2 to the first edge of r0 (a0) or r4 (b0); phase of r4 against r0.
    Static code, REF_STEPS a cycle of its own period (at most 2 ps)."""
    out = []
    for cc, ff, col, in_range in latency_codes(table):
        T = 1e-9 / table[cc][col]
        step_ps = min(2.0, T / REF_STEPS * 1e12)
        stop = TEN_NS + 0.5 + 3.0 * T * 1e9 * MARGIN
        text = band_text(wire, cc, [ff], TEN_NS, WARM_NS, SEG_NS, stop, step_ps)
        _, d = spice.run(c, f"lat_c{cc}_f{ff}", text, ["done"])
        t, (r0, r4, en) = spice.read_wrdata(d / "ring.txt", 3)
        te = spice.crossings(t, en, c.vdd / 2)[0]
        edges = [x for x in spice.crossings(t, r0, c.vdd / 2, False) + spice.crossings(t, r4, c.vdd / 2)
                 + spice.crossings(t, r0, c.vdd / 2) + spice.crossings(t, r4, c.vdd / 2, False) if x > te]
        r0r = [x for x in spice.crossings(t, r0, c.vdd / 2) if x > te + 0.5e-9]
        r4r = [x for x in spice.crossings(t, r4, c.vdd / 2) if r0r and x > r0r[0]]
        if not edges or len(r0r) < 2 or not r4r:
            raise spice.SimError(f"restart at band {cc}, fine {ff}: too few ring edges (see {d})")
        Tm = r0r[1] - r0r[0]
        out.append(dict(cc=cc, ff=ff, step_ps=step_ps, lat_ps=(min(edges) - te) * 1e12,
                        diff_deg=360 * (r4r[0] - r0r[0]) / Tm, in_range=in_range))
    return out


def fine_at(row, x):
    """A band's frequency at fine code x, linear between the five measured codes FINE (row: GHz there)."""
    s = min(3, x // 16)
    return row[s] + (row[s + 1] - row[s]) * (x - FINE[s]) / (FINE[s + 1] - FINE[s])


def band_near(table, f_ghz):
    """The band whose fine 32 is nearest f_ghz."""
    return min(table, key=lambda k: abs(table[k][2] - f_ghz))


def code_near(table, f_ghz):
    """The band and fine code nearest f_ghz (fine interpolated on the five measured codes)."""
    cc = band_near(table, f_ghz)
    return cc, min(range(64), key=lambda x: abs(fine_at(table[cc], x) - f_ghz))


# The power run: the window is one reference period (4 ns) from 3 ns: the ring starts on the 1 ns reference
# edge and settles within 1 ns; the divider's fb (N = 12 at 3.0 GHz) has one period in it. The step: 2 ps
# where the deck runs through (at tt 0.6150 mW against 0.6149 at 1 ps); at ff the whole top stops at 2 ps
# with "timestep too small" (docs/failures.md), so a run that stops is run again at the next step down.
POWER_STEPS_PS = (2.0, 1.5, 1.0)
POWER_FROM_NS, POWER_TO_NS = 3.0, 7.0


def power(c, wire, cc, fc):
    """Mean supply power (mW) over the window, the ring's frequency there (GHz) and the step (ps)."""
    for step_ps in POWER_STEPS_PS:
        text = spice.set_params((DECKS / "power.sp").read_text(), wire=wire, cdivin=CDIVIN, cc=cc, fc=fc,
                                nsel=2, tfrom=f"{POWER_FROM_NS}n", tto=f"{POWER_TO_NS}n",
                                tstop=f"{POWER_TO_NS + 0.1}n", step=f"{step_ps}p")
        try:
            got, d = spice.run(c, f"power_h{step_ps:g}", text, ["power_mw"])
            break
        except spice.SimError as e:
            if "timestep too small" not in str(e).lower() or step_ps == POWER_STEPS_PS[-1]:
                raise
            print(f"blocks: power run stopped at {step_ps:g} ps (timestep too small): run again", file=sys.stderr)
    t, (p0,) = spice.read_wrdata(d / "ring.txt", 1)
    T, n = window_periods(t, p0, c.vdd / 2, POWER_FROM_NS * 1e-9, POWER_TO_NS * 1e-9)
    if n < 2:
        raise spice.SimError(f"power run: the ring did not run in the window (see {d})")
    return got["power_mw"], 1e-9 / T, step_ps


SEARCH_N = 12
SEARCH_OFFSET = 0.01


def search_trials(c, wire, table, fall, cc):
    """The search step's trials on transistors (wire loads times wire) SEARCH_OFFSET fast and slow of SEARCH_N *
    f_ref, PIPRA_JOBS at a time: the figures of each trial. Each trial's code: the code of band cc (fall: GHz of every fine code)
    nearest its target where that is within SEARCH_OFFSET / 2 of it, else in the band of the table (GHz at
    FINE) that holds the target nearest fine 32, interpolated in period; the trial measures its own ring."""
    import search_step
    h = spice.loop_step_ps(c)
    f_out = SEARCH_N * model_run.F_REF
    p = dict(dco_band={k: [x * 1e9 for x in v] for k, v in table.items()})
    codes = {}
    for k, sign in (("fast", 1), ("slow", -1)):
        want = f_out * (1 + sign * SEARCH_OFFSET)
        x = min(range(64), key=lambda i: abs(fall[i] * 1e9 - want))
        band, f_pred = cc, fall[x] * 1e9
        if abs(f_pred / f_out - 1 - sign * SEARCH_OFFSET) > SEARCH_OFFSET / 2:
            near = [(b, model_run.code_of(p, b, want)) for b in sorted(p["dco_band"])]
            near = [(b, u) for b, u in near if u is not None]
            if not near:
                raise spice.SimError(f"search trial {k}: no band holds {want / 1e9:.4f} GHz")
            band, u = min(near, key=lambda q: abs(q[1] - 32))
            x = min(63, max(0, round(u)))
            f_pred = model_run.f_at(p, band, x)
        if abs(f_pred / f_out - 1 - sign * SEARCH_OFFSET) > SEARCH_OFFSET / 2:
            raise spice.SimError(f"search trial {k}: band {band} fine {x} at {f_pred / 1e9:.4f} GHz, not near "
                                 f"{want / 1e9:.4f}")
        codes[k] = (band, x, f_pred)
    jobs = min(2, max(1, int(os.environ.get("PIPRA_JOBS", "1"))))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {k: ex.submit(search_step.trial, c, h, f"search_{k}", b, x, wire) for k, (b, x, _) in codes.items()}
        got = {k: fu.result() for k, fu in futs.items()}
    trials = {}
    for k, r in got.items():
        if r["fb_lead"] is None:
            raise spice.SimError(f"search trial {k}: fb did not rise in the step")
        band, x, f_pred = codes[k]
        trials[k] = dict(band=band, fine=x, f_table_hz=f_pred, f_hz=r["f"],
                         step_offset_pct=100 * (r["f"] / f_out - 1), fb_lead_ps=r["fb_lead"] * 1e12,
                         kept=r["kept"], step_ps=r["step_ps"],
                         release_to_restart_ns=r["t_release_to_restart"] * 1e9,
                         restart_to_sample_ns=r["t_sample_from_restart"] * 1e9)
    return dict(n=SEARCH_N, trials=trials)


def part_rate(part, i0, c, out):
    """Print the CPU minutes of the runs since spice.RUNS[i0] (one part of the bench) and their rate; write
    blocks.json with the parts so far."""
    runs = spice.RUNS[i0:]
    cpu = sum(r["cpu_s"] for r in runs)
    pts = sum(r["points"] or 0 for r in runs)
    rate = f", {pts} time points, {cpu * 1e3 / pts:.1f} ms a point" if pts and all(r["points"] for r in runs) else ""
    print(f"cpu_min_{part} = {cpu / 60:.2f}")
    print(f"blocks: {part}: {len(runs)} runs, {cpu / 60:.2f} CPU minutes{rate}", file=sys.stderr)
    out["runs"] = spice.RUNS
    (c.dir / "blocks.json").write_text(json.dumps(out, indent=1))
    return len(spice.RUNS)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--wire", type=float, default=1.0)
    a = ap.parse_args()
    t_start = time.time()
    c = spice.Corner()
    wire = a.wire
    out = {}

    i0 = 0
    table, steps, reruns, cap = measure_dco(c, wire)
    bands = sorted(table.values(), key=lambda r: -r[0])           # fastest band first (code up = slower)
    overl = []
    for hi, lo in zip(bands, bands[1:]):
        # lower band lo: range [lo[-1], lo[0]]; next band up hi: [hi[-1], hi[0]]
        overl.append((lo[0] - hi[-1]) / (lo[0] - lo[-1]) * 100)
    mono5 = all(all(b < a for a, b in zip(r, r[1:])) for r in bands)
    # fine LSB near 3.0 GHz: the band whose fine range holds 3.0 GHz, slope over fine 16..48
    c3 = band_near(table, 3.0)
    near = table[c3]
    lsb_mhz = (near[1] - near[3]) / 32 * 1e3
    # f_max and f_min again at REF_STEPS a cycle, at the sweep's extreme points
    c_max = max(table, key=lambda k: table[k][0])
    c_min = min(table, key=lambda k: table[k][-1])
    f_max, h_max = point_ref(c, wire, c_max, FINE[:1], 1e-9 / table[c_max][0], 1e-9 / table[c_max][0],
                             f"fmax_c{c_max:02d}", cap)
    f_min, h_min = point_ref(c, wire, c_min, FINE, 1e-9 / table[c_min][0], 1e-9 / table[c_min][-1],
                             f"fmin_c{c_min:02d}", cap)
    err_ppm = max(abs(table[c_max][0] / f_max - 1), abs(table[c_min][-1] / f_min - 1)) * 1e6
    print(f"f_min_ghz = {f_min:.4f}")
    print(f"f_max_ghz = {f_max:.4f}")
    print(f"band_overlap_pct = {min(overl):.2f}")
    print(f"fine_lsb_mhz = {lsb_mhz:.3f}")
    # every fine code of the band that holds 3.0 GHz (at fine 32): each step, its monotonicity and DNL
    fall, fruns = fine_codes(c, wire, table, c3, cap)
    steps_mhz = [(a - b) * 1e3 for a, b in zip(fall, fall[1:])]
    mean_mhz = (fall[0] - fall[-1]) * 1e3 / 63
    mono_all = all(x > 0 for x in steps_mhz)
    dnl = max(abs(x / mean_mhz - 1) for x in steps_mhz)
    worst = max(range(63), key=lambda k: abs(steps_mhz[k] / mean_mhz - 1))
    print(f"fine_monotonic = {1 if (mono5 and mono_all) else 0}")
    print(f"fine_dnl_lsb = {dnl:.3f}")
    print(f"fine_step_min_mhz = {min(steps_mhz):.3f}")
    print(f"fine_step_max_mhz = {max(steps_mhz):.3f}")
    print(f"fine: band {c3}, every code: mean step {mean_mhz:.3f} MHz, steps {min(steps_mhz):.3f} to "
          f"{max(steps_mhz):.3f} MHz, worst DNL {dnl:.3f} LSB at {worst} -> {worst + 1}; five-code check over the "
          f"bands {'monotonic' if mono5 else 'NOT monotonic'}; runs again: {fruns}", file=sys.stderr)
    out["fine_all"] = dict(band=c3, ghz=fall)
    print(f"dco_step_err_ppm = {err_ppm:.0f}")
    print(f"dco: {STEPS} steps a cycle: {min(steps.values()):.2f} to {max(steps.values()):.2f} ps over the bands; "
          f"run again: {reruns['sized']} sized anew, {reruns['stalled']} stopped (timestep too small; largest "
          f"step since {f'{cap:.2f}' if cap else 'none'} ps), {reruns['capped']} at that step; f_max at band {c_max} and f_min at band {c_min} again at {REF_STEPS} steps a "
          f"cycle ({h_max:.2f} and {h_min:.2f} ps): the sweep reads them {err_ppm:.0f} ppm apart",
          file=sys.stderr)
    out["dco"] = {str(k): v for k, v in table.items()}
    out["dco_step_ps"] = {str(k): v for k, v in steps.items()}
    out["dco_ref"] = dict(f_max=[c_max, FINE[0], f_max, h_max], f_min=[c_min, FINE[-1], f_min, h_min])
    i0 = part_rate("dco", i0, c, out)

    lat = latency(c, wire, table)
    print(f"restart_latency_ps = {max(x['lat_ps'] for x in lat if x['in_range']):.2f}")
    print(f"restart_latency_extreme_ps = {max(x['lat_ps'] for x in lat if not x['in_range']):.2f}")
    print("start: " + ", ".join(f"band {x['cc']} fine {x['ff']} {x['lat_ps']:.1f} ps" for x in lat), file=sys.stderr)
    print(f"start_phase_err_deg = {max(abs(x['diff_deg'] - 180) for x in lat):.2f}")
    out["latency"] = lat
    i0 = part_rate("start", i0, c, out)

    b = boost_meas.measure_boost(c, wire, table)
    boost_meas.print_figures(b)
    out["boost"] = b
    i0 = part_rate("boost", i0, c, out)

    cc, ff = code_near(table, 3.0)
    mw, f_run, h_pw = power(c, wire, cc, ff)
    print(f"power_mw = {mw:.3f}")
    print(f"power_dco_ghz = {f_run:.4f}")
    print(f"power_step_ps = {h_pw:g}")
    out["power"] = dict(coarse=cc, fine=ff, mw=mw, dco_ghz=f_run, step_ps=h_pw)
    i0 = part_rate("power", i0, c, out)

    tdc = measure_tdc(c, wire)
    if "bin_max_steps" not in tdc:
        raise spice.SimError("measure_tdc returned no bin_max_steps (the TDC's worst bin in steps)")
    print(f"tdc_step_ps = {tdc['step_ps']:.3f}")
    print(f"tdc_span_taps = {16 * tdc['step_ps'] / 50.0:.3f}")
    print(f"tdc_monotonic = {1 if tdc['monotonic'] else 0}")
    print(f"tdc_bin_max_steps = {tdc['bin_max_steps']:.3f}")
    print(f"tdc_dnl_lsb = {tdc['dnl_lsb']:.3f}")
    print(f"tdc_bin_err_pct = {100 * tdc['dnl_lsb']:.2f}")
    out["tdc"] = tdc
    i0 = part_rate("tdc", i0, c, out)

    det = measure_detector(c, tdc, None, wire)
    print(f"det_delta_ps = {det['delta_s'] * 1e12:.3f}")
    print(f"det_delta_steps = {det['delta_steps']:.3f}")
    print(f"det_sector_ps = {det['sector_s'] * 1e12:.3f}")
    print(f"det_zero_ps = {det['zero_ps']:.3f}")
    print(f"det_mismatch = {det['mismatch']}")
    out["det"] = det
    i0 = part_rate("det", i0, c, out)

    errs, detail = measure_div(c, wire, 1.1 * f_max)
    print(f"div_clock_ghz = {1.1 * f_max:.3f}")
    print(f"div_errors = {errs}")
    out["div"] = detail
    out["div_delay_ps"] = oneshot_delay_ps(c, wire)
    print(f"div_delay_ps = {out['div_delay_ps']:.1f}")
    i0 = part_rate("div", i0, c, out)

    srch = search_trials(c, wire, table, fall, c3)
    out["search_step"] = srch
    slip = model_run.fit_params(out)
    for k, t in sorted(srch["trials"].items()):
        print(f"search {k}: band {t['band']} fine {t['fine']}, ring {t['step_offset_pct']:+.3f} % at the step, fb "
              f"{t['fb_lead_ps']:.1f} ps before the sample, read {'fast' if t['kept'] else 'slow'}, step "
              f"{t['step_ps']} ps: slip {slip['slip_trials'][k] * 1e12:.2f} ps", file=sys.stderr)
    print(f"search_slip_ps = {slip['dco_slip'] * 1e12:.2f}")
    # the search step's row (R-6, W-1): a trial whose reading differs from the sign of its ring's own offset
    tr = srch["trials"]
    for k, t in tr.items():
        if abs(t["step_offset_pct"]) < 100 * SEARCH_OFFSET / 2:
            raise spice.SimError(f"search trial {k}: the ring {t['step_offset_pct']:+.3f} % at the step, not near "
                                 f"{'+' if k == 'fast' else '-'}{100 * SEARCH_OFFSET:.0f} %")
    print(f"search_wrong_signs = {sum(int(t['kept'] != (t['step_offset_pct'] > 0)) for t in tr.values())}")
    fa, fs = tr["fast"], tr["slow"]
    # where fb would rise on the sampler's clock edge, linear in the ring's offset between the trials
    x = fs["step_offset_pct"] + (fa["step_offset_pct"] - fs["step_offset_pct"]) * fs["fb_lead_ps"] / (
        fs["fb_lead_ps"] - fa["fb_lead_ps"])
    print(f"search_threshold_pct = {x:.3f}")
    i0 = part_rate("search", i0, c, out)

    model_rows.rows(c, out, out)
    (c.dir / "blocks.json").write_text(json.dumps(out, indent=1, default=str))

    # the noise budget at the slow corner (the specification's random jitter row), an estimate; at wire 2
    # too, so that the datasheet's table gives its shift under doubled wiring
    if c.name == "ss":
        nz = measure_noise(c, wire, table, tdc, out["model"])
        for k in ("rj_ps", "rj_dco_ps", "rj_dco_thermal_ps", "rj_dco_flicker_ps", "rj_dco_memory_ps", "rj_tdc_ps",
                  "rj_sd_ps", "dco_l1m_dbc", "dco_fom_db", "dco_power_mw"):
            print(f"{k} = {nz[k]:.4g}")
        print(f"cpu_min_noise = {nz['cpu_min']:.2f}")
        print("blocks: rj_ps and its shares are an estimate (impulse sensitivity, .noise at the cycle's bias points, "
              "TDC and sigma-delta quantization through the calibrated loop)", file=sys.stderr)
        out["noise"] = nz
        (c.dir / "blocks.json").write_text(json.dumps(out, indent=1, default=str))

    print(f"cpu_min_total = {sum(r['cpu_s'] for r in spice.RUNS) / 60:.2f}")
    print(f"bench_wall_min = {(time.time() - t_start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"blocks: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
    except model_run.ModelError as e:
        print(f"blocks: model run failed: {e}", file=sys.stderr)
        sys.exit(1)
