"""The phase detector as measured at a corner, the model's two delays fitted to it (docs/analog.md, the
detector as measured)."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import model_run  # noqa: E402

DECK = Path(__file__).resolve().parent / "decks" / "phsel_dr5.sp"
T_REF = 4e-9
N = 12
PRE_CYC = 1               # cycles of the first deck (after its start-up cycle)
SWEEP_CYC = 14            # cycles of the sweep
LOW, HIGH = 2.0, 1.5      # the sweep from -LOW steps to T/16 + HIGH steps of pin phase
FIT_E = 2.5               # the zero's line: cycles with |e| within this many steps
GRID_PS = 0.2             # the fit's grid of D and Ds
OFF_LO, OFF_HI = 15.0, 25.0   # Ds - D searched from -OFF_LO to +OFF_HI ps
TB_GUESS = 0.3            # the first deck's guess of the tapbuf's delay, in tap intervals


def _run(c, name, tp, ph0, dph, ncyc, h_ps, wire):
    """One phsel_dr5.sp run; h_ps None: at the loop's step (half of it where that stalls). Its folder."""
    tstop = 1e-9 + ph0 + (ncyc + 1) * (T_REF + dph) + 0.1e-9

    def text(h):
        return spice.set_params(DECK.read_text(), wire=f"{wire:g}", tp=f"{tp * 1e12:.4f}p", ph0=f"{ph0 * 1e12:.4f}p",
                                dph=f"{dph * 1e12:.4f}p", ncyc=str(ncyc), tstop=f"{tstop * 1e9:.4f}n", tstep=f"{h}p")
    if h_ps is None:
        return spice.run_at_loop_step(c, name, text, ["done"])[1]
    return spice.run(c, name, text(h_ps), ["done"])[1]


def _cycles(c, d, ncyc, ntap):
    """(pin phase t_ref - t_p0 in s, e, t', sector) of cycles 1..ncyc of a phsel_dr5.sp run in d."""
    t, cols = spice.read_wrdata(d / "dr5.txt", 29)
    sec, tt = cols[0:8], cols[8:24]
    ref, p0, ref2 = cols[24], cols[25], cols[28]
    h = c.vdd / 2

    def level(v, at):
        i = min(range(len(t)), key=lambda j: abs(t[j] - at))
        return 1 if v[i] > h else 0
    trs = spice.crossings(t, ref, h)
    p0s = spice.crossings(t, p0, h)
    r2f = spice.crossings(t, ref2, h, rising=False)
    if len(trs) < ncyc + 1:
        raise spice.SimError(f"detector: {len(trs)} reference edges, {ncyc + 1} expected")
    rows = []
    for i in range(1, ncyc + 1):
        tr = trs[i]
        read = [x for x in r2f if x > tr][0]       # the logic's instant: ckr rises as ref2 falls
        s = [level(sec[k], read) for k in range(8)]
        code = sum(level(tt[k], read) for k in range(16))
        ks = [k for k in range(8) if s[k] == 1 and s[(k + 1) % 8] == 0]
        if len(ks) != 1:
            raise spice.SimError(f"detector: cycle {i} sector bits {s}")
        k = ks[0]
        e = (k + 1) * ntap - code - 3.5
        e = (e + 4 * ntap) % (8 * ntap) - 4 * ntap
        tp0 = min(p0s, key=lambda x: abs(x - tr))
        rows.append((tr - tp0, e, code, k))
    return rows


def measure_detector(c, tdc, h_ps=None, wire=1, name="det"):
    """The detector at corner c over the step's pin phases, its model fitted. tdc: measure_tdc's dict (its
    edges and mean bin); h_ps the decks' step (None: the loop's); wire the wire-load factor. Returns
    dict(delta_s, sector_s, zero_ps, mismatch, cycles, width_ps, sector_width_ps, tapbuf_ps, rows, ...)."""
    step = tdc["mean_step_ps"] * 1e-12
    tp = T_REF / N
    ntap = round(tp / 8 / step * 8) / 8
    # first deck: the tapbuf's delay
    ph_src = TB_GUESS * tp / 8
    d = _run(c, f"{name}_pre", tp, ph_src, 0.0, PRE_CYC, h_ps, wire)
    pre = _cycles(c, d, PRE_CYC, ntap)
    tb = ph_src - sum(r[0] for r in pre) / len(pre)
    # the sweep: pin phases -LOW steps .. T/16 + HIGH steps; cycle 0 (start-up) one pitch before the first
    lo, hi = -LOW * step, tp / 16 + HIGH * step
    dph = (hi - lo) / (SWEEP_CYC - 1)
    ph0 = tb + lo - dph
    d = _run(c, name, tp, ph0, dph, SWEEP_CYC, h_ps, wire)
    rows = _cycles(c, d, SWEEP_CYC, ntap)
    for ph, e, code, k in rows:
        print(f"detector: pin phase {ph * 1e12:7.2f} ps sector {k} t' {code} e {e:.3f}", file=sys.stderr)
    params = dict(f_ref=1 / T_REF, tdc_edge=[x * 1e-12 for x in tdc["edges_ps"]])

    def miss(dl, ds):
        params["det_delta"], params["det_sector"] = dl, ds
        return sum(1 for ph, e, _, _ in rows if abs(model_run.reading_of_phase(params, ph, ntap, N) - e) > 1e-9)
    g = GRID_PS * 1e-12
    d_grid = [i * g for i in range(1, int(round((tp / 8 + (LOW + HIGH) * step) / g)))]
    off = [i * g for i in range(-int(round(OFF_LO / GRID_PS)), int(round(OFF_HI / GRID_PS)) + 1)]

    def widest(vals, m):
        """The middle of the widest run of vals whose m is the least, and the run's width."""
        least = min(m)
        runs, i = [], 0
        while i < len(vals):
            if m[i] == least:
                j = i
                while j + 1 < len(vals) and m[j + 1] == least:
                    j += 1
                runs.append((vals[j] - vals[i], vals[i], vals[j]))
                i = j + 1
            else:
                i += 1
        w, a, b = max(runs)
        return (a + b) / 2, w
    table = [[miss(dl, dl + o) for o in off] for dl in d_grid]
    best = min(min(r) for r in table)
    dl, w = widest(d_grid, [min(r) for r in table])
    row = [miss(dl, dl + o) for o in off]
    o, wds = widest(off, row)
    ds = dl + o
    best = min(row)
    fit = [r for r in rows if abs(r[1]) <= FIT_E and r[3] == 0]
    if len(fit) < 3:
        raise spice.SimError(f"detector: {len(fit)} cycles of the lock sector with |e| <= {FIT_E}")
    n = len(fit)
    mx = sum(r[0] for r in fit) / n
    my = sum(r[1] for r in fit) / n
    sl = sum((r[0] - mx) * (r[1] - my) for r in fit) / sum((r[0] - mx) ** 2 for r in fit)
    return dict(delta_s=dl, delta_steps=dl / step, sector_s=ds, sector_steps=ds / step,
                zero_ps=(mx - my / sl) * 1e12, slope=sl * step, mismatch=best, cycles=len(rows),
                width_ps=w * 1e12, sector_width_ps=wds * 1e12, tapbuf_ps=tb * 1e12, ntap=ntap,
                rows=[dict(phase_ps=r[0] * 1e12, e=r[1], code=r[2], sector=r[3]) for r in rows])
