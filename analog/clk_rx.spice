* ------------------------------------------------------------------------
* clk_rx.spice   clock receiver with slave, master and divider branches
* ------------------------------------------------------------------------
.subckt clk_rx clk slv clk_t clk_c clk_d vdd vss

* ------------------------------------------------------------ slave branch
xms1n slv   clk   vss vss sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u   $ one stage from the pin into the segment
xms1p slv   clk   vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u

* ------------------------------------------------------------ master input
xmm1n clkb  clk   vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u   $ small to spare the pin load
xmm1p clkb  clk   vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u

* ------------------------------------------------------------ clk_t
xmm2n clkp  clkb  vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
xmm2p clkp  clkb  vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
xmm3n clk_t clkp  vss vss sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u   $ same as the slave stage
xmm3p clk_t clkp  vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u

* ------------------------------------------------------------ clk_c
* An always-on pass gate stands in for the clk_t path's second inverter.
xmcgn clkbc vdd   clkb vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
xmcgp clkbc vss   clkb vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
xmc3n clk_c clkbc vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc3p clk_c clkbc vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* ------------------------------------------------------------ clk_d
xmd1n clk_d clkp  vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
xmd1p clk_d clkp  vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u

* ------------------------------------------------------------ wires
xw1 slv   vss cparasitic c=2f
xw2 clk_t vss cparasitic c=2f
xw3 clk_c vss cparasitic c=1f
xw4 clk_d vss cparasitic c=2f

.ends clk_rx
