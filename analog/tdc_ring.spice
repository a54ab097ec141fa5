* ------------------------------------------------------------------------
* tdc_ring.spice   three-stage NAND-enabled ring with load trim
* ------------------------------------------------------------------------
.subckt tdc_ring en out t0 t1 t2 t3 base vdd vss

* ------------------------------------------------------------ ring
xm1    n1     en     vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u   $ minimum length for low power
xm2    n1     n3     vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xm3    n1     n3     s1     vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ stacked, n3 next to the output
xm4    s1     en     vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm5    n2     n1     vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xm6    n2     n1     vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm7    n3     n2     vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xm8    n3     n2     vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

xm11   vss    n1     vss    vss  sg13_lv_nmos w=0.40u l=0.245u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   $ fixed load sets the period, held with eight base loads
xm12   vss    n3     vss    vss  sg13_lv_nmos w=0.40u l=0.245u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------ tap
xm9    out    n1     vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ light load on the ring node
xm10   out    n1     vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------ trim controls
xmc0p  ct0    t0     vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u   $ a high bit pulls the channel low
xmc0n  ct0    t0     vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmc1p  ct1    t1     vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmc1n  ct1    t1     vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmc2p  ct2    t2     vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmc2n  ct2    t2     vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmc3p  ct3    t3     vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmc3n  ct3    t3     vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmc4p  cbase  base   vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmc4n  cbase  base   vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ------------------------------------------------------------ trim capacitors
* Each load is an NMOS gate on n2 whose channel is tied to a control line, so it
* inverts and loads n2 only while that control line is low.
xkt0_0 ct0    n2     ct0    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ unit load
xkt1_0 ct1    n2     ct1    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt1_1 ct1    n2     ct1    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt2_0 ct2    n2     ct2    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt2_1 ct2    n2     ct2    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt2_2 ct2    n2     ct2    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt2_3 ct2    n2     ct2    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt3_0 ct3    n2     ct3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt3_1 ct3    n2     ct3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt3_2 ct3    n2     ct3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt3_3 ct3    n2     ct3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt3_4 ct3    n2     ct3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt3_5 ct3    n2     ct3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt3_6 ct3    n2     ct3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkt3_7 ct3    n2     ct3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkbase_0 cbase  n2     cbase  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkbase_1 cbase  n2     cbase  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkbase_2 cbase  n2     cbase  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkbase_3 cbase  n2     cbase  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkbase_4 cbase  n2     cbase  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkbase_5 cbase  n2     cbase  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkbase_6 cbase  n2     cbase  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ eight units put trim 8 in the window at ff_cold
xkbase_7 cbase  n2     cbase  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ wires
xw1 n1 vss cparasitic c=0.5f
xw2 n2 vss cparasitic c=0.5f
xw3 n3 vss cparasitic c=0.5f

.ends tdc_ring
