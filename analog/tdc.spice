* ------------------------------------------------------------------------
* tdc.spice   vernier ring-oscillator TDC
* ------------------------------------------------------------------------
.subckt tdc clk_d clk_t clk_c mst lead arm sel0 sel1 win t0 t1 t2 t3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss

* ------------------------------------------------------------ front end
xfront clk_d clk_t clk_c mst lead arm sel0 sel1 win halt go_slow go_fast rst_b vdd vss tdc_front

* ------------------------------------------------------------ rings
* The slow ring holds every trim load and the base load, the fast ring the
* selected trim only.
xslow  go_slow slow vdd vdd vdd vdd vdd vdd vss tdc_ring
xfast  go_fast fast t0  t1  t2  t3  vss vdd vss tdc_ring

* ------------------------------------------------------------ arbiter and counter
xarb   slow fast ovf rst_b cko halt done vdd vss tdc_arb
xcnt   cko halt rst_b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf vdd vss tdc_cnt

* ------------------------------------------------------------ wires
xw1 slow vss cparasitic c=2f
xw2 fast vss cparasitic c=2f

.ends tdc
