# PIPRA: eight-phase 3.0 GHz all-digital PLL on ASAP7

PIPRA multiplies a 250 MHz reference by N = 10..14 (2.5 to 3.5 GHz, 3.0 GHz at N = 12) and delivers eight
phases 45° apart: the shared receive clock of a four-lane 12 Gb/s quarter-rate SerDes. It is a pre-layout
design on the ASAP7 predictive low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`), 0.7 V ±5 %, -40 to 125 °C,
simulated in ngspice; its logic is synthesisable SystemVerilog. Every analog block is on transistors and the
whole loop, transistors with the real RTL, closes at tt, ss and ff in CI. Band search, gain calibration, the
sequencer, APB, the block models, the noise budget, the spacing bench and the firmware come next
(`signoff/pending`).

## Block diagram

```
 ref ─► refbuf (inverting) ─► phsel: 4 differential samplers at ref+δ (sec0..7), n-domino stop, start replica ─► tdc (16 cells) ─┐
   ├──► refbuf (refc) ─► phsel's sampler clock (one 8-fin inverter: δ ≈ 3.5 TDC steps)                                           │
   └──► refbuf2 (two refbufs) ─► ref2 ─► enable retimer, early/late sampler, logic clock ckr = NOT ref2                           │
 bias ─► vbn, vbp ─► dco (2 × 4 bootstrapped dcells, dload: 5-bit coarse, 6-bit fine) ─ r0..r7                                    │
        r0..r7 ─► tapbuf × 8 ─► p0..p7 (pins, 3 fF each) ─► refbuf replica × 8 (inverting) ─► phsel                               │
        r0 ─► div (TSPC /10../14, one-shot) ─► fb ─► early/late sampler                                                          │
 coarse[4:0] fine[5:0] en ◄── logic (pd_decode ─► PI filter + ΣΔ ─► codes; lock_det) ◄── sec, t ─────────────────────────────────┘
