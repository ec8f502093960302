"""The DCO noise estimate's second method at ss: the ring in a transient with seeded noise currents, against
noise_meas.py's impulse-sensitivity estimate (docs/analog.md, phase noise). Outside CI:
    python3 benches/at_corner.py ss RUNDIR -- python3 benches/noise_tran.py --blocks BLOCKS_JSON --jobs 6"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
import noise_meas as nm  # noqa: E402

DECKS = HERE / "decks"
SEEDS = (1, 2, 3, 4, 5, 6)
WARM_CYC = 6                  # periods after en before the first crossing counted
N_CYC = 1800                  # periods counted a seed (about 35 CPU minutes a run at ss)
FL_CYC = 2                    # the flicker sequence's sample interval in periods
N_TH = 129                    # points of each source's table over the phase
N_FIT = (8, 64)               # lags (periods) of the white-FM fit: past the tail gates' few-period
                              # memory (the memory check), short of flicker
N_LAGS = 28                   # lags printed, log-spaced from 1 to N_CYC // 6
F_OFF = 1e6                   # the comparison's offset
BANDS = ((1.4e6, 3e6), (3e6, 6e6), (6e6, 12e6), (12e6, 24e6), (24e6, 48e6), (48e6, 96e6), (96e6, 192e6),
         (192e6, 384e6), (384e6, 768e6), (768e6, 1.5e9))
WHITE_BAND = (3e6, 48e6)      # the white-FM level: above the flicker corner, below the tail gates' memory
N_SYNTH = 50                  # sets of records drawn from the ISF spectrum, through the same estimators
S_CHK = 1e-22                 # the source check's density (A^2/Hz) into 1 pF
CHK_LAG = 50                  # its lag (time points; trap's linear current gives 1 - 1/(2 CHK_LAG) of it)
CHK_TOL = 0.1                 # the ratio passes within this or 4 standard errors of it, the larger
MEM_Q_FRAC = 0.04             # memory check: kick charge, of the node's C*vdd (4 times the ISF's)
MEM_PRE, MEM_CYC = 8, 120     # memory check: periods before the kick, and after it
MEM_WINDOWS = ((2, 6), (6, 20), (20, 60), (60, 118))   # periods after the kick
MEM_FIT = 60                  # periods after the kick of the decay fit


# 1. the ISF estimate, its arrays kept

def isf_estimate(c, wire, b):
    """noise_meas.measure_noise on the blocks bench's results b, with the arrays it combines kept: returns
    (its result, dict of stage, band deck, S_w, B, ef, h, the white/flicker/memory L at F_OFF)."""
    kept = {}
    o_stage, o_isf, o_mem = nm.stage, nm.isf_phase_noise, nm.memory_phase_noise

    def stage_(cells, deck):
        st = o_stage(cells, deck)
        kept.update(stage=st, band=deck, cells=cells)
        return st

    def isf_(h, s_w, b_fl, ef, f, n_stages=8):
        r = o_isf(h, s_w, b_fl, ef, f, n_stages)
        kept.setdefault("isf", []).append(dict(h=h, s_w=s_w, b_fl=b_fl, ef=ef, f=np.asarray(f), r=r))
        return r

    def mem_(k, s_w, b_fl, ef, f, n_stages=8, tau=float("inf")):
        r = o_mem(k, s_w, b_fl, ef, f, n_stages, tau)
        kept.setdefault("mem", []).append(dict(k=k, f=np.asarray(f), tau=tau, r=r))
        return r

    nm.stage, nm.isf_phase_noise, nm.memory_phase_noise = stage_, isf_, mem_
    try:
        out = nm.measure_noise(c, wire, b["dco"], b["tdc"], b["model"])
    finally:
        nm.stage, nm.isf_phase_noise, nm.memory_phase_noise = o_stage, o_isf, o_mem
    at = [k for k in kept["isf"] if k["f"].size == 1 and k["f"][0] == 1e6]
    mt = [k for k in kept["mem"] if k["f"].size == 1 and k["f"][0] == 1e6]
    if len(at) != 1 or len(mt) != 1 or out.get("dco_l1m_dbc") is None:
        raise spice.SimError("noise_tran: noise_meas did not compute its 1 MHz terms as expected")
    w1, f1 = at[0]["r"]
    kept.update(s_w=at[0]["s_w"], b_fl=at[0]["b_fl"], ef=np.asarray(at[0]["ef"]), h=at[0]["h"],
                k_mem=mt[0]["k"], tau=mt[0]["tau"],
                l_white=10 * math.log10(w1[0] / 2), l_flicker=10 * math.log10(f1[0] / 2),
                l_memory=10 * math.log10(max(mt[0]["r"][0], 1e-300) / 2))
    return out, kept


# 2. the sources

def swap_ring(deck, a, b):
    """The deck with ring nodes a and b swapped on the dco instance line (stage() then finds the cell on b)."""
    lines = deck.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok and tok[0].lower().startswith("x") and tok[-1].lower() == "dco":
            lines[i] = " ".join(b if t == a else a if t == b else t for t in tok)
            return "\n".join(lines)
    raise spice.SimError("noise_tran: no dco instance line in the band deck")


def stages(kept):
    """Per ring node r_k: the (drain, source) injection nodes of stage 0's devices in stage k, in the
    order of stage 0's device list; rails and bias lines as "0"."""
    st0 = kept["stage"]
    ground = set(st0["rails"]) | set(st0["bias"])
    cell0 = f"{st0['xdco']}.{st0['xcell']}."
    n_cell = sum(1 for dv in st0["devices"] if dv["name"].startswith(cell0))
    out = {}
    for k in range(8):
        rk = f"r{k}"
        if k == 0:
            devs = st0["devices"]
        else:
            stk = nm.stage(kept["cells"], swap_ring(kept["band"], "r0", rk))
            back = {"r0": rk, rk: "r0"}
            cell = [dict(dv, d=back.get(dv["d"], dv["d"]), s=back.get(dv["s"], dv["s"])) for dv in stk["devices"]
                    if dv["name"].startswith(f"{stk['xdco']}.{stk['xcell']}.")]
            if len(cell) != n_cell or any(a["name"].split(".")[-1] != b["name"].split(".")[-1]
                                          for a, b in zip(cell, st0["devices"][:n_cell])):
                raise spice.SimError(f"noise_tran: the cell on {rk} does not match the cell on r0")
            # the DCO's devices on r0 (cross-coupling, enable) stand for their like on every node, as in the ISF
            ring = [dict(dv, d=rk if dv["d"] == "r0" else dv["d"], s=rk if dv["s"] == "r0" else dv["s"])
                    for dv in st0["devices"][n_cell:]]
            devs = cell + ring
        out[rk] = [("0" if dv["d"] in ground else dv["d"], "0" if dv["s"] in ground else dv["s"]) for dv in devs]
    return out


