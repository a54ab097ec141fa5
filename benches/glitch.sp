glitch bench: slave path under code writes across every boundary
* ---------------------------------------------------------------------------
* glitch.sp   slave path under code writes across boundaries
* ---------------------------------------------------------------------------
* By hand at tt and 533 MHz, from benches/ with the kit's .spiceinit:
*   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b glitch.sp > run.log
*   python3 glitch.py --folder . --fclk 533

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include ../analog/clk_rx.spice
.include ../analog/rx_stage.spice
.include ../analog/dl_entry.spice
.include ../analog/dl_segment.spice
.include ../analog/out_drv.spice
.include ../analog/code_rt.spice
.include ../analog/div4.spice
.include ../analog/tdc_front.spice

.param vdd=1.2
.param fclk_mhz=533
.param tper={1u/fclk_mhz}

* ---------------------------------------------------------------- supplies
* IP on vdd, bench buffers on vdd_b
vdd    vdd   0 {vdd}
vb     vdd_b 0 {vdd}

* ---------------------------------------------------------------- CLK source
vsrc   src   0 pulse(0 {vdd} 0.2n 40p 40p {tper/2-40p} {tper})
xsrc   drive src vdd_b 0 sg13g2_buf_8
xrs    drive clk 0 rppd w=0.5u l=0.4u
xcs    clk   0 cap_cmim w=7u l=7u
xwc    clk   0 cparasitic c=3f

* ---------------------------------------------------------------- receiver and its loads
* clk_t drives the master's first entry stage, entry 0 selected as at the
* reset code, and clk_c the parked entry stage, as in the core. The
* converter's front end idles as between conversions, its window chain held
* by win low, with mst and lead at rest.
xrx    clk slv clk_t clk_c clk_d vdd 0 clk_rx
xlm    clk_t minb vdd 0 0 0 0 0 0 0 me0 me1 me2 me3 me4 me5 me6 me7 vdd vdd 0 dl_entry
xlc    clk_c cinb 0 0 0 0 0 0 0 0 ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 vdd vdd 0 dl_entry
xfront clk_d clk_t clk_c 0 0 0 0 0 0 0 go_slow go_fast rst_b vdd 0 tdc_front
xdiv   clk_d clk_q vdd 0 div4
xwq    clk_q 0 cparasitic c=10f

* ---------------------------------------------------------------- code words
* Each write lasts one clk_q cycle, wr_s high for its first two CLK periods.
* code_rt makes the same two-period strobe from it as from the logic's longer
* request. Edges sit half a period from every clk_d rise, so the retiming
* register takes them whatever the divider's phase.
.include glitch_words.sp
xbwr   wr_s  wr_src  vdd_b 0 sg13g2_buf_1
xbc0   cs0   cs0_src vdd_b 0 sg13g2_buf_1
xbc1   cs1   cs1_src vdd_b 0 sg13g2_buf_1
xbc2   cs2   cs2_src vdd_b 0 sg13g2_buf_1
xbf0   fs0   fs0_src vdd_b 0 sg13g2_buf_1
xbf1   fs1   fs1_src vdd_b 0 sg13g2_buf_1
xbf2   fs2   fs2_src vdd_b 0 sg13g2_buf_1
xbf3   fs3   fs3_src vdd_b 0 sg13g2_buf_1
vrst   rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
xbrst  rst_n rst_src vdd_b 0 sg13g2_buf_1

* ---------------------------------------------------------------- retiming, master side idle
xrt    clk_d rst_n 0 wr_s 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cs0 cs1 cs2 fs0 fs1 fs2 fs3
+      qcm0 qcm1 qcm2 qfm0 qfm1 qfm2 qfm3 qcn0 qcn1 qcn2 qfn0 qfn1 qfn2 qfn3 qcs0 qcs1 qcs2 qfs0 qfs1 qfs2 qfs3
+      we_m we_s vdd 0 code_rt

* ---------------------------------------------------------------- slave path
xslave slv sout qcs0 qcs1 qcs2 qfs0 qfs1 qfs2 qfs3 we_s rst_n 0 vdd 0 dl_segment
xdrv   sout clk90 vdd 0 out_drv

* ---------------------------------------------------------------- CLK90 load, FO4 into 100 fF
xld    ldo   clk90 vdd_b 0 sg13g2_buf_16
xldw   clk90 0 cparasitic c=5f
xldc   ldo   0 cap_cmim w=8.2u l=8.2u
* the core's receiver gate on CLK90, the one that path_rep's pin carries
xldr   clk90 ldr vdd 0 rx_stage
xldrw  ldr   0 cparasitic c=2f

* ---------------------------------------------------------------- run
* KLU takes the same steps as the default solver on this deck, in less CPU.
* code_rt's dynamic node r3sb has no DC path, and at ss, -40 C and 1.14 V the
* operating point was singular there. A 1 Tohm shunt on every node gives each
* a path, as in the mismatch deck.
.option method=trap klu rshunt=1e12
.tran 40p {tstop}
.control
set num_threads=1
run
rusage time
wrdata glitch.txt v(clk) v(clk90) v(wr_s) v(we_s) v(xslave.q0) v(xslave.q1) v(xslave.q2)
+ v(xslave.g0) v(xslave.g1) v(xslave.g2) v(xslave.g3)
.endc
.end
