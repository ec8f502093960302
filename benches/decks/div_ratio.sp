* div_ratio: divider ratio bench. Ideal clock at fclk (15 ps edges), sync released at 0.2 ns, os = 0,
* ratio N = 10 + nsel. fb rises first on the first gated clk edge after sync falls (edge #0); the bench
* prints the spacing in clk cycles of the 8 fb periods that follow the first full period:
* div_errors = number of periods that are not exactly N cycles, n_meas = periods measured.
.include MODELS
.include CELLS
.param wire=1
.param fclk=4.0g nsel=0
.param tclk={1/fclk}
.param b0={nsel-2*floor(nsel/2)} b1={floor(nsel/2)-2*floor(nsel/4)} b2={floor(nsel/4)}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {0.5*tclk} 15p 15p {0.5*tclk-15p} {tclk})
Vsync sync 0 pwl(0 {vdd} 0.2n {vdd} 0.215n 0)
Vos os 0 0
Vn0 n0 0 {b0*vdd}
Vn1 n1 0 {b1*vdd}
Vn2 n2 0 {b2*vdd}
Xdiv vdd vss clk sync os n0 n1 n2 fb div
.tran 1p {0.3n+10.5*(10+nsel)*tclk} 0 2p
.control
run
let nn = 10 + @vn0[dc]/@vdd[dc] + 2*@vn1[dc]/@vdd[dc] + 4*@vn2[dc]/@vdd[dc]
let vh = 0.5*@vdd[dc]
meas tran tca when v(clk)=$&vh rise=3
meas tran tcb when v(clk)=$&vh rise=23
let tcl = (tcb - tca)/20
meas tran tf1 when v(fb)=$&vh rise=1
meas tran tf2 when v(fb)=$&vh rise=2
let t0 = tf2
let k = 3
let nerr = 0
let nm = 0
while k <= 10
  meas tran tfk when v(fb)=$&vh rise=$&k
  let cyc = (tfk - t0)/tcl
  let dev = abs(cyc - nn)
  if dev > 0.5
    let nerr = nerr + 1
  end
  echo period $&k cycles = $&cyc
  let t0 = tfk
  let nm = nm + 1
  let k = k + 1
end
meas tran ivdd avg i(vdd) from=2n to=$&t0
let pwr_mw = -1000*ivdd*@vdd[dc]
echo first_fb_ns = $&tf1
echo div_n = $&nn
echo div_errors = $&nerr
echo n_meas = $&nm
echo div_power_mw = $&pwr_mw
.endc
.end
