# Design failures

Each failure met while building PIPRA: symptom, cause, fix. Newest blocks last.

## DCO (dcell, dload, dco, bias)
- **Operating point failed** ("Transient op failed, timestep too small", NaN on the dload capacitor plates).
  Cause: the held latch of the ring and capacitor plates with no DC path. Fix: a `.nodeset` of the held
  state and a 1 GΩ shunt on every node (`.options rshunt=1e9`) in the DCO decks.
- **Hold failed at ff, heavy codes**: r0 sat near VDD/2 and crossed before `en`. Cause: an 8-fin enable PMOS
  against the a0 cell. Fix: 24 fins.
- **A coarse bank of PMOS varactors gave far too little range.** Cause: on/off capacitance only 49/23 aF a
  fin. Fix: switched ideal capacitors for coarse, varactors for fine only.
- **Taps skewed up to 3 ps after a restart, decaying over ~25 cycles.** Cause: 2-fin restore switches nearly
  off with vbn at 0.52 V, so the tail gates remembered the held state. Fix: vbn at 0.45 V, 4-fin restores.
- **Range and overlap could not both be met with an ideal fixed capacitor.** Cause: its ±15 % spread widens
  the corner spread. Fix: a FinFET gate capacitor as the fixed load (105 fins), which does not scale with kc.
- **The architecture's range (2.4..3.65 GHz with band 0 at fine 0) passed while the locked definition failed at ss**
  (band 0 at fine 63 was 3.375 GHz). Fix: fixed load retuned from 124 to 105 fins, coarse unit 1.28 to 1.33 fF.
- **Slow codes ran past a 2 ns window and the frequency measure failed.** Fix: a `tstop` parameter.
- **The blocks bench's DCO sweep took 42 to 47 minutes a corner in CI** (every band at 2 ps). Fix: each band
  at about 50 steps a cycle of its own fastest code, f_min and f_max taken again at 200 steps a cycle from
  the same runs; 16 to 18.5 minutes of one core for the whole bench (runs outside sign-off with the first-cut cells,
  8 to 11 ngspice runs on the 8 cores). Against 1 ps: f_min and f_max within 130 ppm, overlap within 0.14
  points, fine LSB within 0.8 %.
- **The band deck stops with "timestep too small" at 52 to 75 steps a cycle** (tt 11.1 and 8.33 ps, ss 19.3 ps,
  ff 8.33 and 6.25 ps; mostly 0.1 to 0.6 ns after en, naming the bias's enb, whose node stays within 0.1 mV of
  ground). Cause not found. Fix: the bench runs a stopped band again at 0.9 of its step and caps later bands
  there, and prints the count of such re-runs; open for the DCO's rework (review R-3 to R-5).
- **A step jump between neighbouring bands moved the overlap** (tt 41.78 % against 43.24 at 1 to 2 ps). Cause:
  band 31 ran at 8.33 ps before a later band lowered the cap. Fix: band 31 runs again at the final cap.
- **Band periods predicted linearly in frequency made segments too short.** Fix: linearly in period.
- **A static-code reference for f_min read 250 ppm high at ff** (start-up drift in its window). Fix: the f_min
  reference uses the sweep's own five-code run.

## TDC
- **Port load on the written node**: with a single NMOS pass and the 1 fF port on the latch node, odd cells
  never set and the step grew to 6..7.7 ps. Cause: the port capacitance on the pass-written node, and an
  NMOS passes a rising level only to VDD − Vt against the keeper. Fix: the port on the latch's isolated
  nodes, with equal dummies on the other node.
- **NMOS-only pass with the resistor keeper**: odd cells set ~50 ps late. Cause: the rising write stalls near
  VDD − Vt. Fix: a transmission gate.
- **Gate halves closing at different times**: codes paired at tt. Cause: the two halves of the transmission
  gate close at different times and rising and falling writes ride on different halves. Fix: partial,
  sizing balances tt only; at ss the codes still come in pairs (DNL 0.91 LSB). Replaced (R-1): one pass
  device a cell, of the polarity that carries the cell's own edge, both clocks derived from stop squared.
- **Single pass devices, sd = stop through a gate and sb from an inverter:** bins 12.75 and 0 ps at ss, four
  bubbles, not monotonic. Cause: the PMOS passes turned off about 5 ps before the NMOS ones, because sd
  copied stop's own slope. Fix: square stop first (s1) and derive both clocks from s1.
- **A 50 kOhm keeper reversed the paired bins when the dummy loads were removed** (1.88 and 1.78 steps).
  Cause: the decision was a race against the keeper. Fix: 200 kOhm.
- **A sense latch comparing adjacent line nodes through NMOS passes** (101 to 103 FinFETs): bins 12 and 3 ps
  at ss. Cause: an NMOS tracks a falling node fast and a rising one slowly, and the leading node's polarity
  alternates from cell to cell. Dropped.
- **Capacitance on the line raised the step's ss/ff ratio:** 3/3 inverters with 2-fin passes gave 16 x 3.10 =
  49.6 ps at ff (span short); 2/2 inverters 7.85 ps at ss; 0.15 fF more a stage +1.5 ps at ss. Cause: kc
  scales wire capacitance opposite to the devices' speed. Fix: the line loaded by device capacitance (5-fin
  passes), 4p/3n inverters.
- **A sweep that only moved from shorter to longer intervals hid a memory in the cells.** Symptom: with the
  slots alternating between short and long intervals, ss read a step over 7 ps and a non-monotonic code, ff a
  worst bin of 1.62 steps. Cause: a cell set in the last cycle resets, between stop falling and start rising,
  through its pass device's weak direction against its own keeper. Fix: the sweep alternates its slots
  (tdc_meas.py); the cell: see the TDC rows of signoff/pending.
- **The blocks bench's TDC sweep stopped with "timestep too small"** (source branch current) at 2 ps
  maximum step. Cause: the stiff latch loops against the ideal sources' corners at that step. Fix: 1 ps
  maximum step for that deck.
- **The bins came in pairs at every corner** (9.0 and 3.4 ps at ss, 0.51 to 1.35 of the mean; R-8, W-4).
  Cause: one inverter line sampled at every node, so neighbouring bins alternate between the inverters'
  rising and falling delays and between two kinds of cell (NMOS and PMOS passes) deciding at different
  instants; sizing can balance them at one corner only. Fix: a pseudo-differential line, cross-coupled at
  every stage, each cell reading the half that rises through the same NMOS pass (runs of 2026-12-22 outside
  sign-off: interior bins within 3.6 % at ss; with 1/1 cross-coupling 7.8 %, with 5/4 line inverters the
  step 7.1 ps at ss).
- **The last bins were the widest** (1.13 of the mean at sc with a 16-fin sb driver; 1.04 to 1.08 at tt, ss,
  ff). Neither the load of the unsampled 17th stage (0.54, 1.0 and 1.6 fF: bins unchanged to 0.01 ps) nor
  the line's end was the cause: sb's edge is the decision, and the passes' gate load falls as more cells
  are set, so a slow sb closes earlier at high codes. Fix: a 32-fin sb driver (sc 1.07).

## Phase selector, sampler, buffers
- **Sampler always decided "low".** Cause: the two sides were asymmetric (no series device on the reference
  side). Fix: a symmetric 1-fin reference device with its gate at VDD; 8:1 fins put the threshold near
  mid-rail.
- **Sampler clock-to-q too slow** (fall 44 ps at tt). Cause: the output latch fought its own drivers. Fix: a
  NAND-style output stage and larger fins; still 30 ps at tt and 45 ps at ss. Then (R-1): the falling output
  took two stages through the latch (32 to 43 ps at ss); each sense node now drives both outputs in one stage
  (a PMOS pull-down from the opposite node): 20.4 to 23 ps at ss, over the 20 ps budget (open).
- **Sampler node sa at 0.745 V against a 0.665 V supply** (ss; 0.91 V at ff in the first cut). Cause: the input
  device's gate-drain coupling into a floating node. Fix: 0.05 fF from sa to db and from sb to d, which
  cancels it in the differential use; sa then at most 2 mV over vdd; other inner nodes still swing 35 to 42 mV
  over vdd and 54 to 66 mV below 0 at the edges.
- **The sampler deck stopped at one PWL corner (8.1925 ns) at every corner.** Cause: a breakpoint of the
  stimulus, not the circuit: moving the edge by 0.1 ps cured it.
- **The single-ended sampler (db at vdd) read a static high as 0 in DR-1.** Cause: the regenerative pair's
  offset alone was too weak. Fix: the db device 3 fins against 4.
- **DR-5's reference sat half a tap off at N = 10 and 14.** Cause: a 1 ns start is not a whole number of tap
  periods. Fix: the taps start at 1 ns - 2 tp.
- **The review decks stopped at ff with "timestep too small"** at 3 ps and 2.5 ps, in cycle 10 of the DR-5
  sweep at the same instant in four circuit variants, and in DR-1 at a reference edge. Cause not found; the
  first-cycle stop was cured by an 8-fin (not 12-fin) sampler clock driver. Still open with the detector's
  rework: see "At ff the DR-5 deck stops" below.
- **DR-5 deck's operating point failed.** Cause: PULSE sources with a negative delay, and the −40 °C point.
  Fix: taps shifted by one period; `.options rshunt=1e10`.
- **Start path 19 ps slower than stop.** Cause: the replica's pull-down was gated by the same slowly falling
  edge and fought the stack. Fix: gate it by the early inverted reference.
