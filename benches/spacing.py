"""Command bench `spacing`: the adjacent-phase spacing error at the tap pins over the fixed-seed mismatch set.

The specification's row: adjacent-phase spacing error at most 4 ps, untrimmed, over the fixed-seed mismatch
set (DCO and buffer bench, transistors); mismatch is a threshold offset of 20 mV sigma for one fin, scaling
with 1/sqrt(fins). architecture.md (`spacing`): DCO, tapbufs and bias at 3.0 GHz, 20 fixed seeds.

The deck (decks/spacing.sp): bias, DCO and the eight tapbufs, with the DCO band deck's ring and pin loads
(3 fF*kc on each pin, a refbuf replica on each pin, the divider's clock-input dummy on each ring node), one
static band and fine code. The bench
  1. finds the band and fine code of 3.0 GHz at the corner on the nominal (hierarchical) deck: a bisection on
     the bands at fine 32, then a secant on the fine code (a few short runs, nothing read from another run);
  2. flattens the deck (every FinFET of bias, dco, dcell, dload, tapbuf and refbuf on its own line, from the
     cells netlist read at run time, whatever the cells' internals) and checks the flat nominal deck against
     the hierarchical one at the final code (same edges within FLAT_TOL_PS);
  3. runs the flat deck for each seed of SEEDS, every FinFET given delvtrand = z * 0.020/sqrt(nfin) V, z drawn
     from numpy's default_rng(seed) in the flat deck's FinFET order;
  4. measures N_PERIODS periods at the pins from the settled window's start: err_k = mean over the periods
     of t(p[k+1]) - t(p[k]) - T/8 (rising edges at vdd/2, p8 = p0 one period on), k = 0..7. The settled
     window is found on the nominal deck (step 2's runs, MAX_SETTLE_NS long): the first window of N_PERIODS
     periods, from SETTLE_NS after en on, whose pair errors differ from the next window's by at most
     SETTLE_TOL_PS (none by MAX_SETTLE_NS fails the bench);
  5. runs the first seed again at half the step (the step's own error on the spacing).
It prints err_max_ps (worst |err| over seeds and pairs), sigma_ps (sample standard deviation of all pair
errors), nominal_err_max_ps (the seed-free deck), spacing_f_ghz (the nominal deck's frequency), seeds,
half_step_diff_ps, settle_ns, settle_drift_ps, nominal_err_max_late_ps (the nominal deck's last window),
flat_check_ps, the band and fine code, cpu_min, bench_wall_min and the
rate (sim_rate_ms_per_ns and a line on stderr). Any failed run, or a check that fails, exits non-zero.
PIPRA_JOBS (default 1) runs that many seeds at once.

The check that delvtrand is the kit's threshold offset in volts (BSIM-CMG's DELVTRAND: +20 mV moves the
1-fin nmos_lvt and pmos_lvt gate voltage at a fixed subthreshold current by -20.00 mV, i.e. it lowers |Vth|)
is tests/test_spacing.py::test_delvtrand_is_threshold_offset.
"""
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402

DECK = HERE / "decks" / "spacing.sp"
CDIVIN = "0.12f"        # the divider's clock-input dummy on every ring node, as in decks/dco_band.sp (blocks.CDIVIN)

# The fixed mismatch set: 20 seeds named here, 8 pairs each, 160 pair errors.
SEEDS = tuple(range(1, 21))
SIGMA_1FIN_V = 0.020    # threshold offset sigma of one fin (specification); sigma = SIGMA_1FIN_V / sqrt(nfin)
F_TARGET_GHZ = 3.0
F_TOL = 0.01            # the found code must run within 1 % of 3.0 GHz (else the search failed)

