power bench: every block of the DLL on its own supply, converter idle
* ------------------------------------------------------------------------
* power.sp   block supply currents while tracking and in hold
* ------------------------------------------------------------------------
* power_inputs.spice is written by benches/power.py: the corner's models,
* the netlist, the kit cells and the .param lines for fclk_mhz, hold_at,
* stop, tmax, the code bits and the trim bits. The master line and the
* converter are wired here from their leaf blocks, as in mst_line.spice and
* tdc.spice, so that every block draws from a supply of its own.
.include power_inputs.spice

.param tper = {1u/fclk_mhz}

* ---------------------------------------------------------------- supplies
* One source a block of the IP. vbench feeds the clock source, the logic's
* drivers and the CLK90 load, which are not the IP's.
vrx    vdd_rx    0 {vdd}
vslave vdd_slave 0 {vdd}
vseg1  vdd_seg1  0 {vdd}
vrep1  vdd_rep1  0 {vdd}
vseg2  vdd_seg2  0 {vdd}
vrep2  vdd_rep2  0 {vdd}
vdrv   vdd_drv   0 {vdd}
vrt    vdd_rt    0 {vdd}
vdiv   vdd_div   0 {vdd}
vfront vdd_front 0 {vdd}
vslow  vdd_slow  0 {vdd}
vfast  vdd_fast  0 {vdd}
varb   vdd_arb   0 {vdd}
vcnt   vdd_cnt   0 {vdd}
vbench vdd_b     0 {vdd}

* ---------------------------------------------------------------- clock source
* Kit buffer through an rppd and cap_cmim network, 100 ps 20-80 % at the pin
vsrc  src  0 pulse(0 {vdd} 1n 40p 40p {tper/2-40p} {tper})
xsrc  drive src vdd_b 0 sg13g2_buf_8
xrs   drive clk 0 rppd w=0.5u l=0.4u
xcs   clk 0 cap_cmim w=7u l=7u
xwc   clk 0 cparasitic c=3f

* ---------------------------------------------------------------- logic side
* Driven as by the logic's flops. The bus carries the lock code, written once
* through code_rt at the start, after which code writes stop.
vrst  rst_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
vwr   wr_src  0 pwl(0 0 {1n+2*tper} 0 {1n+2*tper+50p} {vdd} {1n+6*tper} {vdd} {1n+6*tper+50p} 0)
vhold hold_src 0 pwl(0 0 {hold_at} 0 {hold_at+50p} {vdd})
vcc0  cc0 0 {vdd*c0}
vcc1  cc1 0 {vdd*c1}
vcc2  cc2 0 {vdd*c2}
vcf0  cf0 0 {vdd*f0}
vcf1  cf1 0 {vdd*f1}
vcf2  cf2 0 {vdd*f2}
vcf3  cf3 0 {vdd*f3}
vtr0  tt0 0 {vdd*t0}
vtr1  tt1 0 {vdd*t1}
vtr2  tt2 0 {vdd*t2}
vtr3  tt3 0 {vdd*t3}
xbrst rst_n  rst_src  vdd_b 0 sg13g2_buf_1
xbwrm wr_m   wr_src   vdd_b 0 sg13g2_buf_1
xbwrs wr_s   wr_src   vdd_b 0 sg13g2_buf_1
xbhld hold   hold_src vdd_b 0 sg13g2_buf_1
xbc0  c0     cc0      vdd_b 0 sg13g2_buf_1
xbc1  c1     cc1      vdd_b 0 sg13g2_buf_1
xbc2  c2     cc2      vdd_b 0 sg13g2_buf_1
xbf0  f0     cf0      vdd_b 0 sg13g2_buf_1
xbf1  f1     cf1      vdd_b 0 sg13g2_buf_1
xbf2  f2     cf2      vdd_b 0 sg13g2_buf_1
xbf3  f3     cf3      vdd_b 0 sg13g2_buf_1
xbt0  t0     tt0      vdd_b 0 sg13g2_buf_1
xbt1  t1     tt1      vdd_b 0 sg13g2_buf_1
xbt2  t2     tt2      vdd_b 0 sg13g2_buf_1
xbt3  t3     tt3      vdd_b 0 sg13g2_buf_1
xbarm arm    0        vdd_b 0 sg13g2_buf_1
xbs0  sel0   0        vdd_b 0 sg13g2_buf_1
xbs1  sel1   0        vdd_b 0 sg13g2_buf_1
xbwin win    vdd_b    vdd_b 0 sg13g2_buf_1

