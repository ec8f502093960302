* tdc_sweep: the 16-cell TDC (analog/tdc.sp) against the start-stop interval, one start/stop pair a slot
* (benches/tdc_meas.py sets the .param lines and reads tdc.txt).
* trst, stop falling to the next start, is 50 ps: an assumption, not a measurement of phsel.
.include MODELS
.include CELLS
.param wire=1
.param per=0.4n
.param hi=0.2n
.param tr=15p
* source impedance: about an 8-fin clock driver's on-resistance
.param rsrc=1k
.param trst=50p
.param tmax=1p
.param nslot=16
.param hold=1
.param dth=40
.param dt0=0
.param dt1=2
.param dt2=4
.param dt3=6
.param dt4=8
.param dt5=10
.param dt6=12
.param dt7=14
.param dt8=16
.param dt9=18
.param dt10=20
.param dt11=22
.param dt12=24
.param dt13=26
.param dt14=28
.param dt15=30
.param dt16=32
.param dt17=34
.param dt18=36
.param dt19=38
.param dt20=40
.param dt21=42
.param dt22=44
.param dt23=46
.param dt24=48
.param dt25=50
.param dt26=52
.param dt27=54
.param dt28=56
.param dt29=58
.param dt30=60
.param dt31=62
.param dt32=64
.param dt33=66
.param dt34=68
.param dt35=70
.param dt36=72
.param dt37=74
.param dt38=76
.param dt39=78
.param dt40=80
.param dt41=82
.param dt42=84
.param dt43=86
.param dt44=88
.param dt45=90
.param dt46=92
.param dt47=94
.param tl={(nslot+1)*per}
.csparam tstop={(nslot+1)*per+hold*4.1n}
.csparam tmaxv={tmax}
Vdd vdd 0 {vdd}
Vss vss 0 0
* the slots
Vst1 starti st2 PWL(
+ 0 0 {1*per} 0 {1*per+tr} {(nslot>0 ? vdd : 0)} {1*per+hi} {(nslot>0 ? vdd : 0)} {1*per+hi+tr} 0
+ {2*per} 0 {2*per+tr} {(nslot>1 ? vdd : 0)} {2*per+hi} {(nslot>1 ? vdd : 0)} {2*per+hi+tr} 0
+ {3*per} 0 {3*per+tr} {(nslot>2 ? vdd : 0)} {3*per+hi} {(nslot>2 ? vdd : 0)} {3*per+hi+tr} 0
+ {4*per} 0 {4*per+tr} {(nslot>3 ? vdd : 0)} {4*per+hi} {(nslot>3 ? vdd : 0)} {4*per+hi+tr} 0
+ {5*per} 0 {5*per+tr} {(nslot>4 ? vdd : 0)} {5*per+hi} {(nslot>4 ? vdd : 0)} {5*per+hi+tr} 0
+ {6*per} 0 {6*per+tr} {(nslot>5 ? vdd : 0)} {6*per+hi} {(nslot>5 ? vdd : 0)} {6*per+hi+tr} 0
+ {7*per} 0 {7*per+tr} {(nslot>6 ? vdd : 0)} {7*per+hi} {(nslot>6 ? vdd : 0)} {7*per+hi+tr} 0
+ {8*per} 0 {8*per+tr} {(nslot>7 ? vdd : 0)} {8*per+hi} {(nslot>7 ? vdd : 0)} {8*per+hi+tr} 0
+ {9*per} 0 {9*per+tr} {(nslot>8 ? vdd : 0)} {9*per+hi} {(nslot>8 ? vdd : 0)} {9*per+hi+tr} 0
+ {10*per} 0 {10*per+tr} {(nslot>9 ? vdd : 0)} {10*per+hi} {(nslot>9 ? vdd : 0)} {10*per+hi+tr} 0
+ {11*per} 0 {11*per+tr} {(nslot>10 ? vdd : 0)} {11*per+hi} {(nslot>10 ? vdd : 0)} {11*per+hi+tr} 0
+ {12*per} 0 {12*per+tr} {(nslot>11 ? vdd : 0)} {12*per+hi} {(nslot>11 ? vdd : 0)} {12*per+hi+tr} 0
+ {13*per} 0 {13*per+tr} {(nslot>12 ? vdd : 0)} {13*per+hi} {(nslot>12 ? vdd : 0)} {13*per+hi+tr} 0
+ {14*per} 0 {14*per+tr} {(nslot>13 ? vdd : 0)} {14*per+hi} {(nslot>13 ? vdd : 0)} {14*per+hi+tr} 0
+ {15*per} 0 {15*per+tr} {(nslot>14 ? vdd : 0)} {15*per+hi} {(nslot>14 ? vdd : 0)} {15*per+hi+tr} 0
+ {16*per} 0 {16*per+tr} {(nslot>15 ? vdd : 0)} {16*per+hi} {(nslot>15 ? vdd : 0)} {16*per+hi+tr} 0
+ {17*per} 0 {17*per+tr} {(nslot>16 ? vdd : 0)} {17*per+hi} {(nslot>16 ? vdd : 0)} {17*per+hi+tr} 0
+ {18*per} 0 {18*per+tr} {(nslot>17 ? vdd : 0)} {18*per+hi} {(nslot>17 ? vdd : 0)} {18*per+hi+tr} 0
+ {19*per} 0 {19*per+tr} {(nslot>18 ? vdd : 0)} {19*per+hi} {(nslot>18 ? vdd : 0)} {19*per+hi+tr} 0
+ {20*per} 0 {20*per+tr} {(nslot>19 ? vdd : 0)} {20*per+hi} {(nslot>19 ? vdd : 0)} {20*per+hi+tr} 0
+ {21*per} 0 {21*per+tr} {(nslot>20 ? vdd : 0)} {21*per+hi} {(nslot>20 ? vdd : 0)} {21*per+hi+tr} 0
+ {22*per} 0 {22*per+tr} {(nslot>21 ? vdd : 0)} {22*per+hi} {(nslot>21 ? vdd : 0)} {22*per+hi+tr} 0
+ {23*per} 0 {23*per+tr} {(nslot>22 ? vdd : 0)} {23*per+hi} {(nslot>22 ? vdd : 0)} {23*per+hi+tr} 0
+ {24*per} 0 {24*per+tr} {(nslot>23 ? vdd : 0)} {24*per+hi} {(nslot>23 ? vdd : 0)} {24*per+hi+tr} 0
+ {25*per} 0 {25*per+tr} {(nslot>24 ? vdd : 0)} {25*per+hi} {(nslot>24 ? vdd : 0)} {25*per+hi+tr} 0
+ {26*per} 0 {26*per+tr} {(nslot>25 ? vdd : 0)} {26*per+hi} {(nslot>25 ? vdd : 0)} {26*per+hi+tr} 0
+ {27*per} 0 {27*per+tr} {(nslot>26 ? vdd : 0)} {27*per+hi} {(nslot>26 ? vdd : 0)} {27*per+hi+tr} 0
+ {28*per} 0 {28*per+tr} {(nslot>27 ? vdd : 0)} {28*per+hi} {(nslot>27 ? vdd : 0)} {28*per+hi+tr} 0
+ {29*per} 0 {29*per+tr} {(nslot>28 ? vdd : 0)} {29*per+hi} {(nslot>28 ? vdd : 0)} {29*per+hi+tr} 0
+ {30*per} 0 {30*per+tr} {(nslot>29 ? vdd : 0)} {30*per+hi} {(nslot>29 ? vdd : 0)} {30*per+hi+tr} 0
+ {31*per} 0 {31*per+tr} {(nslot>30 ? vdd : 0)} {31*per+hi} {(nslot>30 ? vdd : 0)} {31*per+hi+tr} 0
+ {32*per} 0 {32*per+tr} {(nslot>31 ? vdd : 0)} {32*per+hi} {(nslot>31 ? vdd : 0)} {32*per+hi+tr} 0
+ {33*per} 0 {33*per+tr} {(nslot>32 ? vdd : 0)} {33*per+hi} {(nslot>32 ? vdd : 0)} {33*per+hi+tr} 0
+ {34*per} 0 {34*per+tr} {(nslot>33 ? vdd : 0)} {34*per+hi} {(nslot>33 ? vdd : 0)} {34*per+hi+tr} 0
+ {35*per} 0 {35*per+tr} {(nslot>34 ? vdd : 0)} {35*per+hi} {(nslot>34 ? vdd : 0)} {35*per+hi+tr} 0
+ {36*per} 0 {36*per+tr} {(nslot>35 ? vdd : 0)} {36*per+hi} {(nslot>35 ? vdd : 0)} {36*per+hi+tr} 0
+ {37*per} 0 {37*per+tr} {(nslot>36 ? vdd : 0)} {37*per+hi} {(nslot>36 ? vdd : 0)} {37*per+hi+tr} 0
+ {38*per} 0 {38*per+tr} {(nslot>37 ? vdd : 0)} {38*per+hi} {(nslot>37 ? vdd : 0)} {38*per+hi+tr} 0
+ {39*per} 0 {39*per+tr} {(nslot>38 ? vdd : 0)} {39*per+hi} {(nslot>38 ? vdd : 0)} {39*per+hi+tr} 0
+ {40*per} 0 {40*per+tr} {(nslot>39 ? vdd : 0)} {40*per+hi} {(nslot>39 ? vdd : 0)} {40*per+hi+tr} 0
+ {41*per} 0 {41*per+tr} {(nslot>40 ? vdd : 0)} {41*per+hi} {(nslot>40 ? vdd : 0)} {41*per+hi+tr} 0
+ {42*per} 0 {42*per+tr} {(nslot>41 ? vdd : 0)} {42*per+hi} {(nslot>41 ? vdd : 0)} {42*per+hi+tr} 0
+ {43*per} 0 {43*per+tr} {(nslot>42 ? vdd : 0)} {43*per+hi} {(nslot>42 ? vdd : 0)} {43*per+hi+tr} 0
+ {44*per} 0 {44*per+tr} {(nslot>43 ? vdd : 0)} {44*per+hi} {(nslot>43 ? vdd : 0)} {44*per+hi+tr} 0
+ {45*per} 0 {45*per+tr} {(nslot>44 ? vdd : 0)} {45*per+hi} {(nslot>44 ? vdd : 0)} {45*per+hi+tr} 0
+ {46*per} 0 {46*per+tr} {(nslot>45 ? vdd : 0)} {46*per+hi} {(nslot>45 ? vdd : 0)} {46*per+hi+tr} 0
+ {47*per} 0 {47*per+tr} {(nslot>46 ? vdd : 0)} {47*per+hi} {(nslot>46 ? vdd : 0)} {47*per+hi+tr} 0
+ {48*per} 0 {48*per+tr} {(nslot>47 ? vdd : 0)} {48*per+hi} {(nslot>47 ? vdd : 0)} {48*per+hi+tr} 0)
Vsp1 stopi sp2 PWL(
+ 0 {vdd} {per-trst} {vdd} {per-trst+tr} 0 {1*per+dt0*1p} 0 {1*per+dt0*1p+tr} {(nslot>0 ? vdd : 0)}
+ {1*per+per-trst} {(nslot>0 ? vdd : 0)} {1*per+per-trst+tr} 0 {2*per+dt1*1p} 0
+ {2*per+dt1*1p+tr} {(nslot>1 ? vdd : 0)} {2*per+per-trst} {(nslot>1 ? vdd : 0)} {2*per+per-trst+tr} 0
+ {3*per+dt2*1p} 0 {3*per+dt2*1p+tr} {(nslot>2 ? vdd : 0)} {3*per+per-trst} {(nslot>2 ? vdd : 0)}
+ {3*per+per-trst+tr} 0 {4*per+dt3*1p} 0 {4*per+dt3*1p+tr} {(nslot>3 ? vdd : 0)}
+ {4*per+per-trst} {(nslot>3 ? vdd : 0)} {4*per+per-trst+tr} 0 {5*per+dt4*1p} 0
+ {5*per+dt4*1p+tr} {(nslot>4 ? vdd : 0)} {5*per+per-trst} {(nslot>4 ? vdd : 0)} {5*per+per-trst+tr} 0
+ {6*per+dt5*1p} 0 {6*per+dt5*1p+tr} {(nslot>5 ? vdd : 0)} {6*per+per-trst} {(nslot>5 ? vdd : 0)}
+ {6*per+per-trst+tr} 0 {7*per+dt6*1p} 0 {7*per+dt6*1p+tr} {(nslot>6 ? vdd : 0)}
+ {7*per+per-trst} {(nslot>6 ? vdd : 0)} {7*per+per-trst+tr} 0 {8*per+dt7*1p} 0
+ {8*per+dt7*1p+tr} {(nslot>7 ? vdd : 0)} {8*per+per-trst} {(nslot>7 ? vdd : 0)} {8*per+per-trst+tr} 0
+ {9*per+dt8*1p} 0 {9*per+dt8*1p+tr} {(nslot>8 ? vdd : 0)} {9*per+per-trst} {(nslot>8 ? vdd : 0)}
+ {9*per+per-trst+tr} 0 {10*per+dt9*1p} 0 {10*per+dt9*1p+tr} {(nslot>9 ? vdd : 0)}
+ {10*per+per-trst} {(nslot>9 ? vdd : 0)} {10*per+per-trst+tr} 0 {11*per+dt10*1p} 0
+ {11*per+dt10*1p+tr} {(nslot>10 ? vdd : 0)} {11*per+per-trst} {(nslot>10 ? vdd : 0)}
+ {11*per+per-trst+tr} 0 {12*per+dt11*1p} 0 {12*per+dt11*1p+tr} {(nslot>11 ? vdd : 0)}
+ {12*per+per-trst} {(nslot>11 ? vdd : 0)} {12*per+per-trst+tr} 0 {13*per+dt12*1p} 0
+ {13*per+dt12*1p+tr} {(nslot>12 ? vdd : 0)} {13*per+per-trst} {(nslot>12 ? vdd : 0)}
+ {13*per+per-trst+tr} 0 {14*per+dt13*1p} 0 {14*per+dt13*1p+tr} {(nslot>13 ? vdd : 0)}
+ {14*per+per-trst} {(nslot>13 ? vdd : 0)} {14*per+per-trst+tr} 0 {15*per+dt14*1p} 0
+ {15*per+dt14*1p+tr} {(nslot>14 ? vdd : 0)} {15*per+per-trst} {(nslot>14 ? vdd : 0)}
+ {15*per+per-trst+tr} 0 {16*per+dt15*1p} 0 {16*per+dt15*1p+tr} {(nslot>15 ? vdd : 0)}
+ {16*per+per-trst} {(nslot>15 ? vdd : 0)} {16*per+per-trst+tr} 0 {17*per+dt16*1p} 0
+ {17*per+dt16*1p+tr} {(nslot>16 ? vdd : 0)} {17*per+per-trst} {(nslot>16 ? vdd : 0)}
+ {17*per+per-trst+tr} 0 {18*per+dt17*1p} 0 {18*per+dt17*1p+tr} {(nslot>17 ? vdd : 0)}
+ {18*per+per-trst} {(nslot>17 ? vdd : 0)} {18*per+per-trst+tr} 0 {19*per+dt18*1p} 0
+ {19*per+dt18*1p+tr} {(nslot>18 ? vdd : 0)} {19*per+per-trst} {(nslot>18 ? vdd : 0)}
+ {19*per+per-trst+tr} 0 {20*per+dt19*1p} 0 {20*per+dt19*1p+tr} {(nslot>19 ? vdd : 0)}
+ {20*per+per-trst} {(nslot>19 ? vdd : 0)} {20*per+per-trst+tr} 0 {21*per+dt20*1p} 0
+ {21*per+dt20*1p+tr} {(nslot>20 ? vdd : 0)} {21*per+per-trst} {(nslot>20 ? vdd : 0)}
+ {21*per+per-trst+tr} 0 {22*per+dt21*1p} 0 {22*per+dt21*1p+tr} {(nslot>21 ? vdd : 0)}
+ {22*per+per-trst} {(nslot>21 ? vdd : 0)} {22*per+per-trst+tr} 0 {23*per+dt22*1p} 0
+ {23*per+dt22*1p+tr} {(nslot>22 ? vdd : 0)} {23*per+per-trst} {(nslot>22 ? vdd : 0)}
+ {23*per+per-trst+tr} 0 {24*per+dt23*1p} 0 {24*per+dt23*1p+tr} {(nslot>23 ? vdd : 0)}
+ {24*per+per-trst} {(nslot>23 ? vdd : 0)} {24*per+per-trst+tr} 0 {25*per+dt24*1p} 0
+ {25*per+dt24*1p+tr} {(nslot>24 ? vdd : 0)} {25*per+per-trst} {(nslot>24 ? vdd : 0)}
+ {25*per+per-trst+tr} 0 {26*per+dt25*1p} 0 {26*per+dt25*1p+tr} {(nslot>25 ? vdd : 0)}
+ {26*per+per-trst} {(nslot>25 ? vdd : 0)} {26*per+per-trst+tr} 0 {27*per+dt26*1p} 0
+ {27*per+dt26*1p+tr} {(nslot>26 ? vdd : 0)} {27*per+per-trst} {(nslot>26 ? vdd : 0)}
+ {27*per+per-trst+tr} 0 {28*per+dt27*1p} 0 {28*per+dt27*1p+tr} {(nslot>27 ? vdd : 0)}
+ {28*per+per-trst} {(nslot>27 ? vdd : 0)} {28*per+per-trst+tr} 0 {29*per+dt28*1p} 0
+ {29*per+dt28*1p+tr} {(nslot>28 ? vdd : 0)} {29*per+per-trst} {(nslot>28 ? vdd : 0)}
+ {29*per+per-trst+tr} 0 {30*per+dt29*1p} 0 {30*per+dt29*1p+tr} {(nslot>29 ? vdd : 0)}
+ {30*per+per-trst} {(nslot>29 ? vdd : 0)} {30*per+per-trst+tr} 0 {31*per+dt30*1p} 0
+ {31*per+dt30*1p+tr} {(nslot>30 ? vdd : 0)} {31*per+per-trst} {(nslot>30 ? vdd : 0)}
+ {31*per+per-trst+tr} 0 {32*per+dt31*1p} 0 {32*per+dt31*1p+tr} {(nslot>31 ? vdd : 0)}
+ {32*per+per-trst} {(nslot>31 ? vdd : 0)} {32*per+per-trst+tr} 0 {33*per+dt32*1p} 0
+ {33*per+dt32*1p+tr} {(nslot>32 ? vdd : 0)} {33*per+per-trst} {(nslot>32 ? vdd : 0)}
+ {33*per+per-trst+tr} 0 {34*per+dt33*1p} 0 {34*per+dt33*1p+tr} {(nslot>33 ? vdd : 0)}
+ {34*per+per-trst} {(nslot>33 ? vdd : 0)} {34*per+per-trst+tr} 0 {35*per+dt34*1p} 0
+ {35*per+dt34*1p+tr} {(nslot>34 ? vdd : 0)} {35*per+per-trst} {(nslot>34 ? vdd : 0)}
+ {35*per+per-trst+tr} 0 {36*per+dt35*1p} 0 {36*per+dt35*1p+tr} {(nslot>35 ? vdd : 0)}
+ {36*per+per-trst} {(nslot>35 ? vdd : 0)} {36*per+per-trst+tr} 0 {37*per+dt36*1p} 0
+ {37*per+dt36*1p+tr} {(nslot>36 ? vdd : 0)} {37*per+per-trst} {(nslot>36 ? vdd : 0)}
+ {37*per+per-trst+tr} 0 {38*per+dt37*1p} 0 {38*per+dt37*1p+tr} {(nslot>37 ? vdd : 0)}
+ {38*per+per-trst} {(nslot>37 ? vdd : 0)} {38*per+per-trst+tr} 0 {39*per+dt38*1p} 0
+ {39*per+dt38*1p+tr} {(nslot>38 ? vdd : 0)} {39*per+per-trst} {(nslot>38 ? vdd : 0)}
+ {39*per+per-trst+tr} 0 {40*per+dt39*1p} 0 {40*per+dt39*1p+tr} {(nslot>39 ? vdd : 0)}
+ {40*per+per-trst} {(nslot>39 ? vdd : 0)} {40*per+per-trst+tr} 0 {41*per+dt40*1p} 0
+ {41*per+dt40*1p+tr} {(nslot>40 ? vdd : 0)} {41*per+per-trst} {(nslot>40 ? vdd : 0)}
+ {41*per+per-trst+tr} 0 {42*per+dt41*1p} 0 {42*per+dt41*1p+tr} {(nslot>41 ? vdd : 0)}
+ {42*per+per-trst} {(nslot>41 ? vdd : 0)} {42*per+per-trst+tr} 0 {43*per+dt42*1p} 0
+ {43*per+dt42*1p+tr} {(nslot>42 ? vdd : 0)} {43*per+per-trst} {(nslot>42 ? vdd : 0)}
+ {43*per+per-trst+tr} 0 {44*per+dt43*1p} 0 {44*per+dt43*1p+tr} {(nslot>43 ? vdd : 0)}
+ {44*per+per-trst} {(nslot>43 ? vdd : 0)} {44*per+per-trst+tr} 0 {45*per+dt44*1p} 0
+ {45*per+dt44*1p+tr} {(nslot>44 ? vdd : 0)} {45*per+per-trst} {(nslot>44 ? vdd : 0)}
+ {45*per+per-trst+tr} 0 {46*per+dt45*1p} 0 {46*per+dt45*1p+tr} {(nslot>45 ? vdd : 0)}
+ {46*per+per-trst} {(nslot>45 ? vdd : 0)} {46*per+per-trst+tr} 0 {47*per+dt46*1p} 0
+ {47*per+dt46*1p+tr} {(nslot>46 ? vdd : 0)} {47*per+per-trst} {(nslot>46 ? vdd : 0)}
+ {47*per+per-trst+tr} 0 {48*per+dt47*1p} 0 {48*per+dt47*1p+tr} {(nslot>47 ? vdd : 0)}
+ {48*per+per-trst} {(nslot>47 ? vdd : 0)} {48*per+per-trst+tr} 0)
* the long slot (amplitude 0 if hold = 0)
Vst2 st2 0 PULSE(0 {hold*vdd} {tl} {tr} {tr} 2n 1)
Vsp2 sp2 0 PULSE(0 {hold*vdd} {tl+dth*1p} {tr} {tr} {3.9n-dth*1p} 1)
Rst starti start {rsrc}
Rsp stopi stop {rsrc}
X1 vdd vss start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tdc
* t0..t15 at every time point to tdc.txt; tdc_meas.py reads the code at its own instants
.control
let ts = tmaxv
let te = tstop
tran $&ts $&te 0 $&ts
wrdata tdc.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
echo done = 1
.endc
.end
