* div_ratio: the divider at one ratio, N = 10 + nsel, clocked at fclk from a uic start, os = 0
.include MODELS
.include CELLS
.param wire=1 rsrc=1k fclk=5.9g nsel=0 ncyc=80 hstep=3p
.param tclk={1/fclk}
.param b0={nsel-2*floor(nsel/2)} b1={floor(nsel/2)-2*floor(nsel/4)} b2={floor(nsel/4)}
Vdd vdd 0 {vdd}
* source impedance: about an 8-fin clock driver's on-resistance
Vclk clki 0 pulse(0 {vdd} 0.4n 15p 15p {0.5*tclk-15p} {tclk})
Rclk clki clk {rsrc}
Vsync sync 0 pwl(0 {vdd} 0.3n {vdd} 0.31n 0)
Vos os 0 0
Vn0 n0 0 {b0*vdd}
Vn1 n1 0 {b1*vdd}
Vn2 n2 0 {b2*vdd}
Xdiv vdd 0 clk sync os n0 n1 n2 fb div
.tran {hstep} {0.4n+(ncyc+2)*tclk} 0 {hstep} uic
.control
run
wrdata div.txt v(clk) v(fb)
echo done = 1
.endc
.end
