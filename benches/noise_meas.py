"""The noise budget of PIPRA (random jitter at 3.0 GHz, ss; every figure an ESTIMATE), for the blocks bench.

measure_noise(c, wire, table, tdc, model) combines, as the specification asks:

1. DCO phase noise from the impulse sensitivity function (ISF). The DCO at the band and fine code of
   3.0 GHz (from the bench's `table`), with its bias and ring loads exactly as decks/dco_band.sp has them,
   runs twice at the same fixed step (STEPS_CYCLE a cycle, trap): kick-free, then with N_KICKS small
   Gaussian charge kicks (KICK_FRAC of the node's swing charge, alternating in sign a node) one a slot of
   SPACING_CYC periods, on the ring node r0 and on every internal node of the cell that drives it (found
   from the netlist; by the ring's symmetry one cell's nodes stand for all eight); half of a node's kicks
   uniform over the cycle, half where the node moves. Each window between kicks is fitted (lag of the
   kicked run's r0/r4 crossings against the kick-free run's = phase + frequency offset + an offset a
   crossing kind): a kick's phase step gives h = dphi/dq (rad/C) at its phase x of the cycle; its frequency
   step, fitted over all kicks with the decay of the offsets, gives the node's frequency memory kf (Hz/C;
   the bootstrapped tail gates keep charge between their restores) and its decay time tau. A few ring-node
   kicks are repeated at LIN_SCALE times the charge: the linearity check (it fails the bench).
2. The noise sources: each noisy FinFET of the stage (the cell's devices and the DCO's devices on r0),
   alone in decks/dco_noise.sp at its terminal voltages at N_INSTANTS instants of the kick-free cycle, its
   drain noise current from .noise (default solver): thermal S_w(x) (A^2/Hz, read at F_WHITE) and flicker
   S_1/f(x) = B(x)/f^ef (fitted at F_FLICKER). A device between nodes a and b has h_a - h_b (rails and the
   bias lines are AC ground: the bias's own noise is not included; ring node r_k has r0's ISF delayed by its
   measured phase). Single-sided phase noise, eight stages:
       S_phi(f) = 8 * sum_dev <h^2 S_w> / (2 pi f)^2  +  8 * sum_dev <h sqrt(B)>^2 / f^ef / (2 pi f)^2
   (<.> the mean over the cycle: the cyclostationary white term, and flicker through the effective ISF's
   mean, Gamma_dc), plus the memory term of the nodes whose kf is above MEM_SIGMA standard errors:
       8 * sum_dev (2 pi kf)^2 <S_i> / (w^2 (w^2 + 1/tau^2)),   w = 2 pi f.
   L(f) = S_phi/2; FOM = L(df) - 20 log(f0/df) + 10 log(P/1 mW), P the DCO's own supply power in the
   kick-free run.
3. TDC quantization from the measured bins b (tdc["bins_ps"]): sigma_t^2 = sum(b^3)/(12 sum(b)) over a
   uniform phase, white at f_ref: S_phi = (2 pi f0)^2 * 2 sigma_t^2 / f_ref, through |H|^2.
4. Fine-code quantization of the first-order sigma-delta of rtl/lf.sv (clocked by ckr at f_ref; its error
   fine - u = -(f[n] - f[n-1]), f uniform, variance 1/12 LSB^2): frequency KDCO*(1 - z^-1)*e held for
   T_ref, integrated to phase by the DCO, through |1 - H|^2:
       S_phi(f) = 2 * KDCO^2 * T_ref/12 * |2 sin(pi f T_ref)|^2 * sinc^2(f T_ref) / f^2
   with KDCO the measured Hz per fine LSB at the code of 3.0 GHz (from `table`).
5. The loop of model/coeffs.py (L(z), H(z) at T_ref with the RTL's latency) with the Kp, Ki that the logic
   calibrated at N = 12 and the fitted G there (model["ratios"][12]: kp, ki codes and g_fit, as the
   model rows' bandwidth): H for the TDC, 1 - H for the DCO and the sigma-delta; each integrated from
   F_LO to F_HI: rj = sqrt(integral S_phi df) / (2 pi f0).

Bounded by counts: two transients of a fixed number of cycles, N_INSTANTS x devices .noise runs. Prints
its CPU and rate (the budget: 8 minutes of one core at ss). The bias's noise, the tap buffers' own jitter
and the devices inside the dload (varactors: their channels lie between code lines, not into the ring node)
are not included; the reference's own noise is not part of the DCO budget.
"""
from __future__ import annotations

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402

DECKS = HERE / "decks"
F_REF = 250e6
N_RATIO = 12
F0 = N_RATIO * F_REF          # 3.0 GHz
F_LO, F_HI = 10e3, 125e6      # the specification's integration band
N_FREQ = 601                  # log-spaced points of the integration grid

# the ISF transient
STEPS_CYCLE = 200             # known-here: 200 steps a cycle for jitter
WARM_CYC = 4                  # periods after en before the first kick (the ring's amplitude has settled)
SPACING_CYC = 4               # periods a kick's slot: the kick in the first, its shift read from RECOVER_CYC
RECOVER_CYC = 1.0             # after it until the next kick (at least two whole periods of r0/r4 crossings)
N_KICKS = 36                  # kicks at 1x charge: ring node N_RING, the rest shared by the internal nodes
N_RING = 10
LIN_SCALE = 2.0               # linearity kicks: this many times the charge, at two phases of two nodes
LIN_TOL = (0.75, 1.33)        # shift ratio over LIN_SCALE that passes: otherwise the bench fails
MEM_SIGMA = 3.0               # a node's frequency memory counts when its fit is this many standard errors
KICK_FRAC = 0.01              # kick charge: 1 % of the node's swing charge C*vdd (estimated below)
SIG_CYC = 0.01                # Gaussian kick width (sigma) in periods: 2 steps at 200 a cycle
# node capacitance for the kick size only (the result is h = dphi/dq, independent of it, as the linearity
# kicks check): the ring node's from the DCO's supply charge a cycle, I/(8 vdd f); an internal node's from
# its capacitors and C_FIN a fin on it (gate about 47 aF a fin over the swing, diffusion less)
C_FIN = 30e-18
OWN_PORTS = ("gn", "gp")      # dcell ports that are the cell's own nodes (analog/dcell.sp)

