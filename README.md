# PIPRA: eight-phase 3.0 GHz all-digital PLL on ASAP7

PIPRA multiplies a 250 MHz reference by N = 10..14 (2.5 to 3.5 GHz, 3.0 GHz at N = 12) and delivers eight
phases 45° apart: the shared receive clock of a four-lane 12 Gb/s quarter-rate SerDes. It is a pre-layout
design on the ASAP7 predictive low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`), 0.7 V ±5 %, -40 to 125 °C,
simulated in ngspice; its logic is synthesisable SystemVerilog. This is the first cut: every analog block on
transistors, the tracking loop's logic, and the benches that judge them. Band search, gain calibration, the
sequencer, APB, the block models and the firmware come next (`signoff/pending`).

## Block diagram

```
 ref ─► refbuf ─► ref_s ─► phsel (8 samplers at ref_s+δ, next-tap select, one start/stop) ─► tdc (16) ─┐
   └──► refbuf2 ─► ref2 ─► en retime sampler, early/late sampler, logic clock ckr = NOT ref2           │
 bias ─► vbn, vbp ─► dco (2 × 4 bootstrapped dcells, dload: 5-bit coarse, 6-bit fine) ─ r0..r7          │
        r0..r7 ─► tapbuf × 8 ─► p0..p7 (pins, 3 fF each) ─► refbuf replica × 8 ─► phsel                │
        r0 ─► div (TSPC /10../14, one-shot) ─► fb ─► early/late sampler                                 │
 coarse[4:0] fine[5:0] en ◄── logic (pd_decode ─► PI filter + ΣΔ ─► codes; lock_det) ◄── sec, t ───────┘
