"""Tests of the real-number block models (model/dco.sv, model/phsel_tdc.sv, model/div.sv, model/analog_top.sv)
through the model harness's blocks mode (the logic disconnected, the harness driving the analog top as one
search step does), against expectations computed here from the models' stated equations:
  - frequency at a code between the measured ones (piecewise linear in period), with and without dco_df;
  - the restart latency (en's retimed edge to the first ring edge), the later edges' slip and the stop state
    (r0..r3 high);
  - the tap spacing (T/8, taps in dco.sp's order);
  - 40 detector readings after a restart at a known frequency: the sector and the TDC code of the interval
    from the decision instant to tap k+1, counted against non-uniform tdc_edge values (which a uniform
    step would read otherwise);
  - the divider: ratio N = 10..14 and j1's high time in the normal mode, from a gate-level run of the divider's
    equations (docs/analog.md) (prescaler and Johnson counter) written here, and the one-shot's time (edge #4N plus
    div_delay, counted from the release with r0 high in the stop state);
  - fit_slip: the slip it gives for a search step's fb lead puts the model's step on that lead;
and fit_params on a small blocks dict. The parameter set is this file's own (tests/cases/model_params.txt,
written by the test), not measured data. The harness is built once (Verilator, -j 2) in a temporary folder.
"""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_run as mr  # noqa: E402

CASES = ROOT / "tests" / "cases"
FINE = mr.FINE_CODES
F_REF = 250e6


def bands():
    """32 made-up bands: 5.2 GHz at band 0, fine 0, down by 4.1 % a band, and 9 % over the fine range with a
    bend (the period is not linear in the code over the whole range, only between measured codes)."""
    out = {}
    for cc in range(32):
        top = 5.2e9 * 0.959 ** cc
        out[cc] = [top * (1 - 0.09 * (x / 63) - 0.01 * (x / 63) ** 2) for x in FINE]
    return out


PARAMS = dict(f_ref=F_REF, dco_band=bands(), dco_latency=31.7e-12, dco_slip=23.9e-12,
              tdc_edge=[e * 1e-12 for e in (5.1, 8.9, 13.2, 18.3, 22.0, 27.2, 31.0, 36.6, 40.5, 45.8, 49.9,
                                            55.1, 59.3, 64.4, 68.9, 73.8)],
              tdc_step=4.6e-12, det_delta=14.1e-12, det_sector=17.3e-12, div_delay=97e-12, dco_df=0.0)


def write_case(name, **over):
    CASES.mkdir(parents=True, exist_ok=True)
    p = dict(PARAMS, **over)
    path = CASES / name
    mr.write_params(path, p)
    return path, p


def period(p, cc, x):
    f = p["dco_band"][cc]
    s = min(3, max(i for i in range(4) if FINE[i] <= x))
    p0, p1 = 1 / f[s], 1 / f[s + 1]
    return p0 + (p1 - p0) * (x - FINE[s]) / (FINE[s + 1] - FINE[s])


