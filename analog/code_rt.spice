* ------------------------------------------------------------------------
* code_rt.spice   code retiming latches and write strobes
* ------------------------------------------------------------------------
.subckt code_rt clk_d rst_n wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 cn0 cn1 cn2 fn0 fn1 fn2 fn3
+ cs0 cs1 cs2 fs0 fs1 fs2 fs3
+ qcm0 qcm1 qcm2 qfm0 qfm1 qfm2 qfm3 qcn0 qcn1 qcn2 qfn0 qfn1 qfn2 qfn3
+ qcs0 qcs1 qcs2 qfs0 qfs1 qfs2 qfs3 we_m we_s vdd vss

* A write request passes three inverting TSPC stages on clk_d. The strobe is
* high for the request's first two periods, so it opens once per write and
* covers an idle window of every segment. The logic holds the bus for a whole
* clk_q cycle, so the latches take settled data.

* ---------------------------------------------------------------- reset
xrsn rst rst_n vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrsp rst rst_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* ---------------------------------------------------------------- master strobe
xwbmn wrb_m wr_m vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwbmp wrb_m wr_m vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xr1ma1 r1max wrb_m vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1ma2 r1ma clk_d r1max vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1ma3 r1ma wrb_m vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr1mb1 r1mb clk_d vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xr1mb2 r1mb r1ma r1mbx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1mb3 r1mbx clk_d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1mc1 req_m r1mb vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u   $ the wider strobe gate
xr1mc2 req_m clk_d r1mcx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1mc3 r1mcx r1mb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2ma1 r2max req_m vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2ma2 r2ma clk_d r2max vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2ma3 r2ma req_m vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr2mb1 r2mb clk_d vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xr2mb2 r2mb r2ma r2mbx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2mb3 r2mbx clk_d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2mc1 old1b_m r2mb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xr2mc2 old1b_m clk_d r2mcx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2mc3 r2mcx r2mb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3ma1 r3max old1b_m vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3ma2 r3ma clk_d r3max vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3ma3 r3ma old1b_m vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr3mb1 r3mb clk_d vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xr3mb2 r3mb r3ma r3mbx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3mb3 r3mbx clk_d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3mc1 old2_m r3mb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xr3mc2 old2_m clk_d r3mcx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3mc3 r3mcx r3mb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xo2mn old2b_m old2_m vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xo2mp old2b_m old2_m vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xenmp1 enb_m req_m vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ closes the strobe within its two periods
xenmp2 enb_m old2b_m vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xenmp3 enb_m rst_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xenmn1 enb_m req_m enmx1 vss sg13_lv_nmos w=2.40u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u   $ opens fourteen pass gates
xenmn2 enmx1 old2b_m enmx2 vss sg13_lv_nmos w=2.40u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xenmn3 enmx2 rst_n vss vss sg13_lv_nmos w=2.40u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xegmn en_m enb_m vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ fourteen pass gates
xegmp en_m enb_m vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
xwemn we_m enb_m vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xwemp we_m enb_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* ---------------------------------------------------------------- first master bus
xcm0tn cm0x en_m cm0 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm0tp cm0x enb_m cm0 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm0in cm0n cm0x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcm0ip cm0n cm0x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xcm0on qcm0 cm0n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm0op qcm0 cm0n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcm0f1 cm0fa cm0n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm0f2 cm0x en_m cm0fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm0f3 cm0x enb_m cm0fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm0f4 cm0fb cm0n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm0rs cm0x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm1tn cm1x en_m cm1 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm1tp cm1x enb_m cm1 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm1in cm1n cm1x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcm1ip cm1n cm1x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xcm1on qcm1 cm1n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm1op qcm1 cm1n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcm1f1 cm1fa cm1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm1f2 cm1x en_m cm1fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm1f3 cm1x enb_m cm1fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm1f4 cm1fb cm1n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm1rs cm1x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm2tn cm2x en_m cm2 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm2tp cm2x enb_m cm2 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm2in cm2n cm2x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcm2ip cm2n cm2x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xcm2on qcm2 cm2n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcm2op qcm2 cm2n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcm2f1 cm2fa cm2n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm2f2 cm2x en_m cm2fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm2f3 cm2x enb_m cm2fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm2f4 cm2fb cm2n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcm2rs cm2x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm0tn fm0x en_m fm0 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm0tp fm0x enb_m fm0 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm0in fm0n fm0x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfm0ip fm0n fm0x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfm0on qfm0 fm0n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm0op qfm0 fm0n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfm0f1 fm0fa fm0n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm0f2 fm0x en_m fm0fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm0f3 fm0x enb_m fm0fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm0f4 fm0fb fm0n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm0rs fm0x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm1tn fm1x en_m fm1 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm1tp fm1x enb_m fm1 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm1in fm1n fm1x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfm1ip fm1n fm1x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfm1on qfm1 fm1n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm1op qfm1 fm1n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfm1f1 fm1fa fm1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm1f2 fm1x en_m fm1fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm1f3 fm1x enb_m fm1fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm1f4 fm1fb fm1n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm1rs fm1x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm2tn fm2x en_m fm2 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm2tp fm2x enb_m fm2 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm2in fm2n fm2x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfm2ip fm2n fm2x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfm2on qfm2 fm2n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm2op qfm2 fm2n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfm2f1 fm2fa fm2n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm2f2 fm2x en_m fm2fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm2f3 fm2x enb_m fm2fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm2f4 fm2fb fm2n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm2rs fm2x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm3tn fm3x en_m fm3 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm3tp fm3x enb_m fm3 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm3in fm3n fm3x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfm3ip fm3n fm3x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfm3on qfm3 fm3n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfm3op qfm3 fm3n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfm3f1 fm3fa fm3n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm3f2 fm3x en_m fm3fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm3f3 fm3x enb_m fm3fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm3f4 fm3fb fm3n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfm3rs fm3x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ---------------------------------------------------------------- second master bus
xcn0tn cn0x en_m cn0 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn0tp cn0x enb_m cn0 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn0in cn0n cn0x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcn0ip cn0n cn0x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xcn0on qcn0 cn0n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn0op qcn0 cn0n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcn0f1 cn0fa cn0n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn0f2 cn0x en_m cn0fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn0f3 cn0x enb_m cn0fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn0f4 cn0fb cn0n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn0rs cn0x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn1tn cn1x en_m cn1 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn1tp cn1x enb_m cn1 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn1in cn1n cn1x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcn1ip cn1n cn1x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xcn1on qcn1 cn1n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn1op qcn1 cn1n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcn1f1 cn1fa cn1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn1f2 cn1x en_m cn1fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn1f3 cn1x enb_m cn1fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn1f4 cn1fb cn1n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn1rs cn1x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn2tn cn2x en_m cn2 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn2tp cn2x enb_m cn2 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn2in cn2n cn2x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcn2ip cn2n cn2x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xcn2on qcn2 cn2n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcn2op qcn2 cn2n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcn2f1 cn2fa cn2n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn2f2 cn2x en_m cn2fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn2f3 cn2x enb_m cn2fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn2f4 cn2fb cn2n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn2rs cn2x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn0tn fn0x en_m fn0 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn0tp fn0x enb_m fn0 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn0in fn0n fn0x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfn0ip fn0n fn0x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfn0on qfn0 fn0n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn0op qfn0 fn0n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfn0f1 fn0fa fn0n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn0f2 fn0x en_m fn0fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn0f3 fn0x enb_m fn0fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn0f4 fn0fb fn0n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn0rs fn0x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn1tn fn1x en_m fn1 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn1tp fn1x enb_m fn1 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn1in fn1n fn1x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfn1ip fn1n fn1x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfn1on qfn1 fn1n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn1op qfn1 fn1n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfn1f1 fn1fa fn1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn1f2 fn1x en_m fn1fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn1f3 fn1x enb_m fn1fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn1f4 fn1fb fn1n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn1rs fn1x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn2tn fn2x en_m fn2 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn2tp fn2x enb_m fn2 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn2in fn2n fn2x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfn2ip fn2n fn2x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfn2on qfn2 fn2n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn2op qfn2 fn2n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfn2f1 fn2fa fn2n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn2f2 fn2x en_m fn2fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn2f3 fn2x enb_m fn2fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn2f4 fn2fb fn2n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn2rs fn2x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn3tn fn3x en_m fn3 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn3tp fn3x enb_m fn3 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn3in fn3n fn3x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfn3ip fn3n fn3x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfn3on qfn3 fn3n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfn3op qfn3 fn3n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfn3f1 fn3fa fn3n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn3f2 fn3x en_m fn3fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn3f3 fn3x enb_m fn3fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn3f4 fn3fb fn3n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn3rs fn3x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ---------------------------------------------------------------- slave strobe
xwbsn wrb_s wr_s vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwbsp wrb_s wr_s vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xr1sa1 r1sax wrb_s vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1sa2 r1sa clk_d r1sax vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1sa3 r1sa wrb_s vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr1sb1 r1sb clk_d vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xr1sb2 r1sb r1sa r1sbx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1sb3 r1sbx clk_d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1sc1 req_s r1sb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xr1sc2 req_s clk_d r1scx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr1sc3 r1scx r1sb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2sa1 r2sax req_s vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2sa2 r2sa clk_d r2sax vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2sa3 r2sa req_s vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr2sb1 r2sb clk_d vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xr2sb2 r2sb r2sa r2sbx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2sb3 r2sbx clk_d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2sc1 old1b_s r2sb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xr2sc2 old1b_s clk_d r2scx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr2sc3 r2scx r2sb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3sa1 r3sax old1b_s vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3sa2 r3sa clk_d r3sax vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3sa3 r3sa old1b_s vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr3sb1 r3sb clk_d vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xr3sb2 r3sb r3sa r3sbx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3sb3 r3sbx clk_d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3sc1 old2_s r3sb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
xr3sc2 old2_s clk_d r3scx vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xr3sc3 r3scx r3sb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xo2sn old2b_s old2_s vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xo2sp old2b_s old2_s vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xensp1 enb_s req_s vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xensp2 enb_s old2b_s vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xensp3 enb_s rst_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xensn1 enb_s req_s ensx1 vss sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xensn2 ensx1 old2b_s ensx2 vss sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xensn3 ensx2 rst_n vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xegsn en_s enb_s vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xegsp en_s enb_s vdd vdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xwesn we_s enb_s vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
xwesp we_s enb_s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* ---------------------------------------------------------------- slave bus
xcs0tn cs0x en_s cs0 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs0tp cs0x enb_s cs0 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs0in cs0n cs0x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcs0ip cs0n cs0x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xcs0on qcs0 cs0n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs0op qcs0 cs0n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcs0f1 cs0fa cs0n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs0f2 cs0x en_s cs0fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs0f3 cs0x enb_s cs0fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs0f4 cs0fb cs0n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs0rs cs0x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs1tn cs1x en_s cs1 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs1tp cs1x enb_s cs1 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs1in cs1n cs1x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcs1ip cs1n cs1x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xcs1on qcs1 cs1n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs1op qcs1 cs1n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcs1f1 cs1fa cs1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs1f2 cs1x en_s cs1fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs1f3 cs1x enb_s cs1fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs1f4 cs1fb cs1n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs1rs cs1x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs2tn cs2x en_s cs2 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs2tp cs2x enb_s cs2 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs2in cs2n cs2x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcs2ip cs2n cs2x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xcs2on qcs2 cs2n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcs2op qcs2 cs2n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcs2f1 cs2fa cs2n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs2f2 cs2x en_s cs2fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs2f3 cs2x enb_s cs2fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs2f4 cs2fb cs2n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs2rs cs2x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs0tn fs0x en_s fs0 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs0tp fs0x enb_s fs0 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs0in fs0n fs0x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfs0ip fs0n fs0x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfs0on qfs0 fs0n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs0op qfs0 fs0n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfs0f1 fs0fa fs0n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs0f2 fs0x en_s fs0fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs0f3 fs0x enb_s fs0fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs0f4 fs0fb fs0n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs0rs fs0x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs1tn fs1x en_s fs1 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs1tp fs1x enb_s fs1 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs1in fs1n fs1x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfs1ip fs1n fs1x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfs1on qfs1 fs1n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs1op qfs1 fs1n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfs1f1 fs1fa fs1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs1f2 fs1x en_s fs1fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs1f3 fs1x enb_s fs1fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs1f4 fs1fb fs1n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs1rs fs1x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs2tn fs2x en_s fs2 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs2tp fs2x enb_s fs2 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs2in fs2n fs2x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfs2ip fs2n fs2x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfs2on qfs2 fs2n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs2op qfs2 fs2n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfs2f1 fs2fa fs2n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs2f2 fs2x en_s fs2fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs2f3 fs2x enb_s fs2fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs2f4 fs2fb fs2n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs2rs fs2x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs3tn fs3x en_s fs3 vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs3tp fs3x enb_s fs3 vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs3in fs3n fs3x vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfs3ip fs3n fs3x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xfs3on qfs3 fs3n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfs3op qfs3 fs3n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xfs3f1 fs3fa fs3n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs3f2 fs3x en_s fs3fa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs3f3 fs3x enb_s fs3fb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs3f4 fs3fb fs3n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfs3rs fs3x rst vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

.ends code_rt
