* ------------------------------------------------------------------------
* tdc_arb.spice   lap-paired arbiter and conversion end
* ------------------------------------------------------------------------
.subckt tdc_arb slow fast ovf rst_b cko halt done vdd vss

* ------------------------------------------------------------ reset
xr1    rst    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr2    rst    rst_b  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ ring taps
xa1    db     slow   vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ same load on both ring taps
xa2    db     slow   vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xa3    ckb    fast   vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xa4    ckb    fast   vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xa5    ck     ckb    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xa6    ck     ckb    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xa7    cko    ckb    vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ counter clock
xa8    cko    ckb    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------ master enable
* The master opens one stage after the slave has closed, so no new level can
* run through both latches on the falling clock edge.
xe1    me1    ckb    vdd    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xe2    me1    ckb    vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xe3    me     me1    vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xe4    me     me1    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xe5    meb    me     vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xe6    meb    me     vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------ first-edge flag
* en2 rises on the first fast edge. Until then both latches are transparent,
* so b follows the slow ring and the first fast edge is the first decision.
xf1    e      rst_b  vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u   $ cleared by reset
xf2    e      ck     vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u   $ set by the fast clock
xf3    en2    e      vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf4    en2    e      vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xf5    e      en2    vdd    vdd  sg13_lv_pmos w=0.15u l=0.50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak keeper
xf6    e      en2    vss    vss  sg13_lv_nmos w=0.15u l=0.50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ slave enable
xs1    se     ckb    vdd    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u   $ NAND of ckb and en2
xs2    se     en2    vdd    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xs3    se     ckb    s0     vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xs4    s0     en2    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xs5    seb    se     vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xs6    seb    se     vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------ master latch
xl1    ma     db     vdd    vdd  sg13_lv_pmos w=1.60u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u   $ clocked input inverter
xl2    m      meb    ma     vdd  sg13_lv_pmos w=1.60u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xl3    m      me     mb     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xl4    mb     db     vss    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xl5    mf     m      vdd    vdd  sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xl6    mf     m      vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xl7    mc     mf     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ regenerates once closed
xl8    m      me     mc     vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xl9    m      meb    md     vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xl10   md     mf     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ slave latch
xl11   sa     m      vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xl12   s      seb    sa     vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xl13   s      se     sb     vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xl14   sb     m      vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xl15   b      s      vdd    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xl16   b      s      vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xl17   sc     b      vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xl18   s      se     sc     vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xl19   s      seb    sd     vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xl20   sd     b      vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xl21   bn     b      vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xl22   bn     b      vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ------------------------------------------------------------ lap counters
* cq counts the rising edges of b, the slow laps, until the first decision
* has settled (g2), and wq counts the falling edges of b after it, one for
* every slow edge that the fast ring overtakes. Both ripple upward, so every
* code that wq passes on its way is below the one it reaches and the compare
* cannot match early.
* g2 splits b's edges between the two counts. A slow edge that passes the
* master latch before it closes, up to about 50 ps after the first fast edge,
* reaches b up to 300 ps after that edge, and the next sample's change comes
* 540 ps after it at tt. With g2 at 320 ps (one sd1 cell) a b rise at 273 ps
* gave cclk a runt, cq missed it, and a 2 ns interval read 32 counts low; sd2
* puts g2 near the middle of that gap.
xd1 g2 en2 vdd vss sg13g2_dlygate4sd2_1
xd1p   g2b    g2     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd1n   g2b    g2     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xd2    cn     b      vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ NAND of b and g2b, then a driver
xd3    cn     g2b    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd4    cn     b      cs     vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xd5    cs     g2b    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xd6p   cclk   cn     vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd6n   cclk   cn     vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xd7 wclk bn g2 vdd vss sg13g2_lgcp_1
xmc0a  c0a    cqb0   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u   $ precharged input stage
xmc0b  c0x    cclk   c0a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc0c  c0x    cqb0   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc0d  c0y    cclk   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc0e  c0y    c0x    c0b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc0f  c0b    cclk   vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc0g  cqb0   c0y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmc0h  cqb0   cclk   c0c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc0i  c0c    c0y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc0q  c0y    rst    c0r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u   $ a clock idling high would otherwise load a stale y
xmc0r  c0r    cclk   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc0j  cqb0   rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ reset to zero
xmc0k  cq0    cqb0   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmc0l  cq0    cqb0   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc0s  c0k    cqb0   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ keeper feedback kept off the loaded output
xmc0t  c0k    cqb0   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc0m  cqb0   c0k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak keeper, the count is held while the clock idles
xmc0n  cqb0   c0k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xc0o   ck1    cq0    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc0p   ck1    cq0    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc1a  c1a    cqb1   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc1b  c1x    ck1    c1a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc1c  c1x    cqb1   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc1d  c1y    ck1    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc1e  c1y    c1x    c1b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc1f  c1b    ck1    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc1g  cqb1   c1y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmc1h  cqb1   ck1    c1c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc1i  c1c    c1y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc1q  c1y    rst    c1r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc1r  c1r    ck1    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc1j  cqb1   rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmc1k  cq1    cqb1   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmc1l  cq1    cqb1   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc1s  c1k    cqb1   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmc1t  c1k    cqb1   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc1m  cqb1   c1k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmc1n  cqb1   c1k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xc1o   ck2    cq1    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc1p   ck2    cq1    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc2a  c2a    cqb2   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc2b  c2x    ck2    c2a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc2c  c2x    cqb2   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc2d  c2y    ck2    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc2e  c2y    c2x    c2b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc2f  c2b    ck2    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc2g  cqb2   c2y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmc2h  cqb2   ck2    c2c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc2i  c2c    c2y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc2q  c2y    rst    c2r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc2r  c2r    ck2    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc2j  cqb2   rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmc2k  cq2    cqb2   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmc2l  cq2    cqb2   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc2s  c2k    cqb2   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmc2t  c2k    cqb2   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc2m  cqb2   c2k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmc2n  cqb2   c2k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xc2o   ck3    cq2    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc2p   ck3    cq2    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc3a  c3a    cqb3   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc3b  c3x    ck3    c3a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc3c  c3x    cqb3   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc3d  c3y    ck3    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc3e  c3y    c3x    c3b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc3f  c3b    ck3    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc3g  cqb3   c3y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmc3h  cqb3   ck3    c3c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc3i  c3c    c3y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc3q  c3y    rst    c3r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc3r  c3r    ck3    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc3j  cqb3   rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmc3k  cq3    cqb3   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmc3l  cq3    cqb3   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc3s  c3k    cqb3   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmc3t  c3k    cqb3   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmc3m  cqb3   c3k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmc3n  cqb3   c3k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmw0a  w0a    wqb0   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw0b  w0x    wclk   w0a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw0c  w0x    wqb0   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmw0d  w0y    wclk   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw0e  w0y    w0x    w0b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw0f  w0b    wclk   vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw0g  wqb0   w0y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmw0h  wqb0   wclk   w0c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw0i  w0c    w0y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw0q  w0y    rst    w0r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw0r  w0r    wclk   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw0j  wqb0   rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmw0k  wq0    wqb0   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmw0l  wq0    wqb0   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmw0s  w0k    wqb0   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmw0t  w0k    wqb0   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw0m  wqb0   w0k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmw0n  wqb0   w0k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xw0o   wk1    wq0    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw0p   wk1    wq0    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw1a  w1a    wqb1   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw1b  w1x    wk1    w1a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw1c  w1x    wqb1   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmw1d  w1y    wk1    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw1e  w1y    w1x    w1b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw1f  w1b    wk1    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw1g  wqb1   w1y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmw1h  wqb1   wk1    w1c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw1i  w1c    w1y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw1q  w1y    rst    w1r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw1r  w1r    wk1    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw1j  wqb1   rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmw1k  wq1    wqb1   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmw1l  wq1    wqb1   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmw1s  w1k    wqb1   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmw1t  w1k    wqb1   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw1m  wqb1   w1k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmw1n  wqb1   w1k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xw1o   wk2    wq1    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw1p   wk2    wq1    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw2a  w2a    wqb2   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw2b  w2x    wk2    w2a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw2c  w2x    wqb2   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmw2d  w2y    wk2    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw2e  w2y    w2x    w2b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw2f  w2b    wk2    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw2g  wqb2   w2y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmw2h  wqb2   wk2    w2c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw2i  w2c    w2y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw2q  w2y    rst    w2r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw2r  w2r    wk2    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw2j  wqb2   rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmw2k  wq2    wqb2   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmw2l  wq2    wqb2   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmw2s  w2k    wqb2   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmw2t  w2k    wqb2   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw2m  wqb2   w2k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmw2n  wqb2   w2k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xw2o   wk3    wq2    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw2p   wk3    wq2    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw3a  w3a    wqb3   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw3b  w3x    wk3    w3a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw3c  w3x    wqb3   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmw3d  w3y    wk3    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmw3e  w3y    w3x    w3b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw3f  w3b    wk3    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw3g  wqb3   w3y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmw3h  wqb3   wk3    w3c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw3i  w3c    w3y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmw3q  w3y    rst    w3r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw3r  w3r    wk3    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw3j  wqb3   rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmw3k  wq3    wqb3   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmw3l  wq3    wqb3   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmw3s  w3k    wqb3   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmw3t  w3k    wqb3   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmw3m  wqb3   w3k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmw3n  wqb3   w3k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ compare
xx0 x0 cq0 wq0 vdd vss sg13g2_xnor2_1
xx1 x1 cq1 wq1 vdd vss sg13g2_xnor2_1
xx2 x2 cq2 wq2 vdd vss sg13g2_xnor2_1
xx3 x3 cq3 wq3 vdd vss sg13g2_xnor2_1
xy1 eq x0 x1 x2 x3 vdd vss sg13g2_and4_1
* The compare is trusted only once cq has rippled to rest. A slow edge that
* lands just before g2 starts a ripple of up to four stages, 3 to 4 took 630 ps
* at tt, so g3 waits four delay cells (about 1.4 ns at tt). With one cell the
* compare caught cq passing through 0 and ended conversions near three slow
* laps at a count of 5. The first true match needs two overtakes, over 30 laps
* later, for any interval above one slow-ring period.
xy2 g3a g2 vdd vss sg13g2_dlygate4sd3_1
xy4 g3b g3a vdd vss sg13g2_dlygate4sd3_1
xy5 g3c g3b vdd vss sg13g2_dlygate4sd3_1
xy6 g3 g3c vdd vss sg13g2_dlygate4sd3_1
xy3 dr eq g3 ovf vdd vss sg13g2_a21o_1

* ------------------------------------------------------------ halt
* The halt latch is open while the fast clock is low, so halt never cuts a
* counter clock pulse.
xh1 dh dr halt vdd vss sg13g2_or2_1
xh2 halt dh ck rst_b vdd vss sg13g2_dllrq_1
* done waits for the counter's longest ripple.
xh3 d1 halt vdd vss sg13g2_dlygate4sd3_1
xh4 d2 d1 vdd vss sg13g2_dlygate4sd3_1
xh5 d3 d2 vdd vss sg13g2_dlygate4sd3_1
xh6 d4 d3 vdd vss sg13g2_dlygate4sd3_1
xh7 done d4 vdd vss sg13g2_dlygate4sd3_1

.ends tdc_arb
