* PIPRA review bench DR-5 / DR-6: phase selector and TDC on transistors behind an ideal eight-phase source.
.include MODELS
.include CELLS
.param wire=1
.param tp=333.333p ph0=-30p dph=6p ncyc=10 tstop=45.1n tstep=3p
Vdd vdd 0 {vdd}
Vcal cal 0 0
* source impedance: about an 8-fin clock driver's on-resistance
.param rsrc=1k
* reference: period 4 ns + dph, its phase against r0 walking by dph a cycle
Vref refi 0 PULSE(0 {vdd} {1n-7.5p+ph0} 15p 15p {2n-15p} {4n+dph})
Rref refi ref {rsrc}
* time points every half step for 12 steps from each reference edge, where the samplers decide: a whole
* step there can jump the tail's discharge in a sampler deciding near balance, which stalls the solver
* at ff; each pulse gives four breakpoints
.param hw={tstep/2}
Vbk0 bk0 0 PULSE(0 1 {1n-7.5p+ph0+0*hw} {hw} {hw} {hw} {4n+dph})
Rbk0 bk0 0 1k
Vbk1 bk1 0 PULSE(0 1 {1n-7.5p+ph0+4*hw} {hw} {hw} {hw} {4n+dph})
Rbk1 bk1 0 1k
Vbk2 bk2 0 PULSE(0 1 {1n-7.5p+ph0+8*hw} {hw} {hw} {hw} {4n+dph})
Rbk2 bk2 0 1k
Vbk3 bk3 0 PULSE(0 1 {1n-7.5p+ph0+12*hw} {hw} {hw} {hw} {4n+dph})
Rbk3 bk3 0 1k
Vbk4 bk4 0 PULSE(0 1 {1n-7.5p+ph0+16*hw} {hw} {hw} {hw} {4n+dph})
Rbk4 bk4 0 1k
Vbk5 bk5 0 PULSE(0 1 {1n-7.5p+ph0+20*hw} {hw} {hw} {hw} {4n+dph})
Rbk5 bk5 0 1k
* ideal eight-phase ring nodes: r_k rises k*tp/8 after r0
Vr0 r0i 0 PULSE(0 {vdd} {1n-2*tp+0*tp/8-7.5p} 15p 15p {tp/2-15p} {tp})
Vr1 r1i 0 PULSE(0 {vdd} {1n-2*tp+1*tp/8-7.5p} 15p 15p {tp/2-15p} {tp})
Vr2 r2i 0 PULSE(0 {vdd} {1n-2*tp+2*tp/8-7.5p} 15p 15p {tp/2-15p} {tp})
Vr3 r3i 0 PULSE(0 {vdd} {1n-2*tp+3*tp/8-7.5p} 15p 15p {tp/2-15p} {tp})
Vr4 r4i 0 PULSE(0 {vdd} {1n-2*tp+4*tp/8-7.5p} 15p 15p {tp/2-15p} {tp})
Vr5 r5i 0 PULSE(0 {vdd} {1n-2*tp+5*tp/8-7.5p} 15p 15p {tp/2-15p} {tp})
Vr6 r6i 0 PULSE(0 {vdd} {1n-2*tp+6*tp/8-7.5p} 15p 15p {tp/2-15p} {tp})
Vr7 r7i 0 PULSE(0 {vdd} {1n-2*tp+7*tp/8-7.5p} 15p 15p {tp/2-15p} {tp})
Rr0 r0i r0 {rsrc}
Rr1 r1i r1 {rsrc}
Rr2 r2i r2 {rsrc}
Rr3 r3i r3 {rsrc}
Rr4 r4i r4 {rsrc}
Rr5 r5i r5 {rsrc}
Rr6 r6i r6 {rsrc}
Rr7 r7i r7 {rsrc}
Xtb0 vdd 0 r0 p0 tapbuf
Xtb1 vdd 0 r1 p1 tapbuf
Xtb2 vdd 0 r2 p2 tapbuf
Xtb3 vdd 0 r3 p3 tapbuf
Xtb4 vdd 0 r4 p4 tapbuf
Xtb5 vdd 0 r5 p5 tapbuf
Xtb6 vdd 0 r6 p6 tapbuf
Xtb7 vdd 0 r7 p7 tapbuf
Cp0 p0 0 {3f*kc}
Cp1 p1 0 {3f*kc}
Cp2 p2 0 {3f*kc}
Cp3 p3 0 {3f*kc}
Cp4 p4 0 {3f*kc}
Cp5 p5 0 {3f*kc}
Cp6 p6 0 {3f*kc}
Cp7 p7 0 {3f*kc}
Xrp0 vdd 0 p0 q0 refbuf
Xrp1 vdd 0 p1 q1 refbuf
Xrp2 vdd 0 p2 q2 refbuf
Xrp3 vdd 0 p3 q3 refbuf
Xrp4 vdd 0 p4 q4 refbuf
Xrp5 vdd 0 p5 q5 refbuf
Xrp6 vdd 0 p6 q6 refbuf
Xrp7 vdd 0 p7 q7 refbuf
Xrb  vdd 0 ref ref_s refbuf
Xrb2a vdd 0 ref ref2m refbuf
Xrb2b vdd 0 ref2m ref2 refbuf
Xrbc vdd 0 ref refc refbuf
* refbuf2's loads at the top: two sampler clock inputs (16-fin tails) and 1 fF of wire to the divider
* sync and the logic
Nel 0 ref2 0 0 nmos_lvt nfin=16
Nen 0 ref2 0 0 nmos_lvt nfin=16
Cr2 ref2 0 {1f*kc}
Xps vdd 0 ref_s refc q0 q1 q2 q3 q4 q5 q6 q7 cal sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 start stop phsel
Xtdc vdd 0 start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tdc
.tran {tstep} {tstop} 0 {tstep} uic
.control
run
wrdata dr5.txt v(sec0) v(sec1) v(sec2) v(sec3) v(sec4) v(sec5) v(sec6) v(sec7) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(ref) v(p0) v(start) v(stop) v(ref2)
echo done = 1
.endc
.end
