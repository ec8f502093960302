"""The model runner: builds the model harness (benches/model/model_tb.sv: the real logic against the
real-number analog top of model/*.sv) with Verilator, writes its parameter file and runs it.

  build(d)                           -> the harness binary, built under d (Verilator --binary --timing, -j 2)
  write_params(path, p)              the parameter file (text, `name value...` a line, SI units)
  read_params(path)                  the parameter dict of such a file
  fit_params(blocks)                 the parameter dict from the blocks bench's measurement dict
                                     (blocks.json: dco, latency, tdc, det, div_delay_ps, search_step)
  fit_slip(params, n, f, fb_lead)    the restart's slip that puts the model's search step on a measured one
  run_reset(binary, params, n, ...)  reset to lock through APB at ratio n: lock_us, the registers, hooks
  run_loop(binary, params, state)    the transistor loop bench's run from its state at the T/16 step
                                     (loop_step.json's "state"): the pin phase cycle by cycle
  run_blocks(binary, params, ...)    the models alone (the logic disconnected): the unit tests' run

A run that does not finish, or prints no `MODEL done = 1` line, raises ModelError. Python 3 and numpy only.
"""
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL_SV = [ROOT / "model" / f for f in ("dco.sv", "phsel_tdc.sv", "div.sv", "analog_top.sv")]
HARNESS = ROOT / "benches" / "model" / "model_tb.sv"
FINE_CODES = (0, 16, 32, 48, 63)   # the codes the blocks bench measures each band at (benches/blocks.py FINE)
F_REF = 250e6                      # the reference (specification)
N_CENTRE = 12                      # the ratio of the product's 3.0 GHz: the restart latency nearest it is used
START_EDGE = 4                     # benches/cosim/loop_top.v: the DCO starts at reference edge 4
SEARCH_REFS = 4                    # a search step samples fb at reference edge R + 4, R the restart
RUN_TIMEOUT_S = 900                # a harness run that has not ended by then is a hang (the runs are bounded by
                                   # reference cycles; the longest, 1000 cycles, takes seconds)


class ModelError(RuntimeError):
    pass


