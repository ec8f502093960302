# Crossings of the specification's ranges

Each block's shortest bench at the crossings of the supply, temperature and passive ranges (architecture, How each row is measured), outside CI: `make crossings` (benches/crossings.py through benches/at_corner.py). The decks and figures are the blocks' own (blocks.py, tdc_meas.py, div_meas.py, review.py), with each crossing's header.

| crossing | devices | vdd (V) | temp (°C) | kr = kc |
|---|---|---|---|---|
| sc (slow and cold) | ss | 0.665 | -40 | 1.15 |
| fh (fast and hot at low supply) | ff | 0.665 | 125 | 0.85 |
| sp (slow devices, passives at the low end) | ss | 0.665 | 125 | 0.85 |
| fp (fast devices, passives at the high end) | ff | 0.735 | -40 | 1.15 |

Run of 2026-12-22 01:35 UTC on commit 2befae3 (the checkout moved to 19f49fb during the run); 71.2 minutes of wall time, at most 2 ngspice at once.

| crossing | block | figure | value | what the block must do | met |
|---|---|---|---|---|---|
| sc | DCO | f_max_ghz (band 0, fine 0) | 4.431 | ≥ 3.5 GHz (`range_high`) | yes |
| sc | DCO | f_min_ghz (band 31, fine 63) | 2.154 | ≤ 2.5 GHz (`range_low`) | yes |
| sc | DCO | 2.5 to 3.5 GHz inside the bands measured (21) | 1 | every frequency in a band (1 = yes) | yes |
| sc | DCO | band_overlap_pct (bands meeting the range; least at 22/23) | 37.516 | ≥ 25 % (`band_overlap`) | yes |
| sc | DCO | fine code of 3 GHz (band 14; LSB 1.68 MHz) | 29 | 4 to 59, fine monotonic | yes |
| sc | DCO | restart_latency_ps (band 14, fine 32) | 27.954 | ≤ 50 ps (`dco_restart_latency`) | yes |
| sc | DCO | start_phase_err_deg (band 14, fine 0, 32, 63) | 0.040 | ≤ 10 deg (`dco_start_mode`) | yes |
| sc | bias | levels vbn 0.665 V, vdd - vbp 0.665 V; settled (ns) | 0.106 | ≤ 100 ns (architecture, bias) | yes |
| sc | bias | power (mW) | 0.000 | ≤ 0.5 mW (architecture, bias) | yes |
| sc | TDC | tdc_step_ps | 6.511 | ≤ 12 ps (`tdc_step`) | yes |
| sc | TDC | monotonic (1 = yes) | 1 | 1 (`tdc_monotonic`) | yes |
| sc | TDC | worst bin (steps) | 2.891 | ≤ 1.5 steps (`tdc_worst_bin`) | **no** |
| sc | TDC | largest interior bin error (share of the mean) | 1.891 | ≤ 0.1 (architecture, tdc) | **no** |
| sc | TDC | tdc_span_taps | 2.083 | ≥ 1 tap intervals (`tdc_span`) | yes |
| sc | TDC | held-code errors and bubbles | 75 | 0 | **no** |
| sc | divider | wrong counts, N = 10 to 14 at 4.874 GHz | 0 | ≤ 0 errors (`divider`) | yes |
| sc | sampler | sampler_tcq_ps | 21.950 | ≤ 20 ps (`sampler_clk_to_q`) | **no** |
| sc | sampler | wrong reads (1 ps inputs, static reads) | 0 | 0 | yes |
| sc | phsel | DR-5 faults, N = 10 (step 2.5 ps) | 0 | ≤ 0 faults (`dr5_one_edge_held`) | yes |
| sc | phsel | DR-5 faults, N = 12 (step 2.5 ps) | 1 | ≤ 0 faults (`dr5_one_edge_held`) | **no** |
| sc | phsel | DR-5 faults, N = 14 (step 2.5 ps) | 1 | ≤ 0 faults (`dr5_one_edge_held`) | **no** |
| sc | divider one-shot | wrong cases of 32 (N = 10, 14; gaps 0, 8 ns, clock held high and low; step 2.5 ps) | 0 | 0: fb after 4N edges, read right (design review, R-6) | yes |
| sc | all | decks that stopped at the loop's step (run again at half of it) | 0 | 0: every block deck runs at the loop's step | yes |
| fh | DCO | f_max_ghz (band 0, fine 0) | 5.028 | ≥ 3.5 GHz (`range_high`) | yes |
| fh | DCO | f_min_ghz (band 31, fine 63) | 1.815 | ≤ 2.5 GHz (`range_low`) | yes |
| fh | DCO | 2.5 to 3.5 GHz inside the bands measured (16) | 1 | every frequency in a band (1 = yes) | yes |
| fh | DCO | band_overlap_pct (bands meeting the range; least at 15/16) | 38.560 | ≥ 25 % (`band_overlap`) | yes |
| fh | DCO | fine code of 3 GHz (band 12; LSB 2.44 MHz) | 21 | 4 to 59, fine monotonic | yes |
| fh | DCO | restart_latency_ps (band 12, fine 32) | 23.401 | ≤ 50 ps (`dco_restart_latency`) | yes |
| fh | DCO | start_phase_err_deg (band 12, fine 0, 32, 63) | 0.175 | ≤ 10 deg (`dco_start_mode`) | yes |
| fh | bias | levels vbn 0.665 V, vdd - vbp 0.665 V; settled (ns) | 0.079 | ≤ 100 ns (architecture, bias) | yes |
| fh | bias | power (mW) | 0.001 | ≤ 0.5 mW (architecture, bias) | yes |
| fh | TDC | tdc_step_ps | 4.518 | ≤ 12 ps (`tdc_step`) | yes |
| fh | TDC | monotonic (1 = yes) | 1 | 1 (`tdc_monotonic`) | yes |
| fh | TDC | worst bin (steps) | 1.552 | ≤ 1.5 steps (`tdc_worst_bin`) | **no** |
| fh | TDC | largest interior bin error (share of the mean) | 0.569 | ≤ 0.1 (architecture, tdc) | **no** |
| fh | TDC | tdc_span_taps | 1.446 | ≥ 1 tap intervals (`tdc_span`) | yes |
| fh | TDC | held-code errors and bubbles | 0 | 0 | yes |
| fh | divider | wrong counts, N = 10 to 14 at 5.531 GHz | 0 | ≤ 0 errors (`divider`) | yes |
| fh | sampler | sampler_tcq_ps | 14.450 | ≤ 20 ps (`sampler_clk_to_q`) | yes |
| fh | sampler | wrong reads (1 ps inputs, static reads) | 0 | 0 | yes |
| fh | phsel | DR-5 faults, N = 10 (step 2.5 ps) | 1 | ≤ 0 faults (`dr5_one_edge_held`) | **no** |
| fh | phsel | DR-5 faults, N = 12 (step 2.5 ps) | 0 | ≤ 0 faults (`dr5_one_edge_held`) | yes |
| fh | phsel | DR-5 faults, N = 14 (step 2.5 ps) | 1 | ≤ 0 faults (`dr5_one_edge_held`) | **no** |
| fh | divider one-shot | wrong cases of 32 (N = 10, 14; gaps 0, 8 ns, clock held high and low; step 2.5 ps) | 0 | 0: fb after 4N edges, read right (design review, R-6) | yes |
| fh | all | decks that stopped at the loop's step (run again at half of it) | 0 | 0: every block deck runs at the loop's step | yes |
| sp | DCO | f_max_ghz (band 0, fine 0) | 3.894 | ≥ 3.5 GHz (`range_high`) | yes |
| sp | DCO | f_min_ghz (band 31, fine 63) | 1.699 | ≤ 2.5 GHz (`range_low`) | yes |
| sp | DCO | 2.5 to 3.5 GHz inside the bands measured (17) | 1 | every frequency in a band (1 = yes) | yes |
| sp | DCO | band_overlap_pct (bands meeting the range; least at 6/7) | 38.602 | ≥ 25 % (`band_overlap`) | yes |
| sp | DCO | fine code of 3 GHz (band 7; LSB 2.30 MHz) | 23 | 4 to 59, fine monotonic | yes |
| sp | DCO | restart_latency_ps (band 7, fine 32) | 24.653 | ≤ 50 ps (`dco_restart_latency`) | yes |
| sp | DCO | start_phase_err_deg (band 7, fine 0, 32, 63) | 0.366 | ≤ 10 deg (`dco_start_mode`) | yes |
| sp | bias | levels vbn 0.665 V, vdd - vbp 0.665 V; settled (ns) | 0.095 | ≤ 100 ns (architecture, bias) | yes |
| sp | bias | power (mW) | 0.001 | ≤ 0.5 mW (architecture, bias) | yes |
| sp | TDC | tdc_step_ps | 6.077 | ≤ 12 ps (`tdc_step`) | yes |
| sp | TDC | monotonic (1 = yes) | 1 | 1 (`tdc_monotonic`) | yes |
| sp | TDC | worst bin (steps) | 1.532 | ≤ 1.5 steps (`tdc_worst_bin`) | **no** |
| sp | TDC | largest interior bin error (share of the mean) | 0.553 | ≤ 0.1 (architecture, tdc) | **no** |
| sp | TDC | tdc_span_taps | 1.945 | ≥ 1 tap intervals (`tdc_span`) | yes |
| sp | TDC | held-code errors and bubbles | 0 | 0 | yes |
| sp | divider | wrong counts, N = 10 to 14 at 4.283 GHz | 0 | ≤ 0 errors (`divider`) | yes |
| sp | sampler | sampler_tcq_ps | 19.800 | ≤ 20 ps (`sampler_clk_to_q`) | yes |
| sp | sampler | wrong reads (1 ps inputs, static reads) | 0 | 0 | yes |
| sp | phsel | DR-5 faults, N = 10 (step 2.5 ps) | 0 | ≤ 0 faults (`dr5_one_edge_held`) | yes |
| sp | phsel | DR-5 faults, N = 12 (step 2.5 ps) | 1 | ≤ 0 faults (`dr5_one_edge_held`) | **no** |
| sp | phsel | DR-5 faults, N = 14 (step 2.5 ps) | 2 | ≤ 0 faults (`dr5_one_edge_held`) | **no** |
| sp | divider one-shot | wrong cases of 32 (N = 10, 14; gaps 0, 8 ns, clock held high and low; step 2.5 ps) | 0 | 0: fb after 4N edges, read right (design review, R-6) | yes |
| sp | all | decks that stopped at the loop's step (run again at half of it) | 0 | 0: every block deck runs at the loop's step | yes |
| fp | DCO | f_max_ghz (band 0, fine 0) | 6.140 | ≥ 3.5 GHz (`range_high`) | yes |
| fp | DCO | f_min_ghz (band 31, fine 63) | 2.354 | ≤ 2.5 GHz (`range_low`) | yes |
| fp | DCO | 2.5 to 3.5 GHz inside the bands measured (20) | 1 | every frequency in a band (1 = yes) | yes |
| fp | DCO | band_overlap_pct (bands meeting the range; least at 16/17) | 38.038 | ≥ 25 % (`band_overlap`) | yes |
| fp | DCO | fine code of 3 GHz (band 20; LSB 1.89 MHz) | 50 | 4 to 59, fine monotonic | yes |
| fp | DCO | restart_latency_ps (band 20, fine 32) | 20.347 | ≤ 50 ps (`dco_restart_latency`) | yes |
| fp | DCO | start_phase_err_deg (band 20, fine 0, 32, 63) | 0.093 | ≤ 10 deg (`dco_start_mode`) | yes |
| fp | bias | levels vbn 0.735 V, vdd - vbp 0.735 V; settled (ns) | 0.059 | ≤ 100 ns (architecture, bias) | yes |
| fp | bias | power (mW) | 0.000 | ≤ 0.5 mW (architecture, bias) | yes |
| fp | TDC | tdc_step_ps | 3.775 | ≤ 12 ps (`tdc_step`) | yes |
| fp | TDC | monotonic (1 = yes) | 1 | 1 (`tdc_monotonic`) | yes |
| fp | TDC | worst bin (steps) | 1.558 | ≤ 1.5 steps (`tdc_worst_bin`) | **no** |
| fp | TDC | largest interior bin error (share of the mean) | 0.558 | ≤ 0.1 (architecture, tdc) | **no** |
| fp | TDC | tdc_span_taps | 1.208 | ≥ 1 tap intervals (`tdc_span`) | yes |
| fp | TDC | held-code errors and bubbles | 0 | 0 | yes |
| fp | divider | wrong counts, N = 10 to 14 at 6.754 GHz | 0 | ≤ 0 errors (`divider`) | yes |
| fp | sampler | sampler_tcq_ps | 13.640 | ≤ 20 ps (`sampler_clk_to_q`) | yes |
| fp | sampler | wrong reads (1 ps inputs, static reads) | 0 | 0 | yes |
| fp | phsel | DR-5 faults, N = 10 (step 2.5 ps) | 0 | ≤ 0 faults (`dr5_one_edge_held`) | yes |
| fp | phsel | DR-5 faults, N = 12 (step 2.5 ps) | 0 | ≤ 0 faults (`dr5_one_edge_held`) | yes |
| fp | phsel | DR-5 faults, N = 14 (step 2.5 ps) | 0 | ≤ 0 faults (`dr5_one_edge_held`) | yes |
| fp | divider one-shot | wrong cases of 32 (N = 10, 14; gaps 0, 8 ns, clock held high and low; step 2.5 ps) | 0 | 0: fb after 4N edges, read right (design review, R-6) | yes |
| fp | all | decks that stopped at the loop's step (run again at half of it) | 0 | 0: every block deck runs at the loop's step | yes |

