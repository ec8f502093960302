# PIPRA analog blocks: how they work

The structure of the blocks whose behaviour is more than their netlist shows. Sizes and their reasons stay
beside the devices in `analog/`; the pins of the analog top are in `docs/datasheet.md`.

## DCO (`analog/dco.sp`, `dcell.sp`, `dload.sp`, `bias.sp`)

Two cross-coupled four-stage chains, a0..a3 and b0..b3, a3 driving b0 and b3 driving a0: each pair
(a_k, b_k) flips once a stage delay T/8, so the rising edges come in the order a0, b1, a2, b3, b0, a1, b2, a3
(taps r0..r7). The cross-coupling NMOS pairs hold each pair complementary and make the latched common
mode unstable. `en` low holds a0 high and b0 low, the running ring's state just before pair 0 flips, so a
release starts both chains at once in the differential mode.

The delay cell (after the same reference, Chapter 3, the bootstrap delay cell) is a current-starved
inverter whose tail gates gn and gp are bootstrapped: Cn and Cp from the cell's input lift gn from VDD to
about 2VDD as the input rises and push gp from 0 to about -VDD as it falls, so the tails drive each edge
with a boosted gate. gn touches only n-diffusion and gp only p-diffusion. Each cycle the nodes are
re-levelled to the rails (the bias gives vbn = VDD, vbp = 0 while enabled, so a restore never sees its gate
above its source while its node is boosted). The restores are the part that matters:
- a restore gated by `out` (the first cut, with vbn and vbp about 0.45 V from the rails) boosts only to
  1.1 to 1.3 VDD; to the rails it re-levels only by subthreshold conduction, and the ring crept for tens
  of nanoseconds after a start (docs/failures.md);
