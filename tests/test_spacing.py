"""Tests of benches/spacing.py's pure-Python parts (the draw of delvtrand per FinFET, the flattening, the spacing
error from edge times), and one cheap ngspice check that the kit's BSIM-CMG takes delvtrand as an instance
parameter and that it moves the threshold by that many volts."""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spacing  # noqa: E402
import spice  # noqa: E402

CELLS = ["dcell", "dload", "bias", "tapbuf", "refbuf", "sampler", "tdc", "div"]


# ---- the draw ---------------------------------------------------------------------------------------------
def test_draw_is_numpy_default_rng_scaled_by_fins():
    nfins = [1, 4, 16, 2, 105]
    got = spacing.draw(7, nfins)
    z = np.random.default_rng(7).standard_normal(5)
    assert got == pytest.approx(z * 0.020 / np.sqrt(nfins), rel=1e-15)
    assert np.array_equal(spacing.draw(7, nfins), got)            # fixed seed, same draw
    assert not np.allclose(spacing.draw(8, nfins), got)


def test_draw_sigma_follows_one_over_sqrt_fins():
    d1 = spacing.draw(3, [1] * 20000)
    d16 = spacing.draw(3, [16] * 20000)
    assert np.std(d1) == pytest.approx(0.020, rel=0.03)
    assert np.std(d16) == pytest.approx(0.005, rel=0.03)
    assert d16 == pytest.approx(d1 / 4, rel=1e-12)                  # same z, scaled


def test_seeds_are_twenty_fixed():
    assert spacing.SEEDS == tuple(range(1, 21))


# ---- the flattening ---------------------------------------------------------------------------------------
TOY = """
* a toy library
.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt
+ nfin=3
Cw y vss {0.15f*kc}   ; wire
.ends inv
.subckt buf2 vdd vss a y params: cl=1f
Xi1 vdd vss a m inv
Xi2 vdd vss m y inv
Cl m 0 {cl*2}
R1 y m 1k
.ends buf2
"""

TOP = """* top
.include CELLS
Vdd vdd 0 0.7
Xb vdd 0 in out buf2 cl=3f
Nx out in 0 0 nmos_lvt nfin=4
.control
run
.endc
"""


def test_flatten_names_nodes_and_params():
    flat = spacing.flatten(TOP, TOY)
    dev = [ln for ln in flat if ln and not ln.startswith(("*", "."))]
    assert "n.xb.xi1.np xb.m in vdd vdd pmos_lvt nfin=2" in dev
    assert "n.xb.xi1.nn xb.m in 0 0 nmos_lvt nfin=3" in dev          # continuation joined, vss -> 0
    assert "n.xb.xi2.np out xb.m vdd vdd pmos_lvt nfin=2" in dev
    assert "c.xb.xi2.cw out 0 {0.15f*kc}" in dev                      # inline comment dropped
    assert "c.xb.cl xb.m 0 {(3f)*2}" in dev                           # instance parameter substituted
    assert "r.xb.r1 out xb.m 1k" in dev
    assert "Nx out in 0 0 nmos_lvt nfin=4" in dev                     # top-level FinFET kept
    assert not any(re.match(r"(?i)^\.include\s+CELLS", ln) for ln in flat)
    assert not any(ln.lower().startswith("xb ") for ln in flat)
    assert flat[-3:] == [".control", "run", ".endc"]
    fets = spacing.finfets(flat)
    assert [n for _, n, _ in fets] == ["n.xb.xi1.np", "n.xb.xi1.nn", "n.xb.xi2.np", "n.xb.xi2.nn", "Nx"]
    assert [f for _, _, f in fets] == [2, 3, 2, 3, 4]


def test_with_offsets_appends_one_value_a_finfet():
    flat = spacing.flatten(TOP, TOY)
    fets = spacing.finfets(flat)
    text = spacing.with_offsets(flat, fets, [0.001, -0.002, 0.003, -0.004, 0.005]).splitlines()
    got = [ln for ln in text if "delvtrand=" in ln]
    assert len(got) == 5
    assert got[1].endswith("nfin=3 delvtrand=-2.000000e-03")
    with pytest.raises(spice.SimError):
        spacing.finfets(text)                                         # already carries delvtrand
    with pytest.raises(spice.SimError):
        spacing.with_offsets(flat, fets, [0.0] * 4)