# Step: trap at 2.5 ps fixed (about 133 steps a cycle at 3.0 GHz). Known here: the trap step's edge-to-edge
# error on the ring stays <= 0.07 ps up to 6 ps; the loop deck, which holds this ring, converges at 2.5 ps at
# every corner. The bench measures its own: the first seed again at half the step (half_step_diff_ps).
STEP_PS = 2.5
TEN_NS = 0.1            # en rises here (the bias is on from the operating point)
SETTLE_NS = 1.5         # the ring runs at least this long after en before the measured periods
MAX_SETTLE_NS = 16.0    # ... and at most this long: the measured window starts at the first window of the
SETTLE_TOL_PS = 0.05    # nominal deck (from SETTLE_NS on, N_PERIODS periods each) whose pair errors differ
                        # from the next window's by at most SETTLE_TOL_PS; none by MAX_SETTLE_NS fails the bench
N_PERIODS = 8           # periods measured a seed
TAIL_PERIODS = 1.5      # the run goes on this many periods past the last measured p0 edge's predecessor
FLAT_TOL_PS = 0.02      # flat and hierarchical nominal decks must agree on every pair error within this

# The band search (nominal hierarchical deck): fine code 32, bisection over bands 0..31 (code up = slower);
# each run SEARCH_NS after the settle (3 periods at 1 GHz: any band slower than that reads as slow)
SEARCH_FINE = 32
SEARCH_NS = 3.0
MAX_SECANT = 3


# ---------------------------------------------------------------------------------------------------------
# Flattening: every instance of the deck expanded down to devices, ngspice's own naming (letter.path.name)

class Subckt:
    def __init__(self, name, ports, defaults, body):
        self.name, self.ports, self.defaults, self.body = name, ports, defaults, body


def join_lines(text):
    """Logical lines: '+' continuations joined onto their line; comment lines kept (not between parts)."""
    out = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.lstrip().startswith("+"):
            i = len(out) - 1
            while i >= 0 and out[i].lstrip().startswith("*"):
                i -= 1
            if i < 0:
                raise spice.SimError(f"continuation line with nothing before it: {raw!r}")
            out[i] += " " + s.lstrip()[1:].strip()
        else:
            out.append(s)
    return out


def strip_comment(line):
    """The line without a whole-line comment ('*') or an inline one (';', ' $ ')."""
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r";|\s\$\s|\s\$$", line)[0]
    return line.strip()


def tokens(line):
    """Whitespace tokens with {...} kept whole and 'k = v' joined to 'k=v'."""
    toks, cur, depth = [], "", 0
    for ch in line:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                toks.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        toks.append(cur)
    out = []
    for t in toks:
        if out and (t.startswith("=") or out[-1].endswith("=")):
            out[-1] += t
        else:
            out.append(t)
    return out


def parse_subckts(text):
    """{name: Subckt} from a netlist; fails on what the flattening would get wrong."""
    subs, cur = {}, None
    for ln in join_lines(text):
        s = strip_comment(ln)
        if not s:
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise spice.SimError(f"nested .subckt {s!r} inside {cur.name}")
            t = tokens(s)
            pos = [x for x in t[1:] if "=" not in x and x.lower() != "params:"]
            defaults = {k.lower(): v for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}
            cur = Subckt(pos[0].lower(), [p.lower() for p in pos[1:]], defaults, [])
        elif low.startswith(".ends"):
            if cur is None:
                raise spice.SimError(".ends without .subckt")
            subs[cur.name] = cur
            cur = None
        elif cur is not None:
            if low.startswith("."):
                raise spice.SimError(f"subckt {cur.name}: '{s}' inside a subcircuit is not flattened")
            cur.body.append(s)
        elif low.startswith(".global"):
            raise spice.SimError(".global nodes are not flattened")
    if cur is not None:
        raise spice.SimError(f"subckt {cur.name} has no .ends")
    return subs


FIXED_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4}
GROUND = {"0", "gnd"}


def _subst(text, params):
    """Subcircuit parameters replaced inside {...} expressions by their values."""
    if not params:
        return text

    def one(m):
        e = m.group(0)
        for k, v in params.items():
            e = re.sub(rf"(?i)\b{re.escape(k)}\b", f"({v.strip('{}')})", e)
        return e
    return re.sub(r"\{[^{}]*\}", one, text)