- here each restore is a stack of two devices gated by two boosted nodes of other cells: the partner's
  (the same stage of the other chain, whose input is this cell's complement, so its node is boosted
  exactly while this one must be restored) and the driver's (the cell whose output is this input, which
  ends the window one stage before the next boost). dcell therefore has the ports gn, gp (its own nodes),
  gnx, gpx (the partner's) and gnv, gpv (the driver's), beyond the architecture's `vdd vss vbn vbp in
  out`; the dco wires them;
- small restores gated by the partner alone start the first cycle after a hold, when the driver's node is
  not yet boosted; 2-fin clamps hold gn and gp near the rails while the ring is held.

The load on every node (dload) is two binary banks of PMOS varactors 63 nm long, gate on the node, source
and drain on the code line: coarse unit 78 fins (band step), fine unit 2 fins (LSB under 3 MHz at ss). One
length for both banks keeps their ratio, and so the band overlap, alike over the corners; no fixed load.
The coarse code lines therefore carry 25 to 390 fF each (flow/loads.py), which the logic's flow drives.

The bias tracks neither process nor temperature: it only switches the restore levels to the rails (and parks
them off when disabled). With the tails boosted to about 2VDD and -VDD the ring's speed hardly follows a
bias level, and the coarse bank alone covers 2.4 to 3.65 GHz at every corner with adjacent bands
overlapping 35 to 41 % (blocks bench runs of 2026-12-22 on a8a51a7), which is the case the architecture's
bias row allows.

### Phase noise: the estimate and a second method

The random-jitter row's figure is an estimate (`benches/noise_meas.py`, blocks bench at ss): the ring's
impulse sensitivity from 38 charge kicks in one transient, .noise of a stage's FinFETs at 32 instants of
the cycle, and from them white, flicker and memory terms of L(f) (the memory term: a kick's lasting
frequency shift, fitted from the kick runs and counted for good), then the TDC's measured bins and the fine
code's sigma-delta through the calibrated loop.

The second method (`benches/noise_tran.py`, deck `benches/decks/dco_trnoise.sp`, outside CI) runs the same
ring, band and fine code in a transient with one seeded current source, drain to source, on each of the 112
noisy FinFETs of the eight stages: sqrt(S_w(x)/2h) g_n + sqrt(B(x)) n_f(t), with S_w and B the same .noise
densities at the ring's own phase x (the angle of the taps' first spatial harmonic, within 0.041 rad of
linear over the cycle), g_n white of unit variance a time point and n_f a seeded 1/f sequence. L(1 MHz)
is the white-FM level of r0's TIE spectrum over 3 to 48 MHz, over 6 seeds of 1,800 periods; a source into
1 pF alone checks each seed's density (0.94 to 1.02 of the design); the ISF spectrum, drawn into records of
the same length and count, goes through the same estimator; a memory check kicks gpa0 by 5.5 fC and follows
120 periods. Run of 2026-12-22 at ss on 2f7c070's ring (band 6, fine 51, 3.007 GHz, 2.11 mW), 178 CPU
minutes:

| L(1 MHz), dBc/Hz | figure |
|---|---|
| transient, 6 seeds (TIE spectrum; accumulated-jitter slope over lags 8 to 64) | -97.11 ± 0.35 (-97.21 ± 0.48) |
| the estimate: white + flicker + memory | -91.05 |
| the estimate without its memory term | -94.72 |
| its white term alone | -95.28 |
| the ISF spectrum through the transient's estimator (without memory) | -95.17 (-95.31) |

Over 3 MHz to 1.5 GHz the transient reads 2.0 to 2.9 dB under the estimate's white term band by band (0.4
dB at 12 to 24 MHz), so the two agree within 3 dB without the memory term (-2.39 dB) and differ by 6.05 dB
with it. The memory term is what the transient does not show: the kick on gpa0 moves the period by about 5
fs a period for the next 6 periods, then by 0.07 to 0.09 fs a period, where the estimate counts 4.36 fs a
period for good, and the transient's accumulated jitter a period stays 5,400 to 7,100 fs² out to 300 lags
where the memory term would grow it. The rows keep the estimate, memory included: on the present ring its
memory share is 0.288 ps of the DCO's 0.834 ps rms (blocks run of 2026-12-22 at ss, the one this
comparison read), and without it rj_ps would be 1.274 ps rather than 1.306 (shares in quadrature).

## TDC (`analog/tdc.sp`)

A pseudo-differential delay line: two inverter lines a and b, started by `start` through an always-on
gate (a) and an inverter (b), cross-coupled at every stage by a pair of 2/2 inverters, so that a_i and
b_i cross together and every stage's delay is the mean of a rising and a falling edge. One lead-in stage,
not sampled, aligns a and b before cell 0; a 17th stage, not sampled, loads stage 15 as the others are
loaded. Cell i reads the half that rises at stage i (a_i for even i, b_i for odd i), so every cell sees a
rising edge through the same NMOS pass and decides alike: the bins no longer come in pairs.

The first cut had one inverter line, sampled at every node by cells of two polarities (an NMOS pass on the
rising nodes, a PMOS pass on the falling ones). Its bins alternated with the inverters' rising and falling
delays and the two cells' decision instants: 9.0 and 3.4 ps at ss (0.51 to 1.35 of the mean), which made
the loop's gain depend on the bin that lock sat in (review R-8, W-4).

- Cell: an NMOS pass gated by sb = NOT stop into q, latch I1 (1p/3n, its trip well below the pass's weak
  high) and I2, and a 200 kOhm keeper from I2's output back to q. While stop is low the pass holds q at
  the line's reset level through its strong direction, so whatever the last cycle left is overwritten
  before the next start; the decision is the pass's weak high crossing I1's trip before sb falls, and the
  keeper completes and holds it statically until stop falls. The port hangs on I2's output, never on q.
- Stop path: five inverters from stop to sb (fan-out about 3, 16 fins into the sixteen 4-fin passes), as
  late as the start's split and lead-in, so the code's offset stays near the first cut's (the phase
  selector's decision delay is set against it).
- Every net carries 0.15 fF·kc·wire, each port 1 fF·kc·wire. 238 FinFETs (the first cut: 116).

Sweep of the TDC (`benches/tdc_meas.py`, every edge bracketed to 0.19 ps): blocks bench runs of 2026-12-22
outside sign-off on 9445039 (tt, ss, ff) and a run of the same sweep at the slow and cold crossing:

| corner | mean bin ps | largest interior bin error | widest, narrowest bin (steps) | span ps |
|---|---|---|---|---|
| tt | 4.68 | 4.3 % | 1.043, 0.963 | 74.8 |
| ss | 6.34 | 3.6 % | 1.036, 0.976 | 101.4 |
| ff | 3.66 | 7.5 % | 1.075, 0.973 | 58.6 |
| sc (crossing) | 5.28 | 6.6 % | 1.066, 0.960 | 84.4 |

The last bin is the widest at every corner: sb's edge is the decision, and the passes' gate load falls as
more cells are set, so a slow sb closes earlier at high codes; a 32-fin driver halved it (docs/failures.md).

## Phase selector (`analog/phsel.sp`)

After "A 0.5 V Low Power All-Digital Phase-Locked Loop", Section 4.3.2 (a phase selector with matched
delays: every path waits in a delay element until the select has settled). The reference edge samples the
eight pin-referred taps; an n-domino passes the first enabled tap edge as the stop, and a replica of that
path passes the reference as the start.

- Inputs, all inverted by one-stage refbufs; ref and p0..p7 carry 7 fins of gate and 1 fF of wire. `ref` is
  NOT reference (the matched path); `refc` is NOT reference from its own refbuf, the samplers' clock only, so
  that its 16 fins of gate do not load ref; `p_j` is NOT tap j, and p_(j+4) = NOT p_j (pseudo-differential
  ring).
- Reference chain: ra = NOT ref (3+3 fins and Cdr: the 7 fins a tap input carries); rb = NOT ra, a copy of
  refbuf with a tap input's load, so the start replica sees a tap path's edge at every corner; ck = NOT
  refc (8 fins into four 16-fin tails): the samplers decide δ after the reference, 14 to 20 ps at tt and 22
  to 27 ps at ss, about the 3.5 TDC steps that pd_decode assumes, so the sector boundary falls near where
  the TDC code reaches 0 (through ra and two more inverters δ was about 30 and 40 ps, and DR-6 read 8.6 and
  13.0 ps).
- Samplers: sampler j compares p_(j+4) (d) with p_j (db): sec_j = q, sec_(j+4) = qb, so the eight sector
  bits are always four high and four low, held to the next ck.
- Select and stop: stack j conducts when tap j was low at the sample (gate sec_(j+4)) and has risen since
  (tb_j: tap j through an inverter and the delay capacitor, D_m). Of the four enabled taps the first to rise
  is tap k+1; it pulls x down and stop rises until the next precharge. pcb (NAND of ra and y, y = ck through
  a 1-fin inverter into 1 fF) is low from the reference edge until y falls: x precharged, footer off, so
  the enables may change; the window ends after the samplers' clock-to-q and before D_m after ck. tb falls
  faster than it rises (2-fin n, 1-fin p), so tap k+4, enabled too, is low before the window ends.
- Start: rb through a replica of one tap path (inverter, delay capacitor, the two-device stack with its
  enable at vdd, a footer copy, the same keeper and output inverter); xs is reset by ra while the reference
  is low. stop - start = t(tap k+1) - t(ref) - (ra + rb) at the pins, plus what the paths do not match.
- cal: the port is present and not implemented (NTAP comes from CAL's ramps).

### The detector as measured (`benches/det_meas.py`)

The model's detector (model/phsel_tdc.sv) has the TDC's code edges from the sweep above and two delays
after the reference edge: the samplers' decision Ds (the sector) and the TDC's start D. Both are fitted at
every corner, in the blocks, wire2 and loop benches, to the phase selector and TDC on transistors behind an
ideal eight-phase source (benches/decks/phsel_dr5.sp) at N = 12: 14 reference cycles on pin phases from 2
steps before lock to 1.5 steps past T/16 (lock and the sector boundary that the loop's T/16 step crosses;
a first one-cycle deck finds the tap buffer's delay, so that the sweep is placed on pin phases),
each decoded as pd_decode does; over a 0.2 ps grid of (D, Ds), D is the middle of the widest run of D with
the fewest cycles whose model reading differs, Ds the middle of its run at that D; the pin-referred zero is
the least-squares line of e against the pin phase over the lock sector's cycles within 2.5 steps. The
design's figure for both was 3 TDC steps. For 12 steps from each reference edge the deck (and the loop deck)
takes time points every half step: a whole step there stalled the solver at ff where a sampler decides near
balance (docs/failures.md). Blocks bench of the clean-clone CI run of 188720a (2026-12-22), at the loop's step:

| corner | D (ps, steps) | Ds (ps) | pin-referred zero (ps) | cycles read otherwise | CPU min |
|---|---|---|---|---|---|
| tt | 16.3, 3.49 | 18.2 | +3.4 | 0 of 14 | 4.35 |
| ss | 28.9, 4.56 | 26.3 | -1.8 | 0 of 14 | 4.27 |
| ff | 10.3, 2.81 | 11.4 | +5.5 | 3 of 14 | 4.57 |

## Divider (`analog/div.sp`)

N = 10 + {n2, n1, n0} (10..14); with os = 1 a one-shot holds fb high from clock edge #4N after sync's
release until the next sync.

- Input: clk through a 1+1-fin inverter into NOR2 with sync gives ck (clk's input 0.11, 0.12, 0.14 fF at ss,
  tt, ff: charge a clk edge over vdd at 3 GHz). ck is low while sync = 1; edge #0 is the first ck rise after
  the release: the first clk rise, or the release itself when clk is already high (the ring held stopped
  with r0 high).
- Prescaler: /2 or /3 TSPC (q1, q2), q1' = NOR(q1, q2·mc), the swallow network in q1's first stage:
  mc = n0·j1·j2b + n1·j3 + n2·(j1 + j3) (1, 2 or 4 of the 5 counter states).
- Counter: mod-5 Johnson (j1, j2b, j3) clocked by q1b, the static inverse of q1: j1' = NOR(j2, j3),
  j2b' = NOT j1, j3' = NOT j2b, so N = 10 + n. j1 rises at edges #0, #N, #2N ... and stays high 4 to 6 cycles.
- One-shot: c0 toggles at each j1 rise and c1 at each c0 rise; `a` is set in the first state with c1 = 0 and
  j2b = 0 (period 2). After j1's k-th rise (a, c1, c0) is (0,1,1), (0,1,0), (0/1,0,1), (1,0,0), (1,1,1): only
  at k = 4, edge #4N, are all three high with j1, which sets the output latch. With os = 0 the latch is a
  plain inverter of j1.
- Start hold (review R-6): w is set by sync and cleared at the first clock fall after edge #0 (ck low with q1
  = 0). While w = 1 every state node is driven, the start state (q1 = 1, j2b = 1, q2 = j1 = j3 = c0 = c1 =
  a = 0, fb = 0) with ck low and the state after edge #0 (q1 = 0, q2 = j1 = c0 = c1 = 1, j2b = 1, j3 = a = 0)
  with ck high, so no node floats in a gap between sync's release and the clock's start (the ss corner
  leaks a dynamic node in about 2 ns). hb's keeper is gated by osb and fb, not by j1; `a` is static.
- fb's delay after edge #4N is measured by the blocks bench (`div_delay_ps`: 122.5, 171.3 and 91.0 ps at tt,
  ss and ff in the CI run of bf12e11) and carried by the model.
- Stack order: in each series pair the clocked device sits next to the dynamic node it drives; every local
  net carries 0.15 fF·kc·wire, fb 1 fF.
