* Behavioural stand-in of the TDC (same ports as analog/tdc.sp): sixteen buffers of STEP from start, each
* followed by a latch transparent while stop is low and holding while stop is high.
.subckt tdc vdd vss start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
.model ta2d adc_bridge(in_low=0.33 in_high=0.37 rise_delay=1e-12 fall_delay=1e-12)
.model td2a dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model step d_buffer(rise_delay=5.5e-12 fall_delay=5.5e-12)
.model lat d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model tinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Aad [start stop] [ds dp] ta2d
Ainv dp dpb tinv
Ad0 ds l0 step
Ad1 l0 l1 step
Ad2 l1 l2 step
Ad3 l2 l3 step
Ad4 l3 l4 step
Ad5 l4 l5 step
Ad6 l5 l6 step
Ad7 l6 l7 step
Ad8 l7 l8 step
Ad9 l8 l9 step
Ad10 l9 l10 step
Ad11 l10 l11 step
Ad12 l11 l12 step
Ad13 l12 l13 step
Ad14 l13 l14 step
Ad15 l14 l15 step
Aq0 l0 dpb NULL NULL q0 qb0 lat
Aq1 l1 dpb NULL NULL q1 qb1 lat
Aq2 l2 dpb NULL NULL q2 qb2 lat
Aq3 l3 dpb NULL NULL q3 qb3 lat
Aq4 l4 dpb NULL NULL q4 qb4 lat
Aq5 l5 dpb NULL NULL q5 qb5 lat
Aq6 l6 dpb NULL NULL q6 qb6 lat
Aq7 l7 dpb NULL NULL q7 qb7 lat
Aq8 l8 dpb NULL NULL q8 qb8 lat
Aq9 l9 dpb NULL NULL q9 qb9 lat
Aq10 l10 dpb NULL NULL q10 qb10 lat
Aq11 l11 dpb NULL NULL q11 qb11 lat
Aq12 l12 dpb NULL NULL q12 qb12 lat
Aq13 l13 dpb NULL NULL q13 qb13 lat
Aq14 l14 dpb NULL NULL q14 qb14 lat
Aq15 l15 dpb NULL NULL q15 qb15 lat
Ada [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15] [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15] td2a
.ends tdc
