"""The delay cell's boosted nodes and device voltages (R-5), for the blocks and wire2 benches.

measure_boost(c, wire, table) runs decks/dco_band.sp (bias, dco and every ring node's loads as in the loop)
with a static code at three points taken from the bench's own DCO sweep `table` ({band: [GHz at fine 0, 16,
32, 48, 63]}): the band and fine code nearest 3.0 GHz, the slowest code (the band with the lowest fine-63
frequency, fine 63) and the fastest (the band with the highest fine-0 frequency, fine 0). Each run saves
(.save) every node of the eight dcells (in, out, tp, tn, gn, gp) and vbn, vbp, at REF_STEPS steps a cycle
of its own period (at most 2 ps), and writes them with wrdata. Over the window from en + WARM_NS (the
ring's start, as in the DCO sweep) to the end, at least MIN_CYC periods of r0, it takes
  boost_hi_vdd  the highest n-side boosted node (gn) over the cells and codes, over VDD
  boost_lo_vdd  the lowest p-side boosted node (gp), over VDD
  boost_hi_min_vdd, boost_lo_max_vdd  the weakest cell's own peak and trough (a cell whose gate node starts
                low re-levels it slowly, see docs/failures.md); print_figures prints these two as the rows'
                boost_hi_vdd and boost_lo_vdd, since every cell's node is to be boosted
  dcell_vgs_max_v, dcell_vgd_max_v, dcell_vds_max_v  the worst |Vgs|, |Vgd|, |Vds| (V) of each FinFET of
                dcell, from its terminal nodes (the device, cell, code and time are printed on stderr)
and the same extremes over the start itself (en to en + WARM_NS) for the datasheet (stderr only).
A run that fails, a missing vector or too few ring periods raises spice.SimError.
"""
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402


def _blocks():
    # imported when used: blocks.py imports this module, so a top-level import would be circular
    import blocks
    return blocks

MIN_CYC = 4           # periods of r0 in the measuring window
CELLS = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]
# the ring node of each cell's input and output (analog/dco.sp: tap map r0=a0 r1=b1 r2=a2 r3=b3 r4=b0
# r5=a1 r6=b2 r7=a3; a0 in=r3, a1 in=r0, a2 in=r5, a3 in=r2, b0 in=r7, b1 in=r4, b2 in=r1, b3 in=r6)
RING = {"a0": ("r3", "r0"), "a1": ("r0", "r5"), "a2": ("r5", "r2"), "a3": ("r2", "r7"),
        "b0": ("r7", "r4"), "b1": ("r4", "r1"), "b2": ("r1", "r6"), "b3": ("r6", "r3")}
# dcell's FinFETs: name -> (drain, gate, source) as local names (analog/dcell.sp)
DEVICES = {"Nsp": ("out", "in", "tp"), "Nsn": ("out", "in", "tn"), "Ntp": ("tp", "gp", "vdd"),
           "Ntn": ("tn", "gn", "vss"), "Nrn1": ("gn", "gnx", "mn"), "Nrn2": ("mn", "gnv", "vbn"),
           "Nrp1": ("gp", "gpx", "mp"), "Nrp2": ("mp", "gpv", "vbp"), "Nsn2": ("gn", "gnx", "vbn"),
           "Nsp2": ("gp", "gpx", "vbp"), "Ncn": ("gn", "vdd", "vdd"), "Ncp": ("gp", "vss", "vss")}
INTERNAL = ["tp", "tn", "mn", "mp"]
# the gate nodes gn, gp are dcell ports, nets of the dco (gna0 ..): each cell's restores are gated by its
# partner's (a_k <-> b_k) and its driver's (the cell whose output is its input)
PARTNER = {"a0": "b0", "a1": "b1", "a2": "b2", "a3": "b3", "b0": "a0", "b1": "a1", "b2": "a2", "b3": "a3"}
DRIVER = {"a0": "b3", "a1": "a0", "a2": "a1", "a3": "a2", "b0": "a3", "b1": "b0", "b2": "b1", "b3": "b2"}


def node(cell, local):
    """The deck's vector for a dcell terminal; vdd and vss are the deck's supplies."""
    if local in ("in", "out"):
        return f"v({RING[cell][0 if local == 'in' else 1]})"
    if local == "vdd":
        return None
    if local == "vss":
        return None
    if local in ("vbn", "vbp"):
        return f"v({local})"
    if local in ("gn", "gp"):
        return f"v(xdco.{local}{cell})"
    if local in ("gnx", "gpx"):
        return f"v(xdco.{local[:2]}{PARTNER[cell]})"
    if local in ("gnv", "gpv"):
        return f"v(xdco.{local[:2]}{DRIVER[cell]})"
    return f"v(xdco.x{cell}.{local})"


def vectors():
    vs = ["v(r0)", "v(r4)", "v(en)", "v(vbn)", "v(vbp)"] + [f"v(r{k})" for k in (1, 2, 3, 5, 6, 7)]
    vs += [node(cl, n) for cl in CELLS for n in INTERNAL + ["gn", "gp"]]
    return vs


