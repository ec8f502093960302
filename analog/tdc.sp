* tdc: 16-cell delay-line time-to-digital converter (PIPRA phase detector fine stage)
* Ports: vdd vss start stop t0..t15 (thermometer, t0 first).
* t_i = 1 when the start edge has passed cell i before stop rose. The code is captured at stop rising and
* held statically (resistive keeper loop, no purely dynamic node) until stop falls at the next reference
* edge; start may fall while stop is high.
* Line: start = m0 -> m1 -> ... -> m15, one inverter a step; cell i samples m_i, which rises for even i
* and falls for odd i (cell 0 samples start itself, as the phase selector drives it).
* No memory: each cell has ONE pass device, of the polarity that carries the line's reset level strongly:
* an NMOS gated by sb for the rising cells (their reset level is low), a PMOS gated by sd for the falling
* cells (reset level high). While stop is low the pass forces q to the line's level through its strong
* direction, against the 200 kOhm keeper, so whatever the last cycle left is overwritten inside the
* window between stop falling and start rising, and every decision starts from the same state (the
* sweep's 50 ps window at tt, ss and ff). At ss a 35 ps window was not enough: cells 0 and 1 decided
* together (bins 0.06 and up to 1.54 steps); not diagnosed, the suspect is the keeper loop flipping
* after q (I1's 1-fin weak side drives the port's 1 fF).
* The decision is the pass's weak direction (NMOS passing a high, PMOS passing a low): q only has to cross
* the latch's trip before the pass turns off, so the first inverter's trip sits well inside the weak
* level (rising cells low, falling cells high, mirror images) and the keeper completes the decision.
* Clocks: stop is first squared by one inverter (s1), so neither clock depends on stop's slope;
* sd = NOT s1 (an inverter) and sb = s1 through an always-on transmission gate; both are strong: with a
* 2-fin sd inverter the falling cells' edges drifted with the code in the sweep (the passes' gate load
* depends on how many cells are set).
* Sizes of the clocks and of the falling cells' first inverter were set by the alternating TDC sweep
* (benches/tdc_meas.py) at ss and ff, so that rising and falling cells decide at one instant: the falling
* cells' 4p/1n against the rising cells' 1p/3n brings the slower PMOS low in line at ff, the 6-fin sd
* inverter and 3-fin gate centre the two clocks between ss and ff (cell 15: see its I1).
* Latch: I1 q -> x, I2 x -> y, keeper resistor y -> q. The port hangs on y (rising cells) or x (falling
* cells), never on q, so its 1 fF*wire does not load the line; the other of x, y carries an equal dummy,
* so every cell's loads are the same.
* FinFETs: 2 stop inverter + 2 gate + 2 inverter + 15 x 2 delay + 16 x (1 pass + 4 latch) = 116
* (a cell with its delay stage: 7).
* Uses kc, kr, wire from the deck.
.subckt tdc vdd vss start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
* clocks
Nbp s1 stop vdd vdd pmos_lvt nfin=6   $ 6 fins: a sharp s1 whatever stop's slope
Nbn s1 stop vss vss nmos_lvt nfin=6   $ balanced with the p side
Cs1 s1 vss {0.15f*kc*wire}
Ntn sb vdd s1 vss nmos_lvt nfin=3   $ always-on gate, 3 fins a half: sb closes the 8 NMOS passes as sd the PMOS ones
Ntp sb vss s1 vdd pmos_lvt nfin=3   $ both halves on, so sb follows s1 both ways
Csb sb vss {0.15f*kc*wire}
Nip sd s1 vdd vdd pmos_lvt nfin=6   $ 6 fins into the 8 PMOS passes: strong, so sd's edge hardly moves with the code
Nin sd s1 vss vss nmos_lvt nfin=6   $ balanced with the p side
Csd sd vss {0.15f*kc*wire}
* delay line, one inverter a step
Nd1p m1 start vdd vdd pmos_lvt nfin=5   $ 5 fins: step <= 7 ps at ss with the passes' load (4/3 gave 8.0 ps)
Nd1n m1 start vss vss nmos_lvt nfin=4   $ 4 fins: 16 steps >= 55 ps at ff with the 5-fin p side
Cm1 m1 vss {0.15f*kc*wire}
Nd2p m2 m1 vdd vdd pmos_lvt nfin=5
Nd2n m2 m1 vss vss nmos_lvt nfin=4
Cm2 m2 vss {0.15f*kc*wire}
Nd3p m3 m2 vdd vdd pmos_lvt nfin=5
Nd3n m3 m2 vss vss nmos_lvt nfin=4
Cm3 m3 vss {0.15f*kc*wire}
Nd4p m4 m3 vdd vdd pmos_lvt nfin=5
Nd4n m4 m3 vss vss nmos_lvt nfin=4
Cm4 m4 vss {0.15f*kc*wire}
Nd5p m5 m4 vdd vdd pmos_lvt nfin=5
Nd5n m5 m4 vss vss nmos_lvt nfin=4
Cm5 m5 vss {0.15f*kc*wire}
Nd6p m6 m5 vdd vdd pmos_lvt nfin=5
Nd6n m6 m5 vss vss nmos_lvt nfin=4
Cm6 m6 vss {0.15f*kc*wire}
Nd7p m7 m6 vdd vdd pmos_lvt nfin=5
Nd7n m7 m6 vss vss nmos_lvt nfin=4
Cm7 m7 vss {0.15f*kc*wire}
Nd8p m8 m7 vdd vdd pmos_lvt nfin=5
Nd8n m8 m7 vss vss nmos_lvt nfin=4
Cm8 m8 vss {0.15f*kc*wire}
Nd9p m9 m8 vdd vdd pmos_lvt nfin=5
Nd9n m9 m8 vss vss nmos_lvt nfin=4
Cm9 m9 vss {0.15f*kc*wire}
Nd10p m10 m9 vdd vdd pmos_lvt nfin=5
Nd10n m10 m9 vss vss nmos_lvt nfin=4
Cm10 m10 vss {0.15f*kc*wire}
Nd11p m11 m10 vdd vdd pmos_lvt nfin=5
Nd11n m11 m10 vss vss nmos_lvt nfin=4
Cm11 m11 vss {0.15f*kc*wire}
Nd12p m12 m11 vdd vdd pmos_lvt nfin=5
Nd12n m12 m11 vss vss nmos_lvt nfin=4
Cm12 m12 vss {0.15f*kc*wire}
Nd13p m13 m12 vdd vdd pmos_lvt nfin=5
Nd13n m13 m12 vss vss nmos_lvt nfin=4
Cm13 m13 vss {0.15f*kc*wire}
Nd14p m14 m13 vdd vdd pmos_lvt nfin=5
Nd14n m14 m13 vss vss nmos_lvt nfin=4
Cm14 m14 vss {0.15f*kc*wire}
Nd15p m15 m14 vdd vdd pmos_lvt nfin=5
Nd15n m15 m14 vss vss nmos_lvt nfin=4
Cm15 m15 vss {0.15f*kc*wire}
Cdum m15 vss {0.54f*kc}   $ the gate of a 16th 5/4 inverter (0.06 fF a fin), so m15 sees every other node's load
* cells
* cell 0: start rises when the start edge passes; NMOS pass on sb; t0 = y (true q)
Nw0 q0 sb start vss nmos_lvt nfin=4   $ NMOS pass, 4 fins: resets q low strongly; its load sets the step
Na0p x0 q0 vdd vdd pmos_lvt nfin=1   $ I1 1p/3n: trip well below the NMOS's weak high (about vdd - Vt)
Na0n x0 q0 vss vss nmos_lvt nfin=3   $ mirror of the falling cells' I1
Nk0p t0 x0 vdd vdd pmos_lvt nfin=2   $ I2, 2 fins: drives the keeper and 1 fF
Nk0n t0 x0 vss vss nmos_lvt nfin=2
Rk0 t0 q0 {200k*kr}   $ keeper: weak against the pass both ways, holds q static
Cq0 q0 vss {0.15f*kc*wire}
Cx0 x0 vss {1f*kc*wire}   $ dummy equal to the port wire
Ct0 t0 vss {1f*kc*wire}   $ output port wire
* cell 1: m1 falls when the start edge passes; PMOS pass on sd; t1 = x (inverted q)
Nw1 q1 sd m1 vdd pmos_lvt nfin=4   $ PMOS pass, 4 fins: resets q high strongly; mirror of the NMOS pass
Na1p t1 q1 vdd vdd pmos_lvt nfin=4   $ I1 4p/1n: trip well above the PMOS's weak low (about |Vt|); 4 not 3: the PMOS low is the slower at ff
Na1n t1 q1 vss vss nmos_lvt nfin=1   $ mirror of the rising cells' I1
Nk1p y1 t1 vdd vdd pmos_lvt nfin=2   $ I2, 2 fins: drives the keeper and 1 fF
Nk1n y1 t1 vss vss nmos_lvt nfin=2
Rk1 y1 q1 {200k*kr}   $ keeper: weak against the pass both ways, holds q static
Cq1 q1 vss {0.15f*kc*wire}
Ct1 t1 vss {1f*kc*wire}   $ output port wire
Cy1 y1 vss {1f*kc*wire}   $ dummy equal to the port wire
* cell 2: m2 rises when the start edge passes; NMOS pass on sb; t2 = y (true q)
Nw2 q2 sb m2 vss nmos_lvt nfin=4
Na2p x2 q2 vdd vdd pmos_lvt nfin=1
Na2n x2 q2 vss vss nmos_lvt nfin=3
Nk2p t2 x2 vdd vdd pmos_lvt nfin=2
Nk2n t2 x2 vss vss nmos_lvt nfin=2
Rk2 t2 q2 {200k*kr}
Cq2 q2 vss {0.15f*kc*wire}
Cx2 x2 vss {1f*kc*wire}
Ct2 t2 vss {1f*kc*wire}
* cell 3: m3 falls when the start edge passes; PMOS pass on sd; t3 = x (inverted q)
Nw3 q3 sd m3 vdd pmos_lvt nfin=4
Na3p t3 q3 vdd vdd pmos_lvt nfin=4
Na3n t3 q3 vss vss nmos_lvt nfin=1
Nk3p y3 t3 vdd vdd pmos_lvt nfin=2
Nk3n y3 t3 vss vss nmos_lvt nfin=2
Rk3 y3 q3 {200k*kr}
Cq3 q3 vss {0.15f*kc*wire}
Ct3 t3 vss {1f*kc*wire}
Cy3 y3 vss {1f*kc*wire}
* cell 4: m4 rises when the start edge passes; NMOS pass on sb; t4 = y (true q)
Nw4 q4 sb m4 vss nmos_lvt nfin=4
Na4p x4 q4 vdd vdd pmos_lvt nfin=1
Na4n x4 q4 vss vss nmos_lvt nfin=3
Nk4p t4 x4 vdd vdd pmos_lvt nfin=2
Nk4n t4 x4 vss vss nmos_lvt nfin=2
Rk4 t4 q4 {200k*kr}
Cq4 q4 vss {0.15f*kc*wire}
Cx4 x4 vss {1f*kc*wire}
Ct4 t4 vss {1f*kc*wire}
* cell 5: m5 falls when the start edge passes; PMOS pass on sd; t5 = x (inverted q)
Nw5 q5 sd m5 vdd pmos_lvt nfin=4
Na5p t5 q5 vdd vdd pmos_lvt nfin=4
Na5n t5 q5 vss vss nmos_lvt nfin=1
Nk5p y5 t5 vdd vdd pmos_lvt nfin=2
Nk5n y5 t5 vss vss nmos_lvt nfin=2
Rk5 y5 q5 {200k*kr}
Cq5 q5 vss {0.15f*kc*wire}
Ct5 t5 vss {1f*kc*wire}
Cy5 y5 vss {1f*kc*wire}
* cell 6: m6 rises when the start edge passes; NMOS pass on sb; t6 = y (true q)
Nw6 q6 sb m6 vss nmos_lvt nfin=4
Na6p x6 q6 vdd vdd pmos_lvt nfin=1
Na6n x6 q6 vss vss nmos_lvt nfin=3
Nk6p t6 x6 vdd vdd pmos_lvt nfin=2
Nk6n t6 x6 vss vss nmos_lvt nfin=2
Rk6 t6 q6 {200k*kr}
Cq6 q6 vss {0.15f*kc*wire}
Cx6 x6 vss {1f*kc*wire}
Ct6 t6 vss {1f*kc*wire}
* cell 7: m7 falls when the start edge passes; PMOS pass on sd; t7 = x (inverted q)
Nw7 q7 sd m7 vdd pmos_lvt nfin=4
Na7p t7 q7 vdd vdd pmos_lvt nfin=4
Na7n t7 q7 vss vss nmos_lvt nfin=1
Nk7p y7 t7 vdd vdd pmos_lvt nfin=2
Nk7n y7 t7 vss vss nmos_lvt nfin=2
Rk7 y7 q7 {200k*kr}
Cq7 q7 vss {0.15f*kc*wire}
Ct7 t7 vss {1f*kc*wire}
Cy7 y7 vss {1f*kc*wire}
* cell 8: m8 rises when the start edge passes; NMOS pass on sb; t8 = y (true q)
Nw8 q8 sb m8 vss nmos_lvt nfin=4
Na8p x8 q8 vdd vdd pmos_lvt nfin=1
Na8n x8 q8 vss vss nmos_lvt nfin=3
Nk8p t8 x8 vdd vdd pmos_lvt nfin=2
Nk8n t8 x8 vss vss nmos_lvt nfin=2
Rk8 t8 q8 {200k*kr}
Cq8 q8 vss {0.15f*kc*wire}
Cx8 x8 vss {1f*kc*wire}
Ct8 t8 vss {1f*kc*wire}
* cell 9: m9 falls when the start edge passes; PMOS pass on sd; t9 = x (inverted q)
Nw9 q9 sd m9 vdd pmos_lvt nfin=4
Na9p t9 q9 vdd vdd pmos_lvt nfin=4
Na9n t9 q9 vss vss nmos_lvt nfin=1
Nk9p y9 t9 vdd vdd pmos_lvt nfin=2
Nk9n y9 t9 vss vss nmos_lvt nfin=2
Rk9 y9 q9 {200k*kr}
Cq9 q9 vss {0.15f*kc*wire}
Ct9 t9 vss {1f*kc*wire}
Cy9 y9 vss {1f*kc*wire}
* cell 10: m10 rises when the start edge passes; NMOS pass on sb; t10 = y (true q)
Nw10 q10 sb m10 vss nmos_lvt nfin=4
Na10p x10 q10 vdd vdd pmos_lvt nfin=1
Na10n x10 q10 vss vss nmos_lvt nfin=3
Nk10p t10 x10 vdd vdd pmos_lvt nfin=2
Nk10n t10 x10 vss vss nmos_lvt nfin=2
Rk10 t10 q10 {200k*kr}
Cq10 q10 vss {0.15f*kc*wire}
Cx10 x10 vss {1f*kc*wire}
Ct10 t10 vss {1f*kc*wire}
* cell 11: m11 falls when the start edge passes; PMOS pass on sd; t11 = x (inverted q)
Nw11 q11 sd m11 vdd pmos_lvt nfin=4
Na11p t11 q11 vdd vdd pmos_lvt nfin=4
Na11n t11 q11 vss vss nmos_lvt nfin=1
Nk11p y11 t11 vdd vdd pmos_lvt nfin=2
Nk11n y11 t11 vss vss nmos_lvt nfin=2
Rk11 y11 q11 {200k*kr}
Cq11 q11 vss {0.15f*kc*wire}
Ct11 t11 vss {1f*kc*wire}
Cy11 y11 vss {1f*kc*wire}
* cell 12: m12 rises when the start edge passes; NMOS pass on sb; t12 = y (true q)
Nw12 q12 sb m12 vss nmos_lvt nfin=4
Na12p x12 q12 vdd vdd pmos_lvt nfin=1
Na12n x12 q12 vss vss nmos_lvt nfin=3
Nk12p t12 x12 vdd vdd pmos_lvt nfin=2
Nk12n t12 x12 vss vss nmos_lvt nfin=2
Rk12 t12 q12 {200k*kr}
Cq12 q12 vss {0.15f*kc*wire}
Cx12 x12 vss {1f*kc*wire}
Ct12 t12 vss {1f*kc*wire}
* cell 13: m13 falls when the start edge passes; PMOS pass on sd; t13 = x (inverted q)
Nw13 q13 sd m13 vdd pmos_lvt nfin=4
Na13p t13 q13 vdd vdd pmos_lvt nfin=4
Na13n t13 q13 vss vss nmos_lvt nfin=1
Nk13p y13 t13 vdd vdd pmos_lvt nfin=2
Nk13n y13 t13 vss vss nmos_lvt nfin=2
Rk13 y13 q13 {200k*kr}
Cq13 q13 vss {0.15f*kc*wire}
Ct13 t13 vss {1f*kc*wire}
Cy13 y13 vss {1f*kc*wire}
* cell 14: m14 rises when the start edge passes; NMOS pass on sb; t14 = y (true q)
Nw14 q14 sb m14 vss nmos_lvt nfin=4
Na14p x14 q14 vdd vdd pmos_lvt nfin=1
Na14n x14 q14 vss vss nmos_lvt nfin=3
Nk14p t14 x14 vdd vdd pmos_lvt nfin=2
Nk14n t14 x14 vss vss nmos_lvt nfin=2
Rk14 t14 q14 {200k*kr}
Cq14 q14 vss {0.15f*kc*wire}
Cx14 x14 vss {1f*kc*wire}
Ct14 t14 vss {1f*kc*wire}
* cell 15: m15 falls when the start edge passes; PMOS pass on sd; t15 = x (inverted q)
Nw15 q15 sd m15 vdd pmos_lvt nfin=4
Na15p t15 q15 vdd vdd pmos_lvt nfin=5   $ 5p/1n: the line's last cell decided about 2 ps late at ff and 0.6 at ss with 4p (measured, sweep); cause not found
Na15n t15 q15 vss vss nmos_lvt nfin=1
Nk15p y15 t15 vdd vdd pmos_lvt nfin=2
Nk15n y15 t15 vss vss nmos_lvt nfin=2
Rk15 y15 q15 {200k*kr}
Cq15 q15 vss {0.15f*kc*wire}
Ct15 t15 vss {1f*kc*wire}
Cy15 y15 vss {1f*kc*wire}
.ends tdc
