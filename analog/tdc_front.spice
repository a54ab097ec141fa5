* ------------------------------------------------------------------------
* tdc_front.spice   arm retiming, start and stop selects, window delay
* ------------------------------------------------------------------------
.subckt tdc_front clk_d clk_t clk_c mst lead arm sel0 sel1 win halt go_slow go_fast rst_b vdd vss

* ------------------------------------------------------------ reset
xr1p   rst    arm    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr1n   rst    arm    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ arm retiming
xmaa   aa     arm    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmab   ax     clk_d  aa     vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmac   ax     arm    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmad   ay     clk_d  vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmae   ay     ax     ab     vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmaf   ab     clk_d  vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmag   armqb  ay     vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmah   armqb  clk_d  ac     vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmai   ac     ay     vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmaq   ay     rst    ar     vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmar   ar     clk_d  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmaj   armqb  arm    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmak   armq   armqb  vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmal   armq   armqb  vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmas   ak     armqb  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmat   ak     armqb  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmam   armqb  ak     vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xman   armqb  ak     vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ stop and window select
xs0p   sel0b  sel0   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs0n   sel0b  sel0   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xs1p   sel1b  sel1   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs1n   sel1b  sel1   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xv0p   winb   win    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xv0n   winb   win    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* ------------------------------------------------------------ stop multiplexer
* Every leg passes one input inverter and two pass gates, so the legs match
* to the mismatch of their devices. The input inverters are halves, because
* clk_c also feeds a start input now and its weak driver in clk_rx was sized
* for one full inverter. Dummy halves give every pin its old load.
xmi0p  mi0    clk_c  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi0n  mi0    clk_c  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmi1p  mi1    mst    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi1n  mi1    mst    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmi2p  mi2    lead   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi2n  mi2    lead   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmi3p  mi3    clk_t  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi3n  mi3    clk_t  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmd1p  md1    mst    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ pin load
xmd1n  md1    mst    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmd2p  md2    lead   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd2n  md2    lead   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmd3p  md3    clk_t  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd3n  md3    clk_t  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmd4p  md4    clk_t  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd4n  md4    clk_t  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xma0n  ma     sel0b  mi0    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xma0p  ma     sel0   mi0    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xma1n  ma     sel0   mi1    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xma1p  ma     sel0b  mi1    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc2n  mc     sel0b  mi2    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc2p  mc     sel0   mi2    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmc3n  mc     sel0   mi3    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmc3p  mc     sel0b  mi3    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmoan  mo     sel1b  ma     vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmoap  mo     sel1   ma     vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmocn  mo     sel1   mc     vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmocp  mo     sel1b  mc     vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmb1p  mob    mo     vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmb1n  mob    mo     vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmsbn  ms     winb   mob    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u   $ bypass, full conversions
xmsbp  ms     win    mob    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmsdn  ms     win    wd10   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u   $ window delay out
xmsdp  ms     winb   wd10   vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmb2p  smk    ms     vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmb2n  smk    ms     vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------ window delay
* NAND cells of the delay line's return path, so D tracks the master's coarse
* step over corners. The first gate is held by win, so the chain idles in full
* conversions.
xk1pa  wd1    mob    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk1pb  wd1    win    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk1na  wd1    mob    nk1    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk1nb  nk1    win    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk2pa  wd2    wd1    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk2pb  wd2    vdd    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk2na  wd2    wd1    nk2    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk2nb  nk2    vdd    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk3pa  wd3    wd2    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk3pb  wd3    vdd    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk3na  wd3    wd2    nk3    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk3nb  nk3    vdd    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk4pa  wd4    wd3    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk4pb  wd4    vdd    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk4na  wd4    wd3    nk4    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk4nb  nk4    vdd    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk5pa  wd5    wd4    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk5pb  wd5    vdd    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk5na  wd5    wd4    nk5    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk5nb  nk5    vdd    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk6pa  wd6    wd5    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk6pb  wd6    vdd    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk6na  wd6    wd5    nk6    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk6nb  nk6    vdd    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk7pa  wd7    wd6    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk7pb  wd7    vdd    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk7na  wd7    wd6    nk7    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk7nb  nk7    vdd    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk8pa  wd8    wd7    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk8pb  wd8    vdd    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk8na  wd8    wd7    nk8    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk8nb  nk8    vdd    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk9pa  wd9    wd8    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk9pb  wd9    vdd    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk9na  wd9    wd8    nk9    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk9nb  nk9    vdd    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk10pa wd10   wd9    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk10pb wd10   vdd    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xk10na wd10   wd9    nk10   vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xk10nb nk10   vdd    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u

