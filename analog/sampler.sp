* sampler: sense-amplifier flip-flop. 17 FinFETs. Differential StrongARM front end (d against db) and a
* static set/reset output latch with complementary outputs q and qb.
*   q = 1, qb = 0 when d > db at clk rising; both held statically until the next clk rising.
*   In phsel d and db are a tap and its complement (the ring is pseudo-differential, tap j+4 = NOT tap j),
*   so the decision instant is the crossing of the two edges, not a threshold of one.
*   Single-ended use (the analog top's early/late and enable retimers): db tied to vdd. Both inputs then
*   both conduct when d is high; the larger d device (and the stronger a-side regenerative device)
*   makes a fall first, so a static d high reads 1 and d low reads 0 (b alone discharges). The
*   threshold is then near vdd: a d edge at the clock resolves either way.
* Front end: while clk is low a and b are precharged high; at clk rising the tail opens, the side whose
* input is higher discharges its node first and the cross-coupled pair regenerates (one node to 0, the
* other held at vdd while clk stays high).
* Latch: each SA node drives both outputs in one stage: a falling pulls q up (PMOS) and pulls qb down
* (a PMOS to vss, which carries qb through mid-rail at full drive; the keeper inverter completes the
* swing); b falling does the same the other way. The cross-coupled keeper inverters hold q, qb while the
* front end precharges (a = b = vdd turns all four drivers off).
.subckt sampler vdd vss clk d db q qb
* tail: 16 fins, the common-mode discharge sets the decision time (8 fins: 23.7 ps at ss, 12: 22.0).
* Open: at ff this deck stops at a 3 ps step 20 ps after a clock edge ('timestep too small'); 8, 10
* and 12 fins, more capacitance on t and smaller output drivers only move the stop (docs/failures.md)
Nt   t   clk vss vss nmos_lvt nfin=16
* input pair: 4 fins on d, 3 on db: with db at vdd (single-ended use) the d side then draws a third more
* current when d is high, so a falls first (4/4 with the regenerative-pair offset alone read DR-1's high
* fb as 0 at tt). In phsel taps 4..7 carry the 4-fin input, taps 0..3 the 3-fin one (one fin of gate
* less than the reference input's 6)
Nd   sa  d   t   vss nmos_lvt nfin=4
Ndb  sb  db  t   vss nmos_lvt nfin=3
* regenerative pair: 8-fin n (regeneration time constant against the 23 fins of latch gate on a, b;
* 6 fins: 0.5 ps slower at ss); Nna 10 fins against Nnb 8 is the offset for the single-ended use:
* with d and db both high, a falls first. 2-fin p: holds the losing node at vdd while clk is high
Nna  a   b   sa  vss nmos_lvt nfin=10
Nnb  b   a   sb  vss nmos_lvt nfin=8
Npa  a   b   vdd vdd pmos_lvt nfin=2
Npb  b   a   vdd vdd pmos_lvt nfin=2
* precharge of a and b, 1 fin each: about 2 ns of low phase to recharge 0.3 fF
Nca  a   clk vdd vdd pmos_lvt nfin=1
Ncb  b   clk vdd vdd pmos_lvt nfin=1
* output drivers: q and qb carry 1 fF of wire plus a 2-fin gate in phsel. The PMOS pull-downs (16 fins)
* set the falling output, the slower edge, the pull-ups (7 fins) the rising one; swept at ss for the
* later of the two (10/10: 22 ps, 6/16: 20.5, 7/16: 20.4; more fins slow a and b down)
Nsq  q   a   vdd vdd pmos_lvt nfin=7
Nrq  q   b   vss vdd pmos_lvt nfin=16
Nsqb qb  b   vdd vdd pmos_lvt nfin=7
Nrqb qb  a   vss vdd pmos_lvt nfin=16
* keeper inverters: 1-fin p (the drivers pull up against nothing stronger), 2-fin n (completes the
* falling output below the PMOS pull-down's threshold; 3 fins fight the rising driver longer)
Nkp1 q   qb  vdd vdd pmos_lvt nfin=1
Nkn1 q   qb  vss vss nmos_lvt nfin=2
Nkp2 qb  q   vdd vdd pmos_lvt nfin=1
Nkn2 qb  q   vss vss nmos_lvt nfin=2
* neutralisation: an input edge couples into the floating sa (sb) through the input device's
* gate-drain capacitance and pushed it 50 to 90 mV above vdd; the same capacitance from the opposite
* input cancels it in the differential use
Cna  sa  db  0.05f
Cnb  sb  d   0.05f
* wire: local nets, and the two output nets
Cwt  t   vss {0.15f*kc*wire}
Cwsa sa  vss {0.15f*kc*wire}
Cwsb sb  vss {0.15f*kc*wire}
Cwa  a   vss {0.15f*kc*wire}
Cwb  b   vss {0.15f*kc*wire}
Cwq  q   vss {1f*kc*wire}
Cwqb qb  vss {1f*kc*wire}
.ends sampler