# the noise sources
N_INSTANTS = 32               # bias points over one cycle
F_WHITE = 1e10                # thermal floor read here (flicker is below 1 % of it above 1 GHz)
F_FLICKER = (1e3, 1e4)        # flicker fitted here: B / f^ef after the thermal floor
K_B = 1.380649e-23


# ---------------------------------------------------------------- the netlist (ports and names only)

def _logical_lines(text):
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split(";")[0].split("$ ")[0].rstrip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(text):
    """{name: {"ports": [...], "elems": [tokens...]}} of every .subckt in a SPICE text (lower case)."""
    subs, cur = {}, None
    for ln in _logical_lines(text.lower()):
        tok = ln.split()
        if tok[0] == ".subckt":
            cur = dict(ports=[t for t in tok[2:] if "=" not in t], elems=[])
            subs[tok[1]] = cur
        elif tok[0] == ".ends":
            cur = None
        elif cur is not None and not tok[0].startswith("."):
            cur["elems"].append(tok)
    return subs


def _x_parts(tok):
    """An X line: (nodes, subckt name, params)."""
    pos = [t for t in tok[1:] if "=" not in t]
    return pos[:-1], pos[-1], [t for t in tok[1:] if "=" in t]


def _cap_value(v, kc=1.0, wire=1.0):
    """A capacitor's value as the cells write it ({3f*kc}, {0.15f*kc*wire}, 2f): farads at kc = wire = 1."""
    e = v.strip("{}'").lower().replace("kc", str(kc)).replace("wire", str(wire))
    e = re.sub(r"([0-9.]+)f", r"(\1e-15)", e)
    if not re.fullmatch(r"[0-9.e+\-*/() ]+", e):
        return 0.0
    return float(eval(e))  # noqa: S307 (digits and operators only)


def stage(cells_text, deck_text):
    """The stage that stands for all eight: the DCO instance of the deck, the cell instance inside it that
    drives r0, the cell's internal nodes (to kick), and its noisy FinFETs with their terminals as deck
    node names. Only the ports of dco and of the cell, and r0, are assumed."""
    subs = parse_subckts(cells_text)
    if "dco" not in subs:
        raise spice.SimError("noise: no .subckt dco in the cells")
    dco = subs["dco"]
    xdco = [t for t in _logical_lines(deck_text.lower()) if t.split()[0].startswith("x")
            and _x_parts(t.split())[1] == "dco"]
    if len(xdco) != 1:
        raise spice.SimError(f"noise: {len(xdco)} dco instances in the band deck")
    xt = xdco[0].split()
    top_nodes, _, _ = _x_parts(xt)
    dmap = dict(zip(dco["ports"], top_nodes))         # dco port -> deck node
    xd = xt[0]

    def top_of_dco(n):
        return dmap.get(n, f"{xd}.{n}")

    cell = None
    for tok in dco["elems"]:
        if tok[0].startswith("x"):
            nodes, sub, _ = _x_parts(tok)
            if sub in subs and "out" in subs[sub]["ports"]:
                m = dict(zip(subs[sub]["ports"], nodes))
                if top_of_dco(m["out"]) == "r0":
                    cell = (tok[0], sub, m)
    if cell is None:
        raise spice.SimError("noise: no cell with port out on r0 in the dco")
    xc, csub, cmap = cell
    cdef = subs[csub]

    def top_of_cell(n):
        return top_of_dco(cmap[n]) if n in cmap else f"{xd}.{xc}.{n}"

    devs, internal = [], []
    # the cell's own boosted gate nodes are ports (its partner and follower gate their restores with them):
    # kicked like its internal nodes
    own = [n for n in OWN_PORTS if n in cdef["ports"]]
    for tok in cdef["elems"]:
        if tok[0].startswith("n"):
            d, g, s, b, model = tok[1:6]
            devs.append(dict(name=f"{xd}.{xc}.{tok[0]}", d=top_of_cell(d), g=top_of_cell(g), s=top_of_cell(s),
                             b=top_of_cell(b), model=model, params=" ".join(tok[6:])))
            for n in (d, g, s):
                if (n not in cdef["ports"] or n in own) and n not in internal:
                    internal.append(n)
    # an internal node's capacitance, for the kick size only: its explicit capacitors and C_FIN a fin of
    # every FinFET terminal on it
    caps = {n: 0.0 for n in internal}
    for tok in cdef["elems"]:
        if tok[0].startswith("c"):
            for n in tok[1:3]:
                if n in caps:
                    caps[n] += _cap_value(tok[3])
        if tok[0].startswith("n"):
            fins = re.search(r"nfin=([0-9.]+)", " ".join(tok[6:]))
            for n in tok[1:4]:
                if n in caps:
                    caps[n] += C_FIN * (float(fins.group(1)) if fins else 1.0)
    for tok in dco["elems"]:
        if tok[0].startswith("n"):
            d, g, s, b, model = tok[1:6]
            if "r0" in (top_of_dco(d), top_of_dco(s)):
                devs.append(dict(name=f"{xd}.{tok[0]}", d=top_of_dco(d), g=top_of_dco(g), s=top_of_dco(s),
                                 b=top_of_dco(b), model=model, params=" ".join(tok[6:])))
    kick_nodes = ["r0"] + [top_of_cell(n) for n in internal]
    cnode = {top_of_cell(n): caps[n] for n in internal}
    rails = {top_of_dco(dco["ports"][0]), top_of_dco(dco["ports"][1]), "0", "vdd", "vss", "gnd"}
    return dict(xdco=xd, xcell=xc, kick_nodes=kick_nodes, devices=devs, c_node=cnode, rails=rails,
                bias=[top_of_dco(p) for p in ("vbn", "vbp") if p in dco["ports"]])


