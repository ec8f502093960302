# PIPRA review table

Each finding of the plan's design review (`design-review.md` in the shared folder, DR-1 to DR-10), of the
second review of the plan (S-1 to S-6), of the review of the first cut (R-1 to R-5), of the review of the
revised plan (P-1 to P-5), of the review of the loop on transistors (R-6 to R-10) and of the work orders (W-1 to W-5) with the test that covers it in this project, or 'not yet' and why. A test named
here can fail; where only part of a finding is tested, the rest is said plainly. Figures come from the CI
run named in the README unless a row says otherwise.

## First review (DR-1 to DR-10)

| finding | test | status |
|---|---|---|
| DR-1 band search aliases | `dr1` bench, row `dr1_one_shot` (`benches/dr1.py`, `benches/div_meas.py`, deck `benches/decks/div_dr1.sp`): divider (transistors, 0.15 fF on every net) in one-shot mode and the early/late `sampler` (fb against its complement) clocked by the reference, ideal DCO clocks 9 % fast, 13 % slow, 2 % fast and 2 % slow at N = 10 and 14, the clock held high and low through gaps of 0 and 8 ns after sync's release (R-6); a case is wrong if the sample after the 4th reference edge reads the wrong sign or fb rises at any edge but #4N. The search itself: `rtl/band_search.sv` and `rtl/fine_search.sv` restart the DCO on a reference edge with the divider's one-shot for every trial (`tb_band_search`, `tb_fine_search`); one step of the analog top on transistors driven by the real search logic (the blocks bench's search part, R-6); the model, its search step's slip fitted to that step, with the real logic from reset at N = 10..14 at every corner (blocks bench, `lock_us`, `lock_missing`, `search_band_holds`) | CI run of 19f49fb: 0 wrong at ff; the runs at tt and ss passed their 20-minute time-out under CI's load and gave no value (time-outs raised after it); the divider and sampler are those of the CI run of bf12e11, where dr1 gave 0 wrong at tt, ss and ff |
| DR-2 band search resolution | the `blocks` bench prints the DCO restart latency L (`restart_latency_ps`); the model (L and the search step's slip fitted) runs band and fine search from reset at N = 10 and 14 and the row `dr2_search_margin` takes the locked band's fine-range margin around the wanted code (at least 10 % each side); row `search_band_holds`: the band ACQUIRE starts in holds N·f_ref inside its fine range on the transistor table at N = 10..14; `tb_band_search`/`tb_fine_search` check the margin on their tables | CI run of 8270c9d: L at fine 32 of the bands that hold 2.5..3.5 GHz at most 25.27, 28.88, 23.03 ps at tt, ss, ff (row `dco_restart_latency` met; 28.85, 40.89, 23.93 ps at the DCO's extreme codes); with the search step's slip in the model the margin is 32.97, 33.56, 27.20 % at tt, ss, ff, and `search_band_holds` 0 ratios at every corner (CAL moved ACQUIRE's band at tt at N = 11, at ss at N = 11, 13, 14, at ff at N = 12, 14). CAL measures the frequency itself and ACQUIRE starts from u_lock, so FINE's bias does not reach the loop: met |
| DR-3 capture and N ± 1 | the 6-step fine search (`rtl/fine_search.sv`), CAL's window on G (`rtl/gain_cal.sv`: ERROR(CAL)), ACQUIRE's 256-cycle timeout (`rtl/seq.sv`, `tb_seq`: ERROR(NO_LOCK) at the 256th edge), and lock_det's frequency check: the fb sample (the divider in its normal mode) must not change over the 16 counted cycles (`tb_lock_det`: the DCO at (N ± 1)·f_ref with e = 0.5 step never locks in 70 cases, at N·f_ref all 35 lock; `tb_pipra_top`: the DCO held at 11·f_ref with N = 12 ends ERROR(NO_LOCK)). The one-shot cannot make this check (N ± 1 moves its edge by 4/(N ∓ 1) of a reference period, under the sampler's one-period resolution: docs/logic.md), so the normal mode is used. Model: the band forced 100, 130 and 150 MHz off (both signs) at N = 10 and 14 at every corner, row `dr3_no_wrong_lock` | CI run of a665238: 0 wrong locks in 12 cases at every corner (each ends LOCKED at N·f_ref or in ERROR(RANGE)); the logic bench's checks pass (751, 0 failed): met |
| DR-4 NTAP before BAND | order BAND, FINE, CAL; NTAP and G by least squares over CAL's two ramps (`rtl/ntap_cal.sv`, `rtl/gain_cal.sv`; `tb_ntap_cal`, `tb_gain_cal`: each result equal to the bench's own fit, G within 5 % at no less than 90 % of a sweep over G, NTAP, FINE's residual and phase); the model at N = 10 and 14 at every corner: rows `dr4_ntap` (2 %) and `dr4_gain` (5 %) | CI run of b0417f2: NTAP within 1.83, 1.77, 1.27 % at tt, ss, ff (met); G within 1.14, 5.08, 3.30 %: open at ss (`dr4_gain` pending: CAL's ramps run around FINE's code, which the search step's offset places 1.5 to 2 % above N·f_ref, and the fine gain grows about as f²) |
| DR-5 TDC overwritten | review bench, row `dr5_one_edge_held` (deck `benches/decks/phsel_dr5.sp`): phsel and tdc on transistors behind tapbufs, pins and replicas, an ideal 8-phase source through 1 kΩ at N = 10, 12 and 14, the reference stepped across one tap interval, one phase a cycle: exactly one start and one stop edge a cycle, code and sector held to the next reference edge, exactly one sector boundary, the position (sector, then TDC count) never going back, and the TDC count spanning at least 0.75·ntap over the sweep | CI run of b0417f2: 1 fault at ff (N = 14), none at tt and ss: open. A sector change read with the previous tap's stop; the first cut's tapbufs passed at every corner, the 10+10 and 20+20 tapbufs that DR-10 needed give faster pin edges against the phase selector's select window (`dr5_one_edge_held` pending) |
| DR-6 static phase error by design | review bench, row `dr6_detector_offset`: the same sweep, the decoded e = (k+1)·ntap − t' − 3.5 against the pin phase (reference pin against tap-0 pin), its least-squares zero, at N = 10, 12 and 14 (the row takes the worst); the loop bench prints `spe_ps` at the pins | CI run of b0417f2: worst of N = 10, 12, 14 3.80, 3.67, 5.31 ps at tt, ss, ff (limit 7); the loop's `spe_ps` at the pins 2.08, 4.70, 2.43 ps: met |
| DR-7 DJ from step and LSB drift | the loop bench's `dj_pp_ps` (transistor loop, noiseless, ΣΔ on the fine code, mid-rise decode) at tt, ss and ff; the model at ss with the wanted frequency swept across one fine LSB in 5 % steps (21 runs, N = 12): row `dr7_model_dj` (the worst peak-to-peak TIE of tap 0 in lock); the blocks bench measures every fine code of the 3.0 GHz band (`fine_step_max_mhz`, `fine_dnl_lsb`) | CI run of 19f49fb: the model's sweep at ss 6.50 ps at worst (limit 10): met, with the fine LSB of 2.37 MHz at ss (R-3; 10.23 ps on the first cut's 4.49 MHz); the transistor loop's DJ in the README's loop table (met at every corner) |
| DR-8 NO_REF in the stopped domain | `rtl/apb.sv`: NO_REF wholly in pclk (ref/8 outside the loop reset), STATUS written there, pending transfers cancelled, the loop reset asserted asynchronously and released through a ckr synchroniser, zero-wait APB; `tb_apb` (NO_REF within 67 pclk of the reference's stop, from power-up at 65; every transfer two pclk cycles with ckr running or stopped; the configuration sent again on the return) and `tb_pipra_top` (no reference from power-up; the reference stopped in BAND, CAL, ACQUIRE and LOCKED and returning: LOCKED again within 2 µs; a write in the middle of the stop). The C firmware cases come with the firmware | CI run of a665238: the logic bench's checks pass (NO_REF within 67 pclk; LOCKED again 1.45 µs after the reference returns); the firmware's C cases are not yet (`signoff/pending`, firmware) |
| DR-9 loop bench length and CI time (revised: one run a corner of 64 tracking cycles, every node well defined, ≤ 600 FinFETs) | the loop bench (`benches/loop.py`, decks `loop.sp`, `loop_dco.sp`) runs at tt, ss and ff in CI at a 2.5 ps step with 598 FinFETs, and prints `step_ps`, `sim_rate_ms_per_ns`, `main_cpu_min`, `bench_wall_min` and `lock_cycle`; the README gives each corner's step, rate and minutes and CI's wall time | CI run of a665238: locked at tt, ss, ff (lock cycle 22, 22, 21, with the logic's extra reference period); the bench 40.1, 39.0 and 41.2 minutes of wall time with its model comparison, the whole `.ci/run` 57 minutes (set by the flow's 48); P-4's half-step check missed at tt and ff and did not run at ss (row P-4, recorded on the detector before its refc clock and on the first-cut latency) |
| DR-10 spacing budget | the spacing bench (`benches/spacing.py`, every corner: bias, DCO and tapbufs with their pin loads at 3.0 GHz, 20 seeds named in the bench, delvtrand of 20 mV/√nfin on every FinFET of a flat deck): rows `phase_spacing` (`err_max_ps`) and `spacing_sigma` (≤ 1.05 ps at ss); DR-10's one-device ranking at ss (`benches/spacing_rank.py`, not in CI, docs/spacing.md) | CI run of 19f49fb: worst pair error 1.67, 1.88, 1.53 ps at tt, ss, ff (limit 4), sigma 0.615 ps at ss (budget 1.05): met. The first cut gave 6.02, 7.05, 5.62 ps and 2.26 ps: its ranking put 73 % of the pair variance at ss in the tapbuf's 2-fin first stage; the tapbufs at 10+10 and 20+20 fins and the dcells at 184/92 fins bring the ranking's linear prediction at ss to 0.615 ps, the tapbuf's first-stage NMOS still 81 % of it (docs/spacing.md, run of 2026-12-22 on the same cells) |

## Second review (cases S-1 to S-6, found by reading the plan)

Each case was checked against the plan as it stands here; each held for the plan (S-1's and S-5's numbers
were recomputed, nothing was simulated for them). Each now has its part and its test, named below.

- **S-1 The model-agreement row passes a model whose bandwidth is wrong by a factor of two.** A phase step
  decaying as exp(-0.2n) against a model at exp(-0.4n) gives an RMS difference of 8.1 % of the step over
  64 cycles (11.4 % for a model half as fast), both under the 20 % limit, because most of the window comes
  after settling (computed, not simulated). Test: the loop bench's `step_err_pct` (`benches/loop.py`,
  `s1_error`): each response taken from its own settled value, the RMS of their difference only until the
  model has settled within 10 % of its step, over the RMS of the model's own remaining error there; the
  fitted bandwidth of each printed beside it. CI run of a665238: 25.0, 53.6, 39.0 % at tt, ss, ff (open, `model_agreement`).
- **S-2 The half-period path from TDC to DCO code is not covered by the timing row.** The flow's SDC
  (`flow/constraint.sdc`) gives `sec`, `tdc` and `elq` an input delay of 2.8 ns against `ckr` (the reference edge
  plus 400 ps of analog delay, captured 1.6 ns after the reference edge at 40 % duty); they now meet only
  pipra_core's input register, and the decode, PI and ΣΔ run register to register in one period (R-2), so
  the path that sets the loop's latency is in `setup_slack_ns`. CI run of a665238: setup slack +0.204 ns at the slow corner (met).
- **S-3 Register writes made while the reference is missing are lost.** `rtl/apb.sv` sends CTRL, KP0 and
  KI0 again after every release of the loop reset, and `rtl/seq.sv` waits in RESET for them. Tests: `tb_apb`
  (N = 14 and KP0 written while the reference is away are the ones used after it returns), `tb_seq` (seq
  stays in RESET without the transfer), `tb_pipra_top` (N = 14 written while away: LOCKED at 14·f_ref after
  the return). The logic bench of the CI run of a665238 passes them all; the firmware's case comes with the firmware.
- **S-4 Band tracking uses a band step that nothing measures.** `rtl/gain_cal.sv` measures the phase ramp
  in the adjacent band too (with the fine code moved 32 LSB against it, so that the ramp stays slow) and gives
  BSTEP; `rtl/band_track.sv` steps the band and moves the integrator by it at the same edge (`tb_band_track`;
  `tb_gain_cal`: BSTEP within 10 % of the bench's band step at every point; `tb_pipra_top`: BSTEP within 10 %
  at N = 10, 12, 14). Not yet: the loop bench's locked band change on transistors. The logic bench of the CI run of a665238 passes them.
- **S-5 Averaging eight equal NTAP readings gives no fractional bits.** NTAP comes from 66 tap-to-reference
  readings during CAL's ramps, by least squares with the sectors (`rtl/ntap_cal.sv`), not tap to tap:
  `tb_ntap_cal` checks 5.95 steps read with its fractional bits. DR-4's figures above give its accuracy.
- **S-6 The band search can choose a band that cannot reach the target or be calibrated.** `rtl/band_search.sv`
  holds fine at 11 and keeps the largest coarse code whose fine-11 trial reads fast: in this DCO a larger code
  is slower, so this is the review's "fastest band not above the target" read for codes that count down in
  frequency, and the wanted code lies above 11 (`tb_band_search`). CAL's ramps stay inside 0..63 whatever
  FINE ends at (`tb_gain_cal`, codes at u0 = 2, 32, 60). The model locked every ratio at every corner in the CI run of a665238; DR-2's margin is open at ff.

## Review of the first cut (R-1 to R-5)

| finding | test | status |
|---|---|---|
| R-1 detector without fine resolution at ss | TDC: one pass device a cell, of the polarity whose strong direction carries the reset, both clocks from stop squared (`analog/tdc.sp`, 116 FinFETs, 7 a cell with its delay stage); `benches/tdc_meas.py` sweeps the start-stop interval with slots alternating between short and long intervals (so a cell's memory of the last cycle shows) and bisects every code edge to 0.375 ps; the blocks bench prints `tdc_bin_max_steps` (row `tdc_worst_bin`, ≤ 1.5 steps at every corner) and `tdc_dnl_lsb`. Start replica fed by rb, a refbuf copy loaded like a tap input (`analog/phsel.sp`); DR-6 at every corner and N = 10, 12, 14; sampler clock-to-q (row `sampler_clk_to_q`, ≤ 20 ps at ss, `benches/decks/sampler.sp`); the loop bench at ss | CI run of a665238: worst bin 1.22, 1.35, 1.44 steps at tt, ss, ff (met); TDC step 6.76 ps at ss; the loop locks at ss with DJ 6.76 ps and SPE 0.10 ps; DR-6 within 7 ps at every corner and ratio (3.3, 5.3, 6.8 ps worst at tt, ss, ff); the sampler's clock-to-q (22.9 ps at ss) open (pending) |
| R-2 half-period latency | `rtl/pipra_core.sv` registers `sec`, `tdc`, `elq` at the ckr edge and gives decode, PI and ΣΔ a whole reference period (`rtl/lf.sv` forms its sums side by side for depth); `model/coeffs.py` carries the period (EXTRA_DELAY = 1) and designs 12.5 MHz, 60° for it; `tests/test_coeffs.py` checks the design and that G ± 10 % keeps 10..15 MHz and ≥ 50° at every test pair; `tb_pipra_core` checks that the RTL's step response follows that latency (nearer it than the first cut's); the flow's `setup_slack_ns` (row `logic_setup`) on the register-to-register path; gain_cal holds Kp·G at KP0·G_NOM | CI run of a665238: setup slack +0.204 ns at the slow corner (row `logic_setup` met, it was -4.19 ns), the coefficient and latency tests pass, and the loops that gain calibration set on the model run 12.28 to 14.85 MHz with at least 58.76° at every corner and ratio: met on the model; the transistor loops' own fitted bandwidths, 13.2 to 16.0 MHz, are the model_agreement row's concern |
| R-3 fine step at ss | the blocks bench's `fine_lsb_mhz` at ss (row `fine_lsb`), every fine code of the 3.0 GHz band (`fine_monotonic` over all of them, `fine_dnl_lsb`, `fine_step_min_mhz`, `fine_step_max_mhz`), `band_overlap_pct` at every corner | CI run of 19f49fb: fine LSB 1.93, 2.37, 1.83 MHz at tt, ss, ff (limit 3 at ss), every code monotonic, DNL at most 0.33 LSB; adjacent bands overlap 35.6, 38.2, 38.6 % at the least (limit 25; the least at tt is bands 30/31 at 2.1 to 2.2 GHz, the bands holding 2.4 to 3.65 GHz overlap 38 to 41 %): met. Both banks are PMOS varactors 63 nm long, and the ring settles within a reference period of a start (restores gated by the neighbours' boosted nodes, docs/analog.md); the bias does not track, since the coarse bank covers the corners (range 1.70..3.85, 2.11..4.99, 2.36..6.25 GHz) |
| R-4 ring power against the noise budget | the noise budget in the blocks bench at ss (`benches/noise_meas.py`: impulse sensitivity from 38 charge kicks in one transient, .noise of every noisy FinFET of the stage at 32 instants of the cycle, flicker through the ISF's mean, the tail gates' frequency memory; TDC quantization from the measured bins; the fine code's ΣΔ; through the loop that the logic calibrated at N = 12): `rj_ps` and its shares, labelled an estimate (rows `random_jitter`, `random_jitter_stretch`) | CI run of 19f49fb: rj 1.38 ps at ss (limit 5, stretch 4; plan 1.8): DCO 0.79 ps (budget 1.5), TDC 0.83, ΣΔ 0.77 ps; the ring draws 2.11 mW at ss (3.2 mW at tt, a run of 2026-12-22 outside sign-off), L(1 MHz) -91.1 dBc/Hz, FOM -157.4 dB: met |
| R-5 boost and device voltages | the blocks bench (`benches/boost_meas.py`) at the 3.0 GHz, slowest and fastest codes: the weakest cell's gate-node peak and trough in units of VDD (rows `boost_high` ≥ 1.7, `boost_low` ≤ -0.7; the strongest cell printed beside) and the worst |Vgs|, |Vgd|, |Vds| of the cell's FinFETs, stated in docs/datasheet.md at wire 1 and 2 | CI run of 19f49fb: the weakest cell's gate nodes at 1.865, 1.873, 1.835 VDD (n) and -0.819, -0.830, -0.777 VDD (p) at tt, ss, ff (rows 1.7 and -0.7): met; worst |Vgs| 1.35 V, |Vgd| 1.34 V, |Vds| 0.74 V (ff), stated in docs/datasheet.md. The restores are gated by the partner's and the driver's boosted nodes and re-level to the rails (the first cut's restores gated by `out` reached 1.25 and -0.25 VDD) |

## Review of the revised plan (P-1 to P-5)

| finding | test | status |
|---|---|---|
| P-1 the loop bench could not print locked = 1 | `tests/test_loop_timeline.py`: the bench's timeline on a behavioural loop that follows the RTL (mid-rise decode, Tustin PI, ΣΔ, ckr latency with the input register's period, 16-cycle lock count) over the three corners' gains: with the T/16 step, presets within 0.1 LSB and the start within half a step, all 27 cases lock with the flag up by cycle 24; a T/8 step, or a start 11 steps off, leave the flag rising inside the window in some case. In the transistor bench: the integrator preset from the corner's own decks at the loop's step, corrected in a start run of the whole deck; the reference's first tracking edge placed on the measured tap-0 edge plus T/16; the preset held over the DCO's start edges (rtl/lf.sv: while preset the code is the preset, no proportional kick from the stopped ring) | met on the behavioural loop (the test); the transistor loop's figures in the README |
| P-2 the model comparison measured initial conditions | the loop bench runs the block models with the real logic (`benches/model_run.py`, mode loop) fitted to its own measurements (the run's band at fine 0, 16, 32, 48 and 63, its TDC sweep), from the transistor run's state at the step (its first phase reading, integrator code and frequency offset), and prints `step_err_pct` by S-1's measure with the closed-loop bandwidth fitted to each response (`step_bw_transistor_mhz`, `step_bw_model_mhz`) | CI run of a665238: step_err_pct 25.0, 53.6, 39.0 % at tt, ss, ff; fitted bandwidths 13.2, 14.8, 16.0 MHz (transistors) and 11.0, 11.9, 13.5 MHz (model): open (`signoff/pending` model_agreement: the model's detector has no fitted offset or local bins) |
| P-3 the CI budget at ff | the loop deck: 625 FinFETs (the divider's start hold, R-6; the enable flop and fb's complement, R-7, R-9), over the architecture's about 600, which allows more where the loop bench's measured time stays within 60 minutes of one core a corner; ff converges at 2.5 ps through the whole run; the bench prints `main_cpu_min` and `sim_rate_ms_per_ns` | CI run of 19f49fb: the loop deck now 663 FinFETs (the reworked DCO's cells of 12); locked at tt, ss and ff at 2.5 ps; main runs 37.1, 36.4 and 42.0 CPU minutes under CI's load (25.0, 23.5 and 28.5 alone, runs of 2026-12-22 outside sign-off), inside 60 a corner; the loop deck's bias enable goes through 1 kOhm, since its ideal source stalled the ss start (docs/failures.md) |
| P-4 the step-accuracy rule | the whole loop bench at h/2 = 1.25 ps (`benches/loop.py --half-step`, not in CI) against the CI run of 6bf07d3 at 2.5 ps, recorded in docs/failures.md | tt: lock cycle 20 both, DJ +0.56 ps, SPE -0.05 ps; ff: lock cycle 19 both, DJ +0.25, SPE +0.78 ps: missed (0.5 allowed) at tt and ff; ss: the half-step run stops with "timestep too small" at a reference edge's corner; the step's period offset 0.22 (tt) and 0.26 (ff) fine LSB: open (`loop_half_step`) |
| P-5 NTAP from a free-running sweep | NTAP from the 66 readings of CAL's ramps (`rtl/ntap_cal.sv`); `tb_gain_cal` sweeps FINE's residual 0, 0.1 and 0.5 LSB; the model with FINE's residual forced to 0, 0.1 and 0.5 LSB at N = 12 at every corner: row `p5_gain_residual` | CI run of b0417f2: 0.95, 0.61, 2.79 % at tt, ss, ff: met |

## Review of the loop on transistors (R-6 to R-10)

| finding | test | status |
|---|---|---|
| R-6 the one-shot fires before the ring starts at ss | the divider holds every one-shot and counter node through any gap between sync's release and the first clock edge (a start hold w, `analog/div.sp`, 124 FinFETs); `dr1` bench (row `dr1_one_shot`): the clock held high and low through 0 and 8 ns gaps at N = 10 and 14, fb at edge #4N and the right sign; `--full` outside CI: gaps 0, 2, 4, 8 ns, N = 10..14, at every corner and the fast and hot crossing; the blocks bench's search part (row `search_step`): one step of the analog top on transistors driven by the real `search_sar` and `pipra_core` through d_cosim, the ring 1 % fast and 1 % slow at N = 12 | CI run of 8270c9d, the blocks bench's search part on the reworked ring: 0, 1, 0 wrong signs at tt, ss, ff (fast only above +0.84, +1.57, +0.35 %): open, after a hold the ring's first half period is long (its gate nodes start from the hold's clamps), so at ss a ring 1.24 % fast reads slow (`search_step` pending); the model's slip is fitted to the step (`search_model_fit` 0.92, 0.90, 0.64 ps) and CAL's band move keeps the loop's band (DR-2); the divider's one-shot itself holds (dr1 as DR-1 above) |
| R-7 the DCO runs on without a reference | the enable retimer is a static flop with an asynchronous clear (`analog/enff.sp`): en low stops the ring at once, en high starts it on the next reference edge; `stop` bench (rows `stop_pins_still`, `stop_within_10ns`, `stop_start_on_ref`): the top without the logic, the reference gone, en falling, at the reset and the fastest codes; the model (`model/analog_top.sv`) the same, and the model rows (rows `noref_en_fall`, `noref_pins_stop`, `noref_cases`): the reference stopped low and high while locked, CTRL.enable = 0 without a reference, absent from power-up; `tb_pipra_top`: en falls inside 645.6..680 ns of the last reference edge (docs/logic.md, NO_REF) | CI run of bf12e11: 0 pin edges later than 10 ns after en falls at tt, ss, ff, the last 110, 100 and 52 ps after it; no pin edge with en high before a reference edge; the model's en falls 662, 656 and 650 ns after the last reference edge, no tap edge after, every no-reference case right (STATUS ERROR/NO_REF, locked 0); the logic bench passes (RTL en 653.8 to 659.8 ns after the last edge in runs of 2026-12-21) |
| R-8 bandwidth_high on the model only | the detector measured at each corner (`benches/det_meas.py`, run by the blocks, wire2 and loop benches): the phase selector and TDC on transistors behind an ideal eight-phase source, 14 cycles from 2 steps before lock to 1.5 steps past T/16; the model's samplers decide at the fitted delay `det_sector`, its TDC starts at `det_delta` (`model/phsel_tdc.sv`); Kp and Ki designed at 11.75 MHz (`model/coeffs.py`); the bandwidth fitted to the transistor loop's step response, rows `loop_bw_low` and `loop_bw_high` (10 to 15 MHz), beside `model_agreement` | CI run of 188720a: D 16.3, 28.9, 10.3 ps and Ds 18.2, 26.3, 11.4 ps at tt, ss, ff (0, 0, 3 of 14 cycles read otherwise); the transistor loop's fitted bandwidth 13.32, 19.54, 12.63 MHz against the model's 13.03, 12.83, 12.79, step_err 13.1, 30.8, 11.3 %: met at tt and ff; at ss the loop reads one sector wrong as the step crosses the sector boundary (DR-5's fault), pending (`model_agreement`, `loop_bw_high`) |
| R-9 single-ended samplers | the enable retimer a static flop; the early/late sampler reads fb against its complement; `mismatch` bench (row `samplers_mismatch`): the sampler and the flop, 32 seeded copies of 20 mV/√fin delvtrand at ss and ff, the input at 0.95 VDD and 0, and a staircase of levels; 200 seeds at each once outside CI (`--seeds 200`) | CI run of bf12e11: 32 seeds, 0 wrong reads at ss and ff, margins at least 282.6 and 312.4 mV. Outside CI (runs of 2026-12-21): 200 seeds, 0 wrong reads at ss and ff, margins at least 266 and 294 mV (decision level 321 mV, sigma 13.8 mV at ss); the old single-ended connection gives 320 wrong reads over 32 seeds at ss |
| R-10 ACQUIRE's timeout past 2 µs | a lock timer in `rtl/seq.sv`: ERROR(NO_LOCK) 480 cycles (1.92 µs) after BIAS's entry, its count held at the last value, so a CAL of any length ends in it (`tb_seq`: the error at the 480th edge, a lock seen at it still LOCKED, a CAL of 600 cycles); the model rows run eight start phases a ratio (the DCO's phase advanced by K/8 of its period as ACQUIRE begins, `acq_phase`) with the search step's slip fitted to the transistor step, `lock_us` the worst of the 40 runs at every corner (blocks bench, row `lock_time`); the logic bench's bench around the model (`model_tb.sv +mode=check`) reads LOCKED through APB within 2 µs at N = 10, 12, 14 at each corner's fitted parameters | CI run of 8270c9d, the model carrying the search step's slip: worst of eight phases 1.842, 1.854 and 1.846 µs at tt, ss, ff, every run locked; at the slow and cold crossing (the committed blocks run at sc, outside CI) every ratio locks within 1.834 µs; the bench around the model locked at N = 10, 12, 14 at every corner and sc within 2 µs and both ERROR(CAL) cases ended right: met |

## Review of the work orders (W-1 to W-5)

| finding | test | status |
|---|---|---|
| W-1 releasing sync on the restart edge races the ring | sync stays released half a reference period before the restart (`rtl/search_sar.sv`); the static one-shot alone repairs R-6; the search trials at ±1 % (the blocks bench's search part); the gap tests at the fast and hot crossing (`dr1 --full`) | as R-6 |
| W-2 a 10 ns stop from the reference's last edge cannot be met | the stop counted from en falling (`stop` bench); the 670 ns of the NO_REF watchdog on the RTL and the model (R-7) | as R-7 |
| W-3 CI would not close at 90 minutes | every new bench prints its CPU minutes (`dr1_cpu_min`, `search_cpu_min`, `stop_cpu_min`, `mm_cpu_min`, `review_cpu_min`); the full seed and gap sets run outside CI; the review bench split into `review`, `dr1`, `search` (since folded into the blocks bench, which fits the model's slip to it), `stop` and `mismatch`; the flow listed first | CI run of bf12e11: 65 minutes in all, set by the flow (58.3 minutes, its DRC 38.1 on one core); the loop bench 12.3 to 13.2 minutes of wall time a corner, dr1 6.7 to 7.9 minutes of CPU, search 2.8 to 3.2, review 2.4 to 2.7, stop about 1, mismatch 2.3 to 2.4 |
| W-4 paired bins | a pseudo-differential TDC line (`analog/tdc.sp`, 238 FinFETs): cross-coupled pairs at every stage, every cell reading a rising edge through the same NMOS pass, a lead-in stage and a 17th unsampled stage; row `tdc_even_bins` (every interior bin within 10 % of the mean, blocks bench, every corner); the model and the loop design take the mean bin as the step | CI run of 188720a: interior bins within 4.28, 3.55, 7.51 % of the mean at tt, ss, ff (TDC step 4.69, 6.36, 3.69 ps), worst bin 1.04, 1.04, 1.08 steps; met |
| W-5 8,000 cells in the flow | the logic bench's count of pipra_top on the kit's RVT TT libraries (row `logic_cells`, at most 5,000), every block rewritten on a shared adder with its results bit for bit (`tb_ntap_cal`, `tb_gain_cal`, `tb_lf` against the previous modules); the flow on the loop datapath (`flow` bench) | CI run of b3eed7f: 7,802 cells (19,613 before), pending after three recorded attempts (docs/failures.md); the flow on the loop datapath 11.8 minutes on 4 cores, its DRC 6.0 (35.4 and 22.4 in the CI run of 188720a), setup +0.175 ns, hold +0.016 ns: the budget of 30 minutes met; the whole logic's flow not yet (with the flow's own work) |

## Found in the project's runs

| finding | test | status |
|---|---|---|
| The search step's offset: the band kept misses N·f_ref (ss, sc) | model slip fitted to the transistor step; rows `search_model_fit`, `search_band_holds`, `lock_time`; CAL's band move (`tb_gain_cal`) | CI run of 8270c9d: 0 ratios missed, lock within 1.854 µs: met |
