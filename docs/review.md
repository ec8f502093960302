# PIPRA review table

Each finding of the plan's design review (`design-review.md` in the shared folder, DR-1 to DR-10), of the
second review of the plan (S-1 to S-6), of the review of the first cut (R-1 to R-5) and of the review of the
revised plan (P-1 to P-5) with the test that covers it in this project, or 'not yet' and why. A test named
here can fail; where only part of a finding is tested, the rest is said plainly. Figures come from the CI
run named in the README unless a row says otherwise.

## First review (DR-1 to DR-10)

| finding | test | status |
|---|---|---|
| DR-1 band search aliases | review bench, row `dr1_one_shot` (`benches/div_meas.py`, deck `benches/decks/div_dr1.sp`): divider (transistors, 0.15 fF on every net) in one-shot mode and the early/late `sampler` (transistors, single-ended) clocked by the reference, ideal DCO clocks 9 % fast, 13 % slow, 2 % fast and 2 % slow at N = 12 and 13, started on the reference edge where sync falls; the sample after the 4th reference edge must read 1 for fast, 0 for slow | CI run of 7599877: 0 wrong reads at tt and ff (at the loop's 2.5 ps step now; at 3 ps the ff deck stopped), 1 at ss (N = 13, 13 % slow: fb rose at the 5th clock edge after sync fell, the one-shot's state wrong in j1's first cycle; cause not found); the row has no value at ff because the review bench fails there (its DR-5 and sampler decks): open; the model and RTL band search at N = 10..14 is not yet (band search not built) |
| DR-2 band search resolution | the `blocks` bench prints the DCO restart latency L (`restart_latency_ps`) at every corner | partly: L is measured; the model run of band and fine search with L is not yet (no band search, no model) |
| DR-3 capture and N ± 1 | not yet: fine search, CAL window, ACQUIRE timeout and the lock detector's frequency check are not built (`lock_det` has the phase criterion only); listed in `signoff/pending` | open |
| DR-4 NTAP before BAND | not yet: NTAP calibration is not built; the loop bench hands the logic the measured T/8 over the TDC step | open |
| DR-5 TDC overwritten | review bench, row `dr5_one_edge_held` (deck `benches/decks/phsel_dr5.sp`): phsel and tdc on transistors behind tapbufs, pins and replicas, an ideal 8-phase source at N = 10, 12 and 14, the reference stepped across one tap interval, one phase a cycle: exactly one start and one stop edge a cycle, code and sector held to the next reference edge, exactly one sector boundary, the position (sector, then TDC count) never going back, and the TDC count spanning at least 0.75·ntap over the sweep (a constant code now fails: the first cut's check accepted the constant 0 at ss) | CI run of 7599877: 0 faults at tt, ss and ff (at ff the N = 10 and 12 sweeps ran at 1.25 ps after stopping at the loop's 2.5 ps step, so the bench fails there and the row has no value): open at ff only (`signoff/pending`) |
| DR-6 static phase error by design | review bench, row `dr6_detector_offset`: the same sweep, the decoded e = (k+1)·ntap − t' − 3.5 against the pin phase (reference pin against tap-0 pin), its least-squares zero, at N = 10, 12 and 14 (the row takes the worst); the loop bench prints `spe_ps` at the pins | CI run of 7599877: tt +3.3, +2.4, +2.1 ps, ss +5.3, +3.3, -0.3 ps, ff +6.8, +5.9, +5.5 ps at N = 10, 12, 14 (ff's N = 10 and 12 at 1.25 ps): within 7 ps at every corner and ratio, but the row has no value at ff (the bench fails there): open at ff only; the loop's `spe_ps` at the pins: tt 2.0, ss 0.4, ff 5.2 ps (limit 12). The fix: the samplers' clock one stage after the reference (refc), 3-fin stacks, the tb inverters' faster fall, Cxs for 3-fin stacks (docs/failures.md) |
| DR-7 DJ from step and LSB drift | the loop bench's `dj_pp_ps` (transistor loop, noiseless, ΣΔ on the fine code, mid-rise decode) at tt, ss and ff | partly: the model sweep across one fine LSB at ss is not yet (no block models) |
| DR-8 NO_REF in the stopped domain | not yet: `apb` and `seq` are not built | open |
| DR-9 loop bench length and CI time (revised: one run a corner of 64 tracking cycles, every node well defined, ≤ 600 FinFETs) | the loop bench (`benches/loop.py`, decks `loop.sp`, `loop_dco.sp`) runs at tt, ss and ff in CI at a 2.5 ps step with 598 FinFETs, and prints `step_ps`, `sim_rate_ms_per_ns`, `main_cpu_min`, `bench_wall_min` and `lock_cycle`; the README gives each corner's step, rate and minutes and CI's wall time | CI run of 7599877: locked at tt, ss, ff (lock cycle 19, 20, 19); the bench 57, 58 and 64 minutes of wall time, the whole `.ci/run` 66 minutes; P-4's half-step check missed at tt and ff and did not run at ss (row P-4) |
| DR-10 spacing budget | not yet: the spacing bench (20 seeds of DELVTRAND) is not built; the dcell and tapbuf devices that set each edge were sized with 16 fins for it | open |

