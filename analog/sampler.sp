* sampler: sense-amplifier flip-flop, single-ended StrongARM front end with a static set/reset latch.
* q takes d at clk rising and holds it (static) until the next clk rising. 16 FinFETs.
* Front end: while clk is low, a and b are precharged high. At clk rising the tail opens: the d side
* (Nd under Nna) discharges a when d is high, the fixed reference side (Nr, gate at VDD, under Nnb)
* discharges b when d is low; the cross-coupled pair regenerates. d's threshold is set by the fin ratio
* Nd:Nr = 8:1, which with the tail's early turn-on puts the aperture within about 2 ps of clk's 50 %
* point at every corner (tt -1.5, ss -2.5, ff +1.5 ps; d ahead of clk by more than that reads 1).
* Latch: q = NAND(a, qb) sets q high without a fight; b low sets qb high against a 1-fin keeper, and qb
* pulls q low through the pair that a enables. The latch holds while the front end precharges.
.subckt sampler vdd vss clk d q
* tail: 8 fins, evaluation current (speed of the common-mode phase)
Nt   t   clk vss vss nmos_lvt nfin=8
* input device against a 1-fin reference at VDD: 8:1 places d's threshold near mid-rail
Nd   sa  d   t   vss nmos_lvt nfin=8
Nr   sb  vdd t   vss nmos_lvt nfin=1
* regenerative pair: 4-fin n, 2-fin p (n sets the regeneration time constant, p holds the loser high)
Nna  a   b   sa  vss nmos_lvt nfin=4
Nnb  b   a   sb  vss nmos_lvt nfin=4
Npa  a   b   vdd vdd pmos_lvt nfin=2
Npb  b   a   vdd vdd pmos_lvt nfin=2
* precharge, 1 fin each: small nodes, nearly 2 ns of low phase
Nca  a   clk vdd vdd pmos_lvt nfin=1
Ncb  b   clk vdd vdd pmos_lvt nfin=1
* q = NAND(a, qb): 3-fin set driver (q carries 1 fF of wire plus its loads in phsel), 3-fin reset pair
Nsa  q   a   vdd vdd pmos_lvt nfin=3
Nlqp q   qb  vdd vdd pmos_lvt nfin=1
Nlqn q   qb  m   vss nmos_lvt nfin=3
Nqa  m   a   vss vss nmos_lvt nfin=3
* qb: 3-fin reset driver against the 1-fin keeper inverter (q -> qb)
Nsb  qb  b   vdd vdd pmos_lvt nfin=3
Nlbp qb  q   vdd vdd pmos_lvt nfin=1
Nlbn qb  q   vss vss nmos_lvt nfin=1
* wire: local nets, and the output net
Cwt  t   vss {0.15f*kc*wire}
Cwsa sa  vss {0.15f*kc*wire}
Cwsb sb  vss {0.15f*kc*wire}
Cwa  a   vss {0.15f*kc*wire}
Cwb  b   vss {0.15f*kc*wire}
Cwqb qb  vss {0.15f*kc*wire}
Cwm  m   vss {0.15f*kc*wire}
Cwq  q   vss {1f*kc*wire}
.ends sampler
