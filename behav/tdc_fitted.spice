* ------------------------------------------------------------------------
* tdc_fitted.spice   TDC with a fitted behavioural converter
* ------------------------------------------------------------------------

* ------------------------------------------------------------ converter
* The interval is the integral of the go_slow level less the go_fast level,
* so it falls between time points. Trap integrates a current that is linear
* in the node voltages exactly, and the two edges come from matched gates, so
* their shapes cancel. The one step after a breakpoint is backward Euler in
* ngspice, which moved the result by up to 0.2 ps with 40 ps edges at a 50 ps
* maximum step when a breakpoint fell inside a go edge.
* The defaults are the fit at tt on the schematic.
.subckt tdc_fitted_conv go_slow go_fast rst_b t0 t1 t2 t3 halt
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss
+ step0=16.779p step1=15.926p step2=15.088p step3=14.243p step4=13.425p step5=12.588p
+ step6=11.755p step7=10.928p step8=10.185p step9=9.359p step10=8.541p step11=7.716p
+ step12=6.921p step13=6.104p step14=5.294p step15=4.487p offset=11.969 tdone=1n

.func sh(x) {0.5*(1+tanh(x))}

* The state nodes hold time in nanoseconds on 1 pF, 1 mA for 1 V/ns. They are
* referred to the global ground so their currents stay off the supply pins.
.param cstate = 1p
.param thalt  = {0.3*tdone*1e9}
.param tdn    = {tdone*1e9}
.param top    = 1024
.param rout   = 1k
.param cout   = 10f

* ------------------------------------------------------------ levels
bsup   sup    0 v = max(v(vdd,vss), 0.1)
barmed armed  0 v = sh((v(rst_b,vss)/v(sup) - 0.5)*20)
bhold  held   0 v = sh((v(halt,vss)/v(sup) - 0.5)*20)
bcode  code   0 v = sh((v(t0,vss)/v(sup) - 0.5)*40) + 2*sh((v(t1,vss)/v(sup) - 0.5)*40)
+                 + 4*sh((v(t2,vss)/v(sup) - 0.5)*40) + 8*sh((v(t3,vss)/v(sup) - 0.5)*40)
bstep  stp    0 v = pwl(v(code), 0, {step0*1e9}, 1, {step1*1e9}, 2, {step2*1e9}, 3, {step3*1e9},
+                 4, {step4*1e9}, 5, {step5*1e9}, 6, {step6*1e9}, 7, {step7*1e9},
+                 8, {step8*1e9}, 9, {step9*1e9}, 10, {step10*1e9}, 11, {step11*1e9},
+                 12, {step12*1e9}, 13, {step13*1e9}, 14, {step14*1e9}, 15, {step15*1e9})

* ------------------------------------------------------------ interval
* Integrates while armed and until halt. Reset clears it in about 20 ps.
bacc   0 acc  i = 1m*v(armed)*(1 - v(held))*(v(go_slow,vss) - v(go_fast,vss))/v(sup)
+                 - 50m*v(acc)*(1 - v(armed)) - 1n*v(acc)
cacc   acc    0 {cstate}

* ------------------------------------------------------------ count
* Negative intervals read zero, and a count past the counter's top reads as
* the real counter's overflow, bits clear and the flag set. The bits are
* taken half a count up, because the count node settles within a few ulp of
* its integer.
* A stop that never comes ends in overflow once the interval passes the top.
* The transistor converter never ends then, as the fast ring clocks its
* counter.
bcnt   cnt    0 v = max(floor(v(acc)/v(stp) + offset), 0)
bover  over   0 v = sh((v(acc)/v(stp) + offset - top)*20)
bovb   ovb    0 v = min(floor((v(cnt) + 0.5)/top), 1)

* ------------------------------------------------------------ timer
* Starts at the go_fast rise, or at the overflow when the stop never comes,
* and then runs on by itself until reset. done answers tdone after the start
* instead of after the laps.
btim   0 tim  i = 1m*v(armed)*max(max(sh((v(go_fast,vss)/v(sup) - 0.5)*20), v(over)), sh((v(tim) - 0.05)*400))
+                 *(1 - sh((v(tim) - tdn - 0.5)*20)) - 50m*v(tim)*(1 - v(armed)) - 1n*v(tim)
ctim   tim    0 {cstate}

* ------------------------------------------------------------ output levels
* The bits and halt come at thalt, done 30 ps early so that its output
* filter puts its mid-supply crossing before tdone.
benq   enq    0 v = sh((v(tim) - thalt)*100)
bdn    dn     0 v = sh((v(tim) - tdn + 0.03)*100)
bl0    l0     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/1) - 2*floor((v(cnt) + 0.5)/2))
bl1    l1     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/2) - 2*floor((v(cnt) + 0.5)/4))
bl2    l2     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/4) - 2*floor((v(cnt) + 0.5)/8))
bl3    l3     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/8) - 2*floor((v(cnt) + 0.5)/16))
bl4    l4     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/16) - 2*floor((v(cnt) + 0.5)/32))
bl5    l5     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/32) - 2*floor((v(cnt) + 0.5)/64))
bl6    l6     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/64) - 2*floor((v(cnt) + 0.5)/128))
bl7    l7     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/128) - 2*floor((v(cnt) + 0.5)/256))
bl8    l8     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/256) - 2*floor((v(cnt) + 0.5)/512))
bl9    l9     0 v = v(enq)*(1 - v(ovb))*(floor((v(cnt) + 0.5)/512) - 2*floor((v(cnt) + 0.5)/1024))
blo    lo     0 v = v(enq)*v(ovb)

