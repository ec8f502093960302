# PIPRA logic: structure, timing and register map

The logic of architecture.md's Logic section, one module a file under rtl/. This page fixes what the
modules say to each other; each module's own header gives its equations.

## Clocks, resets and the loop's latency

- `ckr` (250 MHz): the buffered reference inverted. Its rising edge j comes half a reference period after
  reference edge j - 1. Every ckr-domain register is clocked on `posedge ckr`.
- `pclk` (100 MHz, asynchronous): the APB clock. `presetn` is the APB reset.
- The loop reset `rst_n` of the ckr domain is asserted asynchronously from the pclk domain (`apb`: APB reset,
  CTRL.enable = 0, NO_REF, a CTRL write) and released through a two-flop ckr synchroniser, so every ckr
  register starts from reset even when the reference is away.
- `en` (seq's mux, combinational from its state) reaches the ring through the analog top's en retimer, a
  static flop: `enr` rises on the first rising reference edge that sees `en` high and falls at once,
  asynchronously, when `en` falls, with or without a reference (R-7). The ring stops with `enr` and starts
  on that reference edge. `en` is low in RESET, BIAS and ERROR and whenever the loop reset is asserted, so
  the APB reset, CTRL.enable = 0 and NO_REF each stop the ring through the loop reset's asynchronous edge,
  and with no reference `en` cannot rise (rst_n stays low without ckr edges). The model (model/analog_top.sv)
  has the same retimer; `elq` there is fb sampled at each rising reference edge, `ckr` the reference
  inverted, with no clock-to-q or buffer delay.
- Codes in the loop reset: band 0 (band_search's reset) and fine 32 (lf's reset), at or below the DCO's top
  frequency (band 0, fine 0), inside the divider's rating of 1.1 times it; the ring is stopped then anyway.
- Input register (R-2, S-2): `pipra_core` registers `sec`, `tdc` and `elq` at every ckr edge and nothing
  else touches them. The decode, the PI filter and the sigma-delta then have one whole reference period
  (4 ns) to the fine register. The code set at ckr edge j + 2 is the answer to reference edge j: a code
  u[n] holds from 1.5 to 2.5 reference periods after the edge that measured e[n], so the DCO's phase obeys
  theta[n+1] = theta[n] - G*(u[n-2] + u[n-1])/2, one period more than the first cut's half period.
  model/coeffs.py designs Kp, Ki for exactly that loop.

## The DCO's polarity

A larger coarse or fine code is more load and a LOWER frequency. The early/late sampler reads the
divider's one-shot `fb` at the 4th reference edge after the DCO's restart: `elq` = 1 means fb had risen,
the DCO counted 4N cycles in less than four reference periods: the DCO is FAST (at or above N*f_ref, within
the comparator's bias below).

## Modules (ckr domain unless said)

| module | does | drives |
|---|---|---|
| `pd_decode` | e = (k+1)*ntap - t' - 3.5, wrapped (mid-rise) | e, sec_err |
| `lf` | Tustin PI, saturating integrator, first-order sigma-delta; preset, hold with offset, integrator step | fine |
| `lock_det` | 16 good cycles with a constant fb sample; loss of lock | locked, lol |
| `pipra_core` | input register, pd_decode, lf, lock_det | fine, readings |
| `search_sar` | the SAR with the one-shot comparator that both searches use | code, en, sync |
| `band_search` | 5-step SAR on coarse with fine held at 11 (S-6) | coarse, en, sync, os, fine (preset) |
| `fine_search` | 6-step SAR on fine in the chosen band (DR-3) | en, sync, os, fine (preset) |
| `ntap_cal` | NTAP and the ramps' slopes by least squares over 66 tap-to-reference readings during CAL's ramps (DR-4, S-5, P-5) | ntap |
| `gain_cal` | CAL's ramps at u0 - 7, u0 + 9 and in the adjacent band: G, band step, the lock band and code, Kp and Ki rescaled (DR-3, S-4, R-2) | hold, u_offset, coarse, kp, ki, u_lock, lock band |
| `band_track` | in lock, fine beyond 4..59 steps the band and moves the integrator by the measured step (S-4) | coarse, acc step |
| `seq` | RESET, BIAS, BAND, FINE, CAL, ACQUIRE, LOCKED, ERROR(code); the muxes of the codes | everything above |
| `apb` (pclk) | registers, CDC both ways, NO_REF watchdog, loop reset (DR-8, S-3) | rst_n, cfg |
| `pipra_top` | the whole logic: apb, seq and the modules above | the analog top's inputs |

### pipra_core ports (the loop datapath)

```
input  ckr, rst_n
input  [7:0] sec, [15:0] tdc, elq             raw from the analog top; registered here at every ckr edge
output [2:0] rd_k, [4:0] rd_t, rd_err, rd_elq  the registered reading: sector k, TDC ones count t', invalid
                                                sector pattern, fb sample (valid for the whole ckr cycle
                                                after the edge that registered them)
output signed [11:0] e                          Q8.3, decoded from the registered reading (combinational)
input  [7:0] ntap (Q5.3), [11:0] kp (Q4.8), [15:0] ki (Q0.16)
input  preset, [13:0] u_preset (Q6.8)          integrator := u_preset, u = u_preset (no P term)
input  hold, signed [7:0] u_offset              open loop: integrator frozen, u = acc + u_offset (no P term)
input  acc_step, signed [14:0] acc_delta (Q7.8) add acc_delta to the integrator at this edge (band_track)
input  ld_en                                    lock_det counts only while high (ACQUIRE, LOCKED)
output [5:0] fine, [15:0] u_out (Q6.10), locked, lol
```
Priority at one edge: preset > hold > tracking. `fine` leaves the lf register: u's integer part plus the
sigma-delta's carry, saturated to 0..63.

#### pipra_core's ranges

```
output signed [11:0] e                          Q.3, decoded from the registered reading (combinational);
                                                within [-4*ntap, 4*ntap), so -480 .. 479 at ntap 15.0:
                                                10 bits, sign-extended to the port's 12
input  [7:0] ntap (Q5.3)                        in use 32 .. 120 (4.0 to 15.0 steps, ntap_cal's window;
                                                8.0 before CAL); codes above 127 are read as 127
input  [11:0] kp (Q4.8)                         codes above 511 (1.996) are read as 511
input  [15:0] ki (Q0.16)                        codes above 8191 (0.12498) are read as 8191
```
The designed coefficients are kp 37 .. 257 and ki 635 .. 4442 (model/coeffs.py); the limits leave twice
the top code for gain_cal's rescaling (G down to half the nominal).

#### Timing of the loop datapath

ckr's rising edge j comes half a reference period after reference edge j - 1, at which the phase selector,
the TDC and the early/late sampler captured sec, tdc and elq. The input register takes them at edge j
(1.2 ns after they settle at the slow corner: nothing but a register in that window, R-2, S-2); the decode,
the PI filter and the sigma-delta then have the whole reference period to the fine register at edge j + 1.
So the code that answers reference edge n holds from 1.5 to 2.5 reference periods after it, and the DCO's
phase obeys theta[n+1] = theta[n] - G*(u[n-2] + u[n-1])/2, which model/coeffs.py designs Kp and Ki for.
The registered reading (rd_k, rd_t, rd_err, rd_elq) is valid for the cycle after the edge that took it.
ntap, kp and ki enter registers inside pd_decode and lf and are used from the edge after they change: the
sequencer changes them only while it presets the integrator.

The path from the registered reading to the fine register, in order: popcount and sector, the sector
multiple minus t', the wrap (one add of 0 or -+4*ntap), ki*e, the integrator's sum,
then one sum of floor(s/2^9) with kp*e and the sigma-delta's fraction, whose bits 17..1 are floor(u*2^10) + f
directly: the clamps of u only choose, at the end, between that sum, f alone (u below 0) and an early sum
(the rail 63.999, the preset or the hold value, plus f).

#### pd_decode

  k  = the highest j with sec[j] = 1 and sec[(j+1) % 8] = 0; sec_err unless there is exactly one such j
  t' = the ones in tdc (bubble tolerant), 0 .. 16
  e  = (k+1)*ntap - t' - 3.5 wrapped into [-4*ntap, 4*ntap), computed as
       d = (k%4 + 1)*ntap - t' - 3.5,   e = d for k < 4, d + 4*ntap for k >= 4 and d < 0, else d - 4*ntap
For ntap >= 4.0 steps the lowest raw value, ntap - 19.5 (k = 0, t' = 16), stays at or above -4*ntap, so no
reading wraps from the bottom, and one subtraction of 8*ntap (k >= 4 only) is the whole wrap. The -1/2 puts
the decision mid-rise: with a whole ntap, e is never 0 and the true error lies within [e - 1/2, e + 1/2).
e > 0: the reference is late against tap 0, the DCO leads and must slow down. If the sector pattern is not
exactly one 1-to-0 boundary (a broken 8-phase clock or a metastable sampler), sec_err is raised and e
repeats the last valid value. ntap is registered (7 bits, 15.875 steps at most); 2*ntap, 3*ntap and
4*ntap are formed from the register.

#### lf

  s[n]   = acc[n-1] + Ki*(e[n] + e[n-1])/2 (+ acc_delta on acc_step)
  acc[n] = clamp(s[n], 0, 64),  u[n] = clamp(s[n] + Kp*e[n], 0, 64)
  {c[n], f[n]} = f[n-1] + frac(u[n]),   fine[n] = min(floor(u[n]) + c[n], 63)

The PI is the bilinear (Tustin) transform of R + 1/(sC), with Kp = R and Ki = T_ref/C. u takes the
integrator's sum before its clamp: the two differ only while the integrator is pinned at a rail, where the
code is pinned too and lock_det reports it. The first-order sigma-delta ("A 0.5 V Low Power All-Digital
Phase-Locked Loop", Section 4.3.4) adds the carry of a fractional accumulator to the integer part, so that
the mean fine code equals u. A larger code is more load and a lower frequency: positive Kp and Ki move fine
up when e > 0. Ki*e[n-1] is kept in a register (q, with the Ki of edge n-1), so s[n] = acc + q + Ki*e[n].

| quantity | format | range (designed inputs) | bits |
|---|---|---|---|
| e | Q.3 | -480 .. 479 | 10 signed |
| kp, ki (registered) | Q4.8, Q0.16 | 0 .. 511, 0 .. 8191 | 9, 13 |
| ki*e, q | Q.20 (Ki*e/2) | within +-8191*480 < 2^22 | 23 signed |
| kp*e | Q.11 | within +-511*480 < 2^18 | 19 signed |
| acc | Q6.20 | 0 .. 64 - 2^-20 | 26 |
| s = acc + q + step + ki*e | Q.20 | -2^27 < s < 2^28 | 29 signed |
| s + kp*e*2^9, read from bit 9 | Q.11 | -2^19 < x < 2^19 (at most 522,231 + 2*1023) | 20 signed |
| u_out | Q6.10 | 0 .. 64 - 2^-10 | 16 |

The products are written as products at the coefficients' widths (13 x 10 and 9 x 10 bits), which the
flow's synthesis maps to fast multipliers: rows of hand-written Booth digits summed as one expression
mapped to ripple adders and missed the half-period path by 0.19 ns (docs/failures.md). Nothing is rounded in the integrator (Ki*e/2 is ki*e read with 20
fractional bits), so small errors integrate without bias; u is truncated to 10 fractional bits before the
sigma-delta (resolution KDCO/1024). The clamps read the sums' top bits: below 0 is the sign, 64 and above
a set bit at 26 (or 17 in the 20-bit sum).

Control (priority preset > hold > tracking):
- preset: acc := u_preset and u = u_preset (no proportional term: the error seen while presetting, e.g.
  before the DCO runs, must not move the code); q cleared, so the integrator restarts from no history.
- hold: open loop for CAL's ramps: acc frozen, u = clamp(floor(acc) + u_offset) with acc's fraction, no
  proportional term, q cleared. (Before the width cut the hold sum was a 28-bit signed value, so
  acc + u_offset of 128 or more read as negative and gave u = 0; it now gives the top rail. gain_cal's
  offsets are a few LSB, far from it.)
- acc_step: adds acc_delta (Q7.8, signed) to the integrator's sum at this edge, with the tracking update
  (band_track's move by the measured band step).
Reset: acc 32.0, u 32.0, fine 32.

#### lock_det

Frequency check (DR-3): the 16 good cycles must also see the same fb sample (elq, the early/late sampler's
reading of the divider's fb at the reference edge, the divider in its normal mode). At N*f_ref fb's edges
follow r0 edges that the loop holds still against the reference, so the sample never changes; at
(N +- 1)*f_ref fb slips one DCO period a reference cycle and the sample changes within N <= 14 cycles, so
16 cycles cannot pass. A change restarts the count (the changed cycle is the first of the new run). The
divider's one-shot (4N cycles) cannot make this check: N +- 1 moves its edge by 4/(N -+ 1) of a reference
period, less than the sampler's one-period resolution. Between 2 steps and ntap the locked flag holds
(hysteresis); before the first lock nothing counts towards lol. |e| is compared as e's ones' complement
(|e| for e >= 0, |e| - 1 for e < 0), with the bound moved by one for negative e.

### The search step (band_search, fine_search)

One step is 7 ckr edges, counted s0..s6 from the edge that sets the trial code:
- s0: trial code out (coarse, and fine by preset), en = 0, sync = 1, os = 1: the DCO stops at once (the en
  retimer).
- s1: en = 1, sync = 0: the DCO restarts on the next reference edge R (the same edge releases the divider's
  count, started by sync's fall) and the divider counts 4N cycles, then holds fb high.
- the early/late sampler reads fb at reference edge R + 4; pipra_core registers it at ckr edge s6
  (rd_elq); the step's decision is taken at s6 + 1, which is the next step's s0.
- rd_elq = 1: fast (the DCO counted 4N cycles within 4 reference periods).
- The comparator's bias: the divider counts sync's release as edge #0 (r0 is high in the DCO's stop state,
  analog/div.sp), so fb rises 4N - 1/2 DCO periods after the restart, plus the restart latency L and fb's
  delay, against 4 reference periods less the sampler's clock path. On transistors (the blocks bench's search part:
  the analog top's search step driven by the real search_sar at N = 12; clean-clone CI run of 8270c9d at tt,
  ss and ff, the committed blocks run at the slow and cold crossing, tests/cases/blocks_sc.json) the step
  reads fast only above +0.84, +1.57 and +0.35 % of N*f_ref at tt, ss and ff and +1.21 % at the slow and cold
  crossing, interpolated between its +1 % and -1 % trials (at ss and sc the +1 % trial reads slow).
  After a hold the ring's first half period is long (its gate nodes start from the hold's clamps, not the
  rails) and the enable flop adds 17 to 40 ps. The block model carries both as one delay, dco_slip (the
  ring's edges after the first one later by S; model/dco.sv), fitted to the transistor step's fb against
  the sampler's clock (model_run.fit_slip). FINE's code therefore sits up to about 25 LSB above the target.
  CAL measures the frequency itself and ACQUIRE starts from its figure (u_lock below).

band_search (S-6 in this DCO's polarity): fine is held at 11, near the fine range's fast end; the SAR keeps
a coarse bit when the trial reads fast, so it ends at the largest coarse code (the slowest band) whose
fine-11 frequency still reads fast (the review's "fastest band not above the target", read for a DCO whose
codes count down in frequency). With the comparator's offset d (in fine LSB, positive where the step reads
fast only above N*f_ref) the wanted fine code of that band lies in 11 + d .. 11 + d + one band step: up to
about 75 at the slow corners, beyond the fine range. FINE's code lies in 11 .. 11 + one band step whatever d
is, so CAL's ramps always run inside the range; CAL measures the wanted code itself and moves ACQUIRE to the
neighbouring band where the code lies nearer the middle there (CAL, step 5). fine_search: the SAR on fine keeps a bit when the trial reads fast and
ends at the largest fine code that reads fast, within one LSB above the target frequency.

### CAL (ntap_cal, gain_cal)

The DCO runs on from FINE's last restart. The integrator is preset to the FINE code u0, then held (hold:
frozen, u = acc + u_offset), and gain_cal runs three ramps, each a fixed code for whole reference periods:
1. u_B = u_A + 16, then u_A = min(max(u0 - 7, 0), 47), in band coarse0: 33 whole-period readings each
   (rd_k, rd_t), handed to ntap_cal. The rates 7 and 9 LSB from u0 (not 8 and 8) keep the two ramps from
   sharing one resonance (a whole number of taps a cycle), where the fit is undetermined.
2. ntap_cal fits, by least squares over both ramps, t + 1/2 = ntap*K - phi_g + s_g*n (K the sector unwrapped
   plus one, n the reading, a phase and a slope per ramp): NTAP (Q5.3; window 4.0 to 15.0 steps) and the two
   slopes. The fit uses the sector crossings as well as the TDC counts, so a sweep that visits few phases
   still gives G; its standard error is about 1/sqrt(66) step on NTAP (S-5, P-5: the readings are taken
   during the ramps, not from a free-running sweep).
3. G = (s_B - s_A)/16 steps a cycle a LSB (Q2.14; window 0.5 to 2 of G_NOM, else ERROR(CAL)).
4. The adjacent band, with the fine code moved 32 LSB against it (a band step is 20 to 50 LSB; at u0 the
   phase would move 3 to 4 taps a cycle, at the edge of what the sector can unwrap): u0 >= 32 (or band 0):
   coarse0 + 1 at u0 - 32; else (or band 31): coarse0 - 1 at u0 + 32. Its slope against the slope at that
   code in coarse0, over G, is the band step in LSB (BSTEP, Q6.8, S-4).
5. v = u_A - s_A/G, the code where the slope is zero: the DCO at N*f_ref in band coarse0. The lock band is
   the band of coarse0 and its neighbours whose code of N*f_ref lies nearest the fine range's middle:
   coarse0 + 1 with u_lock = v - BSTEP where 2v - BSTEP > 63, coarse0 - 1 with u_lock = v + BSTEP where
   2v + BSTEP < 63, else coarse0 with u_lock = v (never past band 0 or 31, never with err). ACQUIRE runs in
   the lock band from u_lock (the search step's offset does not reach the loop), and band_track starts from
   it in LOCKED.
6. kp = KP0 * G_NOM / G, ki = KI0 * G_NOM / G (R-2: the loop gain Kp*G held at KP0*G_NOM).
CAL is 250 reference cycles (busy and hold high; tb_gain_cal counts them): 34 + 34 + 18 for the ramps, the fit's solve (ntap_cal, from the last fitted
reading) and gain_cal's arithmetic, 47 cycles from the edge that sees ntap_cal's done; the edge count is in
"gain_cal: ramps, latency, arithmetic" below.

#### ntap_cal's arithmetic

The readings of ramp g (n = 0 .. 32, m = n - 16, K unwrapped from the ramp's first reading, a change taken
in -3 .. +3, a change of 4 marks the ramp bad) are summed into SK, St, WK and WT (WK: the running SK summed
before each reading, so that SmK = sum m*K = 16*SK - WK; the same for t), and over both ramps into SKK and
SKt. The two ramps share one set of SK, St, WK, WT: ramp 1's readings count only after ramp 0 has its 33
(gain_cal's order; earlier ones are ignored). kn^2 and kn*t are formed on |kn| (0 .. 128), the square's
cross terms once, t = 16 as a shift.

DEN and NUM are taken over 11 = gcd(M, Smm), which leaves the quotient and every test unchanged:

| term | formula | range |
|---|---|---|
| DEN/11 | 8976*SKK - sum_g (272*SK_g^2 + 3*SmK_g^2) | 0 .. 3.29e9 (DEN >= 0: a sum of squared residuals) |
| NUM/11 | 8976*SKt - sum_g (272*SK_g*St_g + 3*SmK_g*Smt_g) | below 2^29 in magnitude |
| ill | DEN/11 < 4488 (DEN < W/2) | ntap_f = 0 |
| sn_g | Smt_g*2^16 - ntap_f*SmK_g | below 2^35.1 in magnitude |

Sums and their widths (every input sequence, a change of 4 included: K_n within -4n .. 3n):

| sum | range | bits |
|---|---|---|
| K | -128 .. 96 | 8 |
| SK | -2112 .. 1584 | 13 |
| St | 0 .. 528 | 10 |
| WK | within +-21824 | 16 |
| WT | 0 .. 8448 | 14 |
| SmK | within +-16728 | 16 |
| Smt | within +-2176 | 13 |
| SKK | 0 .. 366080 | 19 |
| SKt | within +-67584 | 18 |
| DEN, NUM, sn_g | see above | 37 |

The solve runs on one adder (40 bits, the solve's 37 read): target += d*MA, d a radix-4 Booth digit (-2 .. 2) of the multiplier MB
(one digit a cycle, MB shifted right and MA left by two bits), the target DEN, NUM or the weight (272*SK or
3*SmK, held in the quotient register while no division runs). At the edge after ramp 0's 33rd reading, ramp
0's SK and St move into the DEN and NUM registers (free until their first product) and SmK_0, Smt_0 into a
29-bit holding register; ramp 0's six products run while ramp 1 is read.

| step | product | digits |
|---|---|---|
| 0 | weight = 272*SK_g | 7 |
| 1 | DEN -= weight*SK_g | 7 |
| 2 | NUM -= weight*St_g | 6 |
| 3 | weight = 3*SmK_g | 8 |
| 4 | DEN -= weight*SmK_g | 8 |
| 5 | NUM -= weight*Smt_g | 7 |
| 6 | DEN += 8976*SKK | 10 |
| 7 | NUM += 8976*SKt | 9 |
| division | floor(2^16*NUM/DEN), non-restoring, one quotient bit a cycle: 22 bits, the first one set at 32 steps or more (ntap_f all ones) | 22 |
| 8, 9 | DEN = Smt_0*2^16 - ntap_f*SmK_0 (sn0), NUM = Smt_1*2^16 - ntap_f*SmK_1 (sn1) | 8 each |

Steps 0 .. 5 run once for ramp 0 (during ramp 1) and once for ramp 1; each step has one load cycle. With the
ramps back to back (ramp 1's last reading 33 edges after ramp 0's), the work ends 129 edges after the edge
that takes the last reading; done rises at the 132nd (SOLVE_CYCLES;
130 would do) and holds until clear. ntap_f = 0 for NUM <= 0 or DEN < W/2; ok = done, no bad reading, ntap within 32 .. 120 (Q5.3;
ntap_f = 0 for an undetermined fit gives ntap 0, outside).

Once done, ntap_cal's adder is gain_cal's: its own operands are 0 in S_DONE, gain_cal's are 0 outside its
c0 .. c45, and the adder takes their OR (A = ad_a | x_a, B = (ad_b | x_b) inverted with ad_i or ntap_cal's
subtract, carry ad_c or ntap_cal's; 40 bits, ntap_cal's solve reads 37), so no multiplexer of the two
modules' operands is needed. gain_cal's c0 writes Y into the DEN register (ad_w): sn0 is valid from done
to gain_cal's c0, DEN's low 34 bits are then gain_cal's Y (ad_y), and ntap_f (the quotient register) and
sn1 (NUM) hold until clear. The two modules share the adder
and DEN; ntap_cal's solve and gain_cal's arithmetic never overlap (gain_cal starts at the edge that sees
done).


#### gain_cal: ramps, latency, arithmetic

Ramps. Before start seq presets the integrator to FINE's code u0; gain_cal then holds it (hold: frozen,
u = acc + u_offset, no P term) and runs three ramps, each a fixed code for a whole number of reference cycles:

| ramp | fine code | band | readings | slope |
|---|---|---|---|---|
| 0 | u_B = u_A + 16 | coarse0 | 33, to ntap_cal | s_B |
| 1 | u_A = min(max(u0 - 7, 0), 47) | coarse0 | 33, to ntap_cal | s_A |
| 2 | u_2 | coarse0 + 1 if u0 >= 32 or band 0 (u_2 = max(u0 - 32, 0)), else coarse0 - 1 (u_2 = min(u0 + 32, 63)); band 31 always coarse0 - 1 | 17, end points | s_2 |

u_A and u_B sit 7 and 9 LSB from u0 where both fit in 0 .. 63 (else the pair moves off the rail): with the
DCO near u0, two equal rates (8 and 8) make one resonance (8G a whole number of taps a cycle) that leaves the
fit undetermined for both ramps; 7G and 9G cannot both be. The adjacent band is taken with the fine code 32
LSB against it so that the ramp stays slow (a band step is 20 to 50 LSB; at u0 in the adjacent band the
phase would move 3 to 4 taps a cycle, the edge of what the sector can unwrap). u_offset is u_B - u0, then
u_A - u0, then u_2 - u0 (a function of gain_cal's registers, no register of its own).

Slopes. ntap_cal fits ntap and the two slopes over ramps 0 and 1 and hands sn_g = 2^16*Smm*s_g
(Smm = 2992). A larger code is more load and slower: with the DCO fast by r LSB at u0 the phase slope at
code u is s = G*(u - u0 - r), so

| quantity | formula | gain_cal's integer |
|---|---|---|
| G | (s_B - s_A)/16 | Y = sn0 - sn1 = 2^16*Smm*16*G |
| s_2 | (dT_2 - ntap*dK_2)/16 (sector change dK_2, t' change dT_2 over 16 cycles) | |
| s_u2 | s_A + (u_2 - u_A)*G, the slope at u_2 in band coarse0 | |
| band step | abs(s_2 - s_u2)/G | X = 16*2^16*Smm*(s_2 - s_u2) = 16*V - (u_2 - u_A)*Y, V = 187*(dT_2*2^16 - ntap_f*dK_2) - sn1 |
| lock code | u_A - s_A/G (zero slope: the DCO at N*f_ref; ACQUIRE's preset) | u_A - 16*sn1/Y |
| Kp, Ki | KP0*G_NOM/G, KI0*G_NOM/G (R-2: the loop gain held at KP0*G_NOM) | |

Outputs (ntap_f Q5.16; every term an exact integer; rounding half up in magnitude, floor((2n + d)/(2d))):

| output | value | format |
|---|---|---|
| g | round(Y/191488), all ones from 2^16 (Y below 0 reads 0) | Q2.14 |
| bstep | round(256*abs(X)/Y), saturated to 14 bits; 0 with err | Q6.8 |
| kp | round(kp0*G_NOM/g), saturated to 12 bits; kp0 with err | Q4.8 |
| ki | round(ki0*G_NOM/g), saturated to 16 bits; ki0 with err | Q0.16 |
| v | 256*u_A - sign(sn1)*round(4096*abs(sn1)/Y), saturated to 16 bits signed | Q8.8 |
| u_lock | v - bstep, v + bstep or v by the lock band (CAL, step 5), clamped to 0 .. 16383; all ones or 0 (by sn1's sign) when Q reaches 2^15; 256*u0 with err | Q6.8 |
| lock band | coarse0 + 1, coarse0 - 1 or coarse0 (CAL, step 5); coarse0 with err or when Q reaches 2^15 | |
| err | Y outside G_NOM*95744 .. 4*G_NOM*95744 (G outside G_NOM/2 .. 2*G_NOM), ntap_cal not ok, or an invalid or four-sector reading in the adjacent ramp | |

g is the least-squares G within 1/2 LSB of its rounding plus ntap_f's truncation (under 2^-16 step, a
relative 2^-18 at 4 steps: below 0.1 LSB of g at 2*G_NOM). The results are exact for G_NOM below 2^15.

Latency. u_offset changes at edge A and pipra_core's fine register takes u0 + u_offset at edge j = A + 1;
coarse goes to the analog top through seq's mux without a register, so gain_cal changes it one edge after
u_offset (at A + 1) and the DCO gets both at edge j. The code set at edge j holds from half a reference
period before reference edge j, and the reading of reference edge m is registered at edge m + 1. The first
reading with a whole period at the new code is the one registered at j + 2 (the readings registered at j
and j + 1 are not the ramp's; the one at j is still the previous ramp's last), and gain_cal samples a
reading one edge after it is registered. Edges counted from the one that takes start (edge 0):

| edge | action |
|---|---|
| 0 | hold, u_offset = u_B - u0; readings sampled at edges 4 .. 36 (33, ramp 0) |
| 34 | u_offset = u_A - u0; readings sampled at edges 38 .. 70 (33, ramp 1) |
| 68, 69 | u_offset = u_2 - u0; the adjacent band; readings sampled at edges 72 .. 88 (17, end points) |
| 86, 87 | u_offset = 0; coarse back to coarse0 (fine and band leave the adjacent band at the same edge) |
| 70 + SOLVE_CYCLES | ntap_cal's done (its solve runs from edge 71) |
| c0 = 71 + SOLVE_CYCLES | gain_cal sees done: Y = sn0 - sn1 on ntap_cal's adder, into ntap_cal's DEN |
| c1 .. c4 | U = dT_2*2^16 - ntap_f*dK_2: v = 4*v - d*ntap_f over the radix-4 digits d of dK_2, from 4*2^8*dT_2; U kept from c4 |
| c5 .. c8 | 187*U: v = 4*v - U, 4*v, 4*v - U, 4*v - U (3U, 12U, 47U, 187U) |
| c9 | V = v - sn1 |
| c2 .. c10 | g's division (Y >> 9)/187, two quotient bits a cycle, on its own 8-bit remainder |
| c10 .. c26 | 8192*abs(V)/Y, 17 quotient bits (the first flags 2^16 and above) |
| c11 | g and err written; kp's division loaded |
| c12 .. c25 | kp: 2*kp0*G_NOM/g, 14 quotient bits, one a cycle |
| c26 | kp written; ki's division loaded (c27 .. c44: 18 quotient bits) |
| c27 | P = Q + [V < 0 and remainder 0] -+ 512*(u_2 - u_A); bstep written |
| c28 | abs(sn1) |
| c29 .. c44 | 8192*abs(sn1)/Y, 16 quotient bits (the first flags 2^15 and above) |
| c45 | v = 256*u_A -+ round(Q/2) on the adder, held (16 bits, signed); ki written |
| c46 | u_lock = v -+ bstep or v on the adder, the band move from v and bstep (two 18-bit compares); u_lock and the lock band written; done is high after c46 |

With ntap_cal's SOLVE_CYCLES = 132, c0 is edge 203 and done is high for the cycle after edge 249; busy and
hold fall at edge 250: CAL is 250 cycles (1000 ns) with busy high (tb_gain_cal counts c0 .. c46 as
CALC_CYC = 47 after ntap_cal's SOLVE_CYCLES). ntap_cal's done holds until the next CAL's start; it may come at any edge after the adjacent ramp's last
reading (gain_cal has no arithmetic of its own before c0). With
err all divisions still run; kp, ki, bstep, u_lock and the lock band then take kp0, ki0, 0, 256*u0 and coarse0. kp0 is read at c11
(kp's numerator) and c26 (with err), ki0 at c26 and c45: each when its division runs. g and err are written
at c11, kp at c26, bstep at c27, ki at c45, u_lock and the lock band at c46; all hold until the next CAL writes them (err is
cleared at start). seq presets u0 again on done (preset wins over hold in pipra_core). start is taken only
when idle: a start while busy (done's cycle included) is ignored.

Datapath. ntap_cal's adder, free from its done (sum = A + B, B inverted with a carry in for subtraction, 39 bits
of its 40 read), and gain_cal's register v do Y, V's product, the two divisions by Y and the two final
additions; Y stays in ntap_cal's DEN register (sn0 is not needed after c0), U = dT_2*2^16 - ntap_f*dK_2
(abs(U) < 2^28) in the 29 bits of the adjacent ramp's dK_2 register and the quotient register (both free
from c4 to c9); a divider of 15 to 17 bits (by g) does
kp and ki; a constant divider (by 187, two bits a cycle) does g. The divisions by Y are restoring on
v*2^13 with the remainder in v[38:4]; a negative V (the sign of s_2 - s_A) divides with remainders in
[-Y, 0) (Y added, the step taken while the sum stays negative), so no absolute value is formed; a flag z
follows the division (this step's difference 0, or z held and a 0 shifted in) and gives the remainder's
zero for the rounding of P: floor(512*abs(X)/Y) = P, or ~P + z for P < 0, then halved and rounded. The
window is taken from g's quotient floor(Y/95744) and its remainder. Ranges (ntap_cal's sums): abs(sn) < 2^37,
abs(Y) < 2^38; without err abs(sn1) < 2^35, abs(V) < 2^36, Y <= 4*G_NOM*95744 (below 2^32 at G_NOM = 8192),
g <= 2*G_NOM.

Formats: u0 6 bits, rd_k 3 bits, rd_t 0 .. 16 (read as at most 16), ntap_f Q5.16, sn0/sn1 signed integers,
g and G_NOM Q2.14, kp0/kp Q4.8, ki0/ki Q0.16, bstep Q6.8, u_offset signed LSB.

G_NOM = 0.5 steps a cycle a LSB (a parameter of pipra_top; KP0 and KI0 reset to model/coeffs.py's design
at G_NOM, 83 and 688: the design bandwidth of 11.75 MHz, below the middle of the window because the transistor loop runs faster than the model, R-8). It is the geometric middle of the G that the reworked DCO gives over the corners and
ratios (about 0.36 at ss, N = 10, to 0.82 at ff, N = 14, in the blocks bench's fits), so that the window 0.5
to 2 of G_NOM holds all of them with about a third to spare on each side.

### Lock, tracking, errors

- lock_det: locked after 16 consecutive cycles with |e| <= 2 steps, a valid sector and the same fb sample
  (rd_elq) in every one of them. The divider runs in its normal mode (os = 0) from ACQUIRE on: at N*f_ref
  its fb edges stand still against the reference (they follow r0 edges, which the loop holds on the
  reference), so the sample never changes; at (N +- 1)*f_ref fb slips one DCO period a reference cycle and
  the sample changes within N cycles (DR-3). The one-shot (4N cycles) cannot tell N from N +- 1 at the
  sampler's whole-reference-period resolution (4/(N - 1) of a period), so the check uses the normal mode.
- lol: 4 cycles with |e| > ntap or an invalid sector, or 4 with the fine code at 0 or 63; sticky.
- band_track: while locked, the fine code above 59 steps coarse + 1 and adds -BSTEP to the integrator;
  below 4, coarse - 1 and +BSTEP, the band and the integrator at the same ckr edge; then waits 16 cycles
  before it may step again (and 16 after LOCKED is entered).
- seq: RESET (waits for the configuration transfer, S-3) -> BIAS (25 cycles, DCO off) -> BAND -> FINE -> CAL ->
  ACQUIRE (in CAL's lock band) -> LOCKED; the lock timer (held at its last count) ends ACQUIRE in ERROR(NO_LOCK) 480 cycles (1.92 us) after BIAS's entry
  (R-10: LOCKED inside 2 us of the reset's release; an auto-relock restarts it at 25 cycles). ERROR codes: 1 NO_REF (written by apb),
  2 NO_LOCK, 3 CAL (NTAP or G outside its window), 4 RANGE (FINE ended at 0 or 63), 5 LOL (loss of lock
  without auto-relock), 6 CFG (N outside 10..14 reached the ckr side). With auto-relock, lol restarts from
  BAND. ERROR holds until the loop reset (CTRL write, NO_REF's end, enable); in ERROR the DCO is stopped and
  the integrator held.
- Lock from reset: BIAS 25 + BAND 35 + FINE 42 + CAL 250 + ACQUIRE (at least 16 with the lock count) and the
  configuration transfer: about 370 to 470 reference cycles, 1.5 to 1.9 us (the blocks bench's `lock_us`).

## Register map (apb; 32-bit words, byte addresses, zero wait states: PREADY is always 1)

| addr | name | access | fields |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] enable, [4:1] N (10..14; reset 12), [5] auto_relock |
| 0x04 | KP0 | rw | [11:0] Kp at G_NOM, Q4.8 (reset 83) |
| 0x08 | KI0 | rw | [15:0] Ki at G_NOM, Q0.16 (reset 688) |
| 0x0C | STATUS | ro | [3:0] state, [4] locked, [5] lol, [10:8] error code, [16] cfg transfer pending |
| 0x10 | BAND | ro | [4:0] coarse code in use |
| 0x14 | FINE | ro | [5:0] fine code, [29:16] u, the code before the sigma-delta (Q6.8) |
| 0x18 | G | ro | [15:0] measured G, Q2.14 |
| 0x1C | NTAP | ro | [7:0] NTAP in use, Q5.3 (8.0 before CAL) |
| 0x20 | KP | ro | [11:0] calibrated Kp, Q4.8 |
| 0x24 | KI | ro | [15:0] calibrated Ki, Q0.16 |
| 0x28 | BSTEP | ro | [13:0] measured band step, LSB, Q6.8 |

State codes: 0 RESET, 1 BIAS, 2 BAND, 3 FINE, 4 CAL, 5 ACQUIRE, 6 LOCKED, 7 ERROR.

- PSLVERR: an address not in the map, a write to a read-only register, or CTRL written with N outside
  10..14 (the register keeps its value). Every other write is taken at once.
- A CTRL write restarts the loop (the loop reset pulses); KP0 and KI0 are transferred and take effect at
  the next CAL (a write during calibration is used by that calibration if it arrives before CAL's end).
- Configuration transfer (pclk to ckr): a toggle request and acknowledge; after every release of the loop
  reset the whole configuration (CTRL, KP0, KI0) is sent again and seq waits in RESET for it (S-3).
- Status (ckr to pclk): snapshots by the same handshake; with the reference away the last snapshot stays,
  and NO_REF overrides it in pclk. While NO_REF is set STATUS reads state 7 (ERROR), error 1 (NO_REF),
  locked 0, lol 0, whatever CTRL.enable; while the loop reset is asserted without NO_REF it reads state 0,
  error 0, locked 0.
- NO_REF wholly in pclk (DR-8): ref/8 (a ckr toggle divider outside the loop reset, reset by presetn only)
  synchronised into pclk; 64 pclk cycles without a change write ERROR/NO_REF (state 7, error 1, locked 0),
  cancel pending requests and assert the loop reset; when ref/8 changes again the loop reset is released
  (if enabled) and the configuration is sent again.
- With no reference only NO_REF can lower `en` (W-2). ref/8 toggles every 4 ckr edges, one at each falling
  reference edge, so its last change is 0 to 3 reference periods before the reference's last falling edge;
  a reference stopped high has its last edge up to 0.6 of a period (duty 40 %) after that fall. The change
  clears nr_cnt at the third pclk edge (two synchroniser flops, then the edge detector), 63 more edges count
  to 63, and the next sets NO_REF and lowers the loop reset, so `en` falls at the 67th pclk edge after the
  change, 66 to 67 pclk periods later (68 if the first flop resolves late). From the reference's last edge:
  66*10 - 3.6*4 = 645.6 ns to 68*10 = 680 ns, about 670 ns; the ring stops within 10 ns of `en` falling.
  The logic bench checks this window on the RTL, and the model rows (`noref_en_fall_ns`,
  `noref_pin_edges_after`) check it on the block models. Power-up without a reference: `en` never rises,
  NO_REF is set at the 64th pclk edge after presetn's release.

### apb (pclk)

- APB (AMBA 3): a write is taken at the access phase's pclk edge (psel & penable & pwrite). PRDATA is decoded
  from paddr alone, whether or not a read is in progress (the master takes it only in a read's access
  phase); an address not in the map reads 0. No transfer waits on ckr (DR-8).
- Loop reset: lrst_n = presetn & loop_run, loop_run a pclk register, low while CTRL.enable = 0 or NO_REF and
  for one pclk cycle after every accepted CTRL write; rst_n rises at the second ckr edge after lrst_n.
- Configuration (pclk to ckr): the pclk side copies {N, auto_relock, KP0, KI0} into cfg_hold and toggles
  creq; the ckr side sees the toggle through two flops, loads cfg_kp0 and cfg_ki0 from cfg_hold, sets
  cfg_valid and toggles cack, which returns through two pclk flops. A transfer is sent at the first pclk
  edge with loop_run after every release and after every KP0 or KI0 write (one more if a write comes while
  one is in flight); while loop_run is low the pclk flops of the handshake are cleared. cfg_n and cfg_ar
  are cfg_hold's N and auto_relock while cfg_valid is high, else 12 and 0: they change only with a CTRL
  write, which resets the ckr side (cfg_valid low) before cfg_hold takes the new value, so they need no
  ckr register. cfg_kp0 and cfg_ki0 reset to KP0's and KI0's reset values.
- Status (ckr to pclk): the same handshake, requested again by pclk as soon as each snapshot arrives (a
  round trip of about 2 ckr + 3 pclk cycles); the ckr side loads its hold register and toggles sack, the
  pclk side copies it at the edge that sees the toggle. While loop_run is low STATUS's state, error, locked
  and lol are cleared, so a read just after a CTRL write never shows the previous lock.
- STATUS[16] is set from a transfer's request until its acknowledge reaches pclk.
