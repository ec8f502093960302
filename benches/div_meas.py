"""Divider measurements for the blocks, wire2 and review benches: analog/div.sp at each ratio (wrong
counts, measure_div) and DR-1 (one-shot and early/late sampler, dr1). The decks are the plain ngspice
decks benches/decks/div_ratio.sp and benches/decks/div_dr1.sp; this script sets their .param lines."""
import sys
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
                                nsel=nsel, ncyc=8 * N, hstep=f"{spice.LOOP_STEP_PS[c.name]}p")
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


def dr1(c):
    """DR-1: one-shot and early/late sampler, clocks 9 % fast, 13 % slow, 2 % fast and 2 % slow at N = 12
    and 13; the sampler must read 1 for fast and 0 for slow. Each deck at the loop's step, or at half of
    it where ngspice stops there (spice.run_at_loop_step says so). Returns (wrong reads, rows, the steps
    used in ps)."""
    errors, rows, steps = 0, [], set()
    for nsel in (2, 3):
        for scale, want in ((1.09, 1), (0.87, 0), (1.02, 1), (0.98, 0)):
            def deck(h, nsel=nsel, scale=scale):
                return spice.set_params((DECKS / "div_dr1.sp").read_text(), nsel=nsel, scale=scale,
                                        hstep=f"{h}p")
            got, _, h = spice.run_at_loop_step(c, f"dr1_n{10 + nsel}_x{scale}", deck, ["q", "done"])
            steps.add(h)
            read = 1 if got["q"] > c.vdd / 2 else 0
            errors += read != want
            rows.append((10 + nsel, scale, read, want))
    return errors, rows, sorted(steps)
