"""Command bench `loop`: the whole transistor loop with the real RTL through d_cosim, at 3.0 GHz (N = 12).

1. Measures what the loop and the model comparison need, on transistors at this corner: the DCO band
   holding 3.0 GHz at mid fine code and its gain KDCO there, and the TDC step.
2. Derives Kp and Ki from them with model/coeffs.py (bandwidth 12.5 MHz, phase margin 60 deg) and the
   preset codes (band, and the integrator at the fine code of 3.0 GHz), and NTAP = T/8 over the step (the
   NTAP calibration is not built yet, so the bench hands the logic the measured value).
3. Compiles analog-facing wrapper benches/cosim/loop_top.v around rtl/pipra_core.sv with Verilator
   (`ngspice vlnggen`) and runs the transistor deck (analog/top.sp: every analog block on transistors) for
   the main run of MAIN_CYCLES reference cycles, noiseless.
4. Prints: locked (1 when the lock flag is high and |e| <= 2 TDC steps over the last 100 cycles),
   lock_cycle (the reference cycle from which the flag stays high), dj_pp_ps (TIE of p0 over the last 100
   cycles against a fitted ideal clock), spe_ps (|mean(t_ref - t_p0)| at the pins over the same cycles) and
   sim_rate_ms_per_ns (ngspice CPU milliseconds per simulated nanosecond).
The second run (a T/8 reference step, step_err_pct against the model) needs the block models, which are
not built yet: signoff/pending says so. When it is built (second review, case S-1): the RMS difference is
taken only over the cycles until the model has settled within 10 % of its final value, and divided by the RMS
of the model's own remaining error over those cycles, not by the step, so that a model twice as fast or half
as fast as the transistors (8 % and 11 % of the step over 64 cycles) cannot pass.
"""
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice   # noqa: E402
import blocks  # noqa: E402
from model import coeffs  # noqa: E402

F_REF = 250e6
N = 12
F_OUT = N * F_REF
MAIN_CYCLES = 200
RESET_CYCLES = 4          # the wrapper holds reset for its first ckr cycles
# Largest time step: 2 ps. Above it the whole deck stops with "timestep too small": at 3 ps in a clean-clone
# .ci/run as the DCO started (cycle 4), at 4 ps and above in the samplers alone at a clock edge
# (docs/failures.md).
MAXSTEP_PS = float(os.environ.get("PIPRA_LOOP_MAXSTEP_PS", "2"))
CYCLES = int(os.environ.get("PIPRA_LOOP_CYCLES", str(MAIN_CYCLES)))   # fewer only while designing
if CYCLES < MAIN_CYCLES:
    print(f"loop: a design run of {CYCLES} cycles, shorter than the {MAIN_CYCLES}-cycle main run: its figures "
          f"are not the rows' figures", file=sys.stderr)
RUN_CORNERS = ("tt",)     # see the decline messages below
SMOKE_CYCLES = 12         # CI's short run: builds and runs the whole deck, measures the rate, judges nothing
FULL = os.environ.get("PIPRA_LOOP_FULL") == "1"


def dco_at(c, cc, fines):
    stop = blocks.seg_start(len(fines))
    _, d = spice.run(c, f"kdco_c{cc:02d}_" + "_".join(map(str, fines)),
                     blocks.dco_deck(c, 1, cc, fines, stop), ["done"])
    t, (r0, r4, en) = spice.read_wrdata(d / "ring.txt", 3)
    out = []
    for s, _ in enumerate(fines):
        w0, w1 = blocks.seg_window(s)
        out.append(1 / blocks.periods(t, r0, c.vdd / 2, w0 * 1e-9, w1 * 1e-9))
    return out


def preset(c):
    """Binary search of the band whose mid fine code is nearest 3.0 GHz (code up = slower), then KDCO."""
    lo, hi = 0, 31
    seen = {}
    while lo <= hi:
        mid = (lo + hi) // 2
        f = dco_at(c, mid, [32])[0]
        seen[mid] = f
        if f > F_OUT:
            lo = mid + 1
        else:
            hi = mid - 1
    cc = min(seen, key=lambda k: abs(seen[k] - F_OUT))
    f16, f32, f48 = dco_at(c, cc, [16, 32, 48])
    kdco = (f16 - f48) / 32                     # Hz per fine LSB (positive: code up = slower)
    fine = 32 + (f32 - F_OUT) / kdco
    return dict(coarse=cc, fine=fine, kdco=kdco, f16=f16, f32=f32, f48=f48, search=seen)


