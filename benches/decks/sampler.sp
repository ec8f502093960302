* PIPRA review bench: sampler clock-to-q, resolution and inner-node excursion.
.include MODELS
.include CELLS
.param wire=1
.param tstep=1p
.param tck=0
* source impedance: about an 8-fin clock driver's on-resistance
.param rsrc=1k
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: rising at 0.2, 2.2, 4.2, 6.2 and 8.2 ns
Vc ck0i 0 PWL(0 0 200p 0 215p {vdd} 1.2n {vdd} 1.215n 0 2.2n 0 2.215n {vdd} 3.2n {vdd} 3.215n 0
+ 4.2n 0 4.215n {vdd} 5.2n {vdd} 5.215n 0 6.2n 0 6.215n {vdd} 7.2n {vdd} 7.215n 0 8.2n 0 8.215n {vdd}
+ 9.2n {vdd} 9.215n 0)
Rc ck0i ck0 {rsrc}
* phsel's clock driver and its other loads
Xc1 vdd vss ck0 ck1 refbuf
Nc2p ck  ck1 vdd vdd pmos_lvt nfin=8
Nc2n ck  ck1 vss vss nmos_lvt nfin=8
Cck  ck  vss {0.15f*kc*wire}
Nt2 vss ck vss vss nmos_lvt nfin=16
Nt3 vss ck vss vss nmos_lvt nfin=16
Nt4 vss ck vss vss nmos_lvt nfin=16
Nyp y ck vdd vdd pmos_lvt nfin=1
Nyn y ck vss vss nmos_lvt nfin=1
Cy  y vss {1f*kc}
* d and db: 15 ps edges; 50 % points at 1.0, 3.0 ns and 1 ps before ck at edges 4 and 5
Vd d 0 PWL(0 0 1n 0 1.015n {vdd} 3n {vdd} 3.015n 0 {6.2n+tck-1p} 0 {6.2n+tck+14p} {vdd}
+ 7n {vdd} 7.015n 0 7.5n 0 7.515n {vdd} {8.2n+tck-1p} {vdd} {8.2n+tck+14p} 0)
Vdb db 0 PWL(0 {vdd} 1n {vdd} 1.015n 0 3n 0 3.015n {vdd} {6.2n+tck-1p} {vdd} {6.2n+tck+14p} 0
+ 7n 0 7.015n {vdd} 7.5n {vdd} 7.515n 0 {8.2n+tck-1p} 0 {8.2n+tck+14p} {vdd})
X1 vdd vss ck d db q qb sampler
Nlq  vss q  vss vss nmos_lvt nfin=3
Nlqb vss qb vss vss nmos_lvt nfin=3
.tran {tstep} 10.2n 0 {tstep}
.control
run
let hv = v(vdd)[0]/2
meas tran ckd trig v(ck0i) val=$&hv rise=4 targ v(ck) val=$&hv rise=4
let ck_delay_ps = ckd*1e12
echo ck_delay_ps = $&ck_delay_ps
meas tran tcq_r  trig v(ck) val=$&hv rise=2 targ v(q)  val=$&hv rise=1 td=1.5n
meas tran tcq_f  trig v(ck) val=$&hv rise=3 targ v(q)  val=$&hv fall=1 td=3.5n
meas tran tcqb_r trig v(ck) val=$&hv rise=3 targ v(qb) val=$&hv rise=1 td=3.5n
meas tran tcqb_f trig v(ck) val=$&hv rise=2 targ v(qb) val=$&hv fall=1 td=1.5n
let tcq = tcq_r
if tcq_f > tcq
  let tcq = tcq_f
end
if tcqb_r > tcq
  let tcq = tcqb_r
end
if tcqb_f > tcq
  let tcq = tcqb_f
end
let tcq_ps = tcq*1e12
let tcq_rise_ps = tcq_r*1e12
let tcq_fall_ps = tcq_f*1e12
echo tcq_rise_ps = $&tcq_rise_ps
echo tcq_fall_ps = $&tcq_fall_ps
echo tcq_ps = $&tcq_ps
* the input offset actually applied in the two resolution cases (d - ck at 50 %, ps)
meas tran tckr4 when v(ck)=$&hv rise=4
meas tran tdr4 when v(d)=$&hv rise=2
meas tran tckr5 when v(ck)=$&hv rise=5
meas tran tdf5 when v(d)=$&hv fall=3
let res_in1_ps = (tdr4 - tckr4)*1e12
let res_in0_ps = (tdf5 - tckr5)*1e12
echo res_in1_ps = $&res_in1_ps
echo res_in0_ps = $&res_in0_ps
* reads 50 ps before the next clock edge: q and qb each within 10 % of its rail
let vd = v(vdd)[0]
let bad = 0
meas tran q2v  find v(q)  at=4.15n
meas tran q3v  find v(q)  at=6.15n
meas tran q4v  find v(q)  at=8.15n
meas tran q5v  find v(q)  at=10.15n
meas tran qb2v find v(qb) at=4.15n
meas tran qb3v find v(qb) at=6.15n
meas tran qb4v find v(qb) at=8.15n
meas tran qb5v find v(qb) at=10.15n
if q2v < 0.9*vd
  let bad = bad + 1
end
if qb2v > 0.1*vd
  let bad = bad + 1
end
if q3v > 0.1*vd
  let bad = bad + 1
end
if qb3v < 0.9*vd
  let bad = bad + 1
end
if q4v < 0.9*vd
  let bad = bad + 1
end
if qb4v > 0.1*vd
  let bad = bad + 1
end
if q5v > 0.1*vd
  let bad = bad + 1
end
if qb5v < 0.9*vd
  let bad = bad + 1
end
echo wrong_reads = $&bad
* the resolution case's clock-to-q (1 ps input)
meas tran tres trig v(ck) val=$&hv rise=4 targ v(q) val=$&hv rise=1 td=5.5n
let tres_ps = tres*1e12
echo tres_ps = $&tres_ps
* inner nodes: highest and lowest voltage over the run
let hi = -1
let lo = 1
let e = vecmax(v(x1.t))
if e > hi
  let hi = e
end
let e = vecmin(v(x1.t))
if e < lo
  let lo = e
end
let e = vecmax(v(x1.sa))
if e > hi
  let hi = e
end
let e = vecmin(v(x1.sa))
if e < lo
  let lo = e
end
let e = vecmax(v(x1.sb))
if e > hi
  let hi = e
end
let e = vecmin(v(x1.sb))
if e < lo
  let lo = e
end
let e = vecmax(v(x1.a))
if e > hi
  let hi = e
end
let e = vecmin(v(x1.a))
if e < lo
  let lo = e
end
let e = vecmax(v(x1.b))
if e > hi
  let hi = e
end
let e = vecmin(v(x1.b))
if e < lo
  let lo = e
end
let over_mv = (hi - vd)*1000
let under_mv = -lo*1000
echo node_over_mv = $&over_mv
echo node_under_mv = $&under_mv
echo done = 1
.endc
.end