def _expand(line, path, nodemap, params, subs, out, types, depth=0):
    """Append the devices of one line (inside instance `path`, nodes mapped by nodemap) to out; types
    gets each instance's subcircuit."""
    if depth > 20:
        raise spice.SimError("subcircuits nested more than 20 deep")
    line = _subst(line, params)
    t = tokens(line)
    name, kind = t[0], t[0][0].lower()

    def node(n):
        n = n.lower()
        if n in GROUND:
            return "0"
        if n in nodemap:
            return nodemap[n]
        return f"{path}.{n}" if path else n

    full = f"{path}.{name.lower()}" if path else name.lower()
    if kind == "x":
        pos = [x for x in t[1:] if "=" not in x and x.lower() != "params:"]
        inst = {k.lower(): v for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}
        sub = subs.get(pos[-1].lower())
        if sub is None:
            raise spice.SimError(f"{name}: subcircuit {pos[-1]} not in the cells netlist")
        if len(pos) - 1 != len(sub.ports):
            raise spice.SimError(f"{name}: {len(pos) - 1} nodes for {sub.name}'s {len(sub.ports)} ports")
        unknown = set(inst) - set(sub.defaults)
        if unknown:
            raise spice.SimError(f"{name}: {sorted(unknown)} are not parameters of {sub.name}")
        m = {p: node(n) for p, n in zip(sub.ports, pos[:-1])}
        p = {**sub.defaults, **inst}
        types[full] = sub.name
        for b in sub.body:
            _expand(b, full, m, p, subs, out, types, depth + 1)
        return
    if kind in ("n", "m"):
        i = next((j for j, x in enumerate(t) if "=" in x), len(t))
        nodes, model, rest = t[1:i - 1], t[i - 1], t[i:]
        if len(nodes) < 3:
            raise spice.SimError(f"FinFET line without its nodes and model: {line!r}")
        new = [f"{kind}.{full}" if path else name] + [node(n) for n in nodes] + [model] + rest
        out.append(" ".join(new))
        return
    if kind in FIXED_NODES:
        n = FIXED_NODES[kind]
        if kind in "eg" and len(t) > 1 and any(x.lower().startswith("poly") for x in t):
            raise spice.SimError(f"controlled source with poly(): not flattened: {line!r}")
        new = [f"{kind}.{full}" if path else name] + [node(x) for x in t[1:1 + n]] + t[1 + n:]
        out.append(" ".join(new))
        return
    raise spice.SimError(f"device {name}: kind '{kind}' is not flattened (only R C L V I D E G M N X)")


def flatten(deck_text, cells_text, types=None):
    """The deck with every X line expanded into devices (ngspice's naming: letter.path.name, nodes
    path.node) and its `.include CELLS` line dropped; .control blocks and dot lines kept as they are.
    types (a dict), when given, gets the subcircuit of every instance path."""
    types = {} if types is None else types
    subs = parse_subckts(cells_text)
    out, control = [], False
    for ln in join_lines(deck_text):
        s = ln.strip()
        low = s.lower()
        if low.startswith(".control"):
            control = True
        if control:
            out.append(ln)
            if low.startswith(".endc"):
                control = False
            continue
        if re.match(r"(?i)^\.include\s+CELLS$", s):
            out.append("* the cells, flattened below from the cells netlist (benches/spacing.py)")
            continue
        if low.startswith((".subckt", ".global")):
            raise spice.SimError(f"the deck itself defines '{s}': not flattened")
        body = strip_comment(ln)
        if body and body[0].lower() == "x":
            out.append(f"* {body}")
            _expand(body, "", {}, {}, subs, out, types)
        else:
            out.append(ln)
    return out


