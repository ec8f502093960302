* enff: the DCO's enable retimer, a static flop with d at 1 and an asynchronous clear. 20 FinFETs.
* enr rises on the first rising edge of ref with en high, and falls with en at once, with or without ref.
.subckt enff vdd vss ref en enr
* en inverted for the master's clear: 1+1 fins, it drives two 1-fin gates
Nip  enb  en   vdd  vdd pmos_lvt nfin=1
Nin  enb  en   vss  vss nmos_lvt nfin=1
* master, m = NOT(enb OR (ref AND mb)): set while ref is low and en high, held while ref is high, cleared
* by en low. Every node is driven by a complementary gate, never ratioed: no keeper to fight, none to leak.
* 1 fin each: m has a whole low phase of ref to settle
Nm1  m    enb  vss  vss nmos_lvt nfin=1
Nm2  m    ref  xm   vss nmos_lvt nfin=1
Nm3  xm   mb   vss  vss nmos_lvt nfin=1
Nm4  ym   enb  vdd  vdd pmos_lvt nfin=1
Nm5  m    ref  ym   vdd pmos_lvt nfin=1
Nm6  m    mb   ym   vdd pmos_lvt nfin=1
Nm7  mb   m    vdd  vdd pmos_lvt nfin=1
Nm8  mb   m    vss  vss nmos_lvt nfin=1
* slave, enrb = NOT((ref AND m) OR (en AND enr)): set by ref rising with m, held by itself while en is
* high, cleared by en low through the hold term (and by m a gate later). 4 fins each: ref2 to enr 40 ps
* at ss (2 fins: 49), en low to enr low 20 ps
Ns1  enrb ref  xs1  vss nmos_lvt nfin=4
Ns2  xs1  m    vss  vss nmos_lvt nfin=4
Ns3  enrb en   xs2  vss nmos_lvt nfin=4
Ns4  xs2  enr  vss  vss nmos_lvt nfin=4
Ns5  ys   ref  vdd  vdd pmos_lvt nfin=4
Ns6  ys   m    vdd  vdd pmos_lvt nfin=4
Ns7  enrb en   ys   vdd pmos_lvt nfin=4
Ns8  enrb enr  ys   vdd pmos_lvt nfin=4
* output: 6+6 fins into the dco's en (a 24-fin hold device and its 2+2-fin inverter) and 1 fF of wire,
* about a fan-out of 3 (8+8: 0.4 ps faster at ss)
Nop  enr  enrb vdd  vdd pmos_lvt nfin=6
Non  enr  enrb vss  vss nmos_lvt nfin=6
* wire: every local net, and the output net
Cwe  enb  vss {0.15f*kc*wire}
Cwm  m    vss {0.15f*kc*wire}
Cwmb mb   vss {0.15f*kc*wire}
Cwxm xm   vss {0.15f*kc*wire}
Cwym ym   vss {0.15f*kc*wire}
Cwrb enrb vss {0.15f*kc*wire}
Cwx1 xs1  vss {0.15f*kc*wire}
Cwx2 xs2  vss {0.15f*kc*wire}
Cwys ys   vss {0.15f*kc*wire}
Cwq  enr  vss {1f*kc*wire}
.ends enff
