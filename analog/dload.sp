* dload: switched FinFET load of ONE ring node (all eight ring nodes carry one each).
* Code up = more load = lower frequency, for coarse and fine; a bit is 1 at vdd.
* Every bit is 2^k identical unit cells, weighted by fins and capacitance together: monotonic by
* construction.
.subckt dload vdd vss node c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5
* Coarse: NMOS switch (gate = bit) from the node to an ideal capacitor on vss. Unit cell: 2 fins and
* 1.33 fF (about 0.95 fF effective, since the plate charges only to vdd - Vt). The unit sets the
* band step against the fine range: overlap >= 35 % in every band that covers 2.4..3.65 GHz at every
* corner (43..56 % at tt); the slow corner's heaviest bands (1.0..1.5 GHz) fall to ~20 %. Each
* capacitor is drawn net of the 0.15 fF wire on its plate: the plate is exactly 2^k units at wire = 1.
Nc0 node c0 x0 vss nmos_lvt nfin=2
Nc1 node c1 x1 vss nmos_lvt nfin=4
Nc2 node c2 x2 vss nmos_lvt nfin=8
Nc3 node c3 x3 vss nmos_lvt nfin=16
Nc4 node c4 x4 vss nmos_lvt nfin=32
Cc0 x0 vss {1.18f*kc}
Cc1 x1 vss {2.51f*kc}
Cc2 x2 vss {5.17f*kc}
Cc3 x3 vss {10.49f*kc}
Cc4 x4 vss {21.13f*kc}
Cw0 x0 vss {0.15f*kc*wire}
Cw1 x1 vss {0.15f*kc*wire}
Cw2 x2 vss {0.15f*kc*wire}
Cw3 x3 vss {0.15f*kc*wire}
Cw4 x4 vss {0.15f*kc*wire}
* Fine: PMOS varactors, gate on the node, source and drain on the bit line, n-well at vdd. Bit = 1
* forms the channel under the gate while the node is below vdd - |Vtp| (+26 aF per fin over the
* swing at tt); bit = 0 leaves only overlap and fringe (23 aF per fin). Unit cell: 1 fin.
* Not a switch and capacitor: the LSB must be ~26 aF, far below the 0.15 fF wire that a switched
* plate would carry, which would break the binary weights. No local net. The eight nodes'
* currents into a shared bit line are 45 degrees apart and cancel below the 8th harmonic.
Nf0 f0 node f0 vdd pmos_lvt nfin=1
Nf1 f1 node f1 vdd pmos_lvt nfin=2
Nf2 f2 node f2 vdd pmos_lvt nfin=4
Nf3 f3 node f3 vdd pmos_lvt nfin=8
Nf4 f4 node f4 vdd pmos_lvt nfin=16
Nf5 f5 node f5 vdd pmos_lvt nfin=32
.ends dload
