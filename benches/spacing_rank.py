"""DR-10's ranking (not in CI): which devices set the tap spacing, one device at a time.

Run at a corner outside signoff (DR-10 asks for ss):
    PIPRA_JOBS=2 python3 benches/at_corner.py ss RUNDIR -- python3 benches/spacing_rank.py
(not a signoff bench). On the spacing bench's deck (benches/spacing.py: bias,
DCO, eight tapbufs with their pin loads, the band and fine code of 3.0 GHz found the same way, the same
step, settled window and periods), flattened from the cells read at run time, each device POSITION gets +1 sigma of
delvtrand (0.020/sqrt(nfin) V; +delvtrand lowers |Vth|) alone, all other FinFETs nominal:
  - every FinFET of one instance of each leaf cell: the first dcell, dload, tapbuf and refbuf replica (by the
    ring's symmetry one stands for its eight copies), and the bias (one copy);
  - the dco's own FinFETs, grouped by name without its trailing index, model and fins (the cross-coupling
    pairs, the fixed loads, the enable devices), the first of each group standing for the group.
For each it takes the eight pair errors err_k, their change from the nominal deck d_k, and the worst |err_k|
and |d_k|. With the copies' errors rotated around the ring and the offsets independent, the pair variance
(mean over the eight pairs) that the position's copies add is copies * sum_k d_k^2 / 8 (ps^2 a sigma^2); the
square root of the sum over all positions is a linear prediction of the spacing bench's sigma_ps (which also
holds the nominal deck's own spread over the pairs, printed apart). The N_LINEAR leading positions run again at
-1 sigma: |d(+) + d(-)| is the part of their response that is not linear. The table, ranked by that share, is
written to docs/spacing.md between its generated markers (--doc to choose the file, --no-doc to print only).
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
import spacing  # noqa: E402

N_LINEAR = 5          # the leading positions run again at -1 sigma (the linear model's check)
BEGIN = "<!-- BEGIN spacing_rank.py: generated, do not edit by hand -->"
END = "<!-- END spacing_rank.py -->"


def positions(fets, types):
    """Representative FinFETs: [(label, index into fets, copies)]. fets: (line, name, nfin) of the flat
    deck, names n.<instance path>.<device>; types: instance path -> subcircuit."""
    groups = {}
    for j, (_, name, nfin) in enumerate(fets):
        parts = name.lower().split(".")
        if len(parts) < 3:
            raise spice.SimError(f"FinFET {name} is not inside a cell: not ranked")
        path, dev = ".".join(parts[1:-1]), parts[-1]
        cell = types[path]
        children = [p for p in types if p.startswith(path + ".")]
        if children:        # a parent's own device (the dco's): one of its group stands for the group
            key = (cell, re.sub(r"\d+$", "", dev), nfin)
        else:               # a leaf cell's device: its position in the cell
            key = (cell, dev)
        groups.setdefault(key, []).append(j)
    out = []
    for key, js in groups.items():
        j = js[0]
        name = fets[j][1].lower()
        parts = name.split(".")
        path = ".".join(parts[1:-1])
        if len(key) == 3:
            label = f"{key[0]} {parts[-1]}" + (f" (and {len(js) - 1} like it)" if len(js) > 1 else "")
        else:
            label = f"{key[0]} {parts[-1]} (in {path})"
        out.append((label, j, len(js)))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--doc", default=str(spice.ROOT / "docs" / "spacing.md"))
    ap.add_argument("--no-doc", action="store_true")
    a = ap.parse_args()
    t_start = time.time()
    c = spice.Corner()
    jobs = max(1, int(os.environ.get("PIPRA_JOBS", "1")))

    cc, fc, seen = spacing.find_code(c)
    types = {}
    flat = spacing.flatten(spacing.DECK.read_text(), c.cells.read_text(), types)
    fets = spacing.finfets(flat)
    nfins = np.array([nf for _, _, nf in fets])
    nom = spacing.nominal(c, cc, fc, flat, 1e-9 / seen[(cc, fc)])
    t0, err0, T0 = nom["t0"], nom["err"], nom["T"]
    stop = spacing.run_len_ns(T0, spacing.N_PERIODS, nom["settle_ns"])
    base = "\n".join(flat) + "\n"

    def run(name, dvt):
        lines = spacing.deck_text(cc, fc, stop, spacing.STEP_PS, base).splitlines()
        text = spacing.with_offsets(lines, fets, dvt)
        _, d = spice.run(c, name, text, ["done"])
        return spacing.spacing_errors(spacing.pin_edges(d, c.vdd), t0, spacing.N_PERIODS)

    pos = positions(fets, types)

    def one(p):
        label, j, copies = p
        dvt = np.zeros(len(fets))
        dvt[j] = spacing.SIGMA_1FIN_V / np.sqrt(nfins[j])
        return run("pos_" + re.sub(r"[^a-z0-9]+", "_", fets[j][1].lower()).strip("_"), dvt)

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(one, pos))
    rows = []
    for (label, j, copies), (err, T) in zip(pos, res):
        dd = (err - err0) * 1e12
        share = copies * float(np.sum(dd ** 2)) / 8
        rows.append(dict(label=label, j=j, dd=dd, name=fets[j][1], nfin=nfins[j], sigma_mv=1e3 * spacing.SIGMA_1FIN_V
                         / np.sqrt(nfins[j]), copies=copies, worst_err=float(np.max(np.abs(err))) * 1e12,
                         worst_d=float(np.max(np.abs(dd))), k=int(np.argmax(np.abs(dd))), share=share,
                         dppm=(T0 / T - 1) * 1e6))
    rows.sort(key=lambda r: -r["share"])
    # linearity: the leading positions again at -1 sigma; d(+) + d(-) is the part that is not linear
    def minus(r):
        dvt = np.zeros(len(fets))
        dvt[r["j"]] = -spacing.SIGMA_1FIN_V / np.sqrt(nfins[r["j"]])
        name = "neg_" + re.sub(r"[^a-z0-9]+", "_", r["name"].lower()).strip("_")
        return run(name, dvt)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        neg = list(ex.map(minus, rows[:N_LINEAR]))
    for r, (err, _) in zip(rows, neg):
        dm = (err - err0) * 1e12
        r["worst_dm"] = float(np.max(np.abs(dm)))
        r["nonlin"] = float(np.max(np.abs(r["dd"] + dm)))
    total = sum(r["share"] for r in rows)
    pred = total ** 0.5
    nom_spread = float(np.std(err0 * 1e12))
    cpu = sum(r["cpu_s"] for r in spice.RUNS)
    wall = (time.time() - t_start) / 60
    try:
        commit = subprocess.run(["git", "-C", str(spice.ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "-C", str(spice.ROOT), "status", "--porcelain", "analog"],
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        commit, dirty = "unknown", ""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        BEGIN,
        f"Run: `benches/spacing_rank.py` at corner {c.name} ({c.vdd} V, {c.temp:g} °C, kr = kc = {c.kc:g}), "
        f"{when}, on the cells of commit {commit}{' with uncommitted changes under analog/' if dirty else ''}; "
        f"band {cc}, fine {fc}, {1e-9 / T0:.4f} GHz; trap step {spacing.STEP_PS} ps, {spacing.N_PERIODS} "
        f"periods from {nom['settle_ns']:.2f} ns after en (the settled window, changing by {nom['drift_ps']:.3f} ps "
        f"to the next); +delvtrand lowers |Vth|; pair k is p_k to p_(k+1); "
        f"{len(spice.RUNS)} ngspice runs, {cpu / 60:.1f} CPU "
        f"minutes, {wall:.1f} minutes of wall time.",
        "",
        f"Nominal deck: pair errors err_k = " + ", ".join(f"{x * 1e12:+.3f}" for x in err0) +
        f" ps (worst {np.max(np.abs(err0)) * 1e12:.3f} ps, spread over the pairs {nom_spread:.3f} ps).",
        "",
        "| rank | position | fins | sigma (mV) | copies | worst abs(err_k) (ps) | worst abs(d_k) (ps) at pair k "
        "| period change (ppm) | pair variance (ps², copies × Σd²/8) | share (%) "
        "| at -1 sigma: worst abs(d_k), worst abs(d+ + d-) (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for i, r in enumerate(rows, 1):
        neg = f"{r['worst_dm']:.3f}, {r['nonlin']:.3f}" if "worst_dm" in r else "not run"
        lines.append(f"| {i} | {r['label']} | {r['nfin']:g} | {r['sigma_mv']:.2f} | {r['copies']} | "
                     f"{r['worst_err']:.3f} | {r['worst_d']:.3f} (k = {r['k']}) | {r['dppm']:+.0f} | "
                     f"{r['share']:.4f} | {100 * r['share'] / total:.1f} | {neg} |")
    lines += ["",
              f"Linear prediction of the pair sigma from mismatch alone: {pred:.3f} ps (the square root of the "
              f"sum of the last column but one); with the nominal deck's own spread over the pairs, "
              f"{(total + nom_spread ** 2) ** 0.5:.3f} ps, to hold against the spacing bench's sigma_ps.",
              END]
    table = "\n".join(lines)
    print(table)
    print(f"rank_sigma_pred_ps = {pred:.4f}")
    print(f"cpu_min = {cpu / 60:.2f}")
    print(f"bench_wall_min = {wall:.2f}")
    if not a.no_doc:
        doc = Path(a.doc)
        text = doc.read_text() if doc.exists() else ""
        if BEGIN in text and END in text:
            text = text[:text.index(BEGIN)] + table + text[text.index(END) + len(END):]
        else:
            text = text + ("\n" if text else "") + table + "\n"
        doc.write_text(text)
        print(f"spacing_rank: table written to {doc}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"spacing_rank: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