def finfets(lines):
    """(line index, name, nfin) of every FinFET (N) line outside .control, in deck order."""
    res, control = [], False
    for i, ln in enumerate(lines):
        low = ln.strip().lower()
        if low.startswith(".control"):
            control = True
        if low.startswith(".endc"):
            control = False
            continue
        if control or not low.startswith("n"):
            continue
        t = tokens(ln)
        kv = {k.lower(): v for k, v in (x.split("=", 1) for x in t if "=" in x)}
        if "delvtrand" in kv:
            raise spice.SimError(f"{t[0]} already carries delvtrand")
        nf = kv.get("nfin", "1").strip("{}")
        try:
            nfin = float(nf)
        except ValueError:
            raise spice.SimError(f"{t[0]}: nfin={nf} is not a number")
        if nfin <= 0:
            raise spice.SimError(f"{t[0]}: nfin={nf}")
        res.append((i, t[0], nfin))
    return res


def draw(seed, nfins, sigma_1fin=SIGMA_1FIN_V):
    """Threshold offsets (V), one a FinFET in the given order: z * sigma_1fin / sqrt(nfin), z from
    numpy's default_rng(seed)."""
    z = np.random.default_rng(seed).standard_normal(len(nfins))
    return z * sigma_1fin / np.sqrt(np.asarray(nfins, dtype=float))


def with_offsets(lines, fets, dvt):
    """The flat deck's text with delvtrand on every FinFET (dvt in the order of fets)."""
    if len(fets) != len(dvt):
        raise spice.SimError(f"{len(dvt)} offsets for {len(fets)} FinFETs")
    out = list(lines)
    for (i, _, _), v in zip(fets, dvt):
        out[i] = f"{out[i]} delvtrand={v:.6e}"
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------------------
# Measurement

def spacing_errors(edges, t0, n):
    """edges: rising-edge times (s) of p0..p7. From p0's first edge at or after t0, n periods: T the mean
    period, and err_k = mean over the periods of t(p[k+1]) - t(p[k]) - T/8 (p8 = p0 one period on), s.
    Each period's taps must rise in order p0, p1, ..., p7 before p0 again."""
    e0 = [x for x in edges[0] if x >= t0]
    if len(e0) < n + 1:
        raise spice.SimError(f"p0 has {len(e0)} rising edges after {t0 * 1e9:.3f} ns, {n + 1} needed")
    e0 = e0[:n + 1]
    T = (e0[-1] - e0[0]) / n
    d = np.zeros((n, 8))
    for j in range(n):
        ts = [e0[j]]
        for k in range(1, 8):
            nxt = [x for x in edges[k] if x > e0[j]]
            if not nxt:
                raise spice.SimError(f"p{k} has no rising edge after p0's edge at {e0[j] * 1e9:.3f} ns")
            ts.append(nxt[0])
        ts.append(e0[j + 1])
        dd = np.diff(ts)
        if np.any(dd <= 0):
            raise spice.SimError(f"taps out of order in the period from {e0[j] * 1e9:.3f} ns: "
                                 f"{[round(x * 1e12, 2) for x in dd]} ps")
        d[j] = dd
    return d.mean(axis=0) - T / 8, T


def pin_edges(d, vdd):
    t, cols = spice.read_wrdata(d / "pins.txt", 8)
    return [spice.crossings(t, v, vdd / 2) for v in cols]


def deck_text(cc, fc, tstop_ns, step_ps, text=None):
    return spice.set_params(text if text is not None else DECK.read_text(), wire=1, cdivin=CDIVIN, cc=cc, fc=fc,
                            ten=f"{TEN_NS}n", tstop=f"{tstop_ns:.4f}n", step=f"{step_ps:.4f}p")


def run_len_ns(T, n, settle_ns=SETTLE_NS):
    """Stop time for n measured periods of period T (s) from settle_ns after en."""
    return TEN_NS + settle_ns + (n + TAIL_PERIODS) * T * 1e9 * 1.02


