"""Command bench `mismatch`: the early/late sampler and the enable flop under threshold mismatch (R-9).

decks/samp_mm.sp, a copy a seed side by side (CHUNK copies a deck), every FinFET of a copy given delvtrand =
z * 20 mV / sqrt(nfin), z from numpy's default_rng(seed) in the copy's FinFET order (benches/spacing.py's
generator and flattening). One input drives each copy's sampler (fb against its complement, as in the analog
top) and enable flop through its own driver's resistance: reads at 0.95 vdd (a driver on a 5 % lower supply)
and at 0, then a falling and a rising staircase that brackets each copy's decision level. Prints
mm_wrong_reads (reads at 0.95 vdd or 0 that come out wrong), mm_margin_mv (the smallest distance from 0.95 vdd
or 0 to a decision level, a lower bound within a staircase step), the decision levels, mm_seeds and
mm_cpu_min. --seeds N runs seeds 1..N (CI: CI_SEEDS).
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
import spacing  # noqa: E402

DECK = HERE / "decks" / "samp_mm.sp"
CI_SEEDS = 32                 # seeds 1..32 in CI (about 2.5 CPU minutes at ss, 3.5 at ff); 200 by --seeds 200
CHUNK = 32                    # copies a deck: CI's one deck is the first deck of every longer run
TC_NS = 1.0                   # clock period: 0.5 ns of precharge, checked on the nominal copy (PRE_TOL)
PRE_TOL = 0.01                # a and b within 1 % of vdd before every clock edge
HI = 0.95                     # the driver's supply, a fraction of vdd
DELTA_VDD = 0.025             # staircase step, a fraction of vdd
STAIR_LO, STAIR_HI = 0.3, 0.7  # the staircase's fine span; outside it steps of 0.1 vdd
# reads: 0.95 vdd and 0 twice each, then the falling staircase from 0.95 vdd, then the rising one from 0
SPEC = [HI, HI, 0.0, 0.0, HI, 0.0]


def stair():
    fine = [round(STAIR_LO + k * DELTA_VDD, 4) for k in range(int(round((STAIR_HI - STAIR_LO) / DELTA_VDD)) + 1)]
    coarse = [x / 10 for x in range(1, 10) if not STAIR_LO <= x / 10 <= STAIR_HI]
    up = sorted(set(fine + coarse))
    return [HI] + up[::-1], [0.0] + up + [HI]


def levels():
    down, up = stair()
    return SPEC + down + up, len(SPEC), len(down), len(up)


def input_pwl(lv, tc):
    """The input: level j from 0.7 tc after clock edge j-1 (edge j at j*tc, j = 1..), 15 ps edges."""
    pts = [f"0 {{{lv[0]}*vdd}}"]
    for j in range(1, len(lv)):
        t = (j + 0.7) * tc
        pts += [f"{t * 1e9:.4f}n {{{lv[j - 1]}*vdd}}", f"{(t + 15e-12) * 1e9:.4f}n {{{lv[j]}*vdd}}"]
    return "Vin dini 0 PWL(" + " ".join(pts) + ")\nRin dini din 1"


def split_copy(text):
    """The deck without its mmcopy subcircuit, and that subcircuit (for the flattening's cells)."""
    m = re.search(r"(?ims)^\.subckt\s+mmcopy\b.*?^\.ends\b[^\n]*\n", text)
    if not m:
        raise spice.SimError("samp_mm.sp has no .subckt mmcopy")
    return text[:m.start()] + text[m.end():], m.group(0)


def build(c, seeds, nominal, h_ps):
    """One deck at a step of h_ps: a copy a seed (xc<seed>, and xc0 without offsets when nominal). Returns
    the deck text, the copies' names and the FinFETs of a copy."""
    lv, _, _, _ = levels()
    tc = TC_NS * 1e-9
    tstop = (len(lv) + 0.6) * tc
    text, copy = split_copy(DECK.read_text())
    text = spice.set_params(text, tc=f"{TC_NS}n", tstop=f"{tstop * 1e9:.4f}n",
                            hstep=f"{h_ps}p")
    names = ([0] if nominal else []) + list(seeds)
    text = text.replace("\nINPUT\n", "\n" + input_pwl(lv, tc) + "\n")
    text = text.replace("\nCOPIES\n", "\n" + "\n".join(f"Xc{s} vdd cki din q{s} enr{s} mmcopy" for s in names) + "\n")
    text = text.replace("OUTPUTS", " ".join(f"v(q{s}) v(enr{s})" for s in names))
    text = text.replace("PRECHARGE", "v(cki) v(xc0.xel.a) v(xc0.xel.b)" if nominal else "v(cki)")
    flat = spacing.flatten(text, c.cells.read_text() + "\n" + copy)
    fets = spacing.finfets(flat)
    out = list(flat)
    for s in seeds:
        mine = [(i, n, nf) for i, n, nf in fets if n.lower().startswith(f"n.xc{s}.")]
        if not mine:
            raise spice.SimError(f"copy xc{s} has no FinFETs in the flat deck")
        dvt = spacing.draw(s, [nf for _, _, nf in mine])
        for (i, _, _), v in zip(mine, dvt):
            out[i] = f"{out[i]} delvtrand={v:.6e}"
    nper = sum(1 for _, n, _ in fets if n.lower().startswith(f"n.xc{names[0]}."))
    return "\n".join(out) + "\n", names, nper


def reads(d, names, vdd):
    """Outputs at 0.45 tc after every clock edge: {name: (q reads, enr reads)} as 0/1 arrays."""
    t, cols = spice.read_wrdata(d / "reads.txt", 2 * len(names))
    t = np.asarray(t)
    lv, _, _, _ = levels()
    ts = (np.arange(1, len(lv) + 1) + 0.45) * TC_NS * 1e-9
    res = {}
    for k, s in enumerate(names):
        q = np.interp(ts, t, cols[2 * k]) > vdd / 2
        e = np.interp(ts, t, cols[2 * k + 1]) > vdd / 2
        res[s] = (q.astype(int), e.astype(int))
    return res


def check_precharge(d, vdd):
    """The nominal copy's a and b within PRE_TOL of vdd just before every clock edge (worst, fraction)."""
    t, (ck, a, b) = spice.read_wrdata(d / "pre.txt", 3)
    lv, _, _, _ = levels()
    ts = (np.arange(1, len(lv) + 1) - 0.02) * TC_NS * 1e-9
    worst = max(float(np.max(vdd - np.interp(ts, t, x))) for x in (a, b)) / vdd
    if worst > PRE_TOL:
        raise spice.SimError(f"the sampler's a/b are {worst:.1%} below vdd before a clock edge: the {TC_NS} ns "
                             f"clock leaves too little precharge (see {d})")
    return worst


def trips(r, n_spec, n_down, n_up):
    """From one output's reads: the wrong reads at 0.95 vdd and 0, and the decision levels bracketed by the
    two staircases: (wrong, lowest level read 1 going down, the level below it, highest level read 0 going
    up, the level above it)."""
    lv, _, _, _ = levels()
    wrong = int(sum(1 for j in range(len(lv)) if (lv[j] == HI and r[j] != 1) or (lv[j] == 0.0 and r[j] != 0)))
    down = list(range(n_spec, n_spec + n_down))
    up = list(range(n_spec + n_down, n_spec + n_down + n_up))
    k = next((i for i, j in enumerate(down) if r[j] != 1), len(down))     # the first 0 going down
    low1, below = (lv[down[k - 1]] if k else HI), (lv[down[k]] if k < len(down) else 0.0)
    k = next((i for i, j in enumerate(up) if r[j] != 0), len(up))         # the first 1 going up
    high0, above = (lv[up[k - 1]] if k else 0.0), (lv[up[k]] if k < len(up) else HI)
    return wrong, low1, below, high0, above


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--seeds", type=int, default=CI_SEEDS, help="run seeds 1..N")
    a = ap.parse_args()
    c = spice.Corner()
    seeds = list(range(1, a.seeds + 1))
    _, n_spec, n_down, n_up = levels()
    allr, pre, steps = {}, None, []
    for k in range(0, len(seeds), CHUNK):
        part = seeds[k:k + CHUNK]
        names, nfet = build(c, part, k == 0, 1.0)[1:]
        # at the loop's step; a deck that stops there runs again at half of it, said on stderr and counted
        _, d, h = spice.run_at_loop_step(c, f"mm_s{part[0]:03d}_{part[-1]:03d}",
                                         lambda h_ps: build(c, part, k == 0, h_ps)[0], ["done"])
        steps.append(h)
        print(f"mismatch: seeds {part[0]}..{part[-1]} at {h} ps: {spice.RUNS[-1]['cpu_s'] / 60:.2f} CPU minutes",
              file=sys.stderr)
        if k == 0:
            pre = check_precharge(d, c.vdd)
        allr.update(reads(d, names, c.vdd))
    vdd_mv = c.vdd * 1e3
    wrong, margin, down, up = 0, {}, {}, {}
    for name in ("sampler", "enff"):
        margin[name], down[name], up[name] = [], [], []
    for s in seeds:
        for name, r in zip(("sampler", "enff"), allr[s]):
            w, low1, below, high0, above = trips(r, n_spec, n_down, n_up)
            wrong += w
            margin[name].append(min(HI - low1, high0) * vdd_mv)        # lower bounds: the bracket's far end
            down[name].append((low1 + below) / 2 * vdd_mv)
            up[name].append((high0 + above) / 2 * vdd_mv)
            if w:
                print(f"mismatch: seed {s} {name}: {w} wrong reads", file=sys.stderr)
    for name, r in zip(("sampler", "enff"), allr[0]):
        _, low1, below, high0, above = trips(r, n_spec, n_down, n_up)
        m = np.array(margin[name])
        i = int(np.argmin(m))
        print(f"mismatch: {name}: decision level going down {np.mean(down[name]):.1f} mV mean, sigma "
              f"{np.std(down[name], ddof=1):.1f}, {min(down[name]):.1f} to {max(down[name]):.1f}; going up "
              f"{np.mean(up[name]):.1f}, sigma {np.std(up[name], ddof=1):.1f}, {min(up[name]):.1f} to "
              f"{max(up[name]):.1f} (nominal {(low1 + below) / 2 * vdd_mv:.1f} and {(high0 + above) / 2 * vdd_mv:.1f}); "
              f"smallest margin {m[i]:.1f} mV at seed {seeds[i]}", file=sys.stderr)
    cpu = sum(r["cpu_s"] for r in spice.RUNS)
    print(f"mm_wrong_reads = {wrong}")
    print(f"mm_margin_mv = {min(min(margin['sampler']), min(margin['enff'])):.1f}")
    for name in ("sampler", "enff"):
        print(f"mm_{name}_margin_mv = {min(margin[name]):.1f}")
        print(f"mm_{name}_down_mv = {np.mean(down[name]):.1f}")
        print(f"mm_{name}_down_sigma_mv = {np.std(down[name], ddof=1):.1f}")
        print(f"mm_{name}_up_mv = {np.mean(up[name]):.1f}")
        print(f"mm_{name}_up_sigma_mv = {np.std(up[name], ddof=1):.1f}")
    print(f"mm_resolution_mv = {DELTA_VDD * vdd_mv:.1f}")
    print(f"mm_precharge_short = {pre:.4f}")
    print(f"mm_seeds = {len(seeds)}")
    print(f"mm_finfets_a_copy = {nfet}")
    print(f"mm_step_ps = {min(steps)}")
    print(f"mm_half_step_decks = {len(spice.HALF_STEP)}")
    print(f"mm_cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"mismatch: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
