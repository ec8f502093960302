"""Crossings of the specification's ranges, outside CI (`make crossings`): each block's shortest bench at
slow and cold, fast and hot at low supply, and passives against transistors (benches/at_corner.py's
crossings), and docs/crossings.md from the figures.

    python3 benches/crossings.py [--dir build/crossings] [--only sc,fh] [--jobs 2]
"""
import argparse
import contextlib
import io
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
from at_corner import CROSSINGS, MODELS  # noqa: E402

NAMES = {"sc": "slow and cold", "fh": "fast and hot at low supply", "sp": "slow devices, passives at the low end",
         "fp": "fast devices, passives at the high end"}
WIRE = 1
F_CENTRE = 3.0                 # GHz, N = 12
F_TAP_SLOW = 2.5e9             # the TDC's span is held against a tap interval at 2.5 GHz
TRACK_FINE = (4, 59)           # band_track steps the band outside fine 4..59 (architecture, Logic)
BIN_SPREAD = 0.10              # every interior TDC bin within 10 % of the mean (architecture, tdc)
BIAS_SETTLE_NS = 100           # bias: settles in 100 ns, at most 0.5 mW (architecture, bias)
BIAS_MW = 0.5
BIAS_RUN_NS = 120
DIV_OVER = 1.1                 # the divider at 1.1 x the DCO's top frequency (architecture, div)
MORE_BANDS = 4                 # bands added at most beyond the predicted ones, where the range is not reached

BIAS_DECK = """* crossings: the bias powered up against the tail gates of the held DCO
.include MODELS
.include CELLS
.param wire={wire}
Vdd vdd 0 {{vdd}}
Vdb vddb 0 {{vdd}}
Von on 0 PWL(0 0 1n 0 1.01n {{vdd}})
Ven en 0 0
{codes}
Xbias vddb 0 on vbn vbp bias
Xdco vdd 0 en vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7 dco
.options rshunt=1e9
.nodeset v(r0)={{vdd}} v(r5)=0 v(r2)={{vdd}} v(r7)=0 v(r4)=0 v(r1)={{vdd}} v(r6)=0 v(r3)={{vdd}}
.tran 5p {stop}n 0 50p
.control
run
meas tran ib avg i(Vdb) from={m0}n to={stop}n
let pw = -ib * v(vdd)[0] * 1e3
echo bias_mw = $&pw
wrdata bias.txt v(vbn) v(vbp)
echo done = 1
.endc
.end
"""


def limits():
    """Every [[spec]] row of the locked limits and of the project's configuration, by name."""
    rows = {}
    for f in ("signoff/pipra.limits.toml", "signoff/pipra.toml"):
        for r in tomllib.loads((ROOT / f).read_text()).get("spec", []):
            rows[r["name"]] = r
    return rows


class Table:
    def __init__(self, c):
        self.c, self.rows, self.lim = c, [], limits()

    def add(self, block, figure, value, need, met, unit="", note=""):
        self.rows.append(dict(block=block, figure=figure, value=value, unit=unit, need=need, met=bool(met),
                              note=note))

    def bound(self, spec, key):
        if spec not in self.lim or key not in self.lim[spec]:
            raise spice.SimError(f"no [[spec]] {spec} with a {key} in signoff/")
        return self.lim[spec][key]

    def row_max(self, block, figure, value, spec, unit):
        m = self.bound(spec, "max")
        self.add(block, figure, value, f"≤ {m:g} {unit} (`{spec}`)", value <= m, unit)

    def row_min(self, block, figure, value, spec, unit):
        m = self.bound(spec, "min")
        self.add(block, figure, value, f"≥ {m:g} {unit} (`{spec}`)", value >= m, unit)

    def failed(self, block, what, err):
        self.add(block, what, None, "the bench runs", False, note=str(err).split(" (see ")[0][:300])
        print(f"crossings: {self.c.name}: {block}: {what} did not run: {err}", file=sys.stderr)


