* bias: tail-gate restore levels of the DCO ring: vbn = vdd, vbp = vss while en is high (the boosted
* cell's restore never sees its gate above its source while the node is boosted), vbn at vss and vbp
* at vdd while en is low (tails off, no static current). 6 FinFETs.
.subckt bias vdd vss en vbn vbp
* en inverter: 32 fins into the 1024-fin switch gate
Neip enb en  vdd vdd pmos_lvt nfin=32
Nein enb en  vss vss nmos_lvt nfin=32
* switches: 1024 fins, vbn over 99 % of vdd 0.2 ns after en at ss, before the retimed ring can start
* (256 fins into 10 pF let a uic start latch the ring in the common mode)
Nswp vbn enb vdd vdd pmos_lvt nfin=1024
Nswn vbp en  vss vss nmos_lvt nfin=1024
* parking switches: only hold the rails off
Npdn vbn enb vss vss nmos_lvt nfin=4
Npup vbp en  vdd vdd pmos_lvt nfin=4
* decoupling: the restores' charge each cycle
Cdn  vbn vss {2p*kc}
Cdp  vbp vdd {2p*kc}
* wire: local net and the two output nets
Cwenb enb vss {0.15f*kc*wire}
Cwbn  vbn vss {1f*kc*wire}
Cwbp  vbp vss {1f*kc*wire}
.ends bias
