* div_dr1 (DR-1): the divider in one-shot mode (os = 1) read at the 4th reference edge.
* Reference 250 MHz; sync falls on a reference rising edge (trel) and the ideal DCO clock starts at
* that edge with a rising edge (stopped low before). Four dividers at the same ratio N = 10 + nsel see
* clocks 9 % fast, 13 % slow, 2 % fast and 2 % slow; fb is sampled at the 4th reference rising edge
* after trel (trel + 16 ns). Fast must read 1, slow 0.
* Sampler: the early/late sampler cell is not in analog/ yet; the ideal sample (.meas of v(fb) at the
* edge) stands in. When analog/sampler.sp exists, add it to CELLS and enable the Xel lines below.
.include MODELS
.include CELLS
.param wire=1
.param nsel=2 trel=4n
.param fref=250meg
.param b0={nsel-2*floor(nsel/2)} b1={floor(nsel/2)-2*floor(nsel/4)} b2={floor(nsel/4)}
.param ff1={(10+nsel)*fref*1.09} fs1={(10+nsel)*fref*0.87} ff2={(10+nsel)*fref*1.02} fs2={(10+nsel)*fref*0.98}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref refclk 0 pulse(0 {vdd} {trel-4n} 15p 15p {0.5/fref-15p} {1/fref})
Vsync sync 0 pwl(0 {vdd} {trel} {vdd} {trel+15p} 0)
Vos os 0 {vdd}
Vn0 n0 0 {b0*vdd}
Vn1 n1 0 {b1*vdd}
Vn2 n2 0 {b2*vdd}
Vc1 ck1 0 pulse(0 {vdd} {trel} 15p 15p {0.5/ff1-15p} {1/ff1})
Vc2 ck2 0 pulse(0 {vdd} {trel} 15p 15p {0.5/fs1-15p} {1/fs1})
Vc3 ck3 0 pulse(0 {vdd} {trel} 15p 15p {0.5/ff2-15p} {1/ff2})
Vc4 ck4 0 pulse(0 {vdd} {trel} 15p 15p {0.5/fs2-15p} {1/fs2})
Xd1 vdd vss ck1 sync os n0 n1 n2 fb1 div
Xd2 vdd vss ck2 sync os n0 n1 n2 fb2 div
Xd3 vdd vss ck3 sync os n0 n1 n2 fb3 div
Xd4 vdd vss ck4 sync os n0 n1 n2 fb4 div
* Xel1 vdd vss refclk fb1 elq1 sampler
* Xel2 vdd vss refclk fb2 elq2 sampler
* Operating point: with the clock stopped many TSPC nodes have no DC path; at ff (-40 C) the
* solver then fails without a shunt. 1 Gohm on every node leaks 0.7 nA, below the ss device leakage.
.options rshunt=1e9
* start state hint for the output latch (bistable in os mode)
.nodeset v(xd1.hb)={vdd} v(xd2.hb)={vdd} v(xd3.hb)={vdd} v(xd4.hb)={vdd}
.tran 1p {trel+17n} 0 2p
.control
run
let vh = 0.5*@vdd[dc]
let nn = 10 + @vn0[dc]/@vdd[dc] + 2*@vn1[dc]/@vdd[dc] + 4*@vn2[dc]/@vdd[dc]
meas tran tr0 when v(sync)=$&vh fall=1
let ts = tr0 + 16n
meas tran v1 find v(fb1) at=$&ts
meas tran v2 find v(fb2) at=$&ts
meas tran v3 find v(fb3) at=$&ts
meas tran v4 find v(fb4) at=$&ts
let el_fast = v1 gt vh
let el_slow = v2 gt vh
let el_fast2 = v3 gt vh
let el_slow2 = v4 gt vh
* latency of the one-shot edge after the ideal 4N-th clock edge (biases the search threshold)
meas tran tf1 when v(fb1)=$&vh rise=1
meas tran tf3 when v(fb3)=$&vh rise=1
let tc1 = 1/(nn*250e6*1.09)
let tc3 = 1/(nn*250e6*1.02)
let lat1 = 1e12*(tf1 - tr0 - 4*nn*tc1)
let lat3 = 1e12*(tf3 - tr0 - 4*nn*tc3)
* fb must stay low before and high after the one-shot edge (no early pulse, static hold)
let hold_to = tf1 - 50p
meas tran fbmax_before max v(fb1) from=$&tr0 to=$&hold_to
let hold_from = tf1 + 0.2n
meas tran fbmin_after min v(fb1) from=$&hold_from to=$&ts
meas tran fb2max max v(fb2) from=$&tr0 to=$&ts
echo div_n = $&nn
echo el_fast = $&el_fast
echo el_slow = $&el_slow
echo el_fast2 = $&el_fast2
echo el_slow2 = $&el_slow2
echo os_latency_ps = $&lat1
echo os_latency2_ps = $&lat3
echo os_fb_max_before_v = $&fbmax_before
echo os_fb_min_after_v = $&fbmin_after
echo os_fb_slow_max_v = $&fb2max
.endc
.end
