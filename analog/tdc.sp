* tdc: 16-cell delay-line time-to-digital converter (PIPRA phase detector fine stage)
* Ports: vdd vss start stop t0..t15 (thermometer, t0 first).
* t_i = 1 when the start edge has passed cell i before stop rose; the code is captured at stop
* rising and held statically (resistive keeper loop, no purely dynamic node) until stop falls at
* the next reference edge. One inverter per step, alternate polarity: even cells see their node
* fall, odd cells see it rise; even cells read qb (inverted), odd cells read r (true level).
* Cell: transmission gate (n: sb, p: stop) writes q from the delay node while stop is low;
* I1 q->qb, I2 qb->r, keeper resistor r->q closes the loop. The port hangs on qb or r, never on
* q, so its 1 fF*wire does not load the delay line; the other of qb/r gets an equal dummy so
* every cell is identical. FinFETs: 16 x 2 delay + 2 stop inverter + 16 x 6 latch = 130.
* Uses kc, kr, wire from the deck.
.subckt tdc vdd vss start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
* shared stop inverter: sb = not stop drives the 16 n-halves of the transmission gates
Nsp sb stop vdd vdd pmos_lvt nfin=6   $ 16 gates of 1 fin: 6 fins keep the sb fall near 3 ps, small skew to stop
Nsn sb stop vss vss nmos_lvt nfin=6   $ balanced with the p side
Csb sb vss {0.15f*kc*wire}
* delay line, one inverter per step

