"""One step of the search on the analog top on transistors, driven by the real search_sar and pipra_core's
input register, at N = 12 (design review R-6, W-1): trial() and read_trial() serve the blocks bench's search
part; run alone (benches/at_corner.py) it finds its own codes 1 % fast and 1 % slow on transistors and prints
search_wrong_signs and each trial's figures."""
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice   # noqa: E402
import loop    # noqa: E402
from blocks import CDIVIN  # noqa: E402

N = 12
F_OUT = N * loop.F_REF
OFFSET = 0.01             # trial offset from N * f_ref
TOL = 0.0025              # a trial code's own offset must be within this of OFFSET
REF0_NS = 1.0             # first reference edge; edges every 4 ns
R_EDGE = 4                # the restart R (benches/cosim/search_top.v)
REFS = 4                  # the sample at R + 4
RTL = ("search_sar", "pipra_core", "pd_decode", "lf", "lock_det")
DECK = HERE / "decks" / "search_step.sp"
COLS = ("ref", "ref2", "sync", "en", "r0", "fb", "elq", "done", "kept", "hb")


def trial_code(c, h, pre, sign):
    """The fine code in the band of 3.0 GHz whose frequency is sign * OFFSET from N * f_ref, at the loop's
    step (code up = slower), measured; one correction by the band's KDCO."""
    code = round(pre["fine"] - sign * OFFSET * F_OUT / pre["kdco"])
    seen = {}
    for _ in range(2):
        if not 0 <= code <= 63:
            raise spice.SimError(f"trial {sign * OFFSET:+.0%}: fine {code} outside the band {pre['coarse']}")
        seen[code] = loop.dco_freq(c, h, pre["coarse"], code) / F_OUT - 1
        miss = seen[code] - sign * OFFSET
        if abs(miss) <= TOL:
            return code, seen[code]
        code = code + round(miss * F_OUT / pre["kdco"])
        if code in seen:
            break
    raise spice.SimError(f"trial {sign * OFFSET:+.0%}: no fine code within {TOL:.2%} of it in band "
                         f"{pre['coarse']}: {seen}")


