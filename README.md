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

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, Verilator, Yosys,
OpenROAD-flow-scripts and the ASAP7 kit in `$PDK_ROOT`; Python packages go into `build/venv`):

    make signoff     # the main job: every bench at every corner, judged by `signoff run signoff/pipra.toml`
    make test        # the unit tests, then the same sign-off run; passes when it ends SIGNOFF PASS or OPEN

`.ci/run` installs what is missing and calls `make test`. `make loop` runs the loop bench's 200-cycle main run
at tt (about two hours of one core), `make logic` the RTL benches alone, `make plots` the plots below from the
last sign-off run.

The project needs the `signoff` tool (on PATH): it runs every bench at every corner and judges the
specification's locked limits (`signoff/pipra.limits.toml`, an exact copy of the shared lock) and the
project's own rows (`signoff/pipra.toml`). Its last line is the verdict, and only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in `signoff/pending`, which
CI prints.

CI time: `.ci/run` runs every bench at every corner side by side (eight at a time). Its longest runs are the
review bench's DR-5 sweep, the DCO sweep of `blocks` and `wire2` (about 35 minutes each on a loaded core) and
the flow (about 35 minutes on four cores); the loop bench runs a 12-cycle run of the whole transistor deck
at tt (CI's figure `sim_rate_ms_per_ns`: 13,920 ms of CPU a simulated ns on the loaded machine, about 9,400
unloaded) and declines its 200-cycle main run, which would take about two hours of one core: that run is
`make loop`, outside CI. CI_WALL

## Plots

![DCO tuning at tt](plots/dco_tuning_tt.png)

DCO tuning curves at tt: all 32 coarse bands at fine codes 0, 16, 32, 48 and 63, from the blocks bench
(`benches/plots.py`; the run is named at the foot of the plot).

![Lock transient at tt](plots/lock_transient_tt.png)

Lock transient of the transistor loop at tt, N = 12, from a 60-cycle design run of the loop bench
(`PIPRA_LOOP_CYCLES=60`, the same deck and RTL as the main run, started at the tt corner's header): the phase
error in TDC steps and the fine code each reference cycle. It is not the row's 200-cycle main run.