def dco(c, t):
    """Band 0 at fine 0 and 63 and band 31 at fine 0 and 63 at REF_STEPS a cycle; the bands predicted to
    meet the range at fine 0 and 63 at STEPS a cycle (the period nearly linear in the coarse code); the
    band holding 3.0 GHz at the five fine codes at REF_STEPS. Returns f_max (GHz)."""
    import blocks
    lo_ghz, hi_ghz = t.lim["range_low"]["max"], t.lim["range_high"]["min"]
    ends, _ = blocks.run_bands(c, WIRE, [blocks.Band(0, 1 / 5e9, 1.1 / 5e9, [0, 63], steps=blocks.REF_STEPS),
                                         blocks.Band(31, 1 / 1.8e9, 1.1 / 1.8e9, [0, 63], steps=blocks.REF_STEPS)],
                               [None], tag="ends")
    b0, b31 = ends[0][0], ends[31][0]
    f_max, f_min = b0[0], b31[-1]
    t.row_min("DCO", "f_max_ghz (band 0, fine 0)", f_max, "range_high", "GHz")
    t.row_max("DCO", "f_min_ghz (band 31, fine 63)", f_min, "range_low", "GHz")

    def pred(cc, i):
        return 1 / (1 / b0[i] + (1 / b31[i] - 1 / b0[i]) * cc / 31)
    want = [cc for cc in range(32) if pred(cc, 1) <= hi_ghz and pred(cc, 0) >= lo_ghz]
    want = list(range(max(0, min(want) - 1), min(31, max(want) + 1) + 1)) if want else [15, 16]
    table = {0: b0, 31: b31}
    cap = [None]

    def measure(ccs):
        plans = [blocks.Band(cc, 1e-9 / pred(cc, 0), 1e-9 / pred(cc, 1), [0, 63], cap_ps=cap[0])
                 for cc in ccs if cc not in table]
        got, _ = blocks.run_bands(c, WIRE, plans, cap, tag="band")
        table.update({cc: r for cc, (r, _) in got.items()})
    measure(want)

    def gap():
        """The first part of the range in no measured band (fine 0..63), or None."""
        reach = lo_ghz
        for a, b in sorted((r[-1], r[0]) for r in table.values()):
            if a > reach:
                return (reach, min(a, hi_ghz)) if reach < hi_ghz else None
            reach = max(reach, b)
        return (reach, hi_ghz) if reach < hi_ghz else None
    for _ in range(MORE_BANDS):            # a gap: measure the unmeasured band predicted nearest to it
        g = gap()
        rest = [cc for cc in range(32) if cc not in table]
        if g is None or not rest:
            break
        mid = (g[0] + g[1]) / 2
        measure([min(rest, key=lambda cc: abs((pred(cc, 0) + pred(cc, 1)) / 2 - mid))])
    g = gap()
    t.add("DCO", f"{lo_ghz:g} to {hi_ghz:g} GHz inside the bands measured ({len(table)})", 0 if g else 1,
          "every frequency in a band (1 = yes)" + (f"; gap {g[0]:.3f} to {g[1]:.3f} GHz" if g else ""), g is None)
    ccs = sorted(table)
    ov = [((table[b][0] - table[a][-1]) / (table[b][0] - table[b][-1]) * 100, a, b) for a, b in zip(ccs, ccs[1:])
          if b == a + 1 and table[b][-1] <= hi_ghz and table[a][0] >= lo_ghz]
    if ov:
        worst = min(ov)
        t.row_min("DCO", f"band_overlap_pct (bands meeting the range; least at {worst[1]}/{worst[2]})",
                  worst[0], "band_overlap", "%")
    holds = [cc for cc in ccs if table[cc][-1] <= F_CENTRE <= table[cc][0]]
    if not holds:
        t.add("DCO", f"band holding {F_CENTRE:g} GHz", None, "a band holds it", False)
        return f_max
    cc3 = min(holds, key=lambda k: abs((table[k][0] + table[k][-1]) / 2 - F_CENTRE))
    r = table[cc3]
    got, _ = blocks.run_bands(c, WIRE, [blocks.Band(cc3, 1e-9 / r[0], 1e-9 / r[-1], blocks.FINE,
                                                    steps=blocks.REF_STEPS)], [None], tag="centre")
    row = got[cc3][0]
    fine = min(range(64), key=lambda x: abs(blocks.fine_at(row, x) - F_CENTRE))
    lsb = (row[1] - row[3]) / 32 * 1e3
    mono = all(b < a for a, b in zip(row, row[1:]))
    t.add("DCO", f"fine code of {F_CENTRE:g} GHz (band {cc3}; LSB {lsb:.2f} MHz)", fine,
          f"{TRACK_FINE[0]} to {TRACK_FINE[1]}, fine monotonic", TRACK_FINE[0] <= fine <= TRACK_FINE[1] and mono)
    lat = blocks.latency(c, WIRE, {cc3: row})
    mid = [x for x in lat if x["ff"] == 32][0]
    t.row_max("DCO", f"restart_latency_ps (band {cc3}, fine 32)", mid["lat_ps"], "dco_restart_latency", "ps")
    t.row_max("DCO", f"start_phase_err_deg (band {cc3}, fine 0, 32, 63)",
              max(abs(x["diff_deg"] - 180) for x in lat), "dco_start_mode", "deg")
    return f_max


