ripple bench: slave path with 20 mV of 20 MHz ripple on VDD, code held
* ---------------------------------------------------------------------------
* ripple.sp   CLK90 edge under supply ripple, code held
* ---------------------------------------------------------------------------
* By hand, from benches/ with the kit's .spiceinit, this runs at tt and 400 MHz.
* benches/ripple.py replaces the model, cell library and cell lines with the
* corner's and sets vdd, fclk_mhz and code.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../analog/clk_rx.spice
.include ../analog/rx_stage.spice
.include ../analog/dl_segment.spice
.include ../analog/out_drv.spice

* ---------------------------------------------------------------- conditions
.param vdd        = 1.2
.param fclk_mhz   = 400
.param tper       = {1u/fclk_mhz}
.param ripple_mv  = 20
.param ripple_mhz = 20

* The ripple runs from the start, and the record begins 70 ns later, after
* about six time constants of the segment filter (400 ohm, 30 pF), when its DC
* drop and the ripple's onset have both decayed. Its CLK rises span 100 ns.
.param settle     = 70n
.param record     = 108n
.param tmax       = 20p

* ---------------------------------------------------------------- lock code
* Codes are coarse*16 + fine. benches/ripple.py sets this line to the slave's
* code at the lock point that the model predicts at the corner and frequency,
* from the segment and master line measured there. A run by hand holds 2/12.
.param code = 44

.param coarse = {floor(code/16)}
.param fine   = {code - 16*coarse}
.param bit_c0 = {coarse - 2*floor(coarse/2)}
.param bit_c1 = {floor(coarse/2) - 2*floor(coarse/4)}
.param bit_c2 = {floor(coarse/4)}
.param bit_f0 = {fine - 2*floor(fine/2)}
.param bit_f1 = {floor(fine/2) - 2*floor(fine/4)}
.param bit_f2 = {floor(fine/4) - 2*floor(fine/8)}
.param bit_f3 = {floor(fine/8)}

* ---------------------------------------------------------------- supplies
* The IP's blocks share vdd_ip and its ripple. The clock source and the CLK90
* load stand outside the IP on a clean supply.
vip   vdd_ip 0 dc {vdd} sin({vdd} {ripple_mv*1m} {ripple_mhz*1e6})
vb    vdd_b  0 {vdd}

* ---------------------------------------------------------------- clock source
* Kit buffer through an rppd and cap_cmim network, 100 ps 20-80 % at the pin
vsrc  src  0 pulse(0 {vdd} 1n 40p 40p {tper/2-40p} {tper})
xsrc  drive src vdd_b 0 sg13g2_buf_8
xrs   drive clk 0 rppd w=0.5u l=0.4u
xcs   clk 0 cap_cmim w=7u l=7u
xwc   clk 0 cparasitic c=3f

* ---------------------------------------------------------------- receiver
xrx   clk slv clk_t clk_c clk_d vdd_ip 0 clk_rx

* Input loads of the master line and converter (clk_t), the stop multiplexer
* (clk_c) and the divider and retiming (clk_d). They reach the slave branch
* only through the pin.
xlt   clk_t 0 cparasitic c=36f
xlc   clk_c 0 cparasitic c=2f
xld   clk_d 0 cparasitic c=14f

* ---------------------------------------------------------------- code bus
* The bus holds the lock code. we is high for the first five cycles and then
* low, so the registers hold it through the record.
vc0   c0_src 0 {vdd*bit_c0}
vc1   c1_src 0 {vdd*bit_c1}
vc2   c2_src 0 {vdd*bit_c2}
vf0   f0_src 0 {vdd*bit_f0}
vf1   f1_src 0 {vdd*bit_f1}
vf2   f2_src 0 {vdd*bit_f2}
vf3   f3_src 0 {vdd*bit_f3}
vwe   we_src  0 pwl(0 {vdd} {1n+4.75*tper} {vdd} {1n+4.75*tper+50p} 0)
vrst  rst_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xbc0  c0    c0_src  vdd_ip 0 sg13g2_buf_1
xbc1  c1    c1_src  vdd_ip 0 sg13g2_buf_1
xbc2  c2    c2_src  vdd_ip 0 sg13g2_buf_1
xbf0  f0    f0_src  vdd_ip 0 sg13g2_buf_1
xbf1  f1    f1_src  vdd_ip 0 sg13g2_buf_1
xbf2  f2    f2_src  vdd_ip 0 sg13g2_buf_1
xbf3  f3    f3_src  vdd_ip 0 sg13g2_buf_1
xbwe  we    we_src  vdd_ip 0 sg13g2_buf_1
xbrst rst_n rst_src vdd_ip 0 sg13g2_buf_1
xhold hold  vdd_ip  0 sg13g2_tielo

* ---------------------------------------------------------------- slave path
xslave slv sout c0 c1 c2 f0 f1 f2 f3 we rst_n hold vdd_ip 0 dl_segment
xdrv   sout clk90 vdd_ip 0 out_drv

* ---------------------------------------------------------------- CLK90 load
* Fan-out-of-four buffer into 100 fF on its own supply
xfo4  load clk90 vdd_b 0 sg13g2_buf_16
xwp   clk90 0 cparasitic c=5f
xcl   load 0 cparasitic c=100f

* ---------------------------------------------------------------- analysis
* The same record is taken twice, with the ripple and then without it, so the
* second gives the deck's own numerical floor.
.option method=trap
.tran 1p {settle+record} {settle} {tmax}
.save v(clk) v(clk90) v(xslave.vddf)

.control
run
rusage time
wrdata ripple.txt v(clk) v(clk90) v(xslave.vddf)
alterparam ripple_mv=0
reset
run
rusage time
wrdata quiet.txt v(clk) v(clk90) v(xslave.vddf)
.endc

.end
