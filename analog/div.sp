* div: PIPRA feedback divider, TSPC, N = 10 + {n2,n1,n0} (10..14), sync, one-shot (os).
* Ports: vdd vss clk sync os n0 n1 n2 fb
*
* Structure (see comments per device):
*   input     : clk -> small inverter (input cap ~0.3 fF) -> NOR2 with sync = clk_int
*               (clk_int held low while sync = 1; the first clk_int rise after sync falls is edge #0,
*               either the first clk rise or the release itself if clk is already high)
*   prescaler : /2 or /3 TSPC (q1 q2), q1' = NOR(q1, q2 & mc); the swallow network mc is built into
*               q1's first stage: mc = n0*j1*j2b + n1*j3 + n2*(j1 + j3)  (1, 2, 4 of the 5 states)
*   counter   : mod-5 Johnson (j1 j2b j3) clocked by q1b; 5 prescaler cycles, n of them /3: N = 10 + n
*   fbi = j1  : rises on clk_int edges #0, #N, #2N, ... (high 4..6 cycles of N)
*   one-shot  : c0 c1 c2 negative-edge TSPC toggles count fbi falls; c2 first rises after the 4th fall,
*               so in os mode the latch h is set by fbi's rise on edge #4N and holds fb high (static)
*               until sync. In normal mode (os = 0) the same latch is a plain inverter of fbi.
* Every flop output is forced statically while sync = 1 (clock nets are low then), so the start state
* holds for any sync length. Start state: q1 = 1, j2b = 1, q2 j1 j3 c0 c1 c2 = 0, fb = 0.
* Wire load: 0.15f*kc*wire on every local net, 1f*kc*wire on fb.
* Stack-internal nets (between series FinFETs, shared diffusion in layout) carry no wire capacitor here:
* with 0.15 fF on each, the one-shot counter miscounted (fb high after N, not 4N, cycles at tt and ss),
* an open design item (signoff/pending, docs/failures.md).
.subckt div vdd vss clk sync os n0 n1 n2 fb
*--- input buffer and clock gate -------------------------------------------------------------------
Nmi  clkb clk vss vss nmos_lvt nfin=1   $ input inverter: 1+1 fins keep the ring-node load small
Nmpi clkb clk vdd vdd pmos_lvt nfin=1
Nmg1 ck  clkb vss vss nmos_lvt nfin=2   $ NOR2(clkb, sync) = clk_int; n side 2 fins
Nmg2 ck  sync vss vss nmos_lvt nfin=1   $ holds clk_int low during sync
Npg1 g1  sync vdd vdd pmos_lvt nfin=4   $ series pull-up 4 fins each: drives 8 clock gates of q1, q2
Npg2 ck  clkb g1  vdd pmos_lvt nfin=4
Nsi  syncb sync vss vss nmos_lvt nfin=1 $ sync inverter: syncb for the p-side resets (static)
Npsi syncb sync vdd vdd pmos_lvt nfin=1
Noi  osb os vss vss nmos_lvt nfin=1     $ os inverter (static level)
Npoi osb os vdd vdd pmos_lvt nfin=1
*--- prescaler flop q1: first stage pseudo-NMOS with the swallow network -------------------------------
Np1a x1 ck vdd vdd pmos_lvt nfin=2      $ clocked pull-up, 2 fins: ratioed against the n network below
Nn1a x1 q1 vss vss nmos_lvt nfin=3      $ q1 term (divide by 2 loop)
Nn1c x1 j1 m1 vss nmos_lvt nfin=2       $ mc branch j1 * (n2 + n0 * j2b), on top so that q2 (bottom)
Nn1d m1 n2 m0 vss nmos_lvt nfin=2       $ discharges m0 every prescaler cycle (no charge sharing into x1)
Nn1e m1 n0 m2 vss nmos_lvt nfin=2
Nn1f m2 j2b m0 vss nmos_lvt nfin=2
Nn1g x1 j3 m3 vss nmos_lvt nfin=2       $ mc branch j3 * (n1 + n2)
Nn1h m3 n1 m0 vss nmos_lvt nfin=2
Nn1i m3 n2 m0 vss nmos_lvt nfin=2
Nn1b m0 q2 vss vss nmos_lvt nfin=4       $ q2 & mc term (third cycle), at the bottom of the stack
Np1b y1 ck vdd vdd pmos_lvt nfin=2      $ stage 2: precharge
Nn1j y1 x1 m4 vss nmos_lvt nfin=2       $ stage 2: evaluate
Nn1k m4 ck vss vss nmos_lvt nfin=2
Np1c q1 y1 vdd vdd pmos_lvt nfin=2      $ stage 3: q1 = x1 sampled at the clk_int rise
Nn1l q1 ck m5 vss nmos_lvt nfin=2
Nn1m m5 y1 vss vss nmos_lvt nfin=2
Nr1  q1 syncb vdd vdd pmos_lvt nfin=1  $ start state q1 = 1 (q1 floats while clk_int is low)
Nmq1 q1b q1 vss vss nmos_lvt nfin=2     $ q1b: data for q2 (q2' = q1) and the buffered counter clock
Npq1 q1b q1 vdd vdd pmos_lvt nfin=3     $ (a floating TSPC output must not drive clock gates)
*--- prescaler flop q2 = q1 delayed one clk ---------------------------------------------------------
Np2a a2 q1b vdd vdd pmos_lvt nfin=2
Np2b x2 ck a2 vdd pmos_lvt nfin=2
Nn2a x2 q1b vss vss nmos_lvt nfin=2
Np2c y2 ck vdd vdd pmos_lvt nfin=2
Nn2b y2 x2 m6 vss nmos_lvt nfin=2
Nn2c m6 ck vss vss nmos_lvt nfin=2
Np2d q2 y2 vdd vdd pmos_lvt nfin=2
Nn2d q2 ck m7 vss nmos_lvt nfin=2
Nn2e m7 y2 vss vss nmos_lvt nfin=2
Nr2  q2 sync vss vss nmos_lvt nfin=1    $ start state q2 = 0
*--- Johnson mod-5 counter, clocked by q1b (rises once per prescaler cycle, when q1 falls) -----------------------------
* j1' = NOR(j2, j3) (pseudo-NMOS first stage), j2b' = not j1, j3' = not j2b, j2 = not j2b
Npja xj1 q1b vdd vdd pmos_lvt nfin=1 $ weak clocked pull-up of the NOR
Nnja xj1 j2 vss vss nmos_lvt nfin=2
Nnjb xj1 j3 vss vss nmos_lvt nfin=2
Npjb yj1 q1b vdd vdd pmos_lvt nfin=1
Nnjc yj1 xj1 m8 vss nmos_lvt nfin=2
Nnjd m8 q1b vss vss nmos_lvt nfin=2
Npjc j1 yj1 vdd vdd pmos_lvt nfin=2
Nnje j1 q1b m9 vss nmos_lvt nfin=2
Nnjf m9 yj1 vss vss nmos_lvt nfin=2
Nrj1 j1 sync vss vss nmos_lvt nfin=1 $ start j1 = 0
Npjd aj2 j1 vdd vdd pmos_lvt nfin=1
Npje xj2 q1b aj2 vdd pmos_lvt nfin=1
Nnjg xj2 j1 vss vss nmos_lvt nfin=1
Npjf yj2 q1b vdd vdd pmos_lvt nfin=1
Nnjh yj2 xj2 m10 vss nmos_lvt nfin=2
Nnji m10 q1b vss vss nmos_lvt nfin=2
Npjg j2b yj2 vdd vdd pmos_lvt nfin=2
Nnjj j2b q1b m11 vss nmos_lvt nfin=2
Nnjk m11 yj2 vss vss nmos_lvt nfin=2
Nrj2 j2b syncb vdd vdd pmos_lvt nfin=1 $ start j2b = 1
Nmj2 j2 j2b vss vss nmos_lvt nfin=1 $ j2 for the NOR
Npj2 j2 j2b vdd vdd pmos_lvt nfin=1
Npjh aj3 j2b vdd vdd pmos_lvt nfin=1
Npji xj3 q1b aj3 vdd pmos_lvt nfin=1
Nnjl xj3 j2b vss vss nmos_lvt nfin=1
Npjj yj3 q1b vdd vdd pmos_lvt nfin=1
Nnjm yj3 xj3 m12 vss nmos_lvt nfin=2
Nnjn m12 q1b vss vss nmos_lvt nfin=2
Npjk j3 yj3 vdd vdd pmos_lvt nfin=2
Nnjo j3 q1b m13 vss nmos_lvt nfin=2
Nnjp m13 yj3 vss vss nmos_lvt nfin=2
Nrj3 j3 sync vss vss nmos_lvt nfin=1 $ start j3 = 0
*--- one-shot count: negative-edge TSPC toggles (q' = not q at the clock's fall), ripple -------------
* c0 clocked by j1 (fbi), c1 by c0, c2 by c1; reset by pulling stage-2 node high (clock low in sync)
Npca xc0 c0 vdd vdd pmos_lvt nfin=1
Nnca xc0 j1 ma vss nmos_lvt nfin=1
Nncb ma c0 vss vss nmos_lvt nfin=1
Nncc yc0 j1 vss vss nmos_lvt nfin=1
Npcb mb j1 vdd vdd pmos_lvt nfin=1
Npcc yc0 xc0 mb vdd pmos_lvt nfin=1
Npcd mc0 j1 vdd vdd pmos_lvt nfin=1
Npce c0 yc0 mc0 vdd pmos_lvt nfin=1
Nncd c0 yc0 vss vss nmos_lvt nfin=1
Nrc0 yc0 syncb vdd vdd pmos_lvt nfin=1  $ start c0 = 0, static
Npcf xc1 c1 vdd vdd pmos_lvt nfin=1
Nnce xc1 c0 mcc vss nmos_lvt nfin=1
Nncf mcc c1 vss vss nmos_lvt nfin=1
Nncg yc1 c0 vss vss nmos_lvt nfin=1
Npcg md c0 vdd vdd pmos_lvt nfin=1
Npch yc1 xc1 md vdd pmos_lvt nfin=1
Npci me c0 vdd vdd pmos_lvt nfin=1
Npcj c1 yc1 me vdd pmos_lvt nfin=1
Nnch c1 yc1 vss vss nmos_lvt nfin=1
Nrc1 yc1 syncb vdd vdd pmos_lvt nfin=1
Npck xc2 c2 vdd vdd pmos_lvt nfin=1
Nnci xc2 c1 mf vss nmos_lvt nfin=1
Nncj mf c2 vss vss nmos_lvt nfin=1
Nnck yc2 c1 vss vss nmos_lvt nfin=1
Npcl mg c1 vdd vdd pmos_lvt nfin=1
Npcm yc2 xc2 mg vdd pmos_lvt nfin=1
Npcn mh c1 vdd vdd pmos_lvt nfin=1
Npco c2 yc2 mh vdd pmos_lvt nfin=1
Nncl c2 yc2 vss vss nmos_lvt nfin=1
Nrc2 yc2 syncb vdd vdd pmos_lvt nfin=1
*--- output latch h (node hb): os = 0: hb = not fbi; os = 1: set by fbi & c2, reset by sync ----------
Nph1 hu j1 vdd vdd pmos_lvt nfin=3     $ pull-up when fbi = 0 and (os = 0 or sync = 1)
Nph2 hb os hu vdd pmos_lvt nfin=3
Nph3 hb syncb hu vdd pmos_lvt nfin=3
Nnh2 hb osb hd vss nmos_lvt nfin=3      $ pull-down when fbi = 1 and (os = 0 or c2 = 1); the selects sit on
Nnh3 hb c2 hd vss nmos_lvt nfin=3       $ top so that fbi's rise cannot share hd's charge into hb (os mode)
Nnh1 hd j1 vss vss nmos_lvt nfin=3
Nkp  hb fb vdd vdd pmos_lvt nfin=1     $ keeper (weak, 1 fin): holds hb in os mode
Nkn  hb fb vss vss nmos_lvt nfin=1
Npo  fb hb vdd vdd pmos_lvt nfin=3     $ output inverter: 1 fF wire plus the sampler input
Nno  fb hb vss vss nmos_lvt nfin=3
*--- wire loads -----------------------------------------------------------------------------------
Cw1 clkb vss {0.15f*kc*wire}
Cw2 ck vss {0.15f*kc*wire}
Cw3 syncb vss {0.15f*kc*wire}
Cw4 osb vss {0.15f*kc*wire}
Cw5 x1 vss {0.15f*kc*wire}
Cw6 y1 vss {0.15f*kc*wire}
Cw7 q1 vss {0.15f*kc*wire}
Cw8 q1b vss {0.15f*kc*wire}
Cw9 x2 vss {0.15f*kc*wire}
Cw10 y2 vss {0.15f*kc*wire}
Cw11 q2 vss {0.15f*kc*wire}
Cw12 xj1 vss {0.15f*kc*wire}
Cw13 yj1 vss {0.15f*kc*wire}
Cw14 j1 vss {0.15f*kc*wire}
Cw15 xj2 vss {0.15f*kc*wire}
Cw16 yj2 vss {0.15f*kc*wire}
Cw17 j2b vss {0.15f*kc*wire}
Cw18 j2 vss {0.15f*kc*wire}
Cw19 xj3 vss {0.15f*kc*wire}
Cw20 yj3 vss {0.15f*kc*wire}
Cw21 j3 vss {0.15f*kc*wire}
Cw22 xc0 vss {0.15f*kc*wire}
Cw23 yc0 vss {0.15f*kc*wire}
Cw24 c0 vss {0.15f*kc*wire}
Cw25 xc1 vss {0.15f*kc*wire}
Cw26 yc1 vss {0.15f*kc*wire}
Cw27 c1 vss {0.15f*kc*wire}
Cw28 xc2 vss {0.15f*kc*wire}
Cw29 yc2 vss {0.15f*kc*wire}
Cw30 c2 vss {0.15f*kc*wire}
Cw31 hb vss {0.15f*kc*wire}
Cw32 fb vss {1f*kc*wire}
.ends div