- **Start replica ~12 ps slow at tt.** Cause: the slow ref_sd edge (eight sampler clocks). Fix: replica
  capacitor 4.9 fF; it does not track the corners (start ~30 ps late at ss). Rebuilt (R-1): the start
  replica is fed by rb, a copy of refbuf loaded like a tap input, so it sees a tap path's edge; DR-6 still
  moves with the corner (ss -8.5 to -20.7 ps over N = 10..14 in runs outside sign-off: ra and rb +6 ps, the
  replica's domino node +6.4 ps, the output inverters +2.6 ps, the tap pin's slower edge -2.4 ps); see the
  next four entries.
- **DR-6 moved with the ratio** (CI run of 6bf07d3: tt +0.5, -2.8, -8.6 ps at N = 10, 12, 14; ss -3.2, -13.0,
  -12.9) and the DR-5 sweep's sector boundary sat next to lock (tt, N = 14: between +1.1 and +6.2 ps; ss,
  N = 12: between -3.2 and +2.8). Cause: the samplers' clock came three inverters after ref_s (ra, a 2-fin
  and an 8-fin stage), so they decided about 30 ps (tt) and 40 ps (ss) after the reference, where
  pd_decode assumes 3.5 TDC steps (16 and 24 ps); at N = 14 the next tap then crossed the samplers while
  they regenerated. Fix: the reference through its own refbuf (refc) and one 8-fin inverter: the sector
  now changes 14 to 20 ps (tt) and 22 to 27 ps (ss) after the reference (same FinFET count: the 2-fin
  stage went). DR-6 then: tt +2.5, -1.2, -4.5; ss -2.8, -7.2, -10.3 ps (scratch runs of the review's DR-5
  deck, 3 ps step).