def settle_window(windows, tol_ps=SETTLE_TOL_PS):
    """windows: [(start s, pair errors s)] of consecutive N_PERIODS windows. The first window whose errors
    differ from the next one's by at most tol_ps, as (index, that difference in ps); None if there is none."""
    for i in range(len(windows) - 1):
        dif = float(np.max(np.abs(windows[i + 1][1] - windows[i][1]))) * 1e12
        if dif <= tol_ps:
            return i, dif
    return None


def nominal(c, cc, fc, flat, T_guess):
    """The nominal deck, hierarchical and flat, from en to MAX_SETTLE_NS plus two windows. Checks that the
    two agree (every window) and finds the settled window. Returns dict: t0 (s, the settled window's first p0
    edge), settle_ns (after en), err and T there, drift_ps (to the next window), flat_ps (worst flat against
    hierarchical), err_last (the last window's errors), t_last (s)."""
    stop = run_len_ns(T_guess, 2 * N_PERIODS, MAX_SETTLE_NS)
    _, dh = spice.run(c, "nominal_hier", deck_text(cc, fc, stop, STEP_PS), ["done"])
    _, dn = spice.run(c, "nominal_flat", deck_text(cc, fc, stop, STEP_PS, "\n".join(flat) + "\n"), ["done"])
    eh, en = pin_edges(dh, c.vdd), pin_edges(dn, c.vdd)
    e0 = [x for x in en[0] if x >= (TEN_NS + SETTLE_NS) * 1e-9]
    wins, flat_ps = [], 0.0
    for i in range(0, len(e0) - N_PERIODS, N_PERIODS):
        err_n, T_n = spacing_errors(en, e0[i] - 1e-15, N_PERIODS)
        err_h, T_h = spacing_errors(eh, e0[i] - 1e-15, N_PERIODS)
        flat_ps = max(flat_ps, float(np.max(np.abs(err_h - err_n))) * 1e12)
        if abs(T_h / T_n - 1) > 1e-5:
            flat_ps = max(flat_ps, 1e3)
        wins.append((e0[i], err_n, T_n))
    if flat_ps > FLAT_TOL_PS:
        raise spice.SimError(f"the flat deck differs from the hierarchical one by {flat_ps:.4f} ps in a pair error "
                             f"or in period (see {dn}, {dh})")
    found = settle_window([(t, e) for t, e, _ in wins])
    if found is None or wins[found[0]][0] > (TEN_NS + MAX_SETTLE_NS) * 1e-9:
        raise spice.SimError(f"the ring did not settle within {SETTLE_TOL_PS} ps a window by {MAX_SETTLE_NS} ns "
                             f"after en: window-to-window changes " + ", ".join(
                                 f"{float(np.max(np.abs(b[1] - a[1]))) * 1e12:.3f}" for a, b in zip(wins, wins[1:]))
                             + f" ps (see {dn})")
    i, drift = found
    t0, err, T = wins[i]
    return dict(t0=t0, settle_ns=t0 * 1e9 - TEN_NS, err=err, T=T, drift_ps=drift, flat_ps=flat_ps,
                err_last=wins[-1][1], t_last=wins[-1][0], windows=len(wins))


def freq(c, cc, fc, name):
    """Frequency (GHz) of band cc, fine fc on the nominal hierarchical deck; 0 if slower than SEARCH_NS
    holds three periods of."""
    _, d = spice.run(c, name, deck_text(cc, fc, TEN_NS + SETTLE_NS + SEARCH_NS, STEP_PS), ["done"])
    e = [x for x in pin_edges(d, c.vdd)[0] if x >= (TEN_NS + SETTLE_NS) * 1e-9]
    if len(e) < 4:
        return 0.0
    return (len(e) - 1) / (e[-1] - e[0]) * 1e-9


