* tapbuf: non-inverting tap buffer, ring node -> tap pin. 4 FinFETs.
* The tap pin carries 3 fF*kc of interpolator and wire (placed at the top, not here) plus one refbuf
* input and its own 1 fF of wire.
.subckt tapbuf vdd vss in out
* first stage: 10 fins, threshold mismatch (its 2 fins held 73 % of the spacing variance)
Np1 m  in vdd vdd pmos_lvt nfin=10
Nn1 m  in vss vss nmos_lvt nfin=10
* second stage: 20 fins, a fan-out of 2 from the first, the pin's edge
Np2 out m vdd vdd pmos_lvt nfin=20
Nn2 out m vss vss nmos_lvt nfin=20
Cwm  m   vss {0.15f*kc*wire}
Cwo  out vss {1f*kc*wire}
.ends tapbuf
