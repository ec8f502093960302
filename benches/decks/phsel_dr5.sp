* phsel DR-5 / DR-6 bench: an ideal eight-phase 3.0 GHz source (15 ps edges, k*41.67 ps apart) into
* eight tapbufs, 3 fF*kc of interpolator at each tap pin and a refbuf replica, into phsel; a 250 MHz,
* 50 % reference into refbuf, into phsel.ref (refbuf2 on the same pin, loaded by 2 fF, as at the top).
* The reference phase dt (ref pin 50 % minus p0 pin 50 %) is swept across one tap interval. For each
* phase and each of three reference cycles it prints the sec code (read at ref falling), the sector k,
* stop - start, and the start and stop rising edges counted in that cycle.
.include MODELS
.include CELLS
.param wire=1
.param tp=333.333p
* ref rising edges (pin, 50 %) at 1, 5 and 9 ns plus the phase offset ph
.param ph=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcal cal 0 0
Vref ref 0 PULSE(0 {vdd} {1n-7.5p+ph} 15p 15p {2n-15p} 4n)
* taps: ring nodes r0..r7, r_k rising at k*T/8 (+ the source's own 50 % point 7.5 ps into the edge)
Vr0 r0 0 PULSE(0 {vdd} {0*tp/8-7.5p+tp} 15p 15p {tp/2-15p} {tp})
Vr1 r1 0 PULSE(0 {vdd} {1*tp/8-7.5p+tp} 15p 15p {tp/2-15p} {tp})
Vr2 r2 0 PULSE(0 {vdd} {2*tp/8-7.5p+tp} 15p 15p {tp/2-15p} {tp})
Vr3 r3 0 PULSE(0 {vdd} {3*tp/8-7.5p+tp} 15p 15p {tp/2-15p} {tp})
Vr4 r4 0 PULSE(0 {vdd} {4*tp/8-7.5p+tp} 15p 15p {tp/2-15p} {tp})
Vr5 r5 0 PULSE(0 {vdd} {5*tp/8-7.5p+tp} 15p 15p {tp/2-15p} {tp})
Vr6 r6 0 PULSE(0 {vdd} {6*tp/8-7.5p+tp} 15p 15p {tp/2-15p} {tp})
Vr7 r7 0 PULSE(0 {vdd} {7*tp/8-7.5p+tp} 15p 15p {tp/2-15p} {tp})
Xtb0 vdd vss r0 p0 tapbuf
Xtb1 vdd vss r1 p1 tapbuf
Xtb2 vdd vss r2 p2 tapbuf
Xtb3 vdd vss r3 p3 tapbuf
Xtb4 vdd vss r4 p4 tapbuf
Xtb5 vdd vss r5 p5 tapbuf
Xtb6 vdd vss r6 p6 tapbuf
Xtb7 vdd vss r7 p7 tapbuf
Cp0 p0 0 {3f*kc}
Cp1 p1 0 {3f*kc}
Cp2 p2 0 {3f*kc}
Cp3 p3 0 {3f*kc}
Cp4 p4 0 {3f*kc}
Cp5 p5 0 {3f*kc}
Cp6 p6 0 {3f*kc}
Cp7 p7 0 {3f*kc}
Xrp0 vdd vss p0 q0 refbuf
Xrp1 vdd vss p1 q1 refbuf
Xrp2 vdd vss p2 q2 refbuf
Xrp3 vdd vss p3 q3 refbuf
Xrp4 vdd vss p4 q4 refbuf
Xrp5 vdd vss p5 q5 refbuf
Xrp6 vdd vss p6 q6 refbuf
Xrp7 vdd vss p7 q7 refbuf
Xrb  vdd vss ref ref_s refbuf
Xrb2 vdd vss ref ref2 refbuf
Cr2 ref2 0 {2f*kc}
Xps vdd vss ref_s q0 q1 q2 q3 q4 q5 q6 q7 cal sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 start stop phsel
* TDC inputs stand-in: 1 fF each
Cst start 0 {1f*kc}
Csp stop  0 {1f*kc}
* a 10 GOhm shunt on every node: the ff operating point (-40 C) does not converge without it
.options rshunt=1e10
.tran 1p 12.6n 0 2p
.control
* reference phases (ref pin minus p0 source), one tap interval and a little either side
let phs = vector(9)
compose phs values 4p 10p 16p 22p 28p 34p 40p 46p 52p
let tpv = 333.333e-12
let i = 0
let maxst = 0
let minst = 9
let maxsp = 0
let minsp = 9
while i < length(phs)
  let phv = phs[i]
  alterparam ph = $&phv
  reset
  run
  let hv = v(vdd)[0]/2
  let c = 0
  while c < 3
    let t0 = 1e-9 + c*4e-9 + phv - 10e-12
    let t1 = t0 + 4e-9
    let tf = t0 + 2e-9
    meas tran tref when v(ref)=$&hv rise=1 td=$&t0
    let tw = tref - 0.2e-9
    meas tran tp0 when v(p0)=$&hv rise=1 td=$&tw
    if tp0 > tref + tpv/2
      let tp0 = tp0 - tpv
    end
    let code = 0
    let k = -1
    meas tran s0 find v(sec0) at=$&tf
    meas tran s1 find v(sec1) at=$&tf
    meas tran s2 find v(sec2) at=$&tf
    meas tran s3 find v(sec3) at=$&tf
    meas tran s4 find v(sec4) at=$&tf
    meas tran s5 find v(sec5) at=$&tf
    meas tran s6 find v(sec6) at=$&tf
    meas tran s7 find v(sec7) at=$&tf
    if s0 > hv
      let code = code + 1
      if s1 < hv
        let k = 0
      end
    end
    if s1 > hv
      let code = code + 2
      if s2 < hv
        let k = 1
      end
    end
    if s2 > hv
      let code = code + 4
      if s3 < hv
        let k = 2
      end
    end
    if s3 > hv
      let code = code + 8
      if s4 < hv
        let k = 3
      end
    end
    if s4 > hv
      let code = code + 16
      if s5 < hv
        let k = 4
      end
    end
    if s5 > hv
      let code = code + 32
      if s6 < hv
        let k = 5
      end
    end
    if s6 > hv
      let code = code + 64
      if s7 < hv
        let k = 6
      end
    end
    if s7 > hv
      let code = code + 128
      if s0 < hv
        let k = 7
      end
    end
    let nst = 0
    let nsp = 0
    let tst = 1
    let tsp = 1
    meas tran tst when v(start)=$&hv rise=1 td=$&tref
    meas tran tsp when v(stop)=$&hv rise=1 td=$&tref
    let n = 1
    while n < 5
      let tx = 1
      let ty = 1
      meas tran tx when v(start)=$&hv rise=$&n td=$&tref
      meas tran ty when v(stop)=$&hv rise=$&n td=$&tref
      if tx < t1
        let nst = nst + 1
      end
      if ty < t1
        let nsp = nsp + 1
      end
      let n = n + 1
    end
    if c > 0
      if nst > maxst
        let maxst = nst
      end
      if nst < minst
        let minst = nst
      end
      if nsp > maxsp
        let maxsp = nsp
      end
      if nsp < minsp
        let minsp = nsp
      end
    end
    let dtp = (tref - tp0)*1e12
    let iv = (tsp - tst)*1e12
    let dst = (tst - tref)*1e12
    echo cycle $&c dt_pin_ps = $&dtp sec_code = $&code sector = $&k interval_ps = $&iv start_delay_ps = $&dst starts = $&nst stops = $&nsp
    let c = c + 1
  end
  echo phase_ps = $&phv dt_pin_ps = $&dtp sector = $&k interval_ps = $&iv
  let i = i + 1
end
* edges per cycle over every phase and the settled cycles (2 and 3): 1 only if min = max = 1
let spc = maxsp
if minsp < maxsp
  let spc = -1
end
let stc = maxst
if minst < maxst
  let stc = -1
end
echo stops_per_cycle = $&spc
echo starts_per_cycle = $&stc
echo interval_ps = $&iv
echo sector = $&k
.endc
.end
