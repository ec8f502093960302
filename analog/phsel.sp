* phsel: phase selector (parent), 126 FinFETs: 4 samplers of 17 and 58 of its own. Samplers, n-domino
* select, start replica: one start and one stop edge a reference cycle (docs/analog.md).
.subckt phsel vdd vss ref refc p0 p1 p2 p3 p4 p5 p6 p7 cal sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7
+ start stop
* reference chain
NAp ra  ref vdd vdd pmos_lvt nfin=3
NAn ra  ref vss vss nmos_lvt nfin=3
NBp rb  ra  vdd vdd pmos_lvt nfin=3
NBn rb  ra  vss vss nmos_lvt nfin=3
NC2p ck refc vdd vdd pmos_lvt nfin=8
NC2n ck refc vss vss nmos_lvt nfin=8
* rb: a tap input's load; Cdm stands in for a sampler's 4-fin input gate (0.2 fF: an estimate, not fitted)
Cdm rb  vss {0.2f*kc}
* Cdr: the one fin of gate a tap input carries more than ra's 3+3 (an estimate, not fitted)
Cdr ref vss {0.05f*kc}
Cwrb rb vss {1f*kc*wire}
* samplers at ck: d = NOT tap (j+4) input = high when tap j is high, db = tap j's input
Xs0 vdd vss ck p4 p0 sec0 sec4 sampler
Xs1 vdd vss ck p5 p1 sec1 sec5 sampler
Xs2 vdd vss ck p6 p2 sec2 sec6 sampler
Xs3 vdd vss ck p7 p3 sec3 sec7 sampler
* tap delay D_m: tb_j = NOT p_j into 3 fF*kc (rising about 37 ps at tt, 62 at ss); the rising tb must
* outlast the precharge window after ck (samplers' clock-to-q plus margin) at every corner, the falling
* one end inside it: 1-fin p, 2-fin n (with 1-fin n, tb4 still high after the window discharged x in the
* DR-5 sweep's sector change at tt, N = 10)
Ntp0 tb0 p0 vdd vdd pmos_lvt nfin=1
Ntn0 tb0 p0 vss vss nmos_lvt nfin=2
Ct0  tb0 vss {3f*kc}
Ntp1 tb1 p1 vdd vdd pmos_lvt nfin=1
Ntn1 tb1 p1 vss vss nmos_lvt nfin=2
Ct1  tb1 vss {3f*kc}
Ntp2 tb2 p2 vdd vdd pmos_lvt nfin=1
Ntn2 tb2 p2 vss vss nmos_lvt nfin=2
Ct2  tb2 vss {3f*kc}
Ntp3 tb3 p3 vdd vdd pmos_lvt nfin=1
Ntn3 tb3 p3 vss vss nmos_lvt nfin=2
Ct3  tb3 vss {3f*kc}
Ntp4 tb4 p4 vdd vdd pmos_lvt nfin=1
Ntn4 tb4 p4 vss vss nmos_lvt nfin=2
Ct4  tb4 vss {3f*kc}
Ntp5 tb5 p5 vdd vdd pmos_lvt nfin=1
Ntn5 tb5 p5 vss vss nmos_lvt nfin=2
Ct5  tb5 vss {3f*kc}
Ntp6 tb6 p6 vdd vdd pmos_lvt nfin=1
Ntn6 tb6 p6 vss vss nmos_lvt nfin=2
Ct6  tb6 vss {3f*kc}
Ntp7 tb7 p7 vdd vdd pmos_lvt nfin=1
Ntn7 tb7 p7 vss vss nmos_lvt nfin=2
Ct7  tb7 vss {3f*kc}
* precharge window: y = NOT ck (1 fin into 1 fF*kc), pcb = NAND(ra, y): low from the reference edge until
* y falls (measured: 22 to 62 ps after the reference at tt, 29 to 87 at ss), after the samplers' clock-to-q
Nyp y   ck  vdd vdd pmos_lvt nfin=1
Nyn y   ck  vss vss nmos_lvt nfin=1
Cy  y   vss {1f*kc}
Npa pcb ra  vdd vdd pmos_lvt nfin=1
Npy pcb y   vdd vdd pmos_lvt nfin=1
Nna pcb ra  m   vss nmos_lvt nfin=2
Nny m   y   vss vss nmos_lvt nfin=2
* n-domino: precharge 2 fins (x must reach vdd within the window), footer 8 fins (shared; one stack
* conducts at a time), stacks of two 3-fin NMOS: enable (sampler output) on top, tap below. 3 fins, not
* 2: x must fall well inside T/8, or the next tap's stack, T/8 later, joins in and speeds the stop at
* the higher ratios (tap pin to stop 104.5, 100.8, 97.5 ps at N = 10, 12, 14 with 2 fins at tt; 3 fins:
* 88.8 and 86.7 at N = 10 and 14; both with the 1-fin tb pull-down of the time)
Npre x  pcb vdd vdd pmos_lvt nfin=2
Nft  f  pcb vss vss nmos_lvt nfin=8
Ne0 x sec4 n0 vss nmos_lvt nfin=3
Ns0 n0 tb0 f vss nmos_lvt nfin=3
Ne1 x sec5 n1 vss nmos_lvt nfin=3
Ns1 n1 tb1 f vss nmos_lvt nfin=3
Ne2 x sec6 n2 vss nmos_lvt nfin=3
Ns2 n2 tb2 f vss nmos_lvt nfin=3
Ne3 x sec7 n3 vss nmos_lvt nfin=3
Ns3 n3 tb3 f vss nmos_lvt nfin=3
Ne4 x sec0 n4 vss nmos_lvt nfin=3
Ns4 n4 tb4 f vss nmos_lvt nfin=3
Ne5 x sec1 n5 vss nmos_lvt nfin=3
Ns5 n5 tb5 f vss nmos_lvt nfin=3
Ne6 x sec2 n6 vss nmos_lvt nfin=3
Ns6 n6 tb6 f vss nmos_lvt nfin=3
Ne7 x sec3 n7 vss nmos_lvt nfin=3
Ns7 n7 tb7 f vss nmos_lvt nfin=3
* keeper (1 fin: holds x high between precharge and the first stack; x low is refreshed by the enabled
* stacks every half tap period) and the stop inverter (6 fins: drives the TDC's stop input)
Nkp x stop vdd vdd pmos_lvt nfin=1
Nop stop x vdd vdd pmos_lvt nfin=6
Non stop x vss vss nmos_lvt nfin=6
* start replica: rb -> the tap inverter and its capacitor -> stack (enable at vdd) -> footer copy at vdd
* -> xs with the keeper and the stop inverter; Cxs (0.45 fF, an estimate: 0.3 fF was set for 2-fin
* stacks, scaled by the drain fins, 7 x 3 + 2 against 7 x 2 + 2) stands in for the seven idle stacks and
* the precharge device on x; xs is reset through a 1-fin PMOS by ra while the reference is low
Nrtp rtb rb vdd vdd pmos_lvt nfin=1
Nrtn rtb rb vss vss nmos_lvt nfin=2
Crt  rtb vss {3f*kc}
Nse xs vdd ns vss nmos_lvt nfin=3
Nss ns rtb fs vss nmos_lvt nfin=3
Nsf fs vdd vss vss nmos_lvt nfin=8
Nsu xs ra  vdd vdd pmos_lvt nfin=1
Nsk xs start vdd vdd pmos_lvt nfin=1
Cxs xs vss {0.45f*kc}
Nstp start xs vdd vdd pmos_lvt nfin=6
Nstn start xs vss vss nmos_lvt nfin=6
* Cst (1 fF, an estimate) stands in for the difference between the TDC's stop input and its start input
Cst start vss {1f*kc}
* wire: local nets 0.15 fF, output nets (start, stop) 1 fF; the sec nets carry theirs in the samplers
Cw_ra ra vss {0.15f*kc*wire}
Cw_ck ck vss {0.15f*kc*wire}
Cw_y y vss {0.15f*kc*wire}
Cw_pcb pcb vss {0.15f*kc*wire}
Cw_m m vss {0.15f*kc*wire}
Cw_x x vss {0.15f*kc*wire}
Cw_f f vss {0.15f*kc*wire}
Cw_xs xs vss {0.15f*kc*wire}
Cw_ns ns vss {0.15f*kc*wire}
Cw_fs fs vss {0.15f*kc*wire}
Cw_rtb rtb vss {0.15f*kc*wire}
Cw_tb0 tb0 vss {0.15f*kc*wire}
Cw_tb1 tb1 vss {0.15f*kc*wire}
Cw_tb2 tb2 vss {0.15f*kc*wire}
Cw_tb3 tb3 vss {0.15f*kc*wire}
Cw_tb4 tb4 vss {0.15f*kc*wire}
Cw_tb5 tb5 vss {0.15f*kc*wire}
Cw_tb6 tb6 vss {0.15f*kc*wire}
Cw_tb7 tb7 vss {0.15f*kc*wire}
Cw_n0 n0 vss {0.15f*kc*wire}
Cw_n1 n1 vss {0.15f*kc*wire}
Cw_n2 n2 vss {0.15f*kc*wire}
Cw_n3 n3 vss {0.15f*kc*wire}
Cw_n4 n4 vss {0.15f*kc*wire}
Cw_n5 n5 vss {0.15f*kc*wire}
Cw_n6 n6 vss {0.15f*kc*wire}
Cw_n7 n7 vss {0.15f*kc*wire}
Cw_start start vss {1f*kc*wire}
Cw_stop stop vss {1f*kc*wire}
.ends phsel
