* ------------------------------------------------------------------------
* code_rt.spice   code retiming registers with gated write clocks
* ------------------------------------------------------------------------
.subckt code_rt clk_d rst_n wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 cs0 cs1 cs2 fs0 fs1 fs2 fs3
+ qcm0 qcm1 qcm2 qfm0 qfm1 qfm2 qfm3 qcs0 qcs1 qcs2 qfs0 qfs1 qfs2 qfs3 we_m we_s vdd vss

* ------------------------------------------------------------ master write
* The request is registered twice before it opens the gate, so the enable moves
* only just after a clk_d rise, however late in the cycle the logic drives it.
xsy1m  reqm   clk_d  wr_m   rst_n  vdd vss  sg13g2_dfrbpq_1
xsy2m  oldm   clk_d  reqm   rst_n  vdd vss  sg13g2_dfrbpq_1
xenm   enm    oldm   reqm   vdd vss         sg13g2_nor2b_1
xcgm   gclkm  clk_d  enm    vdd vss         sg13g2_lgcp_1
xwem   we_m   clk_d  enm    rst_n  vdd vss  sg13g2_dfrbpq_1

* ------------------------------------------------------------ master bus
xbcm0  qcm0   gclkm  cm0    rst_n  vdd vss  sg13g2_dfrbpq_1
xbcm1  qcm1   gclkm  cm1    rst_n  vdd vss  sg13g2_dfrbpq_1
xbcm2  qcm2   gclkm  cm2    rst_n  vdd vss  sg13g2_dfrbpq_1
xbfm0  qfm0   gclkm  fm0    rst_n  vdd vss  sg13g2_dfrbpq_1
xbfm1  qfm1   gclkm  fm1    rst_n  vdd vss  sg13g2_dfrbpq_1
xbfm2  qfm2   gclkm  fm2    rst_n  vdd vss  sg13g2_dfrbpq_1
xbfm3  qfm3   gclkm  fm3    rst_n  vdd vss  sg13g2_dfrbpq_1

* ------------------------------------------------------------ slave write
xsy1s  reqs   clk_d  wr_s   rst_n  vdd vss  sg13g2_dfrbpq_1
xsy2s  olds   clk_d  reqs   rst_n  vdd vss  sg13g2_dfrbpq_1
xens   ens    olds   reqs   vdd vss         sg13g2_nor2b_1
xcgs   gclks  clk_d  ens    vdd vss         sg13g2_lgcp_1
xwes   we_s   clk_d  ens    rst_n  vdd vss  sg13g2_dfrbpq_1

* ------------------------------------------------------------ slave bus
xbcs0  qcs0   gclks  cs0    rst_n  vdd vss  sg13g2_dfrbpq_1
xbcs1  qcs1   gclks  cs1    rst_n  vdd vss  sg13g2_dfrbpq_1
xbcs2  qcs2   gclks  cs2    rst_n  vdd vss  sg13g2_dfrbpq_1
xbfs0  qfs0   gclks  fs0    rst_n  vdd vss  sg13g2_dfrbpq_1
xbfs1  qfs1   gclks  fs1    rst_n  vdd vss  sg13g2_dfrbpq_1
xbfs2  qfs2   gclks  fs2    rst_n  vdd vss  sg13g2_dfrbpq_1
xbfs3  qfs3   gclks  fs3    rst_n  vdd vss  sg13g2_dfrbpq_1

.ends code_rt
