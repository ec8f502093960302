* PIPRA search step: the analog top on transistors, one step of the real search_sar (benches/cosim/search_top.v).
* Run by benches/search_step.py, which sets the .param lines and builds search_top.so with the trial code.
.include MODELS
.include CELLS
.param wire=1 cdivin=0.12f
.param hstep=2.5p tstop=40n
.param vlo=0.3 vhi=0.4
.param rsrc=1k tref0=1n
Vdd vdd 0 {vdd}
* source impedance: about an 8-fin clock driver's on-resistance
Vref refi 0 pulse(0 {vdd} {tref0-7.5p} 15p 15p 1.985n 4n)
Rref refi ref {rsrc}
* on at vdd and cal at 0 as nets, not sources
Xtop vdd 0 ref vdd en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 n0 n1 n2 sync os 0 p0 p1 p2 p3 p4 p5 p6 p7
+ sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 elq ref2
+ pipra_analog
.model a2d adc_bridge(in_low={vlo} in_high={vhi} rise_delay=1e-12 fall_delay=1e-12)
Aa2d [ref2 elq] [d_ref2 d_elq] a2d
* d_cosim delays its outputs 1 ns unless told. 30 ps, a short clock-to-q: the shorter the logic's delay,
* the longer the one-shot waits from sync's release to the restart (R-6)
.model sar d_cosim simulation="./search_top.so" delay=30e-12
Asar [d_ref2 d_elq] [d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_en d_sync d_os d_n2 d_n1 d_n0
+ d_done d_kept] sar
.model d2a dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
Ad2a [d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_en d_sync d_os d_n2 d_n1 d_n0 d_done d_kept]
+ [c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 en sync os n2 n1 n0 done kept] d2a
* the bridges' outputs feed only gates: their branch currents (BSIM-CMG gate current) did not converge to
* the default 1 pA abstol at quiet instants (timestep too small at tt and ss); no current is measured here
.options abstol=1e-10
* trap from 0 V (uic), as the loop deck
.tran {hstep} {tstop} 0 {hstep} uic
.save v(ref) v(ref2) v(sync) v(en) v(xtop.r0) v(xtop.fb) v(elq) v(done) v(kept) v(xtop.xdiv.hb)
.control
run
wrdata step.txt v(ref) v(ref2) v(sync) v(en) v(xtop.r0) v(xtop.fb) v(elq) v(done) v(kept) v(xtop.xdiv.hb)
rusage time
echo done = 1
.endc
.end