def kick_free(c):
    """The ISF's kick-free run: time and every written vector by name."""
    d0 = c.dir / "noise_isf_ref"
    vec = re.search(r"(?m)^wrdata isf.txt (.*)$", (d0 / "deck.sp").read_text()).group(1).split()
    t, cols = spice.read_wrdata(d0 / "isf.txt", len(vec))
    return np.asarray(t), {(v[2:-1] if v.startswith("v(") else v): np.asarray(x) for v, x in zip(vec, cols)}


def ring_phase(w, delay, vh):
    """th(t): the angle of sum_k (v(r_k) - vh) exp(j 2 pi d_k), as the deck's Bth computes it."""
    zx = sum((w[f"r{k}"] - vh) * math.cos(2 * math.pi * delay[f"r{k}"]) for k in range(8))
    zy = sum((w[f"r{k}"] - vh) * math.sin(2 * math.pi * delay[f"r{k}"]) for k in range(8))
    return np.arctan2(zy, zx)


def phase_map(c, delay):
    """x(th) on the kick-free run's last whole cycle, the one whose bias points noise_meas reads (x = 0 at
    r0's rising crossing of vdd/2): th on the table grid, x there, and th's worst step from linear (rad)."""
    t, w = kick_free(c)
    vh = c.vdd / 2
    up = np.asarray(spice.crossings(t, w["r0"], vh, True))
    sel = (t >= up[-2] - 2e-12) & (t <= up[-1] + 2e-12)
    x = (t[sel] - up[-2]) / (up[-1] - up[-2])
    th = np.unwrap(ring_phase({k: v[sel] for k, v in w.items()}, delay, vh))
    if np.any(np.diff(th) <= 0):
        raise spice.SimError("noise_tran: the ring's phase th is not monotonic over the cycle")
    grid = np.linspace(-math.pi, math.pi, N_TH)
    g = th[0] + (grid - th[0]) % (2 * math.pi)
    xg = np.interp(g, th, x) % 1.0
    ripple = float(np.max(np.abs(th - th[0] - 2 * math.pi * (x - x[0]))))
    return grid, xg, ripple


