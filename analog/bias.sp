* bias: tail-gate levels of the DCO ring (8 FinFETs, ~20 uW at tt).
* vbn = Vgs of an NMOS diode fed from vdd through 15 kOhm (0.45 V at tt, 0.44 ss, 0.45 ff);
* vbp = vdd - Vsg of a PMOS diode drained through 22 kOhm (vdd - 0.44 V). Near 0.45 V the ring's
* frequency moves only ~4 % per 100 mV (the boosted tails are nearly switches), so the levels
* are set for a firm restore (Nrn, Nrp in dcell need out - vbn > Vt) rather than for tuning.
* en low cuts both branches (no static current) and parks vbn at vss and vbp at vdd: tails off.
* This en is the power-down; the ring's restart is the dco's own en, and the ring must be held
* (dco en low) until the bias has settled (~2 ns here; the sequencer's BIAS state is 100 ns).
.subckt bias vdd vss en vbn vbp
* en inverter for the branch switches and the parking devices
Neip enb en  vdd vdd pmos_lvt nfin=1
Nein enb en  vss vss nmos_lvt nfin=1
* n branch: switch, resistor, diode (1 fin: ~15 uA puts it near 0.45 V), parking switch
Nswp na  enb vdd vdd pmos_lvt nfin=4
Rbn  na  vbn {15k*kr}
Ndn  vbn vbn vss vss nmos_lvt nfin=1
Npdn vbn enb vss vss nmos_lvt nfin=1
* p branch: diode, resistor, switch, parking switch
Ndp  vbp vbp vdd vdd pmos_lvt nfin=1
Rbp  vbp nb  {22k*kr}
Nswn nb  en  vss vss nmos_lvt nfin=4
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