@pytest.mark.parametrize("top,lib", [
    ("Xb vdd 0 in buf2\n", TOY),                                      # port count
    ("Xb vdd 0 in out nosuch\n", TOY),                                # unknown subcircuit
    ("Xb vdd 0 in out buf2 cx=1f\n", TOY),                            # unknown parameter
    ("Xb vdd 0 in out bad\n", ".subckt bad vdd vss a y\nQ1 y a vss npn\n.ends\n"),
    ("Xb vdd 0 in out bad\n", ".subckt bad vdd vss a y\n.param k=2\nR1 y a {k}\n.ends\n"),
    ("Xb vdd 0 in out bad\n", ".subckt bad vdd vss a y\nR1 y a 1k\n"),
])
def test_flatten_fails_loudly(top, lib):
    with pytest.raises(spice.SimError):
        spacing.flatten(top, lib)


def _count_fets(text):
    """FinFETs a subcircuit holds, counted independently of the flattener (N lines and X instances)."""
    subs, cur = {}, None
    for ln in text.splitlines():
        s = ln.strip().lower()
        if s.startswith(".subckt"):
            cur = s.split()[1]
            subs[cur] = []
        elif s.startswith(".ends"):
            cur = None
        elif cur and s[:1] in ("n", "x"):
            subs[cur].append(s.split())

    def n(name):
        return sum(1 if t[0][0] == "n" else n([x for x in t if "=" not in x][-1]) for t in subs[name])
    return n


def test_flatten_the_deck_on_todays_cells():
    """The spacing deck flattened from the project's cells: one FinFET line for each FinFET of the
    hierarchy (whatever the cells hold), every node name mapped, and the same lines again on a second call."""
    cells = "\n".join((ROOT / "analog" / f"{c}.sp").read_text() for c in CELLS)
    cells += "\n" + (ROOT / "analog" / "dco.sp").read_text()
    deck = spacing.DECK.read_text()
    flat = spacing.flatten(deck, cells)
    n = _count_fets(cells)
    want = n("bias") + n("dco") + 8 * n("tapbuf") + 8 * n("refbuf")
    fets = spacing.finfets(flat)
    assert len(fets) == want
    assert len({name.lower() for _, name, _ in fets}) == want        # unique names
    assert spacing.flatten(deck, cells) == flat


# ---- the spacing error ------------------------------------------------------------------------------------
def _edges(T, delta, n, t_start=0.2e-9, jitter=None):
    """Rising edges of p0..p7: tap k at t_start + j*T + k*T/8 + delta[k] (+ jitter[j][k])."""
    return [[t_start + j * T + k * T / 8 + delta[k] + (jitter[j][k] if jitter else 0.0) for j in range(n)]
            for k in range(8)]


def test_spacing_errors_of_known_offsets():
    T = 1 / 3e9
    delta = np.array([0, 1.0, -0.5, 0.25, 2.0, -1.5, 0.0, 0.75]) * 1e-12
    err, Tm = spacing.spacing_errors(_edges(T, delta, 14), 1.0e-9, 8)
    assert Tm == pytest.approx(T, rel=1e-12)
    want = np.roll(delta, -1) - delta                                  # p8 = p0 one period on
    assert err == pytest.approx(want, abs=1e-18)
    assert sum(err) == pytest.approx(0, abs=1e-18)


