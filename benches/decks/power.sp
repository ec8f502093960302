* PIPRA power deck: the analog top with static codes and the reference at 250 MHz, N = 10 + nsel; power_mw
* is the supply's mean over one reference period [tfrom, tto] after the ring and the bias settle.
.include MODELS
.include CELLS
.param wire=1 cdivin=0.12f
.param cc=16 fc=32 nsel=2 tfrom=3n tto=7n tstop=7.1n step=1p
* source impedance: about an 8-fin clock driver's on-resistance
.param rsrc=1k
.csparam tfrom={tfrom}
.csparam tto={tto}
.csparam vsup={vdd}
.func bit(x, i) {floor(x / pwr(2, i)) - 2 * floor(x / pwr(2, i + 1))}
Vdd vdd 0 {vdd}
Vref refi 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref refi ref {rsrc}
Von on 0 {vdd}
Ven en 0 {vdd}
Vc0 c0 0 {vdd * bit(cc, 0)}
Vc1 c1 0 {vdd * bit(cc, 1)}
Vc2 c2 0 {vdd * bit(cc, 2)}
Vc3 c3 0 {vdd * bit(cc, 3)}
Vc4 c4 0 {vdd * bit(cc, 4)}
Vf0 f0 0 {vdd * bit(fc, 0)}
Vf1 f1 0 {vdd * bit(fc, 1)}
Vf2 f2 0 {vdd * bit(fc, 2)}
Vf3 f3 0 {vdd * bit(fc, 3)}
Vf4 f4 0 {vdd * bit(fc, 4)}
Vf5 f5 0 {vdd * bit(fc, 5)}
Vn0 n0 0 {vdd * bit(nsel, 0)}
Vn1 n1 0 {vdd * bit(nsel, 1)}
Vn2 n2 0 {vdd * bit(nsel, 2)}
Vsync sync 0 0
Vos os 0 0
Vcal cal 0 0
Xtop vdd 0 ref on en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 n0 n1 n2 sync os cal p0 p1 p2 p3 p4 p5 p6 p7
+ sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 elq ref2
+ pipra_analog
.tran {step} {tstop} 0 {step} uic
.control
run
meas tran iavg avg i(Vdd) from=$&tfrom to=$&tto
let pw = -iavg * vsup * 1e3
echo power_mw = $&pw
let npts = length(time)
echo tran_points = $&npts
wrdata ring.txt v(p0)
.endc
.end