def deck(c, wire, cc, ff, t_ns):
    """decks/dco_band.sp with the static code (cc, ff), every dcell node saved and written."""
    blocks = _blocks()
    T = t_ns * 1e-9
    step_ps = min(2.0, T / blocks.REF_STEPS * 1e12)
    stop = blocks.TEN_NS + blocks.WARM_NS + (MIN_CYC + 1.5) * t_ns * blocks.MARGIN
    text = blocks.band_text(wire, cc, [ff], blocks.TEN_NS, blocks.WARM_NS, blocks.SEG_NS, stop, step_ps)
    vs = vectors()
    old = "wrdata ring.txt v(r0) v(r4) v(en)"
    if old not in text:
        raise spice.SimError("decks/dco_band.sp: its wrdata line changed; boost_meas.py cannot add its vectors")
    saves = "\n".join(".save " + " ".join(vs[i:i + 8]) for i in range(0, len(vs), 8))
    text = text.replace(".control", saves + "\n.control", 1)
    text = text.replace(old, old + "\nwrdata boost.txt " + " ".join(vs), 1)
    return text, step_ps


def measure_point(c, wire, cc, ff, f_ghz, tag):
    blocks = _blocks()
    text, step_ps = deck(c, wire, cc, ff, 1.0 / f_ghz)
    _, d = spice.run(c, f"boost_{tag}_c{cc:02d}_f{ff:02d}", text, ["done"])
    vs = vectors()
    t, cols = spice.read_wrdata(d / "boost.txt", len(vs))
    col = dict(zip(vs, cols))
    if any(not all(math.isfinite(x) for x in v) for v in cols):
        raise spice.SimError(f"boost run c{cc} f{ff}: a saved vector is not finite (see {d})")
    te = spice.crossings(t, col["v(en)"], c.vdd / 2)
    if not te:
        raise spice.SimError(f"boost run c{cc} f{ff}: en never rose (see {d})")
    t0 = te[0] + blocks.WARM_NS * 1e-9
    rises = [x for x in spice.crossings(t, col["v(r0)"], c.vdd / 2) if x >= t0]
    if len(rises) < MIN_CYC + 1:
        raise spice.SimError(f"boost run c{cc} f{ff}: {len(rises) - 1} r0 periods after the start, "
                             f"{MIN_CYC} needed (see {d})")
    win = [i for i, x in enumerate(t) if x >= t0]
    start = [i for i, x in enumerate(t) if te[0] <= x < t0]
    out = {}
    for part, idx in (("run", win), ("start", start)):
        r = dict(hi=(-1e9, ""), lo=(1e9, ""), hi_min=(1e9, ""), lo_max=(-1e9, ""), vgs=(0.0, ""), vgd=(0.0, ""),
                 vds=(0.0, ""))
        for cl in CELLS:
            def v(local, i):
                if local == "vdd":
                    return c.vdd
                if local == "vss":
                    return 0.0
                return col[node(cl, local)][i]
            gn = max(col[node(cl, "gn")][i] for i in idx)
            gp = min(col[node(cl, "gp")][i] for i in idx)
            if gn > r["hi"][0]:
                r["hi"] = (gn, f"x{cl}.gn")
            if gp < r["lo"][0]:
                r["lo"] = (gp, f"x{cl}.gp")
            # the weakest cell: its own highest gn and lowest gp
            if gn < r["hi_min"][0]:
                r["hi_min"] = (gn, f"x{cl}.gn")
            if gp > r["lo_max"][0]:
                r["lo_max"] = (gp, f"x{cl}.gp")
            for name, (dn, gt, sn) in DEVICES.items():
                for i in idx:
                    vd, vg, vs_ = v(dn, i), v(gt, i), v(sn, i)
                    for key, val in (("vgs", abs(vg - vs_)), ("vgd", abs(vg - vd)), ("vds", abs(vd - vs_))):
                        if val > r[key][0]:
                            r[key] = (val, f"{name} in x{cl} at {t[i] * 1e9:.3f} ns")
        out[part] = r
    out["code"] = (cc, ff, f_ghz, step_ps, (rises[-1] - rises[0]) / (len(rises) - 1))
    return out


