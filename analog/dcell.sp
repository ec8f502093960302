* dcell: bootstrapped current-starved inverter, the delay stage of the PIPRA ring (6 FinFETs).
* After "A 0.5 V Low Power All-Digital Phase-Locked Loop", Chapter 3 (the bootstrap delay cell),
* reworked so that the boosted nodes are the tail GATES and the ring nodes stay inside 0..VDD:
*   gn swings vbn .. vbn + ~0.6 VDD (up to ~1.3 VDD above vss), touches only n-diffusion (Nrn);
*   gp swings vbp - ~VDD .. vbp (down to ~-0.65 VDD),          touches only p-diffusion (Nrp).
* While out is high the pull-down is idle and Nrn (gate = out) re-levels gn to vbn; when in rises,
* Cn lifts gn by the boost ratio Cn/(Cn + Cgn) of VDD (eq. 3.1), so the tail Ntn drives the falling
* edge with a boosted gate. The pull-up mirrors it with Nrp, Cp and Ntp.
* Worst device voltages (tt, ff): |Vgs|, |Vgd| of the tails 0.88 V (n) and 1.16 V (p), |Vds| <= VDD.
.subckt dcell vdd vss vbn vbp in out
* switch pair: sets each edge with its tail; 16 fins -> 5 mV threshold sigma (spacing budget)
Nsp out in tp  vdd pmos_lvt nfin=16
Nsn out in tn  vss nmos_lvt nfin=16
* tails with bootstrapped gates: 16 fins each, same reason
Ntp tp  gp vdd vdd pmos_lvt nfin=16
Ntn tn  gn vss vss nmos_lvt nfin=16
* restore switches: re-level the tail gates once a cycle; 4 fins, since 2 left a slow memory of the
* held state (tens of cycles) in the tail-gate levels and skewed the taps after a restart
Nrn gn  out vbn vss nmos_lvt nfin=4
Nrp gp  out vbp vdd pmos_lvt nfin=4
* bootstrap capacitors: ~3x the tail gate plus restore parasitics
Cn  in  gn {3f*kc}
Cp  in  gp {3f*kc}
* local wire, and the output net's wire (the ring node, also the dco's r-port net)
Cwtp tp vss {0.15f*kc*wire}
Cwtn tn vss {0.15f*kc*wire}
Cwgn gn vss {0.15f*kc*wire}
Cwgp gp vss {0.15f*kc*wire}
Cwo  out vss {1f*kc*wire}
.ends dcell