def bias(c, t):
    codes = "\n".join(f"V{p}{i} {p}{i} 0 0" for p, n in (("c", 5), ("f", 6)) for i in range(n))
    text = BIAS_DECK.format(wire=WIRE, codes=codes, stop=BIAS_RUN_NS, m0=BIAS_RUN_NS - 20)
    got, d = spice.run(c, "bias", text, ["bias_mw", "done"])
    tt, (vbn, vbp) = spice.read_wrdata(d / "bias.txt", 2)
    settle = 0.0
    for v in (vbn, vbp):
        tol = 0.01 * abs(v[-1] - v[0]) + 1e-3           # within 1 % of its swing (and 1 mV)
        out = [x for x, y in zip(tt, v) if abs(y - v[-1]) > tol]
        settle = max(settle, (out[-1] - 1e-9) * 1e9 if out else 0.0)
    t.add("bias", f"levels vbn {vbn[-1]:.3f} V, vdd - vbp {c.vdd - vbp[-1]:.3f} V; settled (ns)", settle,
          f"≤ {BIAS_SETTLE_NS} ns (architecture, bias)", settle <= BIAS_SETTLE_NS and settle < BIAS_RUN_NS - 20)
    t.add("bias", "power (mW)", got["bias_mw"], f"≤ {BIAS_MW} mW (architecture, bias)", got["bias_mw"] <= BIAS_MW)


def tdc(c, t):
    from tdc_meas import measure_tdc
    r = measure_tdc(c, WIRE)
    t.row_max("TDC", "tdc_step_ps", r["step_ps"], "tdc_step", "ps")
    t.add("TDC", "monotonic (1 = yes)", 1 if r["monotonic"] else 0, "1 (`tdc_monotonic`)", r["monotonic"])
    t.row_max("TDC", "worst bin (steps)", r["bin_max_steps"], "tdc_worst_bin", "steps")
    t.rows[-1]["note"] = "bins of codes 1 to 15: " + ", ".join(f"{b:.2f}" for b in r["bins_ps"]) + " ps"
    t.add("TDC", "largest interior bin error (share of the mean)", r["dnl_lsb"],
          f"≤ {BIN_SPREAD:g} (architecture, tdc)", r["dnl_lsb"] <= BIN_SPREAD)
    t.row_min("TDC", "tdc_span_taps", 16 * r["step_ps"] * 1e-12 / (1 / F_TAP_SLOW / 8), "tdc_span", "tap intervals")
    bad = r["hold_errors"] + r["bubbles"]
    t.add("TDC", "held-code errors and bubbles", bad, "0", bad == 0,
          note=f"{r['hold_errors']} held-code errors, {r['bubbles']} reads not a clean thermometer, "
               f"{r['unsettled_reads']} captured reads still resolving")


def divider(c, t, f_max):
    from div_meas import measure_div
    errs, detail = measure_div(c, WIRE, DIV_OVER * f_max)
    t.row_max("divider", f"wrong counts, N = 10 to 14 at {DIV_OVER * f_max:.3f} GHz", errs, "divider", "errors")
    return detail


def figures_of(fn, *args):
    """Run a bench function that prints `name = number` lines; return them."""
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        fn(*args)
    got = {}
    for ln in buf.getvalue().splitlines():
        m = spice.FIGURE.match(ln)
        if m:
            got[m.group(1)] = float(m.group(2))
    return got


def sampler(c, t):
    import review
    got = figures_of(review.sampler, c)
    if "sampler_tcq_ps" not in got or "sampler_wrong_reads" not in got:
        raise spice.SimError(f"review.sampler printed no sampler_tcq_ps or sampler_wrong_reads: {got}")
    t.row_max("sampler", "sampler_tcq_ps", got["sampler_tcq_ps"], "sampler_clk_to_q", "ps")
    t.add("sampler", "wrong reads (1 ps inputs, static reads)", got["sampler_wrong_reads"], "0",
          got["sampler_wrong_reads"] == 0)


