* refbuf: non-inverting input buffer. 4 FinFETs. The same cell buffers the reference into the phase
* selector, each tap pin into the phase selector (the replica that makes both detector inputs
* pin-referred) and, as refbuf2, the reference into the divider sync, early/late sampler and logic.
* Where it feeds phsel, phsel presents the same input load on ref and on every tap (a sampler input and
* a tap delay inverter; on ref, an inverter and a dummy gate of equal fins), so every detector copy sees
* one load and the buffer delays cancel. First stage 2+2 fins: a small load on the tap pin. Second
* stage 6+6 fins: drives about 1 fF of phsel input plus 1 fF of wire with a sharp (about 10 ps) edge.
.subckt refbuf vdd vss in out
Np1 m  in vdd vdd pmos_lvt nfin=2
Nn1 m  in vss vss nmos_lvt nfin=2
Np2 out m vdd vdd pmos_lvt nfin=6
Nn2 out m vss vss nmos_lvt nfin=6
Cwm  m   vss {0.15f*kc*wire}
Cwo  out vss {1f*kc*wire}
.ends refbuf
