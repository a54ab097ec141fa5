Arovern TDC supply sensitivity: rings and window delay at one supply step
* ---------------------------------------------------------------------------
* tdc_supply.sp   TDC rings and window delay against the supply
* ---------------------------------------------------------------------------
* benches/ripple_lock.py copies this deck into a run folder that holds the
* corner's header.spice and cells.spice, and rewrites the .param lines below.

.include header.spice
.include cells.spice

* ---------------------------------------------------------------- conditions
.param dv     = 0
.param trim   = 8
.param edge   = 40p
.param tmax   = 2p
.param tstop  = 11n
.param vtdc_v = {vdd + dv}
.param vt     = {(vdd + dv)/2}
.param vb     = {vdd/2}

.param bit0 = {trim - 2*floor(trim/2)}
.param bit1 = {floor(trim/2) - 2*floor(trim/4)}
.param bit2 = {floor(trim/4) - 2*floor(trim/8)}
.param bit3 = {floor(trim/8)}

* ---------------------------------------------------------------- supplies
* Only the converter's own supply steps. The clock drivers stay at nominal.
vbench vbench 0 {vdd}
vring  vring  0 {vtdc_v}
vfront vfront 0 {vtdc_v}

* ---------------------------------------------------------------- rings
ven en 0 pwl(0 0 0.2n 0 0.24n {vtdc_v})
vt0 t0 0 {bit0*vtdc_v}
vt1 t1 0 {bit1*vtdc_v}
vt2 t2 0 {bit2*vtdc_v}
vt3 t3 0 {bit3*vtdc_v}
xslow en slow vring vring vring vring vring vring 0 tdc_ring
xfast en fast t0 t1 t2 t3 0 vring 0 tdc_ring

* tap load as in the arbiter, and the wire
xtps tapslow slow vring vring sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtns tapslow slow 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xtpf tapfast fast vring vring sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtnf tapfast fast 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xws slow 0 cparasitic c=2f
xwf fast 0 cparasitic c=2f

* ---------------------------------------------------------------- front end
* The master falls at 1.5 ns with the window bit low and at 4 ns with it high,
* so D is the difference of the two stop delays. clk_c falls at 4.2 ns, inside
* the window, and starts the window's start path.
vmst  mst_s  0 pulse(0 {vdd} 0.5n {edge} {edge} 0.96n 2.5n)
vclkc clkc_s 0 pulse({vdd} 0 4.2n {edge} {edge} 1n 10n)
vclkt clkt_s 0 pulse(0 {vdd} 4.2n {edge} {edge} 1n 10n)
xbm  mst    mst_s  vbench 0 sg13g2_buf_4
xbc  clk_c  clkc_s vbench 0 sg13g2_buf_4
xbt  clk_t  clkt_s vbench 0 sg13g2_buf_4
vwin win 0 pwl(0 0 2.4n 0 2.44n {vtdc_v})
vsel0 sel0 0 {vtdc_v}
vsel1 sel1 0 0
vlow  low  0 0
xfront low clk_t clk_c mst low low sel0 sel1 win low go_slow go_fast rst_b vfront 0 tdc_front

* ---------------------------------------------------------------- measures
.meas tran pslow trig v(slow) val=vt rise=3 targ v(slow) val=vt rise=23
.meas tran pfast trig v(fast) val=vt rise=3 targ v(fast) val=vt rise=23
.meas tran hislow max v(slow) from=1.5n to=tstop
.meas tran loslow min v(slow) from=1.5n to=tstop
.meas tran hifast max v(fast) from=1.5n to=tstop
.meas tran lofast min v(fast) from=1.5n to=tstop
.meas tran iring avg i(vring) from=1.5n to=tstop
.meas tran tfull trig v(mst) val=vb fall=1 targ v(xfront.smk) val=vt rise=1
.meas tran twin  trig v(mst) val=vb fall=1 td=3.5n targ v(xfront.smk) val=vt rise=1 td=3.5n
.meas tran tstart trig v(clk_c) val=vb fall=1 td=4n targ v(xfront.dmk) val=vt rise=1 td=4n

.option method=trap
.tran {tmax} {tstop} 0 {tmax}
.end
