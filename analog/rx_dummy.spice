* ------------------------------------------------------------------------
* rx_dummy.spice   slave receiver's input load on the CLK90 pin
* ------------------------------------------------------------------------
.subckt rx_dummy in vdd vss

* ------------------------------------------------------------ receiver copy
* path_rep's pin carries its receiver copy, so CLK90 carries the same gate
* to give out_drv and its copy one load.
xrx   in    idle  vdd vss rx_stage
xw1   idle  vss cparasitic c=2f

.ends rx_dummy
