* dload: switched FinFET load of ONE ring node (all eight ring nodes carry one each).
* Code up = more load = lower frequency; a bit is 1 at vdd. Every bit is 2^k units: monotonic.
* Coarse and fine alike: PMOS varactors, gate on the node, source and drain on the bit line, n-well at
* vdd; bit 1 forms the channel while the node is below vdd - |Vtp|. 63 nm long: step 76 aF a fin,
* 3.4 times the off capacitance (21 and 42 nm gave too little range); one length for both banks keeps
* the overlap alike over the corners.
.subckt dload vdd vss node c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5
* coarse: unit 78 fins, 0.62 of the fine bank's 126 (overlap about 38 %); 31 units place the range
Nc0 c0 node c0 vdd pmos_lvt nfin=78 l=63n
Nc1 c1 node c1 vdd pmos_lvt nfin=156 l=63n
Nc2 c2 node c2 vdd pmos_lvt nfin=312 l=63n
Nc3 c3 node c3 vdd pmos_lvt nfin=624 l=63n
Nc4 c4 node c4 vdd pmos_lvt nfin=1248 l=63n
* fine: unit 2 fins, LSB under 3 MHz at ss
Nf0 f0 node f0 vdd pmos_lvt nfin=2 l=63n
Nf1 f1 node f1 vdd pmos_lvt nfin=4 l=63n
Nf2 f2 node f2 vdd pmos_lvt nfin=8 l=63n
Nf3 f3 node f3 vdd pmos_lvt nfin=16 l=63n
Nf4 f4 node f4 vdd pmos_lvt nfin=32 l=63n
Nf5 f5 node f5 vdd pmos_lvt nfin=64 l=63n
.ends dload
