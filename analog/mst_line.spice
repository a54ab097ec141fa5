* ------------------------------------------------------------------------
* mst_line.spice   master line of two segments and two replicas
* ------------------------------------------------------------------------
.subckt mst_line in lead out c0 c1 c2 f0 f1 f2 f3 cn0 cn1 cn2 fn0 fn1 fn2 fn3 we rst_n hold vdd vss

* first half
xseg1  in    seg1  c0  c1  c2  f0  f1  f2  f3  we rst_n hold vdd vss dl_segment
xrep1  seg1  lead  vdd vss path_rep

* second half
xseg2  lead  seg2  cn0 cn1 cn2 fn0 fn1 fn2 fn3 we rst_n hold vdd vss dl_segment
xrep2  seg2  out   vdd vss path_rep

* second replica's load
* A parked entry stage gives out the input load that lead and slv see: every sel low, as
* hold leaves a segment's entries.
xload  out   oinb  vss vss vss vss vss vss vss vss oe0 oe1 oe2 oe3 oe4 oe5 oe6 oe7 vdd vdd vss dl_entry

.ends mst_line