def test_spacing_errors_mean_over_periods_and_start():
    T = 1 / 3e9
    rng = np.random.default_rng(0)
    jit = (rng.standard_normal((20, 8)) * 0.1e-12).tolist()
    edges = _edges(T, np.zeros(8), 20, jitter=jit)
    err, _ = spacing.spacing_errors(edges, 1.0e-9, 8)
    e0 = [x for x in edges[0] if x >= 1.0e-9]
    j0 = edges[0].index(e0[0])                                         # the first p0 edge at or after t0
    j = np.array(jit[j0:j0 + 9])
    tper = (j[8, 0] - j[0, 0]) / 8
    d = np.array([[j[i, k + 1] - j[i, k] if k < 7 else j[i + 1, 0] - j[i, 7] for k in range(8)]
                  for i in range(8)])
    assert err == pytest.approx(d.mean(axis=0) - tper / 8, abs=1e-18)


def test_spacing_errors_fail_on_too_few_edges_or_wrong_order():
    T = 1 / 3e9
    with pytest.raises(spice.SimError):
        spacing.spacing_errors(_edges(T, np.zeros(8), 8), 1.0e-9, 8)
    bad = np.zeros(8)
    bad[3] = 0.2 * T                                                   # p3 after p4
    with pytest.raises(spice.SimError):
        spacing.spacing_errors(_edges(T, bad, 14), 1.0e-9, 8)
    edges = _edges(T, np.zeros(8), 14)
    edges[5] = []
    with pytest.raises(spice.SimError):
        spacing.spacing_errors(edges, 1.0e-9, 8)


# ---- the kit: delvtrand is a threshold offset in volts ----------------------------------------------------
DVT_DECK = """* delvtrand check: 1-fin nmos_lvt and pmos_lvt at |Vds| = 50 mV, with and without delvtrand=+20 mV
.include {models}
.temp 25
Vd0 d0 0 0.05
Vd1 d1 0 0.05
Vd2 d2 0 -0.05
Vd3 d3 0 -0.05
Vg g 0 0
Egp gp 0 g 0 -1
N0 d0 g 0 0 nmos_lvt nfin=1
N1 d1 g 0 0 nmos_lvt nfin=1 delvtrand=0.02
N2 d2 gp 0 0 pmos_lvt nfin=1
N3 d3 gp 0 0 pmos_lvt nfin=1 delvtrand=0.02
.dc Vg 0 0.7 0.0005
.control
run
wrdata out.txt i(vd0) i(vd1) i(vd2) i(vd3)
.endc
.end
"""


def test_delvtrand_is_threshold_offset(tmp_path):
    """+20 mV of delvtrand moves the gate voltage at a fixed subthreshold and near-threshold current by
    20 mV (it lowers |Vth|, for n and p alike); the mismatch set's sign is symmetric, so only the size
    matters there."""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    (tmp_path / ".spiceinit").write_text(f"osdi {spice.OSDI}\nset num_threads=1\n")
    (tmp_path / "dvt.sp").write_text(DVT_DECK.format(models=models))
    p = subprocess.run(["ngspice", "-b", "dvt.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert not re.search(r"(?i)unrecognized parameter \(delvtrand\)", p.stdout + p.stderr)
    d = np.loadtxt(tmp_path / "out.txt")
    vg, cur = d[:, 0], [np.abs(d[:, c]) for c in (1, 3, 5, 7)]
    for ic in (1e-7, 1e-6):
        v = [float(np.interp(math.log(ic), np.log(x + 1e-30), vg)) for x in cur]
        assert v[1] - v[0] == pytest.approx(-0.020, abs=2e-4)          # nmos
        assert v[3] - v[2] == pytest.approx(-0.020, abs=2e-4)          # pmos


# ---- the settled window -----------------------------------------------------------------------------------
def test_settle_window_is_the_first_that_holds_to_the_next():
    e = lambda x: np.full(8, x * 1e-12)                                # noqa: E731
    wins = [(0.0, e(2.0)), (1.0, e(0.9)), (2.0, e(0.5)), (3.0, e(0.47)), (4.0, e(0.45))]
    i, dif = spacing.settle_window(wins, 0.05)
    assert i == 2 and dif == pytest.approx(0.03)
    assert spacing.settle_window(wins[:3], 0.05) is None               # still moving at the last window
    assert spacing.settle_window([(0.0, e(0.1)), (1.0, e(0.1))], 0.05) == (0, 0.0)
