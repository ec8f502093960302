* sampler bench: clock-to-q (rising and falling q, 1 ns of set-up) and the resolution case: d rising
* 1 ps before clk (50 % to 50 %, 15 ps edges), q must settle correct (high, within 10 % of the rail)
* before the next reference edge, 4 ns later. q carries the sampler's own 1 fF of wire plus 0.5 fF for
* its loads in phsel (one stack gate and one inverter).
.include MODELS
.include CELLS
.param wire=1
Vdd vdd 0 {vdd}
Vss vss 0 0
* clk: rising edges (15 ps) at 0.2, 2.2, 4.2 and 6.2 ns (50 % points 7.5 ps later)
Vc clk 0 PWL(0 0 200p 0 215p {vdd} 1.2n {vdd} 1.215n 0 2.2n 0 2.215n {vdd} 3.2n {vdd} 3.215n 0
+ 4.2n 0 4.215n {vdd} 5.2n {vdd} 5.215n 0 6.2n 0 6.215n {vdd} 8.2n {vdd} 8.215n 0)
* d: low at 0.2 ns, rises at 1.0 ns (read at 2.2), falls at 3.0 ns (read at 4.2), rises with its 50 %
* point 1 ps before clk's at 6.2 ns (the resolution case)
Vd d 0 PWL(0 0 1n 0 1.015n {vdd} 3n {vdd} 3.015n 0 6.199n 0 6.214n {vdd})
X1 vdd vss clk d q sampler
Cl q 0 {0.5f*kc}
.tran 1p 10.2n 0 2p
.control
run
let hv = v(vdd)[0]/2
meas tran tcq_rise trig v(clk) val=$&hv rise=2 targ v(q) val=$&hv rise=1 td=1.5n
meas tran tcq_fall trig v(clk) val=$&hv rise=3 targ v(q) val=$&hv fall=1 td=3.5n
let tres = -1e-12
meas tran tres trig v(clk) val=$&hv rise=4 targ v(q) val=$&hv rise=1 td=5.5n
meas tran qend find v(q) at=10.1n
let tr = tcq_rise*1e12
let tf = tcq_fall*1e12
let tcq = tr
if tf > tr
  let tcq = tf
end
let tres_ps = tres*1e12
let ok = 0
if qend > 1.8*hv
  if tres_ps < 4000
    let ok = 1
  end
end
echo tcq_rise_ps = $&tr
echo tcq_fall_ps = $&tf
echo tcq_ps = $&tcq
echo tres_ps = $&tres_ps
echo res_ok = $&ok
.endc
.end