```

Files: `analog/` one subcircuit a block (`dcell`, `dload`, `dco`, `bias`, `tapbuf`, `refbuf`, `sampler`,
`phsel`, `tdc`, `div`, and the analog top `top.sp`: 598 FinFETs in the loop deck); `rtl/` the logic;
`model/coeffs.py` the loop coefficients; `benches/` the sign-off benches (`loop`, `blocks`, `review`, `logic`)
and their plain ngspice decks under `benches/decks/`; `flow/` the ORFS asap7 flow of the logic; `docs/` the
review table and design failures; `tests/` the unit tests.

## Results

Every row of the specification (locked in `signoff/pipra.limits.toml`) and the project's own rows (marked
"project"), as measured in the clean-clone CI run of commit 7599877 on this machine (2026-12-21, started 03:21; each bench's
`build/signoff/pipra/spec/BENCH/CORNER/command.log`). The table is written by `benches/results_table.py`
from that run's `spec/values.csv`. Power is judged at tt only, the TDC step, fine LSB and sampler at ss only;
'·' marks a corner a row is not judged at, '–' a figure the run did not print (a bench that is not built,
or one whose simulation stopped: `signoff/pending` gives each reason), '*' a figure that the bench printed at
that corner where signoff recorded none for the row because the same bench failed at another corner (the
review bench at ff, where three of its decks stopped at the loop's step and ran at half of it): such a row
reads "no (bench error)". Stretch rows gate nothing; the logic and flow rows are judged once, at tt.

| row | figure | tt | ss | ff | limit | met |
|---|---|---|---|---|---|---|
| range_low | `blocks.f_min_ghz` | 1.607 | 1.007 | 2.334 | ≤ 2.5 GHz | yes |
| range_high | `blocks.f_max_ghz` | 5.439 | 4.109 | 6.774 | ≥ 3.5 GHz | yes |
| band_overlap | `blocks.band_overlap_pct` | 42.91 | 19.99 | 62 | ≥ 25 % | no |
| random_jitter | `blocks.rj_ps` | · | – | · | ≤ 5 ps rms | not built |
| power | `blocks.power_mw` | 0.574 | · | · | ≤ 32 mW | yes |
| bandwidth_low | `blocks.bw_min_mhz` | – | – | – | ≥ 10 MHz | not built |
| bandwidth_high | `blocks.bw_max_mhz` | – | – | – | ≤ 15 MHz | not built |
| phase_margin | `blocks.pm_min_deg` | – | – | – | ≥ 50 deg | not built |
| lock_time | `blocks.lock_us` | – | – | – | ≤ 2 us | not built |
| phase_spacing | `spacing.err_max_ps` | – | – | – | ≤ 4 ps | not built |
| transistor_lock | `loop.locked` | 1 | 1 | 1 | ≥ 1 (1 = locked) | yes |
| deterministic_jitter | `loop.dj_pp_ps` | 4.892 | 6.845 | 5.433 | ≤ 10 ps pk-pk | yes |
| static_phase_error | `loop.spe_ps` | 2.02 | 0.419 | 5.227 | ≤ 12 ps | yes |
| model_agreement | `loop.step_err_pct` | – | – | – | ≤ 20 % | not built |
| tdc_step | `blocks.tdc_step_ps` | · | 6.761 | · | ≤ 12 ps | yes |
| tdc_span | `blocks.tdc_span_taps` | 1.468 | 2.164 | 1.154 | ≥ 1.0 tap intervals | yes |
| divider | `blocks.div_errors` | 0 | 0 | 0 | ≤ 0 errors | yes |
| logic_tests | `logic.failures` | 0 | · | · | ≤ 0 failed checks | yes |
| logic_setup | `flow.setup_slack_ns` | -4.195 | · | · | ≥ 0 ns | no |
| logic_hold | `flow.hold_slack_ns` | 0.0174 | · | · | ≥ 0 ns | yes |
| logic_drc | `flow.drc_errors` | 102 | · | · | ≤ 0 violations | no |
| random_jitter_stretch (stretch) | `blocks.rj_ps` | · | – | · | ≤ 4 ps rms | not built |
| power_stretch (stretch) | `blocks.power_mw` | 0.574 | · | · | ≤ 24 mW | yes |
| wire2_range_low (stretch) | `wire2.f_min_ghz` | 1.541 | 0.9609 | 2.253 | ≤ 2.5 GHz | yes |
| wire2_range_high (stretch) | `wire2.f_max_ghz` | 4.997 | 3.691 | 6.36 | ≥ 3.5 GHz | yes |
| wire2_band_overlap (stretch) | `wire2.band_overlap_pct` | 37.48 | 12.03 | 58.36 | ≥ 25 % | no |
| wire2_tdc_step (stretch) | `wire2.tdc_step_ps` | · | 9.767 | · | ≤ 12 ps | yes |
| wire2_tdc_span (stretch) | `wire2.tdc_span_taps` | 2.027 | 3.126 | 1.334 | ≥ 1.0 tap intervals | yes |
| wire2_power (stretch) | `wire2.power_mw` | 0.601 | · | · | ≤ 32 mW | yes |
| dr1_one_shot (project) | `review.dr1_errors` | 0* | 1* | 0* | ≤ 0 wrong reads | no (bench error) |
| dr5_one_edge_held (project) | `review.dr5_errors` | 0* | 0* | 0* | ≤ 0 faults | no (bench error) |
| dr6_detector_offset (project) | `review.dr6_abs_offset_ps` | 3.308* | 5.284* | 6.752* | ≤ 7 ps | no (bench error) |
| dco_restart_latency (project) | `blocks.restart_latency_ps` | 68.35 | 89.35 | 50.65 | ≤ 50 ps | no |
| dco_start_mode (project) | `blocks.start_phase_err_deg` | 0.82 | 0.31 | 0.93 | ≤ 10 deg | yes |
| fine_lsb (project) | `blocks.fine_lsb_mhz` | · | 4.492 | · | ≤ 3 MHz | no |
| fine_monotonic (project) | `blocks.fine_monotonic` | 1 | 1 | 1 | ≥ 1 (1 = monotonic) | yes |
| tdc_monotonic (project) | `blocks.tdc_monotonic` | 1 | 1 | 1 | ≥ 1 (1 = monotonic) | yes |
| tdc_worst_bin (project) | `blocks.tdc_bin_max_steps` | 1.223 | 1.353 | 1.438 | ≤ 1.5 steps | yes |
| sampler_clk_to_q (project) | `review.sampler_tcq_ps` | · | 22.88 | · | ≤ 20 ps | no |

The loop bench (one run a corner; architecture.md, `loop`): the band and fine code of 3.0 GHz and KDCO
measured at the corner at the loop's own 2.5 ps step (`benches/decks/loop_dco.sp`), the preset corrected
by a start run of the whole deck, a 4-cycle reset, the DCO started on a reference edge, the reference's
tracking edges placed on the measured tap-0 edge plus T/16, and 64 tracking cycles; `locked`, `dj_pp_ps` and
`spe_ps` over the last 40. Each corner's run also writes `loop_step.json`: the pin phase cycle by cycle from
the step and the state at the step, for the model comparison of the next issue. The table below is written
by `benches/results_table.py --loop` from the same CI run's loop logs.

| corner | step (ps) | TDC step (ps) | KDCO (MHz/LSB) | band | preset fine | lock cycle | locked | DJ (ps pk-pk) | SPE (ps) | rate (ms of CPU a ns) | main run (CPU min) | bench (wall min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5 | 4.586 | 3.6291 | 11 | 38.700 | 19 | 1 | 4.892 | 2.020 | 10304.7 | 47.6 | 57.1 |
| ss | 2.5 | 6.761 | 4.5047 | 4 | 33.151 | 20 | 1 | 6.845 | 0.419 | 10517.2 | 48.6 | 58.1 |
| ff | 2.5 | 3.608 | 3.2862 | 21 | 41.717 | 19 | 1 | 5.433 | 5.227 | 11783.8 | 54.5 | 64.1 |

Open (all in `signoff/pending` with their figures and reasons): the review bench at ff (three of its decks
stop with "timestep too small" at the loop's 2.5 ps step and run at 1.25 ps, so the bench fails there and
its rows carry no value, although DR-5 reads 0 faults and DR-6 6.75 ps there), DR-1's wrong read at ss, the
sampler's 20 ps clock-to-q at ss, the DCO's overlap, fine LSB and restart latency (the DCO's rework, R-3 to
R-5), the logic's setup slack and DRC, the flow's 30-minute budget, the loop's half-step check (P-4, run on the detector before this
change: missed by 0.06 ps of DJ at tt and 0.28 ps of SPE at ff; ss's half-step run stops), the wire2
stretch row's overlap at ss, and everything not built yet:
block models, noise budget, spacing bench, search and calibration logic, sequencer, APB, firmware,
datasheet.

CI time: `.ci/run` of commit 7599877 on a clean clone (empty HOME, `../shared` beside it, this machine's 8
cores) ran from 03:21 to 04:28, 66 minutes, inside CI's 120 and the project's 90, ending SIGNOFF OPEN.
Sign-off started eight bench runs at once: the three loop runs, the three blocks runs, the flow (on four
cores) and the logic bench, then wire2 and review as slots freed. From the runs' own figures: the loop bench
57.1, 58.1 and 64.1 minutes of wall time at tt, ss and ff (the table above; 48 to 55 minutes of CPU in the
main run, about 43 to 49 µs of CPU a FinFET a time point at 598 FinFETs and 2.5 ps); blocks 15.6, 16.4 and
16.9 minutes of wall time, wire2 15.2, 16.6 and 16.7; review 19.5, 18.8 and 32.7 minutes of CPU at tt, ss
and ff (at ff three decks ran twice: over the architecture's 20); the flow 45.2 minutes (wall, four cores;
over its 30-minute budget: `signoff/pending`, flow_time); the logic bench about a minute.

## Quick start

On a machine of this project's kind (ngspice 45, Verilator, Yosys, OpenROAD-flow-scripts, the ASAP7 kit in
`$PDK_ROOT` and the `signoff` tool on PATH; the Python packages go into `build/venv`):

    make setup                                            # Python packages (a minute)
    make unit                                             # the unit tests (a minute)
    signoff sim signoff/pipra.toml review --corner tt     # one bench at one corner (about 20 minutes)
    make logic                                            # the RTL benches alone (a minute)
    make loop CORNER=ss                                   # the loop bench at one corner (about an hour)

The two commands that do all the set-up on a fresh machine:

    make signoff     # the main job: every bench at every corner, judged by `signoff run signoff/pipra.toml`
    make test        # the unit tests, then the same sign-off run; passes when it ends SIGNOFF PASS or OPEN

`.ci/run` installs what is missing and calls `make test`. `make plots` draws the plots below from the last
sign-off run. The decks that the benches run are plain ngspice files under `benches/decks/` (values by
`.param`, set by the bench scripts), so that one can be run by hand: include a corner's models and the cells
where the deck says `.include MODELS` and `.include CELLS`, and run `ngspice -b` with `.spiceinit` holding
`osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` and `set num_threads=1`.

The project needs the `signoff` tool (on PATH): it runs every bench at every corner and judges the
specification's locked limits (`signoff/pipra.limits.toml`, an exact copy of the shared lock) and the
project's own rows (`signoff/pipra.toml`). Its last line is the verdict, and only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in `signoff/pending`, which
CI prints.

## Plots

![DCO tuning at tt](plots/dco_tuning_tt.png)

DCO tuning curves at tt: all 32 coarse bands at fine codes 0, 16, 32, 48 and 63, from the blocks bench of
the clean-clone CI run above (`benches/plots.py`; the run is named at the foot of the plot).

![Lock transients](plots/lock_transient.png)

Lock transients of the transistor loop at tt, ss and ff, N = 12, from the loop bench of the same CI run: the
pin phase t_ref − t_p0 at every tracking reference edge after the T/16 step, and the fine code (ΣΔ) the
logic set; the grey band is the 40-cycle window that `locked`, `dj_pp_ps` and `spe_ps` judge.
