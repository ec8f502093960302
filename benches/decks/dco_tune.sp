* dco_tune: DCO tuning bench. Bias + DCO, codes from .param cc (coarse 0..31) and ff (fine 0..63),
* every ring node loaded by the external 0.5 fF*kc (one tapbuf input, the divider clock or its dummy).
* The ring is held by en low, en rises at 0.2 ns. Prints name = value lines:
*   freq_ghz   from r0 rising edges 4 to 6 after the start (two periods, start-up settled)
*   lat_ps     restart latency: en crossing VDD/2 to the first r0 edge (r0 released from high)
*   lat_ph_ps  phase latency: en crossing to where the settled oscillation's first r0 fall would be
*   p_mw       DCO + bias supply power over the same two periods; pb_mw the bias alone
*   sp0..sp7   tap spacing error t(r(k+1)) - t(r(k)) - T/8 in ps (sp7: r0 next period - r7)
*   v*_max     worst device voltages in stage a0 (|Vgs|, |Vds|, |Vgd|, inner gate nodes)
* tstop: 3 ns covers codes down to about 2.1 GHz; 4.5 ns to 1.4 GHz; 8.5 ns to 1.0 GHz (slow corner,
* heaviest codes). A run at tt and 3 ns costs about 8 s (156 + 8 FinFETs).
.include MODELS
.include CELLS
.param wire=1
.param cc=0 ff=0 tstop=3n
* convergence aid for the operating point only (1 Gohm on every node: the dload's switched
* capacitor plates and the held latch); nothing at GHz sees it.
.option rshunt=1e9
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.21n {vdd})
* codes: a bit is 1 at vdd
vc0 c0 0 {vdd*(floor(cc/1)-2*floor(cc/2))}
vc1 c1 0 {vdd*(floor(cc/2)-2*floor(cc/4))}
vc2 c2 0 {vdd*(floor(cc/4)-2*floor(cc/8))}
vc3 c3 0 {vdd*(floor(cc/8)-2*floor(cc/16))}
vc4 c4 0 {vdd*(floor(cc/16)-2*floor(cc/32))}
vf0 f0 0 {vdd*(floor(ff/1)-2*floor(ff/2))}
vf1 f1 0 {vdd*(floor(ff/2)-2*floor(ff/4))}
vf2 f2 0 {vdd*(floor(ff/4)-2*floor(ff/8))}
vf3 f3 0 {vdd*(floor(ff/8)-2*floor(ff/16))}
vf4 f4 0 {vdd*(floor(ff/16)-2*floor(ff/32))}
vf5 f5 0 {vdd*(floor(ff/32)-2*floor(ff/64))}
* bias enabled (settled) before the ring starts
Xbias vddb 0 vddb vbn vbp bias
Xdco vdd 0 en vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7 dco
* external load of each ring node
Ce0 r0 0 {0.5f*kc}
Ce1 r1 0 {0.5f*kc}
Ce2 r2 0 {0.5f*kc}
Ce3 r3 0 {0.5f*kc}
Ce4 r4 0 {0.5f*kc}
Ce5 r5 0 {0.5f*kc}
Ce6 r6 0 {0.5f*kc}
Ce7 r7 0 {0.5f*kc}
* held state (en low): a0 = r0 high, b0 = r4 low, the differential mode
.nodeset v(r0)=0.7 v(r5)=0 v(r2)=0.7 v(r7)=0 v(r4)=0 v(r1)=0.7 v(r6)=0 v(r3)=0.7
.tran 1p {tstop} 0 2p
.control
run
let vh = v(vdd)[0]/2
meas tran ten when v(en)=$&vh rise=1
meas tran tfirst when v(r0)=$&vh fall=1 td=$&ten
meas tran q0 when v(r0)=$&vh rise=4
meas tran q1 when v(r1)=$&vh rise=1 td=$&q0
meas tran q2 when v(r2)=$&vh rise=1 td=$&q0
meas tran q3 when v(r3)=$&vh rise=1 td=$&q0
meas tran q4 when v(r4)=$&vh rise=1 td=$&q0
meas tran q5 when v(r5)=$&vh rise=1 td=$&q0
meas tran q6 when v(r6)=$&vh rise=1 td=$&q0
meas tran q7 when v(r7)=$&vh rise=1 td=$&q0
meas tran q8 when v(r0)=$&vh rise=5
meas tran q16 when v(r0)=$&vh rise=6
let tper = (q16-q0)/2
let freq_ghz = 1e-9/tper
let lat_ps = (tfirst-ten)*1e12
let lat_ph_ps = (q0-3.5*tper-ten)*1e12
meas tran idco avg i(vdd) from=$&q0 to=$&q16
meas tran ibias avg i(vddb) from=$&q0 to=$&q16
let p_mw = -(idco+ibias)*v(vdd)[0]*1e3
let pb_mw = -ibias*v(vdd)[0]*1e3
let sp0 = (q1-q0-tper/8)*1e12
let sp1 = (q2-q1-tper/8)*1e12
let sp2 = (q3-q2-tper/8)*1e12
let sp3 = (q4-q3-tper/8)*1e12
let sp4 = (q5-q4-tper/8)*1e12
let sp5 = (q6-q5-tper/8)*1e12
let sp6 = (q7-q6-tper/8)*1e12
let sp7 = (q8-q7-tper/8)*1e12
print freq_ghz lat_ps lat_ph_ps p_mw pb_mw
print sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7
* worst device voltages in stage a0 (in = r3, out = r0), from the start of the ring on
let gn = v(xdco.xa0.gn)
let gp = v(xdco.xa0.gp)
let tn = v(xdco.xa0.tn)
let tp = v(xdco.xa0.tp)
let vin = v(r3)
let vout = v(r0)
let vsup = v(vdd)
let e_ntn_gs = abs(gn)
let e_ntn_gd = abs(gn-tn)
let e_ntp_gs = abs(vsup-gp)
let e_ntp_gd = abs(tp-gp)
let e_nrn_gd = abs(vout-gn)
let e_nrn_ds = abs(gn-v(vbn))
let e_nrp_gd = abs(gp-vout)
let e_nrp_ds = abs(v(vbp)-gp)
let e_nsn_ds = abs(vout-tn)
let e_nsp_ds = abs(tp-vout)
meas tran vgs_ntn_max max e_ntn_gs from=$&ten
meas tran vgd_ntn_max max e_ntn_gd from=$&ten
meas tran vgs_ntp_max max e_ntp_gs from=$&ten
meas tran vgd_ntp_max max e_ntp_gd from=$&ten
meas tran vgd_nrn_max max e_nrn_gd from=$&ten
meas tran vds_nrn_max max e_nrn_ds from=$&ten
meas tran vgd_nrp_max max e_nrp_gd from=$&ten
meas tran vds_nrp_max max e_nrp_ds from=$&ten
meas tran vds_nsn_max max e_nsn_ds from=$&ten
meas tran vds_nsp_max max e_nsp_ds from=$&ten
meas tran gn_max max gn from=$&ten
meas tran gp_min min gp from=$&ten
meas tran out_max max vout from=$&ten
meas tran out_min min vout from=$&ten
.endc
.end
