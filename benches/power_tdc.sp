power bench: energy of one window conversion of the converter
* ------------------------------------------------------------------------
* power_tdc.sp   converter supply current through one window conversion
* ------------------------------------------------------------------------
* power_tdc_inputs.spice is written by benches/power.py: the corner's
* models, the netlist, the kit cells, the converter's file and the .param
* lines for period, edge, the trim bits, arm_on, arm_off, stop and tmax.
.include power_tdc_inputs.spice

* ---------------------------------------------------------------- supplies
* Ramped, so that the latches start from a plain operating point
vdut   vdd_dut 0 pwl(0 0 1n {vdd})
vbench vdd     0 pwl(0 0 1n {vdd})

* ---------------------------------------------------------------- clocks
* clk_c falls half a period after clk_t, as from the receiver
vclk   clk_src  0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
vclkc  clkc_src 0 pulse({vdd} 0 {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
xbt    bt clk_src vdd 0 sg13g2_buf_4
xrt    bt clk_t 0 rppd w=1u l=1.6u
xct    clk_t 0 cap_cmim w=7u l=7u
xbd    bd clk_src vdd 0 sg13g2_buf_4
xrd    bd clk_d 0 rppd w=1u l=1.6u
xcd    clk_d 0 cap_cmim w=7u l=7u
xbc    bc clkc_src vdd 0 sg13g2_buf_4
xrc    bc clk_c 0 rppd w=1u l=1.6u
xcc    clk_c 0 cap_cmim w=7u l=7u

* ---------------------------------------------------------------- master
* At lock the master falls with clk_c, so the conversion reads the window
* delay alone, as the window reference conversion does.
vmst   mst_src 0 pwl(0 {vdd} {stop_fall} {vdd} {stop_fall+edge} 0 {arm_off-1n} 0 {arm_off-1n+edge} {vdd})
xbm    bm mst_src vdd 0 sg13g2_buf_4
xrm    bm mst 0 rppd w=1u l=1.6u
xcm    mst 0 cap_cmim w=7u l=7u

* ---------------------------------------------------------------- logic side
varm   arm_src 0 pwl(0 0 {arm_on} 0 {arm_on+edge} {vdd} {arm_off} {vdd} {arm_off+edge} 0)
xba    arm arm_src vdd 0 sg13g2_buf_1
vwin   win  0 {vdd}
vsel0  sel0 0 {vdd}
vsel1  sel1 0 0
vlead  lead 0 {vdd}
vt0    t0   0 {t0*vdd}
vt1    t1   0 {t1*vdd}
vt2    t2   0 {t2*vdd}
vt3    t3   0 {t3*vdd}

* ---------------------------------------------------------------- converter
* Loaded as by the logic's flops
xdut   clk_d clk_t clk_c mst lead arm sel0 sel1 win t0 t1 t2 t3
+      q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd_dut 0 tdc
xwq0   q0   0 cparasitic c=3f
xwq1   q1   0 cparasitic c=3f
xwq2   q2   0 cparasitic c=3f
xwq3   q3   0 cparasitic c=3f
xwq4   q4   0 cparasitic c=3f
xwq5   q5   0 cparasitic c=3f
xwq6   q6   0 cparasitic c=3f
xwq7   q7   0 cparasitic c=3f
xwq8   q8   0 cparasitic c=3f
xwq9   q9   0 cparasitic c=3f
xwo    ovf  0 cparasitic c=3f
xwd    done 0 cparasitic c=3f

* ---------------------------------------------------------------- analysis
* The step stays under a sixtieth of the fast ring's period throughout.
.option method=trap
.tran 1p {stop} 0 {tmax}
.save v(clk_c) v(mst) v(arm) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(ovf) i(vdut)

.control
run
rusage time
wrdata power_tdc.txt v(clk_c) v(arm) v(done) v(ovf) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) i(vdut)
.endc

.end
