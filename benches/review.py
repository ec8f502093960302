"""Command bench `review`: the design-review findings that a block-level run can show (docs/review.md).

DR-1  divider (transistors) in one-shot mode and the early/late `sampler` (transistors) clocked by the
      reference: ideal DCO clocks 9 % fast, 13 % slow, 2 % fast and 2 % slow at N = 12 and 13, each started on
      the reference edge where `sync` falls; the sampler's output after the 4th reference edge must read 1
      for fast and 0 for slow. Prints dr1_errors (wrong reads).
DR-5  phsel and tdc (transistors) behind tapbufs, 3 fF pins and refbuf replicas, with an ideal eight-phase
      3.0 GHz source, the reference swept across one tap interval: in every reference cycle exactly one
      start and one stop edge; the code at the logic's instant (the reference falling edge) equals the code
      just before the next reference edge (held); and the measured position (sector, then TDC count from the
      reference to the next tap) moves monotonically with the reference phase. Prints dr5_errors.
DR-6  from the same sweep: the pin-referred zero of the decoded phase error at N = 12 (the reference phase at
      its pin against tap 0 at its pin where e = (k+1)*ntap - t' - 3.5 crosses zero), with ntap = T/8 over
      the TDC step measured here. Prints dr6_offset_ps and its magnitude dr6_abs_offset_ps.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice   # noqa: E402
import blocks  # noqa: E402

TP = 1 / 3.0e9           # 3.0 GHz, N = 12
PHASES_PS = [-20, -14, -8, -2, 4, 10, 16, 22, 28]   # reference pin minus tap-0 pin, across one tap interval


def dr1_deck(c, nsel, scale):
    N = 10 + nsel
    f = N * 250e6 * scale / 1e9          # GHz
    T = 1 / f
    nb = blocks.bits(nsel, 3, "n")
    return f"""* PIPRA review bench DR-1: divider one-shot and early/late sampler, N = {N}, clock x{scale}
.include MODELS
.include CELLS
.param wire=1
Vdd vdd 0 {c.vdd}
Vref ref 0 PULSE(0 {c.vdd} 0 15p 15p 1.985n 4n)
* sync falls and the ideal DCO clock starts (rising) on the reference edge at 4 ns
Vsync sync 0 PWL(0 {c.vdd} 4n {c.vdd} 4.015n 0)
Vos os 0 {c.vdd}
Vn0 n0 0 {c.vdd * nb['n0']}
Vn1 n1 0 {c.vdd * nb['n1']}
Vn2 n2 0 {c.vdd * nb['n2']}
Vck ck 0 PULSE(0 {c.vdd} 4n 15p 15p {T / 2 - 0.015:.5f}n {T:.5f}n)
Xdiv vdd 0 ck sync os n0 n1 n2 fb div
Xel vdd 0 ref fb elq sampler
.tran 2p 21n 0 2p uic
.control
run
meas tran q find v(elq) at=20.5n
echo done = 1
.endc
.end
"""


def dr1(c):
    errors, rows = 0, []
    for nsel in (2, 3):
        for scale, want in ((1.09, 1), (0.87, 0), (1.02, 1), (0.98, 0)):
            got, _ = spice.run(c, f"dr1_n{10 + nsel}_x{scale}", dr1_deck(c, nsel, scale), ["q", "done"])
            read = 1 if got["q"] > c.vdd / 2 else 0
            errors += read != want
            rows.append((10 + nsel, scale, read, want))
    return errors, rows


def dr5_deck(c, ph_ps):
    taps = "\n".join(
        f"Vr{k} r{k} 0 PULSE(0 {c.vdd} {(k * TP / 8 - 7.5e-12 + TP) * 1e9:.5f}n 15p 15p "
        f"{(TP / 2 - 15e-12) * 1e9:.5f}n {TP * 1e9:.5f}n)" for k in range(8))
    bufs = "\n".join(f"Xtb{k} vdd 0 r{k} p{k} tapbuf\nCp{k} p{k} 0 {{3f*kc}}\nXrp{k} vdd 0 p{k} q{k} refbuf"
                     for k in range(8))
    tq = " ".join(f"q{k}" for k in range(8))
    secs = " ".join(f"sec{k}" for k in range(8))
    ts = " ".join(f"t{k}" for k in range(16))
    probes = " ".join([f"v(sec{k})" for k in range(8)] + [f"v(t{k})" for k in range(16)]
                      + ["v(ref)", "v(p0)", "v(start)", "v(stop)"])
    return f"""* PIPRA review bench DR-5/DR-6: phsel and tdc with an ideal 8-phase 3.0 GHz source, ref phase {ph_ps} ps
