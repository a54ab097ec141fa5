* tdc bench: vernier converter between kit-buffered clocks
* ------------------------------------------------------------------------
* tdc.sp   converter conversions on the clock source network
* ------------------------------------------------------------------------
* tdc_inputs.spice is written by benches/tdc.py: the corner's models, the
* netlist, the kit cells, the parameters below and the converter's file.
* tdc_slots.spice holds the arm, master and stop-select edges of one batch
* of conversions, their measures and the .tran line.
.include tdc_inputs.spice

* ------------------------------------------------------------ parameters
* period    clock period
* edge      source edge
* win       window conversion
* t0 to t3  fast-ring trim
* tforce    period of the step-forcing sines, a tenth of the fast ring's

* ------------------------------------------------------------ supplies
* Ramped, so that the latches start from a plain operating point.
vdut   vdd_dut 0 pwl(0 0 1n {vdd})
vbench vdd     0 pwl(0 0 1n {vdd})

* ------------------------------------------------------------ clocks
* clk_c falls half a period after clk_t, as from the receiver.
vclk   clk_src  0 pulse(0 {vdd} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
vclkc  clkc_src 0 pulse({vdd} 0 {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
xbt    bt clk_src vdd 0 sg13g2_buf_4
xrt    bt clk_t 0 rppd w=1u l=1.6u
xct    clk_t 0 cap_cmim w=7u l=7u
xbd    bd clk_src vdd 0 sg13g2_buf_4
xrd    bd clk_d 0 rppd w=1u l=1.6u
xcd    clk_d 0 cap_cmim w=7u l=7u
xbc    bc clkc_src vdd 0 sg13g2_buf_4
xrc    bc clk_c 0 rppd w=1u l=1.6u
xcc    clk_c 0 cap_cmim w=7u l=7u

* ------------------------------------------------------------ master source
xbm    bm mst_src vdd 0 sg13g2_buf_4
xrm    bm mst 0 rppd w=1u l=1.6u
xcm    mst 0 cap_cmim w=7u l=7u

* ------------------------------------------------------------ logic side
xba    arm arm_src vdd 0 sg13g2_buf_1
vwin   win  0 {win * vdd}
vlead  lead 0 {vdd}
vt0    t0   0 {t0 * vdd}
vt1    t1   0 {t1 * vdd}
vt2    t2   0 {t2 * vdd}
vt3    t3   0 {t3 * vdd}

* ------------------------------------------------------------ device under test
* Loaded as by the logic's flops.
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

* ------------------------------------------------------------ step forcing
* Two sines in quadrature on nodes of their own, gated open from fgate's rise
* (just before each start) to done's rise, make trap step at about a seventh
* of tforce while the rings run, and at the .tran line's step elsewhere. The
* bench checks the largest step while go_slow is high.
bfsa   fsa 0 v = sin(6.283185307 * time / {tforce}) * min(1, max(0, (v(fgate) - 0.2 * {vdd}) / (0.6 * {vdd}))) * min(1, max(0, (0.8 * {vdd} - v(done)) / (0.6 * {vdd})))
bfsb   fsb 0 v = cos(6.283185307 * time / {tforce}) * min(1, max(0, (v(fgate) - 0.2 * {vdd}) / (0.6 * {vdd}))) * min(1, max(0, (0.8 * {vdd} - v(done)) / (0.6 * {vdd})))
cfsa   fsa 0 1p
cfsb   fsb 0 1p

.include tdc_slots.spice
.option method=trap
.end
