* dco: two cross-coupled four-stage chains of dcells, 196 FinFETs (docs/analog.md, DCO). Every ring node
* carries one dcell output and input, one dload, a cross-coupling drain and gate, an enable device or its
* dummy, and outside the block a tapbuf input and the divider clock or its dummy.
.subckt dco vdd vss en vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7
* tap map: r0=a0 r1=b1 r2=a2 r3=b3 r4=b0 r5=a1 r6=b2 r7=a3
* cell: in out, its own gate nodes, its partner's (a_k <-> b_k), its driver's (the cell before it)
Xa0 vdd vss vbn vbp r3 r0 gna0 gpa0 gnb0 gpb0 gnb3 gpb3 dcell
Xa1 vdd vss vbn vbp r0 r5 gna1 gpa1 gnb1 gpb1 gna0 gpa0 dcell
Xa2 vdd vss vbn vbp r5 r2 gna2 gpa2 gnb2 gpb2 gna1 gpa1 dcell
Xa3 vdd vss vbn vbp r2 r7 gna3 gpa3 gnb3 gpb3 gna2 gpa2 dcell
Xb0 vdd vss vbn vbp r7 r4 gnb0 gpb0 gna0 gpa0 gna3 gpa3 dcell
Xb1 vdd vss vbn vbp r4 r1 gnb1 gpb1 gna1 gpa1 gnb0 gpb0 dcell
Xb2 vdd vss vbn vbp r1 r6 gnb2 gpb2 gna2 gpa2 gnb1 gpb1 dcell
Xb3 vdd vss vbn vbp r6 r3 gnb3 gpb3 gna3 gpa3 gnb2 gpb2 dcell
* gate-node wire: each net runs to its cell's partner and follower
Cwna0 gna0 vss {0.15f*kc*wire}
Cwna1 gna1 vss {0.15f*kc*wire}
Cwna2 gna2 vss {0.15f*kc*wire}
Cwna3 gna3 vss {0.15f*kc*wire}
Cwnb0 gnb0 vss {0.15f*kc*wire}
Cwnb1 gnb1 vss {0.15f*kc*wire}
Cwnb2 gnb2 vss {0.15f*kc*wire}
Cwnb3 gnb3 vss {0.15f*kc*wire}
Cwpa0 gpa0 vss {0.15f*kc*wire}
Cwpa1 gpa1 vss {0.15f*kc*wire}
Cwpa2 gpa2 vss {0.15f*kc*wire}
Cwpa3 gpa3 vss {0.15f*kc*wire}
Cwpb0 gpb0 vss {0.15f*kc*wire}
Cwpb1 gpb1 vss {0.15f*kc*wire}
Cwpb2 gpb2 vss {0.15f*kc*wire}
Cwpb3 gpb3 vss {0.15f*kc*wire}
* switched loads, one per node, all on the same code lines
Xl0 vdd vss r0 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl1 vdd vss r1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl2 vdd vss r2 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl3 vdd vss r3 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl4 vdd vss r4 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl5 vdd vss r5 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl6 vdd vss r6 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
Xl7 vdd vss r7 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 dload
* cross-coupling a_k <-> b_k: holds each pair complementary and the latched common mode unstable;
* 48 fins: the pairs' skew after a start dies within 1 ns (24 fins left 350 ppm at 1.1 ns at ss)
Nxa0 r0 r4 vss vss nmos_lvt nfin=48
Nxb0 r4 r0 vss vss nmos_lvt nfin=48
Nxa1 r5 r1 vss vss nmos_lvt nfin=48
Nxb1 r1 r5 vss vss nmos_lvt nfin=48
Nxa2 r2 r6 vss vss nmos_lvt nfin=48
Nxb2 r6 r2 vss vss nmos_lvt nfin=48
Nxa3 r7 r3 vss vss nmos_lvt nfin=48
Nxb3 r3 r7 vss vss nmos_lvt nfin=48
* enable: en low holds a0 high and b0 low, the running ring's state just before pair 0 flips (the
* differential mode); releasing both starts both chains at once. 224 fins overpower a0's and b0's
* cells, whose tails are unboosted in a long hold, at every code and corner.
Nenp  r0 en  vdd vdd pmos_lvt nfin=224
Nenn  r4 enb vss vss nmos_lvt nfin=224
* en inverter: 16 fins into the 224-fin gate
Neip  enb en vdd vdd pmos_lvt nfin=16
Nein  enb en vss vss nmos_lvt nfin=16
Cwenb enb vss {0.15f*kc*wire}
* dummies: the off drain of an enable device (224 fins x 11 aF) on each of the other six nodes
Cda1 r5 vss {2.5f*kc}
Cda2 r2 vss {2.5f*kc}
Cda3 r7 vss {2.5f*kc}
Cdb1 r1 vss {2.5f*kc}
Cdb2 r6 vss {2.5f*kc}
Cdb3 r3 vss {2.5f*kc}
.ends dco
