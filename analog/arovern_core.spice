* ------------------------------------------------------------------------
* arovern_core.spice   analog core of the DLL, logic pins at the edge
* ------------------------------------------------------------------------
.subckt arovern_core clk clk90 clk_q rst_n hold
+ arm sel0 sel1 win t0 t1 t2 t3
+ wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 cn0 cn1 cn2 fn0 fn1 fn2 fn3 cs0 cs1 cs2 fs0 fs1 fs2 fs3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done
+ vdd vss

* receiver
xrx    clk slv clk_t clk_c clk_d vdd vss clk_rx
xcload clk_c cinb vss vss vss vss vss vss vss vss ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 vdd vdd vss dl_entry   $ same load as mst, parked

* slave path
xslave slv sout qcs0 qcs1 qcs2 qfs0 qfs1 qfs2 qfs3 we_s rst_n hold_s vdd vss dl_segment
xslvlo hold_s vdd vss sg13g2_tielo                      $ the slave keeps running in HOLD
xdrv   sout clk90 vdd vss out_drv
xpinld clk90 pinld vdd vss rx_stage                      $ the receiver gate that path_rep's pin carries
xwpl   pinld vss cparasitic c=2f

* master line
xmst   clk_t lead mst qcm0 qcm1 qcm2 qfm0 qfm1 qfm2 qfm3 qcn0 qcn1 qcn2 qfn0 qfn1 qfn2 qfn3
+      we_m rst_n hold vdd vss mst_line

* code retiming and logic clock
xrt    clk_d rst_n wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 cn0 cn1 cn2 fn0 fn1 fn2 fn3 cs0 cs1 cs2 fs0 fs1 fs2 fs3
+      qcm0 qcm1 qcm2 qfm0 qfm1 qfm2 qfm3 qcn0 qcn1 qcn2 qfn0 qfn1 qfn2 qfn3 qcs0 qcs1 qcs2 qfs0 qfs1 qfs2 qfs3
+      we_m we_s vdd vss code_rt
xdiv   clk_d clk_q vdd vss div4

* phase detector
xtdc   clk_d clk_t clk_c mst lead arm sel0 sel1 win t0 t1 t2 t3
+      q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss tdc

.ends arovern_core