```

Files: `analog/` one subcircuit a block (`dcell`, `dload`, `dco`, `bias`, `tapbuf`, `refbuf`, `sampler`,
`phsel`, `tdc`, `div`, and the analog top `top.sp`); `rtl/` the logic; `model/coeffs.py` the loop
coefficients; `benches/` the sign-off benches (`blocks`, `loop`, `review`, `logic`) and the block decks under
`benches/decks/`; `flow/` the ORFS asap7 flow of the logic; `docs/` the review table and design failures.

## Results

Every row of the specification (and the project's own rows, in italics), as measured. Figures of the
blocks, wire2, review, logic and flow benches come from `.ci/run` on a clean clone of commit 0002d95 (on this
machine, 2026-12-20, started 14:25; each bench's `build/signoff/pipra/spec/BENCH/CORNER/command.log`). Power is
judged at tt only, the TDC step at ss only, the fine LSB at ss only. CI runs the loop bench's 12-cycle run of
the whole transistor deck and declines the 200-cycle main run (see CI time below), so the loop rows have no
figure. Outside CI, `make loop`'s main run at tt (commit 0002d95, `build/signoff/pipra.sim.loop/spec/loop/tt`)
raised the lock flag at reference cycle 57 and held it through cycle 189, the phase error within -0.75 to
+1.25 TDC steps and the fine code within 32..34 from cycle 57 on; the bench's then 180-minute time-out
stopped it there, before the 200 cycles that the rows' figures need (about three hours of one core: the
time-out is 240 minutes since). Every row not met in CI is in `signoff/pending` with its reason.

| row | figure | tt | ss | ff | limit | met |
|---|---|---|---|---|---|---|
| Output range, low end | `blocks.f_min_ghz` | 1.6006 | 1.0028 | 2.3252 | ≤ 2.5 GHz | yes |
| Output range, high end | `blocks.f_max_ghz` | 5.3651 | 4.0447 | 6.6981 | ≥ 3.5 GHz | yes |
| Adjacent-band overlap | `blocks.band_overlap_pct` | 43.01 | 19.25 | 62.12 | ≥ 25 % | no |
| Power at 3.0 GHz, tap buffers included | `blocks.power_mw` | 0.613 | 0.447 | 0.835 | ≤ 32 mW (stretch ≤ 24) | yes |
| TDC step | `blocks.tdc_step_ps` | 5.341 | 7.414 | 4.083 | ≤ 12 ps at ss | yes |
| TDC span, 16 steps | `blocks.tdc_span_taps` | 1.709 | 2.373 | 1.306 | ≥ 1 tap at 2.5 GHz | yes |
| Divider at 1.1 × f_max, wrong counts | `blocks.div_errors` | 0 | 0 | 0 | 0 | yes |
| Logic benches, failed checks | `logic.failures` | 0 | – | – | 0 | yes |
| Logic setup slack, slow corner | `flow.setup_slack_ns` | -4.3937 | – | – | ≥ 0 ns | no |
| Logic hold slack, fast corner | `flow.hold_slack_ns` | 0.0174 | – | – | ≥ 0 ns | yes |
| Logic DRC (flow's KLayout deck) | `flow.drc_errors` | 115 | – | – | 0 | no |
| *Project:* DCO restart latency | `blocks.restart_latency_ps` | 68.6 | 89.73 | 50.8 | ≤ 50 ps | no |
| *Project:* chains 180° apart after en | `blocks.start_phase_err_deg` | 0.81 | 0.3 | 0.92 | ≤ 10° | yes |
| *Project:* fine LSB | `blocks.fine_lsb_mhz` | 3.571 | 4.391 | 3.254 | ≤ 3 MHz at ss | no |
| *Project:* fine code monotonic | `blocks.fine_monotonic` | 1 | 1 | 1 | 1 | yes |
| *Project:* TDC monotonic | `blocks.tdc_monotonic` | 1 | 1 | 1 | 1 | yes |
| *Project:* DR-1 one-shot reads wrong | `review.dr1_errors` | 0 | 0 | 0 | 0 | yes |
| *Project:* DR-5 edges and hold, faults | `review.dr5_errors` | 0 | 0 | 0 | 0 | yes |
| *Project:* DR-6 detector offset, pin-referred | `review.dr6_abs_offset_ps` | 0.69 | 14.111 | 5.374 | ≤ 7 ps | no |
| Random jitter, 10 kHz..125 MHz, ss (estimate) | `blocks.rj_ps` | – | – | – | ≤ 5 ps rms (stretch ≤ 4) | not built: noise budget and block models |
| Bandwidth after gain calibration | `blocks.bw_min_mhz, bw_max_mhz` | – | – | – | 10..15 MHz | not built: block models, gain calibration |
| Phase margin after gain calibration | `blocks.pm_min_deg` | – | – | – | ≥ 50° | not built: block models, gain calibration |
| Lock from reset, calibration included | `blocks.lock_us` | – | – | – | ≤ 2 µs | not built: search, calibration, sequencer, models |
| Adjacent-phase spacing error | `spacing.err_max_ps` | – | – | – | ≤ 4 ps | not built: spacing bench |
| Transistor loop locked at tt | `loop.locked` | – | – | – | 1 | not measured in CI: the 200-cycle main run takes about three hours (`make loop`: lock flag from cycle 57, held through cycle 189, where its time-out stopped it) |
| Deterministic jitter | `loop.dj_pp_ps` | – | – | – | ≤ 10 ps pk-pk | not measured in CI (as above) |
| Static phase error | `loop.spe_ps` | – | – | – | ≤ 12 ps | not measured in CI (as above) |
| Model against transistors, phase step | `loop.step_err_pct` | – | – | – | ≤ 20 % | not built: block models |

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, Verilator, Yosys,
OpenROAD-flow-scripts and the ASAP7 kit in `$PDK_ROOT`; Python packages go into `build/venv`):

    make signoff     # the main job: every bench at every corner, judged by `signoff run signoff/pipra.toml`
    make test        # the unit tests, then the same sign-off run; passes when it ends SIGNOFF PASS or OPEN

`.ci/run` installs what is missing and calls `make test`. `make loop` runs the loop bench's 200-cycle main run
at tt (about three hours of one core; the bench's time-out is 240 minutes), `make logic` the RTL benches
alone, `make plots` the plots below (the tuning curves from the last sign-off run, the lock transient from
the last `make loop`).

The project needs the `signoff` tool (on PATH): it runs every bench at every corner and judges the
specification's locked limits (`signoff/pipra.limits.toml`, an exact copy of the shared lock) and the
project's own rows (`signoff/pipra.toml`). Its last line is the verdict, and only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in `signoff/pending`, which
CI prints.

CI time: `.ci/run` of commit 0002d95 on a clean clone (empty HOME, this machine's 8 cores) ran from 14:25 to
15:39, 74 minutes, inside CI's 120, ending SIGNOFF OPEN. Set-up and the unit tests took one minute; signoff
then starts up to eight bench runs at once, the benches of the specification's rows first and the review
bench last. From the logs' times: blocks and wire2 42 to 47 minutes at each corner, the flow about 50 (on four
cores), the review bench about 30 at tt and about 25 to 30 at ss and ff, which ended the run. The loop bench's
12-cycle run of the whole transistor deck at tt took 20 minutes and printed `sim_rate_ms_per_ns` = 15,343 on
the loaded machine (`make loop`'s main run: about 13,000 alone once the DCO runs, docs/failures.md). At that
rate the 200-cycle main run takes about three hours of one core, past CI's 120 minutes for everything, so CI
declines it and `make loop` runs it (DR-9 in docs/review.md).

## Plots

![DCO tuning at tt](plots/dco_tuning_tt.png)

DCO tuning curves at tt: all 32 coarse bands at fine codes 0, 16, 32, 48 and 63, from the blocks bench of
the clean-clone CI run above (`benches/plots.py`; the run is named at the foot of the plot).

![Lock transient at tt](plots/lock_transient_tt.png)

Lock transient of the transistor loop at tt, N = 12, from `make loop`'s main run on commit 0002d95, through
cycle 189 where its time-out stopped it: the phase error in TDC steps and the fine code each reference
cycle, read from the run's ngspice log. It is not a row's figure (the run did not reach 200 cycles).
