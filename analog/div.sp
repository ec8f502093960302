* div: feedback divider, N = 10 + {n2,n1,n0} (10..14); with os = 1 a one-shot that holds fb high from
* edge #4N after sync's release until the next sync. 124 FinFETs.
.subckt div vdd vss clk sync os n0 n1 n2 fb
* input buffer and clock gate
Nmi  clkb clk vss vss nmos_lvt nfin=1   $ input inverter: 1+1 fins keep the ring-node load small
Nmpi clkb clk vdd vdd pmos_lvt nfin=1
Nmg1 ck  clkb vss vss nmos_lvt nfin=2   $ NOR2(clkb, sync) = ck; n side 2 fins
Nmg2 ck  sync vss vss nmos_lvt nfin=1   $ holds ck low during sync
Npg1 g1  sync vdd vdd pmos_lvt nfin=4   $ series pull-up 4 fins each: drives the clock gates of q1, q2
Npg2 ck  clkb g1  vdd pmos_lvt nfin=4
* start hold w: set by sync, cleared at the first ck fall after edge #0 (ck low with q1 = 0). While w = 1
* every state node is driven: the start state with ck low, the state after edge #0 with ck high, so none
* floats in a gap between sync's release and the clock's start (the ss corner leaks a dynamic node in 2 ns)
Nsa  st sync vss vss nmos_lvt nfin=1    $ st = NOR(sync, w), the active-low hold
Nsb  st w vss vss nmos_lvt nfin=1
Nsc  sn sync vdd vdd pmos_lvt nfin=1
Nsd  st w sn vdd pmos_lvt nfin=1
Nwa  w st vdd vdd pmos_lvt nfin=1       $ w: 1-fin pull-up while st = 0, ratioed against the 2-fin clear
Nwb  w st vss vss nmos_lvt nfin=1       $ holds w = 0 once cleared
Nwc  w clkb mw vss nmos_lvt nfin=2      $ clear: ck low (clkb high) and q1 low, first true after edge #0
Nwd  mw q1b vss vss nmos_lvt nfin=2
Noi  osb os vss vss nmos_lvt nfin=1     $ osb: normal-mode path of the output latch (static)
Npoi osb os vdd vdd pmos_lvt nfin=1
* prescaler flop q1: first stage pseudo-NMOS with the swallow network
Np1a x1 ck vdd vdd pmos_lvt nfin=2      $ clocked pull-up, 2 fins: ratioed against the n network below
Nn1a x1 q1 vss vss nmos_lvt nfin=3      $ q1 term (divide by 2 loop)
Nn1c x1 j1 m1 vss nmos_lvt nfin=2       $ mc branch j1 * (n2 + n0 * j2b), selects on top so that q2
Nn1d m1 n2 m0 vss nmos_lvt nfin=2       $ (bottom) discharges m0 every prescaler cycle
Nn1e m1 n0 m2 vss nmos_lvt nfin=2
Nn1f m2 j2b m0 vss nmos_lvt nfin=2
Nn1g x1 j3 m3 vss nmos_lvt nfin=2       $ mc branch j3 * (n1 + n2)
Nn1h m3 n1 m0 vss nmos_lvt nfin=2
Nn1i m3 n2 m0 vss nmos_lvt nfin=2
Nn1b m0 q2 vss vss nmos_lvt nfin=4      $ q2 & mc term (third cycle), at the bottom of the stack
Np1b y1 ck vdd vdd pmos_lvt nfin=2      $ stage 2: precharge
Nf1  y1 st vdd vdd pmos_lvt nfin=1      $ hold y1 high (q1 = 0 after edge #0)
Nn1j y1 x1 mk vss nmos_lvt nfin=2       $ stage 2: evaluate, on the foot shared with q2 (Nk)
Np1c q1 y1 vdd vdd pmos_lvt nfin=2      $ stage 3: q1 = x1 sampled at the ck rise
Nn1l q1 ck m5 vss nmos_lvt nfin=2       $ clock next to the output (m5 cannot share into q1 while ck is low)
Nn1m m5 y1 vss vss nmos_lvt nfin=2
Nr1  r1 st vdd vdd pmos_lvt nfin=1      $ hold q1 = not q2 (1 at the start, 0 after edge #0)
Nr1b q1 q2 r1 vdd pmos_lvt nfin=1
Nmq1 q1b q1 vss vss nmos_lvt nfin=2     $ q1b: data for q2 (q2' = q1) and the static counter clock
Npq1 q1b q1 vdd vdd pmos_lvt nfin=3     $ (a floating TSPC output must not drive clock gates)
* prescaler flop q2 = q1 delayed one ck
Np2a a2 q1b vdd vdd pmos_lvt nfin=2
Np2b x2 ck a2 vdd pmos_lvt nfin=2       $ clock next to x2
Nn2a x2 q1b vss vss nmos_lvt nfin=2
Np2c y2 ck vdd vdd pmos_lvt nfin=2
Nn2b y2 x2 mk vss nmos_lvt nfin=2
Nk   mk ck vss vss nmos_lvt nfin=4      $ stage-2 foot shared by q1 and q2: while ck is low both y nodes
*                                         are precharged high, so joining their stacks at mk is harmless
Np2d q2 y2 vdd vdd pmos_lvt nfin=2
Nn2d q2 ck m7 vss nmos_lvt nfin=2
Nn2e m7 y2 vss vss nmos_lvt nfin=2
Nr2  q2 w rl vss nmos_lvt nfin=1        $ hold q2 j1 c0 c1 low through rl while q1 = 1 (the start state);
Nrl  rl q1 vss vss nmos_lvt nfin=1      $ after edge #0 q1 = 0 and all four are 1: they only share rl
Nf2  y2 w mk vss nmos_lvt nfin=1        $ hold y2 low while ck is high (state after edge #0)
* Johnson mod-5 counter, clocked by q1b
* j1' = NOR(j2, j3): j2 is read from xj3, the first-stage node of the j3 flop, which equals not j2b = j2
* while q1b is low (when j1's first stage samples) and can only fall while q1b is high (no j2 inverter)
Npja xj1 q1b vdd vdd pmos_lvt nfin=1    $ weak clocked pull-up of the NOR
Nnja xj1 xj3 vss vss nmos_lvt nfin=2
Nnjb xj1 j3 vss vss nmos_lvt nfin=2
Npjb yj1 q1b vdd vdd pmos_lvt nfin=1
Nnjc yj1 xj1 mj vss nmos_lvt nfin=2     $ stage 2 on the foot Nj shared by the three flops
Npjc j1 yj1 vdd vdd pmos_lvt nfin=2
Nnje j1 q1b m9 vss nmos_lvt nfin=2
Nnjf m9 yj1 vss vss nmos_lvt nfin=2
Nrj1 j1 w rl vss nmos_lvt nfin=1
Nrj0 j1 sync vss vss nmos_lvt nfin=1    $ j1 low at once from power-up (fb = j1 with os = 0)
Nfj1 yj1 w mj vss nmos_lvt nfin=1      $ hold yj1, yj2 low while q1b is high
Nfj2 yj2 w mj vss nmos_lvt nfin=1
Npjd aj2 j1 vdd vdd pmos_lvt nfin=1
Npje xj2 q1b aj2 vdd pmos_lvt nfin=1
Nnjg xj2 j1 vss vss nmos_lvt nfin=1
Npjf yj2 q1b vdd vdd pmos_lvt nfin=1
Nnjh yj2 xj2 mj vss nmos_lvt nfin=2
Npjg j2b yj2 vdd vdd pmos_lvt nfin=2
Nnjj j2b q1b m11 vss nmos_lvt nfin=2
Nnjk m11 yj2 vss vss nmos_lvt nfin=2
Nrj2 j2b st vdd vdd pmos_lvt nfin=1     $ hold j2b = 1
Nfj3 yj3 st vdd vdd pmos_lvt nfin=1     $ hold yj3 high (j3 = 0)
Npjh aj3 j2b vdd vdd pmos_lvt nfin=1
Npji xj3 q1b aj3 vdd pmos_lvt nfin=1
Nnjl xj3 j2b vss vss nmos_lvt nfin=1
Npjj yj3 q1b vdd vdd pmos_lvt nfin=1
Nnjm yj3 xj3 mj vss nmos_lvt nfin=2
Nj   mj q1b vss vss nmos_lvt nfin=4     $ shared stage-2 foot (yj1 yj2 yj3 all precharged while q1b is low)
Npjk j3 yj3 vdd vdd pmos_lvt nfin=2
Nnjo j3 q1b m13 vss nmos_lvt nfin=2
Nnjp m13 yj3 vss vss nmos_lvt nfin=2
Nrj3 j3 w vss vss nmos_lvt nfin=1       $ hold j3 = 0
* one-shot count: positive-edge TSPC toggles (q' = not q at the clock's rise), 1 fin: slow clocks
Npca ac0 c0 vdd vdd pmos_lvt nfin=1     $ c0 toggles at j1 rising
Npcb xc0 j1 ac0 vdd pmos_lvt nfin=1
Nnca xc0 c0 vss vss nmos_lvt nfin=1
Npcc yc0 j1 vdd vdd pmos_lvt nfin=1
Nncb yc0 xc0 mc0 vss nmos_lvt nfin=1
Nncc mc0 j1 vss vss nmos_lvt nfin=1
Npcd c0 yc0 vdd vdd pmos_lvt nfin=1
Nncd c0 j1 nc0 vss nmos_lvt nfin=1
Nnce nc0 yc0 vss vss nmos_lvt nfin=1
Nrc0 c0 w rl vss nmos_lvt nfin=1
Nfc0 yc0 w mc0 vss nmos_lvt nfin=1     $ hold yc0 low while j1 is high
Npcf ac1 c1 vdd vdd pmos_lvt nfin=1     $ c1 toggles at c0 rising
Npcg xc1 c0 ac1 vdd pmos_lvt nfin=1
Nncf xc1 c1 vss vss nmos_lvt nfin=1
Npch yc1 c0 vdd vdd pmos_lvt nfin=1
Nncg yc1 xc1 mc1 vss nmos_lvt nfin=1
Nnch mc1 c0 vss vss nmos_lvt nfin=1
Npci c1 yc1 vdd vdd pmos_lvt nfin=1
Nnci c1 c0 nc1 vss nmos_lvt nfin=1
Nncj nc1 yc1 vss vss nmos_lvt nfin=1
Nrc1 c1 w rl vss nmos_lvt nfin=1
Nfc1 yc1 w mc1 vss nmos_lvt nfin=1     $ hold yc1 low while c0 is high
Npa  a c1 sa vdd pmos_lvt nfin=1       $ a = set when c1 = 0 and j2b = 0: first in period 2 (c1 is 1 in
Npb  sa j2b vdd vdd pmos_lvt nfin=1     $ periods 0 and 1, j2b is 1 before edge #0); c1 next to a: sa only
Nra  a w vss vss nmos_lvt nfin=2        $ shares into a when c1 falls, one cycle before j2b sets a anyway;
*                                         2 fins: the reset outdrives the keeper Nka
Nab  ab a vss vss nmos_lvt nfin=1       $ ab = not a for the keepers
Npab ab a vdd vdd pmos_lvt nfin=1
Nka  a ab vdd vdd pmos_lvt nfin=1       $ keeps a = 1 once set
Nkb  a ab ka vss nmos_lvt nfin=1        $ keeps a = 0 while j2b = 1: off whenever the set stack conducts
Nkc  ka j2b vss vss nmos_lvt nfin=1
* output latch hb: os = 0: hb = not j1; os = 1: set by j1 & c0 & c1 & a, reset by sync
Nph1 hu j1 vdd vdd pmos_lvt nfin=3      $ pull-up when j1 = 0 and (os = 0 or st = 0); the
Nph2 hb os hu vdd pmos_lvt nfin=3       $ selects sit next to hb, so hu cannot share charge into hb
Nph3 hb st hu vdd pmos_lvt nfin=3
Nkp  hk osb vdd vdd pmos_lvt nfin=1     $ keeper of hb = 1 in os mode, not gated by j1: hb holds through any
Nkq  hb fb hk vdd pmos_lvt nfin=1       $ gap; two 1-fin p in series against the 3-fin four-high set stack
Nnh2 hb osb hd vss nmos_lvt nfin=3      $ normal mode: pull-down when j1 = 1
Nnh1 hd j1 vss vss nmos_lvt nfin=3
Nnh6 hb j1 he vss nmos_lvt nfin=3       $ os mode: j1 on top, so while j1 is low (c0 floats then) the
Nnh3 he a hf vss nmos_lvt nfin=3        $ stack below is cut off from hb, which swings every period in
Nnh4 hf c1 hg vss nmos_lvt nfin=3       $ normal mode (with j1 at the bottom, c0 was kicked to 0.94 V at ff)
Nnh5 hg c0 vss vss nmos_lvt nfin=3
Nkn  hb fb vss vss nmos_lvt nfin=1      $ keeper of hb = 0 (fb held high until sync), weak: 1 fin
Npo  fb hb vdd vdd pmos_lvt nfin=3      $ output inverter: 1 fF wire plus the sampler input
Nno  fb hb vss vss nmos_lvt nfin=3
* wire loads: every local net 0.15 fF, fb 1 fF
Cw1 clkb vss {0.15f*kc*wire}
Cw2 ck vss {0.15f*kc*wire}
Cw3 g1 vss {0.15f*kc*wire}
Cw5 osb vss {0.15f*kc*wire}
Cw6 x1 vss {0.15f*kc*wire}
Cw7 m0 vss {0.15f*kc*wire}
Cw8 m1 vss {0.15f*kc*wire}
Cw9 m2 vss {0.15f*kc*wire}
Cw10 m3 vss {0.15f*kc*wire}
Cw11 y1 vss {0.15f*kc*wire}
Cw12 mk vss {0.15f*kc*wire}
Cw13 m5 vss {0.15f*kc*wire}
Cw14 q1 vss {0.15f*kc*wire}
Cw15 q1b vss {0.15f*kc*wire}
Cw16 a2 vss {0.15f*kc*wire}
Cw17 x2 vss {0.15f*kc*wire}
Cw18 y2 vss {0.15f*kc*wire}
Cw19 m7 vss {0.15f*kc*wire}
Cw20 q2 vss {0.15f*kc*wire}
Cw21 xj1 vss {0.15f*kc*wire}
Cw22 yj1 vss {0.15f*kc*wire}
Cw23 mj vss {0.15f*kc*wire}
Cw24 m9 vss {0.15f*kc*wire}
Cw25 j1 vss {0.15f*kc*wire}
Cw26 aj2 vss {0.15f*kc*wire}
Cw27 xj2 vss {0.15f*kc*wire}
Cw28 yj2 vss {0.15f*kc*wire}
Cw29 m11 vss {0.15f*kc*wire}
Cw30 j2b vss {0.15f*kc*wire}
Cw31 aj3 vss {0.15f*kc*wire}
Cw32 xj3 vss {0.15f*kc*wire}
Cw33 yj3 vss {0.15f*kc*wire}
Cw34 m13 vss {0.15f*kc*wire}
Cw35 j3 vss {0.15f*kc*wire}
Cw36 ac0 vss {0.15f*kc*wire}
Cw37 xc0 vss {0.15f*kc*wire}
Cw38 yc0 vss {0.15f*kc*wire}
Cw39 mc0 vss {0.15f*kc*wire}
Cw40 nc0 vss {0.15f*kc*wire}
Cw41 c0 vss {0.15f*kc*wire}
Cw42 ac1 vss {0.15f*kc*wire}
Cw43 xc1 vss {0.15f*kc*wire}
Cw44 yc1 vss {0.15f*kc*wire}
Cw45 mc1 vss {0.15f*kc*wire}
Cw46 nc1 vss {0.15f*kc*wire}
Cw47 c1 vss {0.15f*kc*wire}
Cw48 a vss {0.15f*kc*wire}
Cw55 sa vss {0.15f*kc*wire}
Cw49 hu vss {0.15f*kc*wire}
Cw50 hb vss {0.15f*kc*wire}
Cw51 hd vss {0.15f*kc*wire}
Cw52 he vss {0.15f*kc*wire}
Cw53 hf vss {0.15f*kc*wire}
Cw56 hg vss {0.15f*kc*wire}
Cw60 st vss {0.15f*kc*wire}
Cw61 sn vss {0.15f*kc*wire}
Cw62 w vss {0.15f*kc*wire}
Cw63 mw vss {0.15f*kc*wire}
Cw64 r1 vss {0.15f*kc*wire}
Cw65 rl vss {0.15f*kc*wire}
Cw66 ab vss {0.15f*kc*wire}
Cw67 ka vss {0.15f*kc*wire}
Cw68 hk vss {0.15f*kc*wire}
Cw54 fb vss {1f*kc*wire}
.ends div
