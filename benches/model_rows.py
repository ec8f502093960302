"""The model rows of the blocks bench (and of wire2): the real-number block models (model/*.sv), fitted at this
corner from the blocks bench's own measurements, run with the real logic (rtl/pipra_top.sv) through
benches/model_run.py, from reset at N = 10..14, and the review's cases that the model carries.

Printed (`name = number`; architecture.md, How each row is measured, `blocks`):
  lock_us            reset release to a lock flag that then stays high 1 us, worst of the ratios and of eight
                     start phases a ratio (R-10: the DCO's phase advanced by K/8 of its period as ACQUIRE begins,
                     K = 0..7); a run that does not lock counts as its whole length, lock_missing says how many
  search_band_misses the ratios (start phase 0) whose band in the first ACQUIRE cycle does not hold N*f_ref
                     within its fine range 0..63 by the table (a run that never reached ACQUIRE counts)
  search_model_lead_err_ps  the model's search step at each transistor trial's frequency with the model's one
                     slip (the trials' mean) against the trial's fb lead, worst of the trials (blocks dict only)
  bw_min_mhz         closed-loop -3 dB bandwidth of model/coeffs.py's discrete loop (the RTL's latency) with
  bw_max_mhz         the Kp, Ki that the logic calibrated (read through APB) against the fitted G at the code the
  pm_min_deg         loop locked at, worst over the ratios; and its phase margin
  dr2_margin_min_pct DR-2: the wanted fine code's margin inside the locked band's fine range, least over N = 10, 14
  dr3_wrong_locks    DR-3: cases with the band forced 100, 130 and 150 MHz off (both signs) at N = 10 and 14 that
                     end LOCKED at a frequency other than N*f_ref, or in no defined state
  dr4_ntap_err_pct   DR-4: |NTAP - T/(8*step)| over T/(8*step), worst of N = 10 and 14 (fitted step: the mean bin)
  dr4_g_err_pct      DR-4: |G (calibrated) - G (fitted)| over G (fitted), worst of N = 10 and 14
  p5_g_err_pct       P-5: the same for G with FINE's residual forced to 0, 0.1 and 0.5 LSB at N = 12, worst
  dr7_dj_max_ps      DR-7 (slow corner only): the wanted frequency swept across one fine LSB in 5 % steps at
                     N = 12, noiseless, the worst peak-to-peak TIE of tap 0 in lock
  noref_en_fall_ns   R-7, W-2: the reference stopped while locked at N = 12 (the first ratio that locked above if
                     12 did not), after a whole cycle: its last edge to the logic's en falling (the NO_REF
                     watchdog); noref_en_fall_high_ns the same with the reference stopped high
  noref_pin_edges_after  tap edges later than 10 ns after en falls, over the cases: stopped while locked (low,
                     high), CTRL.enable = 0 without a reference (then 1 again), absent from power-up (every edge)
  noref_case_errors  cases with en's fall outside NOREF_EN_FALL_NS or not seen, enr not falling with en, en rising
                     again, the ring running at the end, or STATUS other than ERROR/NO_REF with locked 0
  reset_f_over_div_clock  the ring's frequency at the codes the logic holds in the loop reset (after
                     CTRL.enable = 0, and at power-up) over the divider's rated clock (1.1 times the table's top
                     frequency, the blocks bench's divider run)
G here is the loop's gain in TDC steps a reference cycle a fine LSB, G = KDCO/(f_ref*f_out*step), with KDCO the
fitted table's slope at the locked code (model_run.f_at: interpolated in period between the measured codes,
as model/dco.sv does) and step the TDC's mean bin. Every figure is from the model run at this corner; nothing is read from
another bench's run.
"""
import math
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import model_run  # noqa: E402
from model import coeffs  # noqa: E402

