"""Command bench `review`: the sampler's check, DR-5 and DR-6 on transistors (docs/review.md)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice   # noqa: E402
from tdc_meas import measure_tdc  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
T_REF = 4e-9
RATIOS = (10, 12, 14)
NCYC = 10                  # reference cycles (phases) a sweep, after one start-up cycle
SPAN = 1.3                 # sweep width in tap intervals (see sweep_params for its centre)


def with_params(path, **params):
    """The plain deck with its `.param` values set (each must already be a .param of the deck)."""
    return spice.set_params(path.read_text(), **params)


def level(t, v, at, vdd):
    i = min(range(len(t)), key=lambda j: abs(t[j] - at))
    return 1 if v[i] > vdd / 2 else 0


def sampler(c):
    figs = ["ck_delay_ps", "tcq_ps", "tcq_rise_ps", "tcq_fall_ps", "tres_ps", "res_in1_ps", "res_in0_ps",
            "wrong_reads", "node_over_mv", "node_under_mv", "done"]
    got, _ = spice.run(c, "sampler_ck", with_params(DECKS / "sampler.sp", tstep="1p", tck="0"), figs)
    tck = f"{got['ck_delay_ps']:.2f}p"
    f1, _ = spice.run(c, "sampler", with_params(DECKS / "sampler.sp", tstep="1p", tck=tck), figs)
    f3, _, h = spice.run_at_loop_step(
        c, "sampler_loop_step", lambda h: with_params(DECKS / "sampler.sp", tstep=f"{h}p", tck=tck), figs)
    # the resolution cases must really be 1 ps inputs (d's 50 % point 0.5 to 1.5 ps before the clock's)
    offs = [f1["res_in1_ps"], f1["res_in0_ps"]]
    bad_in = sum(1 for x in offs if not -1.5 <= x <= -0.5)
    wrong = int(f1["wrong_reads"] + f3["wrong_reads"]) + bad_in
    print(f"sampler at 1 ps: {f1}", file=sys.stderr)
    print(f"sampler at the loop's step {h} ps: {f3}", file=sys.stderr)
    print(f"sampler_tcq_ps = {f1['tcq_ps']:.2f}")
    print(f"sampler_tcq_rise_ps = {f1['tcq_rise_ps']:.2f}")
    print(f"sampler_tcq_fall_ps = {f1['tcq_fall_ps']:.2f}")
    print(f"sampler_loop_step_ps = {h}")
    print(f"sampler_tcq_loop_step_ps = {f3['tcq_ps']:.2f}")
    print(f"sampler_res_input_ps = {max(offs, key=abs):.2f}")
    print(f"sampler_tres_ps = {f1['tres_ps']:.2f}")
    print(f"sampler_wrong_reads = {wrong}")
    print(f"sampler_node_over_mv = {max(f1['node_over_mv'], f3['node_over_mv']):.1f}")
    print(f"sampler_node_under_mv = {max(f1['node_under_mv'], f3['node_under_mv']):.1f}")


def sweep_params(N, h_ps):
    tp = T_REF / N
    dph = SPAN * tp / 8 / (NCYC - 1)
    # source phases from -0.35 to +0.95 tap intervals: the tap pin lags its source by the tapbuf, so the
    # pin phase then spans about -0.65 to +0.65; cycle 0 (start-up) one step before the sweep
    ph0 = (0.3 - SPAN / 2) * tp / 8 - dph
    tstop = 1e-9 + ph0 + (NCYC + 1) * (T_REF + dph) + 0.1e-9
    return dict(tp=f"{tp * 1e12:.4f}p", ph0=f"{ph0 * 1e12:.4f}p", dph=f"{dph * 1e12:.4f}p",
                ncyc=str(NCYC), tstop=f"{tstop * 1e9:.4f}n", tstep=f"{h_ps}p")


def analyse(c, N, ntap, d):
    t, cols = spice.read_wrdata(d / "dr5.txt", 29)
    sec, tt = cols[0:8], cols[8:24]
    ref, p0, start, stop, ref2 = cols[24:29]
    h = c.vdd / 2
    tp = T_REF / N
    trs = spice.crossings(t, ref, h)
    if len(trs) < NCYC + 1:
        raise spice.SimError(f"DR-5 N={N}: {len(trs)} reference edges, {NCYC + 1} expected")
    r2f = spice.crossings(t, ref2, h, rising=False)
    sts, sps, p0s = spice.crossings(t, start, h), spice.crossings(t, stop, h), spice.crossings(t, p0, h)
    faults, rows = 0, []
    for i in range(1, NCYC + 1):
        tr = trs[i]
        tn = trs[i + 1] if i + 1 < len(trs) else tr + T_REF
        nst = sum(1 for x in sts if tr - 0.1e-9 <= x < tn - 0.1e-9)
        nsp = sum(1 for x in sps if tr - 0.1e-9 <= x < tn - 0.1e-9)
        read = [x for x in r2f if x > tr][0]        # the logic's instant: ckr rises as ref2 falls
        late = tn - 10e-12                           # just before the next reference edge
        s = [level(t, sec[k], read, c.vdd) for k in range(8)]
        s_late = [level(t, sec[k], late, c.vdd) for k in range(8)]
        code = sum(level(t, tt[k], read, c.vdd) for k in range(16))
        code_late = sum(level(t, tt[k], late, c.vdd) for k in range(16))
        ks = [k for k in range(8) if s[k] == 1 and s[(k + 1) % 8] == 0]
        bad = (nst != 1) + (nsp != 1) + (code != code_late) + (s != s_late) + (len(ks) != 1)
        faults += bad
        k = ks[0] if len(ks) == 1 else 0
        tp0 = min(p0s, key=lambda x: abs(x - tr))
        ph = (tr - tp0) * 1e12
        e = (k + 1) * ntap - code - 3.5
        e = (e + 4 * ntap) % (8 * ntap) - 4 * ntap
        rows.append((ph, e, code, k))
        print(f"dr5 N={N} cycle {i}: ref-p0 {ph:.2f} ps sector {k} t' {code} held {code_late} "
              f"secs {''.join(map(str, s))} starts {nst} stops {nsp} e {e:.3f}{'  FAULT' if bad else ''}",
              file=sys.stderr)
    mono = all(b[1] >= a[1] for a, b in zip(rows, rows[1:])) and all(b[0] > a[0] for a, b in zip(rows, rows[1:]))
    # (the pin phase must grow too: a sweep that wrapped around the tap period would not be one tap)
    codes = [r[2] for r in rows]
    span = max(codes) - min(codes)
    need = 0.75 * ntap                           # the sweep crosses more than one tap interval
    moved = span >= need
    faults += (not mono) + (not moved)
    print(f"dr5 N={N}: monotonic {mono}, TDC count span {span} (at least {need:.2f}), faults {faults}",
          file=sys.stderr)
    return faults, rows, mono, span


def zero_crossing(rows):
    """Least-squares line of e against the pin phase; its zero (ps) and slope (steps a ps)."""
    n = len(rows)
    mx = sum(r[0] for r in rows) / n
    my = sum(r[1] for r in rows) / n
    sl = sum((r[0] - mx) * (r[1] - my) for r in rows) / sum((r[0] - mx) ** 2 for r in rows)
    return mx - my / sl, sl


def main():
    """Each part runs even when another's simulation fails; a part that fails prints no figure of its own
    row (so the row fails), says why on stderr, and the bench exits non-zero at the end. A deck that had
    to run at half the loop's step prints its figures, and fails the bench at the end all the same."""
    c = spice.Corner()
    failed = []
    step = measure_tdc(c, 1)["step_ps"]
    print(f"review_tdc_step_ps = {step:.3f}")
    try:
        sampler(c)
    except spice.SimError as e:
        failed.append(f"sampler: {e}")
    ntaps = {N: round(T_REF / N * 1e12 / 8 / step * 8) / 8 for N in RATIOS}
    e5, worst, mono_all, sim_ns, done = 0, 0.0, True, 0.0, 0
    for N in RATIOS:
        try:
            _, d, h = spice.run_at_loop_step(
                c, f"dr5_n{N}", lambda h: with_params(DECKS / "phsel_dr5.sp", **sweep_params(N, h)), ["done"])
        except spice.SimError as e:
            failed.append(f"DR-5/DR-6 at N = {N}: {e}")
            continue
        f, rows, mono, span = analyse(c, N, ntaps[N], d)
        e5 += f
        mono_all &= mono
        z, sl = zero_crossing(rows)
        worst = max(worst, abs(z))
        sim_ns += float(sweep_params(N, h)["tstop"][:-1])
        done += 1
        print(f"dr5_step_ps_n{N} = {h}")
        print(f"dr5_tdc_span_n{N} = {span}")
        print(f"dr6_ntap_n{N} = {ntaps[N]:.3f}")
        print(f"dr6_slope_n{N} = {sl * step:.3f}")      # 1 when e follows the phase at one step a step
        print(f"dr6_offset_ps_n{N} = {z:.3f}")
        print(f"dr5_errors_n{N} = {f}")
    if done == len(RATIOS):                             # the rows' figures only over every ratio
        print(f"dr5_monotonic = {1 if mono_all else 0}")
        print(f"dr5_errors = {e5}")
        print(f"dr6_abs_offset_ps = {worst:.3f}")
    print(f"review_dr5_sim_ns = {sim_ns:.1f}")
    spice.close_bench("review", failed)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"review: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
