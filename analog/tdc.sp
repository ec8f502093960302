* tdc: 16-cell pseudo-differential delay-line TDC, the phase detector's fine stage (docs/analog.md, TDC)
* t_i = 1 when the start edge passed cell i before stop rose; held until stop falls. Uses kc, kr, wire.
.subckt tdc vdd vss start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
* stop path: sb = NOT stop, five inverters, as late as the start's lead-in
Ns0p s0 stop vdd vdd pmos_lvt nfin=2   $ 2 fins: the port's load stays small
Ns0n s0 stop vss vss nmos_lvt nfin=2
Cs0 s0 vss {0.15f*kc*wire}
Ns1p s1 s0 vdd vdd pmos_lvt nfin=3
Ns1n s1 s0 vss vss nmos_lvt nfin=3
Cs1 s1 vss {0.15f*kc*wire}
Ns2p s2 s1 vdd vdd pmos_lvt nfin=6   $ fan-out 2 to 3 a stage up to sb
Ns2n s2 s1 vss vss nmos_lvt nfin=6
Cs2 s2 vss {0.15f*kc*wire}
Ns3p s3 s2 vdd vdd pmos_lvt nfin=12
Ns3n s3 s2 vss vss nmos_lvt nfin=12
Cs3 s3 vss {0.15f*kc*wire}
Nsbp sb s3 vdd vdd pmos_lvt nfin=32   $ 32 fins: the passes' gate load moves with the code, and so would a slow sb's edge (16 fins: the last bins 13 % wide at sc)
Nsbn sb s3 vss vss nmos_lvt nfin=32
Csb sb vss {0.15f*kc*wire}
* start split: a true, b complement, an always-on gate against an inverter
Nga ai vdd start vss nmos_lvt nfin=3   $ always-on gate, 3 fins a half, about an inverter's delay
Ngb ai vss start vdd pmos_lvt nfin=3
Cai ai vss {0.15f*kc*wire}
Nbip bi start vdd vdd pmos_lvt nfin=3
Nbin bi start vss vss nmos_lvt nfin=3
Cbi bi vss {0.15f*kc*wire}
* lead-in stage, not sampled: aligns a and b before cell 0
Nalp al ai vdd vdd pmos_lvt nfin=6   $ 6 fins: step 6.4 ps at ss (5/4 gave 7.1)
Naln al ai vss vss nmos_lvt nfin=5   $ 5 fins: ff's 16 steps still span 1.1 tap intervals at 2.5 GHz
Nblp bl bi vdd vdd pmos_lvt nfin=6
Nbln bl bi vss vss nmos_lvt nfin=5
Nxlp bl al vdd vdd pmos_lvt nfin=2   $ cross-coupling 2/2, a third of the line: a and b cross together (1/1 left 8 % bins)
Nxln bl al vss vss nmos_lvt nfin=2
Nylp al bl vdd vdd pmos_lvt nfin=2
Nyln al bl vss vss nmos_lvt nfin=2
Cal al vss {0.15f*kc*wire}
Cbl bl vss {0.15f*kc*wire}
* line: stage i inverts stage i-1 on both halves; cell i reads the half that rises (a even, b odd)
Na0p a0 al vdd vdd pmos_lvt nfin=6
Na0n a0 al vss vss nmos_lvt nfin=5
Nb0p b0 bl vdd vdd pmos_lvt nfin=6
Nb0n b0 bl vss vss nmos_lvt nfin=5
Nx0p b0 a0 vdd vdd pmos_lvt nfin=2
Nx0n b0 a0 vss vss nmos_lvt nfin=2
Ny0p a0 b0 vdd vdd pmos_lvt nfin=2
Ny0n a0 b0 vss vss nmos_lvt nfin=2
Ca0 a0 vss {0.15f*kc*wire}
Cb0 b0 vss {0.15f*kc*wire}
Na1p a1 a0 vdd vdd pmos_lvt nfin=6
Na1n a1 a0 vss vss nmos_lvt nfin=5
Nb1p b1 b0 vdd vdd pmos_lvt nfin=6
Nb1n b1 b0 vss vss nmos_lvt nfin=5
Nx1p b1 a1 vdd vdd pmos_lvt nfin=2
Nx1n b1 a1 vss vss nmos_lvt nfin=2
Ny1p a1 b1 vdd vdd pmos_lvt nfin=2
Ny1n a1 b1 vss vss nmos_lvt nfin=2
Ca1 a1 vss {0.15f*kc*wire}
Cb1 b1 vss {0.15f*kc*wire}
Na2p a2 a1 vdd vdd pmos_lvt nfin=6
Na2n a2 a1 vss vss nmos_lvt nfin=5
Nb2p b2 b1 vdd vdd pmos_lvt nfin=6
Nb2n b2 b1 vss vss nmos_lvt nfin=5
Nx2p b2 a2 vdd vdd pmos_lvt nfin=2
Nx2n b2 a2 vss vss nmos_lvt nfin=2
Ny2p a2 b2 vdd vdd pmos_lvt nfin=2
Ny2n a2 b2 vss vss nmos_lvt nfin=2
Ca2 a2 vss {0.15f*kc*wire}
Cb2 b2 vss {0.15f*kc*wire}
Na3p a3 a2 vdd vdd pmos_lvt nfin=6
Na3n a3 a2 vss vss nmos_lvt nfin=5
Nb3p b3 b2 vdd vdd pmos_lvt nfin=6
Nb3n b3 b2 vss vss nmos_lvt nfin=5
Nx3p b3 a3 vdd vdd pmos_lvt nfin=2
Nx3n b3 a3 vss vss nmos_lvt nfin=2
Ny3p a3 b3 vdd vdd pmos_lvt nfin=2
Ny3n a3 b3 vss vss nmos_lvt nfin=2
Ca3 a3 vss {0.15f*kc*wire}
Cb3 b3 vss {0.15f*kc*wire}
Na4p a4 a3 vdd vdd pmos_lvt nfin=6
Na4n a4 a3 vss vss nmos_lvt nfin=5
Nb4p b4 b3 vdd vdd pmos_lvt nfin=6
Nb4n b4 b3 vss vss nmos_lvt nfin=5
Nx4p b4 a4 vdd vdd pmos_lvt nfin=2
Nx4n b4 a4 vss vss nmos_lvt nfin=2
Ny4p a4 b4 vdd vdd pmos_lvt nfin=2
Ny4n a4 b4 vss vss nmos_lvt nfin=2
Ca4 a4 vss {0.15f*kc*wire}
Cb4 b4 vss {0.15f*kc*wire}
Na5p a5 a4 vdd vdd pmos_lvt nfin=6
Na5n a5 a4 vss vss nmos_lvt nfin=5
Nb5p b5 b4 vdd vdd pmos_lvt nfin=6
Nb5n b5 b4 vss vss nmos_lvt nfin=5
Nx5p b5 a5 vdd vdd pmos_lvt nfin=2
Nx5n b5 a5 vss vss nmos_lvt nfin=2
Ny5p a5 b5 vdd vdd pmos_lvt nfin=2
Ny5n a5 b5 vss vss nmos_lvt nfin=2
Ca5 a5 vss {0.15f*kc*wire}
Cb5 b5 vss {0.15f*kc*wire}
Na6p a6 a5 vdd vdd pmos_lvt nfin=6
Na6n a6 a5 vss vss nmos_lvt nfin=5
Nb6p b6 b5 vdd vdd pmos_lvt nfin=6
Nb6n b6 b5 vss vss nmos_lvt nfin=5
Nx6p b6 a6 vdd vdd pmos_lvt nfin=2
Nx6n b6 a6 vss vss nmos_lvt nfin=2
Ny6p a6 b6 vdd vdd pmos_lvt nfin=2
Ny6n a6 b6 vss vss nmos_lvt nfin=2
Ca6 a6 vss {0.15f*kc*wire}
Cb6 b6 vss {0.15f*kc*wire}
Na7p a7 a6 vdd vdd pmos_lvt nfin=6
Na7n a7 a6 vss vss nmos_lvt nfin=5
Nb7p b7 b6 vdd vdd pmos_lvt nfin=6
Nb7n b7 b6 vss vss nmos_lvt nfin=5
Nx7p b7 a7 vdd vdd pmos_lvt nfin=2
Nx7n b7 a7 vss vss nmos_lvt nfin=2
Ny7p a7 b7 vdd vdd pmos_lvt nfin=2
Ny7n a7 b7 vss vss nmos_lvt nfin=2
Ca7 a7 vss {0.15f*kc*wire}
Cb7 b7 vss {0.15f*kc*wire}
Na8p a8 a7 vdd vdd pmos_lvt nfin=6
Na8n a8 a7 vss vss nmos_lvt nfin=5
Nb8p b8 b7 vdd vdd pmos_lvt nfin=6
Nb8n b8 b7 vss vss nmos_lvt nfin=5
Nx8p b8 a8 vdd vdd pmos_lvt nfin=2
Nx8n b8 a8 vss vss nmos_lvt nfin=2
Ny8p a8 b8 vdd vdd pmos_lvt nfin=2
Ny8n a8 b8 vss vss nmos_lvt nfin=2
Ca8 a8 vss {0.15f*kc*wire}
Cb8 b8 vss {0.15f*kc*wire}
Na9p a9 a8 vdd vdd pmos_lvt nfin=6
Na9n a9 a8 vss vss nmos_lvt nfin=5
Nb9p b9 b8 vdd vdd pmos_lvt nfin=6
Nb9n b9 b8 vss vss nmos_lvt nfin=5
Nx9p b9 a9 vdd vdd pmos_lvt nfin=2
Nx9n b9 a9 vss vss nmos_lvt nfin=2
Ny9p a9 b9 vdd vdd pmos_lvt nfin=2
Ny9n a9 b9 vss vss nmos_lvt nfin=2
Ca9 a9 vss {0.15f*kc*wire}
Cb9 b9 vss {0.15f*kc*wire}
Na10p a10 a9 vdd vdd pmos_lvt nfin=6
Na10n a10 a9 vss vss nmos_lvt nfin=5
Nb10p b10 b9 vdd vdd pmos_lvt nfin=6
Nb10n b10 b9 vss vss nmos_lvt nfin=5
Nx10p b10 a10 vdd vdd pmos_lvt nfin=2
Nx10n b10 a10 vss vss nmos_lvt nfin=2
Ny10p a10 b10 vdd vdd pmos_lvt nfin=2
Ny10n a10 b10 vss vss nmos_lvt nfin=2
Ca10 a10 vss {0.15f*kc*wire}
Cb10 b10 vss {0.15f*kc*wire}
Na11p a11 a10 vdd vdd pmos_lvt nfin=6
Na11n a11 a10 vss vss nmos_lvt nfin=5
Nb11p b11 b10 vdd vdd pmos_lvt nfin=6
Nb11n b11 b10 vss vss nmos_lvt nfin=5
Nx11p b11 a11 vdd vdd pmos_lvt nfin=2
Nx11n b11 a11 vss vss nmos_lvt nfin=2
Ny11p a11 b11 vdd vdd pmos_lvt nfin=2
Ny11n a11 b11 vss vss nmos_lvt nfin=2
Ca11 a11 vss {0.15f*kc*wire}
Cb11 b11 vss {0.15f*kc*wire}
Na12p a12 a11 vdd vdd pmos_lvt nfin=6
Na12n a12 a11 vss vss nmos_lvt nfin=5
Nb12p b12 b11 vdd vdd pmos_lvt nfin=6
Nb12n b12 b11 vss vss nmos_lvt nfin=5
Nx12p b12 a12 vdd vdd pmos_lvt nfin=2
Nx12n b12 a12 vss vss nmos_lvt nfin=2
Ny12p a12 b12 vdd vdd pmos_lvt nfin=2
Ny12n a12 b12 vss vss nmos_lvt nfin=2
Ca12 a12 vss {0.15f*kc*wire}
Cb12 b12 vss {0.15f*kc*wire}
Na13p a13 a12 vdd vdd pmos_lvt nfin=6
Na13n a13 a12 vss vss nmos_lvt nfin=5
Nb13p b13 b12 vdd vdd pmos_lvt nfin=6
Nb13n b13 b12 vss vss nmos_lvt nfin=5
Nx13p b13 a13 vdd vdd pmos_lvt nfin=2
Nx13n b13 a13 vss vss nmos_lvt nfin=2
Ny13p a13 b13 vdd vdd pmos_lvt nfin=2
Ny13n a13 b13 vss vss nmos_lvt nfin=2
Ca13 a13 vss {0.15f*kc*wire}
Cb13 b13 vss {0.15f*kc*wire}
Na14p a14 a13 vdd vdd pmos_lvt nfin=6
Na14n a14 a13 vss vss nmos_lvt nfin=5
Nb14p b14 b13 vdd vdd pmos_lvt nfin=6
Nb14n b14 b13 vss vss nmos_lvt nfin=5
Nx14p b14 a14 vdd vdd pmos_lvt nfin=2
Nx14n b14 a14 vss vss nmos_lvt nfin=2
Ny14p a14 b14 vdd vdd pmos_lvt nfin=2
Ny14n a14 b14 vss vss nmos_lvt nfin=2
Ca14 a14 vss {0.15f*kc*wire}
Cb14 b14 vss {0.15f*kc*wire}
Na15p a15 a14 vdd vdd pmos_lvt nfin=6
Na15n a15 a14 vss vss nmos_lvt nfin=5
Nb15p b15 b14 vdd vdd pmos_lvt nfin=6
Nb15n b15 b14 vss vss nmos_lvt nfin=5
Nx15p b15 a15 vdd vdd pmos_lvt nfin=2
Nx15n b15 a15 vss vss nmos_lvt nfin=2
Ny15p a15 b15 vdd vdd pmos_lvt nfin=2
Ny15n a15 b15 vss vss nmos_lvt nfin=2
Ca15 a15 vss {0.15f*kc*wire}
Cb15 b15 vss {0.15f*kc*wire}
* stage 16, not sampled: stage 15 loaded as the others
Na16p a16 a15 vdd vdd pmos_lvt nfin=6
Na16n a16 a15 vss vss nmos_lvt nfin=5
Nb16p b16 b15 vdd vdd pmos_lvt nfin=6
Nb16n b16 b15 vss vss nmos_lvt nfin=5
Nx16p b16 a16 vdd vdd pmos_lvt nfin=2
Nx16n b16 a16 vss vss nmos_lvt nfin=2
Ny16p a16 b16 vdd vdd pmos_lvt nfin=2
Ny16n a16 b16 vss vss nmos_lvt nfin=2
Ca16 a16 vss {0.54f*kc}
Cb16 b16 vss {0.54f*kc}
* cells: NMOS pass on sb, latch I1 x, I2 t, keeper t -> q; every cell alike
Nw0 q0 sb a0 vss nmos_lvt nfin=4   $ NMOS pass, 4 fins: resets q low strongly while stop is low
Ni0p x0 q0 vdd vdd pmos_lvt nfin=1   $ I1 1p/3n: trip well below the pass's weak high (about vdd - Vt)
Ni0n x0 q0 vss vss nmos_lvt nfin=3
Nk0p t0 x0 vdd vdd pmos_lvt nfin=2   $ I2, 2 fins: drives the keeper and the port
Nk0n t0 x0 vss vss nmos_lvt nfin=2
Rk0 t0 q0 {200k*kr}   $ keeper: weak against the pass both ways, holds q static
Cq0 q0 vss {0.15f*kc*wire}
Cx0 x0 vss {0.15f*kc*wire}
Ct0 t0 vss {1f*kc*wire}   $ output port wire
Nw1 q1 sb b1 vss nmos_lvt nfin=4
Ni1p x1 q1 vdd vdd pmos_lvt nfin=1
Ni1n x1 q1 vss vss nmos_lvt nfin=3
Nk1p t1 x1 vdd vdd pmos_lvt nfin=2
Nk1n t1 x1 vss vss nmos_lvt nfin=2
Rk1 t1 q1 {200k*kr}
Cq1 q1 vss {0.15f*kc*wire}
Cx1 x1 vss {0.15f*kc*wire}
Ct1 t1 vss {1f*kc*wire}
Nw2 q2 sb a2 vss nmos_lvt nfin=4
Ni2p x2 q2 vdd vdd pmos_lvt nfin=1
Ni2n x2 q2 vss vss nmos_lvt nfin=3
Nk2p t2 x2 vdd vdd pmos_lvt nfin=2
Nk2n t2 x2 vss vss nmos_lvt nfin=2
Rk2 t2 q2 {200k*kr}
Cq2 q2 vss {0.15f*kc*wire}
Cx2 x2 vss {0.15f*kc*wire}
Ct2 t2 vss {1f*kc*wire}
Nw3 q3 sb b3 vss nmos_lvt nfin=4
Ni3p x3 q3 vdd vdd pmos_lvt nfin=1
Ni3n x3 q3 vss vss nmos_lvt nfin=3
Nk3p t3 x3 vdd vdd pmos_lvt nfin=2
Nk3n t3 x3 vss vss nmos_lvt nfin=2
Rk3 t3 q3 {200k*kr}
Cq3 q3 vss {0.15f*kc*wire}
Cx3 x3 vss {0.15f*kc*wire}
Ct3 t3 vss {1f*kc*wire}
Nw4 q4 sb a4 vss nmos_lvt nfin=4
Ni4p x4 q4 vdd vdd pmos_lvt nfin=1
Ni4n x4 q4 vss vss nmos_lvt nfin=3
Nk4p t4 x4 vdd vdd pmos_lvt nfin=2
Nk4n t4 x4 vss vss nmos_lvt nfin=2
Rk4 t4 q4 {200k*kr}
Cq4 q4 vss {0.15f*kc*wire}
Cx4 x4 vss {0.15f*kc*wire}
Ct4 t4 vss {1f*kc*wire}
Nw5 q5 sb b5 vss nmos_lvt nfin=4
Ni5p x5 q5 vdd vdd pmos_lvt nfin=1
Ni5n x5 q5 vss vss nmos_lvt nfin=3
Nk5p t5 x5 vdd vdd pmos_lvt nfin=2
Nk5n t5 x5 vss vss nmos_lvt nfin=2
Rk5 t5 q5 {200k*kr}
Cq5 q5 vss {0.15f*kc*wire}
Cx5 x5 vss {0.15f*kc*wire}
Ct5 t5 vss {1f*kc*wire}
Nw6 q6 sb a6 vss nmos_lvt nfin=4
Ni6p x6 q6 vdd vdd pmos_lvt nfin=1
Ni6n x6 q6 vss vss nmos_lvt nfin=3
Nk6p t6 x6 vdd vdd pmos_lvt nfin=2
Nk6n t6 x6 vss vss nmos_lvt nfin=2
Rk6 t6 q6 {200k*kr}
Cq6 q6 vss {0.15f*kc*wire}
Cx6 x6 vss {0.15f*kc*wire}
Ct6 t6 vss {1f*kc*wire}
Nw7 q7 sb b7 vss nmos_lvt nfin=4
Ni7p x7 q7 vdd vdd pmos_lvt nfin=1
Ni7n x7 q7 vss vss nmos_lvt nfin=3
Nk7p t7 x7 vdd vdd pmos_lvt nfin=2
Nk7n t7 x7 vss vss nmos_lvt nfin=2
Rk7 t7 q7 {200k*kr}
Cq7 q7 vss {0.15f*kc*wire}
Cx7 x7 vss {0.15f*kc*wire}
Ct7 t7 vss {1f*kc*wire}
Nw8 q8 sb a8 vss nmos_lvt nfin=4
Ni8p x8 q8 vdd vdd pmos_lvt nfin=1
Ni8n x8 q8 vss vss nmos_lvt nfin=3
Nk8p t8 x8 vdd vdd pmos_lvt nfin=2
Nk8n t8 x8 vss vss nmos_lvt nfin=2
Rk8 t8 q8 {200k*kr}
Cq8 q8 vss {0.15f*kc*wire}
Cx8 x8 vss {0.15f*kc*wire}
Ct8 t8 vss {1f*kc*wire}
Nw9 q9 sb b9 vss nmos_lvt nfin=4
Ni9p x9 q9 vdd vdd pmos_lvt nfin=1
Ni9n x9 q9 vss vss nmos_lvt nfin=3
Nk9p t9 x9 vdd vdd pmos_lvt nfin=2
Nk9n t9 x9 vss vss nmos_lvt nfin=2
Rk9 t9 q9 {200k*kr}
Cq9 q9 vss {0.15f*kc*wire}
Cx9 x9 vss {0.15f*kc*wire}
Ct9 t9 vss {1f*kc*wire}
Nw10 q10 sb a10 vss nmos_lvt nfin=4
Ni10p x10 q10 vdd vdd pmos_lvt nfin=1
Ni10n x10 q10 vss vss nmos_lvt nfin=3
Nk10p t10 x10 vdd vdd pmos_lvt nfin=2
Nk10n t10 x10 vss vss nmos_lvt nfin=2
Rk10 t10 q10 {200k*kr}
Cq10 q10 vss {0.15f*kc*wire}
Cx10 x10 vss {0.15f*kc*wire}
Ct10 t10 vss {1f*kc*wire}
Nw11 q11 sb b11 vss nmos_lvt nfin=4
Ni11p x11 q11 vdd vdd pmos_lvt nfin=1
Ni11n x11 q11 vss vss nmos_lvt nfin=3
Nk11p t11 x11 vdd vdd pmos_lvt nfin=2
Nk11n t11 x11 vss vss nmos_lvt nfin=2
Rk11 t11 q11 {200k*kr}
Cq11 q11 vss {0.15f*kc*wire}
Cx11 x11 vss {0.15f*kc*wire}
Ct11 t11 vss {1f*kc*wire}
Nw12 q12 sb a12 vss nmos_lvt nfin=4
Ni12p x12 q12 vdd vdd pmos_lvt nfin=1
Ni12n x12 q12 vss vss nmos_lvt nfin=3
Nk12p t12 x12 vdd vdd pmos_lvt nfin=2
Nk12n t12 x12 vss vss nmos_lvt nfin=2
Rk12 t12 q12 {200k*kr}
Cq12 q12 vss {0.15f*kc*wire}
Cx12 x12 vss {0.15f*kc*wire}
Ct12 t12 vss {1f*kc*wire}
Nw13 q13 sb b13 vss nmos_lvt nfin=4
Ni13p x13 q13 vdd vdd pmos_lvt nfin=1
Ni13n x13 q13 vss vss nmos_lvt nfin=3
Nk13p t13 x13 vdd vdd pmos_lvt nfin=2
Nk13n t13 x13 vss vss nmos_lvt nfin=2
Rk13 t13 q13 {200k*kr}
Cq13 q13 vss {0.15f*kc*wire}
Cx13 x13 vss {0.15f*kc*wire}
Ct13 t13 vss {1f*kc*wire}
Nw14 q14 sb a14 vss nmos_lvt nfin=4
Ni14p x14 q14 vdd vdd pmos_lvt nfin=1
Ni14n x14 q14 vss vss nmos_lvt nfin=3
Nk14p t14 x14 vdd vdd pmos_lvt nfin=2
Nk14n t14 x14 vss vss nmos_lvt nfin=2
Rk14 t14 q14 {200k*kr}
Cq14 q14 vss {0.15f*kc*wire}
Cx14 x14 vss {0.15f*kc*wire}
Ct14 t14 vss {1f*kc*wire}
Nw15 q15 sb b15 vss nmos_lvt nfin=4
Ni15p x15 q15 vdd vdd pmos_lvt nfin=1
Ni15n x15 q15 vss vss nmos_lvt nfin=3
Nk15p t15 x15 vdd vdd pmos_lvt nfin=2
Nk15n t15 x15 vss vss nmos_lvt nfin=2
Rk15 t15 q15 {200k*kr}
Cq15 q15 vss {0.15f*kc*wire}
Cx15 x15 vss {0.15f*kc*wire}
Ct15 t15 vss {1f*kc*wire}
.ends tdc
