* PIPRA stop deck: the analog top on transistors without the logic, its reference stopped (R-7, W-2)
* codes, n, sync, os, cal and en from ideal sources; the reference one cycle, then absent, then back.
* from 0 V, the ring held while the bias settles; en rises at ten1 and the ring starts on the reference
* edge at tr1; the reference falls at tr1 + 2 ns and stops; en falls at tenf, rises again at tenr with no
* reference; the reference returns with a rising edge at tr2. Run by benches/stop.py, which sets every
* .param below and counts the pin edges in pins.txt.
.include MODELS
.include CELLS
.param wire=1 cdivin=0.12f
.param cc=0 fc=11
.param ten1=4.5n tr1=5n tenf=9n tenr=21n tr2=22n
.param hstep=2.5p tstop=24n
.param rsrc=1k
* bit i of code x
.func bit(x, i) {floor(x / pwr(2, i)) - 2 * floor(x / pwr(2, i + 1))}
Vdd vdd 0 {vdd}
* source impedance: about an 8-fin clock driver's on-resistance
Vref refi 0 PWL(0 0 {tr1 - 7.5p} 0 {tr1 + 7.5p} {vdd} {tr1 + 2n - 7.5p} {vdd} {tr1 + 2n + 7.5p} 0
+ {tr2 - 7.5p} 0 {tr2 + 7.5p} {vdd} {tr2 + 2n - 7.5p} {vdd} {tr2 + 2n + 7.5p} 0)
Rref refi ref {rsrc}
* data inputs, ideal, each through 1 Ohm: a source that drives only gates left its branch current (gate
* leakage) to the solver's current test, which stalled it (timestep too small on vos#branch, at tt and ss)
Von oni 0 {vdd}
Ron oni on 1
Ven eni 0 PWL(0 0 {ten1} 0 {ten1 + 10p} {vdd} {tenf} {vdd} {tenf + 10p} 0 {tenr} 0 {tenr + 10p} {vdd})
Ren eni en 1
Vc0 c0i 0 {vdd * bit(cc, 0)}
Rc0 c0i c0 1
Vc1 c1i 0 {vdd * bit(cc, 1)}
Rc1 c1i c1 1
Vc2 c2i 0 {vdd * bit(cc, 2)}
Rc2 c2i c2 1
Vc3 c3i 0 {vdd * bit(cc, 3)}
Rc3 c3i c3 1
Vc4 c4i 0 {vdd * bit(cc, 4)}
Rc4 c4i c4 1
Vf0 f0i 0 {vdd * bit(fc, 0)}
Rf0 f0i f0 1
Vf1 f1i 0 {vdd * bit(fc, 1)}
Rf1 f1i f1 1
Vf2 f2i 0 {vdd * bit(fc, 2)}
Rf2 f2i f2 1
Vf3 f3i 0 {vdd * bit(fc, 3)}
Rf3 f3i f3 1
Vf4 f4i 0 {vdd * bit(fc, 4)}
Rf4 f4i f4 1
Vf5 f5i 0 {vdd * bit(fc, 5)}
Rf5 f5i f5 1
* N = 12, the divider in its normal mode (sync and os low, as the logic holds them from CAL on), phase
* selector in its detector mode
Vn0 n0i 0 0
Rn0 n0i n0 1
Vn1 n1i 0 {vdd}
Rn1 n1i n1 1
Vn2 n2i 0 0
Rn2 n2i n2 1
Vsync synci 0 0
Rsync synci sync 1
Vos osi 0 0
Ros osi os 1
Vcal cali 0 0
Rcal cali cal 1
Xtop vdd 0 ref on en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 n0 n1 n2 sync os cal p0 p1 p2 p3 p4 p5 p6 p7
+ sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 elq ref2
+ pipra_analog
* trap from 0 V (uic), as the loop deck: the top's operating point fails at ff; the bias settles in
* about 2 ns with the ring held
.tran {hstep} {tstop} 0 {hstep} uic
.save v(ref) v(en) v(ref2) v(xtop.enr) v(elq) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.control
run
let npts = length(time)
echo tran_points = $&npts
wrdata pins.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
wrdata ctl.txt v(ref2) v(xtop.enr) v(en) v(elq)
rusage time
echo done = 1
.endc
.end