def pwl(arg, xs, ys):
    pairs = ", ".join(f"{a:.6g}, {b:.6g}" for a, b in zip(xs, ys))
    return f"pwl({arg}, {pairs})"


def flicker_seq(rng, n, dt, ef):
    """A real sequence of n points every dt with single-sided density 1/f^ef (f > 0; no DC)."""
    f = np.fft.rfftfreq(n, dt)
    s2 = np.zeros_like(f)
    s2[1:] = 0.5 / f[1:] ** ef
    x = np.sqrt(n * s2 / dt / 2) * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size))
    if n % 2 == 0:
        x[-1] = np.sqrt(n * s2[-1] / dt) * rng.standard_normal()
    return np.fft.irfft(x, n)


def noise_sources(kept, inj, delay, grid, xg, step, tstop, seed, period, t_on):
    """The B sources of one seed: one a device of each stage, on from t_on (en's edge: at the operating
    point a noise value would be a DC current into the held ring's floating gate nodes)."""
    s_w, b_fl, ef = kept["s_w"], kept["b_fl"], kept["ef"]
    xi = np.arange(s_w.shape[1]) / s_w.shape[1]
    dtf = FL_CYC * period
    nf = int(math.ceil(tstop / dtf)) + 2
    tf = np.arange(nf) * dtf
    rng = np.random.default_rng([seed, 20261222])
    lines, q = [], 0
    for k in range(8):
        rk = f"r{k}"
        for m, (d, s) in enumerate(inj[rk]):
            xs = xg - delay[rk]
            fw = np.sqrt(np.maximum(nm.periodic_interp(xi, s_w[m], xs), 0) / (2 * step))
            ff = np.sqrt(np.maximum(nm.periodic_interp(xi, b_fl[m], xs), 0))
            hs = 0.1 + 0.7548776662466927 * q + 97.13 * seed
            fl = flicker_seq(rng, nf, dtf, ef[m])
            lines.append(f"Bn{k}_{m} {d} {s} I = u(time - {t_on:.6e})*({pwl('v(th)', grid, fw)}"
                         f"*gn(floor(time/{step * 1e12:.6f}p + 0.5), {hs:.6f})\n+ + {pwl('v(th)', grid, ff)}"
                         f"*{pwl('time', tf, fl)})")
            q += 1
    lines.append(f"@CHECK@ Bchk 0 nchk I = u(time - {t_on:.6e})*{math.sqrt(S_CHK / (2 * step)):.6e}"
                 f"*gn(floor(time/{step * 1e12:.6f}p + 0.5), {0.1 + 0.7548776662466927 * q + 97.13 * seed:.6f})")
    return "\n".join(lines)


def tran_text(kept, body_stop, noise, step, tstop, delay, vh):
    body = kept["band"].split("\n.tran")[0]
    body = spice.set_params(body, tstop=f"{body_stop * 1e9:.5f}n")
    tail = "\n".join(ln for ln in (DECKS / "dco_trnoise.sp").read_text().splitlines() if not ln.startswith("*"))
    zx = " + ".join(f"{math.cos(2 * math.pi * delay[f'r{k}']):.6f}*(v(r{k}) - {vh:.6f})" for k in range(8))
    zy = " + ".join(f"{math.sin(2 * math.pi * delay[f'r{k}']):.6f}*(v(r{k}) - {vh:.6f})" for k in range(8))
    src, chk = noise.split("\n@CHECK@ ")
    tail = (tail.replace("@ZX@", zx).replace("@ZY@", zy).replace("@NOISE@", src).replace("@CHECK@", chk)
            .replace("@STEP@", f"{step * 1e12:.6f}p").replace("@TSTOP@", f"{tstop * 1e9:.5f}n"))
    return body + "\n* decks/dco_trnoise.sp\n" + tail + "\n"


def read_raw(path):
    """ngspice binary raw file (real): {name: array}."""
    data = Path(path).read_bytes()
    i = data.index(b"Binary:\n")
    head = data[:i].decode(errors="replace").splitlines()
    nv = int(next(ln for ln in head if ln.startswith("No. Variables:")).split(":")[1])
    npt = int(next(ln for ln in head if ln.startswith("No. Points:")).split(":")[1])
    k = head.index("Variables:")
    names = [head[k + 1 + j].split()[1] for j in range(nv)]
    arr = np.frombuffer(data[i + 8:i + 8 + 8 * nv * npt], dtype="<f8").reshape(npt, nv)
    return {n: arr[:, j] for j, n in enumerate(names)}


