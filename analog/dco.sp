* dco: pseudo-differential ring of two cross-coupled four-stage chains of bootstrapped dcells
* (156 FinFETs: 8 dcells 48, 8 dloads 88, cross-coupling 8, enable 4, fixed loads 8).
* Chain A a0..a3, chain B b0..b3; a3 drives b0 and b3 drives a0 (the crossing). Each pair (a_k, b_k)
* flips once per stage delay T/8, one node rising and one falling, so the rising edges come in the
* order a0, b1, a2, b3, b0, a1, b2, a3, T/8 apart (checked in benches/decks/dco_tune.sp).
* Every ring node: one dcell output (its 1 fF output wire is the r-port net's wire, counted once),
* one dcell input, one dload, one cross-coupling drain and gate, one enable device or its dummy,
* one fixed load, and outside the block one tapbuf input and the divider clock or its dummy.
.subckt dco vdd vss en vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7
* tap map: r0=a0 r1=b1 r2=a2 r3=b3 r4=b0 r5=a1 r6=b2 r7=a3
Xa0 vdd vss vbn vbp r3 r0 dcell
Xa1 vdd vss vbn vbp r0 r5 dcell
Xa2 vdd vss vbn vbp r5 r2 dcell
Xa3 vdd vss vbn vbp r2 r7 dcell
Xb0 vdd vss vbn vbp r7 r4 dcell
Xb1 vdd vss vbn vbp r4 r1 dcell
Xb2 vdd vss vbn vbp r1 r6 dcell
Xb3 vdd vss vbn vbp r6 r3 dcell
* switched loads, one per node, all on the same code lines
Xl0 vdd vss r0 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl1 vdd vss r1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl2 vdd vss r2 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl3 vdd vss r3 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl4 vdd vss r4 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl5 vdd vss r5 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl6 vdd vss r6 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl7 vdd vss r7 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
* cross-coupling a_k <-> b_k: one NMOS pair per stage. Makes the common-mode (latched) state of the
* eight-inverter loop unstable and holds each pair complementary. 4 fins: stronger pairs slow the
* ring (8 fins: -4 %) without improving the settled spacing.
Nxa0 r0 r4 vss vss nmos_lvt nfin=4
Nxb0 r4 r0 vss vss nmos_lvt nfin=4
Nxa1 r5 r1 vss vss nmos_lvt nfin=4
Nxb1 r1 r5 vss vss nmos_lvt nfin=4
Nxa2 r2 r6 vss vss nmos_lvt nfin=4
Nxb2 r6 r2 vss vss nmos_lvt nfin=4
Nxa3 r7 r3 vss vss nmos_lvt nfin=4
Nxb3 r3 r7 vss vss nmos_lvt nfin=4
* enable: en low holds a0 high and b0 low, the state of the running ring just before pair 0 flips,
* i.e. already the differential mode; releasing both starts both chains at once. 24 fins to
* overpower a0's and b0's cells (their tails are unboosted in a long hold) at every code and corner.
Nenp  r0 en  vdd vdd pmos_lvt nfin=24
Nenn  r4 enb vss vss nmos_lvt nfin=24
Neip  enb en vdd vdd pmos_lvt nfin=2
Nein  enb en vss vss nmos_lvt nfin=2
Cwenb enb vss {0.15f*kc*wire}
* dummies: the enable devices put an off drain (24 fins x 11 aF) on a0 and b0; the other six nodes
* get the same capacitance
Cda1 r5 vss {0.27f*kc}
Cda2 r2 vss {0.27f*kc}
Cda3 r7 vss {0.27f*kc}
Cdb1 r1 vss {0.27f*kc}
Cdb2 r6 vss {0.27f*kc}
Cdb3 r3 vss {0.27f*kc}
* fixed load per node: NMOS gate capacitor, source and drain on vss (~47 aF per fin over the swing).
* A FinFET rather than an ideal capacitor: it does not take the +-15 % capacitor spread, so the
* ring's speed spreads less over the corners (at an equal slow-corner top, the fast-corner bottom
* came out 9 % lower than with an ideal 5 fF). It loads the upper half of the swing, balancing the
* dload, which loads the lower half. 105 fins put the slow corner's top band at 3.55..3.98 GHz.
Nfx0 vss r0 vss vss nmos_lvt nfin=105
Nfx1 vss r1 vss vss nmos_lvt nfin=105
Nfx2 vss r2 vss vss nmos_lvt nfin=105
Nfx3 vss r3 vss vss nmos_lvt nfin=105
Nfx4 vss r4 vss vss nmos_lvt nfin=105
Nfx5 vss r5 vss vss nmos_lvt nfin=105
Nfx6 vss r6 vss vss nmos_lvt nfin=105
Nfx7 vss r7 vss vss nmos_lvt nfin=105
.ends dco
