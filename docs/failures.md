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
- **The brief's range (2.4..3.65 GHz with band 0 at fine 0) passed while the locked definition failed at ss**
  (band 0 at fine 63 was 3.375 GHz). Fix: fixed load retuned from 124 to 105 fins, coarse unit 1.28 to 1.33 fF.
- **Slow codes ran past a 2 ns window and the frequency measure failed.** Fix: a `tstop` parameter.

## TDC
- **Port load on the written node**: with a single NMOS pass and the 1 fF port on the latch node, odd cells
  never set and the step grew to 6..7.7 ps. Cause: the port capacitance on the pass-written node, and an
  NMOS passes a rising level only to VDD − Vt against the keeper. Fix: the port on the latch's isolated
  nodes, with equal dummies on the other node.
- **NMOS-only pass with the resistor keeper**: odd cells set ~50 ps late. Cause: the rising write stalls near
  VDD − Vt. Fix: a transmission gate.
- **Gate halves closing at different times**: codes paired at tt. Cause: the two halves of the transmission
  gate close at different times and rising and falling writes ride on different halves. Fix: partial,
  sizing balances tt only; at ss the codes still come in pairs (DNL 0.91 LSB), open.
- **The blocks bench's TDC sweep stopped with "timestep too small"** (source branch current) at 2 ps
  maximum step. Cause: the stiff latch loops against the ideal sources' corners at that step. Fix: 1 ps
  maximum step for that deck.

## Phase selector, sampler, buffers
- **Sampler always decided "low".** Cause: the two sides were asymmetric (no series device on the reference
  side). Fix: a symmetric 1-fin reference device with its gate at VDD; 8:1 fins put the threshold near
  mid-rail.
- **Sampler clock-to-q too slow** (fall 44 ps at tt). Cause: the output latch fought its own drivers. Fix: a
  NAND-style output stage and larger fins; still 30 ps at tt and 45 ps at ss (open).
- **DR-5 deck's operating point failed.** Cause: PULSE sources with a negative delay, and the −40 °C point.
  Fix: taps shifted by one period; `.options rshunt=1e10`.
- **Start path 19 ps slower than stop.** Cause: the replica's pull-down was gated by the same slowly falling
  edge and fought the stack. Fix: gate it by the early inverted reference.
- **Start replica ~12 ps slow at tt.** Cause: the slow ref_sd edge (eight sampler clocks). Fix: replica
  capacitor 4.9 fF; it does not track the corners (start ~30 ps late at ss): open.
- **ngspice read `compose ... values -40p -30p` as one expression (−70p).** Fix: positive values only.

## Divider
- **Johnson counter miscounted**: the prescaler output sagged to 0.4..0.6 V, periods alternated 7/8. Cause: a
  floating TSPC output drove clock gates and took kickback. Fix: clock the counter from the static inverter
  output.
- **Prescaler divided by 3 at n = 0.** Cause: charge sharing from the stack under the q2 transistor. Fix: the
  q2 transistor at the ground end, the select transistors on top, cut to 2 fins.
- **Bench printed voltages instead of 0/1.** Cause: `>` in an ngspice `let` is output redirection. Fix: `gt`.
- **Operating point failed at ff.** Cause: dynamic nodes with no DC path while the clock is stopped. Fix:
  `rshunt=1e9` in the decks; one-shot transient at ff still stops ("timestep too small"): open.

## Logic and its benches
- **lock_det "31 cycles → not locked" failed.** Cause: the bench released reset mid-cycle, so an extra edge
  counted a good e. Fix: reset across an edge with a bad e, release just after.
- **lf reset check failed.** Cause: `rst_n` started at 0, so Verilator never ran the asynchronous branch.
  Fix: start high and pulse low.
- **Closed-loop bench did not compile.** Cause: Verilator 5.046 has no `$abs` on reals. Fix: a local function.
- **Flow: setup slack −4.39 ns at the slow corner.** Cause: decode, PI filter and ΣΔ in one single-cycle path
  of 5.5 ns (149 cells, two multipliers, ripple adders) against 1.2 ns (the half-period from the reference
  edge plus the analog delay to the next `ckr` edge). Fix: restructure the datapath (see the logic's header).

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