- **The stop came earlier at the higher ratios**: tap pin to stop 104.5, 100.8 and 97.5 ps at N = 10, 12, 14
  (tt; ss 148.2, 142.8, 138.0) against a start path of 114 ps (172 at ss) that does not move. Cause: with
  2-fin stacks against the 1-fin keeper and the slow tb edge, x fell over some 40 ps, so the next tap's
  stack, T/8 later, joined in sooner at the higher ratios. Fix: 3-fin stacks (and the replica's): 88.8 and
  86.7 ps at N = 10 and 14.
- **With 3-fin stacks the DR-5 sweep lost a stop at a sector change** (tt, N = 10, the first cycle of sector
  0). Cause: tap k+4 falls when tap k rises; its stack is enabled (it was low at the sample), and its tb,
  a symmetric 1-fin inverter into 3 fF, was still high 7 ps after the precharge window ended: the stronger
  stack discharged x then. Fix: the tb inverters with a 2-fin NMOS, so tb falls well inside the window
  while the rising tb (the stop's edge) still outlasts it.
- **After those two fixes the zero sat +4 to +11 ps** (tt +5.5 and +3.9 at N = 10 and 14; ss +10.7 and +5.1).
  Cause: Cxs, which stands in on the replica's domino node for x's seven idle stacks and its precharge
  device, was still sized for 2-fin stacks. Fix: scaled by the drain fins (7 x 3 + 2 against 7 x 2 + 2):
  0.45 fF. DR-6 then (scratch runs of the review's DR-5 deck): tt +3.3, +2.5, +2.1 ps, ss +5.3, +3.3, -0.3
  ps at N = 10, 12, 14; ff +6.8 ps at N = 10 (at 1.25 ps, see the next entry) and +5.5 at N = 14; 0 DR-5
  faults in each of these runs.
- **At ff the DR-5 deck stops with "timestep too small" at the loop's step** (2.5 ps: N = 10 at 17.018 ns,
  33 ps after a reference edge, N = 12 at 45.059 ns; 2 ps: N = 10 at 15.7925 ns, exactly on a tap source's
  PULSE corner; N = 14 runs at 2.5 ps), and so does the sampler deck, at 6.2205 ns, the 1 ps resolution
  case, as its clock's refbuf output falls while d crosses. Not the trapezoidal rule: the sampler deck
  stops at the same instant with `method=gear` (a run outside the benches). Cause not found. The review
  bench now runs DR-1, DR-5 and the sampler's check at the loop deck's step and, where ngspice stops there,
  once more at half of it: it says so, prints the step used (`dr1_step_ps`, `dr5_step_ps_nN`,
  `sampler_loop_step_ps`) and the figures, and exits non-zero. At 1.25 ps the DR-5 N = 10 deck and the
  sampler deck run at ff; DR-1 runs at 2.5 ps at ff now (it stopped at 3 ps). Open (signoff/pending).
- **ngspice read `compose ... values -40p -30p` as one expression (−70p).** Fix: positive values only.

- **The review's decks stopped at ff at the loop's 2.5 ps step** ("timestep too small": the sampler deck at
  6.2205 ns, during the clock edge; the DR-5 decks at reference edges, as the samplers' tails open). Cause:
  the sampler's tail node t carried only 0.13 fF of wire at ff, and the rising clock pumped it through the
  16-fin tail's gate-drain capacitance to 0.768 V (vdd 0.735), 72 mV above sa and sb; in the next step the
  tail opened and t fell about 0.4 V while the input devices swapped drain and source. An ideal clock on ck,
  and the driver from an ideal ck1, both ran; a precharge of sa and sb (two FinFETs) still stalled, with sa
  and sb pumped to 0.755 V. Fix: 0.35 fF on t; t peaks at 0.726 V, and every review deck runs at 2.5 ps at
  every corner.
- **Clock-to-q at ss still over 20 ps** (21.6 ps with the symmetric 4/4 pair, the t capacitor and 20-fin
  pull-downs; 20.6 ps without the capacitor, which stalls at ff). Three recorded attempts: wider inputs with
  the capacitor (5/5 20.35 ps, 6/6 19.55 ps: 6/6 read sector changes with the old tap's stop at ff, its
  samplers deciding 64 and 81 ps after the clock against a tap delay of about 27 ps; 5/5 stalled at N = 12
  and faulted at N = 14); a 10- or 12-fin clock driver (-0.1, -0.2 ps; 12 fins brought the stall back); a
  4-fin regenerative PMOS (+1.0 ps), a 3-fin keeper NMOS (no gain), a 12-fin tail (+1 ps). Open.
- **Open: the samplers' decision at ff sits where the DR-5 sweep's third cycle lands** (tap 0 about 14 to 15 ps
  after the reference): at a 2 ps step (not the bench's) N = 14's cycle 3 read sector 0 with code 1. A slow
  decision there leaves the old stack enabled past the precharge window; 4.5 fF tb capacitors lost stops at
  the sector change. The bench passes at 2.5 ps; the margin is not robust.
- **Open: at ff and N = 10 the TDC reads full (16) just after a sector boundary** in 1 ps phase steps (the
  16-cell line leaves 2.25 steps over NTAP 13.75), so e drops 0.25 to 1 step there.
- **R-9: the enable and early/late samplers read a single-ended level against vdd** (about 70 mV below vdd,
  sigma 20 mV). Fix: the enable retimer is a static flop with an asynchronous clear (`enff`, 20 FinFETs, no
  dynamic node), and the early/late sampler reads fb against its complement (a 1+1-fin inverter). With the
  old connection the mismatch deck gives 320 wrong reads over 32 seeds at ss.
- **R-7: with no reference the ring ran on at band 0.** Cause: the ring saw en only through a sampler clocked
  by the reference. Fix: the flop's clear stops the ring at once (en to enr 11 to 20 ps).
- **The top's operating point failed at ff** (gmin and source stepping; tt and ss converged only by source
  stepping). Fix: the stop deck starts from 0 V (`uic`), as the loop deck does.
- **Ideal sources that drive only gates stalled the stop and search decks at 2.5 ps at tt and ss**
  ("timestep too small" on `vos#branch`, `vsync#branch`, `von#branch`, `ad2a#branch`, with the ring quiet).
  Cause (inferred from the fix): such a source's branch current is gate leakage, which the default 1 pA
  tolerance did not settle. Fix: the stop deck's data sources through 1 Ω; the search deck `abstol=1e-10`
  with `on` and `cal` as nets. The loop deck has the same kind of source and has not stopped on it.
- **The mismatch deck's staircase stalled at ff at 2.5 ps** (seeds 33 to 64): enable flops holding en within
  millivolts of their decision level at a clock edge. A level test only, never in the top; the deck runs
  again at 1.25 ps and the bench says so.

## Divider
- **Johnson counter miscounted**: the prescaler output sagged to 0.4..0.6 V, periods alternated 7/8. Cause: a
  floating TSPC output drove clock gates and took kickback. Fix: clock the counter from the static inverter
  output.
- **Prescaler divided by 3 at n = 0.** Cause: charge sharing from the stack under the q2 transistor. Fix: the
  q2 transistor at the ground end, the select transistors on top, cut to 2 fins.
- **Bench printed voltages instead of 0/1.** Cause: `>` in an ngspice `let` is output redirection. Fix: `gt`.
- **Operating point failed at ff.** Cause: dynamic nodes with no DC path while the clock is stopped. Fix:
  `rshunt=1e9` in the decks; one-shot transient at ff still stops ("timestep too small"): open.
- **With 0.15 fF on every stack net the one-shot fired after N, not 4N, edges** (first cut, tt: fb after 13
  clock edges instead of 49). Cause: in the three toggles' output PMOS stacks the clock device sat at vdd, so
  the stack net shared its charge into the floating output. Fix: the clock device next to the output; the
  redesigned divider (102 FinFETs, every one of its 55 local nets carrying 0.15 fF) counts exactly 4N.
- **A set-only one-shot node fired at the first edge** (tt, fb at 1.15 ns). Cause: it was set by c1 = 0
  alone, and c1 is 0 during sync, so it fought the reset. Fix: a second PMOS on j2b in series (j2b = 1
  before edge 0).
- **The one-shot never set** (fb 0.14 to 0.26 V). Cause: a 1-fin four-high stack against a 1-fin keeper to
  vdd. Fix: the keeper behind j1; the 1-fin stack then stalled at ff at 3 ps, so the stack is 3 fins.
- **c0 at 0.94 V at ff in normal mode.** Cause: a 3-fin gate in the set stack whose channel follows hb every
  period while c0 floats. Fix: j1 on top of the stack; c0 stays at or below 0.80 V.
- **The ratio deck's operating point failed at ff.** Fix: `uic`, with sync held for 0.3 ns.
- **Not reached: 85 FinFETs** (102). The one-shot needs three more state bits (j1's five rises find the
  divider in the same state); with 9-FinFET TSPC flops, seven flops, their resets and the input stage come
  to 76. One toggle with two set-only latches (about 95) shared charge from stack nets into the floating
  latch nodes; a /3-4 prescaler with a mod-3/4 counter has an irregular decode; neither was built.

- **R-6: the one-shot fired in a clock-high gap after sync's release** (ss, fb 1.9 to 2.2 ns after the
  release; the fast and hot crossing, FF at 0.665 V and 125 °C, 4 and 22 edges early). Cause: the keeper of
  hb sat behind j1, which stays high through the gap, so hb leaked through the set stack; with the clock
  held high y1 also sagged 0.66 to 0.39 V and y2, yc0, yc1 rose to 0.13 to 0.21 V in 8 ns, so the count
  would have been lost next. Fix: a start hold w (set by sync, cleared at the first clock fall after
  edge #0) that drives every state node through the gap, the start state with the clock low and the state
  after edge #0 with it high; stage-2 hold devices; hb's keeper gated by osb and fb, not j1; a static `a`
  (124 FinFETs, from 102). The DR-1 bench now holds the clock high and low through gaps (`dr1`).
- **With the clock held low the first cut failed too** (ss and fast-hot, fb at edge #0). Cause: `a` leaked to
  0.15 V (ss) and 0.35 V (fast-hot) in 8 ns, and q2, j1, j3 drifted up 0.16 to 0.21 V. Fix: the same hold.
- **A first cut of the hold counted a period of 1 at every ratio.** Cause: j1, reset only through rl and w,
  rose at the uic start and fb crossed mid-rail at 8 ps. Fix: a direct sync reset of j1 (one FinFET more).
- **The DR-1 deck read 0 for every fast clock once the sampler's input pair was made symmetric.** Cause: fb
  was read against db = vdd. Fix: fb against its complement, as in the analog top.
- **Open: x1 is held low only by leakage in a clock-high gap** at N = 10 and 12 (0.05 to 0.09 V after 8 ns); it
  is not a count node, and the full gap set (0, 2, 4, 8 ns, N = 10..14, both levels) passes at tt, ss, ff and
  the fast and hot crossing.

## Logic and its benches
- **lock_det "31 cycles → not locked" failed.** Cause: the bench released reset mid-cycle, so an extra edge
  counted a good e. Fix: reset across an edge with a bad e, release just after.
- **lf reset check failed.** Cause: `rst_n` started at 0, so Verilator never ran the asynchronous branch.
  Fix: start high and pulse low.
- **Closed-loop bench did not compile.** Cause: Verilator 5.046 has no `$abs` on reals. Fix: a local function.
- **Flow: setup slack −4.39 ns at the slow corner.** Cause: decode, PI filter and ΣΔ in one single-cycle path
  of 5.5 ns (149 cells, two multipliers, ripple adders) against 1.2 ns (the half-period from the reference
  edge plus the analog delay to the next `ckr` edge). Fix: restructure the datapath (see the logic's header).

- **The flow's DRC step ran the whole flow again.** Symptom: after `make finish`, `make drc` started synthesis
  anew. Cause: an RTL source was edited while the flow ran, so the second make found the synthesis older than
  its source. Fix: one `make finish drc` call; the bench also prints each stage's minutes from the ORFS logs.
- **The flow takes about 50 minutes on 4 cores against its 30-minute budget** (47.3 in the CI run of 6bf07d3).
  Cause: timing repair on 68 endpoints that are all about 4.2 ns short (floorplan and global route spent 4
  and 8.7 minutes without moving the worst slack), and the flow's KLayout DRC, about 18 minutes on one core
  (its two latch-up checks, 205 to 228 s each). Tried: TNS_END_PERCENT=5 (about 16 minutes less, but setup
  11.7 ps, hold 0.9 ps and DRC 10 worse on the same synthesis) and SKIP_LAST_GASP (3.5 minutes less, setup
  2.9 ps worse): neither adopted. Open, with the logic's restructure.
- **The restructured path still took 6.1 ns at the slow corner in synthesis** (pipra_core with the input
  register, ORFS synthesis and OpenSTA on the slow libraries, no placement). Cause: ABC's adders and two
  serial multiply-add-clamp stages, and the sector multiple (k+1)*ntap multiplied in the path. Tried: ABC's
  period 1.5 ns (5.65 ns), Yosys' Booth multipliers (7.2 ns); ORFS' wrapped operators need its hierarchical
  flow. Fix (rtl/lf.sv, rtl/pd_decode.sv): the sums side by side from e (the integrator's half of e[n-1] kept
  in a register, one weight kp*2^9 + ki on e, the sigma-delta's sum in the same adder), the clamps chosen by
  the sums' top bits, e given to the filter unwrapped with its wrap's products of 8*ntap registered, and the
  sector multiples and coefficient terms in registers: 3.90 ns from the registers (36 ps of slack before
  placement).
- **The one-shot comparator is biased** (model harness on the blocks of the CI run of 7599877). Symptom:
  FINE ended up to 9 LSB from the code of N*f_ref, and at N = 14 the loop slipped cycles in ACQUIRE until
  ERROR(NO_LOCK) (the whole-logic bench). Cause: the divider counts sync's release as edge #0 (r0 is high in
  the DCO's stop state), and the restart latency and fb's delay shift the 4N-period count: the read-fast
  threshold lies 0.55 % below to 0.25 % above N*f_ref. Fix: CAL's ramps measure the code of zero slope
  (gain_cal's u_lock), and ACQUIRE starts from it.
- **NTAP from the mean of the ramp readings missed DR-4's 2 % in 60 to 70 % of cases.** Cause: a constant-rate
  sweep visits only a few phases when its rate is near a simple fraction of a tap, and the mean of a floored
  sawtooth then misses; G, taken from the ramps' end points with that NTAP, inherited the error. Fix: a
  least-squares fit of the readings with the sectors (ntap_cal): G within 5 % at 94.7 % of tb_gain_cal's
  sweep; NTAP within 2 % at 74.7 % (its standard error, about 1/sqrt(66) step, is the floor's information
  limit at 66 readings).
- **The fit was undetermined where both ramps moved a whole number of taps a cycle** (14 of 660 sweep points
  with ramps at +8 and -8). Fix: ramps at u0 - 7 and u0 + 9, whose rates cannot both be whole within G's window.
- **The adjacent band's ramp moved 3.5 to 4 taps a cycle**, at the edge of what the sector can unwrap, and CAL
  ended in ERROR(CAL) at most ratios (model harness). Cause: a band step of 70 to 130 MHz at the same fine
  code. Fix: the adjacent band at the fine code moved 32 LSB against it.
- **The first restructured CAL took 282 cycles**, and the whole logic locked in 1.98 to 2.20 us. Cause: about
  140 cycles of serial arithmetic after the ramps. Fix: three Booth digits and two quotient bits a cycle.
- **Benches: Verilator 5.046 stops with "Unexpected Call"** on a cast of a function call inside a real
  expression (`int'($urandom_range(...))`, `int'(...)` of a port in a real sum). Fix: assign to a local first.
- **The model's edges came out on whole picoseconds.** Cause: Verilator truncates `$realtime` to whole time
  units. Fix: the models and the harness run at 1 fs.
- **A test bench's reference period was 3999 ps, and another read STATUS before its snapshot arrived.** Fixes:
  the delays add up to 4000 ps; the bench reads STATUS 100 ns after a state change.
- **STATUS lost lol in ERROR(LOL)**, because lock_det resets while ld_en is low. Fix: ld_en stays high in
  ERROR(LOL).

- **The flow took 74 minutes in CI and set CI's 75** (CI run of 0468807; 45 minutes before). Cause: the
  flow's KLayout DRC ran 42.3 minutes on one core (its latch-up checks) on 6,245 cells where there were about
  3,300: the loop datapath's input register and its registered coefficient and sector terms. Open
  (`flow_time`), with the flow's work.
- **The model and the transistor loop disagree on the step by 25 to 54 %** (S-1's measure, CI run of
  0468807). The step responses fitted with model/coeffs.py's loop: the transistors 13.2, 14.8 and 16.0 MHz at
  tt, ss and ff, the model 11.0, 11.9 and 13.5. Cause: the model's detector has the mean TDC bin and the
  design's decision delay; the transistor TDC's bins come in pairs (R-1), its gain near lock follows the local
  bins, and its zero sits up to 5.8 ps away. Open (`model_agreement`): the phase selector's offset and the
  local bins are to be measured and fitted.
- **Verilator 5.046 never ran `always @(sig)`** in the model harness: en seemed to fall 17 to 35 µs after the
  reference's last edge. Fix: `always @(posedge x or negedge x)`.
- **A race in the harness** gave the same en fall for a reference stopped low and high. Cause: the stop read
  the edge time before the block that records it. Fix: read it 1 ps later.
- **The codes held in reset read as fine 0 at the first power-up** of tb_pipra_top. Cause: in two-state
  simulation the loop reset is 0 from time 0, so the asynchronous-reset flops never saw a falling edge.
  Fix: the reset-code checks read the codes after a real loop-reset edge; presetn starts high.
- **d_cosim delays its outputs by 1 ns unless told.** In the search bench sync, en and the codes changed 1 ns
  after ckr and the decision fell past the end of the run. Fix: `delay=30e-12` in the search deck, and in the
  loop deck too, where the 1 ns had given the transistor loop a quarter period more latency than the model
  and model/coeffs.py carry (with it the fitted bandwidths at ss came together, 11.34 and 11.34 MHz, CI run
  of bf12e11).

## Loop bench and co-simulation
- **d_cosim crashed at the end of the run** ("free(): double free detected"). Cause: a `$fopen`ed log file
  in the Verilated wrapper. Fix: the wrapper prints its per-cycle line with `$display` into ngspice's log.
- **d_cosim warned "mismatched output counts 20/21" and crashed.** Cause: the wrapper's output vector was
  declared one bit wider than the deck's list. Fix: 20 bits.
- **Behavioural phase selector never stopped in some cycles; then the loop stuck.** Cause: XSPICE `d_dff` and
  `d_srlatch` default to 1 ns output delays (`rise_delay`, `fall_delay`), and the latch's set did not act as
  expected. Fix: every XSPICE delay set explicitly, the stop latch as two cross-coupled NOR gates.
- **The integrator never loaded its preset.** Cause: the wrapper drove `preset` only during reset, which
  overrides the synchronous load. Fix: `preset` for the first edge after the release.
- **Loop deck's operating point failed with the transistor blocks.** Cause: the phase selector's and the
  divider's dynamic nodes and the held ring. Fix: `uic`, the circuit starting from zero as at power-up.
- **The transistor loop runs at about 13 s of CPU per simulated ns once the DCO runs** (708 BSIM-CMG
  instances, 2 ps steps), so the 200-cycle main run (820 ns) needs about three hours of one core, against the
  plan's 32..56 minutes (DR-9 assumed 4..7 ms a time point for 1,100..1,300 instances). Measured: `make loop`'s
  main run at tt used 5,278 s of CPU for its first 407 ns; CI's 12-cycle run 1,043 s for 68 ns (15.3 s/ns on
  the loaded machine). A profile of a 6 ns run puts about 80 % of the time in the BSIM-CMG evaluation (the
  model and its log, pow and exp), so no solver setting is left to win. Tried first: a maximum step of
  2.5..5 ps (stops with "timestep too small" at the first reference edge, in the samplers' regeneration;
  with forced small steps around the reference edges it runs but rejects so many steps that it is no faster),
  the gear method (26 ms a step, slower), reltol 2e-3, bypass, KLU (no gain). Second attempt: a 3 ps
  maximum step. Every step of a 24 ns trial was at the maximum (12,114 steps at 2 ps, 8,101 at 3 ps, 2.7
  Newton iterations a step), so the rate follows the step: 9.3 s of CPU a simulated ns at 2 ps, 6.7 at 3 ps.
  That trial ran mostly before the DCO starts (cycle 4, 17 ns), so it read the rate low: scaled to the main
  run's, 3 ps would still take about two hours. The trial ran through, but in a clean-clone `.ci/run` of
  commit 0c492e2 the main run stopped at 17.8 ns with "timestep too small", as the DCO started. Fix: none
  within CI's 120 minutes; the main run stays `make loop` (2 ps), and known-here's 200 steps a cycle for
  jitter ask for about this step anyway. `make loop` itself then stopped at its 180-minute time-out in
  cycle 189 of 205 (758 ns simulated, after the lock flag had held from cycle 57): the time-out is 240
  minutes now.
  Fix (revised plan, DR-9 and P-1 to P-4): one run a corner of 64 tracking cycles after a 4-cycle reset,
  from presets measured at the corner, the DCO started phase-aligned and the reference stepped by T/16; a
  deck of 598 FinFETs (four differential samplers in phsel, one-stage inverting refbufs, 7-FinFET TDC cells,
  a 102-FinFET divider) at a 2.5 ps step. Design runs of that bench on commit 2772522 (the three corners side by side, with
  three blocks and three review runs beside them for the first half hour) locked at tt, ss and ff: lock cycle 20, 20, 19; DJ 4.8, 6.2, 4.8 ps; SPE 3.7, 11.6, 4.6 ps; main
  runs of 54, 51 and 59 minutes of CPU (11.7, 11.1, 12.7 s of CPU a simulated ns) and 65, 62 and 70 minutes of
  wall time for the whole bench. The CI run's figures are in the README.
- **P-4's half-step check missed at tt and ff; at ss the half-step run stops.** The whole loop bench at
  h/2 = 1.25 ps (`benches/loop.py --half-step`, not in CI), on commit 6c28ab4 (the decks of the CI run of
  6bf07d3), against that CI run at h = 2.5 ps: tt lock cycle 20 and 20, DJ 4.84 and 5.40 ps (+0.56),
  SPE 3.68 and 3.63 ps (-0.05); ff lock cycle 19 and 19, DJ 4.83 and 5.08 ps (+0.25), SPE 4.59 and 5.37
  ps (+0.78). P-4 allows 0.5 ps and one cycle: DJ at tt and SPE at ff are over. The step's period offset
  as a fine-code equivalent: the loop deck's code for 3.0 GHz is 0.22 LSB lower at 2.5 ps than at 1.25
  ps at tt (0.81 MHz, about 270 ppm) and 0.26 LSB at ff (0.85 MHz, 280 ppm), the ring slower at the larger
  step. At ss the half-step bench stops with "timestep too small" in its start run at 4.99 ns, the corner
  of the reference's first rising edge after reset (node von#branch named); with that corner moved by
  0.1 ps in a copy of the deck it stops at the next one, 8.99 ns. Main runs at 1.25 ps: 86.5 and 87.8
  minutes of CPU (18.7 and 19.0 s a simulated ns), 100 minutes of wall time each. Open: a 2 ps step
  costs about a quarter more CI time and needs its own half-step record (signoff/pending
  `loop_half_step`).
- **The samplers stopped every run at a 4 ps maximum step and above with "timestep too small".** Symptom: at 4, 5,
  6 and 8 ps the sampler alone (d high) stops about 12 ps into a clock edge, with the step cut to 1e-23 s,
  at every clock offset tried; at 3 ps it runs at all of them. Cause: a precharged node over a clocked
  FinFET stack: three FinFETs show it (a 1-fin precharge PMOS and a 4-fin NMOS over an 8-fin NMOS, all
  gated by the clock); with the precharge device removed the sampler runs. No ngspice setting cured it in
  the sampler (abstol 1e-12..1e-9, vntol, chgtol, itl4 up to 200, reltol, xmu, gmin, rshunt, gear,
  maxord, trtol, minbreak; the gear method only moved the stop to a later edge). Fix: none; the loop runs
  at 2 ps. No circuit fault was seen behind it: in the review bench's DR-1 (2 ps) and DR-5 (1 ps) runs the
  samplers read every case right.
- **A maximum step above 2 ps stopped the DCO-and-divider deck with "timestep too small".** Cause: 29 stack
  nets of the divider without any capacitance (no junctions are modelled), floating on device charge alone.
  Tried: the 0.15 fF local wire on each; the deck then ran at 5 ps, but the one-shot counter miscounted
  (fb high after N instead of 4N cycles at tt and ss, review bench DR-1). Fix: reverted; the loop runs at
  2 ps, and the divider's stack nets without wire load stay an open item.
- **The DCO's period drifted 2.6 % over the first 2.5 ns after every restart.** Cause: the 15 kΩ bias
  branches sagged as the restore switches started drawing charge. Fix: branches four times stiffer
  (3.75 kΩ and 5.5 kΩ, 4-fin diodes): settled within 1 ns.
- **The DCO sweep read fine code 16 as no slower than 0 in the slow bands.** Cause: the first code was read
  while the ring was still settling after en, and the fine codes' PWL was offset from the measuring windows
  by the start time. Fix: the first code held 1 ns longer, windows aligned with the codes.
- **Restructured logic for timing: −4.39 ns became −0.42 ns but the logic grew from 3,400 to 18,700 cells.**
  Cause: synthesis (ABC) does not see the 2.8 ns input delay and rebuilds the fast adders of the short path as
  ripple chains; tables of registered products took the area. Fix: not adopted (five times the area, and a
  flow run past CI's time); the single-cycle first cut stands and the row is pending.
- **The power deck at ff stops at 2 ps** (2.76 ns, the bias's enb, as below); the bench now tries 2, then 1.5,
  then 1 ps, over one reference period from 3 ns.
- **CI's blocks and wire2 benches stopped at ff in the power deck ("timestep too small", 1.1 to 2.8 ns in).**
  Cause: the whole-top deck at 2 ps steps, in the divider's first cycles on the real ring (the divider's
  one-shot counter nodes sit near mid-rail between its clock edges there); with the divider's behavioural
  stand-in the same deck ran through. Fix: the
  power deck runs at 1 ps (ff, wire 1 and 2, ss and tt then ran through: 0.845, 0.865, 0.446 and 0.613 mW).
- **CI read no figure from the logic and flow benches: "never read $SIGNOFF_NETLIST".** Cause: the RTL
  benches and the flow used no analog cell. Fix: the logic bench checks the code and sample bus widths of
  pipra_core against the dload and tdc cells, and the flow takes the DCO code outputs' loads from the dload
  cell (flow/loads.py: one dload simulated with the corner's models, eight on each code line: 1.4 to 8.1 fF
  at tt, where the SDC had 1 fF).

- **The loop started 11.5 TDC steps off, and the preset code moved before the DCO ran.** Symptom: at the ckr
  edges of the DCO's start the decoder read the held ring (a valid sector, TDC count 16) as e = 11.5 steps,
  and the proportional path moved the code by 2 to 3 LSB while the integrator was still being preset (P-1:
  "the first cut's start alone"). Cause: preset loaded the integrator but left u = acc + Kp·e. Fix: while
  preset, u is the preset (rtl/lf.sv, with a bench check), and the loop bench's wrapper holds preset over the
  ckr edges of the DCO's start; the loop tracks from the first reference edge after it.
- **The loop deck's DCO ran 1,270 ppm (0.8 LSB) faster than the preset deck at the same code** (tt, first cut
  of the new bench). Cause: the divider's clock input is about 0.12 fF (its charge per edge over vdd, tt),
  while the dummies on the other seven ring nodes, and on all eight in the preset deck, were 0.3 fF. Fix:
  cdivin 0.12 fF; what remains (-360 to +230 ppm over the corners in runs outside sign-off) is measured by the
  bench's start run of the whole deck, which corrects the preset.
- **The DCO's frequency drifts for several nanoseconds after its start** (start run: about +30 ppm over the
  first 2.4 to 4 ns against -360 ppm over the next 4 ns at tt; +630 against +230 at ss). Cause: the ring's
  tail-gate levels settling after the held state (see the DCO notes). Fix: the start run takes the frequency
  after the first tracking edge's time; the loop's integrator takes up the rest.
- **Verilator refused the wrapper: "Unknown verilator comment".** Cause: a comment line beginning with the
  word Verilator is read as a pragma. Fix: reworded.
- **The wrapper's logic lines carried time 0 and one ckr edge more than expected.** Cause: d_cosim does not
  advance the Verilated model's time, and Verilator sees ckr = NOT ref2 rise at time 0 (the reference starts
  low). Fix: the bench maps each ckr edge to its reference edge by count (edge j reads reference edge j - 1).
- **The loop deck's first runs at 2.5 ps** (tt, ss, ff, with the divider's stack capacitance, the new
  samplers and TDC) ran through the DCO's start, where the first cut had stopped at 3 ps and at ff even at
  2 ps.

## Spacing (the spacing bench, DR-10)
- **The tap spacing is far over its limit on the first cells.** Symptom: the spacing bench (20 seeds, 20 mV/√nfin
  of delvtrand on each of the 212 FinFETs, runs of 2026-12-21 outside sign-off on the cells of 0468807) gives a worst pair
  error of 6.01, 7.04 and 5.61 ps at tt, ss and ff (limit 4) and a pair sigma of 2.02, 2.26 and 1.89 ps (budget
  1.05 at ss; DR-10 estimated 1.4 to 1.55); the seed-free deck's own error is under 0.17 ps. Cause (the
  one-device ranking at ss, docs/spacing.md): the tapbuf's 2-fin first-stage NMOS, which alone pulls the inner
  node down on each tap's rising edge (14 mV sigma, 1.39 ps of pair error a sigma), holds about 73 % of the
  pair variance; the dcell's switch PMOS 10 %, the tapbuf's output PMOS 5 % and first-stage PMOS 4 %, the
  dcell's switch NMOS 3 %, the cross-coupling pairs 3 %. DR-10's 1.7 times the fins would leave sigma near
  1.7 ps. Fix: open (DR-10, the cells' rework): fins first to the tapbuf's first stage, then its second stage
  and the dcell's switch pair; in scratch runs at ss, tapbufs of 6+6 and 12+12 fins gave sigma 1.45 ps and a
  worst pair error of 4.28 ps, and tapbufs of 10+10 and 20+20 with 32+32-fin dcell switches and 8-fin
  cross-coupling pairs 0.99 and 3.10 ps (the ring then slower: 3.0 GHz in band 8, not 4, at ss).
- **A positive delvtrand lowers the threshold.** Symptom: delvtrand = +20 mV on a 1-fin nmos_lvt or pmos_lvt
  moved the gate voltage at a fixed current by -20.00 mV (|Vth| down, both polarities alike), where a "+1
  sigma" offset was read as a higher threshold. Cause: the sign BSIM-CMG gives DELVTRAND. Fix: none needed
  for the seed set (symmetric draws); the ranking states its +1 sigma as a lowered |Vth|, and
  tests/test_spacing.py keeps the check.

## DCO rework (review R-3, R-4, R-5; runs of 2026-12-21 outside sign-off, on blocks.py's own functions; not kept: see its start-up at the end of this section)
- **Boost, attempt 1: the n-side gate node peaked at 1.55 VDD** (tt; limit 1.7). Restores gated by out, their
  sources on vbn = 0.73 VDD from a resistor string. Cause: a restore whose gate is at VDD re-levels gn only to
  about vdd - Vt, conducts back into vbn while in rises and out is still high (the reverse current of the
  reference's section 3.1), and the string sagged from 0.61 to 0.19 V at en as the eight gate nodes drew
  their charge. Fix: see attempt 3.
- **Boost, attempt 2: 1.66 VDD at ff, 1.71 at ss** (vbn 0.96 VDD from a 0.1 kΩ / 6 kΩ string, 10 pF, 96- and
  256-fin restores). Cause: the same; the rest level of gn stayed 0.2 V under vbn. Fix: attempt 3.
- **Boost, attempt 3 (kept): the rails themselves** (bias: vbn = vdd, vbp = vss through 256-fin switches;
  192-fin n restore, Cn 400 fF, Cp 300 fF): the restore's gate is then never above its source while the node
  is boosted, so no reverse current: boost_hi_vdd 1.97 / 1.97 / 1.92, boost_lo_vdd -0.97 / -0.97 / -0.95
  (ss / tt / ff). Open: the re-levelling near vdd is subthreshold. After a start the cells that the hold left
  low (5 of 8 on the n side, 4 of 8 on the p side at tt) reach only 1.60 VDD and -0.59 VDD in the boost
  bench's window (from 1 ns after en; tt, fastest code), pass 1.7 / -0.7 VDD about 9 ns after en and creep on
  (1.77 / -0.76 at 40 ns) while the others sit at 1.90..1.97 / -0.93..-0.97; the frequency drifts with them
  (+0.34 % from 3 to 40 ns at tt, 3.0 GHz; at ss +5 % in the first ns, +0.2 % in the third). boost_meas.py
  prints the weakest cell on stderr.
- **Boost, attempt 4 (not kept): the n restore gated by a boosted copy of out** (a seventh device re-levels a
  node h, Ch from out lifts it above vdd). Cause of failure: h is high from out's rise until out falls, which
  includes the window after in rises, so the restore, now fully on, discharged the boosted gn into vbn
  (gn 0.41..0.97 V, the ring at 2.0 instead of 3.0 GHz). A gate that is high only while in is low is not
  among dcell's ports.
- **Range, attempt 1: the first cut scaled 8x kept a 2:1 speed spread** (band 16: 1.81 / 2.62 / 3.56 GHz at
  ss / tt / ff). Cause: the NMOS-switched ideal coarse capacitors take kc (±15 %) on top of the drive spread,
  and the fine LSB at ss then bounds the coarse step so that ff's bottom cannot reach 2.4 GHz. Fix: the coarse
  bank as FinFET varactors (no ideal capacitor in the ring's load).
- **Range, attempt 2: 21 and 42 nm varactors gave too little coarse range** (42 nm: ss 1.77..3.80, ff
  2.52..6.22 GHz). Cause: the off capacitance (23 aF a fin, overlap and fringe) is 0.9x (21 nm) and 0.44x
  (42 nm) of the on/off step. Fix: 63 nm (step 76 aF a fin, 3.4x the off capacitance).
- **Overlap by corner, attempt 3: 63 nm coarse with 21 nm fine** gave 46..50 % at ss but 36.0 % at ff in the
  bands that hold 2.4..3.65 GHz, and a fine LSB of 2.63 MHz at ss. Cause: the two lengths move differently
  over the corners. Fix: the fine bank at 63 nm as well (2-fin unit): 40..52 % at every corner, LSB
  2.46 MHz at ss.
- **The ring latched in the common mode at ss in the power deck** (uic start; r0 and r4 at 0.55 V, a1's and
  b1's outputs both low, no edge from 1 to 7 ns). Cause: the bias's 256-fin switches charged the 10 pF rails
  in 2 ns, while the top's retiming sampler came up enabled at 0.2 ns, so the ring started with its tail gates
  held off, and unboosted (static) tails hold the latch against the 32-fin cross-coupling. Fix: 1024-fin
  switches into 2 pF (vbn at 96 % at 0.2 ns): the deck runs at 2.5 ps at ss, tt and ff (2.98 GHz). A
  64-fin cross-coupling also freed it, but slowed the ring by 7 %.
- **The reworked ring is not settled for tens of nanoseconds after its start, and the band deck's sweep read
  that as the fine bank's steps.** The rework's cells: dcell switches and tails 144 fins, restores 192 (n) and
  96 (p) fins with their sources on the rails, Cn 400 fF, Cp 300 fF; dload coarse and fine both PMOS varactors
  63 nm long (coarse unit 76 fins, fine unit 2 fins, binary by fins); dco cross-coupling 32, enable 288, fixed
  loads 490 fins; bias switches of 1024 fins into 2 pF. Symptom: band 7 at ss (2026-12-21, outside sign-off),
  codes in sequence in one run (the band deck: the first code from 1 ns after en, then each about 2.3 periods
  after its switch): 0 to 1, 2, 4, 8 alone stepped the frequency by 25.1, 31.2, 36.4 and 45.3 MHz, 15 to 16
  by -0.9 MHz and 31 to 32 by +31.4 MHz, as if the bank were neither binary nor monotonic. Cause: the same
  deck with code 0 in every segment reads 3.0737, 3.0507, 3.0470, 3.0466 and 3.0472 GHz from 1 to 7 ns after
  en, and a 30 ns run with code 0 held 3.0568 GHz at 10 ns, 3.0620 at 20 and 3.0643 at 27: the ring starts
  0.8 % fast, dips and creeps up again (the cells whose gate node the hold leaves low re-level slowly, above);
  a code switched to 1 or 32 and back in that run steps by 2.44 and 2.41 MHz a code and returns to within
  0.05 MHz of the held value. The bank's weights are right; the sweep compared codes at different times after
  the start. With it the five-code sweep misread the bank (`fine_lsb_mhz` 2.43 MHz at ss from codes 16 to 48,
  the slope from 0 to 16 1.7 times that), the model fitted to that sweep calibrated G 7 to 18 % low (bandwidth
  up to 16.9 MHz at ss) and ended N = 10 in ERROR(CAL) (G 0.37 against the window's 0.375); the band search,
  which restarts the DCO for every trial and reads it after four reference periods, would meet the same
  transient. Fix: the rework is not kept (the cells stay as in 0468807); the blocks bench now also sweeps
  every fine code of the 3.0 GHz band (`fine_monotonic` over all of them, `fine_dnl_lsb`,
  `fine_step_min_mhz`, `fine_step_max_mhz`), which reads monotonic on the present ring at every corner. The
  next ring must settle within a reference period of its start (restores that re-level fully every cycle),
  checked by a long held-code run beside the sweep; the sweep's first segment also starts only 1 ns after en.
- **A trial for the next ring, not in the cells: each cell's restores gated by its partner's boosted gate
  nodes.** The rework's cells with two changes: dcell gains the ports gn, gp (its own gate nodes) and gnx,
  gpx (the partner's), `Nrn gn gnx vbn` and `Nrp gp gpx vbp` in place of gates on out; the dco wires a_k's
  gnx, gpx to b_k's gn, gp and back (b_k's input is high exactly while a_k's is low, so a_k's n restore sees
  a gate near 2VDD while it must conduct and VDD, its source's level, while gn is boosted; the p side
  mirrored), with 0.15 fF of wire on each of the 16 new nets. At ss (2026-12-21, outside sign-off, band
  deck, fine 0): every cell's gn peaks at 1.815 to 1.845 VDD and every gp reaches -0.80 to -0.86 VDD from
  1.1 ns after en, at bands 0, 7 and 31; with the code held, the frequency is the same within 10 ppm from 3
  to 27 ns after en (band 7: 2.52380 GHz), and fine 0 to 1 steps 1.92 MHz. The ring is slower, though: band
  0 at 3.16 GHz and band 31 at 1.49 GHz at ss, under the 3.65 GHz top, so its loads or drive need resizing
  before the range, overlap and loop can be judged (the next DCO).

## Noise budget (benches/noise_meas.py; runs of 2026-12-21 at ss outside sign-off, on the reworked DCO of that afternoon)

The last of these runs, on the reworked ring (2.02 mW from its own supply at ss, the loop coefficients of the
first cut's blocks run): rj 1.32 ps (DCO 0.55: thermal 0.54, flicker 0.10, tail-gate memory 0.04; TDC 0.85;
sigma-delta 0.85), L(1 MHz) -97.0 dBc/Hz at 3.01 GHz, FOM -163.5 dB. The rework was not kept (its start-up,
above); the sign-off figure is the blocks bench's on the project's cells.


- **The .noise deck ran for over ten CPU minutes without a result.** Cause: the template's comment named its
  placeholders, so the device copies and the control lines were written into the comment's line as well, and
  every `noise` and `alter` line after it became a netlist element; and the first form held 256 copies (a
  device an instant) that each .noise run solved together. Fix: comment lines are dropped before the
  placeholders are filled, and one copy a device has its sources set to each instant by `alter` (257 .noise
  runs, seconds).
- **.noise aborted: "Noise input source has no AC value".** Fix: the device's own gate source is the input,
  with `ac 1`; a 10 kOhm resistor read the same way is checked against 4kT/R (the run fails otherwise).
- **Kicks on the tail gates (gn, gp) moved the ring's frequency for the rest of the run** (first reading
  of the rescaled DCO: the kicked run's lag grew by up to 150 fs a period after eight gp kicks; the phase
  shifts of all later kicks, taken as window means, were meaningless: "linearity" 0.00 to 0.18, rj 56 ps).
  Cause: the bootstrapped tail gates hold charge between their restores (the restore passes vbn through an
  NMOS, vbp through a PMOS); a kick's frequency offset decays over about 37 ns (110 periods) at ss. Fix:
  each window between kicks is fitted with a phase, a frequency offset and the four crossing kinds' offsets;
  a kick gives a phase step (the ISF) and a frequency step; a least-squares fit over all kicks gives each
  node's frequency memory (Hz/C) and the decay, and the phase noise takes a memory term
  (2 pi k)^2 S_i / (w^2 (w^2 + 1/tau^2)) for the nodes whose memory is above three standard errors of the
  fit (gp and gn; the ring node and the tail sources are within one). Linearity then 0.86 to 1.04.
- **The kicked run took two points fewer than the kick-free run** (30,106 against 30,108). Cause: the
  rescaled ring's node charge (about 126 fC) is now above ngspice's chgtol, so the step control acts after a
  kick. Fix: the check is that both runs take the same time points up to the first kick; after it each
  kick's phase comes from fits over whole windows of crossings (residual a few fs against steps of 5 to
  500 fs).
- **The linearity check failed on the second reading** (a tail-source node's kicks at twice the charge moved
  the phase 0.58 times as much; the same deck's first reading gave 0.86 to 1.04). Cause: that node's kicks
  move the phase by 1 to 6 fs, the order of the window fits' error while earlier tail-gate kicks' frequency
  offsets decay; and every kick of a node had the same sign, so the kept offsets piled up (to 150 fs a
  period). Fix: each node's kicks alternate in sign; the check that fails the bench is on the ring node
  (steps of 50 to 500 fs: 0.986 and 1.013), the internal node's ratio is printed (1.41, 0.92).
- **The step's own error on the DCO term** (the same run at 100 steps a cycle against 200): DCO 0.635 against
  0.553 ps, L(1 MHz) -96.0 against -97.0 dBc/Hz, rj 1.359 against 1.323 ps. The bench keeps 200 (known-here);
  at about h squared the remaining error on the DCO term is some 4 %.

## Spacing on the reworked DCO (the spacing bench, runs of 2026-12-21 outside sign-off)
- **On the reworked DCO the taps' spacing creeps for tens of nanoseconds after en.** Symptom: with the rework's
  cells (bias, dcell, dco, dload changed on 0468807, 2026-12-21), the nominal deck's worst pair error at ss was
  0.84 ps 1.5 ns after en, and its window-to-window change 0.50, 0.13, 0.07, 0.05, 0.04 ps over windows of 8
  periods from 1.6 to 12.3 ns (0.51 ps still at 17.6 ns). Cause: the boosted tail gates re-level slowly after
  a start (the rework's dcell, above). Fix: the bench measures from the first window that changes by at most 0.05 ps to
  the next (12.2 ns at ss), and fails when none does by 16 ns; that window costs the seeds most of the bench's
  16.6 CPU minutes at ss (budget 20). The creep itself is the rework's to remove.
- **A fix found, not yet in the cells: the tapbuf's two stages at 10+10 and 20+20 fins** (from 2+2 and 6+6).
  The spacing bench at ss on the reworked DCO with these tapbufs (2026-12-21, outside sign-off): worst pair
  error 2.95 ps (limit 4), pair sigma 0.92 ps (budget 1.05), the seed-free deck 0.56 ps, 12.1 CPU minutes.
  Not kept with the rework (above); on the cells of 0468807 the larger first stage adds about 1 fF to a ring
  node of about 21 fF (an estimate from the fins), which moves the range and needs the loop's check at ff,
  so it comes with the next DCO.

## The loop deck with the reworked DCO
- **The loop deck stopped at ff at 2.5 ps** ("timestep too small" at 48.98 ns, 20 ps after a reference
  rising edge, during the T/16 step's response; loop bench at ff outside sign-off, 2026-12-21, on the
  reworked DCO with the first tapbufs). The nodes moving fastest at the stop were the phase samplers' tail
  nodes (0.2 to 0.28 V a step) while tap 0's replica output was mid-edge at the sampling instant (0.29 to
  0.59 V over the reference's edge): a sampler resolving a near-balanced input, which the loop on the DCO
  of 0468807 passed at the same step. Also seen there: the divider's one-shot node `a` (floating in normal mode) at
  0.85 to 0.94 V, above the 0.735 V rail, kicked by its stack's gate. At 2.0 ps the same deck ran on past
  that time (stopped by hand before its end). Not mended: the rework was not kept (its start-up, above), so the loop deck keeps the cells and the
  2.5 ps step of 0468807; the next DCO must be checked at ff at 2.5 ps first (P-3).

## The DCO kept (review R-3, R-4, R-5; runs of 2026-12-22 outside sign-off, on 8aa4e88 with the new cells)
Restores gated by the partner's and the driver's boosted gate nodes, rails as the restore levels, both banks
PMOS varactors at 63 nm, tapbufs of 10+10 and 20+20 fins (analog/dcell.sp, dco.sp, dload.sp, bias.sp,
tapbuf.sp).
- **The partner-gated trial latched at ff, band 0** (r0 and r4 both at 0.64 V, no edge). Cause: restores that
  only gate each other set nothing in the hold; the operating point left gn at 0.52 VDD and gp at 0. Fix:
  2-fin clamps that hold gn near vdd - Vt and gp near Vt while the ring is held, off once it runs.
- **Heavy codes crept with partner-gated restores** (ff band 31: +5860 ppm over 8 ns; the cells' gp troughs
  spread from -0.88 to -0.57 VDD). Cause: in each pair the fall leads the rise by up to 24 ps, so the p
  restore was still on while its node was boosted; the boost then follows the skew, a mode that decays by only
  0.55 a period. Fix: each restore a stack gated by the partner and by the driver, which turns off one stage
  before the boost.
- **The stacks alone started slowly** (ss band 0: -1360 ppm at 1.4 ns). Cause: after a hold, a0 and b0 have
  no boosted node in the first cycle, so a1's and b1's stacks cannot conduct, and the weakness passes round
  the ring. Fix: small restores gated by the partner alone (12 fins n, 8 p).
- **The restores were slower than their window** (the start error decayed by 0.45 a period with 400/300 fF
  bootstrap capacitors). Cause: a re-levelling time constant of about 46 ps (n) and 70 ps (p) against a
  window of about 80 ps. Fix: 198 fF capacitors and 128-fin p stacks.
- **The sweep's first code read high** (DNL 0.31 LSB, the first code of every five-code run about 0.5 MHz
  high). Cause: with 24-fin cross-coupling the pairs' skew left +350 ppm at 1.1 ns, where the sweep measures
  its first code. Fix: 48 fins (+20 ppm at 1.1 ns).
- **The trial's range was too low** (3.16 GHz top at ss). Cause: the p side limited the speed, and fixed loads
  added to the base capacitance. Fix: p fins twice the n fins, no fixed loads, coarse unit 78 fins, the cells
  scaled to place the range (3.85 GHz top at ss, 2.36 GHz bottom at ff).
- **The noise bench stopped on the new ring** ("664 crossings kicked against 664 kick-free, or in another
  order"). Cause: r0 rising and r4 falling come within about 0.1 ps of each other, so a kick swaps them in
  the merged list of crossings. Fix: the two runs' crossings are paired kind by kind
  (benches/noise_meas.py).
- **With the new ring, N = 10 at ss ended in ERROR(CAL)** in the model rows (G 0.360 against the window's
  0.375). Cause: the fine LSB is about 1.65 MHz a code at 2.5 GHz at ss, so G spans about 0.36 (ss, N = 10)
  to 0.82 (ff, N = 14), under the window 0.5 to 2 of G_NOM = 0.75. Fix: G_NOM = 0.5 (window 0.25 to 1.0),
  KP0 and KI0 designed there (87, 696).
- **The loop deck's start run stopped at ss at 2.5 ps** ("timestep too small" on von#branch at 16.99 ns, the
  reference's rising edge, with the ring still held). Cause: the bias enable was driven by an ideal source,
  whose branch current the solver could not settle (the 1024-fin switch's gate current is the likely part;
  not isolated); a
  1 Ohm resistor did not help; the deck ran through at 2 ps. Fix: the bias enable through rsrc (1 kOhm),
  like the reference: the start ran through at 2.5 ps.
- **The search step read the wrong sign at ss on the new ring** (search bench, 2026-12-22, a8a51a7: the ring
  1.07 % fast read slow, fb 76 ps after the early/late sample; the comparator flips at about +1.57 %, against
  +0.80 % on the first cut; ff flips at +0.35 %, 0 wrong). Cause: after a hold the ring's first half period is
  about 138 ps long at ss (r0 low for 303 ps against T/2 = 165 ps; then 339, 331, 330 ps periods against 329.8
  settled): the hold's clamps leave the gate nodes at vdd - Vt and Vt rather than the rails, so the first
  stages run with weakly boosted tails. The restart latency row (to the first edge, 29 ps) does not see it,
  nor does the model, which has that latency only. Not mended yet: pending (`search_step`); a hold that
  leaves the gate nodes at the rails, or the search taking the known offset, is next.
- **DR-5 faulted at tt and ff with the new tapbufs** (review bench in the clean-clone CI run of 19f49fb: tt
  N = 10, cycle 9 read sector 1 with code 1, e +17.0 steps between +5.25 and +7.0; ff N = 14 one fault;
  ss none). Cause: the tapbufs grew from 2+2 and 6+6 to 10+10 and 20+20 fins for the spacing row (DR-10), so
  the tap pins' edges are faster against the phase selector's select window; at a sector change the stop
  came from the tap before. The first cut's margin was already thin at ff (a 2 ps run, above). Not mended:
  pending (`dr5_one_edge_held`); the select's delay against the samplers' resolution is the phase selector's
  to rework. The loop locked at every corner in the same run (its lock point is away from a sector change).
- **dr1's runs at tt and ss were stopped after 20 minutes** in the same CI run (its ff run took 19 minutes of
  wall time for about 8 of CPU). Cause: CI runs every bench at once and the heavier ring made the analog
  benches slower, so dr1's wall time under load passed its time-out. Fix: every bench's time-out at least
  about twice the wall time that run measured (signoff/pipra.toml).
- **The loop's ss start stopped at the DCO's first edge with the even-bin TDC** ("timestep too small" at 16.99 ns
  on the logic bridge's output branch, at 2.5 and at 1.25 ps: loop bench runs of 2026-12-22 on 813759b). Cause:
  the logic's outputs drove the analog top's code lines as ideal sources. Fix: each through rsrc, a register's
  output driver (benches/decks/loop.sp), as the reference and the bias enable already were.
- **The model and the transistor loop still disagree on the T/16 step** (loop bench runs of 2026-12-22 on
  813759b with the even-bin TDC and the detector fitted around lock: step_err 35.7 % at tt, 22.5 % at ff, limit
  20). Cause: the step starts 4.4 steps (tt) from lock, past the sector boundary, where the detector on
  transistors reads the TDC's first bins in place (code 1 at 6.2 ps from the stop, where the sweep's cells give
  code 2 from 3.8 ps: the phase selector's start and stop edges against the sweep's sources), so the
  transistors read one step more there and move faster; the model, fitted within 2.5 steps of lock, starts
  4 ps further out for the same first reading. Next: the detector measured over the step's whole range, its
  code edges there given to the model.
- **P-4's half-step check missed again on the even-bin TDC** (the whole loop bench at h and h/2, runs of
  2026-12-22 outside sign-off: at 2.5 ps on 813759b, at 1.25 ps on bf91850, the loop deck before its logic
  outputs went through rsrc): tt DJ 4.49 -> 3.79 ps (-0.70), SPE 2.01 -> 2.54 ps (+0.53), lock cycle 22 and 22;
  ff DJ 2.49 -> 3.58 ps (+1.09), SPE 2.21 -> 3.02 ps (+0.82), lock cycle 22 and 21. Allowed 0.5 ps and one
  cycle: DJ and SPE over at both. The half-step runs' model comparison (step_err) failed to build against the
  model changed while they ran (det_sector), so step_err has no half-step figure; ss did not run at either step
  on that deck (its start stalled, above). The 1.25 ps main run takes 66 CPU minutes a corner against the
  budget's 60, so the smaller step is not taken into CI; in lock DJ and SPE are the limit cycle of one fine
  LSB and one TDC step, whose pattern the step moves (signoff/pending, loop_half_step).
- **The clean-clone CI run of 164aac9 ended SIGNOFF FAIL at ff** (2026-12-22, 07:56 to about 09:30). Two causes,
  both at ff, not mended yet: (1) the detector's sweep (det_meas.py) stopped at the loop's 2.5 ps step at a
  reference edge ("trouble with node ref") and ran again at 1.25 ps; the run then counts as a half-step deck,
  so the blocks bench (all of whose figures were printed) exits non-zero and every blocks row at ff has no
  value; (2) the loop's main run at ff stopped with "timestep too small" at 65 ns, after a start run that put
  the DCO 2826 ppm off its preset (the logic's outputs now through rsrc, benches/decks/loop.sp; the runs
  outside CI that validated rsrc were at ss only). Next: the detector's deck at a step that converges at ff
  (or its reference edge moved off the stalling instant), and the ff start with the code lines through rsrc.

- **The ff stalls of that run were one fault: a sampler deciding near balance** (runs of 2026-12-22 outside
  sign-off on 2f7c070). The detector's deck stopped at 5.0155 ns in its second cycle, pin phase 2 steps before
  lock, where sampler 0's inputs (q0 falling, q4 rising) cross as its clock rises: the tail node fell 0.30 V in
  one 2.4 ps step and no step down to 1e-24 s converged from there ("trouble with node ref"). The loop's ff
  main run stopped 15 ps after a reference edge in tracking cycle 12, on its way to lock through the same
  phase. Which step stalls is chance: 2.4 ps ran that deck through but stopped the loop bench's own detector
  deck (its grid from the loop's TDC step); a 0.45 fF tail capacitor (was 0.35), 10 times the reference
  pin's capacitor, or looser vntol or abstol still stopped; 0.6 fF, gear, 500 Ohm of source or reltol 1e-4
  ran through. Fix: the decks where the reference clocks the phase selector's samplers (phsel_dr5.sp, the
  loop deck) take time points every half step for 12 steps from each reference edge (breakpoints of a
  source into a resistor alone); the rest of each cycle stays at the loop's step. The detector's deck then
  ran through at 2.5 and 2.4 ps.
- **At ff the loop started 1.1 LSB off its preset and overshot the T/16 step by 57 %** (loop bench run of
  2026-12-22 on cd0c736 outside sign-off: fitted bandwidth 19.3 MHz on transistors against 12.5 on the model,
  step_err 50.4 %, lock flag from cycle 58). Cause: with the code lines through rsrc (1 kOhm) the DCO's
  frequency at a fixed code falls about 3500 ppm over the first 8 ns after the start (at ff only; tt and ss
  hold within 3 ppm), and then sits 1900 ppm under its frequency with the lines at 1 Ohm: the varactors'
  charge moves the code lines' level. The start run took the period 4 to 8 ns after the start, so the preset
  was 1.1 LSB off the code the loop then settled at (20.6 against 19.5). Fix: the start run takes the
  period from 12 ns after the start (benches/loop.py, SETTLE_NS). The code lines' drive is for the flow to
  size (the datasheet's pins).
  With the settled preset (loop bench run of 2026-12-22 on 188720a at ff): locked, DJ 3.44 ps, SPE 2.43 ps,
  fitted bandwidth 12.63 MHz on transistors against 12.79 on the model, step_err 11.3 %.
- **At ss the transistor loop read one sector wrong as the T/16 step crossed the sector boundary** (the same
  run: cycle 4, sector 1 with code 0, e +9.75 steps where its neighbours read +3.75 and +3.125; the detector
  deck at ss reads that boundary right). The misread kicks the fine code by 2 LSB, so the fitted bandwidth is
  19.8 MHz on transistors against 13.0 on the model and step_err 33.1 %. This is DR-5's fault (a sector change
  read with the other tap's stop; `dr5_one_edge_held`), now in the loop at ss; the phase selector's select
  window against the samplers' resolution is the rework it needs.
- **The model's agreement, second and third attempts** (`model_agreement`, limit 20 %). Second: the detector
  measured over the step's whole range, the model's samplers deciding at their own fitted delay (det_sector)
  beside the TDC's start (det_delta), Kp and Ki designed at 11.75 MHz: tt 14.1 % (loop bench run of 2026-12-22
  on 2f7c070), ss 33.1 %, ff 50.4 % (runs on cd0c736; ff with the preset off, above). Third: the start run's
  period taken after the code lines settle: ff 11.3 %. In the clean-clone CI run of 188720a: tt 13.1, ss 30.8,
  ff 11.3 %. Still missed at ss, where the transistor loop reads DR-5's sector fault as the step crosses the
  sector boundary (above); the model reads that boundary as the detector deck does.

## The logic's size (architecture, Logic: pipra_top at most 5,000 cells; W-5)

Counts from a Yosys and ABC synthesis of pipra_top on the kit's RVT TT libraries (the logic bench's `cells`).
- **Attempt 1** (runs of 2026-12-22, commit 09d42e5): lf's products at the coefficients' widths, ntap_cal's
  solve on one serial Booth multiplier, gain_cal's divisions shared: 19,613 to 14,112 cells. CAL grew from
  177 to 249 cycles for the serial solve.
- **Attempt 2** (commits 5b1c4d4, 16a260e and the loop datapath's): each block on one shared adder with the
  same results bit for bit (checked against the previous modules on random and edge cases): ntap_cal 4,803 to
  2,594 (ramp 0's products during ramp 1, the ramps sharing one set of sums, DEN and NUM over 11), gain_cal
  4,586 to 2,004 (one divider by Y, the band's interpolation as a correction of the quotient), apb 1,158 to
  1,118. What is left in CAL: a square and a product of the sector at every reading (about 290 cells; a
  reading comes every cycle), the sums and results that must hold (about 4 cells a bit), one adder and its
  input muxes in each block. apb's 300 data flops (two copies of the status for a crossing with no wait
  state) hold it near 1,100.
- **Attempt 3** (commit ab0b9f9): ntap_cal and gain_cal share one adder and the DEN register (their
  operands ORed, each zero while the other computes): the pair 4,507 to 4,149 cells. A ripple adder of 40
  bits costs only about 120 cells in this kit, so sharing it saves little; the registers that must hold are
  most of what is left. pipra_top 7,802 cells with the loop datapath's products as `*` (below): pipra_core
  2,228, ntap_cal and gain_cal 4,149, apb 1,118, the rest about 300. Not met: 5,000 needs CAL's sums kept
  in fewer bits than exact least squares needs, or the status crossing a register at a time (apb about 930,
  each register refreshed about 6 times more slowly), neither taken here.
- **The loop datapath's Booth rows missed setup** (the flow on pipra_core, run of 2026-12-22 outside sign-off on
  5ea74ca): lf's products written as five hand-made radix-4 Booth rows each, shared digits of e, summed in one
  expression: setup slack -0.195 ns at the slow corner (+0.204 in the CI run of 188720a). Cause: synthesis
  mapped the rows' sums to ripple chains of full adders (57 cells deep) where it maps a `*` to a faster tree;
  the cell-count mapping at TT did not show it. Fix: the two products written as `*` at the coefficients'
  widths (13 x 10 and 9 x 10 bits), bit for bit the same: +0.175 ns, 228 cells more (pipra_top 7,802).

## The search step's offset and the band the search keeps (runs of 2026-12-23 outside sign-off)

- **Symptom**: at slow and cold (ss devices, 0.665 V, -40 °C) the PLL ended in ERROR(NO_LOCK) at N = 10, 11
  and 12 (24 of 40 runs; 2 more in ERROR(LOL)), and at ss at N = 13 (8 of 8 start phases): the band the search
  kept could not reach N·f_ref inside its fine range (at sc, N = 12: band 13 reaches down to 3.0002 GHz only;
  at ss, N = 13: band 3 to 3.2641 GHz). Seen with the whole logic of 4c5053d around the block models once the
  model carried the search step as the transistors run it; the project's model rows had passed, since the
  model started the ring after the restart latency alone and its step read fast from -0.35 to +0.18 % of
  N·f_ref.
- **Cause**: after a hold the ring's first half period is long (its gate nodes start from the hold's clamps,
  not the rails) and the enable flop adds its delay: on transistors one search step reads fast only above
  +0.83, +1.56, +0.35 and +1.21 % of N·f_ref at tt, ss, ff and sc (search steps at N = 12 on 4c5053d).
  band_search holds fine at 11 and keeps the slowest band whose fine-11 step reads fast, so the wanted code
  of that band lies in 11 + d .. 11 + d + one band step, d the offset in fine LSB (up to about 22): up to
  about 75, where the fine range ends at 63. CAL measured the right code and clamped it; ACQUIRE cannot move
  the band.
- **Shown**: the model's restart slip (`dco_slip`, 153.1, 217.9, 108.7 and 180.7 ps at tt, ss, ff and sc)
  fitted to the transistor step's fb against the sampler's clock (the blocks bench's search part, both
  trials within 1.2 ps of the model's one slip); rows `search_band_holds` (the band ACQUIRE starts in holds
  N·f_ref in its fine range on the transistor table) and `lock_time` with it; the logic bench runs the sc
  parameters too. On 4c5053d: sc 3 ratios missed, ss 1; lock_us 4.0 (the whole run) at ss and sc.
- **Fix** (rtl/gain_cal.sv, seq.sv, pipra_top.sv): CAL's lock code v in the search's band is moved into the
  neighbouring band whose code of N·f_ref lies nearest the fine range's middle (coarse + 1 and v - BSTEP where
  2v - BSTEP > 63, coarse - 1 and v + BSTEP where 2v + BSTEP < 63), by the band step CAL already measures;
  ACQUIRE and band_track start from that band. CAL is one cycle longer (250). With it, every ratio locks at
  tt, ss, ff and sc in at most 1.842, 1.814, 1.850 and 1.834 µs (worst of eight start phases) and
  search_band_misses is 0 at every corner (the committed parameter files).
- **Not mended**: the offset itself (the ring's restart after a hold). The search step at ss and sc still
  reads the +1 % trial slow (`search_step`, pending); the band search and FINE's code carry the offset, and
  CAL absorbs it.
- **The search part under doubled wiring** (clean-clone CI run of e607c30): the wire2 bench stopped at tt
  (the slow trial's ring at -0.13 %, not near -1 %): the search deck kept its wire loads at 1 while the table
  it took its codes from was measured at 2. Fix: the trial takes the bench's wire factor.
- **Seen beside it** (DR-4 at ss): CAL's ramps run around FINE's code, which the offset places 1.5 to 2 %
  above N·f_ref in frequency, and, where the band moves, in the neighbouring band; the fine code's gain grows
  about as f², so G reads high. On the blocks of the ss run of 2026-12-23 (the CI's deck and seeds) G is
  5.08 % off at N = 14 (row `dr4_gain`, limit 5; 5.03 % with the logic of 4c5053d on the same blocks, where
  band_track made the same move in LOCKED), and 6.4 % at N = 11, which the row does not run. NTAP: its
  register is Q5.3, 2.2 % of NTAP at 5.6 steps, and the fit's error moves with the phases the ramps visit:
  over eleven slips 3 ps apart around the fitted one (committed ss parameters), six of eleven miss 2 % at
  N = 14 (worst -2.40, +2.03 %) and two at N = 10 (worst -3.35 %), none at tt and one at ff.
- **Attempt** (not kept): CAL's ramps centred on FINE's code plus a constant D, the search step's mean
  offset in LSB (5.7 to 21.8 over the corners): D = 8, 13, 15 and 20 on the committed parameters. G at ss
  came to 2.6 % (D = 15) but stayed at 6.2 % at sc (N = 10: the lock code lies beyond 63 in the search's band,
  the ramps stop at 47 .. 63, then the band moves), NTAP's misses moved rather than fell (ss 2.03 to 3.35 %),
  P-5 came to 4.9 % at tt (D = 15) and D = 20 lost lock at tt. G measured at the lock code in the lock band
  needs the ramps placed after the band is known; not done here.
- **Under doubled wiring** (the wire2 bench, clean-clone CI run of 8270c9d): at ss N = 14 every start phase
  ends in ERROR(CAL); the offset puts CAL's ramps too far from the lock code for the sector to unwrap (as at
  a slip of 260 ps on the ss parameters). Not mended (pending `wire2_lock`): the ramps need placing nearer
  the lock code, as for DR-4's G.