# ---------------------------------------------------------------- pure parts (tests/test_noise.py)

_trapz = getattr(np, "trapezoid", None) or np.trapz

def loop_tf(kp, ki, g, f, t_ref=1 / F_REF):
    """H(e^{j 2 pi f T}) of model/coeffs.py's loop (reference phase to DCO phase) at the frequencies f."""
    from model import coeffs
    _, hz = coeffs.loop(kp, ki, g, t_ref)
    return np.asarray(hz(np.exp(2j * np.pi * np.asarray(f) * t_ref)))


def integrate(f, s):
    """Integral of s df over the grid f (trapezoid in log f: s*f d ln f)."""
    f, s = np.asarray(f), np.asarray(s)
    return float(_trapz(s * f, np.log(f)))


def tdc_variance(bins):
    """Timing-error variance over a uniform phase for bins b: sum(b^3) / (12 sum(b))."""
    b = np.asarray(bins, dtype=float)
    return float(np.sum(b ** 3) / (12 * np.sum(b)))


def s_tdc(f, sigma_t, f0=F0, f_ref=F_REF):
    """Single-sided output phase PSD (rad^2/Hz) of a white timing error sigma_t sampled at f_ref, before H."""
    return (2 * np.pi * f0) ** 2 * 2 * sigma_t ** 2 / f_ref * np.ones_like(np.asarray(f, dtype=float))


def s_sigma_delta(f, kdco, t_ref=1 / F_REF):
    """Single-sided phase PSD (rad^2/Hz) of the first-order sigma-delta's quantization on the fine code:
    frequency kdco*(1 - z^-1)e, e of variance 1/12, held for t_ref and integrated by the DCO, before 1 - H."""
    f = np.asarray(f, dtype=float)
    return (2 * kdco ** 2 * t_ref / 12 * (2 * np.sin(np.pi * f * t_ref)) ** 2 * np.sinc(f * t_ref) ** 2 / f ** 2)


def sd_error(u, n):
    """The fine code's error sequence fine - u of rtl/lf.sv's first-order sigma-delta for a constant u
    (Q6.10 fraction, 10-bit accumulator), n cycles: {c, f} = f + frac(u), fine = floor(u) + c."""
    uq = int(math.floor(u * 1024))
    acc, err = 0, []
    for _ in range(n):
        s = acc + (uq & 1023)
        c, acc = s >> 10, s & 1023
        err.append((uq >> 10) + c - uq / 1024)
    return np.asarray(err)


def isf_phase_noise(h, s_w, b_fl, ef, f, n_stages=8):
    """Single-sided phase PSD (rad^2/Hz) at offsets f from cyclostationary sources.
    h: (devices, instants) sensitivity in rad/C; s_w: white PSD (A^2/Hz); b_fl: flicker at 1 Hz (A^2/Hz);
    ef: flicker exponent a device. Returns (white, flicker)."""
    h, s_w, b_fl = np.atleast_2d(h), np.atleast_2d(s_w), np.atleast_2d(b_fl)
    f = np.asarray(f, dtype=float)
    w = n_stages * np.sum(np.mean(h ** 2 * s_w, axis=1))
    eff = np.mean(h * np.sqrt(b_fl), axis=1) ** 2                      # Gamma_dc-like, a device
    fl = n_stages * np.sum(eff[:, None] / f[None, :] ** np.asarray(ef)[:, None], axis=0)
    return w / (2 * np.pi * f) ** 2, fl / (2 * np.pi * f) ** 2


def memory_phase_noise(k, s_w, b_fl, ef, f, n_stages=8, tau=float("inf")):
    """Single-sided phase PSD (rad^2/Hz) of charge held on a node: a kick of q moves the frequency by k*q
    (k in Hz/C, a device), decaying with tau, so the noise current is integrated to frequency (low-passed
    at 1/(2 pi tau)) and to phase: S_phi = (2 pi k)^2 <S_i> / (w^2 (w^2 + tau^-2)), w = 2 pi f; flicker
    through <sqrt(B)>^2 / f^ef. tau infinite: k^2 <S_i> / ((2 pi f)^2 f^2)."""
    k, s_w, b_fl = np.atleast_1d(k), np.atleast_2d(s_w), np.atleast_2d(b_fl)
    f = np.asarray(f, dtype=float)
    w = np.sum(k ** 2 * np.mean(s_w, axis=1))
    fl = np.sum((k ** 2 * np.mean(np.sqrt(b_fl), axis=1) ** 2)[:, None] / f[None, :] ** np.asarray(ef)[:, None], axis=0)
    om = 2 * np.pi * f
    return n_stages * (2 * np.pi) ** 2 * (w + fl) / (om ** 2 * (om ** 2 + (1 / tau) ** 2))


def periodic_interp(xs, ys, x):
    """Linear interpolation of samples (xs in [0, 1), periodic) at x."""
    xs, ys = np.asarray(xs) % 1.0, np.asarray(ys)
    o = np.argsort(xs)
    xs, ys = xs[o], ys[o]
    xe = np.concatenate([xs[-1:] - 1, xs, xs[:1] + 1])
    ye = np.concatenate([ys[-1:], ys, ys[:1]])
    return np.interp(np.asarray(x) % 1.0, xe, ye)


# ---------------------------------------------------------------- the runs