def freq(p, cc, x):
    return 1 / period(p, cc, x) + p["dco_df"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return mr.build(tmp_path_factory.mktemp("model_build"))


# a code near 3.0 GHz, between the measured fine codes 32 and 48
CC, FF = 13, 37


@pytest.fixture(scope="module")
def base(binary):
    path, p = write_case("model_params.txt")
    return mr.run_blocks(binary, path, CC, FF, n=12), p


def test_frequency_at_code(base):
    r, p = base
    f = freq(p, CC, FF)
    assert r["f_code_hz"] == pytest.approx(f, rel=1e-6)
    assert r["f_hz"] == pytest.approx(f, rel=1e-6)          # from the p0 edges over 20 reference cycles
    # not the frequency interpolated linearly in frequency: the model must interpolate in period
    f_lin = p["dco_band"][CC][2] + (p["dco_band"][CC][3] - p["dco_band"][CC][2]) * (FF - 32) / 16
    assert abs(r["f_hz"] / f_lin - 1) > 1e-6


def test_frequency_offset(binary):
    path, p = write_case("model_params_df.txt", dco_df=3.3e6)
    r = mr.run_blocks(binary, path, CC, FF, n=12)
    assert r["f_hz"] == pytest.approx(freq(p, CC, FF), rel=1e-6)
    assert r["f_hz"] - 1 / period(p, CC, FF) == pytest.approx(3.3e6, rel=1e-3)


def test_restart_latency_and_stop(base):
    r, p = base
    assert r["lat_ps"] == pytest.approx(p["dco_latency"] * 1e12, abs=0.01)
    assert r["stop_taps"] == 0b0000_1111          # en low: a0 = r0 high, b0 = r4 low (dco.sp), r0..r3 high
    assert r["stop_run"] == 0


def test_tap_spacing(base):
    r, p = base
    T = 1 / freq(p, CC, FF)
    for k in range(1, 8):
        assert r[f"tap_ps_{k}"] == pytest.approx(k * T / 8 * 1e12, abs=0.01)


def expected_reading(p, t_s, t_r, f):
    """(sec pattern as the harness prints it, t') for the ring restarted at t_s (enr's rise): phase 1/2 held
    until t_s + L + S, then 1/2 + f (t - t_s - L - S); tap j rises at phase m + j/8."""
    t_sec, td = t_r + p["det_sector"], t_r + p["det_delta"]     # the samplers' decision, the TDC's start
    t0 = t_s + p["dco_latency"] + p["dco_slip"]
    phi = 0.5 + f * max(0.0, t_sec - t0)
    x = 8 * phi
    n = math.ceil(x - 1e-9) - 1
    k = n % 8
    t_next = t0 + ((n + 1) / 8 - 0.5) / f
    dt = t_next - td
    tp = sum(1 for s in p["tdc_edge"] if s <= dt)
    sec = ["0"] * 8
    for q in range(4):
        sec[(k - q) % 8] = "1"
    return "".join(reversed(sec)), tp           # printed MSB (sec7) first


def test_detector_readings(base):
    r, p = base
    f = freq(p, CC, FF)
    t_s = r["t_start_ps"] * 1e-12
    assert len(r["ref"]) == 40
    seen_t, seen_k = set(), set()
    for i, t_r, sec, tp in r["ref"]:
        esec, etp = expected_reading(p, t_s, t_r, f)
        assert (sec, tp) == (esec, etp), f"reading {i} at {t_r * 1e12:.3f} ps"
        seen_t.add(tp)
        seen_k.add(sec)
    # the readings cover most of the TDC's codes and several sectors (the ring is 0.3 % off 12 * f_ref) ...
    assert len(seen_t) >= 8 and len(seen_k) >= 2
    # ... and the measured, non-uniform edges matter: a TDC of uniform steps would read otherwise somewhere
    uni = dict(p, tdc_edge=[p["tdc_edge"][-1] * (i + 1) / 16 for i in range(16)])
    assert any(expected_reading(uni, t_s, t_r, f)[1] != tp for _, t_r, _, tp in r["ref"])


def johnson_divider(n):
    """The divider's equations (docs/analog.md), gate by gate: prescaler q1' = NOR(q1, q2 & mc), q2' = q1
    at each ck edge; the mod-5 Johnson counter j1' = NOR(j2, j3), j2' = j1, j3' = j2 at each q1 fall (q1b
    rise); mc = n0*j1*!j2 + n1*j3 + n2*(j1 + j3). Start q1 = 1, every other state 0. Returns j1 after each ck edge #0, #1, ..."""
    n0, n1, n2 = (n - 10) & 1, ((n - 10) >> 1) & 1, ((n - 10) >> 2) & 1
    q1, q2, j1, j2, j3 = 1, 0, 0, 0, 0
    out = []
    for _ in range(6 * n):
        mc = (n0 and j1 and not j2) or (n1 and j3) or (n2 and (j1 or j3))
        q1n = int(not (q1 or (q2 and mc)))
        q2 = q1
        if q1 == 1 and q1n == 0:                   # q1 falls: q1b rises, the counter steps
            j1, j2, j3 = int(not (j2 or j3)), j1, j2
        q1 = q1n
        out.append(j1)
    return out


@pytest.mark.parametrize("n", [10, 11, 12, 13, 14])
def test_divider(binary, n):
    path, p = write_case("model_params.txt")
    r = mr.run_blocks(binary, path, CC, FF, n=n)
    j = johnson_divider(n)
    rises = [i for i in range(1, len(j)) if j[i] and not j[i - 1]]
    assert j[0] == 1                                # j1 rises at edge #0
    assert rises[0] == n and rises[1] == 2 * n      # and at #N, #2N
    high = next(i for i in range(len(j)) if not j[i])
    assert r["div_ratio"] == n and r["div_ratio2"] == n
    assert r["div_high"] == high
    # one-shot: edge #0 is the release (r0 high in the stop state), edge #k at phase 1/2 + k - 1/2 after the
    # restart, so edge #4N comes (4N - 1/2) periods after the later edges' start (L + S), and fb div_delay later
    f = freq(p, CC, FF)
    exp = p["dco_latency"] + p["dco_slip"] + (4 * n - 0.5) / f + p["div_delay"]
    assert r["os_fb_ps"] == pytest.approx(exp * 1e12, abs=0.01)


@pytest.mark.parametrize("lead_ps", [-37.0, 12.5, 61.0])
def test_fit_slip_puts_the_step_on_the_lead(binary, tmp_path, lead_ps):
    # a transistor step's fb lead at a ring frequency near 12 * f_ref: the slip fitted to it, and the model's
    # own step at that frequency (dco_df) must read the same lead, and the sign that goes with it
    f = 12 * F_REF * 1.004
    df = f - freq(PARAMS, CC, FF)
    s = mr.fit_slip(PARAMS, 12, f, lead_ps * 1e-12)
    assert s > 0
    path = tmp_path / "params.txt"
    mr.write_params(path, dict(PARAMS, dco_slip=s, dco_df=df))
    r = mr.run_blocks(binary, path, CC, FF, n=12)
    assert r["f_hz"] == pytest.approx(f, rel=1e-6)
    assert r["os_fb_lead_ps"] == pytest.approx(lead_ps, abs=0.01)
    assert r["os_fast"] == (1 if lead_ps > 0 else 0)
    assert r["lat_ps"] == pytest.approx(PARAMS["dco_latency"] * 1e12, abs=0.01)


def test_slip_is_required(tmp_path):
    with pytest.raises(mr.ModelError):
        mr.write_params(tmp_path / "p.txt", {k: v for k, v in PARAMS.items() if k != "dco_slip"})
    with pytest.raises(mr.ModelError):
        mr.write_params(tmp_path / "p.txt", dict(PARAMS, dco_slip=-1e-12))
    mr.write_params(tmp_path / "p.txt", PARAMS)
    text = (tmp_path / "p.txt").read_text()
    (tmp_path / "q.txt").write_text("".join(ln + "\n" for ln in text.splitlines() if not ln.startswith("dco_slip")))
    with pytest.raises(mr.ModelError):
        mr.read_params(tmp_path / "q.txt")
    assert mr.read_params(tmp_path / "p.txt")["dco_slip"] == pytest.approx(PARAMS["dco_slip"])


def test_fit_params():
    blocks = dict(
        dco={str(cc): [x / 1e9 for x in v] for cc, v in bands().items()},
        latency=[dict(cc=0, ff=0, lat_ps=20.0), dict(cc=13, ff=32, lat_ps=33.0), dict(cc=31, ff=63, lat_ps=70.0)],
        tdc=dict(step_ps=4.7, mean_step_ps=4.6, edges_ps=[4.6 * (i + 1) for i in range(16)]),
        div={"12": [12] * 8}, div_delay_ps=97.0, det=dict(delta_s=15.2e-12, sector_s=18.0e-12),
        search_step=dict(n=12, trials=dict(fast=dict(f_hz=3.031e9, fb_lead_ps=18.4),
                                           slow=dict(f_hz=2.969e9, fb_lead_ps=-310.2))))
    p = mr.fit_params(blocks)
    # the slip: 4 reference periods less L, (4N - 1/2) periods of the trial's ring, Tf and the trial's lead,
    # the mean over the trials
    own = [4 / F_REF - 33.0e-12 - 47.5 / f - 97.0e-12 - lead * 1e-12
           for f, lead in ((3.031e9, 18.4), (2.969e9, -310.2))]
    assert p["dco_slip"] == pytest.approx(sum(own) / 2, abs=1e-16)
    # band 13 at fine 32 is the measured point nearest 3.0 GHz
    f13 = bands()[13][2]
    assert abs(f13 - 3.0e9) < abs(bands()[0][0] - 3.0e9)
    assert p["dco_latency"] == pytest.approx(33.0e-12)
    assert p["det_delta"] == pytest.approx(15.2e-12)
    assert p["det_sector"] == pytest.approx(18.0e-12)
    assert p["tdc_step"] == pytest.approx(4.6e-12)
    assert p["dco_band"][5][1] == pytest.approx(bands()[5][1])
    assert p["tdc_edge"][15] == pytest.approx(16 * 4.6e-12)
    assert p["div_delay"] == pytest.approx(97.0e-12)
    # the divider's delay and the detector are measured: a blocks dict without either is refused
    for key in ("div_delay_ps", "det", "search_step"):
        b = dict(blocks)
        del b[key]
        with pytest.raises(mr.ModelError):
            mr.fit_params(b)
