* ------------------------------------------------------------------------
* out_drv.spice   inverting driver into the CLK90 pin
* ------------------------------------------------------------------------
.subckt out_drv in out vdd vss

xmn out in vss vss sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.510p as=0.510p pd=3.68u ps=3.68u
xmp out in vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u

xw1 out vss cparasitic c=2f

.ends out_drv