.include MODELS
.include CELLS
.param wire=1
Vdd vdd 0 {c.vdd}
Vcal cal 0 0
Vref ref 0 PULSE(0 {c.vdd} {1 - 0.0075 + ph_ps * 1e-3:.5f}n 15p 15p 1.985n 4n)
{taps}
{bufs}
Xrb vdd 0 ref ref_s refbuf
Xrb2 vdd 0 ref ref2 refbuf
Cr2 ref2 0 {{2f*kc}}
Xps vdd 0 ref_s {tq} cal {secs} start stop phsel
Xtdc vdd 0 start stop {ts} tdc
.tran 1p 9n 0 1p uic
.control
run
wrdata dr5.txt {probes}
echo done = 1
.endc
.end
"""


def level(t, v, at, vdd):
    i = min(range(len(t)), key=lambda j: abs(t[j] - at))
    return 1 if v[i] > vdd / 2 else 0


def dr5(c, ntap):
    jobs = [(f"dr5_ph{p}", dr5_deck(c, p), ["done"]) for p in PHASES_PS]
    res = spice.run_many(c, jobs)
    errors, pos, es, phs = 0, [], [], []
    for p, (_, d) in zip(PHASES_PS, res):
        t, cols = spice.read_wrdata(d / "dr5.txt", 28)
        sec, tt, ref, p0, start, stop = cols[0:8], cols[8:24], cols[24], cols[25], cols[26], cols[27]
        # the second reference cycle: rising at ~5 ns; the logic reads at its falling edge (~7 ns); the code
        # must still be the same just before the next reference edge (~8.95 ns)
        tr = [x for x in spice.crossings(t, ref, c.vdd / 2) if x > 4.5e-9][0]
        nst = sum(1 for x in spice.crossings(t, start, c.vdd / 2) if tr - 0.1e-9 < x < tr + 3.9e-9)
        nsp = sum(1 for x in spice.crossings(t, stop, c.vdd / 2) if tr - 0.1e-9 < x < tr + 3.9e-9)
        read = tr + 2e-9
        late = tr + 3.95e-9
        s = [level(t, sec[k], read, c.vdd) for k in range(8)]
        code = sum(level(t, tt[k], read, c.vdd) for k in range(16))
        code_late = sum(level(t, tt[k], late, c.vdd) for k in range(16))
        ks = [k for k in range(8) if s[k] == 1 and s[(k + 1) % 8] == 0]
        bad = (nst != 1) + (nsp != 1) + (code != code_late) + (len(ks) != 1)
        errors += bad
        k = ks[0] if len(ks) == 1 else -9
        # pin-referred phase of the reference against tap 0 (both at their 50 % points)
        tp0 = [x for x in spice.crossings(t, p0, c.vdd / 2) if abs(x - tr) < TP / 2][0]
        phs.append((tr - tp0) * 1e12)
        # sector, then TDC count: position grows as the reference moves later, k wraps 7 -> 0 at tap 0
        kk = k if k < 4 else k - 8
        pos.append((kk, -code))
        e = (k + 1) * ntap - code - 3.5
        if e >= 4 * ntap:
            e -= 8 * ntap
        es.append(e)
        print(f"dr5_phase_{p} : ref-p0 {phs[-1]:.2f} ps sector {k} t' {code} held {code_late} "
              f"starts {nst} stops {nsp} e {e:.3f}", file=sys.stderr)
    mono = all(b >= a for a, b in zip(pos, pos[1:]))
    errors += 0 if mono else 1
    return errors, phs, es, mono


def zero_crossing(phs, es):
    """Least-squares line of e against the pin phase over the sweep; its zero in ps."""
    n = len(phs)
    mx, my = sum(phs) / n, sum(es) / n
    sl = sum((x - mx) * (y - my) for x, y in zip(phs, es)) / sum((x - mx) ** 2 for x in phs)
    return mx - my / sl, sl


def main():
    c = spice.Corner()
    step = blocks.measure_tdc(c, 1)["step_ps"]
    ntap = round(TP * 1e12 / 8 / step * 8) / 8          # Q5.3, as the logic holds it
    e1, rows = dr1(c)
    for N, sc, rd, want in rows:
        print(f"dr1 N={N} clock x{sc}: read {rd}, want {want}", file=sys.stderr)
    print(f"dr1_errors = {e1}")
    e5, phs, es, mono = dr5(c, ntap)
    print(f"dr5_monotonic = {1 if mono else 0}")
    print(f"dr5_errors = {e5}")
    z, sl = zero_crossing(phs, es)
    print(f"dr6_ntap = {ntap:.3f}")
    print(f"dr6_slope_steps_per_ps = {sl:.4f}")
    print(f"dr6_offset_ps = {z:.3f}")
    print(f"dr6_abs_offset_ps = {abs(z):.3f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"review: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
