# PIPRA: eight-phase 3.0 GHz all-digital PLL on ASAP7

PIPRA multiplies a 250 MHz reference by N = 10..14 (2.5 to 3.5 GHz, 3.0 GHz at N = 12) and delivers eight
phases 45° apart: the shared receive clock of a four-lane 12 Gb/s quarter-rate SerDes. It is a pre-layout
design on the ASAP7 predictive low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`), 0.7 V ±5 %, -40 to 125 °C,
simulated in ngspice; its logic is synthesisable SystemVerilog. Every analog block is on transistors and the
whole loop, transistors with the real RTL, closes at tt, ss and ff in CI. The logic finds its band and fine
code, calibrates NTAP, the DCO gain and the band step from its own phase ramps, starts itself and talks APB;
real-number block models fitted to each corner's transistor measurements run it from reset to lock. A noise
budget (an estimate) and a spacing bench over 20 mismatch seeds judge the jitter and phase rows, and the
blocks bench prints the bootstrapped cells' boost and device voltages. The DCO (review R-3 to R-5) is a
ring of two cross-coupled chains of bootstrapped cells whose restores are gated by their neighbours' boosted
nodes, with binary PMOS-varactor banks: about 3 mW at tt, sized for noise. Start, stop and search run on
transistors: the divider's one-shot holds through any gap, one search step of the top reads the sign, the
ring stops with its enable without a reference, and the samplers read against complements. The loop gain and
the model's agreement, the logic's size, the firmware, the faults and the rest of the datasheet come next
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
`phsel`, `tdc`, `div`, `enff`, and the analog top `top.sp`: 663 FinFETs in the loop deck; its pins in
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
"project"), as measured in the clean-clone CI run of commit bf12e11 on this machine (2026-12-21, started 20:23;
each bench's `build/signoff/pipra/spec/BENCH/CORNER/command.log`). The table is written by
`benches/results_table.py` from that run's `spec/values.csv`. Power is judged at tt only, the TDC step, fine
LSB and sampler at ss only, the samplers' mismatch at ss and ff; '·' marks a corner a row is not judged at.
Stretch rows gate nothing; the logic and flow rows are judged once, at tt.

| row | figure | tt | ss | ff | limit | met |
|---|---|---|---|---|---|---|
| range_low | `blocks.f_min_ghz` | 1.607 | 1.007 | 2.334 | ≤ 2.5 GHz | yes |
| range_high | `blocks.f_max_ghz` | 5.439 | 4.109 | 6.774 | ≥ 3.5 GHz | yes |
| band_overlap | `blocks.band_overlap_pct` | 42.91 | 19.99 | 62 | ≥ 25 % | no |
| random_jitter | `blocks.rj_ps` | · | 2.565 | · | ≤ 5 ps rms | yes |
| power | `blocks.power_mw` | 0.577 | · | · | ≤ 32 mW | yes |
| bandwidth_low | `blocks.bw_min_mhz` | 12.09 | 13.54 | 12.16 | ≥ 10 MHz | yes |
| bandwidth_high | `blocks.bw_max_mhz` | 12.53 | 14.85 | 12.52 | ≤ 15 MHz | yes |
| phase_margin | `blocks.pm_min_deg` | 60.12 | 58.76 | 60.01 | ≥ 50 deg | yes |
| lock_time | `blocks.lock_us` | 1.482 | 1.518 | 1.538 | ≤ 2 us | yes |
| phase_spacing | `spacing.err_max_ps` | 6.019 | 7.045 | 5.621 | ≤ 4 ps | no |
| transistor_lock | `loop.locked` | 1 | 1 | 1 | ≥ 1 (1 = locked) | yes |
| deterministic_jitter | `loop.dj_pp_ps` | 4.541 | 7.05 | 4.613 | ≤ 10 ps pk-pk | yes |
| static_phase_error | `loop.spe_ps` | 1.42 | 0.022 | 4.726 | ≤ 12 ps | yes |
| model_agreement | `loop.step_err_pct` | 23.12 | 45.57 | 29.36 | ≤ 20 % | no |
| tdc_step | `blocks.tdc_step_ps` | · | 6.761 | · | ≤ 12 ps | yes |
| tdc_span | `blocks.tdc_span_taps` | 1.49 | 2.164 | 1.167 | ≥ 1.0 tap intervals | yes |
| divider | `blocks.div_errors` | 0 | 0 | 0 | ≤ 0 errors | yes |
| logic_tests | `logic.failures` | 0 | · | · | ≤ 0 failed checks | yes |
| logic_setup | `flow.setup_slack_ns` | 0.2037 | · | · | ≥ 0 ns | yes |
| logic_hold | `flow.hold_slack_ns` | 0.0164 | · | · | ≥ 0 ns | yes |
| logic_drc | `flow.drc_errors` | 149 | · | · | ≤ 0 violations | no |
| random_jitter_stretch (stretch) | `blocks.rj_ps` | · | 2.565 | · | ≤ 4 ps rms | yes |
| power_stretch (stretch) | `blocks.power_mw` | 0.577 | · | · | ≤ 24 mW | yes |
| wire2_range_low (stretch) | `wire2.f_min_ghz` | 1.541 | 0.9609 | 2.253 | ≤ 2.5 GHz | yes |
| wire2_range_high (stretch) | `wire2.f_max_ghz` | 4.997 | 3.691 | 6.36 | ≥ 3.5 GHz | yes |
| wire2_band_overlap (stretch) | `wire2.band_overlap_pct` | 37.48 | 12.03 | 58.36 | ≥ 25 % | no |
| wire2_tdc_step (stretch) | `wire2.tdc_step_ps` | · | 9.767 | · | ≤ 12 ps | yes |
| wire2_tdc_span (stretch) | `wire2.tdc_span_taps` | 2.027 | 3.126 | 1.315 | ≥ 1.0 tap intervals | yes |
| wire2_power (stretch) | `wire2.power_mw` | 0.602 | · | · | ≤ 32 mW | yes |
| dr1_one_shot (project) | `dr1.dr1_errors` | 0 | 0 | 0 | ≤ 0 wrong cases | yes |
| search_step (project) | `search.search_wrong_signs` | 0 | 0 | 0 | ≤ 0 wrong signs | yes |
| stop_pins_still (project) | `stop.stop_pin_edges` | 0 | 0 | 0 | ≤ 0 edges | yes |
| stop_start_on_ref (project) | `stop.stop_edges_before_ref` | 0 | 0 | 0 | ≤ 0 edges | yes |
| samplers_mismatch (project) | `mismatch.mm_wrong_reads` | · | 0 | 0 | ≤ 0 wrong reads | yes |
| dr5_one_edge_held (project) | `review.dr5_errors` | 0 | 0 | 0 | ≤ 0 faults | yes |
| dr6_detector_offset (project) | `review.dr6_abs_offset_ps` | 3.662 | 5.615 | 5.714 | ≤ 7 ps | yes |
| dco_restart_latency (project) | `blocks.restart_latency_ps` | 31.05 | 25.14 | 49.08 | ≤ 50 ps | yes |
| dco_start_mode (project) | `blocks.start_phase_err_deg` | 0.99 | 0.63 | 0.93 | ≤ 10 deg | yes |
| boost_high (project) | `blocks.boost_hi_vdd` | 1.25 | 1.306 | 1.131 | ≥ 1.7 VDD | no |
| boost_low (project) | `blocks.boost_lo_vdd` | -0.252 | -0.238 | -0.183 | ≤ -0.7 VDD | no |
| spacing_sigma (project) | `spacing.sigma_ps` | · | 2.256 | · | ≤ 1.05 ps | no |
| fine_lsb (project) | `blocks.fine_lsb_mhz` | · | 4.492 | · | ≤ 3 MHz | no |
| fine_monotonic (project) | `blocks.fine_monotonic` | 1 | 1 | 1 | ≥ 1 (1 = monotonic) | yes |
| tdc_monotonic (project) | `blocks.tdc_monotonic` | 1 | 1 | 1 | ≥ 1 (1 = monotonic) | yes |
| tdc_worst_bin (project) | `blocks.tdc_bin_max_steps` | 1.141 | 1.353 | 1.438 | ≤ 1.5 steps | yes |
| sampler_clk_to_q (project) | `review.sampler_tcq_ps` | · | 21.63 | · | ≤ 20 ps | no |
| dr2_search_margin (project) | `blocks.dr2_margin_min_pct` | 23.3 | 18.81 | 41.93 | ≥ 10 % of the fine range | yes |
| dr3_no_wrong_lock (project) | `blocks.dr3_wrong_locks` | 0 | 0 | 0 | ≤ 0 cases | yes |
| dr4_ntap (project) | `blocks.dr4_ntap_err_pct` | 2.442 | 7.707 | 3.366 | ≤ 2 % | no |
| dr4_gain (project) | `blocks.dr4_g_err_pct` | 1.264 | 7.353 | 2.912 | ≤ 5 % | no |
| p5_gain_residual (project) | `blocks.p5_g_err_pct` | 2.544 | 8.513 | 6.374 | ≤ 5 % | no |
| dr7_model_dj (project) | `blocks.dr7_dj_max_ps` | · | 9.205 | · | ≤ 10 ps pk-pk | yes |
| noref_en_fall (project) | `blocks.noref_en_fall_ns` | 662 | 656 | 650 | ≥ 645.6 and ≤ 680 ns | yes |
| noref_pins_stop (project) | `blocks.noref_pin_edges_after` | 0 | 0 | 0 | ≤ 0 edges | yes |
| noref_cases (project) | `blocks.noref_case_errors` | 0 | 0 | 0 | ≤ 0 cases | yes |
| stop_within_10ns (project) | `stop.stop_last_edge_ns` | 0.1097 | 0.1001 | 0.0517 | ≤ 10 ns | yes |

The loop bench (one run a corner; architecture.md, `loop`): the band and fine code of 3.0 GHz and KDCO
measured at the corner at the loop's own 2.5 ps step (`benches/decks/loop_dco.sp`), the preset corrected
by a start run of the whole deck, a 4-cycle reset, the DCO started on a reference edge through the enable
flop, the reference's tracking edges placed on the measured tap-0 edge plus T/16, and 64 tracking cycles;
`locked`, `dj_pp_ps` and `spe_ps` over the last 40. The logic is pipra_core with its input register: the code
answers a reference edge 1.5 periods later, and Kp, Ki (model/coeffs.py) are designed for that latency; the
logic's outputs now change 30 ps after ckr (d_cosim's default delay was 1 ns, a quarter period more than the
design has). lock_det's frequency check held: the fb sample did not change in the window at any corner
(`fb_sample_changes` 0). The table below is written by `benches/results_table.py --loop` from the same CI
run's loop logs. The deck holds 625 FinFETs and runs at about 2 s of CPU a simulated ns (7 s before this
run's changes; which of them made the difference was not isolated).

| corner | step (ps) | TDC step (ps) | KDCO (MHz/LSB) | band | preset fine | lock cycle | locked | DJ (ps pk-pk) | SPE (ps) | rate (ms of CPU a ns) | main run (CPU min) | bench (wall min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5 | 4.656 | 3.6291 | 11 | 38.676 | 22 | 1 | 4.541 | 1.420 | 1900.2 | 8.8 | 11.6 |
| ss | 2.5 | 6.761 | 4.5047 | 4 | 33.127 | 23 | 1 | 7.050 | 0.022 | 1948.9 | 9.0 | 12.0 |
| ff | 2.5 | 3.646 | 3.2862 | 21 | 41.701 | 21 | 1 | 4.613 | 4.726 | 2008.7 | 9.3 | 12.3 |

Model against transistors (P-2): each corner's loop bench then runs the block models with the real logic,
fitted to its own measurements, from its transistor run's state at the step, and compares the pin phase by
the second review's S-1 measure (`step_err_pct`); beside it the closed-loop bandwidth of model/coeffs.py's
loop fitted to each response (same CI run, `loop/CORNER/command.log`):

| corner | step_err_pct (≤ 20) | cycles compared | transistors' fitted bandwidth (MHz) | model's fitted bandwidth (MHz) |
|---|---|---|---|---|
| tt | 23.12 | 47 | 13.17 | 11.74 |
| ss | 45.57 | 59 | 11.34 | 11.34 |
| ff | 29.36 | 33 | 14.40 | 13.56 |

With the logic's outputs at the ckr edge the fitted bandwidths agree at ss and stay 12 and 6 % apart at tt
and ff (18 to 25 % before); the S-1 figure is still over 20 % at every corner: the model's detector has the
mean TDC bin and the design's decision delay, while the transistor TDC's bins come in pairs (R-1, R-8).
Open (`model_agreement`).

Start, stop and search on transistors (review R-6, R-7, R-9): the divider's one-shot holds every state node
through any gap between sync's release and the first clock edge (a start hold, 124 FinFETs), and the `dr1`
bench holds the clock high and low through 0 and 8 ns gaps at N = 10 and 14: 0 wrong cases of 32 at every
corner (the full set of gaps 0, 2, 4, 8 ns at N = 10..14 ran once outside CI with 0 wrong at tt, ss, ff and the
fast and hot crossing; docs/review.md). One search step of the analog top on transistors, driven by the real
search_sar through d_cosim with the ring 1 % fast and 1 % slow at N = 12, reads the right sign at every corner
(`search`; it reads fast above +0.43, +0.80 and +0.20 % of N·f_ref at tt, ss and ff). The DCO's enable is a
static flop: with the reference gone, the pins stop within 52 to 110 ps of en falling (`stop`), and the model
with the real logic lowers en 650 to 662 ns after the last reference edge through the NO_REF watchdog, its
pins still after it. The early/late sampler reads fb against its complement: over 32 seeds of mismatch with
its input 5 % of VDD below its supply, no wrong read at ss and ff (margin at least 283 and 312 mV; 200 seeds
once outside CI, also none). The review bench's decks converge at the loop's 2.5 ps step at ff now (the
sampler's tail node, pumped past the rail by the clock, carries 0.35 fF): DR-5 0 faults and DR-6 within
3.7, 5.6 and 5.7 ps at tt, ss and ff. The crossings of the ranges (`make crossings`, docs/crossings.md): the
DCO, bias, divider and one-shot hold at slow and cold, fast and hot at low supply and both passive ends; the
TDC's paired bins, the sampler at slow and cold and DR-5 at three crossings do not (`signoff/pending`).

The model rows (blocks bench, `benches/model_rows.py`): the block models fitted to the corner's blocks
measurements (the divider's one-shot delay now measured: 122.5, 171.3 and 91.0 ps at tt, ss and ff) run the
real logic from reset at N = 10..14: every ratio locked at N·f_ref at every corner, in at most 1.48, 1.52 and
1.54 µs; with the Kp, Ki that gain calibration set, the loop's bandwidth is 12.09..12.53, 13.54..14.85 and
12.16..12.52 MHz and its margin at least 60.1, 58.8 and 60.0°. DR-3's forced bands never lock at a wrong
frequency, DR-2's margin is at least 18.8 % and DR-7's sweep at ss gives 9.2 ps of DJ at worst (limit 10).
Open, each with its cause in `signoff/pending`: DR-4's NTAP (tt, ss, ff) and G (ss) and P-5's G (ss, ff),
all following the TDC's paired bins.

Margins (blocks bench and the spacing bench), unchanged from the previous CI run: the noise budget at ss (an
estimate: impulse sensitivity from 38 charge kicks in one transient, .noise of the stage's FinFETs at 32
instants of the cycle, the TDC's measured bins and the fine code's ΣΔ through the loop the logic calibrated)
gives 2.57 ps rms (limit 5, stretch 4): DCO 1.90, TDC 0.85 and ΣΔ 1.50 ps, the ring at 0.22 mW with a FOM of
-162.5 dB. The spacing bench gives 6.02, 7.05 and 5.62 ps at worst over 20 seeds × 8 pairs at tt, ss and ff
(limit 4) and a pair sigma of 2.26 ps at ss (budget 1.05). The bootstrapped cells' weakest gate nodes reach
1.25, 1.31 and 1.13 VDD on the n side and -0.25, -0.24 and -0.18 VDD on the p side (rows 1.7 and -0.7: open).
The DCO's rework for noise, range and boost (R-3 to R-5) was tried and not kept (`docs/failures.md`). The
datasheet (`docs/datasheet.md`) gives the analog top's pins, every blocks row at wire 1 and 2 and the cell's
device voltages.

Open (all in `signoff/pending` with their figures and reasons): the model's agreement with the transistor
loop, the model rows named above, the sampler's 20 ps clock-to-q at ss (21.6 ps after three attempts), the
phase selector's margin at ff, the crossings, the DCO's overlap and fine LSB, the boost, the spacing rows and
the bias's tracking (the DCO's rework, R-3 to R-5, and the tapbufs, DR-10), even TDC bins, the logic's DRC,
the flow's time budget, the loop's half-step check (P-4), the wire2 stretch row's overlap at ss, and what is
not built yet: eight start phases a ratio (R-10), firmware, faults and the rest of the datasheet.

CI time: `.ci/run` of commit bf12e11 on a clean clone (empty HOME, `../shared` beside it, this machine's 8
cores) ran from 20:23 to 21:28, 65 minutes, inside CI's 120 and the project's 90, ending SIGNOFF OPEN. The
flow, listed first, set the time: 58.3 minutes of wall time on four cores, of which its KLayout DRC 38.1 on
one core (`signoff/pending`, flow_time). From the runs' own figures: the loop bench 12.3, 12.9 and 13.2
minutes of wall time at tt, ss and ff with its model comparison (8.8 to 9.3 minutes of CPU in the main run);
blocks 6.6, 9.5 and 8.5 minutes, wire2 5.7, 7.5 and 5.9; spacing 3.6, 2.7 and 4.9; dr1 6.7, 7.4 and 7.9
minutes of CPU; search 2.8, 3.0 and 3.2; review 2.6, 2.4 and 2.7; stop 0.9 to 1.0; mismatch 2.3 and 2.4 (ss,
ff). The flow's figures: 6,245 cells, 678 µm², setup slack +0.204 ns at the slow corner on the loop's
register-to-register path, hold +0.016 ns at the fast corner, 149 DRC items, and 12.4 mW at the slow corner
from OpenSTA's default activity (no activity file: an upper figure, not a measurement).

## Quick start

On a machine of this project's kind (ngspice 45, Verilator, Yosys, OpenROAD-flow-scripts, the ASAP7 kit in
`$PDK_ROOT` and the `signoff` tool on PATH; the Python packages go into `build/venv`):

    make setup                                            # Python packages (a minute)
    make unit                                             # the unit tests (a minute)
    signoff sim signoff/pipra.toml review --corner tt     # one bench at one corner (a few minutes)
    make logic                                            # the RTL benches alone (three minutes)
    make loop CORNER=ss                                   # the loop bench at one corner (about an hour)
    python3 benches/model_run.py BLOCKS_JSON --corner tt --dir build/model --kp0 87 --ki0 696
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
