* div_dr1: the divider in one-shot mode and the early/late sampler, clock held through a gap after sync
.include MODELS
.include CELLS
.param wire=1 rsrc=1k nsel=2 scale=1.09 hstep=2.5p gap=0 lvl=0
.param trel=0.3n t0={trel+gap}
.param tck={1/((10+nsel)*250meg*scale)}
.param tstop={t0+max(16.1n, (4*(10+nsel)+2)*tck)}
.param b0={nsel-2*floor(nsel/2)} b1={floor(nsel/2)-2*floor(nsel/4)} b2={floor(nsel/4)}
Vdd vdd 0 {vdd}
* source impedance: about an 8-fin clock driver's on-resistance
Vref refi 0 pulse(0 {vdd} {t0-7.5p} 15p 15p 1.985n 4n)
Rref refi ref {rsrc}
* the clock held at lvl from before the release until t0, its rising edges at t0 + k*tck
Vck cki 0 pulse({lvl*vdd} {(1-lvl)*vdd} {t0-7.5p+lvl*tck/2} 15p 15p {tck/2-15p} {tck})
Rck cki ck {rsrc}
Vsync sync 0 pwl(0 {vdd} {trel} {vdd} {trel+15p} 0)
Vos os 0 {vdd}
Vn0 n0 0 {b0*vdd}
Vn1 n1 0 {b1*vdd}
Vn2 n2 0 {b2*vdd}
Xdiv vdd 0 ck sync os n0 n1 n2 fb div
* fb read against its complement, as in the analog top
Nfbp fbb fb vdd vdd pmos_lvt nfin=1
Nfbn fbb fb 0 0 nmos_lvt nfin=1
Cwfb fbb 0 {0.15f*kc*wire}
Xel vdd 0 ref fb fbb elq elqb sampler
.tran {hstep} {tstop} 0 {hstep} uic
* the sampler's fourth reference edge after the restart, read 80 ps later
.meas tran q find v(elq) at={t0+16.08n}
.control
run
wrdata dr1.txt v(ck) v(fb)
echo done = 1
.endc
.end
