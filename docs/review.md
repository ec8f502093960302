# PIPRA review table

Each finding of the plan's design review (`design-review.md` in the shared folder, DR-1 to DR-10) and of the
second review of the plan (cases S-1 to S-6 below) with the test that covers it in this project, or 'not yet'
and why. A test named here can fail; where only part of a finding is tested, the rest is said plainly.

## First review (DR-1 to DR-10)

| finding | test | status |
|---|---|---|
| DR-1 band search aliases | review bench, row `dr1_one_shot`: divider (transistors) in one-shot mode and the early/late `sampler` (transistors) clocked by the reference, ideal DCO clocks 9 % fast, 13 % slow, 2 % fast and 2 % slow at N = 12 and 13, started on the reference edge where sync falls; the sample after the 4th reference edge must read 1 for fast, 0 for slow | met at tt, ss, ff (0 wrong reads); the model and RTL band search at N = 10..14 is not yet (band search not built) |
| DR-2 band search resolution | the `blocks` bench prints the DCO restart latency L (`restart_latency_ps`) at every corner | partly: L is measured; the model run of band and fine search with L is not yet (no band search, no model) |
| DR-3 capture and N ± 1 | not yet: fine search, CAL window, ACQUIRE timeout and the lock detector's frequency check are not built (`lock_det` has the phase criterion only); listed in `signoff/pending` | open |
| DR-4 NTAP before BAND | not yet: NTAP calibration is not built; the loop bench hands the logic the measured T/8 over the TDC step | open |
| DR-5 TDC overwritten | review bench (`benches/review.py`, row `dr5_one_edge_held`): phsel and tdc on transistors behind tapbufs, pins and replicas, with an ideal 8-phase 3.0 GHz source, the reference swept over nine phases across one tap: exactly one start and one stop edge a cycle, the code at the logic's instant (reference falling edge) equal to the code just before the next reference edge, one valid sector, and the position (sector, then TDC count) non-decreasing with the phase | met at tt, ss, ff; but at ss the TDC reads 0 at every phase (the start is late), which the check accepts as non-decreasing and DR-6 catches |
| DR-6 static phase error by design | review bench, row `dr6_detector_offset`: the same sweep at N = 12, the decoded e = (k+1)·ntap − t' − 3.5 against the pin phase (reference pin against tap-0 pin), its least-squares zero; the loop bench prints `spe_ps` at the pins in its main run | tt 0.7 ps, ff 5.4 ps, ss 14.1 ps (limit 7): open at ss; N = 10 and 14 not yet |
| DR-7 DJ from step and LSB drift | the loop bench's `dj_pp_ps` (transistor loop, noiseless, ΣΔ on the fine code, mid-rise decode) at tt | partly: the model sweep across one fine LSB at ss is not yet (no block models) |
| DR-8 NO_REF in the stopped domain | not yet: `apb` and `seq` are not built | open |
| DR-9 loop bench length and CI time | the loop bench prints `sim_rate_ms_per_ns` in every run (CI runs 12 cycles of the whole deck) and, in its 200-cycle main run (`make loop`), `lock_cycle`; the README gives CI's measured wall time | open: the measured rate (about 13 s of CPU a simulated ns at tt once the DCO runs: 26 ms a 2 ps step, about 37 µs an instance a time point against the plan's 3 to 6) puts the 200-cycle main run at about three hours of one core, past CI's 120 minutes, so CI does not run it. A 3 ps step (still about two hours) stopped in a clean-clone CI run as the DCO started, and 200 steps a cycle for jitter ask for about 2 ps anyway; fitting CI would take well under half the 708 instances. See docs/failures.md |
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