F_REF = model_run.F_REF
RATIOS = range(10, 15)
FORCE_OFF_HZ = (100e6, 130e6, 150e6)
RESIDUALS = (0.0, 0.1, 0.5)
START_PHASES = range(8)    # acq_phase hook: K/8 of a DCO period
DR7_STEPS = 21            # 0, 5, ..., 100 % of one fine LSB
RESET_CYCLES = 1000       # reference cycles a run from reset (4 us): lock within 2 us and held 1 us fits
DJ_WINDOW = 40            # reference cycles of the DR-7 TIE window (as the transistor loop's)
T_PCLK = 10e-9            # the APB clock (architecture, Logic)
# en's fall after the reference's last edge (docs/logic.md, NO_REF): ref/8's last change is 0 to 3 reference
# periods before the last falling edge, and a last rising edge is up to 0.6 of a period after it; en falls at
# the 67th pclk edge after the change, 66 to 67 periods later (68 if the first synchroniser flop resolves late)
NOREF_EN_FALL_NS = ((64 + 2) * T_PCLK * 1e9 - 3.6 / F_REF * 1e9, (64 + 4) * T_PCLK * 1e9)
DIV_MARGIN = 1.1          # the blocks bench tests the divider at 1.1 times the DCO's top frequency


def fitted_g(params, step_s, cc, x, n):
    """G at band cc, fine code x (the local slope over +-1 LSB), ratio n."""
    lo, hi = max(0.0, x - 1), min(63.0, x + 1)
    kdco = (model_run.f_at(params, cc, lo) - model_run.f_at(params, cc, hi)) / (hi - lo)
    return kdco / (F_REF * n * F_REF * step_s), kdco


def search_check(binary, params, search):
    """The model's search step (the harness's blocks mode) at each transistor trial's ring frequency, with the
    model's slip: its fb lead against the trial's. Prints search_model_lead_err_ps."""
    slips = model_run.search_slips(params, search)
    errs = []
    for k, t in sorted(search["trials"].items()):
        best = None
        for b in params["dco_band"]:
            x = model_run.code_of(params, b, t["f_hz"])
            if x is not None and (best is None or abs(x - 32) < abs(best[1] - 32)):
                best = (int(b), x)
        if best is None:
            raise model_run.ModelError(f"search trial {k}: no band holds {t['f_hz']:.6g} Hz")
        cc, ff = best[0], round(best[1])
        p = dict(params, dco_df=t["f_hz"] - model_run.f_at(params, cc, ff))
        r = model_run.run_blocks(binary, p, cc, ff, n=search["n"])
        if "os_fb_lead_ps" not in r:
            raise model_run.ModelError(f"search trial {k}: the model's fb did not rise")
        errs.append(abs(r["os_fb_lead_ps"] - t["fb_lead_ps"]))
        print(f"model search {k}: ring {r['f_hz'] / 1e9:.6f} GHz (trial {t['f_hz'] / 1e9:.6f}), slip "
              f"{params['dco_slip'] * 1e12:.2f} ps (this trial's own {slips[k] * 1e12:.2f}): fb lead {r['os_fb_lead_ps']:.2f} ps, read "
              f"{'fast' if r['os_fast'] else 'slow'} (transistors {t['fb_lead_ps']:.2f} ps)", file=sys.stderr)
    print(f"search_model_lead_err_ps = {max(errs):.3f}")


def band_misses(params, res):
    """The ratios whose first ACQUIRE band (acq_band) does not hold N*f_ref within its fine range by the
    table (f at fine 63 <= N*f_ref <= f at fine 0); a run that never reached ACQUIRE is a miss."""
    miss = 0
    for n, r in sorted(res.items()):
        tgt = n * F_REF
        acq = r.get("acq_band", -1)
        x = model_run.code_of(params, acq, tgt) if acq >= 0 else None
        if acq < 0:
            where = "ACQUIRE not reached"
        elif x is None:
            f = params["dco_band"][acq]
            where = (f"{tgt / 1e9:.4f} GHz outside band {acq}'s {f[-1] / 1e9:.4f} .. {f[0] / 1e9:.4f} GHz "
                     f"({'slower' if tgt < f[-1] else 'faster'} than it reaches)")
        else:
            where = f"N*f_ref at fine {x:.2f}"
        miss += 0 if x is not None else 1
        print(f"model N = {n}: band_search band {r.get('search_band')}, fine_search code {r.get('fine_code')}, "
              f"ACQUIRE band {acq}: {where}", file=sys.stderr)
    return miss


