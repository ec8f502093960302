# Adjacent-phase spacing: the spacing bench and DR-10's ranking

The specification's row: adjacent-phase spacing error of at most 4 ps, untrimmed, over the fixed-seed mismatch
set, on the DCO and tap buffers in transistors; mismatch is a threshold offset of 20 mV sigma for one fin,
scaling with 1/sqrt(fins). The architecture's budget for it: sigma per adjacent pair at most 1.05 ps at ss
(DR-10), and at most 20 minutes of CPU a corner.

## The bench (`benches/spacing.py`, signoff bench `spacing`, every corner)

- Deck: `benches/decks/spacing.sp`, the bias, the DCO and the eight tapbufs at one static band and fine code,
  with the DCO band deck's loads: 3 fF·kc and a refbuf replica on every tap pin, the divider's clock-input
  dummy (0.12 fF·kc) on every ring node: 250 FinFETs (bias 6, dco 196, tapbufs 32, replicas 16).
- Code of 3.0 GHz: found by the bench on the nominal deck at the corner: bisection on the bands at fine 32
  (five runs), then a secant on the fine code (one to three runs); the code must run within 1 % of 3.0 GHz.
  It finds band 15 fine 33 at tt, band 7 fine 15 at ss and band 21 fine 16 at ff (runs below).
- Mismatch: the deck is flattened from the cells read at run time (every FinFET of bias, dco, dcell, dload,
  tapbuf and refbuf on its own line, named as ngspice names them, `n.xdco.xa0.nsp`), and each FinFET gets
  `delvtrand = z · 0.020/sqrt(nfin)` V, z from numpy's `default_rng(seed)` in the flat deck's FinFET order,
  for the 20 seeds named in the bench, `SEEDS = (1, ..., 20)`. The flat nominal deck is run beside the
  hierarchical one at the same code: their pair errors must agree within 0.02 ps (they agree exactly,
  `flat_check_ps` 0.00000, at every corner).
- Measurement: 8 periods at the pins p0..p7 from the settled window's start (rising edges at vdd/2, linear
  between time points): err_k = mean over the periods of t(p[k+1]) - t(p[k]) - T/8, k = 0..7, p8 = p0 one period on; 160
  pair errors over the 20 seeds. Printed: `err_max_ps` (worst |err|), `sigma_ps` (sample standard deviation of
  the 160), `nominal_err_max_ps` (the seed-free deck), `spacing_f_ghz`, `seeds`, the code, the checks below,
  `cpu_min`, `bench_wall_min` and `sim_rate_ms_per_ns`.
- Step: trap at 2.5 ps fixed (about 133 steps a cycle at 3.0 GHz; the loop deck, which holds this ring, runs at
  2.5 ps at every corner; known here: the trap step's edge-to-edge error on the ring stays within 0.07 ps up to
  6 ps). The bench measures its own: the first seed again at 1.25 ps, `half_step_diff_ps` (worst change of a
  pair error).
- Settling: the nominal decks run to 16 ns after en plus two windows; the measured window is the first window
  of 8 periods, from 1.5 ns after en on, whose pair errors differ from the next window's by at most 0.05 ps
  (`settle_ns`, `settle_drift_ps`); none by 16 ns fails the bench. `nominal_err_max_late_ps` is the nominal
  deck's worst pair error in its last window, for the part of the start-up that creeps on beyond.