* ------------------------------------------------------------ output drivers
* Each pin is pulled to its level at the supply through rout into cout, so
* the gates it drives see a finite edge.
bup0   vdd q0   i = max(v(l0)*v(vdd,vss) - v(q0,vss), 0)/rout
bdn0   q0  vss  i = max(v(q0,vss) - v(l0)*v(vdd,vss), 0)/rout
bup1   vdd q1   i = max(v(l1)*v(vdd,vss) - v(q1,vss), 0)/rout
bdn1   q1  vss  i = max(v(q1,vss) - v(l1)*v(vdd,vss), 0)/rout
bup2   vdd q2   i = max(v(l2)*v(vdd,vss) - v(q2,vss), 0)/rout
bdn2   q2  vss  i = max(v(q2,vss) - v(l2)*v(vdd,vss), 0)/rout
bup3   vdd q3   i = max(v(l3)*v(vdd,vss) - v(q3,vss), 0)/rout
bdn3   q3  vss  i = max(v(q3,vss) - v(l3)*v(vdd,vss), 0)/rout
bup4   vdd q4   i = max(v(l4)*v(vdd,vss) - v(q4,vss), 0)/rout
bdn4   q4  vss  i = max(v(q4,vss) - v(l4)*v(vdd,vss), 0)/rout
bup5   vdd q5   i = max(v(l5)*v(vdd,vss) - v(q5,vss), 0)/rout
bdn5   q5  vss  i = max(v(q5,vss) - v(l5)*v(vdd,vss), 0)/rout
bup6   vdd q6   i = max(v(l6)*v(vdd,vss) - v(q6,vss), 0)/rout
bdn6   q6  vss  i = max(v(q6,vss) - v(l6)*v(vdd,vss), 0)/rout
bup7   vdd q7   i = max(v(l7)*v(vdd,vss) - v(q7,vss), 0)/rout
bdn7   q7  vss  i = max(v(q7,vss) - v(l7)*v(vdd,vss), 0)/rout
bup8   vdd q8   i = max(v(l8)*v(vdd,vss) - v(q8,vss), 0)/rout
bdn8   q8  vss  i = max(v(q8,vss) - v(l8)*v(vdd,vss), 0)/rout
bup9   vdd q9   i = max(v(l9)*v(vdd,vss) - v(q9,vss), 0)/rout
bdn9   q9  vss  i = max(v(q9,vss) - v(l9)*v(vdd,vss), 0)/rout
bupo   vdd ovf  i = max(v(lo)*v(vdd,vss) - v(ovf,vss), 0)/rout
bdno   ovf vss  i = max(v(ovf,vss) - v(lo)*v(vdd,vss), 0)/rout
buph   vdd halt i = max(v(enq)*v(vdd,vss) - v(halt,vss), 0)/rout
bdnh   halt vss i = max(v(halt,vss) - v(enq)*v(vdd,vss), 0)/rout
bupd   vdd done i = max(v(dn)*v(vdd,vss) - v(done,vss), 0)/rout
bdnd   done vss i = max(v(done,vss) - v(dn)*v(vdd,vss), 0)/rout

cq0    q0   vss {cout}
cq1    q1   vss {cout}
cq2    q2   vss {cout}
cq3    q3   vss {cout}
cq4    q4   vss {cout}
cq5    q5   vss {cout}
cq6    q6   vss {cout}
cq7    q7   vss {cout}
cq8    q8   vss {cout}
cq9    q9   vss {cout}
covf   ovf  vss {cout}
chalt  halt vss {cout}
cdone  done vss {cout}

* ------------------------------------------------------------ ring enable loads
cgs    go_slow vss 4f                                                       $ about a ring's enable gates
cgf    go_fast vss 4f

.ends tdc_fitted_conv

* ------------------------------------------------------------ TDC
.subckt tdc_fitted clk_d clk_t clk_c mst lead arm sel0 sel1 win t0 t1 t2 t3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss
+ step0=16.779p step1=15.926p step2=15.088p step3=14.243p step4=13.425p step5=12.588p
+ step6=11.755p step7=10.928p step8=10.185p step9=9.359p step10=8.541p step11=7.716p
+ step12=6.921p step13=6.104p step14=5.294p step15=4.487p offset=11.969 tdone=1n

* ------------------------------------------------------------ front end
xfront clk_d clk_t clk_c mst lead arm sel0 sel1 win halt go_slow go_fast rst_b vdd vss tdc_front

* ------------------------------------------------------------ converter
xconv  go_slow go_fast rst_b t0 t1 t2 t3 halt
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss tdc_fitted_conv
+ step0={step0} step1={step1} step2={step2} step3={step3} step4={step4} step5={step5}
+ step6={step6} step7={step7} step8={step8} step9={step9} step10={step10} step11={step11}
+ step12={step12} step13={step13} step14={step14} step15={step15} offset={offset} tdone={tdone}

.ends tdc_fitted
