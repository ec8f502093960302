"""TDC measurement for the blocks, wire2, review and loop benches: the thermometer code of analog/tdc.sp
against the start-stop interval, run on benches/decks/tdc_sweep.sp (one start/stop pair a slot, the
deck's .param lines set here).

A coarse sweep (3 ps apart, from -6 ps until the code is full) brackets each code edge T_k (the least
interval giving a code >= k) within 3 ps; rounds of bisection, one deck a round with one slot a bracket,
then narrow every bracket to 0.19 ps and T_k is its middle. The bin of code k is T_(k+1) - T_k for the
interior codes 1..15, over the mean step (T_16 - T_1) / 15; step_ps is the least-squares slope of code
against interval over the coarse sweep's interior codes. Every slot is read twice: captured (5 ps before
start falls) and held (5 ps before stop falls); the slot's code is the held read, as the logic reads it
long after stop. A long slot as the loop has it (start high 2 ns, stop about 3.9 ns, interval 20 ps) is
read the same way. hold_errors counts held codes that differ from a settled captured one (unsettled_reads
counts captured reads with an output still within 20 % of the supply of mid-rail: a cell still
resolving); bubbles counts reads that are not a clean thermometer. Slots alternate between the low and the
high half of the intervals, so every cell must forget the last code in the deck's reset window (trst, stop
falling to start rising, left at the deck's 50 ps). A failed run raises spice.SimError."""
import sys
from bisect import bisect_left
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "decks" / "tdc_sweep.sp"
NSLOT = 48            # slots in the deck
PER, HI = 0.4e-9, 0.2e-9
COARSE_PS = 3.0       # coarse sweep spacing
EDGE_PS = 0.25        # every edge bracketed to better than this (3 -> 1.5 -> 0.75 -> 0.375 -> 0.19 ps):
                      # a bin within 0.19 ps, 5 % of the ff step (0.375 brackets left 10 %)


def _code(cols, t, tr, vh):
    """Code (number of ones) at time tr (linearly interpolated), whether it is not a clean thermometer,
    and whether some output is still within 20 % of the supply of mid-rail (a cell still resolving)."""
    j = min(max(bisect_left(t, tr), 1), len(t) - 1)
    a = (tr - t[j - 1]) / (t[j] - t[j - 1])
    v = [cols[k][j - 1] + a * (cols[k][j] - cols[k][j - 1]) for k in range(16)]
    bits = [x > vh for x in v]
    n = sum(bits)
    return n, bits != [True] * n + [False] * (16 - n), any(abs(x - vh) < 0.4 * vh for x in v)


def run_slots(c, wire, dts, name, hold=False, dth=40.0, tmax_ps=1.0):
    """One deck: the given intervals (ps), one a slot. Returns captured codes (None where a cell was still
    resolving), held codes, bubbles, unsettled captured reads and, with hold, the long slot's (captured,
    held) codes."""
    if not 0 < len(dts) <= NSLOT:
        raise spice.SimError(f"tdc sweep: {len(dts)} slots (1..{NSLOT})")
    p = dict(wire=wire, nslot=len(dts), hold=1 if hold else 0, dth=f"{dth:.4f}", tmax=f"{tmax_ps}p")
    for k in range(NSLOT):
        p[f"dt{k}"] = f"{dts[k] if k < len(dts) else 0:.4f}"
    _, d = spice.run(c, name, spice.set_params(DECK.read_text(), **p), ["done"])
    t, cols = spice.read_wrdata(d / "tdc.txt", 16)
    vh = c.vdd / 2
    cap, held, bub, uns = [], [], 0, 0
    for k in range(len(dts)):
        n1, b1, u1 = _code(cols, t, (k + 1) * PER + HI - 5e-12, vh)
        n2, b2, _ = _code(cols, t, (k + 2) * PER - 70e-12, vh)
        cap.append(None if u1 else n1)
        held.append(n2)
        bub += (0 if u1 else b1) + b2
        uns += u1
    long = None
    if hold:
        tl = (len(dts) + 1) * PER
        long = (_code(cols, t, tl + 1.995e-9, vh)[0], _code(cols, t, tl + 3.895e-9, vh)[0])
    return cap, held, bub, uns, long