Not met:
- sc: TDC: worst bin (steps): 2.891, where it must be ≤ 1.5 steps (`tdc_worst_bin`) (bins of codes 1 to 15: 19.88, 5.25, 7.12, 6.75, 4.50, 7.12, 3.75, 7.88, 3.38, 6.75, 4.50, 8.62, 7.88, 3.75, 6.00 ps)
- sc: TDC: largest interior bin error (share of the mean): 1.891, where it must be ≤ 0.1 (architecture, tdc)
- sc: TDC: held-code errors and bubbles: 75, where it must be 0 (0 held-code errors, 75 reads not a clean thermometer, 14 captured reads still resolving)
- sc: sampler: sampler_tcq_ps: 21.950, where it must be ≤ 20 ps (`sampler_clk_to_q`)
- sc: phsel: DR-5 faults, N = 12 (step 2.5 ps): 1, where it must be ≤ 0 faults (`dr5_one_edge_held`) (decoded position monotonic: True; TDC count span 4 for ntap 6.375)
- sc: phsel: DR-5 faults, N = 14 (step 2.5 ps): 1, where it must be ≤ 0 faults (`dr5_one_edge_held`) (decoded position monotonic: True; TDC count span 2 for ntap 5.5)
- fh: TDC: worst bin (steps): 1.552, where it must be ≤ 1.5 steps (`tdc_worst_bin`) (bins of codes 1 to 15: 1.88, 6.75, 2.25, 6.38, 2.62, 6.38, 2.62, 6.75, 2.62, 6.38, 3.00, 6.38, 2.62, 6.75, 1.88 ps)
- fh: TDC: largest interior bin error (share of the mean): 0.569, where it must be ≤ 0.1 (architecture, tdc)
- fh: phsel: DR-5 faults, N = 10 (step 2.5 ps): 1, where it must be ≤ 0 faults (`dr5_one_edge_held`) (decoded position monotonic: False; TDC count span 10 for ntap 11.125)
- fh: phsel: DR-5 faults, N = 14 (step 2.5 ps): 1, where it must be ≤ 0 faults (`dr5_one_edge_held`) (decoded position monotonic: False; TDC count span 8 for ntap 7.875)
- sp: TDC: worst bin (steps): 1.532, where it must be ≤ 1.5 steps (`tdc_worst_bin`) (bins of codes 1 to 15: 3.75, 8.62, 4.12, 7.88, 4.12, 8.25, 3.75, 9.00, 3.38, 7.88, 3.75, 8.25, 3.75, 9.00, 2.62 ps)
- sp: TDC: largest interior bin error (share of the mean): 0.553, where it must be ≤ 0.1 (architecture, tdc)
- sp: phsel: DR-5 faults, N = 12 (step 2.5 ps): 1, where it must be ≤ 0 faults (`dr5_one_edge_held`) (decoded position monotonic: False; TDC count span 7 for ntap 6.875)
- sp: phsel: DR-5 faults, N = 14 (step 2.5 ps): 2, where it must be ≤ 0 faults (`dr5_one_edge_held`) (decoded position monotonic: False; TDC count span 4 for ntap 5.875)
- fp: TDC: worst bin (steps): 1.558, where it must be ≤ 1.5 steps (`tdc_worst_bin`) (bins of codes 1 to 15: 4.50, 2.62, 4.88, 2.25, 4.88, 2.25, 5.25, 2.25, 5.62, 1.88, 5.62, 2.25, 5.25, 2.25, 6.00 ps)
- fp: TDC: largest interior bin error (share of the mean): 0.558, where it must be ≤ 0.1 (architecture, tdc)

| crossing | DCO | bias | TDC | divider | sampler | phsel | divider one-shot | total CPU minutes |
|---|---|---|---|---|---|---|---|---|
| sc | 2.4 | 0.1 | 1.3 | 1.7 | 0.1 | 6.2 | 18.4 | 30.2 |
| fh | 1.7 | 0.1 | 1.3 | 1.6 | 0.1 | 6.5 | 18.0 | 29.3 |
| sp | 1.7 | 0.1 | 1.2 | 1.6 | 0.1 | 6.0 | 20.3 | 31.1 |
| fp | 2.5 | 0.1 | 1.2 | 1.2 | 0.1 | 6.3 | 19.8 | 31.3 |