def find_code(c):
    """Band and fine code of F_TARGET_GHZ: bisection on the bands at SEARCH_FINE, then a secant on fine.
    Returns (cc, fc, {(cc, fc): GHz} of the runs)."""
    seen = {}

    def f(cc, fc):
        if (cc, fc) not in seen:
            seen[(cc, fc)] = freq(c, cc, fc, f"search_c{cc:02d}_f{fc:02d}")
            print(f"spacing: search band {cc} fine {fc}: {seen[(cc, fc)]:.4f} GHz", file=sys.stderr)
        return seen[(cc, fc)]
    lo, hi = 0, 31                    # f(lo) >= target > f(hi) assumed, checked by the runs below
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f(mid, SEARCH_FINE) >= F_TARGET_GHZ:
            lo = mid
        else:
            hi = mid
    cands = [b for b in (lo, hi) if (b, SEARCH_FINE) in seen] or [lo]
    cc = min(cands, key=lambda b: abs(f(b, SEARCH_FINE) - F_TARGET_GHZ))
    # secant on the fine code from fine 32 and the end of the range on the target's side
    pts = {SEARCH_FINE: f(cc, SEARCH_FINE)}
    other = 63 if pts[SEARCH_FINE] > F_TARGET_GHZ else 0
    pts[other] = f(cc, other)
    for _ in range(MAX_SECANT):
        x1, x2 = sorted(pts, key=lambda x: abs(pts[x] - F_TARGET_GHZ))[:2]
        f1, f2 = pts[x1], pts[x2]
        if f1 == f2:
            raise spice.SimError(f"band {cc}: fine {x1} and {x2} run at the same frequency {f1} GHz")
        x = min(63, max(0, int(round(x1 + (F_TARGET_GHZ - f1) * (x2 - x1) / (f2 - f1)))))
        if x in pts:
            break
        pts[x] = f(cc, x)
    fc = min(pts, key=lambda x: abs(pts[x] - F_TARGET_GHZ))
    if abs(pts[fc] / F_TARGET_GHZ - 1) > F_TOL:
        raise spice.SimError(f"no code within {F_TOL:.0%} of {F_TARGET_GHZ} GHz: band {cc}, fine {fc} runs "
                             f"at {pts[fc]:.4f} GHz (runs: {seen})")
    return cc, fc, seen


