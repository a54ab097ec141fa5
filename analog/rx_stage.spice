* ------------------------------------------------------------------------
* rx_stage.spice   receiver stage of the slave and its copies
* ------------------------------------------------------------------------
* One stage for slv and its copies on clk_t, clk_c, in path_rep and on CLK90, so
* every copy keeps the slave receiver's sizes. A DQS strobe times both CLK90 edges, so
* the pull-up is sized with the segment and out_drv to put each edge a quarter period
* after CLK's.
.subckt rx_stage in out vdd vss
xn  out   in    vss vss sg13_lv_nmos w=3.00u l=0.13u ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u   $ segment input, about 45 fF
xp  out   in    vdd vdd sg13_lv_pmos w=5.60u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u
.ends rx_stage
