* Behavioural stand-in of the phase selector (same ports as analog/phsel.sp), in XSPICE digital gates with
* the transistor block's contract: eight samplers at ref + delta, the next tap (k+1) selected, the taps
* and the start delayed alike by DM, a single stop edge a cycle (set by the first selected tap edge once the
* select has settled, cleared by a pulse at the next reference edge), start = ref + delta + DM.
.subckt phsel vdd vss ref p0 p1 p2 p3 p4 p5 p6 p7 cal sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 start stop
.model sa2d adc_bridge(in_low=0.33 in_high=0.37 rise_delay=1e-12 fall_delay=1e-12)
.model sd2a dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model dly_delta d_buffer(rise_delay=17e-12 fall_delay=17e-12)
.model dly_m d_buffer(rise_delay=40e-12 fall_delay=40e-12)
.model dly_s d_buffer(rise_delay=25e-12 fall_delay=25e-12)
.model pulse_w d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.model g0 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model o0 d_or(rise_delay=1e-12 fall_delay=1e-12)
.model inv0 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model ff0 d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aad [ref p0 p1 p2 p3 p4 p5 p6 p7] [dr d0 d1 d2 d3 d4 d5 d6 d7] sa2d
Adl dr drd dly_delta
As0 d0 drd NULL NULL s0 s0b ff0
As1 d1 drd NULL NULL s1 s1b ff0
As2 d2 drd NULL NULL s2 s2b ff0
As3 d3 drd NULL NULL s3 s3b ff0
As4 d4 drd NULL NULL s4 s4b ff0
As5 d5 drd NULL NULL s5 s5b ff0
As6 d6 drd NULL NULL s6 s6b ff0
As7 d7 drd NULL NULL s7 s7b ff0
Am0 d0 m0 dly_m
Am1 d1 m1 dly_m
Am2 d2 m2 dly_m
Am3 d3 m3 dly_m
Am4 d4 m4 dly_m
Am5 d5 m5 dly_m
Am6 d6 m6 dly_m
Am7 d7 m7 dly_m
* tap j selected when sec(j-1) = 1 and sec(j) = 0
Ax0 [s7 s0b m0] x0 g0
Ax1 [s0 s1b m1] x1 g0
Ax2 [s1 s2b m2] x2 g0
Ax3 [s2 s3b m3] x3 g0
Ax4 [s3 s4b m4] x4 g0
Ax5 [s4 s5b m5] x5 g0
Ax6 [s5 s6b m6] x6 g0
Ax7 [s6 s7b m7] x7 g0
Aor [x0 x1 x2 x3 x4 x5 x6 x7] anyx o0
* evaluation opens once the select has settled (ref + delta + 25 ps); precharge pulse at ref rising
Aev drd ev dly_s
Aeg [anyx ev] xg g0
Adrw dr drw pulse_w
Adrwb drw drwb inv0
Apre [dr drwb] pre g0
.model nor0 d_nor(rise_delay=1e-12 fall_delay=1e-12)
* stop latch: set by the first selected edge (xg), reset by the precharge pulse (two cross-coupled NORs)
Aq [pre stopb] stopd nor0
Aqb [xg stopd] stopb nor0
Ast drd std dly_m
Ada [s0 s1 s2 s3 s4 s5 s6 s7 std stopd] [sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 start stop] sd2a
.ends phsel
