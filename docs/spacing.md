# Adjacent-phase spacing: the spacing bench and DR-10's ranking

The specification's row: adjacent-phase spacing error of at most 4 ps, untrimmed, over the fixed-seed mismatch
set, on the DCO and tap buffers in transistors; mismatch is a threshold offset of 20 mV sigma for one fin,
scaling with 1/sqrt(fins). The architecture's budget for it: sigma per adjacent pair at most 1.05 ps at ss
(DR-10), and at most 20 minutes of CPU a corner.

## The bench (`benches/spacing.py`, signoff bench `spacing`, every corner)

- Deck: `benches/decks/spacing.sp`, the bias, the DCO and the eight tapbufs at one static band and fine code,
  with the DCO band deck's loads: 3 fF·kc and a refbuf replica on every tap pin, the divider's clock-input
  dummy (0.12 fF·kc) on every ring node: 212 FinFETs on the committed cells of 0468807 (bias 8, dco 156,
  tapbufs 32, replicas 16), 210 on the reworked DCO (bias 6).
- Code of 3.0 GHz: found by the bench on the nominal deck at the corner: bisection on the bands at fine 32
  (five runs), then a secant on the fine code (one to three runs); the code must run within 1 % of 3.0 GHz.
  On the cells of 0468807 it finds band 11 fine 39 at tt, band 4 fine 33 at ss and band 21 fine 42 at ff
  (2.9988, 2.9990 and 2.9996 GHz), the loop bench's presets of the CI run of 0468807 to within one fine code;
  on the reworked DCO band 7 fine 24 at ss.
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

## Runs (2026-12-21, outside sign-off, under `benches/at_corner.py`)

The sign-off figures come from the CI run the README names. Outside sign-off, on the reworked DCO of the
same day (bias, dcell, dco and dload changed, 210 FinFETs; not kept: docs/failures.md), with this bench:

    PIPRA_JOBS=2 python3 benches/at_corner.py ss RUNDIR -- python3 benches/spacing.py

| corner | band, fine | f (GHz) | err_max_ps | sigma_ps | nominal_err_max_ps | seeds' f (GHz) | half_step_diff_ps | settle_ns | settle_drift_ps | nominal_err_max_late_ps (at 17.55 ns) | cpu_min | bench_wall_min | ms of CPU a simulated ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 7, 24 | 2.9996 | 6.438 | 2.018 | 0.559 | 2.990..3.008 | 0.002 | 12.22 | 0.040 | 0.511 | 16.55 | 10.42 | 2432 |
| ff | 20, 40 | 3.0010 | 4.591 | 1.487 | 0.673 | 2.992..3.010 | 0.005 | 4.24 | 0.039 | 0.577 | 9.22 | 6.59 | 2118 |

(ff: the same cells and bench, `... at_corner.py ff RUNDIR ...`, PIPRA_JOBS=2, right after; tt was
not run on these cells.)

With these cells the ring's pair errors creep for tens of nanoseconds after en (the rework's slow
re-levelling of the boosted tail gates after a start, docs/failures.md): on the nominal deck at ss
the window-to-window change is 0.50, 0.13, 0.07, 0.05 and 0.04 ps over the windows from 1.6, 4.3, 7.0, 9.7 and
12.3 ns, and the worst nominal pair error still 0.51 ps at 17.6 ns. The settled window (12.2 ns) costs the
seeds most of their CPU: 16.6 minutes at ss against the 20-minute budget.

Development runs on the project's cells (those of 0468807, 212 FinFETs), PIPRA_JOBS=1 while CI occupied the machine,
with the bench's first version, which measured from a fixed 1.5 ns after en (settle_drift_ps there is the
second window of 8 periods against the first):

| corner | band, fine | f (GHz) | err_max_ps | sigma_ps | nominal_err_max_ps | seeds' f (GHz) | half_step_diff_ps | settle_drift_ps | cpu_min | ms of CPU a simulated ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11, 39 | 2.9988 | 6.010 | 2.016 | 0.066 | 2.973..3.024 | 0.009 | 0.068 | 6.16 | 2354 |
| ss | 4, 33 | 2.9990 | 7.041 | 2.256 | 0.167 | 2.981..3.021 | 0.013 | 0.012 | 5.23 | 1957 |
| ff | 21, 42 | 2.9996 | 5.611 | 1.886 | 0.076 | 2.975..3.013 | 0.005 | 0.071 | 5.86 | 2110 |

