* ------------------------------------------------------------------------
* tdc_cnt.spice   10-bit TSPC ripple counter with overflow flag
* ------------------------------------------------------------------------
.subckt tdc_cnt clk halt rst_b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf vdd vss

* ------------------------------------------------------------ reset
xr1    rst    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr2    rst    rst_b  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ clock gate
* halt only moves while clk is low, so the gated clock never runts.
xg1    haltb  halt   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg2    haltb  halt   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xg3    gn     clk    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ NAND of clk and haltb, then a driver
xg4    gn     haltb  vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xg5    gn     clk    gs     vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xg6    gs     haltb  vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xg7    ck0    gn     vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xg8    ck0    gn     vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------ bit 0
xms0a  s0a    qb0    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ precharged input stage
xms0b  s0x    ck0    s0a    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms0c  s0x    qb0    vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms0d  s0y    ck0    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms0e  s0y    s0x    s0b    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms0f  s0b    ck0    vss    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms0g  qb0    s0y    vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xms0h  qb0    ck0    s0c    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms0i  s0c    s0y    vss    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms0q  s0y    rst    s0r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u   $ a clock idling high would otherwise load a stale y
xms0r  s0r    ck0    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms0j  qb0    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ reset to zero
xms0k  q0     qb0    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms0l  q0     qb0    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms0s  s0k    qb0    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ keeper feedback kept off the loaded output
xms0t  s0k    qb0    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms0m  qb0    s0k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak keeper, the count is held while the clock idles
xms0n  qb0    s0k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms0o  ck1    q0     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ next stage clock
xms0p  ck1    q0     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ bit 1
xms1a  s1a    qb1    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms1b  s1x    ck1    s1a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms1c  s1x    qb1    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms1d  s1y    ck1    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms1e  s1y    s1x    s1b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms1f  s1b    ck1    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms1g  qb1    s1y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms1h  qb1    ck1    s1c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms1i  s1c    s1y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms1q  s1y    rst    s1r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms1r  s1r    ck1    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms1j  qb1    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms1k  q1     qb1    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms1l  q1     qb1    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms1s  s1k    qb1    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms1t  s1k    qb1    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms1m  qb1    s1k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms1n  qb1    s1k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms1o  ck2    q1     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms1p  ck2    q1     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ bit 2
xms2a  s2a    qb2    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms2b  s2x    ck2    s2a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms2c  s2x    qb2    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms2d  s2y    ck2    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms2e  s2y    s2x    s2b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms2f  s2b    ck2    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms2g  qb2    s2y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms2h  qb2    ck2    s2c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms2i  s2c    s2y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms2q  s2y    rst    s2r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms2r  s2r    ck2    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms2j  qb2    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms2k  q2     qb2    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms2l  q2     qb2    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms2s  s2k    qb2    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms2t  s2k    qb2    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms2m  qb2    s2k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms2n  qb2    s2k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms2o  ck3    q2     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms2p  ck3    q2     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ bit 3
xms3a  s3a    qb3    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms3b  s3x    ck3    s3a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms3c  s3x    qb3    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms3d  s3y    ck3    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms3e  s3y    s3x    s3b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms3f  s3b    ck3    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms3g  qb3    s3y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms3h  qb3    ck3    s3c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms3i  s3c    s3y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms3q  s3y    rst    s3r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms3r  s3r    ck3    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms3j  qb3    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms3k  q3     qb3    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms3l  q3     qb3    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms3s  s3k    qb3    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms3t  s3k    qb3    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms3m  qb3    s3k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms3n  qb3    s3k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms3o  ck4    q3     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms3p  ck4    q3     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ bit 4
xms4a  s4a    qb4    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms4b  s4x    ck4    s4a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms4c  s4x    qb4    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms4d  s4y    ck4    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms4e  s4y    s4x    s4b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms4f  s4b    ck4    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms4g  qb4    s4y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms4h  qb4    ck4    s4c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms4i  s4c    s4y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms4q  s4y    rst    s4r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms4r  s4r    ck4    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms4j  qb4    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms4k  q4     qb4    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms4l  q4     qb4    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms4s  s4k    qb4    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms4t  s4k    qb4    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms4m  qb4    s4k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms4n  qb4    s4k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms4o  ck5    q4     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms4p  ck5    q4     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ bit 5
xms5a  s5a    qb5    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms5b  s5x    ck5    s5a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms5c  s5x    qb5    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms5d  s5y    ck5    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms5e  s5y    s5x    s5b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms5f  s5b    ck5    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms5g  qb5    s5y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms5h  qb5    ck5    s5c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms5i  s5c    s5y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms5q  s5y    rst    s5r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms5r  s5r    ck5    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms5j  qb5    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms5k  q5     qb5    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms5l  q5     qb5    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms5s  s5k    qb5    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms5t  s5k    qb5    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms5m  qb5    s5k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms5n  qb5    s5k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms5o  ck6    q5     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms5p  ck6    q5     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ bit 6
xms6a  s6a    qb6    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms6b  s6x    ck6    s6a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms6c  s6x    qb6    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms6d  s6y    ck6    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms6e  s6y    s6x    s6b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms6f  s6b    ck6    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms6g  qb6    s6y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms6h  qb6    ck6    s6c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms6i  s6c    s6y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms6q  s6y    rst    s6r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms6r  s6r    ck6    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms6j  qb6    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms6k  q6     qb6    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms6l  q6     qb6    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms6s  s6k    qb6    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms6t  s6k    qb6    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms6m  qb6    s6k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms6n  qb6    s6k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms6o  ck7    q6     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms6p  ck7    q6     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ bit 7
xms7a  s7a    qb7    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms7b  s7x    ck7    s7a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms7c  s7x    qb7    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms7d  s7y    ck7    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms7e  s7y    s7x    s7b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms7f  s7b    ck7    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms7g  qb7    s7y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms7h  qb7    ck7    s7c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms7i  s7c    s7y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms7q  s7y    rst    s7r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms7r  s7r    ck7    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms7j  qb7    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms7k  q7     qb7    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms7l  q7     qb7    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms7s  s7k    qb7    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms7t  s7k    qb7    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms7m  qb7    s7k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms7n  qb7    s7k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms7o  ck8    q7     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms7p  ck8    q7     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ bit 8
xms8a  s8a    qb8    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms8b  s8x    ck8    s8a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms8c  s8x    qb8    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms8d  s8y    ck8    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms8e  s8y    s8x    s8b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms8f  s8b    ck8    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms8g  qb8    s8y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms8h  qb8    ck8    s8c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms8i  s8c    s8y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms8q  s8y    rst    s8r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms8r  s8r    ck8    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms8j  qb8    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms8k  q8     qb8    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms8l  q8     qb8    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms8s  s8k    qb8    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms8t  s8k    qb8    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms8m  qb8    s8k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms8n  qb8    s8k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms8o  ck9    q8     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms8p  ck9    q8     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ bit 9
xms9a  s9a    qb9    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms9b  s9x    ck9    s9a    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms9c  s9x    qb9    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms9d  s9y    ck9    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms9e  s9y    s9x    s9b    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms9f  s9b    ck9    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms9g  qb9    s9y    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms9h  qb9    ck9    s9c    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms9i  s9c    s9y    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms9q  s9y    rst    s9r    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms9r  s9r    ck9    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms9j  qb9    rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms9k  q9     qb9    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms9l  q9     qb9    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms9s  s9k    qb9    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms9t  s9k    qb9    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms9m  qb9    s9k    vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms9n  qb9    s9k    vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms9o  ck10   q9     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms9p  ck10   q9     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ overflow, set as count 1024
xms10a s10a   qb10   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms10b s10x   ck10   s10a   vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms10c s10x   qb10   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms10d s10y   ck10   vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xms10e s10y   s10x   s10b   vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms10f s10b   ck10   vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms10g qb10   s10y   vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xms10h qb10   ck10   s10c   vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms10i s10c   s10y   vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xms10q s10y   rst    s10r   vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms10r s10r   ck10   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms10j qb10   rst_b  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms10k ovf    qb10   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms10l ovf    qb10   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xms10s s10k   qb10   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms10t s10k   qb10   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xms10m qb10   s10k   vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms10n qb10   s10k   vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ wires
xw1 ck0 vss cparasitic c=1f
xw2 q0 vss cparasitic c=1f
xw3 q1 vss cparasitic c=1f
xw4 q2 vss cparasitic c=1f
xw5 q3 vss cparasitic c=1f
xw6 q4 vss cparasitic c=1f
xw7 q5 vss cparasitic c=1f
xw8 q6 vss cparasitic c=1f
xw9 q7 vss cparasitic c=1f
xw10 q8 vss cparasitic c=1f
xw11 q9 vss cparasitic c=1f

.ends tdc_cnt
