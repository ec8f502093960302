* bias: tail-gate levels of the DCO ring (8 FinFETs, ~0.08 mW at tt).
* vbn = Vgs of an NMOS diode fed from vdd through 3.75 kOhm (0.45 V at tt, 0.44 ss, 0.45 ff);
* vbp = vdd - Vsg of a PMOS diode drained through 5.5 kOhm (vdd - 0.44 V). Both branches are four times
* stiffer than a bare 1-fin diode needs: the 64 restore switches draw a net charge each cycle once the
* ring runs, and a 15 kOhm branch let vbn sag for ~2.5 ns after every restart (the period drifted 2.6 %,
* docs/failures.md); here the ring settles within 1 ns of en. Near 0.45 V the ring's
* frequency moves only ~4 % per 100 mV (the boosted tails are nearly switches), so the levels
* are set for a firm restore (Nrn, Nrp in dcell need out - vbn > Vt) rather than for tuning.
* en low cuts both branches (no static current) and parks vbn at vss and vbp at vdd: tails off.
* This en is the power-down; the ring's restart is the dco's own en, and the ring must be held
* (dco en low) until the bias has settled (~2 ns here; the sequencer's BIAS state is 100 ns).
.subckt bias vdd vss en vbn vbp
* en inverter for the branch switches and the parking devices
Neip enb en  vdd vdd pmos_lvt nfin=1
Nein enb en  vss vss nmos_lvt nfin=1
* n branch: switch, resistor, diode (4 fins: ~60 uA puts it near 0.45 V), parking switch
Nswp na  enb vdd vdd pmos_lvt nfin=16
Rbn  na  vbn {3.75k*kr}
Ndn  vbn vbn vss vss nmos_lvt nfin=4
Npdn vbn enb vss vss nmos_lvt nfin=1
* p branch: diode, resistor, switch, parking switch
Ndp  vbp vbp vdd vdd pmos_lvt nfin=4
Rbp  vbp nb  {5.5k*kr}
Nswn nb  en  vss vss nmos_lvt nfin=16
Npup vbp en  vdd vdd pmos_lvt nfin=1
* decoupling: holds the levels against the kick-back of the 64 restore switches
Cdn  vbn vss {100f*kc}
Cdp  vbp vdd {100f*kc}
* wire: local nets and the two output nets
Cwenb enb vss {0.15f*kc*wire}
Cwna  na  vss {0.15f*kc*wire}
Cwnb  nb  vss {0.15f*kc*wire}
Cwbn  vbn vss {1f*kc*wire}
Cwbp  vbp vss {1f*kc*wire}
.ends bias