def build(d, coarse, fine):
    d.mkdir(parents=True, exist_ok=True)
    (d / "search_top.v").write_text((HERE / "cosim" / "search_top.v").read_text())
    rtl = [str(spice.ROOT / "rtl" / f"{m}.sv") for m in RTL]
    cmd = ["ngspice", "vlnggen", "--", "-sv", "-Wno-fatal", f"-GCOARSE={coarse}", f"-GFINE={fine}",
           f"-GNSEL={N - 10}", "search_top.v", *rtl]
    p = subprocess.run(cmd, cwd=d, capture_output=True, text=True)
    (d / "vlnggen.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not (d / "search_top.so").exists():
        raise spice.SimError(f"cosim build failed (see {d / 'vlnggen.log'})")


def trial(c, h, name, coarse, fine, wire=1):
    d = c.dir / name
    build(d, coarse, fine)
    tstop = REF0_NS + 4 * (R_EDGE + REFS + 1) + 3.0            # past the decision edge, ckr edge 10

    def text(h_ps):
        return spice.set_params(DECK.read_text(), wire=wire, hstep=f"{h_ps}p", tstop=f"{tstop}n", cdivin=CDIVIN,
                                vlo=f"{0.45 * c.vdd:.4f}", vhi=f"{0.55 * c.vdd:.4f}", tref0=f"{REF0_NS}n")
    try:
        _, d = spice.run(c, name, text(h), ["done"])
        return dict(read_trial(c, d), step_ps=h)
    except spice.SimError as e:
        if "timestep too small" not in str(e).lower():
            raise
        # said here and failed at the end: the top did not run at the loop's step
        print(f"{name}: stopped at the loop's step {h} ps ({e}); run again at {h / 2} ps", file=sys.stderr)
    build(c.dir / f"{name}_h2", coarse, fine)
    _, d = spice.run(c, f"{name}_h2", text(h / 2), ["done"])
    return dict(read_trial(c, d), step_ps=h / 2)


def read_trial(c, d):
    t, cols = spice.read_wrdata(d / "step.txt", len(COLS))
    w = dict(zip(COLS, cols))
    half = c.vdd / 2

    def up(k, after=0.0):
        return [x for x in spice.crossings(t, w[k], half) if x > after]

    def down(k, after=0.0):
        return [x for x in spice.crossings(t, w[k], half, rising=False) if x > after]

    def at(k, x):
        return 1 if w[k][min(range(len(t)), key=lambda i: abs(t[i] - x))] > half else 0

    ref = up("ref")
    t_sync = down("sync", 5e-9)
    t_en = up("en", 5e-9)
    if len(t_sync) != 1 or len(t_en) != 1:
        raise spice.SimError(f"{d}: sync fell {len(t_sync)} and en rose {len(t_en)} times in the step, not once")
    t_sync, t_en = t_sync[0], t_en[0]
    later = [x for x in ref if x > t_en]
    if len(later) < REFS + 1:
        raise spice.SimError(f"{d}: fewer than {REFS + 1} reference edges after en")
    t_r, t_r4 = later[0], later[REFS]
    t_s = min(up("ref2"), key=lambda x: abs(x - t_r4))            # the sampler's clock edge
    want_r = (REF0_NS + 4 * R_EDGE) * 1e-9
    if abs(t_r - want_r) > 0.2e-9:
        raise spice.SimError(f"{d}: restart edge at {t_r * 1e9:.3f} ns, not reference edge {R_EDGE}")
    start = down("r0", t_en)
    if not start:
        raise spice.SimError(f"{d}: the ring did not restart")
    t_start = start[0]
    r0 = up("r0", t_sync)
    fb = up("fb", t_sync)
    t_fb = fb[0] if fb else None
    n_fb = len([x for x in r0 if t_fb is not None and x < t_fb]) if t_fb else None
    win = [x for x in r0 if t_r + 1e-9 <= x <= t_r4]
    if len(win) < 10:
        raise spice.SimError(f"{d}: {len(win)} ring edges in the step's window")
    f = (len(win) - 1) / (win[-1] - win[0])
    t_done = up("done", t_r4)
    if not t_done:
        raise spice.SimError(f"{d}: no decision (done did not rise)")
    kept = at("kept", t_done[0] + 0.3e-9)
    log = (d / "run.log").read_text(errors="replace")
    lines = {int(m.group(1)): m.group(2) for m in re.finditer(r"LOGIC (\d+) (.*)", log)}
    rd = re.search(r"rd_elq (\d)", lines.get(R_EDGE + REFS + 1, ""))
    if rd is None or int(rd.group(1)) != kept:
        raise spice.SimError(f"{d}: the decision {kept} is not the registered sample of R + {REFS} "
                             f"({lines.get(R_EDGE + REFS + 1)})")
    gap = [i for i, x in enumerate(t) if t_sync <= x <= t_start]
    return dict(kept=kept, f=f, hb_min=min(w["hb"][i] for i in gap), fb_max=max(w["fb"][i] for i in gap),
                t_release_to_restart=t_start - t_sync, t_release_to_fb=(t_fb - t_sync) if t_fb else None,
                fb_edges=n_fb, fb_lead=(t_s - t_fb) if t_fb else None, t_sample_from_restart=t_s - t_start)


def main():
    c = spice.Corner()
    h = spice.loop_step_ps(c)
    pre = loop.presets(c, h)
    print(f"step_ps = {h}")
    print(f"search_band = {pre['coarse']}")
    print(f"search_fine_3ghz = {pre['fine']:.3f}")
    print(f"kdco_mhz_per_lsb = {pre['kdco'] / 1e6:.4f}")
    trials = {}
    for name, sign in (("fast", 1), ("slow", -1)):
        trials[name] = dict(sign=sign, code=trial_code(c, h, pre, sign))
    with ThreadPoolExecutor(max_workers=min(2, max(1, int(os.environ.get("PIPRA_JOBS", "1"))))) as ex:
        futs = {k: ex.submit(trial, c, h, f"trial_{k}", pre["coarse"], v["code"][0]) for k, v in trials.items()}
        got = {k: fu.result() for k, fu in futs.items()}
    wrong = 0
    for k, v in trials.items():
        r = got[k]
        want = 1 if v["sign"] > 0 else 0
        wrong += int(r["kept"] != want)
        print(f"search_{k}_fine = {v['code'][0]}")
        print(f"search_{k}_offset_pct = {100 * v['code'][1]:.3f}")
        print(f"search_{k}_step_offset_pct = {100 * (r['f'] / F_OUT - 1):.3f}")
        print(f"search_{k}_step_ps = {r['step_ps']}")
        print(f"search_{k}_kept = {r['kept']}")
        print(f"search_{k}_release_to_restart_ns = {r['t_release_to_restart'] * 1e9:.3f}")
        # the one-shot's output latch node (fb's complement) and fb between sync's release and the restart
        print(f"search_{k}_gap_hb_min_v = {r['hb_min']:.3f}")
        print(f"search_{k}_gap_fb_max_v = {r['fb_max']:.3f}")
        if r["t_release_to_fb"] is None:
            print(f"search {k}: fb did not rise in the step", file=sys.stderr)
        else:
            print(f"search_{k}_release_to_fb_ns = {r['t_release_to_fb'] * 1e9:.3f}")
            print(f"search_{k}_fb_edges = {r['fb_edges']}")
            print(f"search_{k}_fb_lead_ps = {r['fb_lead'] * 1e12:.1f}")
        print(f"search_{k}_restart_to_sample_ns = {r['t_sample_from_restart'] * 1e9:.3f}")
    print(f"search_wrong_signs = {wrong}")
    a, b = got["fast"], got["slow"]
    if wrong == 0 and a["fb_lead"] != b["fb_lead"]:
        # where fb would rise on the sampler's clock edge, linear in the step's own frequency between the trials
        fa, fb_ = a["f"] / F_OUT - 1, b["f"] / F_OUT - 1
        x = fb_ + (fa - fb_) * (0 - b["fb_lead"]) / (a["fb_lead"] - b["fb_lead"])
        print(f"search_threshold_pct = {100 * x:.3f}")
    me, ch = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime
    for r in spice.RUNS:
        print(f"search run {r['name']}: {r['cpu_s']:.1f} s CPU", file=sys.stderr)
    print(f"search_cpu_min = {cpu / 60:.2f}")
    if any(r["step_ps"] != h for r in got.values()):
        raise spice.SimError(f"a trial deck stopped at the loop's step {h} ps (see above)")


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"search: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