def build_cosim(c, d, params):
    d.mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(p) for p in (HERE.parent / "rtl").glob("*.sv"))
    top = d / "loop_top.v"
    top.write_text((HERE / "cosim" / "loop_top.v").read_text())
    g = [f"-G{k}={v}" for k, v in params.items()]
    cmd = ["ngspice", "vlnggen", "--", "-sv", "-Wno-fatal", *g, "loop_top.v", *rtl]
    p = subprocess.run(cmd, cwd=d, capture_output=True, text=True)
    (d / "vlnggen.log").write_text(p.stdout + p.stderr)
    so = d / "loop_top.so"
    if p.returncode != 0 or not so.exists():
        raise spice.SimError(f"cosim build failed (see {d / 'vlnggen.log'})")
    return so


def loop_deck(c, so, cycles):
    stop_ns = (RESET_CYCLES + cycles + 1) * 4
    ins = ["ref2"] + [f"sec{k}" for k in range(7, -1, -1)] + [f"t{k}" for k in range(15, -1, -1)] + ["elq"]
    outs = ([f"c{k}" for k in range(4, -1, -1)] + [f"f{k}" for k in range(5, -1, -1)]
            + ["en", "sync", "os", "cal", "n2", "n1", "n0", "locked", "lol"])
    pins = " ".join(f"p{k}" for k in range(8))
    secs = " ".join(f"sec{k}" for k in range(8))
    ts = " ".join(f"t{k}" for k in range(16))
    lo, hi = 0.45 * c.vdd, 0.55 * c.vdd
    return f"""* PIPRA loop bench: every analog block on transistors, the RTL through d_cosim, N = {N}
.include MODELS
.include CELLS
.param wire=1 cdivin={blocks.CDIVIN}
Vdd vdd 0 {c.vdd}
Vref ref 0 PULSE(0 {c.vdd} 1n 20p 20p 1.98n 4n)
Von on 0 {c.vdd}
Xtop vdd 0 ref on en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 n0 n1 n2 sync os cal {pins} {secs} {ts} elq ref2
+ pipra_analog
* analog to logic: thresholds about vdd/2, 1 ps of bridge delay
.model a2d adc_bridge(in_low={lo:.4f} in_high={hi:.4f} rise_delay=1e-12 fall_delay=1e-12)
Aa2d [{' '.join(ins)}] [{' '.join('d_' + s for s in ins)}] a2d
* the logic: pipra_core inside the wrapper, one input and one output vector (highest bit first)
.model core d_cosim simulation="{so}"
Acore [{' '.join('d_' + s for s in ins)}] [{' '.join('d_' + s for s in outs)}] core
* logic to analog: the code and control registers' outputs, 10 ps edges
.model d2a dac_bridge(out_low=0 out_high={c.vdd} t_rise=10e-12 t_fall=10e-12)
Ad2a [{' '.join('d_' + s for s in outs)}] [{' '.join(outs)}] d2a
.tran {MAXSTEP_PS}p {stop_ns}n 0 {MAXSTEP_PS}p uic
.save v(ref) v(p0) v(p4) v(ref2)
.control
run
wrdata loop.txt v(ref) v(p0)
rusage time
echo done = 1
.endc
.end
"""


def analyse(c, d, cycles, cpu_s, sim_ns):
    rows = []
    for m in re.finditer(r"LOGIC ((?:\S+ ){8}\S+)", (d / "run.log").read_text()):
        f = m.group(1).split()
        if True:
            rows.append(dict(cyc=int(f[0]), sec=f[1], tcount=int(f[2]), e=int(f[3]) / 8, fine=int(f[4]),
                             coarse=int(f[5]), locked=int(f[6]), lol=int(f[7]), rst_n=int(f[8])))
    if len(rows) < cycles:
        raise spice.SimError(f"logic log has {len(rows)} cycles, expected {cycles} (see {d})")
    last = rows[-100:]
    locked = int(all(r["locked"] == 1 for r in last) and all(abs(r["e"]) <= 2 for r in last))
    lock_cycle = None
    for i in range(len(rows)):
        if all(r["locked"] == 1 for r in rows[i:]):
            lock_cycle = rows[i]["cyc"]
            break
    t, (vref, vp0) = spice.read_wrdata(d / "loop.txt", 2)
    tr = spice.crossings(t, vref, c.vdd / 2)
    tp = spice.crossings(t, vp0, c.vdd / 2)
    t_win = tr[-101] if len(tr) > 101 else tr[0]
    edges = [x for x in tp if t_win <= x <= tr[-1]]
    n = list(range(len(edges)))
    mn, me = sum(n) / len(n), sum(edges) / len(edges)
    slope = sum((i - mn) * (e - me) for i, e in zip(n, edges)) / sum((i - mn) ** 2 for i in n)
    tie = [e - (me + slope * (i - mn)) for i, e in zip(n, edges)]
    dj = (max(tie) - min(tie)) * 1e12
    diffs = []
    for x in tr[-100:]:
        near = min(tp, key=lambda y: abs(y - x))
        diffs.append(x - near)
    spe = abs(sum(diffs) / len(diffs)) * 1e12
    return dict(locked=locked, lock_cycle=lock_cycle if lock_cycle is not None else -1, dj=dj, spe=spe,
                period_ps=slope * 1e12, rows=rows, rate=cpu_s * 1e3 / sim_ns)