## Second review (cases S-1 to S-6, found by reading the plan)

Each case was checked against the plan as it stands here; each held for the plan (S-1's and S-5's numbers
were recomputed, nothing was simulated for them). Only S-2's part, the flow, is built; for the others the
rule is written here, for the part that will carry it, and the case stays on the pending list.

- **S-1 The model-agreement row passes a model whose bandwidth is wrong by a factor of two.** A phase step
  decaying as exp(-0.2n) against a model at exp(-0.4n) gives an RMS difference of 8.1 % of the step over
  64 cycles (11.4 % for a model half as fast), both under the 20 % limit, because most of the window comes
  after settling (computed, not simulated). Rule for the step run of the loop bench when it is built:
  take the RMS only until the model has settled within 10 % of its final value, and divide by the RMS of
  the model's remaining error over those same cycles. Pending: `model_agreement`.
- **S-2 The half-period path from TDC to DCO code is not covered by the timing row.** The code register
  captures decode, PI filter and ΣΔ at the first `ckr` edge after the reference edge; with a default input
  delay a too-slow path would show positive slack. Done in this issue: the flow's SDC (`flow/constraint.sdc`)
  gives `sec` and `tdc` an input delay of 2.8 ns against `ckr` (the reference edge plus 400 ps of analog
  delay, captured 1.6 ns after the reference edge at 40 % duty), so these paths count in `setup_slack_ns`.
  The first-cut logic misses it by 4.39 ns (decode, both multipliers and the ΣΔ in one path): still open,
  listed under `logic_setup`.
- **S-3 Register writes made while the reference is missing are lost.** With NO_REF cancelling pending
  requests, a CTRL, KP0 or KI0 written while `ckr` is stopped is never transferred. Rule for `apb`/`seq`:
  after every release of the loop reset, transfer CTRL, KP0 and KI0 again from the `pclk` registers and
  hold `seq` in RESET until that transfer is acknowledged; the firmware case writes N while the reference
  is away and checks the lock frequency after it returns. Pending: `apb`, `seq`, `firmware`.
- **S-4 Band tracking uses a band step that nothing measures.** BAND's early/late decisions give no step
  size. Rule for `gain_cal`/`band_track`: in CAL also measure the phase ramp in the adjacent band with the
  fine code offset by the nominal step and derive the true step with G; the loop bench gets a locked band
  change. Pending: `band_track`.
- **S-5 Averaging eight equal NTAP readings gives no fractional bits.** A tap-to-tap reading of a
  delay line started by the tap itself always floors to the same integer (5 for 5.95 steps at ss), so the
  mean of eight is 5.0 and G reads 16 % low. Rule for NTAP: derive it from at least 64 tap-to-reference
  readings while the free-running phase sweeps evenly across the taps (their mean is half a tap interval).
  Pending: `ntap_cal`.
- **S-6 The band search can choose a band that cannot reach the target or be calibrated.** With fine held
  at 32 during BAND, the wanted code can lie at 32..73, beyond 63, or clip the ±8 CAL ramps. Rule for
  `band_search`: hold fine at 11 during BAND and keep the fastest band not above the target, so the wanted
  code lies at about 11..52. Pending: `band_search`.

## Review of the first cut (R-1 to R-5)

