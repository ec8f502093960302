"""Command bench `blocks` (and `wire2` with --wire 2): every leaf block on transistors at the corner.

Measures, with decks written here and run by ngspice:
  DCO   all 32 coarse bands at fine 0, 16, 32, 48, 63 (one run a band, the fine code stepped inside it),
        every ring node loaded as in the loop (tapbuf, 3 fF pin, refbuf replica), the divider's clock input
        on every node as its capacitance (the dummy of analog/top.sp; the divider itself is measured apart);
        restart latency L from en to the first ring edge, and the chains' phase after the start
  TDC   thermometer count against a swept start-stop interval: step, span in tap intervals at 2.5 GHz
  div   every ratio 10..14 clocked at 1.1 x the DCO's measured top frequency: wrong counts
  power all analog blocks together at 3.0 GHz with the reference (the analog top with static codes)
and prints `name = number` figures. The model rows (bandwidth, phase margin, lock time, random jitter)
need the fitted block models and the calibration logic, which are not built yet: this bench does not
print them, and signoff/pending says so.
"""
import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

FINE = [0, 16, 32, 48, 63]
SEG_NS = 2.4          # each fine code held this long; the period is taken over all but its first 0.25 ns
SETTLE_NS = 0.25     # (two periods or more down to 0.93 GHz, the slowest band at ss)
WARM_NS = 1.0        # the first code is held this much longer: the ring's start-up (bias, tail gates)
START_NS = 0.3        # en rises here
CDIVIN = "0.3f"       # divider clock-input capacitance, copied as a dummy on r1..r7 (see analog/top.sp)


def seg_start(s):
    """Start of fine segment s (ns): the ring starts at START_NS; segment 0 is WARM_NS longer."""
    return START_NS + (WARM_NS if s else 0) + s * SEG_NS


def seg_window(s):
    """The part of segment s over which the period is taken (ns)."""
    return seg_start(s) + (WARM_NS if s == 0 else SETTLE_NS), seg_start(s + 1)


def bits(value, n, prefix):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(n)}


def code_sources(vdd, cc, fine_steps=None, ff=0):
    """Voltage sources for the codes; fine either static (ff) or stepped through fine_steps."""
    lines = []
    for name, b in bits(cc, 5, "c").items():
        lines.append(f"V{name} {name} 0 {vdd * b}")
    if fine_steps is None:
        for name, b in bits(ff, 6, "f").items():
            lines.append(f"V{name} {name} 0 {vdd * b}")
    else:
        for i in range(6):
            pts = []
            for s, code in enumerate(fine_steps):
                # segment s holds its code from seg_start(s) (the ring starts at START_NS)
                v = vdd * ((code >> i) & 1)
                t0 = seg_start(s) if s else 0
                pts.append(f"{t0 + (0.01 if s else 0):.3f}n {v}")
                pts.append(f"{seg_start(s + 1):.3f}n {v}")
            lines.append(f"Vf{i} f{i} 0 PWL({' '.join(pts)})")
    return "\n".join(lines)


RING_LOADS = """
Xtb0 vdd 0 r0 p0 tapbuf
Xtb1 vdd 0 r1 p1 tapbuf
Xtb2 vdd 0 r2 p2 tapbuf
Xtb3 vdd 0 r3 p3 tapbuf
Xtb4 vdd 0 r4 p4 tapbuf
Xtb5 vdd 0 r5 p5 tapbuf
Xtb6 vdd 0 r6 p6 tapbuf
Xtb7 vdd 0 r7 p7 tapbuf
""" + "\n".join(f"Cpin{k} p{k} 0 {{3f*kc}}\nXrp{k} vdd 0 p{k} q{k} refbuf" for k in range(8)) + """
""" + "\n".join(f"Cdm{k} r{k} 0 {{cdivin*kc}}" for k in range(0, 8))


