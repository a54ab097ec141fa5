Arovern mismatch bench
* ------------------------------------------------------------------------
* mismatch.sp   slave path against half the master line
* ------------------------------------------------------------------------

* ------------------------------------------------------------ models and cells
* For a run by hand from the project's root, at tt and 27 C. signoff drops these
* lines and supplies the corner, the mismatch sections and the sample's seed.
* The deck sets no temperature, because its own .temp would follow signoff's and
* override the corner's.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include analog/clk_rx.spice
.include analog/rx_stage.spice
.include analog/dl_segment.spice
.include analog/path_rep.spice
.include analog/out_drv.spice
.include analog/tdc_front.spice
.include analog/div4.spice
.param vdd = 1.2

* master line, a level above the leaf cells
.include analog/mst_line.spice

* ------------------------------------------------------------ run plan
.param fclk_mhz = 533
.param coarse   = 3
.param fine     = 8
.param cycles   = 3
.param tmax     = 10p

.param tper     = {1u / fclk_mhz}
.param reset    = 0.3n
.param write_on = 0.5n
* The write enable falls 350 ps after the source's third edge starts, where no
* segment input or output falls at coarse 3 at any of the three corners.
.param write_off = {tper/2 + 2*tper + 0.35n}
.param measured = {tper/2 + cycles*tper}
.param tstop    = {measured + 1.25*tper}

.param c0v = {vdd * (coarse - 2*floor(coarse/2))}
.param c1v = {vdd * (floor(coarse/2) - 2*floor(coarse/4))}
.param c2v = {vdd * (floor(coarse/4) - 2*floor(coarse/8))}
.param f0v = {vdd * (fine - 2*floor(fine/2))}
.param f1v = {vdd * (floor(fine/2) - 2*floor(fine/4))}
.param f2v = {vdd * (floor(fine/4) - 2*floor(fine/8))}
.param f3v = {vdd * (floor(fine/8) - 2*floor(fine/16))}

.csparam half_vdd = {vdd/2}
.csparam tper     = {tper}
.csparam measured = {measured}
.csparam coarse   = {coarse}
.csparam fine     = {fine}

* ------------------------------------------------------------ supplies
* The IP, the clock source, the code bus and the CLK90 load each have their own
vdd    vdd    0 {vdd}
vsrc   vsrc   0 {vdd}
vbus   vbus   0 {vdd}
vload  vload  0 {vdd}

* ------------------------------------------------------------ clock source
vck    ck0    0 pulse(0 {vdd} {tper/2} 40p 40p {tper/2 - 40p} {tper})
xckbuf ck1    ck0   vsrc 0 sg13g2_buf_8
xckr   ck1    clk   0    rppd w=0.5u l=0.4u          $ 100 ps 20-80 % edge at the pin
xckc   clk    0     cap_cmim w=7u l=7u
xckw   clk    0     cparasitic c=3f

* ------------------------------------------------------------ receiver
xrx    clk    slv   clk_t clk_c clk_d vdd 0 clk_rx

* ------------------------------------------------------------ slave path
xslave slv    sout  c0 c1 c2 f0 f1 f2 f3 we rst_n hold vdd 0 dl_segment
xdrv   sout   clk90 vdd 0 out_drv

* ------------------------------------------------------------ CLK90 load
xld    ldo    clk90 vload 0 sg13g2_buf_16            $ fan-out of four into 100 fF
xldw   clk90  0     cparasitic c=5f
xldr   clk90  ldr   vdd 0 rx_stage                  $ the core's receiver gate on CLK90
xldrw  ldr    0     cparasitic c=2f
xldc   ldo    0     cap_cmim w=8.2u l=8.2u

* ------------------------------------------------------------ master line
xmst   clk_t  lead  mst c0 c1 c2 f0 f1 f2 f3 c0 c1 c2 f0 f1 f2 f3 we rst_n hold vdd 0 mst_line

