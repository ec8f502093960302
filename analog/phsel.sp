* phsel: phase selector (parent). The reference edge samples the eight pin-referred taps; a domino OR
* selects the next tap to rise and passes exactly one start and one stop edge per reference cycle.
* After "A 0.5 V Low Power All-Digital Phase-Locked Loop", Section 4.3.2 (phase selector with matched
* delays: every path waits in a delay element until the select has settled).
*   ref      the reference after refbuf;  p0..p7  the taps after tapbuf and a refbuf replica
*   ref_sd = ref + delta (two inverters, about 3 TDC steps) clocks the eight samplers: sec_j = p_j
*            high at ref_sd, held until the next reference rising edge
*   selection: k = the last tap risen, the stack of tap k+1 is enabled. The ring is pseudo-differential
*            (p_(j+4) = NOT p_j), so "sec_(j-1) = 1" is read as "sec_(j+3) = 0": each enable is a PMOS
*            gated directly by a sampler output, no inverters. Where the two samplers disagree at a
*            boundary both neighbouring stacks are enabled and the earlier tap wins (never none, as
*            long as a rising tap is read high no earlier than its falling partner is read low: the
*            sampler threshold sits above mid-rail, which gives that order).
*   stop:    p-domino node x, predischarged by a pulse pc at ref rising that lasts until the select
*            has settled; eight 3-PMOS stacks (tap delayed and inverted, sec_(j+3), sec_j) under a
*            shared header. x can only rise once a cycle: one stop edge, held until the next pc (DR-5).
*   start:   ref_sd through a replica of the tap path (same inverter and load, same stack, same output
*            inverters); falls when ref falls. stop - start = t(tap k+1) - t(ref_sd), in [0, T/8).
*   cal:     port present, NOT implemented (cal = 0 behaviour only; the device budget is spent).
.subckt phsel vdd vss ref p0 p1 p2 p3 p4 p5 p6 p7 cal sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7
+ start stop

* reference path. ref sees the same load as each tap (sampler input 8 fins + tap inverter 2 fins):
* Ni1 (3+3 fins) plus a 4-fin dummy gate. Ni1 -> Ni2 (8+8 fins) drives the eight sampler clocks.
Nr1p rb  ref vdd vdd pmos_lvt nfin=3
Nr1n rb  ref vss vss nmos_lvt nfin=3
Nrdm vss ref vss vss nmos_lvt nfin=4
Nr2p rsd rb  vdd vdd pmos_lvt nfin=8
Nr2n rsd rb  vss vss nmos_lvt nfin=8
* samplers at ref_sd
Xs0 vdd vss rsd p0 sec0 sampler
Xs1 vdd vss rsd p1 sec1 sampler
Xs2 vdd vss rsd p2 sec2 sampler
Xs3 vdd vss rsd p3 sec3 sampler
Xs4 vdd vss rsd p4 sec4 sampler
Xs5 vdd vss rsd p5 sec5 sampler
Xs6 vdd vss rsd p6 sec6 sampler
Xs7 vdd vss rsd p7 sec7 sampler

* tap delay D_m: one 1-fin inverter into 6f*kc per tap. It must outlast the select (delta + sampler
* clk-to-q) so that the enable is settled before any tap edge reaches the stacks.
Ntp0 tb0 p0 vdd vdd pmos_lvt nfin=1
Ntn0 tb0 p0 vss vss nmos_lvt nfin=1
Ct0  tb0 vss {6f*kc}
Ntp1 tb1 p1 vdd vdd pmos_lvt nfin=1
Ntn1 tb1 p1 vss vss nmos_lvt nfin=1
Ct1  tb1 vss {6f*kc}
Ntp2 tb2 p2 vdd vdd pmos_lvt nfin=1
Ntn2 tb2 p2 vss vss nmos_lvt nfin=1
Ct2  tb2 vss {6f*kc}
Ntp3 tb3 p3 vdd vdd pmos_lvt nfin=1
Ntn3 tb3 p3 vss vss nmos_lvt nfin=1
Ct3  tb3 vss {6f*kc}
Ntp4 tb4 p4 vdd vdd pmos_lvt nfin=1
Ntn4 tb4 p4 vss vss nmos_lvt nfin=1
Ct4  tb4 vss {6f*kc}
Ntp5 tb5 p5 vdd vdd pmos_lvt nfin=1
Ntn5 tb5 p5 vss vss nmos_lvt nfin=1
Ct5  tb5 vss {6f*kc}
Ntp6 tb6 p6 vdd vdd pmos_lvt nfin=1
Ntn6 tb6 p6 vss vss nmos_lvt nfin=1
Ct6  tb6 vss {6f*kc}
Ntp7 tb7 p7 vdd vdd pmos_lvt nfin=1
Ntn7 tb7 p7 vss vss nmos_lvt nfin=1
Ct7  tb7 vss {6f*kc}

