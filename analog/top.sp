* pipra_analog: every analog block of the loop, wired as the architecture's block diagram (a parent,
* included by the decks). 663 FinFETs: the pins and the count by block are in docs/datasheet.md.
.subckt pipra_analog vdd vss ref on en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 n0 n1 n2 sync os cal
+ p0 p1 p2 p3 p4 p5 p6 p7 sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 elq ref2

* bias and the ring
Xbias vdd vss on vbn vbp bias
Xdco  vdd vss enr vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7 dco

* taps: every ring node drives one tapbuf; r0 also clocks the divider, r1..r7 carry a dummy of that input
* (an ideal capacitor equal to the divider's clock-input capacitance, cdivin, set by the bench deck: about
* 0.12 fF, its charge per edge over vdd measured at tt; 0.105 at ss and 0.14 at ff)
Xtb0 vdd vss r0 p0 tapbuf
Xtb1 vdd vss r1 p1 tapbuf
Xtb2 vdd vss r2 p2 tapbuf
Xtb3 vdd vss r3 p3 tapbuf
Xtb4 vdd vss r4 p4 tapbuf
Xtb5 vdd vss r5 p5 tapbuf
Xtb6 vdd vss r6 p6 tapbuf
Xtb7 vdd vss r7 p7 tapbuf
Cdm1 r1 vss {cdivin*kc}
Cdm2 r2 vss {cdivin*kc}
Cdm3 r3 vss {cdivin*kc}
Cdm4 r4 vss {cdivin*kc}
Cdm5 r5 vss {cdivin*kc}
Cdm6 r6 vss {cdivin*kc}
Cdm7 r7 vss {cdivin*kc}

* each tap pin: 3 fF of interpolator and wire (the later per-lane interpolator), then a refbuf replica so
* that the detector sees the taps pin-referred, buffered exactly like the reference (refbuf inverts: phsel
* takes the inverted reference and taps, q_j = NOT p_j)
Cpin0 p0 vss {3f*kc}
Cpin1 p1 vss {3f*kc}
Cpin2 p2 vss {3f*kc}
Cpin3 p3 vss {3f*kc}
Cpin4 p4 vss {3f*kc}
Cpin5 p5 vss {3f*kc}
Cpin6 p6 vss {3f*kc}
Cpin7 p7 vss {3f*kc}
Xrp0 vdd vss p0 q0 refbuf
Xrp1 vdd vss p1 q1 refbuf
Xrp2 vdd vss p2 q2 refbuf
Xrp3 vdd vss p3 q3 refbuf
Xrp4 vdd vss p4 q4 refbuf
Xrp5 vdd vss p5 q5 refbuf
Xrp6 vdd vss p6 q6 refbuf
Xrp7 vdd vss p7 q7 refbuf

* the reference: refbuf feeds only the detector (loaded like each replica); a second refbuf (refc) only the
* samplers' clock driver in phsel; refbuf2, two refbufs in series so that ref2 keeps the reference's
* polarity, drives the rest
Xrb  vdd vss ref ref_s refbuf
Xrb2a vdd vss ref ref2m refbuf
Xrb2b vdd vss ref2m ref2 refbuf
Xrbc vdd vss ref refc refbuf

Xps vdd vss ref_s refc q0 q1 q2 q3 q4 q5 q6 q7 cal sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 start stop phsel
Xtdc vdd vss start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tdc

* divider on r0, its early/late sampler and the DCO enable retimed on a reference edge (DR-1: the DCO
* restarts on a reference edge, the divider counts from its first cycle). elqb carries only the cell's
* own output wire.
Xdiv vdd vss r0 sync os n0 n1 n2 fb div
* fb read against its complement, never against vdd (R-9: single-ended, the sampler decides only about
* 70 mV below vdd). 1+1 fins: a level for the sampler's db gate, 2 fins more on fb; the crossing lags
* fb's own mid-point by half this inverter's delay
Nfbp fbb  fb   vdd vdd pmos_lvt nfin=1
Nfbn fbb  fb   vss vss nmos_lvt nfin=1
Cwfb fbb  vss {0.15f*kc*wire}
Xel  vdd vss ref2 fb fbb elq elqb sampler
* a static flop: starts the ring on a reference edge, stops it at once with en, reference or not (R-7)
Xen  vdd vss ref2 en enr enff
.ends pipra_analog