def code_3g(table):
    """Band, fine code of 3.0 GHz and KDCO (Hz/LSB) there from the blocks table {band: [GHz at FINE]}: the
    blocks bench's own code_near and its interpolation between the five measured codes."""
    import blocks                                      # imported here: blocks.py imports this module
    tab = {int(k): v for k, v in table.items()}
    cc, ff = blocks.code_near(tab, F0 / 1e9)
    row, fine = tab[cc], blocks.FINE
    s = min(3, ff // 16)
    kdco = (row[s] - row[s + 1]) / (fine[s + 1] - fine[s]) * 1e9
    return cc, ff, blocks.fine_at(row, ff) * 1e9, kdco


def _isf_text(band_text, qs, kicks, step_ps, tstop_ns, vectors, meter):
    body = band_text.split("\n.tran")[0] if "\n.tran" in band_text else None
    if body is None:
        raise spice.SimError("noise: decks/dco_band.sp has no .tran line")
    # the DCO's own supply through a 0 V meter
    lines = body.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.lower().split()
        if tok and tok[0] == meter["xdco"]:
            if tok[1] != "vdd":
                raise spice.SimError(f"noise: the dco's first port is {tok[1]}, not vdd")
            lines[i] = ln.split(None, 2)[0] + " vdd_dco " + ln.split(None, 2)[2]
            lines.insert(i, "Vmdco vdd vdd_dco 0")
            break
    else:
        raise spice.SimError("noise: no dco instance line in the band deck")
    tail = (DECKS / "dco_isf.sp").read_text()
    tail = "\n".join(ln for ln in tail.splitlines() if not ln.startswith("*"))
    tail = (tail.replace("@QS@", f"{qs}").replace("@KICKS@", kicks).replace("@STEP@", f"{step_ps:.5f}p")
            .replace("@TSTOP@", f"{tstop_ns:.5f}n").replace("@VECTORS@", " ".join(vectors)))
    return "\n".join(lines) + "\n* ---- decks/dco_isf.sp\n" + tail + "\n"


def _kick_sources(schedule, sig):
    """One B source a node: sum of Gaussian pulses of charge q centred at t (schedule: node -> [(t, q)])."""
    out = []
    for i, (node, ks) in enumerate(schedule.items()):
        terms = [f"{q:.6e}*exp(-0.5*((time-{t:.6e})/{sig:.6e})^2)" for t, q in ks]
        norm = 1 / (sig * math.sqrt(2 * math.pi))
        out.append(f"Bk{i} 0 {node} I = qs*{norm:.6e}*(" + "\n+ + ".join(terms) + ")")
    return "\n".join(out)


def _labelled(t, w, lvl):
    """Crossings of r0 and r4 (rising, falling) in time order, each with its kind 0..3."""
    xs, ls = [], []
    for i, (n, rising) in enumerate((("r0", True), ("r0", False), ("r4", True), ("r4", False))):
        c = spice.crossings(t, w[n], lvl, rising)
        xs += c
        ls += [i] * len(c)
    o = np.argsort(xs)
    return np.asarray(xs)[o], np.asarray(ls)[o]


def _window_fit(x, lab, dx, t_a, t_b, T):
    """Least squares over the crossings in [t_a, t_b]: dx = a + b (t - tc)/T + c_kind (sum of c zero).
    Returns (phase at t, b, rms residual) or None with fewer than 6 crossings or a kind missing."""
    sel = (x > t_a) & (x < t_b)
    if sel.sum() < 6 or len(set(lab[sel])) < 4:
        return None
    tc = float(np.mean(x[sel]))
    cols = [np.ones(sel.sum()), (x[sel] - tc) / T] + [(lab[sel] == i) * 1.0 - (lab[sel] == 3) for i in range(3)]
    A = np.stack(cols, axis=1)
    coef, *_ = np.linalg.lstsq(A, dx[sel], rcond=None)
    res = float(np.sqrt(np.mean((A @ coef - dx[sel]) ** 2)))
    a, b = float(coef[0]), float(coef[1])
    return (lambda t: a + b * (t - tc) / T), b, res


def measure_noise(c, wire, table, tdc, model):
    """The noise budget at corner c (run by the blocks bench at ss). Returns a dict of estimates (ps rms,
    dBc/Hz), the spectra, the ISF and the CPU it took."""
    import blocks                                      # the band deck exactly as the sweep writes it
    t_cpu0, i_run0 = time.process_time(), len(spice.RUNS)
    out = dict(label="estimate")
    cc, ff, f_pred, kdco = code_3g(table)
    t_pred = 1 / f_pred * (1 - 6 / blocks.STEPS ** 2 + 6 / STEPS_CYCLE ** 2)   # the sweep's step error off
    step_ps = t_pred / STEPS_CYCLE * 1e12
    ten = blocks.TEN_NS
    n_lin = 4
    n_all = N_KICKS + n_lin
    t_first = ten * 1e-9 + WARM_CYC * t_pred
    tstop = t_first + (n_all * SPACING_CYC + 2) * t_pred
    band = blocks.band_text(wire, cc, [ff], ten, blocks.WARM_NS, blocks.SEG_NS, tstop * 1e9, step_ps)
    st = stage(c.cells.read_text(), band)
    ring = [f"r{k}" for k in range(8)]
    nodes = ring + st["kick_nodes"][1:] + st["bias"]
    for dv in st["devices"]:
        for p in ("d", "g", "s", "b"):
            if dv[p] not in nodes and dv[p] not in st["rails"]:
                nodes.append(dv[p])
    vectors = [f"v({n})" for n in nodes] + ["i(vmdco)"]
    cols = [v[2:-1] if v.startswith("v(") else v for v in vectors]

    # 1a. the kick-free run
    ref_txt = _isf_text(band, 0, "", step_ps, tstop * 1e9, vectors, st)
    got0, d0 = spice.run(c, "noise_isf_ref", ref_txt, ["done", "tran_points"])
    t0, v0 = spice.read_wrdata(d0 / "isf.txt", len(vectors))
    t0 = np.asarray(t0)
    w0 = {n: np.asarray(v) for n, v in zip(cols, v0)}
    vh = c.vdd / 2
    up = np.asarray(spice.crossings(t0, w0["r0"], vh, True))
    up = up[up > t_first - 2 * t_pred]
    if len(up) < 4:
        raise spice.SimError(f"noise: the ring did not run in the kick-free deck (see {d0})")
    T = float(np.mean(np.diff(up)))
    # ring node k's delay behind r0 as a fraction of the cycle (r_k = r0 shifted by it)
    delay = {}
    for n in ring:
        un = np.asarray(spice.crossings(t0, w0[n], vh, True))
        un = un[un > up[0]]
        delay[n] = float(((un[0] - up[0]) / T) % 1.0)

    def phase_of(t):
        k = np.searchsorted(up, t) - 1
        k = np.clip(k, 0, len(up) - 2)
        return float(((t - up[k]) / (up[k + 1] - up[k])) % 1.0)

    # the ring node's swing charge: the DCO's supply charge a cycle shared by eight nodes
    sup = (t0 >= up[1]) & (t0 <= up[-1])
    i_dco = float(_trapz(w0["i(vmdco)"][sup], t0[sup]) / (t0[sup][-1] - t0[sup][0]))
    st["c_node"]["r0"] = i_dco * T / (8 * c.vdd)
    # 1b. the schedule: per node, half the kicks uniform over the cycle and half where the node moves
    a_cyc = np.arange(N_INSTANTS * 8) / (N_INSTANTS * 8)
    c0 = up[len(up) // 2 - 1]
    n_int = len(st["kick_nodes"]) - 1
    per_node = {"r0": N_RING}
    for n in st["kick_nodes"][1:]:
        per_node[n] = (N_KICKS - N_RING) // max(1, n_int)
    wanted, moving = [], {}
    for j, n in enumerate(st["kick_nodes"]):
        k = per_node[n]
        v = np.interp(c0 + a_cyc * T, t0, w0[n])
        slope = np.abs(np.gradient(np.concatenate([v, v[:1]])))[:-1] + 1e-9
        cdf = np.cumsum(slope) / np.sum(slope)
        n_u = k - k // 2
        ph = [(i + 0.5 + 0.37 * j) / n_u % 1.0 for i in range(n_u)]
        moving[n] = [float(np.interp((i + 0.5) / (k // 2), cdf, a_cyc)) for i in range(k // 2)]
        wanted += [(n, x, 1.0) for x in ph + moving[n]]
    # linearity: two phases where the node moves, of r0 and of the first internal node, again at LIN_SCALE
    for n in st["kick_nodes"][:2]:
        mv = moving[n]
        wanted += [(n, x, LIN_SCALE) for x in (mv[len(mv) // 4], mv[(3 * len(mv)) // 4])]
    # interleave the nodes (one kick of each in turn), so that no node's kicks bunch in time
    queues = {n: [w for w in wanted if w[0] == n] for n in st["kick_nodes"]}
    wanted = []
    while any(queues.values()):
        for n in st["kick_nodes"]:
            if queues[n]:
                wanted.append(queues[n].pop(0))
    sig = SIG_CYC * T
    sched, kicks, sign = {}, [], {n: 1.0 for n in st["kick_nodes"]}
    m0 = int(np.searchsorted(up, t_first))
    for j, (n, x, scale) in enumerate(wanted):
        # each node's kicks alternate in sign, so that what a node keeps (its frequency memory) does not pile
        # up over the run; the linearity kicks take the sign of the kick they repeat
        if scale == 1.0:
            sign[n] = -sign[n]
            scale = -sign[n]
        else:
            scale = scale * next((-1.0 if i % 2 else 1.0) for i, w in enumerate(
                [w for w in wanted if w[0] == n and w[2] == 1.0]) if abs(w[1] - x) < 1e-12)
        m = m0 + SPACING_CYC * j                       # kick j in the first period of its slot
        if m + SPACING_CYC >= len(up):
            raise spice.SimError("noise: the kick-free run is shorter than the kick schedule")
        tk = up[m] + x * (up[m + 1] - up[m])
        q = KICK_FRAC * st["c_node"][n] * c.vdd * scale
        sched.setdefault(n, []).append((tk, q))
        kicks.append(dict(node=n, t=tk, q=q, scale=scale))
    kicks.sort(key=lambda k: k["t"])
    if kicks[-1]["t"] + (RECOVER_CYC + 0.5) * T > t0[-1]:
        raise spice.SimError("noise: the kick schedule runs past the deck's stop")

    # 1c. the kicked run
    kick_txt = _isf_text(band, 1, _kick_sources(sched, sig), step_ps, tstop * 1e9, vectors, st)
    got1, d1 = spice.run(c, "noise_isf_kick", kick_txt, ["done", "tran_points"])
    t1, v1 = spice.read_wrdata(d1 / "isf.txt", len(vectors))
    # the same time points up to the first kick (after it, a kick may cost a point or two: both runs keep the
    # fixed step's error, which the difference cancels)
    t1 = np.asarray(t1)
    n_pre = int(np.searchsorted(t0, kicks[0]["t"] - 6 * sig))
    if len(t1) < n_pre or np.max(np.abs(t1[:n_pre] - t0[:n_pre])) > 1e-18:
        raise spice.SimError(f"noise: the kicked run's time points differ from the kick-free run's before the "
                             f"first kick: not the same deck and step (see {d1})")
    w1 = {n: np.asarray(v) for n, v in zip(cols, v1)}
    x0, l0 = _labelled(t0, w0, vh)
    x1, l1 = _labelled(t1, w1, vh)
    # paired kind by kind: r0 rising and r4 falling come within about 0.1 ps of each other, so a kick can
    # swap them in the merged list
    if len(x0) != len(x1) or any((l0 == i).sum() != (l1 == i).sum() for i in range(4)):
        raise spice.SimError(f"noise: {len(x1)} crossings kicked against {len(x0)} kick-free, or not as many "
                             f"of each kind (see {d1})")
    x1p = np.empty_like(x0)
    for i in range(4):
        x1p[l0 == i] = np.sort(x1[l1 == i])
    x1 = x1p
    dx = x1 - x0                                       # the kicked run's lag at every crossing
    edges = [k["t"] for k in kicks] + [t0[-1]]
    # one fit a window between kicks: lag = a + b (t - tc)/T + an offset a crossing kind (r0/r4, rising/
    # falling; summing to zero): a is the phase, b the lag gained a period (a frequency offset), the offsets
    # the waveform's shape. A kick's phase step and frequency step: the fits after and before it, at it.
    wins = [(t_first - 2 * T, kicks[0]["t"] - 6 * sig)]
    wins += [(k["t"] + RECOVER_CYC * T, edges[j + 1] - 6 * sig) for j, k in enumerate(kicks)]
    fits = [_window_fit(x0, l0, dx, w0_, w1_, T) for w0_, w1_ in wins]
    if any(f is None for f in fits):
        raise spice.SimError(f"noise: a window between kicks holds too few crossings (see {d1})")
    off0 = fits[0][0](kicks[0]["t"])
    worst_res = 0.0
    for j, k in enumerate(kicks):
        pre, post = fits[j], fits[j + 1]
        step = post[0](k["t"]) - pre[0](k["t"])
        k["dphi"] = -2 * np.pi * step / T               # a lag is a negative phase shift
        k["h"] = k["dphi"] / k["q"]
        k["b_pre"], k["db"] = pre[1], post[1] - pre[1]  # lag gained a period: before, and its change
        k["x"] = phase_of(k["t"])
        worst_res = max(worst_res, post[2] / max(abs(step), 1e-18))
    # Frequency memory: a kick on a node that keeps charge (a tail gate between its restores) leaves a
    # frequency offset that decays over many periods. Over the kicks, db = -f0 T kf_node q / f0 ... in lags:
    # db_k = -T^2 kf_node q_k - b_pre_k * lam, lam = 1 - exp(-SPACING_CYC T / tau): least squares for kf of
    # every kicked node and lam (the decay of the offsets that earlier kicks left).
    nodes_k = st["kick_nodes"]
    A = np.zeros((len(kicks), len(nodes_k) + 1))
    for j, k in enumerate(kicks):
        A[j, nodes_k.index(k["node"])] = -T ** 2 * k["q"]
        A[j, -1] = -k["b_pre"]
    norm = np.linalg.norm(A, axis=0)
    norm[norm == 0] = 1.0
    yb = np.array([k["db"] for k in kicks])
    sol, *_ = np.linalg.lstsq(A / norm, yb, rcond=None)
    dof = max(1, len(kicks) - A.shape[1])
    s2 = float(np.sum((A / norm @ sol - yb) ** 2)) / dof
    se = np.sqrt(np.diag(np.linalg.pinv((A / norm).T @ (A / norm))) * s2) / norm
    sol = sol / norm
    # a node's memory counts where its kicks show it: |kf| above MEM_SIGMA standard errors of the fit
    kf_all = {n: float(sol[i]) for i, n in enumerate(nodes_k)}
    kf_se = {n: float(se[i]) for i, n in enumerate(nodes_k)}
    kf = {n: (v if abs(v) > MEM_SIGMA * kf_se[n] else 0.0) for n, v in kf_all.items()}
    lam = float(sol[-1])
    tau = (-SPACING_CYC * T / math.log(1 - lam)) if 0 < lam < 1 else float("inf")
    for k in kicks:
        k["kf"] = kf[k["node"]]
    lin = []
    for k in kicks:
        if abs(k["scale"]) != 1.0:
            base = [b for b in kicks if b["node"] == k["node"] and abs(b["scale"]) == 1.0
                    and abs(b["x"] - k["x"]) < 1e-3]
            if base:
                lin.append((k["node"], k["dphi"] / (LIN_SCALE * base[0]["dphi"])))
    # the check on the ring node (its kicks move the phase by 50 to 500 fs); an internal node's ratio is
    # printed (its steps of a few fs are within the window fits' own error)
    ring_lin = [x for n, x in lin if n == "r0"]
    if not ring_lin or any(not LIN_TOL[0] <= x <= LIN_TOL[1] for x in ring_lin):
        raise spice.SimError(f"noise: the ring node's kicks are not small: {LIN_SCALE} times the charge moved "
                             f"the phase {[round(x * LIN_SCALE, 3) for x in ring_lin]} times (see {d1})")
    isf = {n: dict(x=[k["x"] for k in kicks if k["node"] == n and abs(k["scale"]) == 1.0],
                   h=[k["h"] for k in kicks if k["node"] == n and abs(k["scale"]) == 1.0]) for n in st["kick_nodes"]}

    # 2. the noise sources at N_INSTANTS bias points of one kick-free cycle (the last whole one)
    c_last = up[-2]
    xi = np.arange(N_INSTANTS) / N_INSTANTS
    ti = c_last + xi * (up[-1] - up[-2])

    def volt(node, t):
        if node in ("0", "vss", "gnd"):
            return np.zeros_like(t)
        if node == "vdd":
            return np.full_like(t, c.vdd)
        if node not in w0:
            raise spice.SimError(f"noise: no waveform of node {node} (a device terminal)")
        return np.interp(t, t0, w0[node])

    def kf_of(node):
        if node in st["rails"] or node in st["bias"]:
            return 0.0
        return kf["r0"] if node in delay else kf[node]

    def h_of(node, x):
        if node in st["rails"] or node in st["bias"]:
            return np.zeros_like(x)
        if node in delay:
            return periodic_interp(isf["r0"]["x"], isf["r0"]["h"], x - delay[node])
        if node in isf:
            return periodic_interp(isf[node]["x"], isf[node]["h"], x)
        raise spice.SimError(f"noise: node {node} has no ISF (not kicked, not a rail or ring node)")

    devs = st["devices"]
    vt = [{p: volt(dv[p], ti) for p in ("d", "g", "s", "b")} for dv in devs]
    lines, ctl, idx = [], [], 0
    for m, dv in enumerate(devs):                      # one copy a device, its sources set an instant at a time
        for p in ("d", "g", "s", "b"):                 # the gate source is the .noise input
            lines.append(f"V{p}{m} {p}{m} 0 dc {vt[m][p][0]:.6f}" + (" ac 1" if p == "g" else ""))
        lines.append(f"N{m} d{m} g{m} s{m} b{m} {dv['model']} {dv['params']}")
        lines.append(f"H{m} o{m} 0 Vd{m} 1")
    for i in range(N_INSTANTS):
        for m in range(len(devs)):
            ctl += [f"alter v{p}{m} dc = {vt[m][p][i]:.6f}" for p in ("d", "g", "s", "b")]
        for m in range(len(devs)):
            idx += 1
            ctl.append(f"noise v(o{m}) Vg{m} dec 1 1e3 1e10\nsetplot noise{2 * idx - 1}\n"
                       f"wrdata nz_{m}_{i}.txt onoise_spectrum")
    idx += 1
    ctl.append(f"noise v(ochk) Vg0 dec 1 1e3 1e10\nsetplot noise{2 * idx - 1}\nwrdata nz_chk.txt onoise_spectrum")
    tmpl = "\n".join(ln for ln in (DECKS / "dco_noise.sp").read_text().splitlines() if not ln.startswith("*"))
    ntxt = ("* PIPRA DCO noise sources (decks/dco_noise.sp)\n" + tmpl.replace("@WIRE@", f"{wire}")
            .replace("@DEVICES@", "\n".join(lines)).replace("@NOISE@", "\n".join(ctl)))
    _, dn = spice.run(c, "noise_sources", ntxt, ["done"])

    def spectrum(tag):
        fr, (s,) = spice.read_wrdata(dn / f"nz_{tag}.txt", 1)
        return np.asarray(fr), np.asarray(s) ** 2      # V/sqrt(Hz) through 1 V/A -> A^2/Hz

    fr, schk = spectrum("chk")
    kt4r = 4 * K_B * (c.temp + 273.15) / 10e3
    chk_err = float(abs(schk[-1] / kt4r - 1))
    if chk_err > 0.02:
        raise spice.SimError(f"noise: the 10 kOhm check reads {schk[-1]:.4g} A^2/Hz, 4kT/R is {kt4r:.4g}")
    iw, i1, i2 = [int(np.argmin(abs(fr - x))) for x in (F_WHITE,) + F_FLICKER]
    # white: the floor at F_WHITE; flicker: S - floor at F_FLICKER, the exponent a device (the median over
    # the instants where flicker shows), B referred to 1 Hz with it
    s_w = np.zeros((len(devs), N_INSTANTS))
    a_1 = np.zeros_like(s_w)
    b_fl = np.zeros_like(s_w)
    efs = []
    for m in range(len(devs)):
        e_m = []
        for i in range(N_INSTANTS):
            _, s = spectrum(f"{m}_{i}")
            s_w[m, i] = s[iw]
            a1, a2 = s[i1] - s[iw], s[i2] - s[iw]
            a_1[m, i] = max(a1, 0.0)
            if a1 > 0 and a2 > 0 and a1 > 0.05 * s[iw]:
                e_m.append(math.log10(a1 / a2) / math.log10(fr[i2] / fr[i1]))
        efs.append(float(np.median(e_m)) if e_m else 1.0)
        b_fl[m] = a_1[m] * fr[i1] ** efs[-1]
    hm = np.array([h_of(dv["d"], xi) - h_of(dv["s"], xi) for dv in devs])
    km = np.array([kf_of(dv["d"]) - kf_of(dv["s"]) for dv in devs])

    # DCO phase noise (free running), the loop, the quantization terms
    f = np.geomspace(F_LO, F_HI, N_FREQ)
    s_dw, s_df = isf_phase_noise(hm, s_w, b_fl, efs, f)
    s_mem = memory_phase_noise(km, s_w, b_fl, efs, f, tau=tau)
    km_all = np.array([(kf_all["r0"] if dv[p] in delay else kf_all.get(dv[p], 0.0)) * (1 if p == "d" else -1)
                       for dv in devs for p in ("d", "s")]).reshape(len(devs), 2).sum(axis=1)
    s_mem_all = memory_phase_noise(km_all, s_w, b_fl, efs, f, tau=tau)
    sw1, sf1 = isf_phase_noise(hm, s_w, b_fl, efs, np.array([1e6]))
    sm1 = memory_phase_noise(km, s_w, b_fl, efs, np.array([1e6]), tau=tau)
    l_1m = 10 * math.log10((sw1[0] + sf1[0] + sm1[0]) / 2)
    p_dco = c.vdd * i_dco
    fom = l_1m - 20 * math.log10(1 / T / 1e6) + 10 * math.log10(p_dco / 1e-3)
    ratios = model["ratios"]
    r = ratios.get(N_RATIO, ratios.get(str(N_RATIO)))
    if r is None or not r.get("ok"):
        raise spice.SimError(f"noise: the model did not lock at N = {N_RATIO}: no calibrated loop")
    kp, ki, g = r["kp"] / 256, r["ki"] / 65536, r["g_fit"]
    hf = loop_tf(kp, ki, g, f)
    hp = np.abs(1 - hf) ** 2
    sig_t = math.sqrt(tdc_variance(np.asarray(tdc["bins_ps"]) * 1e-12))
    s_t = s_tdc(f, sig_t) * np.abs(hf) ** 2
    s_sd = s_sigma_delta(f, kdco) * hp
    to_ps = 1e12 / (2 * math.pi * F0)
    parts = dict(dco_thermal=s_dw * hp, dco_flicker=s_df * hp, dco_memory=s_mem * hp, tdc=s_t, sd=s_sd)
    ps = {k: math.sqrt(integrate(f, v)) * to_ps for k, v in parts.items()}
    mem_all_ps = math.sqrt(integrate(f, s_mem_all * hp)) * to_ps
    tot = sum(parts.values())
    rj = math.sqrt(integrate(f, tot)) * to_ps
    rj_dco = math.sqrt(integrate(f, parts["dco_thermal"] + parts["dco_flicker"] + parts["dco_memory"])) * to_ps

    runs = spice.RUNS[i_run0:]
    cpu_sim = sum(x["cpu_s"] for x in runs)
    cpu = cpu_sim + time.process_time() - t_cpu0
    pts = sum(x["points"] or 0 for x in runs)
    out.update(
        rj_ps=rj, rj_dco_ps=rj_dco, rj_dco_thermal_ps=ps["dco_thermal"], rj_dco_flicker_ps=ps["dco_flicker"],
        rj_dco_memory_ps=ps["dco_memory"], rj_dco_memory_all_nodes_ps=mem_all_ps, rj_tdc_ps=ps["tdc"],
        rj_sd_ps=ps["sd"], dco_l1m_dbc=l_1m, dco_fom_db=fom, dco_power_mw=p_dco * 1e3, dco_ghz=1e-9 / T,
        band=cc, fine=ff, kdco_mhz=kdco / 1e6, tdc_sigma_ps=sig_t * 1e12, kp=kp, ki=ki, g=g, step_ps=step_ps,
        kicks=len(kicks), lin_ratio=lin, pre_kick_offset_ps=off0 * 1e12,
        points_kicked_minus_free=len(t1) - len(t0), fit_residual_rel=worst_res, memory_tau_ns=tau * 1e9,
        kf_hz_per_fc={n: v * 1e-15 for n, v in kf.items()},
        kf_fit_hz_per_fc={n: v * 1e-15 for n, v in kf_all.items()},
        kf_se_hz_per_fc={n: v * 1e-15 for n, v in kf_se.items()},
        c_node_ff={n: v * 1e15 for n, v in st["c_node"].items()},
        cpu_min=cpu / 60, tran_points=pts, ms_per_point=cpu_sim * 1e3 / pts if pts else float("nan"),
        noise_runs=idx,
        kick_table=[dict(node=k["node"], x=k["x"], q_fc=k["q"] * 1e15, dphi=k["dphi"], db_fs=k["db"] * 1e15)
                    for k in kicks],
        isf={n: dict(x=v["x"], h_rad_per_fc=[y * 1e-15 for y in v["h"]]) for n, v in isf.items()},
        ring_delay=delay,
        devices=[dict(name=dv["name"], d=dv["d"], s=dv["s"], ef=e, s_w_mean=float(np.mean(s_w[m])),
                      b_mean=float(np.mean(b_fl[m]))) for m, (dv, e) in enumerate(zip(devs, efs))],
        spectra=dict(f_hz=f.tolist(), l_dco_free=(10 * np.log10((s_dw + s_df + s_mem) / 2)).tolist(),
                     **{f"l_{k}": (10 * np.log10(np.maximum(v, 1e-300) / 2)).tolist() for k, v in parts.items()},
                     l_total=(10 * np.log10(tot / 2)).tolist()))
    print(f"noise (estimate): DCO band {cc} fine {ff} at {1e-9 / T:.4f} GHz, {p_dco * 1e3:.3f} mW; "
          f"L(1 MHz) {l_1m:.1f} dBc/Hz, FOM {fom:.1f} dB; {len(kicks)} kicks, linearity "
          f"{', '.join(f'{n} {x:.3f}' for n, x in lin)}, pre-kick offset {off0 * 1e15:.3f} fs; rj {rj:.3f} ps rms "
          f"(DCO {rj_dco:.3f}: thermal {ps['dco_thermal']:.3f}, flicker {ps['dco_flicker']:.3f}, memory "
          f"{ps['dco_memory']:.3f} (tau {tau * 1e9:.1f} ns; {mem_all_ps:.3f} with every node's fit); "
          f"TDC {ps['tdc']:.3f}; "
          f"sigma-delta {ps['sd']:.3f}); {cpu / 60:.2f} CPU minutes, {pts} time points, "
          f"{out['ms_per_point']:.1f} ms a point, {idx} noise runs", file=sys.stderr)
    return out


def plot_noise(r, path, run_name):
    """Phase noise by source (dBc/Hz against offset) from measure_noise's result r: the DCO free running, and
    each source and the total at the output through the loop; the run named in the footer."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sp = r["spectra"]
    f = np.asarray(sp["f_hz"])
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.semilogx(f, sp["l_dco_free"], "k:", label="DCO free running")
    for k, lab in (("l_dco_thermal", f"DCO thermal, {r['rj_dco_thermal_ps']:.2f} ps"),
                   ("l_dco_flicker", f"DCO flicker, {r['rj_dco_flicker_ps']:.2f} ps"),
                   ("l_dco_memory", f"DCO tail-gate memory, {r['rj_dco_memory_ps']:.2f} ps"),
                   ("l_tdc", f"TDC quantization, {r['rj_tdc_ps']:.2f} ps"),
                   ("l_sd", f"fine sigma-delta, {r['rj_sd_ps']:.2f} ps")):
        ax.semilogx(f, sp[k], label=lab)
    ax.semilogx(f, sp["l_total"], "k", lw=2, label=f"output, {r['rj_ps']:.2f} ps rms")
    ax.set_xlim(F_LO, F_HI)
    ax.set_ylim(max(min(sp["l_total"]) - 40, -200), max(sp["l_dco_free"][0], max(sp["l_total"])) + 10)
    ax.set_xlabel("offset from 3.0 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title("PIPRA phase noise by source at ss (estimate)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.text(0.01, 0.01, run_name, fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def main():
    """By hand: the noise budget from a blocks bench's blocks.json (table, tdc, model), at the corner that
    benches/at_corner.py or signoff sets. Prints name = value lines."""
    import argparse
    import json
    ap = argparse.ArgumentParser()
    ap.add_argument("--blocks", required=True, help="blocks.json of a blocks bench run at this corner")
    ap.add_argument("--wire", type=float, default=1.0)
    ap.add_argument("--json", help="write the result here")
    ap.add_argument("--plot", help="write the phase-noise plot here (PNG)")
    a = ap.parse_args()
    b = json.loads(Path(a.blocks).read_text())
    c = spice.Corner()
    r = measure_noise(c, a.wire, b["dco"], b["tdc"], b["model"])
    for k, v in r.items():
        if isinstance(v, (int, float)):
            print(f"{k} = {v:.6g}")
    if a.json:
        Path(a.json).write_text(json.dumps(r, indent=1, default=str))
    if a.plot:
        plot_noise(r, a.plot, f"benches/noise_meas.py, {c.name}, {time.strftime('%Y-%m-%d')}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"noise: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
