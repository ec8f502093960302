* tapbuf: non-inverting tap buffer, ring node -> tap pin. 4 FinFETs.
* The tap pin carries 3 fF*kc of interpolator and wire (placed at the top, not here) plus one refbuf
* input and its own 1 fF of wire. First stage 2+2 fins: small on the ring node (limit 0.5 fF, not yet measured) and
* twice the minimum fins for threshold mismatch (spacing row, DR-10). Second stage 6+6 fins, estimated
* about 10 ps into the 5 fF of the pin and well under 0.25 mW at 3 GHz.
.subckt tapbuf vdd vss in out
Np1 m  in vdd vdd pmos_lvt nfin=2
Nn1 m  in vss vss nmos_lvt nfin=2
Np2 out m vdd vdd pmos_lvt nfin=6
Nn2 out m vss vss nmos_lvt nfin=6
Cwm  m   vss {0.15f*kc*wire}
Cwo  out vss {1f*kc*wire}
.ends tapbuf
