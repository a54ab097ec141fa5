* ------------------------------------------------------------------------
* rx_dummy.spice   slave receiver's input load on the CLK90 pin
* ------------------------------------------------------------------------
.subckt rx_dummy in vdd vss

* ------------------------------------------------------------ receiver copy
* path_rep's pin carries its receiver copy, so CLK90 carries the same gate
* to give out_drv and its copy one load. Sizes follow xms1n and xms1p.
xmn   idle  in    vss vss sg13_lv_nmos w=3.00u l=0.13u ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u
xmp   idle  in    vdd vdd sg13_lv_pmos w=5.60u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u
xw1   idle  vss cparasitic c=2f

.ends rx_dummy
