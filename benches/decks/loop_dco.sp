* PIPRA loop bench, presets: the DCO with every load it has in the loop (tap buffers, 3 fF pins, refbuf
* replicas, the divider's clock input as its capacitance on every ring node) and the bias, at static
* coarse and fine codes, at the loop's own maximum step hstep, so that the step's own period error is in
* the preset. Run by benches/loop.py, which sets the .param lines; by hand, set them and run ngspice -b.
* The period is measured over r0's rising edges from tmeas to tstop (after the start at 0.3 ns).
.include MODELS
.include CELLS
.param wire=1 cdivin=0.12f
.param hstep=2.5p tmeas=1.5n tstop=4.5n
.param cc=16 ff=32
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Ven en 0 PWL(0 0 0.3n 0 0.31n {vdd})
* static codes: bit k of cc (coarse) and ff (fine), 1 = vdd
Vc0 c0 0 {vdd*(floor(cc/1)-2*floor(cc/2))}
Vc1 c1 0 {vdd*(floor(cc/2)-2*floor(cc/4))}
Vc2 c2 0 {vdd*(floor(cc/4)-2*floor(cc/8))}
Vc3 c3 0 {vdd*(floor(cc/8)-2*floor(cc/16))}
Vc4 c4 0 {vdd*(floor(cc/16)-2*floor(cc/32))}
Vf0 f0 0 {vdd*(floor(ff/1)-2*floor(ff/2))}
Vf1 f1 0 {vdd*(floor(ff/2)-2*floor(ff/4))}
Vf2 f2 0 {vdd*(floor(ff/4)-2*floor(ff/8))}
Vf3 f3 0 {vdd*(floor(ff/8)-2*floor(ff/16))}
Vf4 f4 0 {vdd*(floor(ff/16)-2*floor(ff/32))}
Vf5 f5 0 {vdd*(floor(ff/32)-2*floor(ff/64))}
Xbias vdd 0 on vbn vbp bias
Xdco vdd 0 en vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7 dco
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
.tran {hstep} {tstop} 0 {hstep}
.csparam tmeas={tmeas}
.control
run
let hv = v(vdd)[0]/2
meas tran t1 when v(r0)=$&hv rise=1 td=$&tmeas
meas tran t2 when v(r0)=$&hv rise=2 td=$&tmeas
meas tran tn when v(r0)=$&hv rise=last
let nper = floor((tn - t1) / (t2 - t1) + 0.5)
let fghz = 1e-9 * nper / (tn - t1)
echo f_ghz = $&fghz
echo done = 1
.endc
.end
