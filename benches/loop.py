"""Command bench `loop`: the whole transistor loop with the real RTL through d_cosim at 3.0 GHz (N = 12), one
run a corner, and the block models from its state at the step (README, the loop bench). `--half-step` runs
the whole bench at half the corner's step, for P-4's record (not in CI)."""
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice   # noqa: E402
import model_run  # noqa: E402
from div_meas import oneshot_delay_ps  # noqa: E402
from tdc_meas import measure_tdc  # noqa: E402
from det_meas import measure_detector  # noqa: E402
from blocks import CDIVIN  # noqa: E402  (the divider's clock-input capacitance, as analog/top.sp's dummies)
from model import coeffs  # noqa: E402

F_REF = 250e6
N = 12
F_OUT = N * F_REF
T_OUT = 1 / F_OUT
T0_NS = 1.0               # first reference edge (ns); edges every 4 ns
RESET_CYCLES = 4          # ckr edges 0..3 in reset; edge 4 loads the preset and raises en
START_EDGE = 4            # the reference edge that retimes en: the DCO's start (benches/cosim/loop_top.v)
TRACK = 64                # tracking cycles: reference edges START_EDGE + 1 .. START_EDGE + TRACK
# the reading of reference edge k and its decoded e are in the LOGIC line of ckr edge k + 1, with the fine code
# set at that edge, which answers reference edge k - 1 (loop_top.v)
WINDOW = 40               # the last cycles judged
STEP_FRAC = 1 / 16        # reference phase step at the first tracking cycle, in DCO periods
START_RUN_NS = 16.0       # the start run goes on this long past the first tracking edge
SETTLE_NS = 12.0          # the DCO's period at the start code is taken from this long after the start edge on: at
                          # ff the code lines (through rsrc) settle about 8 ns after the start, moving it 3500 ppm
# The loop deck's maximum step at each corner (trap): the largest at which the whole deck converges; the
# run repeated at half the step (P-4, recorded in docs/failures.md; not run in CI)
STEP_PS = spice.LOOP_STEP_PS
DECKS = HERE / "decks"
LOOP_RTL = ("pipra_core", "pd_decode", "lf", "lock_det")   # the loop datapath that loop_top.v wraps


def dco_freq(c, h_ps, cc, ff):
    text = spice.set_params((DECKS / "loop_dco.sp").read_text(), hstep=f"{h_ps}p", cc=cc, ff=ff, cdivin=CDIVIN)
    got, _ = spice.run(c, f"dco_c{cc:02d}_f{ff:02d}", text, ["f_ghz", "done"])
    return got["f_ghz"] * 1e9


def presets(c, h_ps):
    """Binary search of the band whose fine code 32 is nearest 3.0 GHz (code up = slower), then KDCO
    from fine 16 and 48 in it, and the fine code of 3.0 GHz by interpolation."""
    lo, hi, seen = 0, 31, {}
    while lo <= hi:
        mid = (lo + hi) // 2
        seen[mid] = dco_freq(c, h_ps, mid, 32)
        if seen[mid] > F_OUT:
            lo = mid + 1
        else:
            hi = mid - 1
    cc = min(seen, key=lambda k: abs(seen[k] - F_OUT))
    f16, f48 = dco_freq(c, h_ps, cc, 16), dco_freq(c, h_ps, cc, 48)
    f32 = seen[cc]
    f0, f63 = dco_freq(c, h_ps, cc, 0), dco_freq(c, h_ps, cc, 63)   # the band's ends, for the model's table
    kdco = (f16 - f48) / 32                     # Hz per fine LSB, positive: code up = slower
    if kdco <= 0:
        raise spice.SimError(f"fine code not monotonic in band {cc}: {f16:.4g} {f32:.4g} {f48:.4g} Hz")
    fine = 32 + (f32 - F_OUT) / kdco
    if not 4 <= fine <= 59:
        raise spice.SimError(f"3.0 GHz at fine {fine:.2f} in band {cc}: outside the tracking range")
    return dict(coarse=cc, fine=fine, kdco=kdco, f0=f0, f16=f16, f32=f32, f48=f48, f63=f63, search=seen)