* precharge pulse pc: high from ref rising (rb falls) until z rises, delta + the sampler's clk-to-q
* plus margin after ref_sd, and before the earliest delayed tap edge can open a stack
Nyp y   rsd vdd vdd pmos_lvt nfin=1
Nyn y   rsd vss vss nmos_lvt nfin=1
Cy  y   vss {1.2f*kc}
Nzp z   y   vdd vdd pmos_lvt nfin=1
Nzn z   y   vss vss nmos_lvt nfin=1
Npc1 pcm rb  vdd vdd pmos_lvt nfin=2
Npc2 pc  z   pcm vdd pmos_lvt nfin=2
Npc3 pc  rb  vss vss nmos_lvt nfin=1
Npc4 pc  z   vss vss nmos_lvt nfin=1
* domino: header (8 fins, off during pc), predischarge (4 fins), eight stacks of 3-fin PMOS
Nhd  h   pc  vdd vdd pmos_lvt nfin=8
Npd  x   pc  vss vss nmos_lvt nfin=4
Nk0a n10 tb0 h   vdd pmos_lvt nfin=3
Nk0b n20 sec3 n10 vdd pmos_lvt nfin=3
Nk0c x   sec0 n20 vdd pmos_lvt nfin=3
Nk1a n11 tb1 h   vdd pmos_lvt nfin=3
Nk1b n21 sec4 n11 vdd pmos_lvt nfin=3
Nk1c x   sec1 n21 vdd pmos_lvt nfin=3
Nk2a n12 tb2 h   vdd pmos_lvt nfin=3
Nk2b n22 sec5 n12 vdd pmos_lvt nfin=3
Nk2c x   sec2 n22 vdd pmos_lvt nfin=3
Nk3a n13 tb3 h   vdd pmos_lvt nfin=3
Nk3b n23 sec6 n13 vdd pmos_lvt nfin=3
Nk3c x   sec3 n23 vdd pmos_lvt nfin=3
Nk4a n14 tb4 h   vdd pmos_lvt nfin=3
Nk4b n24 sec7 n14 vdd pmos_lvt nfin=3
Nk4c x   sec4 n24 vdd pmos_lvt nfin=3
Nk5a n15 tb5 h   vdd pmos_lvt nfin=3
Nk5b n25 sec0 n15 vdd pmos_lvt nfin=3
Nk5c x   sec5 n25 vdd pmos_lvt nfin=3
Nk6a n16 tb6 h   vdd pmos_lvt nfin=3
Nk6b n26 sec1 n16 vdd pmos_lvt nfin=3
Nk6c x   sec6 n26 vdd pmos_lvt nfin=3
Nk7a n17 tb7 h   vdd pmos_lvt nfin=3
Nk7b n27 sec2 n17 vdd pmos_lvt nfin=3
Nk7c x   sec7 n27 vdd pmos_lvt nfin=3
* keeper (holds x high for the rest of the cycle), output inverters
Nkp  x   xb  vdd vdd pmos_lvt nfin=1
Nxp  xb  x   vdd vdd pmos_lvt nfin=1
Nxn  xb  x   vss vss nmos_lvt nfin=1
Nop  stop xb vdd vdd pmos_lvt nfin=4
Non  stop xb vss vss nmos_lvt nfin=4
* start: replica of one tap path from ref_sd (same inverter; its load 4.9f*kc, less than a tap's,
* because ref_sd's edge is slower than a tap's (8 sampler clocks); header and stack with the enables
* tied on, same output inverters); xs is pulled low while ref is low (rb high), so it does not fight the stack, 0.3f*kc stands in for
* the seven idle stacks and the keeper on x
Nsip rtb rsd vdd vdd pmos_lvt nfin=1
Nsin rtb rsd vss vss nmos_lvt nfin=1
Csi  rtb vss {4.9f*kc}
Nsh  hs  vss vdd vdd pmos_lvt nfin=8
Nsa  s1  rtb hs  vdd pmos_lvt nfin=3
Nsb  s2  vss s1  vdd pmos_lvt nfin=3
Nsc  xs  vss s2  vdd pmos_lvt nfin=3
Nspd xs  rb  vss vss nmos_lvt nfin=4
Cxs  xs  vss {0.3f*kc}
Nxsp xsb xs  vdd vdd pmos_lvt nfin=1
Nxsn xsb xs  vss vss nmos_lvt nfin=1
* stands in for the keeper gate that xb carries
Cxsb xsb vss {0.2f*kc}
Nstp start xsb vdd vdd pmos_lvt nfin=4
Nstn start xsb vss vss nmos_lvt nfin=4
* wire: local nets 0.15 fF, output nets (start, stop) 1 fF; the sec nets carry theirs in the samplers
Cw_rb rb vss {0.15f*kc*wire}
Cw_rsd rsd vss {0.15f*kc*wire}
Cw_y y vss {0.15f*kc*wire}
Cw_z z vss {0.15f*kc*wire}
Cw_pcm pcm vss {0.15f*kc*wire}
Cw_pc pc vss {0.15f*kc*wire}
Cw_h h vss {0.15f*kc*wire}
Cw_x x vss {0.15f*kc*wire}
Cw_xb xb vss {0.15f*kc*wire}
Cw_rtb rtb vss {0.15f*kc*wire}
Cw_hs hs vss {0.15f*kc*wire}
Cw_s1 s1 vss {0.15f*kc*wire}
Cw_s2 s2 vss {0.15f*kc*wire}
Cw_xs xs vss {0.15f*kc*wire}
Cw_xsb xsb vss {0.15f*kc*wire}
Cw_tb0 tb0 vss {0.15f*kc*wire}
Cw_tb1 tb1 vss {0.15f*kc*wire}
Cw_tb2 tb2 vss {0.15f*kc*wire}
Cw_tb3 tb3 vss {0.15f*kc*wire}
Cw_tb4 tb4 vss {0.15f*kc*wire}
Cw_tb5 tb5 vss {0.15f*kc*wire}
Cw_tb6 tb6 vss {0.15f*kc*wire}
Cw_tb7 tb7 vss {0.15f*kc*wire}
Cw_n10 n10 vss {0.15f*kc*wire}
Cw_n11 n11 vss {0.15f*kc*wire}
Cw_n12 n12 vss {0.15f*kc*wire}
Cw_n13 n13 vss {0.15f*kc*wire}
Cw_n14 n14 vss {0.15f*kc*wire}
Cw_n15 n15 vss {0.15f*kc*wire}
Cw_n16 n16 vss {0.15f*kc*wire}
Cw_n17 n17 vss {0.15f*kc*wire}
Cw_n20 n20 vss {0.15f*kc*wire}
Cw_n21 n21 vss {0.15f*kc*wire}
Cw_n22 n22 vss {0.15f*kc*wire}
Cw_n23 n23 vss {0.15f*kc*wire}
Cw_n24 n24 vss {0.15f*kc*wire}
Cw_n25 n25 vss {0.15f*kc*wire}
Cw_n26 n26 vss {0.15f*kc*wire}
Cw_n27 n27 vss {0.15f*kc*wire}
Cw_start start vss {1f*kc*wire}
Cw_stop  stop  vss {1f*kc*wire}
.ends phsel