def rising(t, v, lvl):
    a, b = v[:-1] - lvl, v[1:] - lvl
    i = np.nonzero((a < 0) & (b >= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-a[i]) / (b[i] - a[i])


# 3. the jitter

def tie(tc):
    """TIE of crossings tc against a least-squares clock."""
    n = np.arange(len(tc))
    return tc - np.polyval(np.polyfit(n, tc, 1), n)


def lags(n):
    return np.unique(np.geomspace(1, n // 6, N_LAGS).astype(int))


def sigma2(e, ns):
    """Accumulated jitter <(e_{n+N} - e_n)^2> of a TIE e at lags ns (periods)."""
    return np.array([np.mean((e[k:] - e[:-k]) ** 2) for k in ns])


def white_fit(ns, s2):
    """c_N of s2 = a + c_N N over N_FIT, relative weights."""
    sel = (ns >= N_FIT[0]) & (ns <= N_FIT[1])
    A = np.stack([np.ones(sel.sum()), ns[sel] * 1.0], axis=1) / s2[sel, None]
    coef, *_ = np.linalg.lstsq(A, np.ones(sel.sum()), rcond=None)
    return float(coef[1]), float(coef[0])


def l_of_c(c_n, f0, f=F_OFF):
    return 10 * math.log10(f0 ** 3 * c_n / f ** 2)


def l_spectrum(e, f0):
    """L(f) from a TIE e (one sample a period) by its periods' periodogram: p_n = e_{n+1} - e_n of two-sided
    density S_p(nu), nu = f/f0, L(f) = f0^3 S_p / f^2 (white FM gives a flat S_p: the sampled random walk's
    increments are independent; for other noise it holds at nu << 1). Returns f (Hz) and L (linear) at the
    bins above DC."""
    p = np.diff(e)
    P = np.abs(np.fft.rfft(p)) ** 2 / len(p)
    f = np.arange(P.size) / len(p) * f0
    return f[1:], f0 ** 3 * P[1:] / f[1:] ** 2


def band_means(f, ls, bands):
    """Mean of L(f) f^2 / F_OFF^2 (the level referred to F_OFF under f^-2) and the bins in each band."""
    out = []
    for lo, hi in bands:
        sel = (f >= lo) & (f < hi)
        out.append((float(np.mean(ls[sel] * f[sel] ** 2)) / F_OFF ** 2 if sel.any() else float("nan"), int(sel.sum())))
    return out


def isf_l(kept, f):
    """The ISF estimate's L(f) (linear): white, flicker and memory terms scaled from their values at F_OFF."""
    w = 10 ** (kept["l_white"] / 10) * (F_OFF / f) ** 2
    fl = 10 ** (kept["l_flicker"] / 10) * (F_OFF / f) ** 3
    tau = kept["tau"] if math.isfinite(kept["tau"]) else 1e3
    om, om1 = 2 * math.pi * f, 2 * math.pi * F_OFF
    m = 10 ** (kept["l_memory"] / 10) * om1 ** 2 * (om1 ** 2 + tau ** -2) / (om ** 2 * (om ** 2 + tau ** -2))
    return w, fl, m


def synth_records(rng, n, f0, kept, n_rec, memory=True):
    """n_rec records of n periods' crossing times drawn from the ISF estimate's L(f): its white FM as a
    random walk of the TIE (independent periods), its flicker and memory terms by spectral synthesis over
    eight times the record."""
    T = 1 / f0
    c_n = 10 ** (kept["l_white"] / 10) * F_OFF ** 2 / f0 ** 3
    m = 8 * n
    f = np.fft.rfftfreq(m, T)[1:]
    _, fl, mem = isf_l(kept, f)
    s_x = 2 * (fl + (mem if memory else 0)) / (2 * math.pi * f0) ** 2        # single-sided, s^2/Hz
    out = []
    for _ in range(n_rec):
        X = np.zeros(m // 2 + 1, complex)
        X[1:] = np.sqrt(m * s_x / (4 * T)) * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size))
        j = int(rng.integers(0, m - n))
        x = np.fft.irfft(X, m)[j:j + n] + np.cumsum(rng.normal(0, math.sqrt(c_n), n))
        out.append(np.arange(n) * T + x)
    return out


# 4. the memory check

def memory_check(c, kept, out, step, period):
    """On each memory node (kf counted by the ISF) a kick of +q, then MEM_CYC periods later one of -q, each
    where that node's ISF kicks moved the phase most: the lag gained a period after each, by window, less the
    lag gained before it, against the ISF's -T^2 kf q. Returns a dict a kick."""
    import blocks
    st = kept["stage"]
    kf = {n: v / 1e-15 for n, v in out["kf_hz_per_fc"].items() if v != 0}
    if not kf:
        return []
    t_kick = blocks.TEN_NS * 1e-9 + (WARM_CYC + MEM_PRE) * period
    plan = [(n, sgn) for n in sorted(kf) for sgn in (1.0, -1.0)]
    tstop = t_kick + (MEM_CYC * len(plan) + 2) * period
    body = spice.set_params(kept["band"], tstop=f"{tstop * 1e9:.5f}n")
    vectors = ["v(r0)", "v(r4)"]
    ref = nm._isf_text(body, 0, "", step * 1e12, tstop * 1e9, vectors, st)
    _, d0 = spice.run(c, "mem_ref", ref, ["done", "tran_points"])
    t0, (a0, _) = spice.read_wrdata(d0 / "isf.txt", 2)
    up0 = rising(np.asarray(t0), np.asarray(a0), c.vdd / 2)
    sched, kicks = {}, []
    for j, (n, sgn) in enumerate(plan):
        ks = [k for k in out["kick_table"] if k["node"] == n]
        x = max(ks, key=lambda k: abs(k["dphi"] / k["q_fc"]))["x"]
        i0 = int(np.searchsorted(up0, t_kick + j * MEM_CYC * period))
        tk = up0[i0] + x * (up0[i0 + 1] - up0[i0])
        q = sgn * MEM_Q_FRAC * st["c_node"][n] * c.vdd
        sched.setdefault(n, []).append((tk, q))
        kicks.append(dict(node=n, x=x, q=q, i0=i0))
    kick = nm._isf_text(body, 1, nm._kick_sources(sched, nm.SIG_CYC * period), step * 1e12, tstop * 1e9,
                        vectors, st)
    _, d1 = spice.run(c, "mem_kick", kick, ["done", "tran_points"])
    t1, (a1, _) = spice.read_wrdata(d1 / "isf.txt", 2)
    up1 = rising(np.asarray(t1), np.asarray(a1), c.vdd / 2)
    if len(up1) != len(up0):
        raise spice.SimError(f"noise_tran: memory check: {len(up1)} crossings kicked against {len(up0)} (see {d1})")
    lag = up1 - up0

    def slope(i, j):
        seg = lag[i:j + 1]
        return float(np.polyfit(np.arange(seg.size), seg, 1)[0])

    def decay(i):
        """lag after the kick (periods 1..MEM_FIT) as a + s n + B exp(-n/tau): tau (periods), s."""
        n = np.arange(1, MEM_FIT + 1)
        y = lag[i + n]
        best = None
        for tau in np.geomspace(0.2, 500, 120):
            A = np.stack([np.ones(n.size), n * 1.0, np.exp(-n / tau)], axis=1)
            coef, *_ = np.linalg.lstsq(A, y, rcond=None)
            r = float(np.sum((A @ coef - y) ** 2))
            if best is None or r < best[0]:
                best = (r, tau, float(coef[1]))
        return best[1], best[2]

    res = []
    for k in kicks:
        b_pre = slope(k["i0"] - MEM_PRE + 1, k["i0"])
        tau_k, s_k = decay(k["i0"])
        res.append(dict(node=k["node"], x=k["x"], q_fc=k["q"] * 1e15, kf_hz_per_fc=kf[k["node"]] * 1e-15,
                        isf_step_fs=-(period ** 2) * kf[k["node"]] * k["q"] * 1e15,
                        phase_step_fs=float(lag[k["i0"] + 2] - lag[k["i0"]]) * 1e15,
                        windows=[(a, b, (slope(k["i0"] + a, k["i0"] + b) - b_pre) * 1e15) for a, b in MEM_WINDOWS],
                        decay_periods=tau_k, lasting_fs=(s_k - b_pre) * 1e15))
    return res


# the bench

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--blocks", required=True, help="blocks.json of a blocks bench run at this corner")
    ap.add_argument("--wire", type=float, default=1.0)
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (the seeds)")
    ap.add_argument("--cycles", type=int, default=N_CYC)
    ap.add_argument("--json", help="write the result here")
    a = ap.parse_args()
    t_cpu0 = time.process_time()
    b = json.loads(Path(a.blocks).read_text())
    c = spice.Corner()
    if c.name != "ss":
        print(f"noise_tran: corner {c.name}; the comparison is specified at ss", file=sys.stderr)

    out, kept = isf_estimate(c, a.wire, b)
    period = 1e-9 / out["dco_ghz"]
    f0 = 1 / period
    step = out["step_ps"] * 1e-12
    delay = out["ring_delay"]
    inj = stages(kept)
    grid, xg, ripple = phase_map(c, delay)
    n_isf = len(spice.RUNS)
    print(f"noise_tran: ISF estimate L(1 MHz) {out['dco_l1m_dbc']:.2f} dBc/Hz (white {kept['l_white']:.2f}, "
          f"flicker {kept['l_flicker']:.2f}, memory {kept['l_memory']:.2f}, tau {kept['tau']:.3g} s) at "
          f"{out['dco_ghz']:.4f} GHz, band {out['band']} fine {out['fine']}, {out['dco_power_mw']:.3f} mW; "
          f"{out['cpu_min']:.2f} CPU minutes", file=sys.stderr)
    print(f"noise_tran: {sum(len(v) for v in inj.values())} noise sources on 8 stages; ring phase th within "
          f"{ripple:.4f} rad of linear over the cycle", file=sys.stderr)

    # 2-3. the seeded transients
    import blocks
    t_first = blocks.TEN_NS * 1e-9 + WARM_CYC * period
    tstop = t_first + (a.cycles + 2) * period
    jobs = []
    for s in SEEDS:
        txt = tran_text(kept, tstop, noise_sources(kept, inj, delay, grid, xg, step, tstop, s, period,
                                                   blocks.TEN_NS * 1e-9),
                        step, tstop, delay, c.vdd / 2)
        jobs.append((f"trnoise_s{s}", txt, ["done", "tran_points"]))
    res = spice.run_many(c, jobs, workers=a.jobs)
    n_tr = len(spice.RUNS)
    ns = lags(a.cycles)
    per_seed, s2_all, spec_all = [], [], []
    for (name, _, _), (got, d) in zip(jobs, res):
        r = read_raw(d / "trnoise.raw")
        tc = rising(r["time"], r["v(r0)"], c.vdd / 2)
        tc = tc[tc > t_first][:a.cycles]
        if len(tc) < a.cycles:
            raise spice.SimError(f"noise_tran: {name} has {len(tc)} periods, not {a.cycles} (see {d})")
        e = tie(tc)
        s2 = sigma2(e, ns)
        fs, ls = l_spectrum(e, f0)
        on = r["time"] > t_first
        vk = r["v(nchk)"][on][::CHK_LAG]
        dtk = float(np.mean(np.diff(r["time"][on][::CHK_LAG])))
        chk = float(np.var(np.diff(vk)) / (S_CHK * dtk / 2 / 1e-12 ** 2) / (1 - 1 / (2 * CHK_LAG)))
        p = np.diff(tc)
        per_seed.append(dict(seed=name, c_lag=white_fit(ns, s2)[0], white=band_means(fs, ls, [WHITE_BAND])[0][0],
                             f_ghz=1e-9 / float(np.mean(p)), period_rms_fs=float(np.std(p)) * 1e15,
                             source_check=chk, points=int(got["tran_points"])))
        if abs(chk - 1) > max(CHK_TOL, 4 * math.sqrt(2 / (vk.size - 1))):
            raise spice.SimError(f"noise_tran: {name}: the source check reads {chk:.3f} of S_CHK tau / 2 (see {d})")
        s2_all.append(s2)
        spec_all.append(ls)

    def mean_db(vals):
        v = np.asarray(vals)
        m = float(np.mean(v))
        se = float(np.std(v, ddof=1) / math.sqrt(v.size)) if v.size > 1 else float("nan")
        return 10 * math.log10(m), 10 * math.log10(1 + se / m)

    # the figure: the white-FM level of the TIE's spectrum over WHITE_BAND, referred to F_OFF; the
    # accumulated-jitter slope over N_FIT beside it; errors from the seeds' spread
    l_tr, l_err = mean_db([x["white"] for x in per_seed])
    s2m = np.mean(s2_all, axis=0)
    l_lag, l_lag_err = mean_db([f0 ** 3 * x["c_lag"] / F_OFF ** 2 for x in per_seed])
    lsm = np.mean(spec_all, axis=0)
    bands = band_means(fs, lsm, BANDS)
    band_se = [band_means(fs, x, BANDS) for x in spec_all]
    fc = np.array([math.sqrt(lo * hi) for lo, hi in BANDS])
    w_c, fl_c, m_c = isf_l(kept, fc)

    # the ISF estimate's own spectrum through the same estimators (records of the same length and count)
    rng = np.random.default_rng(20261222)
    syn = {}
    for key, with_mem in (("isf", True), ("isf_no_memory", False)):
        wl, bl, lg = [], [], []
        for _ in range(N_SYNTH):
            recs = [tie(x) for x in synth_records(rng, a.cycles, f0, kept, len(SEEDS), memory=with_mem)]
            sp = [l_spectrum(x, f0)[1] for x in recs]
            wl.append(10 * math.log10(np.mean([band_means(fs, x, [WHITE_BAND])[0][0] for x in sp])))
            bl.append([10 * math.log10(v) for v, _ in band_means(fs, np.mean(sp, axis=0), BANDS)])
            lg.append(np.mean([sigma2(x, ns) for x in recs], axis=0) / ns)
        syn[key] = dict(white=(float(np.mean(wl)), float(np.std(wl))), bands=np.mean(bl, axis=0),
                        bands_sd=np.std(bl, axis=0), lag=np.mean(lg, axis=0), lag_sd=np.std(lg, axis=0))

    # 4. the memory check
    mem = memory_check(c, kept, out, step, period)

    runs = spice.RUNS
    cpu_sim = sum(x["cpu_s"] for x in runs)
    cpu = cpu_sim + time.process_time() - t_cpu0
    for x in runs[n_isf:]:
        print(f"noise_tran: run {x['name']}: {x['cpu_s'] / 60:.2f} CPU minutes, {x['points']} time points, "
              f"{x['cpu_s'] * 1e3 / max(1, x['points'] or 1):.2f} ms a point", file=sys.stderr)
    for x in per_seed:
        print(f"noise_tran: {x['seed']}: {x['f_ghz']:.5f} GHz, period rms {x['period_rms_fs']:.1f} fs; L(1 MHz) "
              f"{10 * math.log10(x['white']):.2f} dBc/Hz (spectrum {WHITE_BAND[0] / 1e6:g}-{WHITE_BAND[1] / 1e6:g} MHz), "
              f"{l_of_c(x['c_lag'], f0):.2f} (lags {N_FIT[0]}-{N_FIT[1]}); source check {x['source_check']:.3f}",
              file=sys.stderr)
    print("noise_tran: L(f) by band, dBc/Hz at the band's centre: transient (+- the seeds' standard error), "
          "the ISF estimate (white + flicker + memory; without memory), the ISF's spectrum through the same "
          "estimator", file=sys.stderr)
    for i, ((lo, hi), (v, nb)) in enumerate(zip(BANDS, bands)):
        lv = v * (F_OFF / fc[i]) ** 2
        vs = np.array([bs[i][0] for bs in band_se])
        se = 10 * math.log10(1 + float(np.std(vs, ddof=1)) / math.sqrt(vs.size) / float(np.mean(vs)))
        print(f"  {lo / 1e6:7.1f}-{hi / 1e6:7.1f} MHz ({nb:3d} bins a seed): {10 * math.log10(lv):7.2f} +- {se:.2f}   "
              f"ISF {10 * math.log10(w_c[i] + fl_c[i] + m_c[i]):7.2f}; {10 * math.log10(w_c[i] + fl_c[i]):7.2f}   "
              f"sampled {syn['isf']['bands'][i] + 10 * math.log10((F_OFF / fc[i]) ** 2):7.2f} +- "
              f"{syn['isf']['bands_sd'][i]:.2f}", file=sys.stderr)
    print("noise_tran: lag N, sigma^2/N (fs^2): transient; records from the ISF spectrum (all terms; without "
          "memory)", file=sys.stderr)
    for i, n in enumerate(ns):
        print(f"  {n:5d}  {s2m[i] / n * 1e30:8.1f}   {syn['isf']['lag'][i] * 1e30:8.1f} +- "
              f"{syn['isf']['lag_sd'][i] * 1e30:6.1f}   {syn['isf_no_memory']['lag'][i] * 1e30:8.1f} +- "
              f"{syn['isf_no_memory']['lag_sd'][i] * 1e30:6.1f}", file=sys.stderr)
    for m in mem:
        print(f"noise_tran: memory check {m['node']} at x {m['x']:.3f}: kick {m['q_fc']:.3f} fC, phase step "
              f"{m['phase_step_fs']:.1f} fs; lag gained a period after it "
              f"{', '.join(f'{w0}-{w1}: {v:.3f}' for w0, w1, v in m['windows'])} fs; fit: decay "
              f"{m['decay_periods']:.2f} periods, lasting {m['lasting_fs']:.3f} fs a period; the ISF's memory "
              f"predicts {m['isf_step_fs']:.3f} fs a period for good (kf {m['kf_hz_per_fc']:.4g} Hz/fC, tau "
              f"{kept['tau']:.3g} s)", file=sys.stderr)
    l_isf_nm = 10 * math.log10(10 ** (kept["l_white"] / 10) + 10 ** (kept["l_flicker"] / 10))
    diff = l_tr - out["dco_l1m_dbc"]
    print(f"noise_tran (estimate): transient L(1 MHz) {l_tr:.2f} +- {l_err:.2f} dBc/Hz (white FM from the TIE's "
          f"spectrum over {WHITE_BAND[0] / 1e6:g}-{WHITE_BAND[1] / 1e6:g} MHz, {len(SEEDS)} seeds x {a.cycles} "
          f"periods; the accumulated-jitter slope over lags {N_FIT[0]}-{N_FIT[1]} gives {l_lag:.2f} +- "
          f"{l_lag_err:.2f}); ISF {out['dco_l1m_dbc']:.2f} (white {kept['l_white']:.2f}, flicker "
          f"{kept['l_flicker']:.2f}, memory {kept['l_memory']:.2f}; {l_isf_nm:.2f} without memory); difference "
          f"{diff:+.2f} dB ({l_tr - l_isf_nm:+.2f} against the ISF without memory, {l_tr - kept['l_white']:+.2f} "
          f"against its white term); the ISF spectrum through the same estimator reads "
          f"{syn['isf']['white'][0]:.2f} +- {syn['isf']['white'][1]:.2f} ({syn['isf_no_memory']['white'][0]:.2f} "
          f"without memory); {cpu / 60:.2f} CPU minutes, {sum(x['points'] or 0 for x in runs)} time points",
          file=sys.stderr)
    fig = dict(l1m_tran_dbc=l_tr, l1m_tran_err_db=l_err, l1m_tran_lag_dbc=l_lag, l1m_tran_lag_err_db=l_lag_err,
               l1m_isf_dbc=out["dco_l1m_dbc"], l1m_isf_white_dbc=kept["l_white"], l1m_isf_flicker_dbc=kept["l_flicker"],
               l1m_isf_memory_dbc=kept["l_memory"], l1m_isf_no_memory_dbc=l_isf_nm, diff_db=diff,
               diff_no_memory_db=l_tr - l_isf_nm, diff_white_db=l_tr - kept["l_white"],
               l1m_isf_sampled_dbc=syn["isf"]["white"][0], l1m_isf_sampled_no_memory_dbc=syn["isf_no_memory"]["white"][0],
               f0_ghz=f0 * 1e-9, dco_power_mw=out["dco_power_mw"], cpu_min=cpu / 60, isf_cpu_min=out["cpu_min"],
               tran_cpu_min=sum(x["cpu_s"] for x in runs[n_isf:n_tr]) / 60,
               tran_points=sum(x["points"] or 0 for x in runs[n_isf:n_tr]))
    for m in mem:
        fig[f"mem_decay_periods_{m['node'].split('.')[-1]}_{'p' if m['q_fc'] > 0 else 'n'}"] = m["decay_periods"]
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if a.json:
        Path(a.json).write_text(json.dumps(dict(fig, per_seed=per_seed, lags=ns.tolist(), s2=s2m.tolist(),
                                                bands=[dict(lo=lo, hi=hi, l_ref=v, bins=nb) for (lo, hi), (v, nb)
                                                       in zip(BANDS, bands)],
                                                spectrum=dict(f_hz=fs.tolist(), l=lsm.tolist()),
                                                synth={k: {kk: np.asarray(vv).tolist() for kk, vv in v.items()}
                                                       for k, v in syn.items()},
                                                memory=mem, runs=runs, isf=out), indent=1, default=str))


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"noise_tran: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