The row is not met: the worst pair error is 1.1 to 1.8 times the 4 ps limit in every run, and sigma at ss is
2.0 to 2.3 ps against the 1.05 ps budget (DR-10 estimated 1.4 to 1.55 ps). The design's own
systematic error (nominal deck) is 0.17 ps on the committed cells and 0.56 ps on the reworked ones (of which
the start-up creep is part): the spacing is set by mismatch. The half step moves no pair error by more than
0.013 ps in any run.

## DR-10's ranking (`benches/spacing_rank.py`, ss, not in CI)

On the same deck, code, step and window, each device position gets +1 sigma of delvtrand alone: every FinFET
of one dcell, one dload, one tapbuf, one refbuf replica and the bias, and the dco's own FinFETs grouped by
name (the first of a group standing for it). d_k is the change of pair error k from the nominal deck. The
position's copies add copies × Σ_k d_k² / 8 to the pair variance (the copies' errors rotate around the ring);
the sum is a linear prediction of the bench's sigma. The five leading positions run again at -1 sigma, and
|d(+) + d(-)| shows what is not linear. The table below is generated by the script (rerun it to refresh it),
here by `PIPRA_JOBS=2 python3 benches/at_corner.py ss RUNDIR -- python3
benches/spacing_rank.py` on the project's cells (those of 0468807).

<!-- BEGIN spacing_rank.py: generated, do not edit by hand -->
Run: `benches/spacing_rank.py` at corner ss (0.665 V, 125 °C, kr = kc = 1.15), 2026-12-21 14:00 UTC, on the cells of commit 0184473; band 4, fine 33, 2.9990 GHz; trap step 2.5 ps, 8 periods from 1.62 ns after en (the settled window, changing by 0.012 ps to the next); +delvtrand lowers |Vth|; pair k is p_k to p_(k+1); 52 ngspice runs, 10.4 CPU minutes, 6.6 minutes of wall time.

Nominal deck: pair errors err_k = +0.063, -0.023, +0.053, -0.103, +0.081, +0.024, +0.071, -0.167 ps (worst 0.167 ps, spread over the pairs 0.085 ps).

