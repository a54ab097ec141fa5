* ------------------------------------------------------------------------
* div4.spice   Johnson counter dividing the clock by four
* ------------------------------------------------------------------------
.subckt div4 clk clk_q vdd vss

* Two inverting TSPC stages and one inverter make a four-state loop, and every
* state lies on the count cycle, so the counter needs no reset. The dynamic
* nodes hold for half a period at most, 1.25 ns at 400 MHz.

* ---------------------------------------------------------------- stage 1
xa1p  a1x   d1    vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xa2p  a1    clk   a1x   vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xa3n  a1    d1    vss   vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1p  b1    clk   vdd   vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xb2n  b1    a1    b1x   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xb3n  b1x   clk   vss   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xc1p  n1    b1    vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc2n  n1    clk   c1x   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xc3n  c1x   b1    vss   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u

* ---------------------------------------------------------------- stage 2
xa4p  a2x   n1    vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xa5p  a2    clk   a2x   vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xa6n  a2    n1    vss   vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb4p  b2    clk   vdd   vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xb5n  b2    a2    b2x   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xb6n  b2x   clk   vss   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xc4p  n2    b2    vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc5n  n2    clk   c2x   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xc6n  c2x   b2    vss   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u

* ---------------------------------------------------------------- loop inversion
xi1n  d1    n2    vss   vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xi1p  d1    n2    vdd   vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* ---------------------------------------------------------------- output
xbuf  clk_q n1    vdd   vss  sg13g2_buf_2

.ends div4
