* PIPRA DCO impulse-sensitivity deck (blocks bench at ss: the noise budget, benches/noise_meas.py).
* The circuit is decks/dco_band.sp's exactly (bias, DCO, and on every ring node its tapbuf, 3 fF pin,
* refbuf replica and divider-input dummy), written by blocks.band_text with one static band and fine code,
* up to its .tran line; the only change there is a 0 V source in the DCO's supply (Vmdco) for the ring's
* own power. This file is the tail that noise_meas.py appends to it:
*   - one behavioural current source a kicked node (@KICKS@): a sum of Gaussian charge pulses, each of
*     charge q_j (C) centred at t_j with width sig. A B source sets no breakpoint, so at the fixed step
*     (trap; ngspice's chgtol never acts on these nodes, known-here) the kick-free run (qs = 0) and the
*     kicked run (qs = 1) take the same time points until the first kick: each kick's phase shift is
*     read as the difference of the two runs' r0/r4 crossings.
*   - the step (@STEP@, 200 steps a cycle of the measured period) and the stop (@TSTOP@).
*   - wrdata of the ring nodes, the kicked cell's internal nodes, the bias lines and the DCO's supply
*     current (@VECTORS@), for the kick phases, the cycle's bias points and the power.
.param qs=@QS@
@KICKS@
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
run
let npts = length(time)
echo tran_points = $&npts
wrdata isf.txt @VECTORS@
echo done = 1
.endc
.end
