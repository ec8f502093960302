* div_dr1 (DR-1): the divider in one-shot mode (os = 1) and the early/late sampler, at N = 10 + nsel.
* From a uic start (every node at 0 V) sync is high until the reference edge at trel; there sync falls
* and an ideal DCO clock at scale * N * 250 MHz starts with a rising edge. The divider counts 4N clock
* cycles and then holds fb high; the sampler (single-ended: db at vdd) takes fb at the 4th reference
* edge after trel, trel + 16 ns; q is read 80 ps later, at 16.38 ns (trel = 0.3 ns).
* benches/div_meas.py (dr1) wants q = 1 for a fast clock and 0 for a slow one; it sets the .param lines.
.include MODELS
.include CELLS
.param wire=1 nsel=2 scale=1.09 hstep=3p
.param trel=0.3n
.param tck={1/((10+nsel)*250meg*scale)}
.param b0={nsel-2*floor(nsel/2)} b1={floor(nsel/2)-2*floor(nsel/4)} b2={floor(nsel/4)}
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} {trel} 15p 15p 1.985n 4n)
Vsync sync 0 pwl(0 {vdd} {trel} {vdd} {trel+15p} 0)
Vos os 0 {vdd}
Vn0 n0 0 {b0*vdd}
Vn1 n1 0 {b1*vdd}
Vn2 n2 0 {b2*vdd}
Vck ck 0 pulse(0 {vdd} {trel} 15p 15p {0.5*tck-15p} {tck})
Xdiv vdd 0 ck sync os n0 n1 n2 fb div
Xel vdd 0 ref fb vdd elq elqb sampler
.tran {hstep} {trel+16.1n} 0 {hstep} uic
.control
run
let ts = 16.38n
meas tran q find v(elq) at=$&ts
wrdata dr1.txt v(ck) v(fb) v(elq)
echo done = 1
.endc
.end
