"""Divider measurements for the blocks, wire2 and dr1 benches: analog/div.sp at each ratio (wrong
counts, measure_div) and DR-1 (one-shot and early/late sampler with the clock held through a gap after
sync's release, dr1). The decks are benches/decks/div_ratio.sp and div_dr1.sp; this sets their .param lines."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"


def measure_div(c, wire, fclk_ghz):
    """N = 10..14 clocked at fclk_ghz, 8N cycles each: (wrong periods, {N: clock cycles per fb period})."""
    errors, detail = 0, {}
    for nsel in range(5):
        N = 10 + nsel
        # at the loop deck's step: the divider must count right and converge at it
        text = spice.set_params((DECKS / "div_ratio.sp").read_text(), wire=wire, fclk=f"{fclk_ghz:.4f}g",
                                nsel=nsel, ncyc=8 * N, hstep=f"{spice.loop_step_ps(c)}p")
        _, d = spice.run(c, f"div_n{N}", text, ["done"])
        t, (clk, fb) = spice.read_wrdata(d / "div.txt", 2)
        ck = spice.crossings(t, clk, c.vdd / 2)
        fr = spice.crossings(t, fb, c.vdd / 2)
        counts = [sum(1 for x in ck if a < x <= b) for a, b in zip(fr, fr[1:])]
        bad = sum(1 for k in counts if k != N)
        if len(counts) < 5:
            bad += 5 - len(counts)          # missing fb edges are wrong counts too
        errors += bad
        detail[N] = counts
    return errors, detail


# DR-1 with the clock held through a gap after sync's release: (N, clock scale, gap in ns, level)
DR1_SCALES = (1.09, 0.87, 1.02, 0.98)       # the clock against N * 250 MHz: above 1 must read fast (1)
DR1_CI = [(N, s, g, lvl) for N in (10, 14) for s in DR1_SCALES for g in (0, 8) for lvl in (1, 0)]
DR1_FULL = [(N, s, g, lvl) for N in range(10, 15) for s in (1.02, 0.98) for g in (0, 2, 4, 8)
            for lvl in (1, 0)]
TREL = 0.3e-9                   # sync's release (div_dr1.sp's trel)


def dr1_case(c, N, scale, gap, lvl):
    """One DR-1 case at the loop's step (or half of it, spice.run_at_loop_step): the clock held at lvl
    (1 high, 0 low) from before sync's release until gap ns after it, then running at scale * N * 250 MHz
    with its rising edges at release + gap + k/f; the sampler reads fb 4 reference periods after the
    restart. The edge of fb is the last clock edge before fb's rise, counting the release as edge #0
    when the clock is held high, else the first rising edge after it."""
    def deck(h):
        return spice.set_params((DECKS / "div_dr1.sp").read_text(), nsel=N - 10, scale=scale,
                                gap=f"{gap}n", lvl=lvl, trel=f"{TREL * 1e9:g}n", hstep=f"{h}p")
    name = f"dr1_n{N}_x{scale}_g{gap}_{'h' if lvl else 'l'}"
    got, d, h = spice.run_at_loop_step(c, name, deck, ["q", "done"])
    t, (ck, fb) = spice.read_wrdata(d / "dr1.txt", 2)
    rises = [x for x in spice.crossings(t, ck, c.vdd / 2) if x > TREL - 20e-12]
    fr = spice.crossings(t, fb, c.vdd / 2)
    ff = spice.crossings(t, fb, c.vdd / 2, rising=False)
    if len(fr) == 1 and not ff:
        edge = sum(1 for x in rises if x < fr[0]) - (0 if lvl else 1)
    else:
        edge = None                 # fb never rose, or rose more than once, or fell again
    read = 1 if got["q"] > c.vdd / 2 else 0
    want = 1 if scale > 1 else 0
    return dict(N=N, scale=scale, gap=gap, level="high" if lvl else "low", edge=edge, want_edge=4 * N,
                read=read, want=want, wrong=int(read != want or edge != 4 * N), step=h)


def oneshot_delay_ps(c, wire=1):
    """fb's delay after the clock edge #4N that sets the one-shot (the model's div_delay): one DR-1 case at
    N = 12, the clock at N * 250 MHz, low through the release and starting at once."""
    N = 12

    def deck(h):
        return spice.set_params((DECKS / "div_dr1.sp").read_text(), wire=wire, nsel=N - 10, scale=1.0, gap="0n", lvl=0,
                                trel=f"{TREL * 1e9:g}n", hstep=f"{h}p")
    _, d, _ = spice.run_at_loop_step(c, "div_oneshot_delay", deck, ["done"])
    t, (ck, fb) = spice.read_wrdata(d / "dr1.txt", 2)
    rises = [x for x in spice.crossings(t, ck, c.vdd / 2) if x > TREL - 20e-12]
    fr = spice.crossings(t, fb, c.vdd / 2)
    # edge #0 is the first rising edge after the release (the clock held low)
    if len(fr) != 1 or len(rises) <= 4 * N + 1 or not rises[4 * N] < fr[0] < rises[4 * N + 1]:
        raise spice.SimError(f"div_oneshot_delay: fb rose {len(fr)} times, not once after clock edge #{4 * N}")
    return (fr[0] - rises[4 * N]) * 1e12


def dr1(c, cases=DR1_CI):
    """DR-1 over cases, PIPRA_JOBS at a time: (wrong cases, rows, the steps used in ps)."""
    with ThreadPoolExecutor(max_workers=max(1, int(os.environ.get("PIPRA_JOBS", "1")))) as ex:
        rows = list(ex.map(lambda k: dr1_case(c, *k), cases))
    return sum(r["wrong"] for r in rows), rows, sorted({r["step"] for r in rows})
