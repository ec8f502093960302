* PIPRA spacing deck (benches/spacing.py, benches/spacing_rank.py): the bias, the DCO and the eight tapbufs on
* transistors at one static band and fine code, every ring node and tap pin loaded as in the DCO band deck
* (decks/dco_band.sp): a tapbuf, its 3 fF pin and the refbuf replica behind it, and the divider's clock-input
* capacitance (cdivin) on every ring node. en rises at ten; pins.txt holds the eight tap pins p0..p7, whose
* rising edges (p0 first, p1 T/8 later, ...) give the adjacent-phase spacing.
* This deck is hierarchical and runs as it is (the band search and the nominal cross-check). For mismatch
* the bench flattens it (every FinFET of bias, dco, dcell, dload, tapbuf and refbuf on a line of its own,
* read from the cells at run time) and gives each FinFET its own delvtrand (BSIM-CMG's threshold offset).
* The script sets every .param below. To run it by hand, point the two .include lines at a corner's header
* (models, .temp, vdd, kr, kc) and at the cells with analog/dco.sp, and run `ngspice -b spacing.sp`.
.include MODELS
.include CELLS
.param wire=1 cdivin=0.12f
.param cc=16 fc=32
.param ten=0.1n tstop=4.5n step=2.5p
* bit i of code x
.func bit(x, i) {floor(x / pwr(2, i)) - 2 * floor(x / pwr(2, i + 1))}
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Ven en 0 PWL(0 0 {ten} 0 {ten + 10p} {vdd})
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
Xbias vdd 0 on vbn vbp bias
Xdco vdd 0 en vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7 dco
* ring loads, node k: tapbuf, 3 fF pin, refbuf replica, the divider's clock-input dummy
Xtb0 vdd 0 r0 p0 tapbuf
Xtb1 vdd 0 r1 p1 tapbuf
Xtb2 vdd 0 r2 p2 tapbuf
Xtb3 vdd 0 r3 p3 tapbuf
Xtb4 vdd 0 r4 p4 tapbuf
Xtb5 vdd 0 r5 p5 tapbuf
Xtb6 vdd 0 r6 p6 tapbuf
Xtb7 vdd 0 r7 p7 tapbuf
Cpin0 p0 0 {3f*kc}
Cpin1 p1 0 {3f*kc}
Cpin2 p2 0 {3f*kc}
Cpin3 p3 0 {3f*kc}
Cpin4 p4 0 {3f*kc}
Cpin5 p5 0 {3f*kc}
Cpin6 p6 0 {3f*kc}
Cpin7 p7 0 {3f*kc}
Xrp0 vdd 0 p0 q0 refbuf
Xrp1 vdd 0 p1 q1 refbuf
Xrp2 vdd 0 p2 q2 refbuf
Xrp3 vdd 0 p3 q3 refbuf
Xrp4 vdd 0 p4 q4 refbuf
Xrp5 vdd 0 p5 q5 refbuf
Xrp6 vdd 0 p6 q6 refbuf
Xrp7 vdd 0 p7 q7 refbuf
Cdm0 r0 0 {cdivin*kc}
Cdm1 r1 0 {cdivin*kc}
Cdm2 r2 0 {cdivin*kc}
Cdm3 r3 0 {cdivin*kc}
Cdm4 r4 0 {cdivin*kc}
Cdm5 r5 0 {cdivin*kc}
Cdm6 r6 0 {cdivin*kc}
Cdm7 r7 0 {cdivin*kc}
* the held state (en low: a0 high, b0 low) as the operating point's start, and a 1 GOhm shunt on every
* node: the switched-capacitor plates and the held latch have no DC path otherwise
.options rshunt=1e9
.nodeset v(r0)={vdd} v(r5)=0 v(r2)={vdd} v(r7)=0 v(r4)=0 v(r1)={vdd} v(r6)=0 v(r3)={vdd}
.tran {step} {tstop} 0 {step}
.control
run
let npts = length(time)
echo tran_points = $&npts
wrdata pins.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
echo done = 1
.endc
.end