* ------------------------------------------------------------ converter front end
* The front end idles with arm low, as in the core, and clk_c carries its parked
* entry stage. The code retiming's clock input on clk_d is left off, because
* clk_d branches off ahead of both timed paths.
xcload clk_c  cinb  0 0 0 0 0 0 0 0 ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 vdd vdd 0 dl_entry
xfront clk_d  clk_t clk_c mst lead arm sel0 sel1 win halt go_slow go_fast rst_b vdd 0 tdc_front
xarm   arm    vbus  0 sg13g2_tielo
xsel0  sel0   vbus  0 sg13g2_tielo
xsel1  sel1   vbus  0 sg13g2_tielo
xwin   win    vbus  0 sg13g2_tielo
xhalt  halt   vbus  0 sg13g2_tielo
xdiv   clk_d  clk_q vdd 0 div4
xwq    clk_q  0     cparasitic c=5f

* ------------------------------------------------------------ code bus
* Reset to the minimum code, then one write of coarse and fine to all three
* segments. The bus holds the word for the whole run.
vrst   rst0   0 pwl(0 0 {reset} 0 {reset + 50p} {vdd})
vwe    we0    0 pwl(0 0 {write_on} 0 {write_on + 50p} {vdd} {write_off} {vdd} {write_off + 50p} 0)
vc0    c00    0 {c0v}
vc1    c10    0 {c1v}
vc2    c20    0 {c2v}
vf0    f00    0 {f0v}
vf1    f10    0 {f1v}
vf2    f20    0 {f2v}
vf3    f30    0 {f3v}
xbrst  rst_n  rst0  vbus 0 sg13g2_buf_1
xbwe   we     we0   vbus 0 sg13g2_buf_1
xbc0   c0     c00   vbus 0 sg13g2_buf_1
xbc1   c1     c10   vbus 0 sg13g2_buf_1
xbc2   c2     c20   vbus 0 sg13g2_buf_1
xbf0   f0     f00   vbus 0 sg13g2_buf_1
xbf1   f1     f10   vbus 0 sg13g2_buf_1
xbf2   f2     f20   vbus 0 sg13g2_buf_1
xbf3   f3     f30   vbus 0 sg13g2_buf_1
xhold  hold   vbus  0 sg13g2_tielo

* ------------------------------------------------------------ start state
* rst_n and we are low at time 0, so every register holds coarse 0 and fine 0,
* its clock gates are shut and their enable latches follow we. The operating
* point search starts from that state, because from its own first guess it
* found no operating point for some draws.
.nodeset v(xslave.cs0)={vdd}    v(xslave.cs1)={vdd}    v(xslave.cs2)={vdd}
+        v(xslave.q0)=0         v(xslave.q1)=0         v(xslave.q2)=0
+        v(xslave.qn0)={vdd}    v(xslave.qn1)={vdd}    v(xslave.qn2)={vdd}
+        v(xslave.gn0)={vdd}    v(xslave.gn1)={vdd}    v(xslave.gn2)={vdd}    v(xslave.gn3)={vdd}
+        v(xslave.g0)=0         v(xslave.g1)=0         v(xslave.g2)=0         v(xslave.g3)=0
+        v(xslave.cclkb)={vdd}  v(xslave.cclk)=0       v(xslave.fclkb)={vdd}  v(xslave.fclk)=0
+        v(xslave.cgen)=0       v(xslave.cgenb)={vdd}  v(xslave.fgen)=0       v(xslave.fgenb)={vdd}
.nodeset v(xmst.xseg1.cs0)={vdd}    v(xmst.xseg1.cs1)={vdd}    v(xmst.xseg1.cs2)={vdd}
+        v(xmst.xseg1.q0)=0         v(xmst.xseg1.q1)=0         v(xmst.xseg1.q2)=0
+        v(xmst.xseg1.qn0)={vdd}    v(xmst.xseg1.qn1)={vdd}    v(xmst.xseg1.qn2)={vdd}
+        v(xmst.xseg1.gn0)={vdd}    v(xmst.xseg1.gn1)={vdd}    v(xmst.xseg1.gn2)={vdd}    v(xmst.xseg1.gn3)={vdd}
+        v(xmst.xseg1.g0)=0         v(xmst.xseg1.g1)=0         v(xmst.xseg1.g2)=0         v(xmst.xseg1.g3)=0
+        v(xmst.xseg1.cclkb)={vdd}  v(xmst.xseg1.cclk)=0       v(xmst.xseg1.fclkb)={vdd}  v(xmst.xseg1.fclk)=0
+        v(xmst.xseg1.cgen)=0       v(xmst.xseg1.cgenb)={vdd}  v(xmst.xseg1.fgen)=0       v(xmst.xseg1.fgenb)={vdd}
.nodeset v(xmst.xseg2.cs0)={vdd}    v(xmst.xseg2.cs1)={vdd}    v(xmst.xseg2.cs2)={vdd}
+        v(xmst.xseg2.q0)=0         v(xmst.xseg2.q1)=0         v(xmst.xseg2.q2)=0
+        v(xmst.xseg2.qn0)={vdd}    v(xmst.xseg2.qn1)={vdd}    v(xmst.xseg2.qn2)={vdd}
+        v(xmst.xseg2.gn0)={vdd}    v(xmst.xseg2.gn1)={vdd}    v(xmst.xseg2.gn2)={vdd}    v(xmst.xseg2.gn3)={vdd}
+        v(xmst.xseg2.g0)=0         v(xmst.xseg2.g1)=0         v(xmst.xseg2.g2)=0         v(xmst.xseg2.g3)=0
+        v(xmst.xseg2.cclkb)={vdd}  v(xmst.xseg2.cclk)=0       v(xmst.xseg2.fclkb)={vdd}  v(xmst.xseg2.fclk)=0
+        v(xmst.xseg2.cgen)=0       v(xmst.xseg2.cgenb)={vdd}  v(xmst.xseg2.fgen)=0       v(xmst.xseg2.fgenb)={vdd}

