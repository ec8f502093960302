# PIPRA: eight-phase 3.0 GHz all-digital PLL on ASAP7

PIPRA multiplies a 250 MHz reference by N = 10..14 (2.5 to 3.5 GHz, 3.0 GHz at N = 12) and delivers eight
phases 45° apart: the shared receive clock of a four-lane 12 Gb/s quarter-rate SerDes. It is a pre-layout
design on the ASAP7 predictive low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`), 0.7 V ±5 %, -40 to 125 °C,
simulated in ngspice; its logic is synthesisable SystemVerilog. Every analog block is on transistors and the
whole loop, transistors with the real RTL, closes at tt, ss and ff in CI. The logic finds its band and fine
code, calibrates NTAP, the DCO gain and the band step from its own phase ramps, starts itself and talks APB;
real-number block models fitted to each corner's transistor measurements run it from reset to lock. A noise
budget (an estimate) and a spacing bench over 20 mismatch seeds judge the jitter and phase rows, and the
blocks bench prints the bootstrapped cells' boost and device voltages. The DCO's rework for noise, range and
boost (review R-3 to R-5), the firmware, the faults and the rest of the datasheet come next
(`signoff/pending`).

## Block diagram

```
 ref ─► refbuf (inverting) ─► phsel: 4 differential samplers at ref+δ (sec0..7), n-domino stop, start replica ─► tdc (16 cells) ─┐
   ├──► refbuf (refc) ─► phsel's sampler clock (one 8-fin inverter: δ ≈ 3.5 TDC steps)                                           │
   └──► refbuf2 (two refbufs) ─► ref2 ─► enable flop (enff), early/late sampler, logic clock ckr = NOT ref2                        │
 bias ─► vbn, vbp ─► dco (2 × 4 bootstrapped dcells, dload: 5-bit coarse, 6-bit fine) ─ r0..r7                                    │
        r0..r7 ─► tapbuf × 8 ─► p0..p7 (pins, 3 fF each) ─► refbuf replica × 8 (inverting) ─► phsel                               │
        r0 ─► div (TSPC /10../14, one-shot held static from sync's release) ─► fb, fbb ─► early/late sampler                      │
 coarse[4:0] fine[5:0] en sync os ◄── logic ◄── sec, t, elq ─────────────────────────────────────────────────────────────────────┘
 en ─► enff: enr rises on the next rising ref2 edge, falls at once with en (the ring stops with or without a reference)
```

Files: `analog/` one subcircuit a block (`dcell`, `dload`, `dco`, `bias`, `tapbuf`, `refbuf`, `sampler`,
`phsel`, `tdc`, `div`, `enff`, and the analog top `top.sp`: 625 FinFETs in the loop deck; its pins in
`docs/datasheet.md`); `rtl/` the logic, one module
a file, each with its Verilator bench under `rtl/tb/` (`docs/logic.md`: structure, latency, register map);
`model/` the loop coefficients (`coeffs.py`) and the real-number block models (`dco.sv`, `phsel_tdc.sv`,
`div.sv`, `analog_top.sv`); `benches/` the sign-off benches (`loop`, `blocks` and `wire2`, `spacing`,
`search` (one search step of the top on transistors, `search_step.py`), `dr1` (the one-shot through gaps),
`review` (DR-5, DR-6, the sampler), `stop` (the top with the reference gone), `mismatch` (the early/late
sampler and the enable flop over 32 seeds), `logic`), the crossings' runner (`crossings.py`, `make crossings`,
outside CI; `docs/crossings.md`), their plain ngspice decks under `benches/decks/`, the boost and device-voltage runs
(`boost_meas.py`), the noise budget (`noise_meas.py`), the model harness (`benches/model/model_tb.sv`, run by
`benches/model_run.py`), the model rows (`benches/model_rows.py`), DR-10's spacing ranking (`spacing_rank.py`,
not in CI, run by `benches/at_corner.py`) and the generators of the README's and datasheet's tables
(`results_table.py`, `datasheet_tables.py`) and plots (`plots.py`); `flow/` the ORFS asap7 flow of the loop
datapath; `docs/` the datasheet (in part), the logic, the spacing ranking, the review table and design
failures; `tests/` the unit tests.

## Results

Every row of the specification (locked in `signoff/pipra.limits.toml`) and the project's own rows (marked
"project"), as measured in the clean-clone CI run of commit a665238 on this machine (2026-12-21, started 14:24; each bench's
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
| random_jitter | `blocks.rj_ps` | · | 2.565 | · | ≤ 5 ps rms | yes |
| power | `blocks.power_mw` | 0.574 | · | · | ≤ 32 mW | yes |
| bandwidth_low | `blocks.bw_min_mhz` | 12.36 | 12.59 | 12.28 | ≥ 10 MHz | yes |
| bandwidth_high | `blocks.bw_max_mhz` | 12.62 | 14.85 | 12.69 | ≤ 15 MHz | yes |
| phase_margin | `blocks.pm_min_deg` | 59.96 | 58.76 | 59.95 | ≥ 50 deg | yes |
| lock_time | `blocks.lock_us` | 1.522 | 1.49 | 1.61 | ≤ 2 us | yes |
| phase_spacing | `spacing.err_max_ps` | 6.019 | 7.045 | 5.621 | ≤ 4 ps | no |
| transistor_lock | `loop.locked` | 1 | 1 | 1 | ≥ 1 (1 = locked) | yes |
| deterministic_jitter | `loop.dj_pp_ps` | 4.958 | 6.756 | 6.071 | ≤ 10 ps pk-pk | yes |
| static_phase_error | `loop.spe_ps` | 0.973 | 0.1 | 4.876 | ≤ 12 ps | yes |
| model_agreement | `loop.step_err_pct` | 24.98 | 53.59 | 39.03 | ≤ 20 % | no |
| tdc_step | `blocks.tdc_step_ps` | · | 6.761 | · | ≤ 12 ps | yes |
| tdc_span | `blocks.tdc_span_taps` | 1.468 | 2.164 | 1.154 | ≥ 1.0 tap intervals | yes |
| divider | `blocks.div_errors` | 0 | 0 | 0 | ≤ 0 errors | yes |
| logic_tests | `logic.failures` | 0 | · | · | ≤ 0 failed checks | yes |
| logic_setup | `flow.setup_slack_ns` | 0.2037 | · | · | ≥ 0 ns | yes |
| logic_hold | `flow.hold_slack_ns` | 0.0164 | · | · | ≥ 0 ns | yes |
| logic_drc | `flow.drc_errors` | 149 | · | · | ≤ 0 violations | no |
| random_jitter_stretch (stretch) | `blocks.rj_ps` | · | 2.565 | · | ≤ 4 ps rms | yes |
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
| dco_restart_latency (project) | `blocks.restart_latency_ps` | 31.05 | 25.14 | 49.08 | ≤ 50 ps | yes |
| dco_start_mode (project) | `blocks.start_phase_err_deg` | 0.99 | 0.63 | 0.93 | ≤ 10 deg | yes |
| boost_high (project) | `blocks.boost_hi_vdd` | 1.25 | 1.306 | 1.131 | ≥ 1.7 VDD | no |
| boost_low (project) | `blocks.boost_lo_vdd` | -0.252 | -0.238 | -0.183 | ≤ -0.7 VDD | no |
| spacing_sigma (project) | `spacing.sigma_ps` | · | 2.256 | · | ≤ 1.05 ps | no |
| fine_lsb (project) | `blocks.fine_lsb_mhz` | · | 4.492 | · | ≤ 3 MHz | no |
| fine_monotonic (project) | `blocks.fine_monotonic` | 1 | 1 | 1 | ≥ 1 (1 = monotonic) | yes |
| tdc_monotonic (project) | `blocks.tdc_monotonic` | 1 | 1 | 1 | ≥ 1 (1 = monotonic) | yes |
| tdc_worst_bin (project) | `blocks.tdc_bin_max_steps` | 1.223 | 1.353 | 1.438 | ≤ 1.5 steps | yes |
| sampler_clk_to_q (project) | `review.sampler_tcq_ps` | · | 22.88 | · | ≤ 20 ps | no |
| dr2_search_margin (project) | `blocks.dr2_margin_min_pct` | 23.3 | 20.57 | 9.12 | ≥ 10 % of the fine range | no |
| dr3_no_wrong_lock (project) | `blocks.dr3_wrong_locks` | 0 | 0 | 0 | ≤ 0 cases | yes |
| dr4_ntap (project) | `blocks.dr4_ntap_err_pct` | 2.041 | 10.07 | 2.275 | ≤ 2 % | no |
| dr4_gain (project) | `blocks.dr4_g_err_pct` | 0.879 | 9.483 | 1.893 | ≤ 5 % | no |
| p5_gain_residual (project) | `blocks.p5_g_err_pct` | 6.844 | 8.513 | 3.912 | ≤ 5 % | no |
| dr7_model_dj (project) | `blocks.dr7_dj_max_ps` | · | 10.23 | · | ≤ 10 ps pk-pk | no |

The loop bench (one run a corner; architecture.md, `loop`): the band and fine code of 3.0 GHz and KDCO
measured at the corner at the loop's own 2.5 ps step (`benches/decks/loop_dco.sp`), the preset corrected
by a start run of the whole deck, a 4-cycle reset, the DCO started on a reference edge, the reference's
tracking edges placed on the measured tap-0 edge plus T/16, and 64 tracking cycles; `locked`, `dj_pp_ps` and
`spe_ps` over the last 40. The logic is pipra_core with its input register: the code answers a reference edge
1.5 periods later, and Kp, Ki (model/coeffs.py) are designed for that latency. lock_det's frequency check
held: the fb sample did not change in the window at any corner (`fb_sample_changes` 0). The table below is
written by `benches/results_table.py --loop` from the same CI run's loop logs.

| corner | step (ps) | TDC step (ps) | KDCO (MHz/LSB) | band | preset fine | lock cycle | locked | DJ (ps pk-pk) | SPE (ps) | rate (ms of CPU a ns) | main run (CPU min) | bench (wall min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5 | 4.586 | 3.6291 | 11 | 38.700 | 22 | 1 | 4.958 | 0.973 | 7353.9 | 34.0 | 39.8 |
| ss | 2.5 | 6.761 | 4.5047 | 4 | 33.151 | 22 | 1 | 6.756 | 0.100 | 7057.8 | 32.6 | 38.7 |
| ff | 2.5 | 3.608 | 3.2862 | 21 | 41.717 | 21 | 1 | 6.071 | 4.876 | 7583.8 | 35.0 | 40.9 |

Model against transistors (P-2): each corner's loop bench then runs the block models with the real logic,
fitted to its own measurements, from its transistor run's state at the step, and compares the pin phase by
the second review's S-1 measure (`step_err_pct`); beside it the closed-loop bandwidth of model/coeffs.py's
loop fitted to each response (same CI run, `loop/CORNER/command.log`):

| corner | step_err_pct (≤ 20) | cycles compared | transistors' fitted bandwidth (MHz) | model's fitted bandwidth (MHz) |
|---|---|---|---|---|
| tt | 24.98 | 44 | 13.19 | 10.99 |
| ss | 53.59 | 63 | 14.76 | 11.86 |
| ff | 39.03 | 28 | 16.00 | 13.54 |

The transistor loops run 18 to 25 % faster than their model: the model's detector has the mean TDC bin and the
design's decision delay, while the transistor TDC's bins come in pairs (R-1) and the loop's gain near lock
follows the local ones. At ff the transistor loop's own fitted bandwidth, 16.0 MHz, is over the 15 MHz that
the bandwidth rows (judged on the model, as the specification says) allow: open (`model_agreement`).

The model rows (blocks bench, `benches/model_rows.py`): the block models fitted to the corner's blocks
measurements run the real logic from reset at N = 10..14: every ratio locked at N·f_ref at every corner, in at
most 1.52, 1.49 and 1.61 µs at tt, ss and ff; with the Kp, Ki that gain calibration set, the loop's bandwidth
is 12.36..12.62, 12.59..14.85 and 12.28..12.69 MHz and its margin at least 59.96, 58.76 and 59.95°. The
review's cases on the model: DR-3's forced bands never lock at a wrong frequency; DR-7's sweep at ss gives
10.23 ps of DJ at worst (limit 10). Open, each with its cause in `signoff/pending`: DR-7's sweep, DR-2's
margin (ff), DR-4's NTAP (tt, ss, ff) and G (ss) and P-5's G (tt, ss). The model's restart latency now comes
from the band of 3.0 GHz at fine 32, where it came from the middle one (band 16, fine 32) of three codes
before, which moved these figures.

Margins (blocks bench and the spacing bench): the noise budget at ss (an estimate: impulse sensitivity from 38
charge kicks in one transient, .noise of the stage's FinFETs at 32 instants of the cycle, the TDC's measured
bins and the fine code's ΣΔ through the loop the logic calibrated) gives 2.57 ps rms (limit 5, stretch 4): DCO
1.90, TDC 0.85 and ΣΔ 1.50 ps, the ring at 0.22 mW with a FOM of -162.5 dB. The spacing bench gives 6.02, 7.05
and 5.62 ps at worst over 20 seeds × 8 pairs at tt, ss and ff (limit 4) and a pair sigma of 2.26 ps at ss
(budget 1.05). The bootstrapped cells' weakest gate nodes reach 1.25, 1.31 and 1.13 VDD on the n side and
-0.25, -0.24 and -0.18 VDD on the p side at tt, ss and ff (rows 1.7 and -0.7: open). Every fine code of the
3.0 GHz band is monotonic at every corner (largest step 4.3, 8.7 and 5.6 MHz at tt, ss and ff). The DCO's
rework for noise, range and boost (R-3 to R-5) was tried and not kept: its ring was not settled for tens of
nanoseconds after a start (0.8 % fast, then a dip and a creep), which misled the band deck's sweep, the
model's gain calibration and would mislead the band search (`docs/failures.md`). The datasheet (`docs/datasheet.md`) gives every blocks row at wire 1 and 2
and the cell's device voltages.

Open (all in `signoff/pending` with their figures and reasons): the model's agreement with the transistor
loop (above), the model rows named above, the review bench at ff (three of its decks stop with "timestep too
small" at the loop's 2.5 ps step and run at 1.25 ps, so the bench fails there and its rows carry no value),
DR-1's wrong read at ss, the sampler's 20 ps clock-to-q at ss, the DCO's overlap and fine LSB, the boost,
the spacing rows and the bias's tracking (the DCO's rework, R-3 to R-5, and the tapbufs, DR-10), the logic's
DRC, the flow's time budget, the loop's half-step check (P-4), the wire2 stretch row's overlap at ss, and what
is not built yet: firmware, faults and the rest of the datasheet.

CI time: `.ci/run` of commit a665238 on a clean clone (empty HOME, `../shared` beside it, this machine's 8
cores) ran from 14:24 to 15:22, 57 minutes, inside CI's 120 and the project's 90, ending SIGNOFF OPEN.
Sign-off started the loop, blocks and wire2 runs at every corner, the flow (on four cores), the spacing and
logic benches, then review as slots freed. From the runs' own figures: the loop bench 40.1, 39.0 and 41.2
minutes of wall time at tt, ss and ff with its model comparison (the table above; 33 to 35 minutes of CPU in
the main run); blocks 12.0, 17.9 and 13.7 minutes (at ss with the noise budget, 5.0 minutes of CPU), wire2
13.0, 17.6 and 13.4; spacing 8.0, 6.0 and 8.8 minutes (8.0, 6.0 and 8.7 of CPU); review 11.1, 12.2 and 20.0
minutes of CPU (budget 20; at ff three of its decks run again at half the step); the flow 47.7 minutes (wall,
four cores), of which its KLayout DRC 31.9 on one core: the flow set CI's time this run (`signoff/pending`,
flow_time). The loop, flow and review code is that of the CI run of 0468807, which took 75 minutes with
other work on the machine: this run had the machine to itself. The flow's figures: 6,245 cells, 678 µm², setup slack +0.204 ns at the
slow corner on the loop's register-to-register path, hold +0.016 ns at the fast corner, 149 DRC items, and
12.4 mW at the slow corner from OpenSTA's default activity (no activity file: an upper figure, not a
measurement).

## Quick start

On a machine of this project's kind (ngspice 45, Verilator, Yosys, OpenROAD-flow-scripts, the ASAP7 kit in
`$PDK_ROOT` and the `signoff` tool on PATH; the Python packages go into `build/venv`):

    make setup                                            # Python packages (a minute)
    make unit                                             # the unit tests (a minute)
    signoff sim signoff/pipra.toml review --corner tt     # one bench at one corner (a few minutes)
    make logic                                            # the RTL benches alone (three minutes)
    make loop CORNER=ss                                   # the loop bench at one corner (about an hour)
    python3 benches/model_run.py BLOCKS_JSON --corner tt --dir build/model --kp0 58 --ki0 464
                                                          # the block models with the real logic from reset
                                                          # (BLOCKS_JSON: a blocks bench run's blocks.json)

The two commands that do all the set-up on a fresh machine:

    make signoff     # the main job: every bench at every corner, judged by `signoff run signoff/pipra.toml`
    make test        # the unit tests, then the same sign-off run; passes when it ends SIGNOFF PASS or OPEN

Every bench drives the reference and every clock (the ideal DCO clock of the divider decks, the ideal
eight-phase source of the detector deck) from an ideal source with 15 to 20 ps edges through 1 kΩ in series
(`.param rsrc=1k`, about an 8-fin clock driver's on-resistance, not scaled by kr); codes and controls come
from ideal sources or the logic's bridges.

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

![DCO tuning at tt, ss and ff](plots/dco_tuning.png)

DCO tuning curves at tt, ss and ff: all 32 coarse bands at fine codes 0, 16, 32, 48 and 63, from the blocks
bench of the clean-clone CI run above (`benches/plots.py`; the run is named at the foot of each plot).

![Phase noise by source at ss](plots/phase_noise_ss.png)

Phase noise by source at ss (an estimate, the blocks bench's noise budget of the same run): the DCO free
running and, through the loop that the logic calibrated (N = 12), its thermal, flicker and tail-gate memory
terms, the TDC's quantization from its measured bins and the fine code's sigma-delta, and the output.

![Spacing errors](plots/spacing.png)

The adjacent-phase spacing errors of the spacing bench of the same run: 20 seeds × 8 pairs at each corner,
the limit ±4 ps dashed.

![Lock transients](plots/lock_transient.png)

Lock transients of the transistor loop at tt, ss and ff, N = 12, from the loop bench of the same CI run: the
pin phase t_ref − t_p0 at every tracking reference edge after the T/16 step, and the fine code (ΣΔ) the
logic set; the grey band is the 40-cycle window that `locked`, `dj_pp_ps` and `spe_ps` judge. Dashed: the
block models with the real logic, run by the same bench from each transistor run's state at the step (P-2),
with its S-1 figure.
