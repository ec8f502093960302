* PIPRA DCO transient with seeded noise: the tail noise_tran.py appends to dco_band.sp's circuit
* th, the ring's phase: the angle of the taps' first spatial harmonic (@ZX@, @ZY@ from the measured delays)
* one B source a noisy FinFET, drain to source, off until en rises: a DC current into the held ring's
* floating gate nodes stops the operating point
* gn(k, s): a sine hash of the time point's index and the seed, uniform with unit variance; trrandom and
* PWL sources set a breakpoint at every value, which cuts each step to a tenth, and a B source sets none
.func fr(x) {x - floor(x)}
.func gn(k, s) {3.4641016151377544*(fr(137482917.31*sin(12.9898*k + s)) - 0.5)}
Bzx zx 0 V = @ZX@
Bzy zy 0 V = @ZY@
* th = atan2(zy, zx), which ngspice's B sources lack
Bth th 0 V = v(zx) >= 0 ? atan(v(zy)/max(v(zx), 1e-9)) : (v(zy) >= 0 ? atan(v(zy)/min(v(zx), -1e-9)) + 3.141592653589793 : atan(v(zy)/min(v(zx), -1e-9)) - 3.141592653589793)
@NOISE@
* source check: one more source alone into 1 pF, its charge a random walk of S_CHK tau / 2
@CHECK@
Cchk nchk 0 1p
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
set filetype=binary
run
let npts = length(time)
echo tran_points = $&npts
write trnoise.raw v(r0) v(r4) v(th) v(nchk)
echo done = 1
.endc
.end