def measure_tdc(c, wire, tmax_ps=1.0):
    """Figures of the TDC at corner c with wire loads x wire; tmax_ps the deck's maximum time step."""
    seen = {}                 # interval (ps) -> captured code
    hold_err = bub = uns = runs = 0

    def run(dts, hold=False, dth=40.0):
        nonlocal hold_err, bub, uns, runs
        # slots alternate between the low and the high half of the intervals, so each cell is read right
        # after a slot that left it in the other state (memory of the previous code shows up)
        h = (len(dts) + 1) // 2
        dts = [x for pair in zip(dts[:h], dts[h:] + [None]) for x in pair if x is not None]
        cap, held, b, u, long = run_slots(c, wire, dts, f"tdc_sweep{runs}", hold, dth, tmax_ps)
        runs += 1
        bub += b
        uns += u
        hold_err += sum(1 for a, h in zip(cap, held) if a is not None and a != h)
        seen.update(zip(dts, held))
        return long

    # coarse sweep from -6 ps, extended until the code is full (at most 3 decks)
    lo = -6.0
    long = None
    for _ in range(3):
        dts = [lo + COARSE_PS * k for k in range(NSLOT)]
        lg = run(dts, hold=long is None, dth=20.0)
        long = long or lg
        if seen[dts[-1]] == 16:
            break
        lo = dts[-1] + COARSE_PS
    xs = sorted(seen)
    if seen[xs[0]] != 0 or seen[xs[-1]] != 16:
        raise spice.SimError(f"TDC sweep does not span codes 0..16: {[seen[x] for x in xs]}")
    coarse = xs[:]
    # bisection: edge k lies in (lo_k, hi_k], lo_k the largest interval seen with code < k
    for _ in range(8):
        xs = sorted(seen)
        mids = set()
        for k in range(1, 17):
            lo_k = max(x for x in xs if seen[x] < k)
            hi_k = min(x for x in xs if x > lo_k and seen[x] >= k)
            if hi_k - lo_k > EDGE_PS:
                mids.add(round((lo_k + hi_k) / 2, 4))
        if not mids:
            break
        mids = sorted(mids)
        for i in range(0, len(mids), NSLOT):
            run(mids[i:i + NSLOT])
    xs = sorted(seen)
    codes_all = [seen[x] for x in xs]
    mono = all(b >= a for a, b in zip(codes_all, codes_all[1:]))
    edges = []
    for k in range(1, 17):
        lo_k = max(x for x in xs if seen[x] < k)
        hi_k = min(x for x in xs if x > lo_k and seen[x] >= k)
        edges.append((lo_k + hi_k) / 2)
    bins = [edges[k] - edges[k - 1] for k in range(1, 16)]           # codes 1..15
    mean = (edges[15] - edges[0]) / 15
    # step: least-squares slope of code against interval over the coarse sweep's interior codes
    lin = [(x, seen[x]) for x in coarse if 0 < seen[x] < 16]
    if len(lin) < 3 or mean <= 0:
        raise spice.SimError(f"TDC: too few codes inside the range: {[seen[x] for x in coarse]}")
    n = len(lin)
    mx = sum(x for x, _ in lin) / n
    my = sum(y for _, y in lin) / n
    slope = sum((x - mx) * (y - my) for x, y in lin) / sum((x - mx) ** 2 for x, _ in lin)
    return dict(step_ps=1 / slope, codes=[seen[x] for x in coarse], dts=coarse, monotonic=mono,
                edges_ps=edges, bins_ps=bins, mean_step_ps=mean,
                bin_max_steps=max(bins) / mean, bin_min_steps=min(bins) / mean,
                dnl_lsb=max(abs(b / mean - 1) for b in bins), span_ps=edges[15] - edges[0] + mean,
                hold_errors=hold_err + (0 if long and long[0] == long[1] else 1), long_slot_codes=long,
                bubbles=bub, unsettled_reads=uns, decks=runs, tmax_ps=tmax_ps)
