* ------------------------------------------------------------------------
* out_drv.spice   inverting driver into the CLK90 pin
* ------------------------------------------------------------------------
.subckt out_drv in out vdd vss

xmn out in vss vss sg13_lv_nmos w=3.00u l=0.13u ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u
xmp out in vdd vdd sg13_lv_pmos w=5.00u l=0.13u ng=2 ad=0.950p as=1.700p pd=5.76u ps=10.68u   $ 24 fF pin load, both edges timed

xw1 out vss cparasitic c=2f

.ends out_drv