| rank | position | fins | sigma (mV) | copies | worst abs(err_k) (ps) | worst abs(d_k) (ps) at pair k | period change (ppm) | pair variance (ps², copies × Σd²/8) | share (%) | at -1 sigma: worst abs(d_k), worst abs(d+ + d-) (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tapbuf nn1 (in xtb0) | 2 | 14.14 | 8 | 1.546 | 1.378 (k = 7) | +84 | 3.7982 | 73.0 | 1.427, 0.049 |
| 2 | dcell nsp (in xdco.xa0) | 16 | 5.00 | 8 | 0.705 | 0.537 (k = 7) | +1075 | 0.5198 | 10.0 | 0.554, 0.016 |
| 3 | tapbuf np2 (in xtb0) | 6 | 8.16 | 8 | 0.525 | 0.358 (k = 7) | +110 | 0.2538 | 4.9 | 0.373, 0.019 |
| 4 | tapbuf np1 (in xtb0) | 2 | 14.14 | 8 | 0.260 | 0.323 (k = 0) | -14 | 0.2080 | 4.0 | 0.295, 0.031 |
| 5 | dcell nsn (in xdco.xa0) | 16 | 5.00 | 8 | 0.249 | 0.273 (k = 4) | +1137 | 0.1735 | 3.3 | 0.270, 0.009 |
| 6 | dco nxa0 (and 3 like it) | 4 | 10.00 | 4 | 0.135 | 0.302 (k = 7) | -289 | 0.0908 | 1.7 | not run |
| 7 | dco nxb0 (and 3 like it) | 4 | 10.00 | 4 | 0.200 | 0.303 (k = 3) | -289 | 0.0907 | 1.7 | not run |
| 8 | dload nc2 (in xdco.xl0) | 8 | 7.07 | 8 | 0.155 | 0.074 (k = 4) | -502 | 0.0229 | 0.4 | not run |
| 9 | dcell nrp (in xdco.xa0) | 4 | 10.00 | 8 | 0.095 | 0.098 (k = 7) | -237 | 0.0188 | 0.4 | not run |
| 10 | dcell ntp (in xdco.xa0) | 16 | 5.00 | 8 | 0.240 | 0.073 (k = 7) | +284 | 0.0094 | 0.2 | not run |
| 11 | tapbuf nn2 (in xtb0) | 6 | 8.16 | 8 | 0.106 | 0.061 (k = 0) | +0 | 0.0074 | 0.1 | not run |
| 12 | dcell nrn (in xdco.xa0) | 4 | 10.00 | 8 | 0.184 | 0.053 (k = 2) | -159 | 0.0063 | 0.1 | not run |
| 13 | dcell ntn (in xdco.xa0) | 16 | 5.00 | 8 | 0.152 | 0.024 (k = 4) | +169 | 0.0014 | 0.0 | not run |
| 14 | dco nfx0 (and 7 like it) | 105 | 1.95 | 8 | 0.144 | 0.023 (k = 7) | -96 | 0.0013 | 0.0 | not run |
| 15 | dload nf5 (in xdco.xl0) | 32 | 3.54 | 8 | 0.162 | 0.006 (k = 2) | -49 | 0.0002 | 0.0 | not run |
| 16 | dload nc0 (in xdco.xl0) | 2 | 14.14 | 8 | 0.163 | 0.008 (k = 0) | +109 | 0.0002 | 0.0 | not run |
| 17 | dload nc1 (in xdco.xl0) | 4 | 10.00 | 8 | 0.163 | 0.008 (k = 0) | +109 | 0.0002 | 0.0 | not run |
| 18 | dload nc3 (in xdco.xl0) | 16 | 5.00 | 8 | 0.163 | 0.008 (k = 0) | +109 | 0.0002 | 0.0 | not run |
| 19 | dload nc4 (in xdco.xl0) | 32 | 3.54 | 8 | 0.163 | 0.008 (k = 0) | +109 | 0.0002 | 0.0 | not run |
| 20 | refbuf nn (in xrp0) | 3 | 11.55 | 8 | 0.159 | 0.009 (k = 7) | -0 | 0.0001 | 0.0 | not run |
| 21 | bias nein (in xbias) | 1 | 20.00 | 1 | 0.162 | 0.008 (k = 0) | +109 | 0.0000 | 0.0 | not run |
| 22 | bias nswn (in xbias) | 16 | 5.00 | 1 | 0.163 | 0.008 (k = 0) | +124 | 0.0000 | 0.0 | not run |
| 23 | bias nswp (in xbias) | 16 | 5.00 | 1 | 0.163 | 0.008 (k = 0) | +133 | 0.0000 | 0.0 | not run |
| 24 | dco nein | 2 | 14.14 | 1 | 0.163 | 0.008 (k = 0) | +109 | 0.0000 | 0.0 | not run |
| 25 | refbuf np (in xrp0) | 3 | 11.55 | 8 | 0.165 | 0.002 (k = 0) | +0 | 0.0000 | 0.0 | not run |
| 26 | dco nenp | 24 | 4.08 | 1 | 0.172 | 0.005 (k = 7) | +4 | 0.0000 | 0.0 | not run |
| 27 | dload nf0 (in xdco.xl0) | 1 | 20.00 | 8 | 0.167 | 0.001 (k = 2) | -9 | 0.0000 | 0.0 | not run |
| 28 | bias ndp (in xbias) | 4 | 10.00 | 1 | 0.165 | 0.004 (k = 2) | -2493 | 0.0000 | 0.0 | not run |
| 29 | bias ndn (in xbias) | 4 | 10.00 | 1 | 0.168 | 0.003 (k = 0) | -1316 | 0.0000 | 0.0 | not run |
| 30 | dco nenn | 24 | 4.08 | 1 | 0.167 | 0.002 (k = 3) | -1 | 0.0000 | 0.0 | not run |
| 31 | dload nf4 (in xdco.xl0) | 16 | 5.00 | 8 | 0.167 | 0.000 (k = 7) | -0 | 0.0000 | 0.0 | not run |
| 32 | bias npup (in xbias) | 1 | 20.00 | 1 | 0.167 | 0.000 (k = 3) | -4 | 0.0000 | 0.0 | not run |
| 33 | dload nf3 (in xdco.xl0) | 8 | 7.07 | 8 | 0.167 | 0.000 (k = 7) | -0 | 0.0000 | 0.0 | not run |
| 34 | dload nf2 (in xdco.xl0) | 4 | 10.00 | 8 | 0.167 | 0.000 (k = 7) | -0 | 0.0000 | 0.0 | not run |
| 35 | dload nf1 (in xdco.xl0) | 2 | 14.14 | 8 | 0.167 | 0.000 (k = 7) | -0 | 0.0000 | 0.0 | not run |
| 36 | dco neip | 2 | 14.14 | 1 | 0.167 | 0.000 (k = 3) | -0 | 0.0000 | 0.0 | not run |
| 37 | bias npdn (in xbias) | 1 | 20.00 | 1 | 0.167 | 0.000 (k = 4) | -1 | 0.0000 | 0.0 | not run |
| 38 | bias neip (in xbias) | 1 | 20.00 | 1 | 0.167 | 0.000 (k = 3) | -0 | 0.0000 | 0.0 | not run |

Linear prediction of the pair sigma from mismatch alone: 2.281 ps (the square root of the sum of the last column but one); with the nominal deck's own spread over the pairs, 2.283 ps, to hold against the spacing bench's sigma_ps.
<!-- END spacing_rank.py -->

What the ranking says for DR-10's fix. On the project's cells (the table above: dcell devices at 16 fins)
the tapbufs hold most of the pair variance: the 2-fin first-stage NMOS (`nn1`, which alone pulls the inner
node down on each tap's rising edge) 73 %, the output PMOS (`np2`, the rising pin edge) 5 % and the
first-stage PMOS (`np1`) 4 %; the dcell's switch pair 13 %, the cross-coupling pairs 3 %. The same script
at ss on the reworked DCO of the same day (dcell switches and tails at 144 fins; 50 runs, 27.3 CPU minutes;
the rework was not kept, docs/failures.md) put `nn1` at 86 %, `np2` 6 %, `np1` 4 %, the dcell's switch pair
2.6 %, with a linear prediction of 1.96 ps against that bench's 2.02 and the -1 sigma runs within 0.046 ps of
linear. The bias, the dload's devices, the fixed loads, the enable devices and the refbuf replicas add next
to nothing.

So the pair variance must fall by about 4.6 (2.26 to 1.05 ps at ss) and most of it is in the tapbufs: 1.7
times the fins in the ring's devices (DR-10's fix) buys almost nothing now; the tapbuf's first stage needs
several times its 2+2 fins, then its output PMOS. A larger first stage loads the ring node with its gates
(the reason for 2+2 in analog/tapbuf.sp), which the DCO's range must carry.

Two what-if runs of the bench's first version at ss on scratch copies of the committed cells of 0468807 (not
the project's cells; 2026-12-21, PIPRA_JOBS=1 under CI's load, from 1.5 ns after en), each
finding its own code of 3.0 GHz:

| cells changed (fins) | band, fine at ss | err_max_ps | sigma_ps | nominal_err_max_ps |
|---|---|---|---|---|
| none (the development run above) | 4, 33 | 7.041 | 2.256 | 0.167 |
| tapbuf 6+6 and 12+12 (from 2+2 and 6+6) | 4, 15 | 4.281 | 1.451 | 0.159 |
| tapbuf 10+10 and 20+20, dcell switch pair 32+32 (from 16+16), cross-coupling pairs 8 (from 4) | 8, 29 | 3.097 | 0.990 | 0.125 |

The second meets the ss budget (its own ranking at ss predicts 1.03 ps, the tapbuf's `nn1` still 58 % of it),
but loads each ring node more (3.0 GHz moves from band 4 to band 8 at ss),
which the DCO's range and overlap rows and the tapbufs' power must then carry: it is a measure of what the
fins buy, not a sized design.
