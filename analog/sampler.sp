* sampler: sense-amplifier flip-flop, used differentially only (d against its complement db). 17 FinFETs.
* StrongARM front end and a static set/reset output latch: q = 1, qb = 0 when d > db at clk rising, held.
.subckt sampler vdd vss clk d db q qb
* tail: 16 fins, the common-mode discharge sets the decision time (12 fins: about 1 ps slower at ss)
Nt   t   clk vss vss nmos_lvt nfin=16
* input pair: 4 fins each. 5 and 6 fins are faster (at ss 20.4 and 19.6 ps against 21.6) but resolve
* more slowly near the decision point, and at ff DR-5's sweep then read a sector change with the old
* tap's stop
Nd   sa  d   t   vss nmos_lvt nfin=4
Ndb  sb  db  t   vss nmos_lvt nfin=4
* regenerative pair: 9-fin n (8 or 10: within 0.1 ps at ss); 2-fin p holds the losing node at vdd while
* clk is high (4 fins: 1 ps slower at ss)
Nna  a   b   sa  vss nmos_lvt nfin=9
Nnb  b   a   sb  vss nmos_lvt nfin=9
Npa  a   b   vdd vdd pmos_lvt nfin=2
Npb  b   a   vdd vdd pmos_lvt nfin=2
* precharge of a and b, 1 fin each: about 2 ns of low phase to recharge 0.3 fF
Nca  a   clk vdd vdd pmos_lvt nfin=1
Ncb  b   clk vdd vdd pmos_lvt nfin=1
* output drivers: q and qb carry 1 fF of wire plus a 3-fin gate in phsel. The PMOS pull-downs (20 fins)
* set the falling output, the slower edge, the pull-ups (7 fins) the rising one (16 fins: 0.3 ps slower at ss)
Nsq  q   a   vdd vdd pmos_lvt nfin=7
Nrq  q   b   vss vdd pmos_lvt nfin=20
Nsqb qb  b   vdd vdd pmos_lvt nfin=7
Nrqb qb  a   vss vdd pmos_lvt nfin=20
* keeper inverters: 1-fin p (the drivers pull up against nothing stronger), 2-fin n (completes the
* falling output below the PMOS pull-down's threshold; 3 fins fight the rising driver longer)
Nkp1 q   qb  vdd vdd pmos_lvt nfin=1
Nkn1 q   qb  vss vss nmos_lvt nfin=2
Nkp2 qb  q   vdd vdd pmos_lvt nfin=1
Nkn2 qb  q   vss vss nmos_lvt nfin=2
* neutralisation: an input edge couples into the floating sa (sb) through the input device's
* gate-drain capacitance; the same capacitance from the opposite input cancels it
Cna  sa  db  0.05f
Cnb  sb  d   0.05f
* t against the tail's gate-drain coupling: with wire alone the rising clock pumped t to 0.77 V at ff,
* over vdd and 70 mV over sa and sb, and ngspice stopped as the tail opened at a 2.5 ps step ("timestep
* too small"); with 0.35 fF more t peaks at 0.73 V, within 20 mV of sa and sb
Ct   t   vss {0.35f*kc}
* wire: local nets, and the two output nets
Cwt  t   vss {0.15f*kc*wire}
Cwsa sa  vss {0.15f*kc*wire}
Cwsb sb  vss {0.15f*kc*wire}
Cwa  a   vss {0.15f*kc*wire}
Cwb  b   vss {0.15f*kc*wire}
Cwq  q   vss {1f*kc*wire}
Cwqb qb  vss {1f*kc*wire}
.ends sampler
