* ------------------------------------------------------------------------
* clk_rx.spice   clock receiver with slave, master and divider branches
* ------------------------------------------------------------------------

.subckt clk_rx clk slv clk_t clk_c clk_d vdd vss

* ------------------------------------------------------------ slave branch
xms1  clk   slv   vdd vss rx_stage

* ------------------------------------------------------------ master input
xmm1n clkb  clk   vss vss sg13_lv_nmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u   $ balanced for duty
xmm1p clkb  clk   vdd vdd sg13_lv_pmos w=2.00u l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u

* ------------------------------------------------------------ phase split
* The pass gate stands in for the inverter of the other phase, and the
* cross-coupled pair pulls the two crossings together.
xmm2n clkp  clkb  vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmm2p clkp  clkb  vdd vdd sg13_lv_pmos w=2.00u l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
xmtgn clkbc vdd   clkb vss sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u   $ drives a receiver copy
xmtgp clkbc vss   clkb vdd sg13_lv_pmos w=2.00u l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
xmx1n clkbc clkp  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak, it fights the pass gate on the timed edge
xmx1p clkbc clkp  vdd vdd sg13_lv_pmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u   $ lands the clk_c fall T/2 after the clk_t fall
xmx2n clkp  clkbc vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmx2p clkp  clkbc vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* ------------------------------------------------------------ clk_t and clk_c
* Both last stages are copies of the slave receiver, and clk_c is loaded as mst
* is, so the converter's stop legs see the same edge from clk_c, mst, lead and
* clk_t. clk_c's timing is set by the pass gate and the cross-coupled pair ahead
* of it.
xmm3  clkp  clk_t vdd vss rx_stage
xmc3  clkbc clk_c vdd vss rx_stage

* ------------------------------------------------------------ clk_d
xmd1n clkdb clkb  vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmd1p clkdb clkb  vdd vdd sg13_lv_pmos w=2.00u l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
xmd2n clk_d clkdb vss vss sg13_lv_nmos w=3.00u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=6.68u   $ sharp edge for the retiming gates
xmd2p clk_d clkdb vdd vdd sg13_lv_pmos w=6.00u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=12.68u

* ------------------------------------------------------------ wires
xw1 slv   vss cparasitic c=2f
xw2 clk_t vss cparasitic c=2f
xw3 clk_c vss cparasitic c=2f
xw4 clk_d vss cparasitic c=2f

.ends clk_rx
