* PIPRA loop bench: the whole analog top on transistors with the real RTL through d_cosim, N = 12, 3.0 GHz
* (benches/loop.py sets the .param lines, writes the reference's line and builds loop_top.so).
.include MODELS
.include CELLS
.param wire=1 cdivin=0.12f
.param hstep=2.5p tstop=280n
.param vlo=0.3 vhi=0.4
* source impedance: about an 8-fin clock driver's on-resistance
.param rsrc=1k
Vdd vdd 0 {vdd}
* the reference (250 MHz, 20 ps edges) through rsrc to its pin, and breakpoints where the samplers decide:
* written by the script
REFERENCE
* the bias enable through rsrc too: driven ideally, its branch current stalled the solver at a reference
* edge at ss (timestep too small on von#branch; 1 Ohm did not help)
Von oni 0 {vdd}
Ron oni on {rsrc}
Xtop vdd 0 ref on en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 n0 n1 n2 sync os cal p0 p1 p2 p3 p4 p5 p6 p7
+ sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 elq ref2
+ pipra_analog
* analog to logic: thresholds about vdd/2, 1 ps of bridge delay
.model a2d adc_bridge(in_low={vlo} in_high={vhi} rise_delay=1e-12 fall_delay=1e-12)
Aa2d [ref2 sec7 sec6 sec5 sec4 sec3 sec2 sec1 sec0 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 elq]
+ [d_ref2 d_sec7 d_sec6 d_sec5 d_sec4 d_sec3 d_sec2 d_sec1 d_sec0 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9
+ d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_elq] a2d
* the logic: pipra_core inside the wrapper benches/cosim/loop_top.v, one input and one output vector
* d_cosim delays its outputs 1 ns unless told: 30 ps, a register's clock-to-q, so that the codes change
* when the logic's registers do (model/coeffs.py and the model take them at the ckr edge)
.model core d_cosim simulation="./loop_top.so" delay=30e-12
Acore [d_ref2 d_sec7 d_sec6 d_sec5 d_sec4 d_sec3 d_sec2 d_sec1 d_sec0 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9
+ d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_elq]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_en d_sync d_os d_cal d_n2 d_n1 d_n0 d_locked d_lol] core
* logic to analog: the code and control registers' outputs, 10 ps edges, each through rsrc (a register's
* output driver); driven ideally, a code line's branch current stalled the ss start at the DCO's first edge
.model d2a dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
Ad2a [d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_en d_sync d_os d_cal d_n2 d_n1 d_n0 d_locked d_lol]
+ [c4i c3i c2i c1i c0i f5i f4i f3i f2i f1i f0i eni synci osi cali n2i n1i n0i locked lol] d2a
Rc4 c4i c4 {rsrc}
Rc3 c3i c3 {rsrc}
Rc2 c2i c2 {rsrc}
Rc1 c1i c1 {rsrc}
Rc0 c0i c0 {rsrc}
Rf5 f5i f5 {rsrc}
Rf4 f4i f4 {rsrc}
Rf3 f3i f3 {rsrc}
Rf2 f2i f2 {rsrc}
Rf1 f1i f1 {rsrc}
Rf0 f0i f0 {rsrc}
Ren eni en {rsrc}
Rsy synci sync {rsrc}
Ros osi os {rsrc}
Rca cali cal {rsrc}
Rn2 n2i n2 {rsrc}
Rn1 n1i n1 {rsrc}
Rn0 n0i n0 {rsrc}
* trap, the maximum step hstep (the loop's step at this corner), from 0 V (uic): the circuit powers up
.tran {hstep} {tstop} 0 {hstep} uic
.save v(ref) v(p0) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5)
.control
run
wrdata loop.txt v(ref) v(p0) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5)
rusage time
echo done = 1
.endc
.end
