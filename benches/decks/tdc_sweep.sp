* tdc_sweep: swept start-stop interval on the 16-cell TDC (analog/tdc.sp)
* start: ideal 250 MHz reference-rate pulse, 15 ps edges, high 2 ns. stop: rises dt after start,
* stays high the rest of the cycle, falls about 65 ps before the next start (phase selector contract).
* Per dt (0..90 ps in 2 ps): code ~2 ns after start, code_late just before stop falls (the hold).
* Prints tdc_step_ps (least-squares slope of the transition points), tdc_span_ps, tdc_offset_ps,
* dnl_max_lsb, inl_max_lsb, bubbles, nonmono, hold_errors, p_mw.
.include MODELS
.include CELLS
.param wire=1
.param dtps=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vst start 0 PULSE(0 {vdd} 50p 15p 15p 2n 4n)
Vsp stop 0 PULSE(0 {vdd} {50p+dtps*1p} 15p 15p {3.905n-dtps*1p} 4n)
X1 vdd vss start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tdc
.control
let np = 46
let dts = vector(np)*2
let codes = vector(np)
let nbub = 0
let nhold = 0
let pmw = 0
let j = 0
while j < np
  let dtv = dts[j]
  alterparam dtps = $&dtv
  reset
  tran 1p 4n 0 2p
  let vh = v(vdd)[0]/2
  meas tran e0 find v(t0) at=2.05n
  meas tran e1 find v(t1) at=2.05n
  meas tran e2 find v(t2) at=2.05n
  meas tran e3 find v(t3) at=2.05n
  meas tran e4 find v(t4) at=2.05n
  meas tran e5 find v(t5) at=2.05n
  meas tran e6 find v(t6) at=2.05n
  meas tran e7 find v(t7) at=2.05n
  meas tran e8 find v(t8) at=2.05n
  meas tran e9 find v(t9) at=2.05n
  meas tran e10 find v(t10) at=2.05n
  meas tran e11 find v(t11) at=2.05n
  meas tran e12 find v(t12) at=2.05n
  meas tran e13 find v(t13) at=2.05n
  meas tran e14 find v(t14) at=2.05n
  meas tran e15 find v(t15) at=2.05n
  meas tran l0 find v(t0) at=3.96n
  meas tran l1 find v(t1) at=3.96n
  meas tran l2 find v(t2) at=3.96n
  meas tran l3 find v(t3) at=3.96n
  meas tran l4 find v(t4) at=3.96n
  meas tran l5 find v(t5) at=3.96n
  meas tran l6 find v(t6) at=3.96n
  meas tran l7 find v(t7) at=3.96n
  meas tran l8 find v(t8) at=3.96n
  meas tran l9 find v(t9) at=3.96n
  meas tran l10 find v(t10) at=3.96n
  meas tran l11 find v(t11) at=3.96n
  meas tran l12 find v(t12) at=3.96n
  meas tran l13 find v(t13) at=3.96n
  meas tran l14 find v(t14) at=3.96n
  meas tran l15 find v(t15) at=3.96n
  let c = 0
  let cl = 0
  let nb = 0
  let c = c + (e0 gt vh)
  let c = c + (e1 gt vh)
  let c = c + (e2 gt vh)
  let c = c + (e3 gt vh)
  let c = c + (e4 gt vh)
  let c = c + (e5 gt vh)
  let c = c + (e6 gt vh)
  let c = c + (e7 gt vh)
  let c = c + (e8 gt vh)
  let c = c + (e9 gt vh)
  let c = c + (e10 gt vh)
  let c = c + (e11 gt vh)
  let c = c + (e12 gt vh)
  let c = c + (e13 gt vh)
  let c = c + (e14 gt vh)
  let c = c + (e15 gt vh)
  let cl = cl + (l0 gt vh)
  let cl = cl + (l1 gt vh)
  let cl = cl + (l2 gt vh)
  let cl = cl + (l3 gt vh)
  let cl = cl + (l4 gt vh)
  let cl = cl + (l5 gt vh)
  let cl = cl + (l6 gt vh)
  let cl = cl + (l7 gt vh)
  let cl = cl + (l8 gt vh)
  let cl = cl + (l9 gt vh)
  let cl = cl + (l10 gt vh)
  let cl = cl + (l11 gt vh)
  let cl = cl + (l12 gt vh)
  let cl = cl + (l13 gt vh)
  let cl = cl + (l14 gt vh)
  let cl = cl + (l15 gt vh)
  let nb = nb + ((e1 gt vh) and (e0 le vh))
  let nb = nb + ((e2 gt vh) and (e1 le vh))
  let nb = nb + ((e3 gt vh) and (e2 le vh))
  let nb = nb + ((e4 gt vh) and (e3 le vh))
  let nb = nb + ((e5 gt vh) and (e4 le vh))
  let nb = nb + ((e6 gt vh) and (e5 le vh))
  let nb = nb + ((e7 gt vh) and (e6 le vh))
  let nb = nb + ((e8 gt vh) and (e7 le vh))
  let nb = nb + ((e9 gt vh) and (e8 le vh))
  let nb = nb + ((e10 gt vh) and (e9 le vh))
  let nb = nb + ((e11 gt vh) and (e10 le vh))
  let nb = nb + ((e12 gt vh) and (e11 le vh))
  let nb = nb + ((e13 gt vh) and (e12 le vh))
  let nb = nb + ((e14 gt vh) and (e13 le vh))
  let nb = nb + ((e15 gt vh) and (e14 le vh))
  let codes[j] = c
  if cl ne c
    let nhold = nhold + 1
  end
  let nbub = nbub + nb
  echo dt_ps = $&dtv code = $&c code_late = $&cl bubbles = $&nb
  if j eq 15
    meas tran ivdd avg i(Vdd) from=0 to=4n
    let pmw = -ivdd*v(vdd)[0]*1e3
  end
  let j = j + 1
end
* transition points: T_k = first dt with code >= k, less half the dt step
let tk = vector(17)*0
let have = vector(17)*0
let nonmono = 0
let j = 1
while j < np
  if codes[j] lt codes[j-1]
    let nonmono = nonmono + 1
  end
  let j = j + 1
end
let k = 1
while k le 16
  let j = 0
  let found = 0
  while j < np
    if found eq 0
      if codes[j] ge k
        let tk[k] = dts[j] - 1
        let have[k] = 1
        let found = 1
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
* least-squares fit T_k = a + step*k over the found transitions
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 1
while k le 16
  if have[k] eq 1
    let n = n + 1
    let sx = sx + k
    let sy = sy + tk[k]
    let sxx = sxx + k*k
    let sxy = sxy + k*tk[k]
  end
  let k = k + 1
end
let step = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let a0 = (sy - step*sx)/n
let dnlmax = 0
let inlmax = 0
let k = 1
while k le 16
  if have[k] eq 1
    let inl = abs(tk[k] - a0 - step*k)/step
    if inl gt inlmax
      let inlmax = inl
    end
    if k lt 16
      if have[k+1] eq 1
        let dnl = abs((tk[k+1] - tk[k])/step - 1)
        if dnl gt dnlmax
          let dnlmax = dnl
        end
      end
    end
  end
  let k = k + 1
end
let span = 16*step
let off = tk[1]
echo transitions_found = $&n
echo tdc_step_ps = $&step
echo tdc_span_ps = $&span
echo tdc_offset_ps = $&off
echo dnl_max_lsb = $&dnlmax
echo inl_max_lsb = $&inlmax
echo bubbles = $&nbub
echo nonmono = $&nonmono
echo hold_errors = $&nhold
echo p_mw = $&pmw
.endc
.end
