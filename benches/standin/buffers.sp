* Behavioural stand-ins of the small leaf cells (same ports as in analog/), for closing the loop first:
* buffers as followers with a 10 ps RC, the bias as fixed levels, the sampler as an XSPICE flip-flop and the
* divider as a constant fb = 0 (the divider is not in the tracking loop's path).
.subckt tapbuf vdd vss in out
Bf x vss V = v(in)
R1 x out 1k
C1 out vss 10f
.ends tapbuf
.subckt refbuf vdd vss in out
Bf x vss V = v(in)
R1 x out 1k
C1 out vss 10f
.ends refbuf
.subckt bias vdd vss en vbn vbp
Bn vbn vss V = 0.5*v(en)
Bp vbp vss V = v(vdd) - 0.5*v(en)
.ends bias
.subckt sampler vdd vss clk d q
.model sma2d adc_bridge(in_low=0.33 in_high=0.37 rise_delay=1e-12 fall_delay=1e-12)
.model smd2a dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model smff d_dff(clk_delay=14e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aad [clk d] [dc dd] sma2d
Aff dd dc NULL NULL dq dqb smff
Ada [dq] [q] smd2a
.ends sampler
.subckt div vdd vss clk sync os n0 n1 n2 fb
Rfb fb vss 1k
.ends div
