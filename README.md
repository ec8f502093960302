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
transistors: the divider's one-shot holds through any gap, one search step of the top is run at every
corner (it reads the sign at tt and ff; at ss its offset reads a 1 % fast ring as slow), the ring stops with
its enable without a reference, and the samplers read against complements. The TDC is a
pseudo-differential line with even bins, the detector is measured at every corner and the model decides where
it does, and Kp, Ki are designed for the bandwidth the transistor loop shows. The logic is benched as
the specification asks (an Icarus reset test, the whole logic around each corner's fitted block models, a
case where calibration fails). On block models that carry the search step's offset as the transistors show
it, the logic locks within 2 µs from eight start phases a ratio at tt, ss, ff and the slow and cold crossing:
calibration moves the loop into the neighbouring band where the band search's choice cannot reach N·f_ref
(under doubled wiring ss at N = 14 still ends in ERROR(CAL), pending). It is 8,037 cells against its budget
of 5,000 (pending). The firmware, the faults and the rest of the datasheet come next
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
`phsel`, `tdc`, `div`, `enff`, and the analog top `top.sp`: 785 FinFETs in the loop deck; its pins in
`docs/datasheet.md`); `rtl/` the logic, one module
a file, each with its Verilator bench under `rtl/tb/` (`docs/logic.md`: structure, latency, register map);
`model/` the loop coefficients (`coeffs.py`) and the real-number block models (`dco.sv`, `phsel_tdc.sv`,
`div.sv`, `analog_top.sv`); `benches/` the sign-off benches (`loop`, `blocks` and `wire2` (with one search step of the top on
transistors, `search_step.py`), `spacing`,
`dr1` (the one-shot through gaps),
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
"project"), as measured in the clean-clone CI run of commit b3eed7f on this machine (2026-12-22, 22:27 to
23:20; each bench's `build/signoff/pipra/spec/BENCH/CORNER/command.log`). The table is written by
`benches/results_table.py` from that run's `spec/values.csv`. Power is judged at tt only, the TDC step, fine
LSB and sampler at ss only, the samplers' mismatch at ss and ff; '·' marks a corner a row is not judged at.
Stretch rows gate nothing; the logic and flow rows are judged once, at tt. That run ended SIGNOFF OPEN:
every row met or listed in `signoff/pending`.

| row | figure | tt | ss | ff | limit | met |
|---|---|---|---|---|---|---|
| range_low | `blocks.f_min_ghz` | 2.106 | 1.703 | 2.356 | ≤ 2.5 GHz | yes |
| range_high | `blocks.f_max_ghz` | 4.989 | 3.85 | 6.251 | ≥ 3.5 GHz | yes |
| band_overlap | `blocks.band_overlap_pct` | 35.62 | 38.24 | 38.57 | ≥ 25 % | yes |
| random_jitter | `blocks.rj_ps` | · | 1.306 | · | ≤ 5 ps rms | yes |
| power | `blocks.power_mw` | 3.382 | · | · | ≤ 32 mW | yes |
| bandwidth_low | `blocks.bw_min_mhz` | 11.42 | 10.87 | 11.29 | ≥ 10 MHz | yes |
| bandwidth_high | `blocks.bw_max_mhz` | 11.94 | 11.66 | 12.33 | ≤ 15 MHz | yes |
| phase_margin | `blocks.pm_min_deg` | 59.91 | 60.12 | 59.82 | ≥ 50 deg | yes |
| lock_time | `blocks.lock_us` | 1.842 | 1.854 | 1.846 | ≤ 2 us | yes |
| phase_spacing | `spacing.err_max_ps` | 1.674 | 1.88 | 1.528 | ≤ 4 ps | yes |
| transistor_lock | `loop.locked` | 1 | 1 | 1 | ≥ 1 (1 = locked) | yes |
| deterministic_jitter | `loop.dj_pp_ps` | 3.906 | 4.014 | 3.441 | ≤ 10 ps pk-pk | yes |
| static_phase_error | `loop.spe_ps` | 2.082 | 4.699 | 2.434 | ≤ 12 ps | yes |
| model_agreement | `loop.step_err_pct` | 13.12 | 30.83 | 11.33 | ≤ 20 % | no |
| tdc_step | `blocks.tdc_step_ps` | · | 6.364 | · | ≤ 12 ps | yes |
| tdc_span | `blocks.tdc_span_taps` | 1.502 | 2.036 | 1.182 | ≥ 1.0 tap intervals | yes |
| divider | `blocks.div_errors` | 0 | 0 | 0 | ≤ 0 errors | yes |
| logic_tests | `logic.failures` | 0 | · | · | ≤ 0 failed checks | yes |
| logic_setup | `flow.setup_slack_ns` | 0.1751 | · | · | ≥ 0 ns | yes |
| logic_hold | `flow.hold_slack_ns` | 0.0156 | · | · | ≥ 0 ns | yes |
| logic_drc | `flow.drc_errors` | 100 | · | · | ≤ 0 violations | no |
| random_jitter_stretch (stretch) | `blocks.rj_ps` | · | 1.306 | · | ≤ 4 ps rms | yes |
| power_stretch (stretch) | `blocks.power_mw` | 3.382 | · | · | ≤ 24 mW | yes |
| wire2_range_low (stretch) | `wire2.f_min_ghz` | 2.096 | 1.693 | 2.349 | ≤ 2.5 GHz | yes |
| wire2_range_high (stretch) | `wire2.f_max_ghz` | 4.941 | 3.804 | 6.205 | ≥ 3.5 GHz | yes |
| wire2_band_overlap (stretch) | `wire2.band_overlap_pct` | 35.42 | 38.34 | 38.2 | ≥ 25 % | yes |
| wire2_tdc_step (stretch) | `wire2.tdc_step_ps` | · | 7.4 | · | ≤ 12 ps | yes |
| wire2_tdc_span (stretch) | `wire2.tdc_span_taps` | 1.687 | 2.368 | 1.257 | ≥ 1.0 tap intervals | yes |
| wire2_power (stretch) | `wire2.power_mw` | 3.413 | · | · | ≤ 32 mW | yes |
| dr1_one_shot (project) | `dr1.dr1_errors` | 0 | 0 | 0 | ≤ 0 wrong cases | yes |
| search_step (project) | `blocks.search_wrong_signs` | 0 | 1 | 0 | ≤ 0 wrong signs | no |
| search_model_fit (project) | `blocks.search_model_lead_err_ps` | 0.916 | 0.898 | 0.644 | ≤ 2 ps | yes |
| search_band_holds (project) | `blocks.search_band_misses` | 0 | 0 | 0 | ≤ 0 ratios | yes |
| stop_pins_still (project) | `stop.stop_pin_edges` | 0 | 0 | 0 | ≤ 0 edges | yes |
| stop_start_on_ref (project) | `stop.stop_edges_before_ref` | 0 | 0 | 0 | ≤ 0 edges | yes |
| samplers_mismatch (project) | `mismatch.mm_wrong_reads` | · | 0 | 0 | ≤ 0 wrong reads | yes |
| dr5_one_edge_held (project) | `review.dr5_errors` | 0 | 0 | 1 | ≤ 0 faults | no |
| dr6_detector_offset (project) | `review.dr6_abs_offset_ps` | 3.803 | 3.67 | 5.308 | ≤ 7 ps | yes |
| dco_restart_latency (project) | `blocks.restart_latency_ps` | 25.27 | 28.88 | 23.03 | ≤ 50 ps | yes |
| dco_start_mode (project) | `blocks.start_phase_err_deg` | 0.26 | 1.43 | 0.1 | ≤ 10 deg | yes |
| boost_high (project) | `blocks.boost_hi_vdd` | 1.865 | 1.873 | 1.835 | ≥ 1.7 VDD | yes |
| boost_low (project) | `blocks.boost_lo_vdd` | -0.819 | -0.83 | -0.777 | ≤ -0.7 VDD | yes |
| spacing_sigma (project) | `spacing.sigma_ps` | · | 0.6149 | · | ≤ 1.05 ps | yes |
| fine_lsb (project) | `blocks.fine_lsb_mhz` | · | 2.369 | · | ≤ 3 MHz | yes |
| fine_monotonic (project) | `blocks.fine_monotonic` | 1 | 1 | 1 | ≥ 1 (1 = monotonic) | yes |
| tdc_monotonic (project) | `blocks.tdc_monotonic` | 1 | 1 | 1 | ≥ 1 (1 = monotonic) | yes |
| tdc_worst_bin (project) | `blocks.tdc_bin_max_steps` | 1.043 | 1.036 | 1.075 | ≤ 1.5 steps | yes |
| tdc_even_bins (project) | `blocks.tdc_bin_err_pct` | 4.28 | 3.55 | 7.51 | ≤ 10 % of the mean step | yes |
| loop_bw_low (project) | `loop.step_bw_transistor_mhz` | 13.32 | 19.54 | 12.63 | ≥ 10 MHz | yes |
| loop_bw_high (project) | `loop.step_bw_transistor_mhz` | 13.32 | 19.54 | 12.63 | ≤ 15 MHz | no |
| sampler_clk_to_q (project) | `review.sampler_tcq_ps` | · | 21.63 | · | ≤ 20 ps | no |
| dr2_search_margin (project) | `blocks.dr2_margin_min_pct` | 32.97 | 33.56 | 27.2 | ≥ 10 % of the fine range | yes |
| dr3_no_wrong_lock (project) | `blocks.dr3_wrong_locks` | 0 | 0 | 0 | ≤ 0 cases | yes |
| dr4_ntap (project) | `blocks.dr4_ntap_err_pct` | 1.825 | 1.769 | 1.268 | ≤ 2 % | yes |
| dr4_gain (project) | `blocks.dr4_g_err_pct` | 1.14 | 5.079 | 3.303 | ≤ 5 % | no |
| p5_gain_residual (project) | `blocks.p5_g_err_pct` | 0.95 | 0.605 | 2.794 | ≤ 5 % | yes |
| dr7_model_dj (project) | `blocks.dr7_dj_max_ps` | · | 5.388 | · | ≤ 10 ps pk-pk | yes |
| noref_en_fall (project) | `blocks.noref_en_fall_ns` | 664 | 652 | 660 | ≥ 645.6 and ≤ 680 ns | yes |
| noref_pins_stop (project) | `blocks.noref_pin_edges_after` | 0 | 0 | 0 | ≤ 0 edges | yes |
| noref_cases (project) | `blocks.noref_case_errors` | 0 | 0 | 0 | ≤ 0 cases | yes |
| stop_within_10ns (project) | `stop.stop_last_edge_ns` | 0.1341 | 0.1531 | 0.1092 | ≤ 10 ns | yes |
| logic_cells (project) | `logic.cells` | 8037 | · | · | ≤ 5000 cells | no |

The loop bench (one run a corner; architecture.md, `loop`; `benches/loop.py`): the TDC swept and the detector
measured at the corner (`benches/tdc_meas.py`, `benches/det_meas.py`), Kp and Ki from model/coeffs.py on the
TDC's mean bin, NTAP as T/8 over it; the band and fine code of 3.0 GHz and KDCO measured at the loop's own
2.5 ps step (`benches/decks/loop_dco.sp`); the preset corrected by a start run of the whole deck (the period
taken from 12 ns after the start, once the code lines have settled); a 4-cycle reset, the DCO started on a
reference edge through the enable flop, the reference's tracking edges placed on the measured tap-0 edge plus
T/16, and 64 tracking cycles; `locked`, `dj_pp_ps` and `spe_ps` over the last 40. The logic is pipra_core
with its input register: the code answers a reference edge 1.5 periods later, and Kp, Ki are designed for
that latency; the logic's outputs change 30 ps after ckr and drive the analog top through rsrc. For 12 steps
from each reference edge the deck takes time points every half step, where the samplers decide (a whole step
there stalled the solver at ff). lock_det's frequency check: the fb sample must not change in the window
(`fb_sample_changes`). The table below is written by `benches/results_table.py --loop` from the CI run's
loop logs. The analog top holds 785 FinFETs (the TDC 238, the DCO 196, the phase selector 126, the divider
124), over the 600 the review's DR-9 sized the loop deck for; its main run's CPU minutes are in the table,
against the architecture's 60 a corner.

| corner | step (ps) | TDC step (ps) | KDCO (MHz/LSB) | band | preset fine | lock cycle | locked | DJ (ps pk-pk) | SPE (ps) | rate (ms of CPU a ns) | main run (CPU min) | bench (wall min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5 | 4.694 | 1.9391 | 15 | 34.747 | 22 | 1 | 3.906 | 2.082 | 5649.4 | 26.1 | 38.5 |
| ss | 2.5 | 6.364 | 2.2416 | 7 | 15.461 | 22 | 1 | 4.014 | 4.699 | 5215.8 | 24.1 | 36.4 |
| ff | 2.5 | 3.693 | 1.8362 | 21 | 19.637 | 22 | 1 | 3.441 | 2.434 | 6569.9 | 30.4 | 42.8 |

Model against transistors (P-2): each corner's loop bench then runs the block models with the real logic,
fitted to its own measurements, from its transistor run's state at the step, and compares the pin phase by
the second review's S-1 measure (`step_err_pct`); beside it the closed-loop bandwidth of model/coeffs.py's
loop fitted to each response (same CI run, `loop/CORNER/command.log`):

| corner | step_err_pct (≤ 20) | cycles compared | transistors' fitted bandwidth (MHz) | model's fitted bandwidth (MHz) |
|---|---|---|---|---|
| tt | 13.12 | 9 | 13.32 | 13.03 |
| ss | 30.83 | 10 | 19.54 | 12.83 |
| ff | 11.33 | 9 | 12.63 | 12.79 |

The model agrees at tt and ff, and the transistor loop's fitted bandwidth is within 10 to 15 MHz there
(`loop_bw_low`, `loop_bw_high`): the TDC's bins are even, the model's samplers and TDC decide at the delays
measured at the corner (docs/analog.md, the detector as measured) and Kp, Ki are designed at 11.75 MHz. At
ss the transistor loop reads one sector wrong as the T/16 step crosses the sector boundary (sector 1 with code
0: DR-5's fault), the fine code jumps 2 LSB and the response fitted is 19.5 MHz: open (`model_agreement`,
`loop_bw_high`), with the phase selector's rework (`dr5_one_edge_held`).

Start, stop and search on transistors (review R-6, R-7, R-9): the divider's one-shot holds every state node
through any gap between sync's release and the first clock edge (a start hold, 124 FinFETs), and the `dr1`
bench holds the clock high and low through 0 and 8 ns gaps at N = 10 and 14: 0 wrong cases of 32 at every
corner. One search step of the analog top on transistors (the blocks bench's search part), driven by the
real search_sar through d_cosim with the ring about 1 % fast and 1 % slow at N = 12, reads the right sign at
tt and ff (it reads fast above +0.84 and +0.35 % of N·f_ref) and the wrong one at ss, where it reads fast
only above +1.57 % (+1.22 % at the slow and cold crossing): after a hold the ring's first half period is
long, its gate nodes starting from the hold's clamps, and the enable flop adds its delay (`search_step`,
pending). The block model carries both as a restart slip fitted to that step (153, 218 and 109 ps at tt, ss
and ff; the model's step within 0.92 ps of both trials, row `search_model_fit`); the band search then keeps
a band whose fine range cannot reach N·f_ref at ss (N = 13) and at slow and cold (N = 10..12), and CAL moves
ACQUIRE into the neighbouring band (row `search_band_holds`: 0 ratios missed at every corner). The DCO's enable is a static flop: with the reference gone, the pins
stop within 109 to 153 ps of en falling (`stop`), and the model with the real logic lowers en 654 to 664 ns
after the last reference edge through the NO_REF watchdog, its pins still after it. The early/late sampler
reads fb against its complement: over 32 seeds of mismatch with its input 5 % of VDD below its supply, no
wrong read at ss and ff (margin at least 283 and 312 mV). The review bench: DR-6 within 2.1, 3.8 and 5.4 ps at
tt, ss and ff; DR-5 one fault at tt (N = 10) and at ff (N = 14), a sector change read with the previous tap's
stop, since the tapbufs grew for the spacing row (`dr5_one_edge_held`, pending). The crossings of the ranges
(`make crossings`, docs/crossings.md, on the reworked DCO): the DCO, bias, divider and one-shot hold at slow
and cold, fast and hot at low supply and both passive ends; the TDC's paired bins, the sampler at slow and
cold and DR-5 at three crossings do not (`signoff/pending`; that run predates the even-bin TDC).

The model rows (blocks bench, `benches/model_rows.py`, clean-clone CI run of 8270c9d): the block models fitted
to the corner's blocks measurements (the divider's one-shot delay measured: 122.5, 171.3 and 91.0 ps at tt, ss
and ff; the search step's slip above) run the real logic from reset at N = 10..14, eight start phases a ratio
(the DCO's phase moved by K/8 of its period as ACQUIRE begins, R-10): every run locked at N·f_ref at tt, ss
and ff, in at most 1.842, 1.854 and 1.846 µs (CAL is 250 cycles; the lock timer ends ACQUIRE in ERROR(NO_LOCK)
1.92 µs after BIAS); with the Kp, Ki that gain calibration set (G_NOM 0.5, KP0 83, KI0 688, designed at 11.75
MHz), the loop's bandwidth is 11.42..11.94, 10.87..11.66 and 11.29..12.33 MHz and its margin at least 59.8°.
DR-3's forced bands never lock at a wrong frequency, DR-2's margin is at least 27.2 % and DR-7's sweep at ss
gives 5.4 ps of DJ at worst (limit 10). Calibration: NTAP within 1.83, 1.77 and 1.27 % (DR-4, limit 2), G
within 1.14, 5.08 and 3.30 % (limit 5: missed at ss, pending; CAL's ramps run around FINE's code, which the
search step's offset places 1.5 to 2 % above N·f_ref, and the fine gain grows about as f²), and G with
FINE's residual forced within 0.95, 0.61 and 2.79 % (P-5, limit 5) at tt, ss and ff. At the slow and cold
crossing (the committed `tests/cases/blocks_sc.json`, a blocks run at that crossing outside CI): every ratio
locks within 1.834 µs.

The logic (logic bench, `benches/logic.sh`; `docs/logic.md`): a Verilator bench a module; pipra_top in a
behavioural loop; an Icarus reset test (every output of pipra_top known after reset, with the reference
running and absent); the whole logic around the block models at each corner's fitted parameters and the
slow and cold crossing's (`tests/cases`, written by `benches/fitted_params.py` from the blocks measurements of
the CI run of 188720a and the search steps of 2026-12-23, and a blocks run at sc): LOCKED through APB within
2 µs at N = 10, 12 and 14, the frequency, NTAP and G, and two tables with the DCO's gain out of CAL's window
that end in ERROR(CAL) with the DCO stopped. Three cases miss (NTAP at ss at N = 12 and 14, -3.04 and
-2.40 %, and at sc at N = 12, -3.47 %, against DR-4's 2 %: Q5.3 is 2.2 % of NTAP at 5.6 steps and the fit's
error moves with the phases the ramps visit) and stay listed in `tests/cases/logic_misses.txt`, printed as
MISS and counted apart. pipra_top maps to 8,037 ASAP7 cells (RVT TT, Yosys and ABC; 19,613 before): every block rewritten on one shared adder with its results bit for bit,
over the budget of 5,000 after three attempts (pending). The flow on the loop datapath: 3,046 cells, 332 µm²,
setup +0.175 ns at the slow corner, hold +0.016 ns at the fast corner, 100 DRC items (of the kinds the stock gcd design shows).

Margins (blocks bench and the spacing bench) on the reworked DCO (review R-3 to R-5; `docs/analog.md`): the
ring covers 1.70..3.85, 2.11..4.99 and 2.36..6.25 GHz at ss, tt and ff, adjacent bands overlap at least 38.2,
35.6 and 38.6 %, and the fine LSB is 2.37 MHz at ss (limit 3), every code monotonic. The noise budget at ss
(an estimate: impulse sensitivity from 38 charge kicks in one transient, .noise of the stage's FinFETs at 32
instants of the cycle, the TDC's measured bins and the fine code's ΣΔ through the loop the logic calibrated)
gives 1.31 ps rms (limit 5, stretch 4, plan 1.8): DCO 0.84 (its memory term 0.29), TDC 0.65 and ΣΔ 0.76 ps,
the ring at 2.11 mW with L(1 MHz) -91.1 dBc/Hz, a FOM of -157.4 dB. A second method, a transient of the ring
with seeded device noise (outside CI, docs/analog.md), reads -97.1 dBc/Hz: 2.4 dB under the estimate without
its memory term, which the transient does not show; the row keeps the estimate. The spacing bench gives 1.67, 1.88 and 1.53 ps at worst over 20 seeds × 8 pairs at
tt, ss and ff (limit 4) and a pair sigma of 0.615 ps at ss (budget 1.05). The bootstrapped cells' weakest
gate nodes reach 1.865, 1.873 and 1.835 VDD on the n side and -0.819, -0.830 and -0.777 VDD on the p side
(rows 1.7 and -0.7), with at most 1.35 V across a FinFET's gate and 0.74 V across its channel. The whole
analog top draws 3.38 mW at tt (2.30 at ss, 5.01 at ff). The datasheet (`docs/datasheet.md`) gives the
analog top's pins, every blocks row at wire 1 and 2 and the cell's device voltages; under doubled wiring the
TDC's step grows to 7.40 ps at ss and its worst bin to 1.10 steps, and the model rows lock every ratio at tt
and ff; at ss N = 14 ends in ERROR(CAL) in all eight start phases (the search step's offset puts CAL's ramps too
far from the lock code for the sector to unwrap; not a row, pending as `wire2_lock`).

Open (all in `signoff/pending` with their figures and reasons): the model's agreement and the transistor
loop's bandwidth at ss (DR-5's sector misread in the loop), the search step at ss, DR-4's G at ss, DR-5 at
ff, the sampler's 20 ps clock-to-q at ss (21.6 ps after three attempts), the crossings, the logic's DRC and
its size (8,037 cells against 5,000), the loop's half-step check (P-4), and what is not built yet: firmware, faults and the
rest of the datasheet.

CI time: `.ci/run` of commit b0417f2 on a clean clone (empty HOME, `../shared` beside it, this machine's 8
cores) ran from 15:17 to 16:18 on 2026-12-23, 60 minutes, with nothing else beside it: SIGNOFF OPEN, every open
item in `signoff/pending`; b0417f2 changed documents only, and the tables above stay those of the run of 8270c9d. The
loop bench 42.8, 39.3 and 47.5 minutes of wall time at tt, ss and ff; the blocks bench 24.3, 28.1 and 28.2
(its search part about 5 to 6 minutes of CPU a corner).

## Quick start

On a machine of this project's kind (ngspice 45, Verilator, Yosys, OpenROAD-flow-scripts, the ASAP7 kit in
`$PDK_ROOT` and the `signoff` tool on PATH; the Python packages go into `build/venv`):

    make setup                                            # Python packages (a minute)
    make unit                                             # the unit tests (a minute)
    signoff sim signoff/pipra.toml review --corner tt     # one bench at one corner (a few minutes)
    make logic                                            # the RTL benches alone (three minutes)
    make loop CORNER=ss                                   # the loop bench at one corner (about an hour)
    python3 benches/model_run.py BLOCKS_JSON --corner tt --dir build/model --kp0 83 --ki0 688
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
