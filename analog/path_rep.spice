* ------------------------------------------------------------------------
* path_rep.spice   replica of out_drv, pin load and slave receiver
* ------------------------------------------------------------------------
.subckt path_rep in out vdd vss

* ------------------------------------------------------------ driver copy
xdrv  in    pin   vdd vss out_drv

* ------------------------------------------------------------ pin load copy
* Input stage of the sg13g2_buf_16 that loads CLK90 in the testbench. The
* receiver copy sits on this node with no edge-shaping network, because any
* network delays the replica by more than the edge it copies is worth.
xmln  pinb  pin   vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=0.844p as=1.066p pd=6.72u ps=8.80u
xmlp  pinb  pin   vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=1.277p as=1.613p pd=9.00u ps=11.84u
xw1   pin   vss cparasitic c=5f

* ------------------------------------------------------------ slave receiver copy
xms   pin   out   vdd vss rx_stage
xw2   out   vss cparasitic c=2f

.ends path_rep