def rows(c, blocks, out, params=None):
    """Runs the model at corner c (spice.Corner: name, dir) from the blocks bench's dict `blocks`, or from a
    parameter dict `params` (blocks None); prints the rows; adds its results to `out`. Raises model_run.ModelError when a run
    fails."""
    t0 = time.time()
    if params is None:
        params = model_run.fit_params(blocks)
    step_s = params["tdc_step"]
    model_run.write_params(c.dir / "model_params.txt", params)          # written beside the figures
    print(f"model_dco_latency_ps = {params['dco_latency'] * 1e12:.2f}")
    print(f"model_div_delay_ps = {params['div_delay'] * 1e12:.1f}")
    print(f"model_dco_slip_ps = {params['dco_slip'] * 1e12:.2f}")
    binary = model_run.build(c.dir / "model")
    if blocks is not None:
        search_check(binary, params, blocks["search_step"])
    nom = coeffs.design_g(coeffs.G_NOM)
    kp0, ki0 = nom.kp_code, nom.ki_code
    print(f"model_kp0 = {kp0}")
    print(f"model_ki0 = {ki0}")
    res = {}
    locks, bws, pms, missing = [], [], [], 0
    for n in RATIOS:
        for k in START_PHASES[1:]:
            rk = model_run.run_reset(binary, params, n, kp0=kp0, ki0=ki0, cycles=RESET_CYCLES, acq_phase=k)
            okk = rk["lock_us"] >= 0 and rk["locked"] == 1 and abs(rk["f_mean_hz"] / (n * F_REF) - 1) < 1e-4
            locks.append(rk["lock_us"] if okk else RESET_CYCLES / F_REF * 1e6)
            missing += 0 if okk else 1
            print(f"model N = {n}, start phase {k}/8: lock {rk['lock_us']:.3f} us, state {rk['state']} "
                  f"error {rk['error']}", file=sys.stderr)
        r = model_run.run_reset(binary, params, n, kp0=kp0, ki0=ki0, cycles=RESET_CYCLES, acq_phase=0)
        g_fit, kdco = fitted_g(params, step_s, r["coarse"], r["u"], n)
        ok = r["lock_us"] >= 0 and r["locked"] == 1 and abs(r["f_mean_hz"] / (n * F_REF) - 1) < 1e-4
        if ok:
            locks.append(r["lock_us"])
            bw, pm = coeffs.figures(r["kp"] / 256, r["ki"] / 65536, g_fit)
            bws.append(bw)
            pms.append(pm)
        else:
            missing += 1
            locks.append(RESET_CYCLES / F_REF * 1e6)
            bw = pm = float("nan")
        print(f"model N = {n}, start phase 0/8: lock {r['lock_us']:.3f} us, state {r['state']} error {r['error']}, band {r['coarse']} "
              f"fine {r['fine']} u {r['u']:.3f}, f {r['f_mean_hz'] / 1e9:.6f} GHz, G {r['g']:.4f} (fitted {g_fit:.4f}), "
              f"NTAP {r['ntap']:.3f}, Kp {r['kp']} Ki {r['ki']}, bw {bw / 1e6:.3f} MHz, pm {pm:.2f} deg",
              file=sys.stderr)
        res[n] = dict({k: v for k, v in r.items() if k not in ("stdout", "trace")}, g_fit=g_fit, kdco=kdco,
                      bw_hz=bw, pm_deg=pm, ok=ok)
    print(f"lock_us = {max(locks):.4f}")
    print(f"lock_missing = {missing}")
    print(f"search_band_misses = {band_misses(params, res)}")
    if bws:
        print(f"bw_min_mhz = {min(bws) / 1e6:.4f}")
        print(f"bw_max_mhz = {max(bws) / 1e6:.4f}")
        print(f"pm_min_deg = {min(pms):.3f}")
    else:
        print("model: no ratio locked, so no bandwidth or margin", file=sys.stderr)

    # DR-2 and DR-4 at N = 10 and 14: the locked band's margin around the wanted code, NTAP and G
    m2, nt_err, g_err = [], [], []
    for n in (10, 14):
        r = res[n]
        if not r["ok"]:
            continue
        x = model_run.code_of(params, r["coarse"], n * F_REF)
        m2.append(min(x, 63 - x) / 63 * 100 if x is not None else -100.0)
        ntap_true = 1 / (n * F_REF) / 8 / step_s
        nt_err.append(abs(r["ntap"] / ntap_true - 1) * 100)
        g_err.append(abs(r["g"] / r["g_fit"] - 1) * 100)
    if m2:
        print(f"dr2_margin_min_pct = {min(m2):.2f}")
        print(f"dr4_ntap_err_pct = {max(nt_err):.3f}")
        print(f"dr4_g_err_pct = {max(g_err):.3f}")

    # DR-3: the band forced off by 100, 130, 150 MHz (both signs) at N = 10 and 14
    wrong, dr3 = 0, []
    for n in (10, 14):
        for off in FORCE_OFF_HZ:
            for sign in (1, -1):
                r = model_run.run_reset(binary, params, n, kp0=kp0, ki0=ki0, cycles=RESET_CYCLES,
                                        force_band_off_hz=sign * off)
                at_n = abs(r["f_mean_hz"] / (n * F_REF) - 1) < 1e-4
                # defined ends: LOCKED at N*f_ref, or ERROR with its code (state 7); anything else is wrong
                good = (r["state"] == 6 and r["locked"] == 1 and at_n) or (r["state"] == 7 and r["error"] != 0)
                wrong += 0 if good else 1
                dr3.append((n, sign * off, r["state"], r["error"], r["locked"], r["f_mean_hz"]))
                print(f"model DR-3 N = {n}, band forced {sign * off / 1e6:+.0f} MHz: state {r['state']} error "
                      f"{r['error']} locked {r['locked']} f {r['f_mean_hz'] / 1e9:.6f} GHz", file=sys.stderr)
    print(f"dr3_wrong_locks = {wrong}")
    print(f"dr3_cases = {len(dr3)}")

    # P-5: FINE's residual forced to 0, 0.1 and 0.5 LSB at N = 12: NTAP and G from CAL's ramps
    p5 = []
    for rs in RESIDUALS:
        r = model_run.run_reset(binary, params, 12, kp0=kp0, ki0=ki0, cycles=RESET_CYCLES, residual_lsb=rs)
        if r["state"] in (5, 6):
            g_fit, _ = fitted_g(params, step_s, r["coarse"], r["u"], 12)
            p5.append(abs(r["g"] / g_fit - 1) * 100)
        else:
            p5.append(float("inf"))
        print(f"model P-5 residual {rs} LSB: state {r['state']} error {r['error']} G {r['g']:.4f} NTAP {r['ntap']:.3f}",
              file=sys.stderr)
    print(f"p5_g_err_pct = {max(p5):.3f}")

    # DR-7 at the slow corner: the wanted frequency across one fine LSB in 5 % steps, worst DJ in lock
    if c.name == "ss":
        djs = []
        for i in range(DR7_STEPS):
            r = model_run.run_reset(binary, params, 12, kp0=kp0, ki0=ki0, cycles=RESET_CYCLES,
                                    df_sweep=i / (DR7_STEPS - 1), dj_window=DJ_WINDOW)
            djs.append(r.get("dj_pp_ps", float("inf")) if r["locked"] == 1 else float("inf"))
        print(f"dr7_dj_max_ps = {max(djs):.3f}")
        print(f"model DR-7: DJ over the sweep {', '.join(f'{x:.2f}' for x in djs)} ps", file=sys.stderr)
    # R-7, W-2: no reference; the ring must stop with en. At N = 12, or the first ratio that locked above
    lo, hi = NOREF_EN_FALL_NS
    n_nr = 12 if res[12]["ok"] else next((n for n in RATIOS if res[n]["ok"]), 12)
    cases = (("locked", 0), ("locked", 1), ("disable", 0), ("absent", 0))
    nr, bad, edges = {}, 0, 0
    for case, high in cases:
        r = model_run.run_reset(binary, params, n_nr, kp0=kp0, ki0=ki0, cycles=RESET_CYCLES, noref=case,
                                ref_stop_high=high)
        fall = r["noref_en_fall_ns"]
        why = []
        if case != "absent" and r["noref_lock_held"] != 1:
            why.append("not locked when the reference stopped")
        if case == "locked":
            if not lo <= fall <= hi:
                why.append(f"en fell {fall:.1f} ns after the last edge, not within {lo:.1f} .. {hi:.1f}")
        elif case == "disable":
            if not 0 <= fall - r["noref_dis_write_ns"] <= 3 * T_PCLK * 1e9:   # the transfer's second edge
                why.append(f"en fell {fall:.1f} ns after the last edge, the CTRL write at "
                           f"{r['noref_dis_write_ns']:.1f}")
        pins = r["noref_pin_edges_after"]
        if case != "absent" and fall < 0:
            # en never fell: the whole watch stands for its fall, and every tap edge since the stop counts
            why.append("en did not fall")
            fall, pins = r["noref_watch_ns"], r["noref_pin_edges_watch"]
        if case != "absent" and r["noref_enr_lag_ns"] != 0:
            why.append(f"enr fell {r['noref_enr_lag_ns']} ns after en")
        if r["noref_en_rises"] or r["noref_en"] or r["noref_enr"] or r["noref_ring_run"]:
            why.append(f"en rose {r['noref_en_rises']} times; at the end en {r['noref_en']} enr {r['noref_enr']} "
                       f"ring running {r['noref_ring_run']}")
        if (r["state"], r["error"], r["locked"]) != (7, 1, 0):
            why.append(f"STATUS state {r['state']} error {r['error']} locked {r['locked']}")
        bad += 1 if why else 0
        edges += pins
        nr[f"{case}{'_high' if high else ''}"] = dict(r, en_fall_ns=fall, why=why)
        print(f"model no reference, N = {n_nr}, {case}{' (stopped high)' if high else ''}: en fell {fall:.2f} ns "
              f"after the last reference edge, {pins} tap edges 10 ns after it, STATUS state {r['state']} error "
              f"{r['error']} locked {r['locked']}, codes held {r['noref_coarse']}/{r['noref_fine']}"
              + (f": {'; '.join(why)}" if why else ""), file=sys.stderr)
    print(f"noref_en_fall_ns = {nr['locked']['en_fall_ns']:.3f}")
    print(f"noref_en_fall_high_ns = {nr['locked_high']['en_fall_ns']:.3f}")
    print(f"noref_pin_edges_after = {edges}")
    print(f"noref_case_errors = {bad}")
    # the codes held in the loop reset (read at the analog top at the end of the watch) against the divider's clock
    f_top = max(f[0] for f in params["dco_band"].values())
    f_rst = max(model_run.f_at(params, nr[k]["noref_coarse"], nr[k]["noref_fine"]) for k in ("disable", "absent"))
    print(f"reset_f_over_div_clock = {f_rst / (DIV_MARGIN * f_top):.4f}")
    print(f"model_min = {(time.time() - t0) / 60:.2f}")
    out["model"] = dict(params={k: v for k, v in params.items() if k != "dco_band"}, ratios=res, dr3=dr3, p5=p5,
                        noref={k: {q: w for q, w in v.items() if q != "stdout"} for k, v in nr.items()})


def main():
    import argparse
    import json
    from types import SimpleNamespace
    ap = argparse.ArgumentParser(description="the model rows alone, from a blocks.json or a parameter file")
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--blocks", help="the blocks bench's blocks.json (fitted here)")
    src.add_argument("--params", help="a parameter file as model_run.write_params writes it")
    ap.add_argument("--corner", required=True, help="the corner's name (ss runs DR-7 too)")
    ap.add_argument("--dir", required=True, help="run folder")
    a = ap.parse_args()
    c = SimpleNamespace(name=a.corner, dir=Path(a.dir).resolve())
    c.dir.mkdir(parents=True, exist_ok=True)
    out = {}
    if a.blocks:
        rows(c, json.loads(Path(a.blocks).read_text()), out)
    else:
        rows(c, None, out, params=model_run.read_params(a.params))


if __name__ == "__main__":
    try:
        main()
    except model_run.ModelError as e:
        print(f"model_rows: {e}", file=sys.stderr)
        sys.exit(1)