def phsel(c, t, step_ps):
    """DR-5 at the review bench's ratios, on its deck and analysis."""
    import review
    for n in review.RATIOS:
        ntap = round(review.T_REF / n * 1e12 / 8 / step_ps * 8) / 8
        _, d, h = spice.run_at_loop_step(
            c, f"dr5_n{n}", lambda h, n=n: review.with_params(review.DECKS / "phsel_dr5.sp",
                                                              **review.sweep_params(n, h)), ["done"])
        faults, _, mono, span = review.analyse(c, n, ntap, d)
        t.row_max("phsel", f"DR-5 faults, N = {n} (step {h} ps)", faults, "dr5_one_edge_held", "faults")
        t.rows[-1]["note"] = f"decoded position monotonic: {mono}; TDC count span {span} for ntap {ntap:g}"


def one_shot(c, t):
    """DR-1 with the clock held high and low through gaps after sync's release (R-6): div_meas's own cases
    (the set the dr1 bench runs in CI)."""
    import div_meas
    cases = getattr(div_meas, "DR1_CI", None)
    if cases is None:
        raise spice.SimError("benches/div_meas.py has no gap cases (DR1_CI)")
    errs, rows, steps = div_meas.dr1(c, cases)
    bad = [r for r in rows if r["wrong"]]
    gaps = sorted({r["gap"] for r in rows})
    ns = sorted({r["N"] for r in rows})
    what = (f"wrong cases of {len(rows)} (N = {', '.join(map(str, ns))}; gaps {', '.join(f'{g:g}' for g in gaps)} ns, "
            f"clock held high and low; step {', '.join(f'{s:g}' for s in steps)} ps)")
    note = ""
    if bad:
        note = "; ".join(f"N = {r['N']} x{r['scale']} gap {r['gap']:g} ns {r['level']}: fb at edge "
                                      f"{r['edge']} (want {r['want_edge']}), read {r['read']} (want {r['want']})"
                         for r in bad)
    t.add("divider one-shot", what, errs, "0: fb after 4N edges, read right (design review, R-6)", errs == 0,
          note=note)


def one(out):
    """Every block at this crossing (run under benches/at_corner.py); the rows to out as JSON."""
    c = spice.Corner()
    dev = os.environ.get("PIPRA_DEVICES", c.name)
    # the block decks that run at the loop's step take that of the crossing's devices
    spice.LOOP_STEP_PS.setdefault(c.name, spice.LOOP_STEP_PS[dev])
    t = Table(c)
    cpu, f_max, step = {}, None, None
    parts = [("DCO", "bands, range, 3.0 GHz, restart", lambda: dco(c, t)), ("bias", "levels", lambda: bias(c, t)),
             ("TDC", "sweep", lambda: tdc(c, t)),
             ("divider", "N = 10 to 14", lambda: divider(c, t, f_max) if f_max else None),
             ("sampler", "clock-to-q", lambda: sampler(c, t)),
             ("phsel", "DR-5", lambda: phsel(c, t, step) if step else None),
             ("divider one-shot", "gaps", lambda: one_shot(c, t))]
    for block, what, fn in parts:
        i0 = len(spice.RUNS)
        try:
            if block == "divider" and not f_max:
                raise spice.SimError("no f_max at this crossing (the DCO part failed)")
            if block == "phsel" and not step:
                raise spice.SimError("no TDC step at this crossing (the TDC part failed)")
            r = fn()
            if block == "DCO":
                f_max = r
            if block == "TDC":
                step = [x for x in t.rows if x["figure"] == "tdc_step_ps"][0]["value"]
        except Exception as e:             # noqa: BLE001  (a part that cannot run is a failure of its row)
            t.failed(block, what, f"{type(e).__name__}: {e}")
        cpu[block] = sum(r["cpu_s"] for r in spice.RUNS[i0:]) / 60
        print(f"crossings: {c.name}: {block} done, {cpu[block]:.2f} CPU minutes", file=sys.stderr)
    t.add("all", "decks that stopped at the loop's step (run again at half of it)", len(spice.HALF_STEP),
          "0: every block deck runs at the loop's step", not spice.HALF_STEP)
    res = dict(crossing=c.name, devices=dev, vdd=c.vdd, temp=c.temp, kr=c.kr, kc=c.kc, rows=t.rows, cpu_min=cpu,
               half_step=list(spice.HALF_STEP), runs=len(spice.RUNS))
    Path(out).write_text(json.dumps(res, indent=1))


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def fmt(v):
    if v is None:
        return "did not run"
    if isinstance(v, bool) or (isinstance(v, (int, float)) and float(v).is_integer()):
        return f"{int(v)}"
    return f"{v:.3f}"