def dco_deck(c, wire, cc, fine_steps, stop_ns, ff=0):
    return f"""* PIPRA blocks bench: DCO band {cc}, fine {fine_steps}
.include MODELS
.include CELLS
.param wire={wire} cdivin={CDIVIN}
Vdd vdd 0 {c.vdd}
Von on 0 {c.vdd}
Ven en 0 PWL(0 0 {START_NS}n 0 {START_NS + 0.01}n {c.vdd})
{code_sources(c.vdd, cc, fine_steps, ff)}
Xbias vdd 0 on vbn vbp bias
Xdco vdd 0 en vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7 dco
{RING_LOADS}
* the held state (en low: a0 high, b0 low) as the operating point's start, and a 1 GOhm shunt on every
* node: the switched-capacitor plates and the held latch have no DC path otherwise
.options rshunt=1e9
.nodeset v(r0)={c.vdd} v(r5)=0 v(r2)={c.vdd} v(r7)=0 v(r4)=0 v(r1)={c.vdd} v(r6)=0 v(r3)={c.vdd}
.tran 2p {stop_ns}n 0 2p
.control
run
wrdata ring.txt v(r0) v(r4) v(en)
echo done = 1
.endc
.end
"""


def periods(t, v, level, t0, t1):
    tc = [x for x in spice.crossings(t, v, level) if t0 <= x <= t1]
    if len(tc) < 2:
        raise spice.SimError(f"fewer than two r0 edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return (tc[-1] - tc[0]) / (len(tc) - 1)


def measure_dco(c, wire):
    jobs = []
    for cc in range(32):
        stop = seg_start(len(FINE))
        jobs.append((f"dco_c{cc:02d}", dco_deck(c, wire, cc, FINE, stop), ["done"]))
    res = spice.run_many(c, jobs)
    table = {}
    for cc, (_, d) in enumerate(res):
        t, (r0, r4, en) = spice.read_wrdata(d / "ring.txt", 3)
        row = []
        for s, _ in enumerate(FINE):
            w0, w1 = seg_window(s)
            T = periods(t, r0, c.vdd / 2, w0 * 1e-9, w1 * 1e-9)
            row.append(1e-9 / T if T > 0 else float("nan"))       # GHz
        table[cc] = row
    return table


def latency(c, wire):
    """Restart latency: en crossing vdd/2 to the first edge of r0 (a0) or r4 (b0); phase of r4 against r0."""
    out = []
    for cc, ff in ((0, 0), (16, 32), (31, 63)):
        text = dco_deck(c, wire, cc, None, START_NS + 3.0, ff)
        _, d = spice.run(c, f"lat_c{cc}_f{ff}", text, ["done"])
        t, (r0, r4, en) = spice.read_wrdata(d / "ring.txt", 3)
        te = spice.crossings(t, en, c.vdd / 2)[0]
        first = min(x for x in spice.crossings(t, r0, c.vdd / 2, False) + spice.crossings(t, r4, c.vdd / 2)
                    + spice.crossings(t, r0, c.vdd / 2) + spice.crossings(t, r4, c.vdd / 2, False) if x > te)
        r0r = [x for x in spice.crossings(t, r0, c.vdd / 2) if x > te + 0.5e-9]
        r4r = [x for x in spice.crossings(t, r4, c.vdd / 2) if x > r0r[0]]
        T = r0r[1] - r0r[0]
        out.append(dict(cc=cc, ff=ff, lat_ps=(first - te) * 1e12, diff_deg=360 * (r4r[0] - r0r[0]) / T))
    return out


def tdc_deck(c, wire, dts_ps):
    """One start/stop pair every 0.5 ns; stop delayed by dt; code read 0.35 ns after start.
    Maximum step 1 ps: at 2 ps this deck stopped on 'timestep too small' (docs/failures.md)."""
    n = len(dts_ps)
    per = 0.5
    st, sp = [], []
    for i, dt in enumerate(dts_ps):
        t0 = 0.1 + i * per
        st += [f"{t0:.4f}n 0", f"{t0 + 0.015:.4f}n {c.vdd}", f"{t0 + 0.25:.4f}n {c.vdd}",
               f"{t0 + 0.265:.4f}n 0"]
        ts = t0 + dt * 1e-3
        sp += [f"{ts:.4f}n 0", f"{ts + 0.015:.4f}n {c.vdd}", f"{t0 + 0.45:.4f}n {c.vdd}",
               f"{t0 + 0.465:.4f}n 0"]
    tout = " ".join(f"{0.1 + i * per + 0.35:.4f}n" for i in range(n))
    probes = " ".join(f"v(t{i})" for i in range(16))
    return f"""* PIPRA blocks bench: TDC code against the start-stop interval
.include MODELS
.include CELLS
.param wire={wire}
Vdd vdd 0 {c.vdd}
Vst start 0 PWL(0 0 {' '.join(st)})
Vsp stop 0 PWL(0 {c.vdd} 0.05n {c.vdd} 0.065n 0 {' '.join(sp)})
Xtdc vdd 0 start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tdc
.tran 1p {0.1 + n * per:.3f}n 0 1p
.control
run
wrdata tdc.txt {probes}
echo done = 1
.endc
.end
""", [0.1e-9 + i * per * 1e-9 + 0.35e-9 for i in range(n)]


def measure_tdc(c, wire):
    dts = list(range(0, 92, 2))
    text, tread = tdc_deck(c, wire, dts)
    _, d = spice.run(c, "tdc_sweep", text, ["done"])
    t, cols = spice.read_wrdata(d / "tdc.txt", 16)
    codes = []
    for tr in tread:
        i = min(range(len(t)), key=lambda j: abs(t[j] - tr))
        codes.append(sum(1 for k in range(16) if cols[k][i] > c.vdd / 2))
    lin = [(dt, cd) for dt, cd in zip(dts, codes) if 0 < cd < 16]
    if len(lin) < 3:
        raise spice.SimError(f"TDC: too few codes inside the range: {codes}")
    n = len(lin)
    mx = sum(x for x, _ in lin) / n
    my = sum(y for _, y in lin) / n
    slope = sum((x - mx) * (y - my) for x, y in lin) / sum((x - mx) ** 2 for x, _ in lin)
    step = 1 / slope
    mono = all(b >= a for a, b in zip(codes, codes[1:]))
    return dict(step_ps=step, codes=codes, dts=dts, monotonic=mono)


def div_deck(c, wire, nsel, fclk_ghz, ncyc):
    T = 1 / fclk_ghz
    stop = 0.2 + (ncyc + 2) * T
    nb = bits(nsel, 3, "n")
    return f"""* PIPRA blocks bench: divider at N = {10 + nsel}, clock {fclk_ghz:.3f} GHz
.include MODELS
.include CELLS
.param wire={wire}
Vdd vdd 0 {c.vdd}
Vclk clk 0 PULSE(0 {c.vdd} 0.2n 15p 15p {T / 2 - 0.015:.5f}n {T:.5f}n)
Vsync sync 0 PWL(0 {c.vdd} 0.1n {c.vdd} 0.11n 0)
Vos os 0 0
Vn0 n0 0 {c.vdd * nb['n0']}
Vn1 n1 0 {c.vdd * nb['n1']}
Vn2 n2 0 {c.vdd * nb['n2']}
Xdiv vdd 0 clk sync os n0 n1 n2 fb div
.tran 2p {stop:.3f}n 0 2p
.control
run
wrdata div.txt v(clk) v(fb)
echo done = 1
.endc
.end
"""


def measure_div(c, wire, fclk_ghz):
    errors, detail = 0, {}
    for nsel in range(5):
        N = 10 + nsel
        _, d = spice.run(c, f"div_n{N}", div_deck(c, wire, nsel, fclk_ghz, 8 * N), ["done"])
        t, (clk, fb) = spice.read_wrdata(d / "div.txt", 2)
        ck = spice.crossings(t, clk, c.vdd / 2)
        fr = spice.crossings(t, fb, c.vdd / 2)
        counts = [sum(1 for x in ck if a < x <= b) for a, b in zip(fr, fr[1:])]
        bad = sum(1 for k in counts if k != N)
        if len(counts) < 5:
            bad += 5 - len(counts)          # missing fb edges are wrong counts too
        errors += bad
        detail[N] = counts
    return errors, detail


def power_deck(c, wire, cc, ff):
    codes = code_sources(c.vdd, cc, None, ff)
    pins = " ".join(f"p{k}" for k in range(8))
    secs = " ".join(f"sec{k}" for k in range(8))
    ts = " ".join(f"t{k}" for k in range(16))
    # 1 ps steps: at 2 ps the ff deck stopped with "timestep too small" about 1.1 to 2.8 ns in, in the
    # divider's first cycles (docs/failures.md); at 1 and 1.5 ps it ran through with the same power.
    return f"""* PIPRA blocks bench: power of every analog block at 3.0 GHz with the reference
.include MODELS
.include CELLS
.param wire={wire} cdivin={CDIVIN}
Vdd vdd 0 {c.vdd}
Vref ref 0 PULSE(0 {c.vdd} 1n 20p 20p 1.98n 4n)
Von on 0 {c.vdd}
Ven en 0 {c.vdd}
{codes}
Vn0 n0 0 0
Vn1 n1 0 {c.vdd}
Vn2 n2 0 0
Vsync sync 0 0
Vos os 0 0
Vcal cal 0 0
Xtop vdd 0 ref on en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 n0 n1 n2 sync os cal {pins} {secs} {ts} elq ref2
+ pipra_analog
.tran 1p 11n 0 1p uic
.control
run
meas tran iavg avg i(Vdd) from=3n to=11n
let pw = -iavg * {c.vdd} * 1e3
echo power_mw = $&pw
.endc
.end
"""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--wire", type=float, default=1.0)
    a = ap.parse_args()
    c = spice.Corner()
    wire = a.wire
    out = {}

    table = measure_dco(c, wire)
    bands = sorted(table.values(), key=lambda r: -r[0])           # fastest band first (code up = slower)
    f_max = max(r[0] for r in bands)
    f_min = min(r[-1] for r in bands)
    overl = []
    for hi, lo in zip(bands, bands[1:]):
        # lower band lo: range [lo[-1], lo[0]]; next band up hi: [hi[-1], hi[0]]
        overl.append((lo[0] - hi[-1]) / (lo[0] - lo[-1]) * 100)
    mono = all(all(b < a for a, b in zip(r, r[1:])) for r in bands)
    # fine LSB near 3.0 GHz: the band whose fine range holds 3.0 GHz, slope over fine 16..48
    near = min(bands, key=lambda r: abs(r[2] - 3.0))
    lsb_mhz = (near[1] - near[3]) / 32 * 1e3
    print(f"f_min_ghz = {f_min:.4f}")
    print(f"f_max_ghz = {f_max:.4f}")
    print(f"band_overlap_pct = {min(overl):.2f}")
    print(f"fine_lsb_mhz = {lsb_mhz:.3f}")
    print(f"fine_monotonic = {1 if mono else 0}")
    out["dco"] = {str(k): v for k, v in table.items()}

    lat = latency(c, wire)
    print(f"restart_latency_ps = {max(x['lat_ps'] for x in lat):.2f}")
    print(f"start_phase_err_deg = {max(abs(x['diff_deg'] - 180) for x in lat):.2f}")
    out["latency"] = lat

    tdc = measure_tdc(c, wire)
    print(f"tdc_step_ps = {tdc['step_ps']:.3f}")
    print(f"tdc_span_taps = {16 * tdc['step_ps'] / 50.0:.3f}")
    print(f"tdc_monotonic = {1 if tdc['monotonic'] else 0}")
    out["tdc"] = tdc

    errs, detail = measure_div(c, wire, 1.1 * f_max)
    print(f"div_clock_ghz = {1.1 * f_max:.3f}")
    print(f"div_errors = {errs}")
    out["div"] = detail

    # the band and fine code nearest 3.0 GHz for the power run (fine interpolated on the 5 points)
    cc = min(table, key=lambda k: abs(table[k][2] - 3.0))
    row = table[cc]
    ff = min(range(64), key=lambda x: abs(
        (row[min(4, x // 16)] + (row[min(4, x // 16 + 1)] - row[min(4, x // 16)]) * (x % 16) / 16) - 3.0))
    got, _ = spice.run(c, "power", power_deck(c, wire, cc, ff), ["power_mw"])
    print(f"power_mw = {got['power_mw']:.3f}")
    out["power"] = dict(coarse=cc, fine=ff, mw=got["power_mw"])

    (c.dir / "blocks.json").write_text(json.dumps(out, indent=1))


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"blocks: simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
