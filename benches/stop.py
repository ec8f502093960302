"""Command bench `stop`: the analog top on transistors with its reference stopped (R-7, W-2).

decks/stop.sp at the loop's step: en rises, the ring starts on a reference edge, the reference stops, en falls
2 ns after the reference's last edge, en rises again with no reference, the reference returns. Prints
stop_pin_edges (pin edges more than 10 ns after en falls, up to the reference's return), stop_last_edge_ns,
the start and restart figures (the reset code's) and stop_cpu_min. Codes: the logic's reset codes and the
fastest code (the worst figure of the two); --code CC,FC adds a run at another code (not in CI).
"""
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
from spacing import spacing_errors  # noqa: E402

DECK = HERE / "decks" / "stop.sp"
# codes: the logic's in reset and ERROR (rtl/seq.sv: band 0, fine preset 11) and the fastest of all
CODES = ((0, 11), (0, 0))
# timing (s), from 0 V: en on once the bias has settled, the reference's one rising edge, en off 2 ns after
# its falling edge, en on again with no reference, the reference's return, the end
TEN1, TR1, TENF, TENR, TR2, TSTOP = 4.5e-9, 5.0e-9, 9.0e-9, 21.0e-9, 22.0e-9, 24.0e-9
QUIET = 10e-9                 # pins must be still from this long after en falls
ORDER_PERIODS = 2             # periods checked for tap order after each start


def pin_edges(d, vdd):
    """Every vdd/2 crossing of p0..p7: (rising per pin, all crossings sorted)."""
    t, cols = spice.read_wrdata(d / "pins.txt", 8)
    rise = [spice.crossings(t, v, vdd / 2) for v in cols]
    allx = sorted(x for v in cols for x in spice.crossings(t, v, vdd / 2) + spice.crossings(t, v, vdd / 2, False))
    return rise, allx


def one(c, cc, fc):
    h = spice.loop_step_ps(c)
    text = spice.set_params(DECK.read_text(), cc=cc, fc=fc, hstep=f"{h}p", tstop=f"{TSTOP * 1e9:.4f}n",
                            ten1=f"{TEN1 * 1e9}n", tr1=f"{TR1 * 1e9}n", tenf=f"{TENF * 1e9}n",
                            tenr=f"{TENR * 1e9}n", tr2=f"{TR2 * 1e9}n")
    _, d = spice.run(c, f"stop_c{cc:02d}_f{fc:02d}", text, ["done"])
    rise, allx = pin_edges(d, c.vdd)
    t, (ref2, enr, en, _) = spice.read_wrdata(d / "ctl.txt", 4)
    hv = c.vdd / 2
    r2 = spice.crossings(t, ref2, hv)
    if len(r2) != 2:
        raise spice.SimError(f"ref2 rises {len(r2)} times, 2 expected (see {d})")
    enf = spice.crossings(t, en, hv, False)
    enrf = [x for x in spice.crossings(t, enr, hv, False) if x > TENF]
    if len(enf) != 1:
        raise spice.SimError(f"en falls {len(enf)} times, once expected (see {d})")
    t_enf = enf[0]
    before = [x for x in allx if TEN1 < x < TR1]                  # en high, no reference edge yet
    quiet = [x for x in allx if t_enf + QUIET < x < TR2]          # includes en high again with no reference
    after = [x for x in allx if t_enf < x < TR2]
    last = (after[-1] - t_enf) if after else 0.0
    start = [x for x in allx if x > TR1]
    restart = [x for x in allx if x > TR2]
    if not start or not restart:
        raise spice.SimError(f"the ring did not start ({len(start)} edges after the first reference edge, "
                             f"{len(restart)} after its return; see {d})")

    def freq_order(lo, hi):
        e0 = [x for x in rise[0] if lo < x < hi]
        if len(e0) < ORDER_PERIODS + 2:
            raise spice.SimError(f"p0 rises {len(e0)} times in {lo * 1e9:.2f}..{hi * 1e9:.2f} ns (see {d})")
        err, T = spacing_errors(rise, e0[1] - 1e-15, ORDER_PERIODS)     # raises if the taps are out of order
        return 1e-9 / T, max(abs(x) for x in err) * 1e12
    f1, s1 = freq_order(TR1, t_enf)
    f2, s2 = freq_order(TR2, TSTOP)
    return dict(edges=len(quiet), edges_before=len(before), last_ns=last * 1e9,
                enr_fall_ps=(enrf[0] - t_enf) * 1e12 if enrf else float("nan"),
                start_ps=(start[0] - r2[0]) * 1e12,
                restart_ps=(restart[0] - r2[1]) * 1e12, start_ref_ps=(start[0] - TR1) * 1e12,
                restart_ref_ps=(restart[0] - TR2) * 1e12, f1=f1, f2=f2, s1=s1, s2=s2, step=h, dir=d)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--code", action="append", default=[], help="CC,FC: one more run at this band and fine code")
    a = ap.parse_args()
    c = spice.Corner()
    codes = list(CODES) + [tuple(int(x) for x in s.split(",")) for s in a.code]
    res = {}
    for cc, fc in codes:
        r = res[(cc, fc)] = one(c, cc, fc)
        print(f"stop: band {cc} fine {fc}: {r['f1']:.3f} GHz, {r['edges']} pin edges more than 10 ns after en "
              f"falls, the last pin edge {r['last_ns'] * 1e3:.0f} ps after it (enr {r['enr_fall_ps']:.1f} ps); "
              f"first pin edge {r['start_ref_ps']:.1f} ps after the reference edge at the pin "
              f"({r['start_ps']:.1f} after ref2), on restart {r['restart_ref_ps']:.1f} ps "
              f"({r['restart_ps']:.1f}), {r['f2']:.3f} GHz; tap spacing error {r['s1']:.2f} / {r['s2']:.2f} ps "
              f"({r['dir']})", file=sys.stderr)
    r = res[CODES[0]]
    print(f"stop_pin_edges = {max(x['edges'] for x in res.values())}")
    print(f"stop_last_edge_ns = {max(x['last_ns'] for x in res.values()):.4f}")
    fall = [x["enr_fall_ps"] for x in res.values()]
    print(f"stop_enr_fall_ps = {float('nan') if any(f != f for f in fall) else max(fall):.2f}")
    print(f"stop_edges_before_ref = {max(x['edges_before'] for x in res.values())}")
    print(f"stop_f_ghz = {r['f1']:.4f}")
    print(f"stop_start_edge_ps = {r['start_ref_ps']:.2f}")
    print(f"stop_restart_edge_ps = {r['restart_ref_ps']:.2f}")
    print(f"stop_restart_from_ref2_ps = {r['restart_ps']:.2f}")
    print(f"stop_restart_f_ghz = {r['f2']:.4f}")
    print(f"stop_restart_spacing_ps = {r['s2']:.3f}")
    for (cc, fc), x in res.items():
        if (cc, fc) not in CODES:
            print(f"stop_c{cc}_f{fc}_pin_edges = {x['edges']}")
            print(f"stop_c{cc}_f{fc}_last_edge_ns = {x['last_ns']:.4f}")
            print(f"stop_c{cc}_f{fc}_f_ghz = {x['f1']:.4f}")
            print(f"stop_c{cc}_f{fc}_restart_edge_ps = {x['restart_ref_ps']:.2f}")
    print(f"stop_step_ps = {r['step']}")
    print(f"stop_cpu_min = {sum(x['cpu_s'] for x in spice.RUNS) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"stop: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
