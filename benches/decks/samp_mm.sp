* PIPRA sampler mismatch deck: the early/late sampler and the enable flop as used in the top (R-9)
* A copy (mmcopy) a seed: the reference's path (rsrc, refbuf2 as two refbufs), fb's complement, the sampler
* reading fb against it and the enable flop reading the same input as en. One input din drives every
* copy, a level a clock edge, set in the clock's low phase. Run by benches/mismatch.py, which writes the
* input (INPUT), one line a copy (COPIES) and the outputs, flattens the copies and gives every FinFET its
* seeded delvtrand.
.include MODELS
.include CELLS
.param wire=1 rsrc=1k rdrv=1k
.param tc=1n tstop=10n hstep=2.5p
Vdd vdd 0 {vdd}
* source impedance: about an 8-fin clock driver's on-resistance (rsrc, in each copy)
Vck cki 0 PULSE(0 {vdd} {tc - 7.5p} 15p 15p {tc / 2 - 15p} {tc})
* the input, ideal through 1 Ohm (a source that drives only gates stalled the top's deck, decks/stop.sp)
INPUT
.subckt mmcopy vdd cki din q enr
Rck cki ref {rsrc}
* the input's driver: its on-resistance (a logic cell's, the divider's output stage) and the net's wire
Rdv din d {rdrv}
Cwd d 0 {1f*kc*wire}
Xra vdd 0 ref refm refbuf
Xrb vdd 0 refm ref2 refbuf
* fb's complement as in the analog top
Nfbp fbb d vdd vdd pmos_lvt nfin=1
Nfbn fbb d 0 0 nmos_lvt nfin=1
Cwfb fbb 0 {0.15f*kc*wire}
Xel vdd 0 ref2 d fbb q qb sampler
Xen vdd 0 ref2 d enr enff
.ends mmcopy
COPIES
* from 0 V (uic): the operating point of many copies fails at ff; every copy has settled by the first edge
.tran {hstep} {tstop} 0 {hstep} uic
.control
run
let npts = length(time)
echo tran_points = $&npts
wrdata reads.txt OUTPUTS
wrdata pre.txt PRECHARGE
rusage time
echo done = 1
.endc
.end