| finding | test | status |
|---|---|---|
| R-1 detector without fine resolution at ss | TDC: one pass device a cell, of the polarity whose strong direction carries the reset, both clocks from stop squared (`analog/tdc.sp`, 116 FinFETs, 7 a cell with its delay stage); `benches/tdc_meas.py` sweeps the start-stop interval with slots alternating between short and long intervals (so a cell's memory of the last cycle shows) and bisects every code edge to 0.375 ps; the blocks bench prints `tdc_bin_max_steps` (row `tdc_worst_bin`, ≤ 1.5 steps at every corner) and `tdc_dnl_lsb`. Start replica fed by rb, a refbuf copy loaded like a tap input (`analog/phsel.sp`); DR-6 at every corner and N = 10, 12, 14; sampler clock-to-q (row `sampler_clk_to_q`, ≤ 20 ps at ss, `benches/decks/sampler.sp`); the loop bench at ss | CI run of 7599877: worst bin 1.22, 1.35, 1.44 steps at tt, ss, ff (met); TDC step 6.76 ps at ss; the loop locks at ss with DJ 6.8 ps and SPE 0.4 ps; DR-6 within 7 ps at every corner and ratio (3.3, 5.3, 6.8 ps worst at tt, ss, ff); the sampler's clock-to-q (22.9 ps at ss) open (pending) |
| R-2 half-period latency | not yet: the flow's `setup_slack_ns` on the real path is printed (row `logic_setup`); the RTL restructure, the coefficients with the RTL's latency and gain calibration's ±10 % come with the logic issue | open |
| R-3 fine step at ss | the blocks bench's `fine_lsb_mhz` at ss (row `fine_lsb`) | open: the DCO's rework (margins issue) |
| R-4 ring power against the noise budget | not yet: the noise budget and the ring sized for about 2 mW come with the margins issue | open |
| R-5 boost and device voltages | not yet: the boosted node's swing and the worst device voltages come with the DCO's rework (margins issue) | open |

## Review of the revised plan (P-1 to P-5)

| finding | test | status |
|---|---|---|
| P-1 the loop bench could not print locked = 1 | `tests/test_loop_timeline.py`: the bench's timeline on a behavioural loop that follows the RTL (mid-rise decode, Tustin PI, ΣΔ, ckr latency, 16-cycle lock count) over the three corners' gains: with the T/16 step, presets within 0.1 LSB and the start within half a step, all 27 cases lock with the flag up by cycle 24; a T/8 step, or a start 11 steps off, leave the flag rising inside the window in some case. In the transistor bench: the integrator preset from the corner's own decks at the loop's step, corrected in a start run of the whole deck; the reference's first tracking edge placed on the measured tap-0 edge plus T/16; the preset held over the DCO's start edges (rtl/lf.sv: while preset the code is the preset, no proportional kick from the stopped ring) | met on the behavioural loop (the test); the transistor loop's figures in the README |
| P-2 the model comparison measured initial conditions | the loop bench writes `loop_step.json` at each corner: the pin phase at every tracking edge from the step, and the state at the step (first phase reading, integrator code, frequency offset, KDCO, TDC step, Kp, Ki) | partly: the model run from that state needs the block models (pending `model_agreement`) |
| P-3 the CI budget at ff | the loop deck: 598 FinFETs (phsel with four differential samplers, inverting one-stage refbufs, a 116-FinFET TDC, a 102-FinFET divider); ff converges at 2.5 ps through the whole run | CI run of 6bf07d3: ff ran the whole loop at 2.5 ps (62.6 minutes of wall time for the bench) |
| P-4 the step-accuracy rule | the whole loop bench at h/2 = 1.25 ps (`benches/loop.py --half-step`, not in CI) against the CI run of 6bf07d3 at 2.5 ps, recorded in docs/failures.md | tt: lock cycle 20 both, DJ +0.56 ps, SPE -0.05 ps; ff: lock cycle 19 both, DJ +0.25, SPE +0.78 ps: missed (0.5 allowed) at tt and ff; ss: the half-step run stops with "timestep too small" at a reference edge's corner; the step's period offset 0.22 (tt) and 0.26 (ff) fine LSB: open (`loop_half_step`) |
| P-5 NTAP from a free-running sweep | not yet: `ntap_cal` comes with the logic issue | open |