def build(d, rtl=None):
    """Build the harness under d; rtl: the logic's sources (default rtl/*.sv). Returns the binary's path."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    if rtl is None:
        rtl = sorted((ROOT / "rtl").glob("*.sv"))
        if not any(p.name == "pipra_top.sv" for p in rtl):
            raise ModelError("rtl/pipra_top.sv is missing: the harness runs the whole logic")
    cmd = ["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ps/1fs", "--top-module", "model_tb",
           "-Wno-fatal", "--Mdir", str(d / "obj"), "-o", "model_tb",
           *map(str, MODEL_SV), *map(str, rtl), str(HARNESS)]
    env = dict(os.environ, MAKEFLAGS="-j2")
    p = subprocess.run(cmd, capture_output=True, text=True, env=env)
    (d / "build.log").write_text(p.stdout + p.stderr)
    binary = d / "obj" / "model_tb"
    if p.returncode != 0 or not binary.exists():
        raise ModelError(f"harness build failed (see {d / 'build.log'}):\n{p.stderr[-3000:]}")
    return binary


def write_params(path, p, all_bands=True, note=()):
    """p: f_ref (Hz), dco_band {band: [f at fine 0, 16, 32, 48, 63] Hz} (32 bands; with all_bands=False the
    bands a run uses, as the loop bench's one band: model/dco.sv stops a run that uses a band not given),
    dco_latency (s), dco_slip (s), tdc_edge [16 intervals, s], tdc_step (s), det_delta (s), det_sector (s),
    div_delay (s), dco_df (Hz).
    note: comment lines after the first (where the file comes from)."""
    bands = {int(k): v for k, v in p["dco_band"].items()}
    if all_bands and sorted(bands) != list(range(32)):
        raise ModelError(f"dco_band: bands {sorted(bands)}, not 0..31")
    if not bands or not set(bands) <= set(range(32)):
        raise ModelError(f"dco_band: bands {sorted(bands)}")
    edges = list(p["tdc_edge"])
    if len(edges) != 16:
        raise ModelError(f"tdc_edge: {len(edges)} values, not 16")
    lines = ["# model parameters (SI units), written by benches/model_run.py's write_params: do not edit",
             *(f"# {x}" for x in note), f"f_ref {p['f_ref']:.10g}"]
    for cc in sorted(bands):
        f = bands[cc]
        if len(f) != len(FINE_CODES) or min(f) <= 0:
            raise ModelError(f"dco_band {cc}: {f}")
        lines.append(f"dco_band {cc} " + " ".join(f"{x:.10g}" for x in f))
    lines.append(f"dco_latency {p['dco_latency']:.6g}")
    if p.get("dco_slip") is None or not p["dco_slip"] >= 0:
        raise ModelError(f"dco_slip {p.get('dco_slip')}: none, or the model's ring started early")
    lines.append(f"dco_slip {p['dco_slip']:.6g}")
    for i, s in enumerate(edges, 1):
        lines.append(f"tdc_edge {i} {s:.6g}")
    lines.append(f"tdc_step {p['tdc_step']:.6g}")
    lines.append(f"det_delta {p['det_delta']:.6g}")
    lines.append(f"det_sector {p['det_sector']:.6g}")
    lines.append(f"div_delay {p['div_delay']:.6g}")
    lines.append(f"dco_df {p.get('dco_df', 0.0):.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameter dict of a file that write_params wrote (the inverse of write_params)."""
    p = dict(dco_band={}, tdc_edge=[0.0] * 16, dco_df=0.0)
    seen = set()
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        seen.add(w[0])
        if w[0] == "dco_band":
            p["dco_band"][int(w[1])] = [float(x) for x in w[2:]]
        elif w[0] == "tdc_edge":
            p["tdc_edge"][int(w[1]) - 1] = float(w[2])
        else:
            p[w[0]] = float(w[1])
    need = {"f_ref", "dco_band", "dco_latency", "dco_slip", "tdc_edge", "tdc_step", "det_delta", "det_sector",
            "div_delay"}
    if need - seen:
        raise ModelError(f"{path}: no {', '.join(sorted(need - seen))}")
    return p


def fit_slip(params, n, f_hz, fb_lead_s):
    """The restart's slip S that gives the model's search step a measured fb_lead (the sampler's clock edge
    minus fb's rise) at the step's own ring frequency f_hz: in the model the ring restarts at reference edge
    R (model/analog_top.sv's retimer has no delay), edge #4n of the one-shot comes (4n - 1/2)/f after the
    later edges' start t_R + L + S (model/div.sv, model/dco.sv), fb Tf after it, and the sample is at R + 4:
        fb_lead = 4/f_ref - L - S - (4n - 1/2)/f - Tf."""
    return (SEARCH_REFS / params["f_ref"] - params["dco_latency"] - (4 * n - 0.5) / f_hz - params["div_delay"]
            - fb_lead_s)


def search_slips(params, search):
    """fit_slip of each trial of a search-step record (blocks["search_step"]: n, trials {name: f_hz,
    fb_lead_ps}), by trial name."""
    trials = search.get("trials") or {}
    if len(trials) < 2:
        raise ModelError(f"search_step: {len(trials)} trials, not the two of the step")
    out = {}
    for k, t in sorted(trials.items()):
        if t.get("fb_lead_ps") is None or not t.get("f_hz", 0) > 0:
            raise ModelError(f"search_step: trial {k} has no fb lead or frequency ({t})")
        out[k] = fit_slip(params, search["n"], t["f_hz"], t["fb_lead_ps"] * 1e-12)
    return out


def fit_params(blocks):
    """The parameter dict from the blocks bench's dict (blocks.json) of one corner:
      dco_band     the measured table (GHz to Hz)
      dco_latency  the restart latency measured at the code whose frequency is nearest N_CENTRE * f_ref (the
                   bench measures three codes; the model takes one value)
      dco_slip     the mean of fit_slip over the search step's trials on transistors (search_step)
      tdc_edge     the TDC sweep's interval at which the code reaches 1..16 ones; tdc_step its mean bin
      det_delta    the TDC's start after the reference edge and det_sector the samplers' decision, both
                   fitted to the phase selector and TDC on transistors (benches/det_meas.py)
      div_delay    fb's delay after the clock edge #4N of the one-shot, measured by the blocks bench (div_meas)."""
    dco = {int(k): [x * 1e9 for x in v] for k, v in blocks["dco"].items()}
    if not blocks.get("div_delay_ps", 0) > 0:
        raise ModelError("blocks: no measured divider delay (div_delay_ps)")
    lat = blocks["latency"]
    if not lat:
        raise ModelError("blocks: no restart latency")

    def f_of(x):
        return dco[x["cc"]][FINE_CODES.index(x["ff"])] if x["ff"] in FINE_CODES else float("nan")
    near = min(lat, key=lambda x: abs(f_of(x) - N_CENTRE * F_REF))
    tdc = blocks["tdc"]
    edges = [x * 1e-12 for x in tdc["edges_ps"]]
    if len(edges) != 16 or any(b < a for a, b in zip(edges, edges[1:])):
        raise ModelError(f"blocks: TDC edges {tdc['edges_ps']}")
    if not blocks.get("det", {}).get("delta_s", 0) > 0:
        raise ModelError("blocks: no measured detector (det: delta_s)")
    if not blocks.get("search_step"):
        raise ModelError("blocks: no search step on transistors (search_step): the restart's slip is fitted to it")
    p = dict(f_ref=F_REF, dco_band=dco, dco_latency=near["lat_ps"] * 1e-12, tdc_edge=edges,
             tdc_step=tdc["mean_step_ps"] * 1e-12, det_delta=blocks["det"]["delta_s"],
             det_sector=blocks["det"]["sector_s"],
             div_delay=blocks["div_delay_ps"] * 1e-12,
             dco_df=0.0, latency_code=(near["cc"], near["ff"]))
    slips = search_slips(p, blocks["search_step"])
    p["dco_slip"] = sum(slips.values()) / len(slips)
    p["slip_trials"] = slips
    if p["dco_slip"] < 0:
        raise ModelError(f"search_step: slip {p['dco_slip'] * 1e12:.2f} ps below zero (trials "
                         f"{', '.join(f'{k} {v * 1e12:.2f}' for k, v in slips.items())} ps): the model's ring "
                         f"cannot start early")
    return p


def _num(s):
    try:
        return int(s)
    except ValueError:
        return float(s)


def _run(binary, params, args, tag):
    """params: the parameter dict (written to a file of its own for the run) or an existing file's path."""
    binary = Path(binary)
    own = isinstance(params, dict)
    if own:
        fd, pf = tempfile.mkstemp(prefix=f"params_{tag}_", suffix=".txt", dir=binary.parent)
        os.close(fd)
    else:
        pf = str(params)
        if not Path(pf).is_file():
            raise ModelError(f"no parameter file {pf}")
    try:
        if own:
            write_params(pf, params, all_bands=not params.get("partial_bands"))
        cmd = [str(binary), f"+params={pf}", *args]
        try:
            p = subprocess.run(cmd, capture_output=True, text=True, timeout=RUN_TIMEOUT_S, cwd=binary.parent)
        except subprocess.TimeoutExpired:
            raise ModelError(f"harness run did not finish in {RUN_TIMEOUT_S} s: {' '.join(cmd)}")
    finally:
        if own:
            os.unlink(pf)
    out = p.stdout
    if p.returncode != 0 or "MODEL done = 1" not in out:
        raise ModelError(f"harness run failed (rc {p.returncode}): {' '.join(cmd)}\n{(out + p.stderr)[-3000:]}")
    res = {}
    for m in re.finditer(r"^MODEL (\w+) = (\S+)$", out, re.M):
        res[m.group(1)] = _num(m.group(2))
    res["stdout"] = out
    return res


HOOKS = ("kp0", "ki0", "auto_relock", "cycles", "duty", "trace", "force_band_off_hz", "residual_lsb", "df_sweep",
         "dj_window", "noref", "ref_stop_high", "acq_phase")


def run_reset(binary, params, n, **hooks):
    """Reset to lock at ratio n. hooks: kp0, ki0 (codes, required: model/coeffs.py's at G_NOM), auto_relock,
    cycles (reference-cycle limit, default 1000), duty, trace (adds res['trace']: (cycle, state, coarse, fine,
    e) a ckr edge), force_band_off_hz, residual_lsb, df_sweep, dj_window, noref, ref_stop_high, acq_phase (K =
    0..7: the DCO's phase advanced K/8 of a period at ACQUIRE's first ckr edge) (see benches/model/model_tb.sv)."""
    bad = set(hooks) - set(HOOKS)
    if bad:
        raise ModelError(f"run_reset: unknown hooks {sorted(bad)}")
    if "kp0" not in hooks or "ki0" not in hooks:
        raise ModelError("run_reset: kp0 and ki0 (codes) are required")
    args = ["+mode=reset", f"+n={n}"] + [f"+{k}={v}" for k, v in hooks.items()]
    res = _run(binary, params, args, "reset")
    if hooks.get("trace"):
        res["trace"] = [(int(a), int(b), int(c), int(d), float(e)) for a, b, c, d, e in
                        re.findall(r"^TRACE (\d+) (\d+) (\d+) (\d+) (-?[\d.]+)$", res["stdout"], re.M)]
    return res


def reading_of_phase(params, phase_s, ntap, n):
    """The model detector's e (TDC steps) for tap 0 rising phase_s before the reference edge, the ring at
    n * f_ref (model/phsel_tdc.sv's equations and rtl/pd_decode.sv's decode)."""
    T = 1 / (n * params["f_ref"])
    x = 8 * (phase_s + params["det_sector"]) / T
    nl = math.ceil(x - 1e-9) - 1
    k = nl % 8
    dt = (nl + 1) * T / 8 - (phase_s + params["det_delta"])
    tp = sum(1 for s in params["tdc_edge"] if s <= dt)
    e = (k + 1) * ntap - tp - 3.5
    if e >= 4 * ntap:
        e -= 8 * ntap
    elif e < -4 * ntap:
        e += 8 * ntap
    return e


def loop_phase(params, state, n):
    """The pin phase (s) of the first tracking reference edge: the transistor run's own first phase reading
    (P-2), i.e. the centre of the interval of phases at which the model's detector gives that reading, the
    interval nearest the run's T/16 step; without a matching interval, the step itself."""
    T = 1 / (n * params["f_ref"])
    step = state["step_frac_of_period"] * T
    e0 = state["first_phase_reading_steps"]
    ntap = round(state["ntap"] * 8) / 8
    grid = np.arange(-T / 2, T / 2, 0.01e-12)
    hit = np.array([abs(reading_of_phase(params, x, ntap, n) - e0) < 1e-6 for x in grid])
    if not hit.any():
        return step, False
    runs, i = [], 0
    while i < len(grid):
        if hit[i]:
            j = i
            while j + 1 < len(grid) and hit[j + 1]:
                j += 1
            runs.append((grid[i], grid[j]))
            i = j + 1
        else:
            i += 1
    a, b = min(runs, key=lambda r: abs((r[0] + r[1]) / 2 - step))
    return (a + b) / 2, True


def f_at(params, cc, x):
    """The fitted DCO frequency (Hz) at band cc, fine code x (real): linear in period between the measured
    codes, as model/dco.sv has it."""
    f = params["dco_band"][cc]
    s = 0
    while s < len(FINE_CODES) - 2 and x > FINE_CODES[s + 1]:
        s += 1
    p0, p1 = 1 / f[s], 1 / f[s + 1]
    return 1 / (p0 + (p1 - p0) * (x - FINE_CODES[s]) / (FINE_CODES[s + 1] - FINE_CODES[s]))


def code_of(params, cc, tgt):
    """The fine code (real) of the frequency tgt (Hz) in band cc by the same interpolation, None outside the
    band's range."""
    f = params["dco_band"][cc]
    per = [1 / x for x in f]
    for s in range(len(FINE_CODES) - 1):
        if f[s + 1] <= tgt <= f[s]:
            return FINE_CODES[s] + (1 / tgt - per[s]) / (per[s + 1] - per[s]) * (FINE_CODES[s + 1] - FINE_CODES[s])
    return None


def model_band(params, u, n):
    """The model's band holding n * f_ref nearest the fine code u (the transistor run's band is not in its
    state): the band whose code of n * f_ref (interpolated in period, as model/dco.sv) is nearest u."""
    tgt = n * params["f_ref"]
    best = None
    for cc in params["dco_band"]:
        x = code_of(params, cc, tgt)
        if x is not None and (best is None or abs(x - u) < abs(best[1] - u)):
            best = (int(cc), x)
    if best is None:
        raise ModelError(f"no model band holds {tgt:.6g} Hz")
    return best[0]


def run_loop(binary, params, state, cycles=64, n=12, phase_ps=None, coarse=None, preset_edges=3):
    """The model from the transistor loop bench's state at the T/16 step (loop_step.json's "state"): the
    integrator preset, the DCO's frequency offset at it, kp, ki, ntap and the first phase reading (the pin
    phase of the first tracking edge chosen by loop_phase unless phase_ps is given; preset_edges: the ckr
    edges from edge 4 on with the integrator preset, 3 as benches/cosim/loop_top.v has it). Returns pin_phase_ps
    (t_ref - t_p0 at each tracking edge), e_steps, fine, locked and the start it used."""
    u = state["integrator_code_lsb"]
    if coarse is None:
        coarse = state.get("coarse", model_band(params, u, n))
    matched = None
    if phase_ps is None:
        ph, matched = loop_phase(params, state, n)
        phase_ps = ph * 1e12
    args = ["+mode=loop", f"+n={n}", f"+cycles={cycles}", f"+coarse={coarse}", f"+u_preset={round(u * 256)}",
            f"+ppm={state['freq_offset_ppm']:.6f}", f"+phase_ps={phase_ps:.4f}", f"+kp={round(state['kp'] * 256)}",
            f"+ki={round(state['ki'] * 65536)}", f"+ntap={round(state['ntap'] * 8)}",
            f"+preset_edges={preset_edges}"]
    res = _run(binary, params, args, "loop")
    rows = re.findall(r"^PHASE (\d+) (-?[\d.]+) (-?[\d.]+) (\d+) (\d) (\d) (\d+) (\d)$", res["stdout"], re.M)
    if len(rows) != cycles:
        raise ModelError(f"loop run: {len(rows)} PHASE lines, not {cycles}")
    res.update(pin_phase_ps=[float(r[1]) for r in rows], e_steps=[float(r[2]) for r in rows],
               fine=[int(r[3]) for r in rows], locked=[int(r[4]) for r in rows], coarse=coarse,
               phase_ps=phase_ps, reading_matched=matched,
               e0_model=float(rows[0][2]), e0_transistor=state["first_phase_reading_steps"])
    return res


def run_blocks(binary, params, coarse, fine, n=12):
    """The models alone (the logic disconnected): restart, one-shot, detector readings, frequency, tap spacing,
    the divider's normal mode, the stop state (benches/model/model_tb.sv, mode blocks)."""
    res = _run(binary, params, ["+mode=blocks", f"+n={n}", f"+coarse={coarse}", f"+fine={fine}"], "blocks")
    res["ref"] = [(int(i), float(t) * 1e-12, s, int(c)) for i, t, s, c in
                  re.findall(r"^REF (\d+) ([\d.]+) ([01]{8}) (\d+)$", res["stdout"], re.M)]
    return res


def main():
    import argparse
    import json
    ap = argparse.ArgumentParser(description="run the model harness from a blocks.json (reset to lock)")
    ap.add_argument("blocks")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--n", type=int, default=12)
    ap.add_argument("--kp0", type=int, required=True)
    ap.add_argument("--ki0", type=int, required=True)
    ap.add_argument("--loop-step", help="loop_step.json: run the loop mode from its state instead")
    ap.add_argument("--hook", action="append", default=[], help="name=value, run_reset's hooks")
    a = ap.parse_args()
    p = fit_params(json.loads(Path(a.blocks).read_text()))
    b = build(a.dir)
    if a.loop_step:
        st = json.loads(Path(a.loop_step).read_text())
        r = run_loop(b, p, st["state"])
        for k, v in r.items():
            if k != "stdout":
                print(f"{k} = {v}")
        return
    hooks = dict(h.split("=", 1) for h in a.hook)
    r = run_reset(b, p, a.n, kp0=a.kp0, ki0=a.ki0, **hooks)
    for k, v in r.items():
        if k not in ("stdout", "trace"):
            print(f"{k} = {v}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as e:
        print(f"model_run: {e}", file=sys.stderr)
        sys.exit(1)