def tree():
    """The commit checked out and whether tracked files differ from it."""
    return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain", "--untracked-files=no"))


def write_doc(results, started, wall_min, at_start):
    commit, dirty = at_start
    end = tree()[0]
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(started))
    lines = ["# Crossings of the specification's ranges", "",
             "Each block's shortest bench at the crossings of the supply, temperature and passive ranges "
             "(architecture, How each row is measured), outside CI: `make crossings` "
             "(benches/crossings.py through benches/at_corner.py). The decks and figures are the blocks' own "
             "(blocks.py, tdc_meas.py, div_meas.py, review.py), with each crossing's header.", "",
             "| crossing | devices | vdd (V) | temp (°C) | kr = kc |", "|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['crossing']} ({NAMES.get(r['crossing'], '')}) | {r['devices']} | {r['vdd']:g} | "
                     f"{r['temp']:g} | {r['kr']:g} |")
    lines += ["", f"Run of {when} on commit {commit}" + (" with the working tree's uncommitted changes" if dirty
                                                          else "") +
              (f" (the checkout moved to {end} during the run)" if end != commit else "") +
              f"; {wall_min:.1f} minutes of wall time, at most 2 ngspice at once.", "",
              "| crossing | block | figure | value | what the block must do | met |", "|---|---|---|---|---|---|"]
    for r in results:
        for x in r["rows"]:
            lines.append(f"| {r['crossing']} | {x['block']} | {x['figure']} | {fmt(x['value'])} | {x['need']} | "
                         f"{'yes' if x['met'] else '**no**'} |")
    fails = [(r["crossing"], x) for r in results for x in r["rows"] if not x["met"]]
    lines += ["", "Not met:" if fails else "Every row is met."]
    lines += [f"- {cr}: {x['block']}: {x['figure']}: {fmt(x['value'])}, where it must be {x['need']}"
              + (f" ({x['note']})" if x.get("note") else "") for cr, x in fails]
    lines += ["", "| crossing | " + " | ".join(results[0]["cpu_min"]) + " | total CPU minutes |",
              "|---|" + "---|" * (len(results[0]["cpu_min"]) + 1)]
    for r in results:
        lines.append(f"| {r['crossing']} | " + " | ".join(f"{v:.1f}" for v in r["cpu_min"].values()) +
                     f" | {sum(r['cpu_min'].values()):.1f} |")
    half = [f"{r['crossing']}: {', '.join(r['half_step'])}" for r in results if r["half_step"]]
    if half:
        lines += ["", "Decks that stopped at the loop's step and ran at half of it: " + "; ".join(half) + "."]
    (ROOT / "docs/crossings.md").write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=str(ROOT / "build/crossings"))
    ap.add_argument("--only", default=",".join(CROSSINGS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--one", help=argparse.SUPPRESS)
    a = ap.parse_args()
    if a.one:
        one(a.one)
        return
    names = [x for x in a.only.split(",") if x]
    bad = [x for x in names if x not in CROSSINGS and x not in MODELS]
    if bad:
        raise SystemExit(f"crossings: unknown {bad}; crossings are {list(CROSSINGS)} (corners {list(MODELS)})")
    base = Path(a.dir).resolve()
    started = time.time()
    at_start = tree()

    def child(x):
        d = base / x
        res = d / "crossing.json"
        res.unlink(missing_ok=True)
        env = dict(os.environ, PIPRA_JOBS="1")
        with open(base / f"{x}.log", "w") as lf:
            p = subprocess.run([sys.executable, str(HERE / "at_corner.py"), x, str(d), "--", sys.executable,
                                str(HERE / "crossings.py"), "--one", str(res)], cwd=ROOT, env=env, stdout=lf,
                               stderr=subprocess.STDOUT)
        if p.returncode != 0 or not res.exists():
            raise SystemExit(f"crossings: {x} failed to run (see {base / f'{x}.log'})")
        return json.loads(res.read_text())
    base.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, min(2, a.jobs))) as ex:
        results = list(ex.map(child, names))
    wall = (time.time() - started) / 60
    write_doc(results, started, wall, at_start)
    fails = [(r["crossing"], x["block"], x["figure"]) for r in results for x in r["rows"] if not x["met"]]
    for f in fails:
        print(f"crossings: not met: {f[0]}: {f[1]}: {f[2]}")
    print(f"crossings_cpu_min = {sum(sum(r['cpu_min'].values()) for r in results):.1f}")
    print(f"crossings_wall_min = {wall:.1f}")
    print(f"crossings_not_met = {len(fails)}")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