* div4 has no reset, and its dynamic nodes float while clk_d is high, so the
* search left them near mid-rail or failed. They are held for the operating
* point in the count state just after the clk_d rise that takes n1 n2 from 11
* to 10, and run free from time 0. Every state lies on the count cycle.
.ic v(xdiv.a1)=0 v(xdiv.b1)=0 v(xdiv.n1)={vdd} v(xdiv.a2)=0 v(xdiv.b2)={vdd} v(xdiv.n2)=0

* ------------------------------------------------------------ analysis
* The dynamic nodes of div4 and of the registers have no DC path, and with
* them 6 of 30 samples found no operating point and ended in NaN. A 1 Tohm
* shunt on every node gives each a path; it moved no stage delay by more than
* 0.06 ps in a sample that converged without it. KLU solves the operating point:
* with ngspice's default solver every node of sample 20 went to NaN in gmin and
* source stepping, and the same draw gives 14.06 ps with or without the nodesets.
.option method=trap klu rshunt=1e12
.tran 1p {tstop} 0 {tmax}

.control
run
rusage time
let level = half_vdd

* edges of the measured cycle, each the first after the one that causes it
meas tran t_clk   when v(clk)=$&level   rise=1 td=$&measured                    > /dev/null
meas tran t_slv   when v(slv)=$&level   fall=1 td=$&measured                    > /dev/null
meas tran t_sout  when v(sout)=$&level  fall=1 td=$&t_slv                       > /dev/null
meas tran t_clk90 when v(clk90)=$&level rise=1 td=$&t_sout                      > /dev/null
meas tran t_clkt  when v(clk_t)=$&level fall=1 td=$&measured                    > /dev/null
meas tran t_seg1  when v(xmst.seg1)=$&level fall=1 td=$&t_clkt                  > /dev/null
meas tran t_lead  when v(lead)=$&level  fall=1 td=$&t_seg1                      > /dev/null
meas tran t_seg2  when v(xmst.seg2)=$&level fall=1 td=$&t_lead                  > /dev/null
meas tran t_mst   when v(mst)=$&level   fall=1 td=$&t_seg2                      > /dev/null