Nd0p n1 start vdd vdd pmos_lvt nfin=3  $ 3/3 fins: about 5.4 ps per step at tt with the latch load, P/N balanced for equal rise/fall
Nd0n n1 start vss vss nmos_lvt nfin=3
Cn1 n1 vss {0.15f*kc*wire}
Nd1p n2 n1 vdd vdd pmos_lvt nfin=3
Nd1n n2 n1 vss vss nmos_lvt nfin=3
Cn2 n2 vss {0.15f*kc*wire}
Nd2p n3 n2 vdd vdd pmos_lvt nfin=3
Nd2n n3 n2 vss vss nmos_lvt nfin=3
Cn3 n3 vss {0.15f*kc*wire}
Nd3p n4 n3 vdd vdd pmos_lvt nfin=3
Nd3n n4 n3 vss vss nmos_lvt nfin=3
Cn4 n4 vss {0.15f*kc*wire}
Nd4p n5 n4 vdd vdd pmos_lvt nfin=3
Nd4n n5 n4 vss vss nmos_lvt nfin=3
Cn5 n5 vss {0.15f*kc*wire}
Nd5p n6 n5 vdd vdd pmos_lvt nfin=3
Nd5n n6 n5 vss vss nmos_lvt nfin=3
Cn6 n6 vss {0.15f*kc*wire}
Nd6p n7 n6 vdd vdd pmos_lvt nfin=3
Nd6n n7 n6 vss vss nmos_lvt nfin=3
Cn7 n7 vss {0.15f*kc*wire}
Nd7p n8 n7 vdd vdd pmos_lvt nfin=3
Nd7n n8 n7 vss vss nmos_lvt nfin=3
Cn8 n8 vss {0.15f*kc*wire}
Nd8p n9 n8 vdd vdd pmos_lvt nfin=3
Nd8n n9 n8 vss vss nmos_lvt nfin=3
Cn9 n9 vss {0.15f*kc*wire}
Nd9p n10 n9 vdd vdd pmos_lvt nfin=3
Nd9n n10 n9 vss vss nmos_lvt nfin=3
Cn10 n10 vss {0.15f*kc*wire}
Nd10p n11 n10 vdd vdd pmos_lvt nfin=3
Nd10n n11 n10 vss vss nmos_lvt nfin=3
Cn11 n11 vss {0.15f*kc*wire}
Nd11p n12 n11 vdd vdd pmos_lvt nfin=3
Nd11n n12 n11 vss vss nmos_lvt nfin=3
Cn12 n12 vss {0.15f*kc*wire}
Nd12p n13 n12 vdd vdd pmos_lvt nfin=3
Nd12n n13 n12 vss vss nmos_lvt nfin=3
Cn13 n13 vss {0.15f*kc*wire}
Nd13p n14 n13 vdd vdd pmos_lvt nfin=3
Nd13n n14 n13 vss vss nmos_lvt nfin=3
Cn14 n14 vss {0.15f*kc*wire}
Nd14p n15 n14 vdd vdd pmos_lvt nfin=3
Nd14n n15 n14 vss vss nmos_lvt nfin=3
Cn15 n15 vss {0.15f*kc*wire}
Nd15p n16 n15 vdd vdd pmos_lvt nfin=3
Nd15n n16 n15 vss vss nmos_lvt nfin=3
Cn16 n16 vss {0.15f*kc*wire}
Cdum n16 vss {0.36f*kc}   $ dummy for the gate of a 17th 3/3 inverter (0.36 fF measured at tt) so the last step matches
* latch cells
* cell 0: node n1 falls when the start edge passes; t0 = qb
Nw0 q0 sb n1 vss nmos_lvt nfin=1  $ TG n half: 1 fin, closes last (sb), small so the falling write does not outrun the rising one
Nv0 q0 stop n1 vdd pmos_lvt nfin=2  $ TG p half: 2 fins, closes first (stop), sized so odd and even cells decide at equal offsets at tt
Na0p t0 q0 vdd vdd pmos_lvt nfin=1  $ I1: trip point pulled low (1p/3n) to balance the rising and falling decisions
Na0n t0 q0 vss vss nmos_lvt nfin=3
Nk0p r0 t0 vdd vdd pmos_lvt nfin=2  $ I2: drives the 1 fF on r and the keeper
Nk0n r0 t0 vss vss nmos_lvt nfin=2
Rk0 r0 q0 {200k*kr}  $ keeper: weak enough that the TG writes q without a fight, holds q static against leakage
Cq0 q0 vss {0.15f*kc*wire}
Ct0 t0 vss {1f*kc*wire}  $ output port wire
Cr0 r0 vss {1f*kc*wire}  $ dummy equal to the port wire: every cell identical
* cell 1: node n2 rises when the start edge passes; t1 = r
Nw1 q1 sb n2 vss nmos_lvt nfin=1
Nv1 q1 stop n2 vdd pmos_lvt nfin=2
Na1p qb1 q1 vdd vdd pmos_lvt nfin=1
Na1n qb1 q1 vss vss nmos_lvt nfin=3
Nk1p t1 qb1 vdd vdd pmos_lvt nfin=2
Nk1n t1 qb1 vss vss nmos_lvt nfin=2
Rk1 t1 q1 {200k*kr}
Cq1 q1 vss {0.15f*kc*wire}
Cqb1 qb1 vss {1f*kc*wire}
Ct1 t1 vss {1f*kc*wire}
* cell 2: node n3 falls when the start edge passes; t2 = qb
Nw2 q2 sb n3 vss nmos_lvt nfin=1
Nv2 q2 stop n3 vdd pmos_lvt nfin=2
Na2p t2 q2 vdd vdd pmos_lvt nfin=1
Na2n t2 q2 vss vss nmos_lvt nfin=3
Nk2p r2 t2 vdd vdd pmos_lvt nfin=2
Nk2n r2 t2 vss vss nmos_lvt nfin=2
Rk2 r2 q2 {200k*kr}
Cq2 q2 vss {0.15f*kc*wire}
Ct2 t2 vss {1f*kc*wire}
Cr2 r2 vss {1f*kc*wire}
* cell 3: node n4 rises when the start edge passes; t3 = r
Nw3 q3 sb n4 vss nmos_lvt nfin=1
Nv3 q3 stop n4 vdd pmos_lvt nfin=2
Na3p qb3 q3 vdd vdd pmos_lvt nfin=1
Na3n qb3 q3 vss vss nmos_lvt nfin=3
Nk3p t3 qb3 vdd vdd pmos_lvt nfin=2
Nk3n t3 qb3 vss vss nmos_lvt nfin=2
Rk3 t3 q3 {200k*kr}
Cq3 q3 vss {0.15f*kc*wire}
Cqb3 qb3 vss {1f*kc*wire}
Ct3 t3 vss {1f*kc*wire}
* cell 4: node n5 falls when the start edge passes; t4 = qb
Nw4 q4 sb n5 vss nmos_lvt nfin=1
Nv4 q4 stop n5 vdd pmos_lvt nfin=2
Na4p t4 q4 vdd vdd pmos_lvt nfin=1
Na4n t4 q4 vss vss nmos_lvt nfin=3
Nk4p r4 t4 vdd vdd pmos_lvt nfin=2
Nk4n r4 t4 vss vss nmos_lvt nfin=2
Rk4 r4 q4 {200k*kr}
Cq4 q4 vss {0.15f*kc*wire}
Ct4 t4 vss {1f*kc*wire}
Cr4 r4 vss {1f*kc*wire}
* cell 5: node n6 rises when the start edge passes; t5 = r
Nw5 q5 sb n6 vss nmos_lvt nfin=1
Nv5 q5 stop n6 vdd pmos_lvt nfin=2
Na5p qb5 q5 vdd vdd pmos_lvt nfin=1
Na5n qb5 q5 vss vss nmos_lvt nfin=3
Nk5p t5 qb5 vdd vdd pmos_lvt nfin=2
Nk5n t5 qb5 vss vss nmos_lvt nfin=2
Rk5 t5 q5 {200k*kr}
Cq5 q5 vss {0.15f*kc*wire}
Cqb5 qb5 vss {1f*kc*wire}
Ct5 t5 vss {1f*kc*wire}
* cell 6: node n7 falls when the start edge passes; t6 = qb
Nw6 q6 sb n7 vss nmos_lvt nfin=1
Nv6 q6 stop n7 vdd pmos_lvt nfin=2
Na6p t6 q6 vdd vdd pmos_lvt nfin=1
Na6n t6 q6 vss vss nmos_lvt nfin=3
Nk6p r6 t6 vdd vdd pmos_lvt nfin=2
Nk6n r6 t6 vss vss nmos_lvt nfin=2
Rk6 r6 q6 {200k*kr}
Cq6 q6 vss {0.15f*kc*wire}
Ct6 t6 vss {1f*kc*wire}
Cr6 r6 vss {1f*kc*wire}
* cell 7: node n8 rises when the start edge passes; t7 = r
Nw7 q7 sb n8 vss nmos_lvt nfin=1
Nv7 q7 stop n8 vdd pmos_lvt nfin=2
Na7p qb7 q7 vdd vdd pmos_lvt nfin=1
Na7n qb7 q7 vss vss nmos_lvt nfin=3
Nk7p t7 qb7 vdd vdd pmos_lvt nfin=2
Nk7n t7 qb7 vss vss nmos_lvt nfin=2
Rk7 t7 q7 {200k*kr}
Cq7 q7 vss {0.15f*kc*wire}
Cqb7 qb7 vss {1f*kc*wire}
Ct7 t7 vss {1f*kc*wire}
* cell 8: node n9 falls when the start edge passes; t8 = qb
Nw8 q8 sb n9 vss nmos_lvt nfin=1
Nv8 q8 stop n9 vdd pmos_lvt nfin=2
Na8p t8 q8 vdd vdd pmos_lvt nfin=1
Na8n t8 q8 vss vss nmos_lvt nfin=3
Nk8p r8 t8 vdd vdd pmos_lvt nfin=2
Nk8n r8 t8 vss vss nmos_lvt nfin=2
Rk8 r8 q8 {200k*kr}
Cq8 q8 vss {0.15f*kc*wire}
Ct8 t8 vss {1f*kc*wire}
Cr8 r8 vss {1f*kc*wire}
* cell 9: node n10 rises when the start edge passes; t9 = r
Nw9 q9 sb n10 vss nmos_lvt nfin=1
Nv9 q9 stop n10 vdd pmos_lvt nfin=2
Na9p qb9 q9 vdd vdd pmos_lvt nfin=1
Na9n qb9 q9 vss vss nmos_lvt nfin=3
Nk9p t9 qb9 vdd vdd pmos_lvt nfin=2
Nk9n t9 qb9 vss vss nmos_lvt nfin=2
Rk9 t9 q9 {200k*kr}
Cq9 q9 vss {0.15f*kc*wire}
Cqb9 qb9 vss {1f*kc*wire}
Ct9 t9 vss {1f*kc*wire}
* cell 10: node n11 falls when the start edge passes; t10 = qb
Nw10 q10 sb n11 vss nmos_lvt nfin=1
Nv10 q10 stop n11 vdd pmos_lvt nfin=2
Na10p t10 q10 vdd vdd pmos_lvt nfin=1
Na10n t10 q10 vss vss nmos_lvt nfin=3
Nk10p r10 t10 vdd vdd pmos_lvt nfin=2
Nk10n r10 t10 vss vss nmos_lvt nfin=2
Rk10 r10 q10 {200k*kr}
Cq10 q10 vss {0.15f*kc*wire}
Ct10 t10 vss {1f*kc*wire}
Cr10 r10 vss {1f*kc*wire}
* cell 11: node n12 rises when the start edge passes; t11 = r
Nw11 q11 sb n12 vss nmos_lvt nfin=1
Nv11 q11 stop n12 vdd pmos_lvt nfin=2
Na11p qb11 q11 vdd vdd pmos_lvt nfin=1
Na11n qb11 q11 vss vss nmos_lvt nfin=3
Nk11p t11 qb11 vdd vdd pmos_lvt nfin=2
Nk11n t11 qb11 vss vss nmos_lvt nfin=2
Rk11 t11 q11 {200k*kr}
Cq11 q11 vss {0.15f*kc*wire}
Cqb11 qb11 vss {1f*kc*wire}
Ct11 t11 vss {1f*kc*wire}
* cell 12: node n13 falls when the start edge passes; t12 = qb
Nw12 q12 sb n13 vss nmos_lvt nfin=1
Nv12 q12 stop n13 vdd pmos_lvt nfin=2
Na12p t12 q12 vdd vdd pmos_lvt nfin=1
Na12n t12 q12 vss vss nmos_lvt nfin=3
Nk12p r12 t12 vdd vdd pmos_lvt nfin=2
Nk12n r12 t12 vss vss nmos_lvt nfin=2
Rk12 r12 q12 {200k*kr}
Cq12 q12 vss {0.15f*kc*wire}
Ct12 t12 vss {1f*kc*wire}
Cr12 r12 vss {1f*kc*wire}
* cell 13: node n14 rises when the start edge passes; t13 = r
Nw13 q13 sb n14 vss nmos_lvt nfin=1
Nv13 q13 stop n14 vdd pmos_lvt nfin=2
Na13p qb13 q13 vdd vdd pmos_lvt nfin=1
Na13n qb13 q13 vss vss nmos_lvt nfin=3
Nk13p t13 qb13 vdd vdd pmos_lvt nfin=2
Nk13n t13 qb13 vss vss nmos_lvt nfin=2
Rk13 t13 q13 {200k*kr}
Cq13 q13 vss {0.15f*kc*wire}
Cqb13 qb13 vss {1f*kc*wire}
Ct13 t13 vss {1f*kc*wire}
* cell 14: node n15 falls when the start edge passes; t14 = qb
Nw14 q14 sb n15 vss nmos_lvt nfin=1
Nv14 q14 stop n15 vdd pmos_lvt nfin=2
Na14p t14 q14 vdd vdd pmos_lvt nfin=1
Na14n t14 q14 vss vss nmos_lvt nfin=3
Nk14p r14 t14 vdd vdd pmos_lvt nfin=2
Nk14n r14 t14 vss vss nmos_lvt nfin=2
Rk14 r14 q14 {200k*kr}
Cq14 q14 vss {0.15f*kc*wire}
Ct14 t14 vss {1f*kc*wire}
Cr14 r14 vss {1f*kc*wire}
* cell 15: node n16 rises when the start edge passes; t15 = r
Nw15 q15 sb n16 vss nmos_lvt nfin=1
Nv15 q15 stop n16 vdd pmos_lvt nfin=2
Na15p qb15 q15 vdd vdd pmos_lvt nfin=1
Na15n qb15 q15 vss vss nmos_lvt nfin=3
Nk15p t15 qb15 vdd vdd pmos_lvt nfin=2
Nk15n t15 qb15 vss vss nmos_lvt nfin=2
Rk15 t15 q15 {200k*kr}
Cq15 q15 vss {0.15f*kc*wire}
Cqb15 qb15 vss {1f*kc*wire}
Ct15 t15 vss {1f*kc*wire}
.ends tdc