def measure_boost(c, wire, table):
    """Boosted nodes and worst dcell device voltages at the 3.0 GHz, slowest and fastest codes of table."""
    blocks = _blocks()
    cc3, ff3 = blocks.code_near(table, 3.0)
    c_min = min(table, key=lambda k: table[k][-1])
    c_max = max(table, key=lambda k: table[k][0])
    points = [("f3g", cc3, ff3, table[cc3][2]), ("slow", c_min, 63, table[c_min][-1]),
              ("fast", c_max, 0, table[c_max][0])]
    res = [(p[0], measure_point(c, wire, p[1], p[2], p[3], p[0])) for p in points]
    best = {}
    for part in ("run", "start"):
        hi = max(((r[part]["hi"], tag) for tag, r in res), key=lambda x: x[0][0])
        lo = min(((r[part]["lo"], tag) for tag, r in res), key=lambda x: x[0][0])
        worst = {k: max(((r[part][k], tag, r["code"]) for tag, r in res), key=lambda x: x[0][0])
                 for k in ("vgs", "vgd", "vds")}
        best[part] = (hi, lo, worst)
    (hi, lo, worst) = best["run"]
    hi_min = min(((r["run"]["hi_min"], tag) for tag, r in res), key=lambda x: x[0][0])
    lo_max = max(((r["run"]["lo_max"], tag) for tag, r in res), key=lambda x: x[0][0])
    out = dict(boost_hi_vdd=hi[0][0] / c.vdd, boost_lo_vdd=lo[0][0] / c.vdd,
               boost_hi_min_vdd=hi_min[0][0] / c.vdd, boost_lo_max_vdd=lo_max[0][0] / c.vdd,
               dcell_vgs_max_v=worst["vgs"][0][0], dcell_vgd_max_v=worst["vgd"][0][0],
               dcell_vds_max_v=worst["vds"][0][0])
    for tag, r in res:
        cc, ff, f, h, T = r["code"]
        print(f"boost: {tag}: band {cc} fine {ff} ({1e-9 / T:.4f} GHz in the window, step {h:.2f} ps): "
              f"gn max {r['run']['hi'][0] / c.vdd:.3f} VDD ({r['run']['hi'][1]}), gp min "
              f"{r['run']['lo'][0] / c.vdd:.3f} VDD ({r['run']['lo'][1]})", file=sys.stderr)
    print(f"boost: the weakest cell's boost (the rows' figure): gn peaks at {hi_min[0][0] / c.vdd:.3f} VDD "
          f"({hi_min[0][1]}, code {hi_min[1]}), gp's trough at {lo_max[0][0] / c.vdd:.3f} VDD ({lo_max[0][1]}, "
          f"code {lo_max[1]})", file=sys.stderr)
    for k in ("vgs", "vgd", "vds"):
        (val, where), tag, code = worst[k]
        print(f"boost: worst |{k.capitalize()}| {val:.3f} V: {where}, code {tag} (band {code[0]}, fine {code[1]})",
              file=sys.stderr)
    (shi, slo, sworst) = best["start"]
    print(f"boost: over the start (en to en + {blocks.WARM_NS:g} ns, not in the figures): gn {shi[0][0] / c.vdd:.3f} "
          f"VDD max, gp {slo[0][0] / c.vdd:.3f} VDD min, |Vgs| {sworst['vgs'][0][0]:.3f} V, |Vgd| "
          f"{sworst['vgd'][0][0]:.3f} V, |Vds| {sworst['vds'][0][0]:.3f} V", file=sys.stderr)
    out["detail"] = {tag: {part: r[part] for part in ("run", "start")} | {"code": r["code"]} for tag, r in res}
    out["worst_device"] = {k: worst[k][0][1] for k in worst}
    return out


def print_figures(b):
    """The rows judge the weakest cell (the specification boosts each cell's node): boost_hi_vdd is the lowest
    of the cells' own gn peaks, boost_lo_vdd the highest of their gp troughs; the extremes over all cells
    are printed beside them."""
    print(f"boost_hi_vdd = {b['boost_hi_min_vdd']:.3f}")
    print(f"boost_lo_vdd = {b['boost_lo_max_vdd']:.3f}")
    print(f"boost_hi_max_vdd = {b['boost_hi_vdd']:.3f}")
    print(f"boost_lo_min_vdd = {b['boost_lo_vdd']:.3f}")
    print(f"dcell_vgs_max_v = {b['dcell_vgs_max_v']:.3f}")
    print(f"dcell_vgd_max_v = {b['dcell_vgd_max_v']:.3f}")
    print(f"dcell_vds_max_v = {b['dcell_vds_max_v']:.3f}")


if __name__ == "__main__":
    # standalone: python3 benches/boost_meas.py [--wire W] [--table FILE]; FILE is a blocks.json (its "dco"
    # entry) or a {band: [five GHz]} json; without it the DCO sweep of blocks.py runs first
    import argparse
    import json
    ap = argparse.ArgumentParser()
    ap.add_argument("--wire", type=float, default=1.0)
    ap.add_argument("--table")
    a = ap.parse_args()
    try:
        c = spice.Corner()
        if a.table:
            raw = json.loads(Path(a.table).read_text())
            raw = raw.get("dco", raw)
            table = {int(k): v for k, v in raw.items()}
        else:
            table = _blocks().measure_dco(c, a.wire)[0]
        print_figures(measure_boost(c, a.wire, table))
    except spice.SimError as e:
        print(f"boost_meas: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