- threshold offset: BSIM-CMG's instance parameter DELVTRAND, checked on the kit (`tests/test_spacing.py::
  test_delvtrand_is_threshold_offset`, tt models, 1-fin nmos_lvt and pmos_lvt at |Vds| = 50 mV): +20 mV moves
  the gate voltage at 0.1 and 1 µA by -20.00 mV for both, i.e. +delvtrand lowers |Vth| by that many volts. The
  mismatch set's draw is symmetric, so the sign only matters for the ranking's "+1 sigma".

## Runs (2026-12-22, outside sign-off, under `benches/at_corner.py`)

The sign-off figures come from the CI run the README names. Outside sign-off, on the cells of a8a51a7 (the
DCO of docs/analog.md: 250 FinFETs in the deck, tapbufs of 10+10 and 20+20 fins), PIPRA_JOBS=2:

    PIPRA_JOBS=2 python3 benches/at_corner.py CORNER RUNDIR -- python3 benches/spacing.py

| corner | band, fine | f (GHz) | err_max_ps | sigma_ps | nominal_err_max_ps | seeds' f (GHz) | half_step_diff_ps | settle_ns | cpu_min | ms of CPU a simulated ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15, 33 | 2.9997 | 1.674 | 0.540 | 0.006 | 2.990..3.006 | 0.005 | 1.64 | 6.34 | 2179 |
| ss | 7, 15 | 2.9996 | 1.880 | 0.615 | 0.090 | 2.990..3.007 | 0.006 | 1.68 | 5.27 | 1734 |
| ff | 21, 16 | 3.0000 | 1.528 | 0.489 | 0.049 | 2.991..3.008 | 0.020 | 4.27 | 8.33 | 2102 |

The row is met at every corner with about half of the 4 ps limit to spare, and sigma at ss is 0.615 ps
against the 1.05 ps budget. The first cut (2+2 and 6+6 tapbufs, 16-fin dcells) gave 6.02, 7.05 and 5.62 ps
and 2.26 ps at ss (CI run of bf12e11). The ring settles within 1.7 ns of en at tt and ss and 4.3 ns at ff,
where the bench's window test (0.05 ps between windows of 8 periods) passes later.

## DR-10's ranking (`benches/spacing_rank.py`, ss, not in CI)

On the same deck, code, step and window, each device position gets +1 sigma of delvtrand alone: every FinFET
of one dcell, one dload, one tapbuf, one refbuf replica and the bias, and the dco's own FinFETs grouped by
name (the first of a group standing for it). d_k is the change of pair error k from the nominal deck. The
position's copies add copies × Σ_k d_k² / 8 to the pair variance (the copies' errors rotate around the ring);
the sum is a linear prediction of the bench's sigma. The five leading positions run again at -1 sigma, and
|d(+) + d(-)| shows what is not linear. The table below is generated by the script (rerun it to refresh it),
here by `PIPRA_JOBS=2 python3 benches/at_corner.py ss RUNDIR -- python3
benches/spacing_rank.py` on the cells of a8a51a7 (the run names 5b59618, whose cells differ only in comments).

<!-- BEGIN spacing_rank.py: generated, do not edit by hand -->
Run: `benches/spacing_rank.py` at corner ss (0.665 V, 125 °C, kr = kc = 1.15), 2026-12-22 01:29 UTC, on the cells of commit 5b59618; band 7, fine 15, 2.9996 GHz; trap step 2.5 ps, 8 periods from 1.68 ns after en (the settled window, changing by 0.007 ps to the next); +delvtrand lowers |Vth|; pair k is p_k to p_(k+1); 55 ngspice runs, 9.4 CPU minutes, 6.0 minutes of wall time.

Nominal deck: pair errors err_k = +0.000, +0.036, +0.031, -0.064, +0.022, +0.031, +0.034, -0.090 ps (worst 0.090 ps, spread over the pairs 0.046 ps).

| rank | position | fins | sigma (mV) | copies | worst abs(err_k) (ps) | worst abs(d_k) (ps) at pair k | period change (ppm) | pair variance (ps², copies × Σd²/8) | share (%) | at -1 sigma: worst abs(d_k), worst abs(d+ + d-) (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tapbuf nn1 (in xtb0) | 10 | 6.32 | 8 | 0.482 | 0.393 (k = 7) | +7 | 0.3058 | 80.9 | 0.396, 0.009 |
| 2 | dcell nsp (in xdco.xa0) | 184 | 1.47 | 8 | 0.211 | 0.121 (k = 7) | +263 | 0.0196 | 5.2 | 0.119, 0.005 |
| 3 | tapbuf np1 (in xtb0) | 10 | 6.32 | 8 | 0.093 | 0.093 (k = 0) | -3 | 0.0172 | 4.6 | 0.095, 0.009 |
| 4 | tapbuf np2 (in xtb0) | 20 | 4.47 | 8 | 0.173 | 0.084 (k = 7) | +21 | 0.0132 | 3.5 | 0.079, 0.008 |
| 5 | dcell nsn (in xdco.xa0) | 92 | 2.09 | 8 | 0.120 | 0.061 (k = 4) | +362 | 0.0095 | 2.5 | 0.062, 0.007 |
| 6 | dco nxb0 (and 3 like it) | 48 | 2.89 | 4 | 0.098 | 0.077 (k = 3) | -68 | 0.0047 | 1.2 | not run |
| 7 | dco nxa0 (and 3 like it) | 48 | 2.89 | 4 | 0.070 | 0.075 (k = 7) | -67 | 0.0046 | 1.2 | not run |
| 8 | tapbuf nn2 (in xtb0) | 20 | 4.47 | 8 | 0.066 | 0.024 (k = 0) | +0 | 0.0011 | 0.3 | not run |
| 9 | dcell nsn2 (in xdco.xa0) | 12 | 5.77 | 8 | 0.096 | 0.027 (k = 2) | -49 | 0.0010 | 0.3 | not run |
| 10 | dcell ntp (in xdco.xa0) | 184 | 1.47 | 8 | 0.101 | 0.011 (k = 7) | +40 | 0.0004 | 0.1 | not run |
| 11 | dcell nrp1 (in xdco.xa0) | 128 | 1.77 | 8 | 0.093 | 0.009 (k = 5) | +39 | 0.0003 | 0.1 | not run |
| 12 | dcell ntn (in xdco.xa0) | 92 | 2.09 | 8 | 0.093 | 0.010 (k = 2) | +30 | 0.0003 | 0.1 | not run |
| 13 | dcell nrn1 (in xdco.xa0) | 92 | 2.09 | 8 | 0.098 | 0.009 (k = 7) | +15 | 0.0001 | 0.0 | not run |
| 14 | dcell nsp2 (in xdco.xa0) | 8 | 7.07 | 8 | 0.085 | 0.005 (k = 6) | -14 | 0.0001 | 0.0 | not run |
| 15 | dco nein | 16 | 5.00 | 1 | 0.094 | 0.009 (k = 2) | +21 | 0.0000 | 0.0 | not run |
| 16 | bias nein (in xbias) | 32 | 3.54 | 1 | 0.095 | 0.008 (k = 2) | +21 | 0.0000 | 0.0 | not run |
| 17 | bias neip (in xbias) | 32 | 3.54 | 1 | 0.095 | 0.008 (k = 2) | +21 | 0.0000 | 0.0 | not run |
| 18 | dload nc2 (in xdco.xl0) | 312 | 1.13 | 8 | 0.089 | 0.003 (k = 4) | -45 | 0.0000 | 0.0 | not run |
| 19 | dcell nrn2 (in xdco.xa0) | 92 | 2.09 | 8 | 0.091 | 0.002 (k = 2) | -7 | 0.0000 | 0.0 | not run |
| 20 | dload nc1 (in xdco.xl0) | 156 | 1.60 | 8 | 0.089 | 0.002 (k = 4) | -32 | 0.0000 | 0.0 | not run |
| 21 | dcell nrp2 (in xdco.xa0) | 128 | 1.77 | 8 | 0.089 | 0.002 (k = 5) | -5 | 0.0000 | 0.0 | not run |
| 22 | refbuf nn (in xrp0) | 3 | 11.55 | 8 | 0.088 | 0.002 (k = 0) | +0 | 0.0000 | 0.0 | not run |
| 23 | dload nc0 (in xdco.xl0) | 78 | 2.26 | 8 | 0.090 | 0.001 (k = 4) | -23 | 0.0000 | 0.0 | not run |
| 24 | refbuf np (in xrp0) | 3 | 11.55 | 8 | 0.089 | 0.001 (k = 7) | -0 | 0.0000 | 0.0 | not run |
| 25 | dload nf3 (in xdco.xl0) | 16 | 5.00 | 8 | 0.090 | 0.001 (k = 6) | -10 | 0.0000 | 0.0 | not run |
| 26 | dload nf2 (in xdco.xl0) | 8 | 7.07 | 8 | 0.090 | 0.000 (k = 6) | -7 | 0.0000 | 0.0 | not run |
| 27 | dload nf1 (in xdco.xl0) | 4 | 10.00 | 8 | 0.089 | 0.000 (k = 2) | -5 | 0.0000 | 0.0 | not run |
| 28 | dload nf0 (in xdco.xl0) | 2 | 14.14 | 8 | 0.089 | 0.000 (k = 2) | -4 | 0.0000 | 0.0 | not run |
| 29 | dco nenp | 224 | 1.34 | 1 | 0.090 | 0.001 (k = 7) | +0 | 0.0000 | 0.0 | not run |
| 30 | dco nenn | 224 | 1.34 | 1 | 0.090 | 0.001 (k = 5) | +0 | 0.0000 | 0.0 | not run |
| 31 | dcell ncp (in xdco.xa0) | 2 | 14.14 | 8 | 0.089 | 0.000 (k = 2) | -0 | 0.0000 | 0.0 | not run |
| 32 | dload nc4 (in xdco.xl0) | 1248 | 0.57 | 8 | 0.089 | 0.000 (k = 7) | -0 | 0.0000 | 0.0 | not run |
| 33 | dload nc3 (in xdco.xl0) | 624 | 0.80 | 8 | 0.089 | 0.000 (k = 7) | -0 | 0.0000 | 0.0 | not run |
| 34 | dcell ncn (in xdco.xa0) | 2 | 14.14 | 8 | 0.090 | 0.000 (k = 6) | +0 | 0.0000 | 0.0 | not run |
| 35 | bias nswp (in xbias) | 1024 | 0.62 | 1 | 0.090 | 0.000 (k = 3) | -0 | 0.0000 | 0.0 | not run |
| 36 | dco neip | 16 | 5.00 | 1 | 0.090 | 0.000 (k = 3) | -0 | 0.0000 | 0.0 | not run |
| 37 | dload nf5 (in xdco.xl0) | 64 | 2.50 | 8 | 0.090 | 0.000 (k = 7) | -0 | 0.0000 | 0.0 | not run |
| 38 | dload nf4 (in xdco.xl0) | 32 | 3.54 | 8 | 0.090 | 0.000 (k = 7) | -0 | 0.0000 | 0.0 | not run |
| 39 | bias nswn (in xbias) | 1024 | 0.62 | 1 | 0.090 | 0.000 (k = 5) | -0 | 0.0000 | 0.0 | not run |
| 40 | bias npup (in xbias) | 4 | 10.00 | 1 | 0.090 | 0.000 (k = 2) | +0 | 0.0000 | 0.0 | not run |
| 41 | bias npdn (in xbias) | 4 | 10.00 | 1 | 0.090 | 0.000 (k = 2) | +0 | 0.0000 | 0.0 | not run |

Linear prediction of the pair sigma from mismatch alone: 0.615 ps (the square root of the sum of the last column but one); with the nominal deck's own spread over the pairs, 0.616 ps, to hold against the spacing bench's sigma_ps.
<!-- END spacing_rank.py -->

What the ranking says for DR-10's fix. On the first cut (2+2-fin tapbuf first stage, 16-fin dcells) the
tapbuf's first-stage NMOS (`nn1`, which alone pulls the inner node down on each tap's rising edge) held 73 %
of the pair variance at ss and the dcell's switch pair 13 %. The tapbufs at 10+10 and 20+20 fins and the
dcells at 184/92 fins bring the linear prediction to 0.615 ps, equal to the bench's sigma at ss; `nn1` is
still the largest share (81 %), so a further cut in spacing would come from the tapbuf's first stage again.
The -1 sigma runs are within 0.01 ps of linear. The bias, the dload's devices, the enable devices and the
refbuf replicas add next to nothing.
