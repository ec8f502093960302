* PIPRA DCO noise sources at the cycle's bias points (blocks bench at ss: benches/noise_meas.py).
* Each noisy FinFET of one ring stage (the cell that drives r0, and the DCO's devices on r0) is copied
* here once, alone, with its four terminals held by voltage sources; the control block sets (alter) the
* sources to the voltages that the kick-free transient (decks/dco_isf.sp) had at each instant of the
* cycle in turn, the cycle frozen as DC operating points, and runs .noise there. The source on the drain
* (Vd_k) carries the device's channel noise current; a 1 V/A current-controlled source gives it as the
* output v(o_k), the device's own gate source as the input (@DEVICES@, @NOISE@: written by the script).
* Default sparse solver: KLU breaks .noise (known-here). Rchk is the check of the
* method: a 10 kOhm resistor read the same way must give 4kT/R at the corner's temperature.
.include MODELS
.param wire=@WIRE@
Vrc rc 0 0
Rchk rc 0 10k
Hchk ochk 0 Vrc 1
@DEVICES@
.control
@NOISE@
echo done = 1
.endc
.end