* stored codes at the end of the run
meas tran sq0 find v(xslave.q0)      at=$&measured > /dev/null
meas tran sq1 find v(xslave.q1)      at=$&measured > /dev/null
meas tran sq2 find v(xslave.q2)      at=$&measured > /dev/null
meas tran sg0 find v(xslave.g0)      at=$&measured > /dev/null
meas tran sg1 find v(xslave.g1)      at=$&measured > /dev/null
meas tran sg2 find v(xslave.g2)      at=$&measured > /dev/null
meas tran sg3 find v(xslave.g3)      at=$&measured > /dev/null
meas tran aq0 find v(xmst.xseg1.q0)  at=$&measured > /dev/null
meas tran aq1 find v(xmst.xseg1.q1)  at=$&measured > /dev/null
meas tran aq2 find v(xmst.xseg1.q2)  at=$&measured > /dev/null
meas tran ag0 find v(xmst.xseg1.g0)  at=$&measured > /dev/null
meas tran ag1 find v(xmst.xseg1.g1)  at=$&measured > /dev/null
meas tran ag2 find v(xmst.xseg1.g2)  at=$&measured > /dev/null
meas tran ag3 find v(xmst.xseg1.g3)  at=$&measured > /dev/null
meas tran bq0 find v(xmst.xseg2.q0)  at=$&measured > /dev/null
meas tran bq1 find v(xmst.xseg2.q1)  at=$&measured > /dev/null
meas tran bq2 find v(xmst.xseg2.q2)  at=$&measured > /dev/null
meas tran bg0 find v(xmst.xseg2.g0)  at=$&measured > /dev/null
meas tran bg1 find v(xmst.xseg2.g1)  at=$&measured > /dev/null
meas tran bg2 find v(xmst.xseg2.g2)  at=$&measured > /dev/null
meas tran bg3 find v(xmst.xseg2.g3)  at=$&measured > /dev/null

let code_slave   = 16*((sq0 gt level) + 2*(sq1 gt level) + 4*(sq2 gt level))
+                + (sg0 gt level) + 2*(sg1 gt level) + 4*(sg2 gt level) + 8*(sg3 gt level)
let code_master1 = 16*((aq0 gt level) + 2*(aq1 gt level) + 4*(aq2 gt level))
+                + (ag0 gt level) + 2*(ag1 gt level) + 4*(ag2 gt level) + 8*(ag3 gt level)
let code_master2 = 16*((bq0 gt level) + 2*(bq1 gt level) + 4*(bq2 gt level))
+                + (bg0 gt level) + 2*(bg1 gt level) + 4*(bg2 gt level) + 8*(bg3 gt level)
let code_word    = 16*coarse + fine

* stage delays in ps
let rx_slave_ps   = (t_slv - t_clk)     * 1e12
let seg_slave_ps  = (t_sout - t_slv)    * 1e12
let drv_ps        = (t_clk90 - t_sout)  * 1e12
let seg_master1_ps = (t_seg1 - t_clkt)  * 1e12
let rep1_ps       = (t_lead - t_seg1)   * 1e12
let seg_master2_ps = (t_seg2 - t_lead)  * 1e12
let rep2_ps       = (t_mst - t_seg2)    * 1e12
let slave_path_ps = (t_clk90 - t_clk)   * 1e12
let master_ps     = (t_mst - t_clkt)    * 1e12
let slave_error   = slave_path_ps - master_ps/2
let longest       = tper * 1e12

* A stage longer than a period paired an edge with the next cycle's, and a code
* other than the word written means the write was lost; either way the figure
* is left out, so the run fails.
let bad_pairing = (rx_slave_ps lt 0) + (seg_slave_ps gt longest) + (drv_ps gt longest)
+               + (seg_master1_ps gt longest) + (rep1_ps gt longest)
+               + (seg_master2_ps gt longest) + (rep2_ps gt longest)
let bad_code    = (code_slave ne code_word) + (code_master1 ne code_word) + (code_master2 ne code_word)

echo "code_slave = $&code_slave"
echo "code_master1 = $&code_master1"
echo "code_master2 = $&code_master2"
echo "rx_slave_ps = $&rx_slave_ps"
echo "seg_slave_ps = $&seg_slave_ps"
echo "drv_ps = $&drv_ps"
echo "seg_master1_ps = $&seg_master1_ps"
echo "rep1_ps = $&rep1_ps"
echo "seg_master2_ps = $&seg_master2_ps"
echo "rep2_ps = $&rep2_ps"
echo "slave_path_ps = $&slave_path_ps"
echo "master_ps = $&master_ps"
if bad_pairing + bad_code eq 0
  echo "slave_error_ps = $&slave_error"
else
  echo "mismatch: no figure, $&bad_pairing stage(s) paired across cycles, $&bad_code code(s) not as written"
end
.endc

.end