def build_cosim(d, params):
    d.mkdir(parents=True, exist_ok=True)
    rtl = [str(HERE.parent / "rtl" / f"{m}.sv") for m in LOOP_RTL]
    (d / "loop_top.v").write_text((HERE / "cosim" / "loop_top.v").read_text())
    g = [f"-G{k}={v}" for k, v in params.items()]
    cmd = ["ngspice", "vlnggen", "--", "-sv", "-Wno-fatal", *g, "loop_top.v", *rtl]
    p = subprocess.run(cmd, cwd=d, capture_output=True, text=True)
    (d / "vlnggen.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not (d / "loop_top.so").exists():
        raise spice.SimError(f"cosim build failed (see {d / 'vlnggen.log'})")


def ref_edges(shift_s, last_edge):
    """Reference rising-edge times (s): natural up to the start edge, then shifted by shift_s."""
    return [T0_NS * 1e-9 + 4e-9 * k + (shift_s if k > START_EDGE else 0.0) for k in range(last_edge + 1)]


def reference_line(c, edges, h_ps):
    """PWL of the reference source, through rsrc to its pin: 20 ps edges, high 1.98 ns from each rising
    edge's start. A second PWL, into a resistor alone, puts breakpoints every half step for 12 steps from
    each rising edge's start, where the samplers decide (as decks/phsel_dr5.sp does)."""
    pts, win = ["0 0"], ["0 0"]
    for t in edges:
        a = t - 10e-12                           # 50 % point at t
        pts += [f"{a * 1e9:.6f}n 0", f"{(a + 20e-12) * 1e9:.6f}n {c.vdd}",
                f"{(a + 2.0e-9) * 1e9:.6f}n {c.vdd}", f"{(a + 2.02e-9) * 1e9:.6f}n 0"]
        win += [f"{(a + k * h_ps / 2 * 1e-12) * 1e9:.6f}n {k % 2}" for k in range(25)]
    return ("Vref refi 0 PWL(" + " ".join(pts) + ")\nRref refi ref {rsrc}\n"
            "Vbk bk 0 PWL(" + " ".join(win) + ")\nRbk bk 0 1k")


def loop_deck(c, h_ps, edges, stop_s):
    text = (DECKS / "loop.sp").read_text()
    text = spice.set_params(text, hstep=f"{h_ps}p", tstop=f"{stop_s * 1e9:.4f}n", cdivin=CDIVIN,
                      vlo=f"{0.45 * c.vdd:.4f}", vhi=f"{0.55 * c.vdd:.4f}")
    if text.count("\nREFERENCE\n") != 1:
        raise spice.SimError("loop deck has no REFERENCE line")
    return text.replace("\nREFERENCE\n", "\n" + reference_line(c, edges, h_ps) + "\n")


def run_loop(c, name, h_ps, params, edges, stop_s):
    d = c.dir / name
    build_cosim(d, params)
    t0 = time.time()
    _, d = spice.run(c, name, loop_deck(c, h_ps, edges, stop_s), ["done"])
    wall = time.time() - t0
    log = (d / "run.log").read_text(errors="replace")
    m = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    cpu = float(m.group(1)) if m else wall
    logic = {}
    for m in re.finditer(r"LOGIC (\d+) \d+ ([01]{8}) (\d+) (-?\d+) (\d+) (\d+) ([01]) ([01]) ([01]) ([01])\s", log):
        logic[int(m.group(1))] = dict(sec=m.group(2), tcount=int(m.group(3)), e=int(m.group(4)) / 8,
                                      fine=int(m.group(5)), coarse=int(m.group(6)), locked=int(m.group(7)),
                                      lol=int(m.group(8)), rst_n=int(m.group(9)), elq=int(m.group(10)))
    t, cols = spice.read_wrdata(d / "loop.txt", 8)
    fbits = [1 if col[-1] > c.vdd / 2 else 0 for col in cols[2:]]
    return dict(dir=d, cpu=cpu, wall=wall, logic=logic, t=t, ref=spice.crossings(t, cols[0], c.vdd / 2),
                p0=spice.crossings(t, cols[1], c.vdd / 2), fine_end=sum(b << i for i, b in enumerate(fbits)))


def sigma_delta_start(u):
    """Fine codes that rtl/lf.sv sets at ckr edges 4 and 5, both in preset (u = the preset, the sigma-delta
    accumulator cleared by reset): floor(u), then floor(u) plus the carry of twice its fraction."""
    q = math.floor(u * 1024) / 1024                          # u as the RTL holds it (Q6.10)
    return math.floor(q), math.floor(q) + (1 if 2 * (q - math.floor(q)) >= 1 else 0)


def start_run(c, h_ps, params, kdco):
    """The DCO's start in the loop deck: the reference stops after the start edge (its falling edge gives
    ckr edge 5, still in preset), so the code holds from then on and the DCO runs free. Measures the code in
    force and the DCO's frequency there (from SETTLE_NS after the start edge to the run's end), and
    the tap-0 pin edge nearest the first tracking edge. Returns the preset of exactly 3.0 GHz in the loop
    deck and that tap-0 edge moved to it: the codes of ckr edges 4 and 5 (each held about half the 4 ns from
    the start to the first tracking edge) change by the sigma-delta of the new preset, each LSB moving the
    edge by KDCO/f of the periods it is held."""
    t_start = T0_NS * 1e-9 + 4e-9 * START_EDGE
    t_track = t_start + 4e-9
    stop = t_track + START_RUN_NS * 1e-9
    r = run_loop(c, "start", h_ps, params, ref_edges(0.0, START_EDGE), stop)
    early = [x for x in r["p0"] if t_start + 2.4e-9 < x < t_track]
    late = [x for x in r["p0"] if x > t_start + SETTLE_NS * 1e-9]
    if len(early) < 4 or len(late) < 10:
        raise spice.SimError(f"start: the DCO did not start (see {r['dir']})")
    f = (len(late) - 1) / (late[-1] - late[0])
    f_early = (len(early) - 1) / (early[-1] - early[0])
    near = min(r["p0"], key=lambda x: abs(x - t_track))
    u0 = params["UPRESET"] / 256
    c4, c5 = sigma_delta_start(u0)
    if r["fine_end"] != c5:
        raise spice.SimError(f"start: code in force {r['fine_end']}, the RTL's sigma-delta gives {c5}")
    fine = c5 + (f - F_OUT) / kdco                            # the code of exactly 3.0 GHz in the loop deck
    if not 4 <= fine <= 59:
        raise spice.SimError(f"start run: 3.0 GHz at fine {fine:.2f}: outside the tracking range")
    p2 = dict(params, UPRESET=round(fine * 256))
    n4, n5 = sigma_delta_start(p2["UPRESET"] / 256)
    half = 2e-9 * F_OUT                                       # DCO periods each start code is held
    moved = near + half * (1 / F_OUT) * kdco / F_OUT * ((n4 - c4) + (n5 - c5))
    first = [x for x in r["p0"] if x > t_start]
    return fine, p2, dict(code=c5, f=f, f_early=f_early, t_near=near, t_near_moved=moved, dir=str(r["dir"]),
                          cpu=r["cpu"], first_edge_s=first[0] - t_start)


def analyse(c, r, shift_s):
    """Window figures from the main run."""
    ks = list(range(START_EDGE + 1, START_EDGE + TRACK + 1))
    track = [T0_NS * 1e-9 + 4e-9 * k + shift_s for k in ks]
    tr = []                                          # the measured reference pin edges of the tracking cycles
    for x in track:
        m = [y for y in r["ref"] if abs(y - x) < 50e-12]
        if len(m) != 1:
            raise spice.SimError(f"reference edge at {x * 1e9:.3f} ns not found once in the run")
        tr.append(m[0])
    dec = []
    for k in ks:
        if k + 1 not in r["logic"]:
            raise spice.SimError(f"no LOGIC line for reference edge {k} (see {r['dir']})")
        dec.append(r["logic"][k + 1])
    phase = []
    for x in tr:
        near = min(r["p0"], key=lambda y: abs(y - x))
        phase.append((x - near) * 1e12)              # > 0: the reference later than tap 0, the DCO leads
    win = range(TRACK - WINDOW, TRACK)
    locked = int(all(dec[i]["locked"] == 1 for i in win) and all(abs(dec[i]["e"]) <= 2 for i in win))
    lock_cycle = -1
    for i in range(TRACK):
        if all(dec[j]["locked"] == 1 for j in range(i, TRACK)):
            lock_cycle = i + 1
            break
    # TIE of p0 over the window: its rising edges in the window's 40 reference cycles, from half a DCO period
    # before the window's first reference edge to half a period before the edge after its last
    edges = [x for x in r["p0"] if tr[TRACK - WINDOW] - T_OUT / 2 <= x < tr[-1] + 4e-9 - T_OUT / 2]
    n = len(edges)
    if n != WINDOW * N:
        raise spice.SimError(f"{n} p0 edges in the window's {WINDOW} reference cycles, not {WINDOW * N}")
    idx = list(range(n))
    mi, me = sum(idx) / n, sum(edges) / n
    slope = sum((i - mi) * (e - me) for i, e in zip(idx, edges)) / sum((i - mi) ** 2 for i in idx)
    tie = [e - (me + slope * (i - mi)) for i, e in zip(idx, edges)]
    dj = (max(tie) - min(tie)) * 1e12
    spe = abs(sum(phase[i] for i in win) / WINDOW)
    return dict(locked=locked, lock_cycle=lock_cycle, dj=dj, spe=spe, period_ps=slope * 1e12,
                spe_signed=sum(phase[i] for i in win) / WINDOW, phase=phase,
                e=[x["e"] for x in dec], fine=[x["fine"] for x in dec], flag=[x["locked"] for x in dec],
                lol=[x["lol"] for x in dec], sec=[x["sec"] for x in dec], tcount=[x["tcount"] for x in dec],
                elq=[x["elq"] for x in dec],
                elq_changes=sum(dec[i]["elq"] != dec[i - 1]["elq"] for i in range(TRACK - WINDOW + 1, TRACK)))


def s1_error(p_t, p_m):
    """The second review's S-1 measure of the model against the transistors on the pin phase from the step:
    each response taken from its own settled value (the mean of its last 16 cycles: a static offset is not
    part of the step response); the RMS of their difference over the cycles until the model has settled within
    10 % of its own step (for good), over the RMS of the model's own remaining error over those cycles. In %."""
    ft, fm = sum(p_t[-16:]) / 16, sum(p_m[-16:]) / 16
    rt = [x - ft for x in p_t]
    rm = [x - fm for x in p_m]
    tol = 0.1 * abs(rm[0])
    n_s = len(rm)
    while n_s > 1 and abs(rm[n_s - 1]) <= tol:
        n_s -= 1
    num = math.sqrt(sum((a - b) ** 2 for a, b in zip(rm[:n_s], rt[:n_s])) / n_s)
    den = math.sqrt(sum(a * a for a in rm[:n_s]) / n_s)
    return 100 * num / den, n_s


def fitted_bandwidth(p, kp, ki, g):
    """The closed-loop bandwidth (Hz) of model/coeffs.py's loop whose gain, scaled by a, best fits the step
    response p (pin phase from the step, taken from its settled value and over its first value): least squares
    over a; returns (bandwidth, a)."""
    import numpy as np
    from scipy import optimize
    f = sum(p[-16:]) / 16
    y = np.array([x - f for x in p]) / (p[0] - f)

    def cost(la):
        th = coeffs.simulate(kp, ki, g * math.exp(la), np.ones(len(y)))
        return float(np.sum((1 - th - y) ** 2))
    r = optimize.minimize_scalar(cost, bounds=(math.log(0.2), math.log(5)), method="bounded")
    a = math.exp(r.x)
    _, hz = coeffs.loop(kp, ki, g * a)
    return coeffs.bandwidth_hz(hz), a


def model_step(c, pre, tdc, det, st, state):
    """P-2: the block models with the real logic (benches/model_run.py, mode loop), fitted to this bench's
    own measurements (the band of the run at fine 0, 16, 32, 48, 63 at the loop's step, the TDC's code
    edges, the detector's decision delay fitted around lock at the loop's step, fb's measured delay), run from
    this run's state at the step."""
    params = dict(f_ref=F_REF, dco_band={pre["coarse"]: [pre["f0"], pre["f16"], pre["f32"], pre["f48"], pre["f63"]]},
                  partial_bands=True,
                  # the start run's first tap-0 pin edge after the start edge; the loop mode places the
                  # reference on the model's own tap-0 edge, so the start's latency does not enter the run
                  dco_latency=st["first_edge_s"],
                  # nor its slip: the reference follows the model's own phase from the start on
                  dco_slip=0.0,
                  tdc_edge=[x * 1e-12 for x in tdc["edges_ps"]], tdc_step=tdc["mean_step_ps"] * 1e-12,
                  det_delta=det["delta_s"], det_sector=det["sector_s"],
                  div_delay=oneshot_delay_ps(c) * 1e-12, dco_df=0.0)
    model_run.write_params(c.dir / "model_params.txt", params, all_bands=False)
    binary = model_run.build(c.dir / "model")
    return model_run.run_loop(binary, params, state, cycles=TRACK, n=N, coarse=pre["coarse"])


def main():
    c = spice.Corner()
    if c.name not in STEP_PS:
        raise spice.SimError(f"no loop step chosen for corner {c.name}")
    h = STEP_PS[c.name]
    if "--half-step" in sys.argv[1:]:
        # P-4's record (docs/failures.md, not run in CI): the whole bench, presets included, at h/2
        h = h / 2
    wall0 = time.time()
    tdc = measure_tdc(c, 1)
    step = tdc["mean_step_ps"] * 1e-12      # the mean bin: the detector's gain with even bins
    pre = presets(c, h)
    des = coeffs.design(pre["kdco"], step, f_out=F_OUT, f_ref=F_REF)
    ntap_q3 = round(T_OUT / 8 / step * 8)
    params = dict(KP=des.kp_code, KI=des.ki_code, COARSE=pre["coarse"], UPRESET=round(pre["fine"] * 256),
                  NTAP=ntap_q3, NSEL=N - 10)
    print(f"step_ps = {h}")
    print(f"tdc_step_ps = {tdc['step_ps']:.3f}")
    print(f"tdc_mean_step_ps = {tdc['mean_step_ps']:.3f}")
    print(f"kdco_mhz_per_lsb = {pre['kdco'] / 1e6:.4f}")
    print(f"preset_coarse = {pre['coarse']}")
    print(f"preset_fine_dco = {pre['fine']:.3f}")
    print(f"kp = {des.kp_q:.5f}")
    print(f"ki = {des.ki_q:.6f}")
    print(f"model_bw_mhz = {des.bw_hz / 1e6:.3f}")
    print(f"model_pm_deg = {des.pm_deg:.2f}")
    print(f"ntap = {ntap_q3 / 8:.3f}")
    cpu0 = spice.cpu_s()
    # the detector at the loop's step (half of it where the deck stalls there), or at h/2 with --half-step
    det = measure_detector(c, tdc, None if h == STEP_PS[c.name] else h)
    print(f"det_delta_ps = {det['delta_s'] * 1e12:.3f}")
    print(f"det_delta_steps = {det['delta_steps']:.3f}")
    print(f"det_sector_ps = {det['sector_s'] * 1e12:.3f}")
    print(f"det_zero_ps = {det['zero_ps']:.3f}")
    print(f"det_mismatch = {det['mismatch']}")
    print(f"det_cpu_min = {(spice.cpu_s() - cpu0) / 60:.2f}")
    fine, params, st = start_run(c, h, params, pre["kdco"])
    print(f"preset_fine = {fine:.3f}")
    print(f"start_code = {st['code']}")
    print(f"start_freq_offset_ppm = {(st['f'] / F_OUT - 1) * 1e6:.1f}")
    print(f"start_early_offset_ppm = {(st['f_early'] / F_OUT - 1) * 1e6:.1f}")
    t_track = T0_NS * 1e-9 + 4e-9 * (START_EDGE + 1)
    # the first tracking reference edge on the tap-0 edge, plus the T/16 step (the DCO then leads)
    shift = (st["t_near_moved"] - t_track) + STEP_FRAC * T_OUT
    print(f"start_offset_ps = {(st['t_near_moved'] - t_track) * 1e12:.2f}")
    # the reference's last edge (START_EDGE + TRACK + 1) is the falling ckr edge that logs the last decision
    last = START_EDGE + TRACK + 1
    stop = T0_NS * 1e-9 + 4e-9 * last + shift + 0.3e-9
    r = run_loop(c, "main", h, params, ref_edges(shift, last), stop)
    a = analyse(c, r, shift)
    sim_ns = stop * 1e9
    print(f"locked = {a['locked']}")
    print(f"lock_cycle = {a['lock_cycle']}")
    print(f"dj_pp_ps = {a['dj']:.3f}")
    print(f"spe_ps = {a['spe']:.3f}")
    print(f"spe_signed_ps = {a['spe_signed']:.3f}")
    print(f"period_ps = {a['period_ps']:.4f}")
    # lock_det's frequency check: the fb sample must stand still at N*f_ref (docs/logic.md)
    print(f"fb_sample_changes = {a['elq_changes']}")
    print(f"first_phase_ps = {a['phase'][0]:.2f}")
    print(f"sim_rate_ms_per_ns = {r['cpu'] * 1e3 / sim_ns:.1f}")
    print(f"main_cpu_min = {r['cpu'] / 60:.1f}")
    print(f"bench_wall_min = {(time.time() - wall0) / 60:.1f}")
    for k in range(TRACK):
        print(f"loop cycle {k + 1}: phase {a['phase'][k]:7.2f} ps e {a['e'][k]:6.3f} fine {a['fine'][k]:2d} "
              f"locked {a['flag'][k]} sec {a['sec'][k]} t {a['tcount'][k]} fb {a['elq'][k]}", file=sys.stderr)
    state = dict(corner=c.name, n=N, coarse=pre["coarse"], step_ps=h, first_phase_reading_steps=a["e"][0],
                 integrator_code_lsb=params["UPRESET"] / 256, dco_fine_for_3ghz=fine,
                 freq_offset_ppm=(pre["kdco"] * (params["UPRESET"] / 256 - fine)) / F_OUT * -1e6,
                 start_code=st["code"], start_code_offset_ppm=(st["f"] / F_OUT - 1) * 1e6,
                 kdco_hz_per_lsb=pre["kdco"],
                 tdc_step_ps=tdc["mean_step_ps"], kp=des.kp_q, ki=des.ki_q, g=des.g, ntap=ntap_q3 / 8,
                 step_frac_of_period=STEP_FRAC)
    (c.dir / "loop_step.json").write_text(json.dumps(dict(
        about="pin phase t_ref - t_p0 (ps) at each tracking reference edge from the T/16 step on, and the run's "
              "state at the step, for the model comparison (step_err_pct)",
        state=state, pin_phase_ps=a["phase"], e_steps=a["e"], fine=a["fine"], locked=a["flag"]), indent=1))
    # P-2: the model from this run's state at the step, compared by S-1's measure on the pin phase
    m = model_step(c, pre, tdc, det, st, state)
    err, n_s = s1_error(a["phase"], m["pin_phase_ps"])
    bw_t, a_t = fitted_bandwidth(a["phase"], des.kp_q, des.ki_q, des.g)
    bw_m, a_m = fitted_bandwidth(m["pin_phase_ps"], des.kp_q, des.ki_q, des.g)
    print(f"step_err_pct = {err:.2f}")
    print(f"step_err_cycles = {n_s}")
    print(f"step_bw_transistor_mhz = {bw_t / 1e6:.3f}")
    print(f"step_bw_model_mhz = {bw_m / 1e6:.3f}")
    print(f"model_first_reading_matched = {1 if m['reading_matched'] else 0}")
    for k in range(TRACK):
        print(f"model cycle {k + 1}: phase {m['pin_phase_ps'][k]:7.2f} ps (transistors {a['phase'][k]:7.2f}) "
              f"e {m['e_steps'][k]:6.3f} fine {m['fine'][k]:2d}", file=sys.stderr)
    (c.dir / "loop.json").write_text(json.dumps(dict(
        presets=pre, coeffs=vars(des), params=params, tdc=tdc, det=det, start=st,
        result={k: v for k, v in a.items()},
        model=dict(pin_phase_ps=m["pin_phase_ps"], e_steps=m["e_steps"], fine=m["fine"], phase_ps=m["phase_ps"],
                   step_err_pct=err, step_err_cycles=n_s, bw_transistor_hz=bw_t, bw_model_hz=bw_m,
                   gain_scale_transistor=a_t, gain_scale_model=a_m)), indent=1, default=str))
    print(f"bench_wall_min_total = {(time.time() - wall0) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"loop: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
    except model_run.ModelError as e:
        print(f"loop: model run failed: {e}", file=sys.stderr)
        sys.exit(1)
