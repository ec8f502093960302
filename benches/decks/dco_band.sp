* PIPRA DCO band deck (blocks and wire2 benches; the loop bench's preset): the bias and the DCO on
* transistors, every ring node loaded as in the analog top (analog/top.sp): a tapbuf, its 3 fF pin and the
* refbuf replica behind it, and the divider's clock-input capacitance (cdivin, the dummy of top.sp; the
* divider itself is measured apart). One coarse band cc; the fine code steps through fs0..fs4, each held
* for tseg (the first one twarm longer: the ring's start-up); en rises at ten. With all five codes equal it
* is the restart deck: the latency from en to the first ring edge and the chains' phase after it.
* The script sets every .param below (benches/blocks.py): the maximum step at about 50 steps a cycle of
* the band's own fastest code (200 for the reference points and the restart), tseg from the band's
* slowest period. To run it by hand, point the two .include lines at a corner's header (models, .temp,
* vdd, kr, kc) and at the cells with analog/dco.sp, and run `ngspice -b dco_band.sp`: ring.txt holds r0,
* r4 and en against time.
.include MODELS
.include CELLS
.param wire=1 cdivin=0.12f
.param cc=16 fs0=0 fs1=16 fs2=32 fs3=48 fs4=63
.param ten=0.1n twarm=1n tseg=2.4n tstop=13.1n step=2p
* bit i of code x, and the start of fine segment s (s >= 1)
.func bit(x, i) {floor(x / pwr(2, i)) - 2 * floor(x / pwr(2, i + 1))}
.func tsg(s) {ten + twarm + s * tseg}
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Ven en 0 PWL(0 0 {ten} 0 {ten + 10p} {vdd})
Vc0 c0 0 {vdd * bit(cc, 0)}
Vc1 c1 0 {vdd * bit(cc, 1)}
Vc2 c2 0 {vdd * bit(cc, 2)}
Vc3 c3 0 {vdd * bit(cc, 3)}
Vc4 c4 0 {vdd * bit(cc, 4)}
* fine bits: each switches 10 ps after its segment's start
Vf0 f0 0 PWL(0 {vdd * bit(fs0, 0)} {tsg(1)} {vdd * bit(fs0, 0)} {tsg(1) + 10p} {vdd * bit(fs1, 0)} {tsg(2)} {vdd * bit(fs1, 0)} {tsg(2) + 10p} {vdd * bit(fs2, 0)} {tsg(3)} {vdd * bit(fs2, 0)} {tsg(3) + 10p} {vdd * bit(fs3, 0)} {tsg(4)} {vdd * bit(fs3, 0)} {tsg(4) + 10p} {vdd * bit(fs4, 0)})
Vf1 f1 0 PWL(0 {vdd * bit(fs0, 1)} {tsg(1)} {vdd * bit(fs0, 1)} {tsg(1) + 10p} {vdd * bit(fs1, 1)} {tsg(2)} {vdd * bit(fs1, 1)} {tsg(2) + 10p} {vdd * bit(fs2, 1)} {tsg(3)} {vdd * bit(fs2, 1)} {tsg(3) + 10p} {vdd * bit(fs3, 1)} {tsg(4)} {vdd * bit(fs3, 1)} {tsg(4) + 10p} {vdd * bit(fs4, 1)})
Vf2 f2 0 PWL(0 {vdd * bit(fs0, 2)} {tsg(1)} {vdd * bit(fs0, 2)} {tsg(1) + 10p} {vdd * bit(fs1, 2)} {tsg(2)} {vdd * bit(fs1, 2)} {tsg(2) + 10p} {vdd * bit(fs2, 2)} {tsg(3)} {vdd * bit(fs2, 2)} {tsg(3) + 10p} {vdd * bit(fs3, 2)} {tsg(4)} {vdd * bit(fs3, 2)} {tsg(4) + 10p} {vdd * bit(fs4, 2)})
Vf3 f3 0 PWL(0 {vdd * bit(fs0, 3)} {tsg(1)} {vdd * bit(fs0, 3)} {tsg(1) + 10p} {vdd * bit(fs1, 3)} {tsg(2)} {vdd * bit(fs1, 3)} {tsg(2) + 10p} {vdd * bit(fs2, 3)} {tsg(3)} {vdd * bit(fs2, 3)} {tsg(3) + 10p} {vdd * bit(fs3, 3)} {tsg(4)} {vdd * bit(fs3, 3)} {tsg(4) + 10p} {vdd * bit(fs4, 3)})
Vf4 f4 0 PWL(0 {vdd * bit(fs0, 4)} {tsg(1)} {vdd * bit(fs0, 4)} {tsg(1) + 10p} {vdd * bit(fs1, 4)} {tsg(2)} {vdd * bit(fs1, 4)} {tsg(2) + 10p} {vdd * bit(fs2, 4)} {tsg(3)} {vdd * bit(fs2, 4)} {tsg(3) + 10p} {vdd * bit(fs3, 4)} {tsg(4)} {vdd * bit(fs3, 4)} {tsg(4) + 10p} {vdd * bit(fs4, 4)})
Vf5 f5 0 PWL(0 {vdd * bit(fs0, 5)} {tsg(1)} {vdd * bit(fs0, 5)} {tsg(1) + 10p} {vdd * bit(fs1, 5)} {tsg(2)} {vdd * bit(fs1, 5)} {tsg(2) + 10p} {vdd * bit(fs2, 5)} {tsg(3)} {vdd * bit(fs2, 5)} {tsg(3) + 10p} {vdd * bit(fs3, 5)} {tsg(4)} {vdd * bit(fs3, 5)} {tsg(4) + 10p} {vdd * bit(fs4, 5)})
Xbias vdd 0 on vbn vbp bias
Xdco vdd 0 en vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7 dco
* ring loads, node k: tapbuf, 3 fF pin, refbuf replica, divider clock input or its dummy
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
wrdata ring.txt v(r0) v(r4) v(en)
echo done = 1
.endc
.end