* ------------------------------------------------------------ start multiplexer
* A copy of one stop leg that takes clk_t or clk_c. The second level and the
* window select each hold one pass gate off, as the stop side does in a full
* conversion.
xdi0p  di0    clk_t  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdi0n  di0    clk_t  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xdi1p  di1    clk_c  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdi1n  di1    clk_c  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xda0n  da     winb   di0    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xda0p  da     win    di0    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xda1n  da     win    di1    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xda1p  da     winb   di1    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xdoan  do     vdd    da     vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xdoap  do     vss    da     vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xdocn  do     vss    vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xdocp  do     vdd    vss    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xdb1p  dob    do     vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdb1n  dob    do     vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdsbn  ds     vdd    dob    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xdsbp  ds     vss    dob    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xdsdn  ds     vss    vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xdsdp  ds     vdd    vss    vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xdk1pa dk1    dob    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u   $ load of the window delay's first gate
xdk1pb dk1    vss    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xdk1na dk1    dob    ndk1   vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xdk1nb ndk1   vss    vss    vss  sg13_lv_nmos w=1.10u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
xdb2p  dmk    ds     vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdb2n  dmk    ds     vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------ start and stop flops
xmta   ta     armq   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmtb   tx     dmk    ta     vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmtc   tx     armq   vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmtd   ty     dmk    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmte   ty     tx     tb     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmtf   tb     dmk    vss    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmtg   startb ty     vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmth   startb dmk    tc     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmti   tc     ty     vss    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmtq   ty     rst    tr     vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmtr   tr     dmk    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmtj   startb arm    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtk   start  startb vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmtl   start  startb vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmts   tk     startb vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtt   tk     startb vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmtm   startb tk     vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmtn   startb tk     vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpa   pa     start  vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmpb   px     smk    pa     vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmpc   px     start  vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xmpd   py     smk    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmpe   py     px     pb     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmpf   pb     smk    vss    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmpg   stopb  py     vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmph   stopb  smk    pc     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmpi   pc     py     vss    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xmpq   py     rst    pr     vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmpr   pr     smk    vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmpj   stopb  arm    vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpk   stop   stopb  vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmpl   stop   stopb  vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmps   pk     stopb  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpt   pk     stopb  vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmpm   stopb  pk     vdd    vdd  sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpn   stopb  pk     vss    vss  sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ ring enables
xgs1   gsa    startb vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ NOR with halt
xgs2   go_slow halt   gsa    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xgs3   go_slow startb vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xgs4   go_slow halt   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xgf1   gfa    stopb  vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xgf2   go_fast halt   gfa    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xgf3   go_fast stopb  vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xgf4   go_fast halt   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------ reset delay
* The arbiter and counter leave reset late, after the rings have stopped.
xrd rst_b arm vdd vss sg13g2_dlygate4sd1_1

* ------------------------------------------------------------ wires
xw1   mo      vss cparasitic c=1f
xw2   do      vss cparasitic c=1f
xw5   ms      vss cparasitic c=1f
xw6   ds      vss cparasitic c=1f
xw3   go_slow vss cparasitic c=2f
xw4   go_fast vss cparasitic c=2f
xwd1  wd1     vss cparasitic c=1f
xwd2  wd2     vss cparasitic c=1f
xwd3  wd3     vss cparasitic c=1f
xwd4  wd4     vss cparasitic c=1f
xwd5  wd5     vss cparasitic c=1f
xwd6  wd6     vss cparasitic c=1f
xwd7  wd7     vss cparasitic c=1f
xwd8  wd8     vss cparasitic c=1f
xwd9  wd9     vss cparasitic c=1f
xwd10 wd10    vss cparasitic c=1f
xwk1  dk1     vss cparasitic c=1f

.ends tdc_front
