* Behavioural stand-in of the DCO (same ports as analog/dco.sp), for closing the loop before the
* transistor ring: a phase integrator ph (in cycles) and eight taps 45 degrees apart. Frequency in GHz:
*   f = FSI / (1 + KSC*coarse + KSF*fine), code up = more load = lower frequency, as the transistor ring.
* en low freezes the phase with tap 0 low and about to rise; the ring restarts from there.
.subckt dco vdd vss en vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 r0 r1 r2 r3 r4 r5 r6 r7
.param FSI=4.5 KSC=0.0154 KSF=0.00048
Bcode cd vss V = (v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4))/v(vdd)
Bfine fd vss V = (v(f0)+2*v(f1)+4*v(f2)+8*v(f3)+16*v(f4)+32*v(f5))/v(vdd)
Bf fr vss V = FSI/(1 + KSC*v(cd) + KSF*v(fd))
* dph/dt = f: 1 pF integrates 1 mA per GHz into 1 V per cycle... scaled: I = f[GHz]*1e-3 A, C = 1e-12 F
Gph vss ph cur = 'v(en) > 0.5*v(vdd) ? v(fr)*1e-3 : 0'
Cph ph vss 1e-12
.ic v(ph)=-0.02
Br0 r0 vss V = 0.5*v(vdd)*(1+tanh(12*sin(6.2831853*(v(ph)-0/8))))
Br1 r1 vss V = 0.5*v(vdd)*(1+tanh(12*sin(6.2831853*(v(ph)-1/8))))
Br2 r2 vss V = 0.5*v(vdd)*(1+tanh(12*sin(6.2831853*(v(ph)-2/8))))
Br3 r3 vss V = 0.5*v(vdd)*(1+tanh(12*sin(6.2831853*(v(ph)-3/8))))
Br4 r4 vss V = 0.5*v(vdd)*(1+tanh(12*sin(6.2831853*(v(ph)-4/8))))
Br5 r5 vss V = 0.5*v(vdd)*(1+tanh(12*sin(6.2831853*(v(ph)-5/8))))
Br6 r6 vss V = 0.5*v(vdd)*(1+tanh(12*sin(6.2831853*(v(ph)-6/8))))
Br7 r7 vss V = 0.5*v(vdd)*(1+tanh(12*sin(6.2831853*(v(ph)-7/8))))
.ends dco