def main():
    c = spice.Corner()
    if c.name not in RUN_CORNERS:
        print(f"loop: declined at {c.name}: the transistor loop runs at tt only: at the measured rate one "
              f"200-cycle main run takes about three hours of one core (README, CI time)", file=sys.stderr)
        sys.exit(3)
    cycles = CYCLES if FULL else SMOKE_CYCLES
    t0 = time.time()
    # the band search and the TDC sweep are independent runs: one worker each
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_pre = ex.submit(preset, c)
        f_tdc = ex.submit(blocks.measure_tdc, c, 1)
        pre, tdc = f_pre.result(), f_tdc.result()
    step = tdc["step_ps"] * 1e-12
    des = coeffs.design(pre["kdco"], step, f_out=F_OUT, f_ref=F_REF)
    ntap_q3 = round((1 / F_OUT / 8) / step * 8)
    u_q8 = round(min(max(pre["fine"], 0), 63) * 256)
    params = dict(KP=des.kp_code, KI=des.ki_code, COARSE=pre["coarse"], UPRESET=u_q8, NTAP=ntap_q3,
                  NSEL=N - 10)
    print(f"kdco_mhz_per_lsb = {pre['kdco'] / 1e6:.4f}")
    print(f"preset_coarse = {pre['coarse']}")
    print(f"preset_fine = {pre['fine']:.3f}")
    print(f"tdc_step_ps = {tdc['step_ps']:.3f}")
    print(f"kp = {des.kp_q:.5f}")
    print(f"ki = {des.ki_q:.6f}")
    print(f"model_bw_mhz = {des.bw_hz / 1e6:.3f}")
    print(f"model_pm_deg = {des.pm_deg:.2f}")
    print(f"ntap = {ntap_q3 / 8:.3f}")
    d = c.dir / "main"
    so = build_cosim(c, d, params)
    text = loop_deck(c, so, cycles)
    ts = time.time()
    got, d = spice.run(c, "main", text, ["done"])
    wall = time.time() - ts
    log = (d / "run.log").read_text()
    m = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    cpu = float(m.group(1)) if m else wall
    sim_ns = (RESET_CYCLES + cycles + 1) * 4
    if not FULL:
        print(f"sim_rate_ms_per_ns = {cpu * 1e3 / sim_ns:.1f}")
        print(f"loop: declined: a short run of {cycles} cycles built and ran the whole transistor deck with the "
              f"RTL at {cpu * 1e3 / sim_ns:.0f} ms of CPU per simulated ns; the {MAIN_CYCLES}-cycle main run would "
              f"take about {cpu / sim_ns * (RESET_CYCLES + MAIN_CYCLES + 1) * 4 / 60:.0f} minutes of one core; CI "
              f"(120 minutes for everything) runs only this short one, `make loop` the main run "
              f"(PIPRA_LOOP_FULL=1)", file=sys.stderr)
        sys.exit(3)
    r = analyse(c, d, cycles, cpu, sim_ns)
    print(f"locked = {r['locked']}")
    print(f"lock_cycle = {r['lock_cycle']}")
    print(f"dj_pp_ps = {r['dj']:.3f}")
    print(f"spe_ps = {r['spe']:.3f}")
    print(f"period_ps = {r['period_ps']:.4f}")
    print(f"sim_rate_ms_per_ns = {r['rate']:.1f}")
    print(f"bench_wall_min = {(time.time() - t0) / 60:.1f}")
    (c.dir / "loop.json").write_text(json.dumps(dict(preset=pre, coeffs=vars(des), params=params, tdc=tdc,
                                                     result={k: v for k, v in r.items() if k != "rows"},
                                                     cycles=r["rows"]), indent=1, default=str))


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"loop: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
