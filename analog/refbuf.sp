* refbuf: inverting input buffer, one stage. 2 FinFETs.
* The same cell buffers the reference into the phase selector (ref_s = NOT ref) and, as a second copy,
* into its samplers' clock driver (refc = NOT ref, so that driver's gates do not load ref_s), each tap
* pin into the phase selector (the replica that makes both detector inputs pin-referred: q_j = NOT p_j),
* and, as
* refbuf2 (two cells in series, so ref2 keeps the reference's polarity), the reference into the divider
* sync, the early/late sampler, the enable retimer and the logic.
* One stage, so the reference's rising edge and every tap's rising edge both leave the buffer as a
* falling edge through the same NMOS: ref and tap paths see matched transitions, not one of each.
* Where it feeds phsel, every copy carries the same load: 1 fF of wire and 6 fins of gate (a sampler
* input of 4 fins and a tap-delay inverter of 1+1 on each tap; the reference inverter of 3+3 on ref).
* 3+3 fins: about a fan-out of 2 with the wire, a sharp edge (about 10 ps at tt) that tracks across
* corners like the phsel's own inverters; on the tap pin it adds 6 fins to the 3 fF already there.
.subckt refbuf vdd vss in out
Np out in vdd vdd pmos_lvt nfin=3
Nn out in vss vss nmos_lvt nfin=3
Cwo out vss {1f*kc*wire}
.ends refbuf