def main():
    t_start = time.time()
    c = spice.Corner()
    jobs = max(1, int(os.environ.get("PIPRA_JOBS", "1")))

    cc, fc, seen = find_code(c)
    f_search = seen[(cc, fc)]
    T_guess = 1e-9 / f_search
    n_search = len(spice.RUNS)

    # the flat deck, from the cells read now; its FinFETs in deck order
    template = DECK.read_text()
    flat = flatten(template, c.cells.read_text())
    fets = finfets(flat)
    nfins = [nf for _, _, nf in fets]
    print(f"spacing: flat deck {len(fets)} FinFETs, {int(sum(nfins))} fins", file=sys.stderr)

    # nominal: hierarchical and flat, the flattening's check and the settled window
    nom = nominal(c, cc, fc, flat, T_guess)
    t0, err_n, T_n = nom["t0"], nom["err"], nom["T"]
    print(f"spacing: settled window from {nom['settle_ns']:.2f} ns after en (of {nom['windows']} windows of "
          f"{N_PERIODS} periods)", file=sys.stderr)

    # the seeds
    stop = run_len_ns(T_n, N_PERIODS, nom["settle_ns"])
    seed_text = deck_text(cc, fc, stop, STEP_PS, "\n".join(flat) + "\n").splitlines()
    fets_s = finfets(seed_text)
    if [n for _, n, _ in fets_s] != [n for _, n, _ in fets]:
        raise spice.SimError("the flat deck's FinFETs changed order when its parameters were set")

    def one(seed, step=STEP_PS, tag=""):
        text = with_offsets(deck_text(cc, fc, stop, step, "\n".join(flat) + "\n").splitlines(), fets,
                            draw(seed, nfins))
        _, d = spice.run(c, f"seed{seed:02d}{tag}", text, ["done"])
        return spacing_errors(pin_edges(d, c.vdd), t0, N_PERIODS)

    i_seeds = len(spice.RUNS)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(one, SEEDS))
    seed_runs = spice.RUNS[i_seeds:]
    errs = np.array([e for e, _ in res]) * 1e12             # seeds x 8 pairs, ps
    freqs = np.array([1e-9 / T for _, T in res])
    # the step's own error: the first seed again at half the step
    err_half, T_half = one(SEEDS[0], STEP_PS / 2, "_h2")
    half_diff = float(np.max(np.abs(err_half * 1e12 - errs[0])))
    half_ppm = (res[0][1] / T_half - 1) * 1e6

    for s, e, fq in zip(SEEDS, errs, freqs):
        print(f"spacing: seed {s:2d} {fq:.4f} GHz  err_k (ps) " + " ".join(f"{x:+.3f}" for x in e),
              file=sys.stderr)
    print("spacing: nominal err_k (ps) " + " ".join(f"{x * 1e12:+.3f}" for x in err_n), file=sys.stderr)
    print(f"spacing: nominal err_k (ps) in the last window, {nom['t_last'] * 1e9 - TEN_NS:.2f} ns after en: "
          + " ".join(f"{x * 1e12:+.3f}" for x in nom["err_last"]), file=sys.stderr)
    cpu = sum(r["cpu_s"] for r in spice.RUNS)
    cpu_seeds = sum(r["cpu_s"] for r in seed_runs)
    pts = sum(r["points"] or 0 for r in seed_runs)
    sim_ns = len(seed_runs) * stop
    print(f"err_max_ps = {np.max(np.abs(errs)):.4f}")
    print(f"sigma_ps = {np.std(errs, ddof=1):.4f}")
    print(f"nominal_err_max_ps = {np.max(np.abs(err_n)) * 1e12:.4f}")
    print(f"spacing_f_ghz = {1e-9 / T_n:.4f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"pair_errors = {errs.size}")
    print(f"spacing_band = {cc}")
    print(f"spacing_fine = {fc}")
    print(f"seed_f_min_ghz = {freqs.min():.4f}")
    print(f"seed_f_max_ghz = {freqs.max():.4f}")
    print(f"step_ps = {STEP_PS}")
    print(f"half_step_diff_ps = {half_diff:.4f}")
    print(f"half_step_period_ppm = {half_ppm:.1f}")
    print(f"settle_ns = {nom['settle_ns']:.3f}")
    print(f"settle_drift_ps = {nom['drift_ps']:.4f}")
    print(f"nominal_err_max_late_ps = {np.max(np.abs(nom['err_last'])) * 1e12:.4f}")
    print(f"late_window_ns = {nom['t_last'] * 1e9 - TEN_NS:.3f}")
    print(f"flat_check_ps = {nom['flat_ps']:.5f}")
    print(f"finfets = {len(fets)}")
    print(f"search_runs = {n_search}")
    print(f"sim_rate_ms_per_ns = {cpu_seeds * 1e3 / sim_ns:.1f}")
    print(f"cpu_min = {cpu / 60:.2f}")
    print(f"bench_wall_min = {(time.time() - t_start) / 60:.2f}")
    (c.dir / "spacing.json").write_text(json.dumps(dict(
        corner=c.name, seeds=list(SEEDS), band=cc, fine=fc, f_ghz=1e-9 / T_n, err_ps=errs.tolist(),
        nominal_err_ps=[x * 1e12 for x in err_n], err_max_ps=float(np.max(np.abs(errs))),
        sigma_ps=float(np.std(errs, ddof=1))), indent=1))
    print(f"spacing: {len(spice.RUNS)} runs ({n_search} search, 2 nominal, {len(seed_runs)} seeds, 1 half-step), "
          f"{cpu / 60:.2f} CPU minutes; seeds {cpu_seeds / len(seed_runs):.1f} CPU s each over {stop:.2f} ns, "
          f"{pts} time points, {cpu_seeds * 1e3 / max(pts, 1):.2f} ms a point, "
          f"{cpu_seeds * 1e3 / sim_ns:.0f} ms of CPU a simulated ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"spacing: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
