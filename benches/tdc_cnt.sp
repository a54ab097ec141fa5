* tdc counter through its whole range
* ------------------------------------------------------------------------
* tdc_cnt.sp   converter counter alone, clocked through overflow
* ------------------------------------------------------------------------
* tdc_cnt_inputs.spice is written by benches/tdc.py: the corner's models,
* the netlist, the kit cells, the clock period (tclk), the halt windows and
* the measures.
.include tdc_cnt_inputs.spice

* ------------------------------------------------------------ supplies
vdut   vdd_dut 0 pwl(0 0 1n {vdd})
vbench vdd     0 pwl(0 0 1n {vdd})

* ------------------------------------------------------------ reset
vrst   rst_src 0 pwl(0 0 2n 0 2.04n {vdd})
xbr    rst_b rst_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------ clock, as the arbiter drives it
vclk   clk_src 0 pulse(0 {vdd} {tfirst} 30p 30p {tclk / 2 - 30p} {tclk})
xdrv   clk clk_src vdd 0 sg13g2_inv_2

* ------------------------------------------------------------ halt
xbh    halt halt_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------ device under test
xdut   clk halt rst_b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf vdd_dut 0 tdc_cnt
xwq0   q0  0 cparasitic c=3f
xwq1   q1  0 cparasitic c=3f
xwq2   q2  0 cparasitic c=3f
xwq3   q3  0 cparasitic c=3f
xwq4   q4  0 cparasitic c=3f
xwq5   q5  0 cparasitic c=3f
xwq6   q6  0 cparasitic c=3f
xwq7   q7  0 cparasitic c=3f
xwq8   q8  0 cparasitic c=3f
xwq9   q9  0 cparasitic c=3f
xwo    ovf 0 cparasitic c=3f

* KLU takes the same time points as ngspice's default solver, in less CPU.
.option method=trap klu
.tran {tmax} {tstop} 0 {tmax}
.end
