noise bench: 90-degree path from the clock pin to the CLK90 load
* ---------------------------------------------------------------------------
* noise.sp   90-degree path for kicks, bias points and .noise
* ---------------------------------------------------------------------------
* benches/noise.py copies this deck into its run folder and writes the
* included files beside it: noise_setup.spice (kit, cells, .param lines),
* noise_slave.spice (slave instance) and noise_run.spice (kicks or holds,
* analysis and control).

.include noise_setup.spice

* ---------------------------------------------------------------- conditions
.param tper   = {1u/fclk_mhz}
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
* The clock source and the CLK90 load stand outside the IP on their own supply
vip   vdd_ip 0 {vdd}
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
* (clk_c) and the divider and retiming (clk_d)
xlt   clk_t 0 cparasitic c=36f
xlc   clk_c 0 cparasitic c=2f
xld   clk_d 0 cparasitic c=14f

* ---------------------------------------------------------------- code bus
* we is high for the first two cycles, so the registers take the code and
* then hold it
vc0   c0_src 0 {vdd*bit_c0}
vc1   c1_src 0 {vdd*bit_c1}
vc2   c2_src 0 {vdd*bit_c2}
vf0   f0_src 0 {vdd*bit_f0}
vf1   f1_src 0 {vdd*bit_f1}
vf2   f2_src 0 {vdd*bit_f2}
vf3   f3_src 0 {vdd*bit_f3}
vwe   we_src  0 pwl(0 {vdd} {1n+1.75*tper} {vdd} {1n+1.75*tper+50p} 0)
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

* ---------------------------------------------------------------- slave path
* noise_slave.spice holds the slave instance, wired by port name to the
* segment's own port list
.include noise_slave.spice
xdrv   sout clk90 vdd_ip 0 out_drv

* ---------------------------------------------------------------- CLK90 load
* Fan-out-of-four buffer into 100 fF on its own supply
xfo4  load clk90 vdd_b 0 sg13g2_buf_16
xwp   clk90 0 cparasitic c=5f
xcl   load 0 cparasitic c=100f

.include noise_run.spice

.end
