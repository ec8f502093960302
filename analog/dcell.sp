* dcell: bootstrapped current-starved inverter, the ring's delay stage (12 FinFETs); its restores are
* gated by the partner's and the driver's boosted nodes (docs/analog.md, DCO).
.subckt dcell vdd vss vbn vbp in out gn gp gnx gpx gnv gpv
* switch pair: 184 / 92 fins, the ring's drive (2.1 mW at ss, 3.2 at tt; noise); the p side twice, so
* the rising edge keeps up with the falling one
Nsp out in tp  vdd pmos_lvt nfin=184
Nsn out in tn  vss nmos_lvt nfin=92
* tails with boosted gates: as the switches
Ntp tp  gp vdd vdd pmos_lvt nfin=184
Ntn tn  gn vss vss nmos_lvt nfin=92
* restore stacks to vbn = vdd, vbp = vss: on from this input's edge (partner boosted) until one stage
* before the next (driver boosted), never while this node is boosted. Sized to re-level within that
* 3/8 period (a level left over is a memory that slows the start); larger ones lower the boost of the
* partner's and driver's nodes they load
Nrn1 gn  gnx mn vss nmos_lvt nfin=92
Nrn2 mn  gnv vbn vss nmos_lvt nfin=92
Nrp1 gp  gpx mp vdd pmos_lvt nfin=128
Nrp2 mp  gpv vbp vdd pmos_lvt nfin=128
* start restores, gated by the partner alone: after a hold the driver's node is not boosted in the first
* cycle, and the stacks alone left a chain of weak cells (0.55 of the error a period). Small: they
* conduct into the boost while the partner's edge lags (up to 18 ps at ff, heavy codes)
Nsn2 gn  gnx vbn vss nmos_lvt nfin=12
Nsp2 gp  gpx vbp vdd pmos_lvt nfin=8
* clamps: hold gn >= vdd - Vt and gp <= Vt while the ring is held (every restore is off then, the gate
* nodes would float); off once the ring runs (Vgs <= 0). 2 fins
Ncn gn  vdd vdd vss nmos_lvt nfin=2
Ncp gp  vss vss vdd pmos_lvt nfin=2
* bootstrap capacitors: about 6 times the gate node (boost ratio about 0.86); larger ones re-level slower
Cn  in  gn {198f*kc}
Cp  in  gp {198f*kc}
* local wire, and the output net's wire (the ring node, also the dco's r-port net); gn, gp carry theirs
* in the dco
Cwtp tp vss {0.15f*kc*wire}
Cwtn tn vss {0.15f*kc*wire}
Cwmn mn vss {0.15f*kc*wire}
Cwmp mp vss {0.15f*kc*wire}
Cwo  out vss {1f*kc*wire}
.ends dcell