* ---------------------------------------------------------------- receiver
xrx    clk slv clk_t clk_c clk_d vdd_rx 0 clk_rx
xcload clk_c cinb 0 0 0 0 0 0 0 0 ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 vdd_rx vdd_rx 0 dl_entry

* ---------------------------------------------------------------- slave path
xslave slv sout qcs0 qcs1 qcs2 qfs0 qfs1 qfs2 qfs3 we_s rst_n hold_s vdd_slave 0 dl_segment
xslvlo hold_s vdd_slave 0 sg13g2_tielo
xdrv   sout clk90 vdd_drv 0 out_drv
xpinld clk90 pinld vdd_drv 0 rx_stage
xwpl   pinld 0 cparasitic c=2f

* ---------------------------------------------------------------- master line
xseg1  clk_t seg1 qcm0 qcm1 qcm2 qfm0 qfm1 qfm2 qfm3 we_m rst_n hold vdd_seg1 0 dl_segment
xrep1  seg1  lead vdd_rep1 0 path_rep
xseg2  lead  seg2 qcn0 qcn1 qcn2 qfn0 qfn1 qfn2 qfn3 we_m rst_n hold vdd_seg2 0 dl_segment
xrep2  seg2  mst  vdd_rep2 0 path_rep
xload  mst   oinb 0 0 0 0 0 0 0 0 oe0 oe1 oe2 oe3 oe4 oe5 oe6 oe7 vdd_rep2 vdd_rep2 0 dl_entry

* ---------------------------------------------------------------- code retiming and divider
xrt    clk_d rst_n wr_m wr_s c0 c1 c2 f0 f1 f2 f3 c0 c1 c2 f0 f1 f2 f3 c0 c1 c2 f0 f1 f2 f3
+      qcm0 qcm1 qcm2 qfm0 qfm1 qfm2 qfm3 qcn0 qcn1 qcn2 qfn0 qfn1 qfn2 qfn3 qcs0 qcs1 qcs2 qfs0 qfs1 qfs2 qfs3
+      we_m we_s vdd_rt 0 code_rt
xdiv   clk_d clk_q vdd_div 0 div4

* ---------------------------------------------------------------- converter
xfront clk_d clk_t clk_c mst lead arm sel0 sel1 win halt go_slow go_fast rst_b vdd_front 0 tdc_front
xslowr go_slow slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow 0 tdc_ring
xfastr go_fast fast t0 t1 t2 t3 0 vdd_fast 0 tdc_ring
xarb   slow fast ovf rst_b cko halt done vdd_arb 0 tdc_arb
xcnt   cko halt rst_b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf vdd_cnt 0 tdc_cnt
xws    slow 0 cparasitic c=2f
xwf    fast 0 cparasitic c=2f

* ---------------------------------------------------------------- logic loads
* The count bits and done go to the logic's flops, clk_q to its clock tree.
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
xlq    clk_q_tree clk_q vdd_b 0 sg13g2_buf_4
xwlq   clk_q 0 cparasitic c=10f

* ---------------------------------------------------------------- CLK90 load
* Fan-out-of-four buffer into 100 fF on its own supply
xfo4  load clk90 vdd_b 0 sg13g2_buf_16
xwp   clk90 0 cparasitic c=5f
xcl   load 0 cparasitic c=100f

* ---------------------------------------------------------------- analysis
* With the matched receiver stages and the sized segment the default solver found no
* operating point (every stepping failed). KLU finds it, and the 1 Tohm shunt holds the
* dynamic nodes that have no DC path, at picoamperes a node.
.option method=trap klu rshunt=1e12
.tran 1p {stop} 0 {tmax}
.save v(clk) v(clk90) v(mst) v(clk_q) v(xslave.vddf) v(xseg1.vddf) v(xseg2.vddf)
+ i(vrx) i(vslave) i(vseg1) i(vrep1) i(vseg2) i(vrep2) i(vdrv) i(vrt) i(vdiv)
+ i(vfront) i(vslow) i(vfast) i(varb) i(vcnt)

.control
run
rusage time
wrdata power.txt v(clk) v(clk90) v(mst) v(clk_q) v(xslave.vddf) v(xseg1.vddf) v(xseg2.vddf) i(vrx) i(vslave) i(vseg1) i(vrep1) i(vseg2) i(vrep2) i(vdrv) i(vrt) i(vdiv) i(vfront) i(vslow) i(vfast) i(varb) i(vcnt)
.endc

.end
