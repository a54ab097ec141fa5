Arovern window check: TDC front end with and without the window delay
* ---------------------------------------------------------------------------
* window_check.sp   window and full conversions on the whole TDC
* ---------------------------------------------------------------------------
* By hand from a run folder that holds the corner's header.spice, written from
* the project's root with
*   python3 -c "from benches import sim; print(sim.header('tt'))" > header.spice
* and the kit's .spiceinit (benches/sim.py writes one), then
*   ngspice -b /path/to/benches/window_check.sp

.include header.spice
.include ../analog/tdc_front.spice
.include ../analog/tdc_ring.spice
.include ../analog/tdc_arb.spice
.include ../analog/tdc_cnt.spice
.include ../analog/tdc.spice

* ---------------------------------------------------------------- conditions
* The schedule fits the slowest corner (ss_hot, 406 ps slow ring). The step
* limit is the fast ring's sixtieth at ff_cold, the fastest corner, and holds
* over the whole run.
.param tper   = 2.5n
.param edge   = 40p
.param trim   = 9
.param window = 1
.param lead_c = 0.40n
.param lead_d = 0.10n
.param lead_e = 0.20n
.param early  = 0.12n
.param tmax   = 3.2p

* slot times, each arm rise 1.5 ns after a clk_t fall
.param arm_a  = {18*tper+1.5n}
.param arm_b  = {35*tper+1.5n}
.param arm_c  = {52*tper+1.5n}
.param arm_d  = {66*tper+1.5n}
.param arm_e  = {75*tper+1.5n}
.param start_a = {20*tper-1.25n}
.param start_b = {37*tper-1.25n}
.param start_c = {54*tper}
.param start_d = {68*tper}
.param start_e = {77*tper}
.param end_a  = {start_a+32n}
.param end_b  = {start_b+32n}
.param end_c  = {start_c+23n}
.param end_d  = {start_d+10.5n}
.param end_e  = {start_e+14.5n}
.param tstop  = {end_e+8n}

* ---------------------------------------------------------------- supplies
vdut   vdd_dut 0 pwl(0 0 1n {vdd})
vbench vdd     0 pwl(0 0 1n {vdd})

* ---------------------------------------------------------------- clocks
* clk_t and clk_d fall at every multiple of tper, clk_c half a period later.
vt   src_t 0 pulse(0 {vdd} {tper/2-edge/2} {edge} {edge} {tper/2-edge} {tper})
vc   src_c 0 pulse({vdd} 0 {tper/2-edge/2} {edge} {edge} {tper/2-edge} {tper})
xbt  bt src_t vdd 0 sg13g2_buf_4
xrt  bt clk_t 0 rppd w=1u l=1.6u
xct  clk_t 0 cap_cmim w=7u l=7u
xbd  bd src_t vdd 0 sg13g2_buf_4
xrd  bd clk_d 0 rppd w=1u l=1.6u
xcd  clk_d 0 cap_cmim w=7u l=7u
xbc  bc src_c vdd 0 sg13g2_buf_4
xrc  bc clk_c 0 rppd w=1u l=1.6u
xcc  clk_c 0 cap_cmim w=7u l=7u

* ---------------------------------------------------------------- stop sources
* In the settings sweep mst falls with clk_c, as in lock, and lead a quarter
* period after clk_t. Later mst falls once, early by the window master's
* offset, and lead falls once in each full slot.
vm   src_m 0 pwl(0 {vdd}
+ {2*tper+1.25n-edge/2} {vdd} {2*tper+1.25n+edge/2} 0 {2*tper+2.45n} 0 {2*tper+2.45n+edge} {vdd}
+ {3*tper+1.25n-edge/2} {vdd} {3*tper+1.25n+edge/2} 0 {3*tper+2.45n} 0 {3*tper+2.45n+edge} {vdd}
+ {4*tper+1.25n-edge/2} {vdd} {4*tper+1.25n+edge/2} 0 {4*tper+2.45n} 0 {4*tper+2.45n+edge} {vdd}
+ {5*tper+1.25n-edge/2} {vdd} {5*tper+1.25n+edge/2} 0 {5*tper+2.45n} 0 {5*tper+2.45n+edge} {vdd}
+ {6*tper+1.25n-edge/2} {vdd} {6*tper+1.25n+edge/2} 0 {6*tper+2.45n} 0 {6*tper+2.45n+edge} {vdd}
+ {7*tper+1.25n-edge/2} {vdd} {7*tper+1.25n+edge/2} 0 {7*tper+2.45n} 0 {7*tper+2.45n+edge} {vdd}
+ {8*tper+1.25n-edge/2} {vdd} {8*tper+1.25n+edge/2} 0 {8*tper+2.45n} 0 {8*tper+2.45n+edge} {vdd}
+ {9*tper+1.25n-edge/2} {vdd} {9*tper+1.25n+edge/2} 0 {9*tper+2.45n} 0 {9*tper+2.45n+edge} {vdd}
+ {10*tper+1.25n-edge/2} {vdd} {10*tper+1.25n+edge/2} 0 {10*tper+2.45n} 0 {10*tper+2.45n+edge} {vdd}
+ {11*tper+1.25n-edge/2} {vdd} {11*tper+1.25n+edge/2} 0 {11*tper+2.45n} 0 {11*tper+2.45n+edge} {vdd}
+ {12*tper+1.25n-edge/2} {vdd} {12*tper+1.25n+edge/2} 0 {12*tper+2.45n} 0 {12*tper+2.45n+edge} {vdd}
+ {13*tper+1.25n-edge/2} {vdd} {13*tper+1.25n+edge/2} 0 {13*tper+2.45n} 0 {13*tper+2.45n+edge} {vdd}
+ {14*tper+1.25n-edge/2} {vdd} {14*tper+1.25n+edge/2} 0 {14*tper+2.45n} 0 {14*tper+2.45n+edge} {vdd}
+ {15*tper+1.25n-edge/2} {vdd} {15*tper+1.25n+edge/2} 0 {15*tper+2.45n} 0 {15*tper+2.45n+edge} {vdd}
+ {16*tper+1.25n-edge/2} {vdd} {16*tper+1.25n+edge/2} 0 {16*tper+2.45n} 0 {16*tper+2.45n+edge} {vdd}
+ {17*tper+1.25n-edge/2} {vdd} {17*tper+1.25n+edge/2} 0 {17*tper+2.45n} 0 {17*tper+2.45n+edge} {vdd}
+ {start_b-early-edge/2} {vdd} {start_b-early+edge/2} 0 {start_b-early+1n} 0 {start_b-early+1n+edge} {vdd})
vl   src_l 0 pwl(0 {vdd}
+ {2*tper+0.625n-edge/2} {vdd} {2*tper+0.625n+edge/2} 0 {2*tper+1.875n} 0 {2*tper+1.875n+edge} {vdd}
+ {3*tper+0.625n-edge/2} {vdd} {3*tper+0.625n+edge/2} 0 {3*tper+1.875n} 0 {3*tper+1.875n+edge} {vdd}
+ {4*tper+0.625n-edge/2} {vdd} {4*tper+0.625n+edge/2} 0 {4*tper+1.875n} 0 {4*tper+1.875n+edge} {vdd}
+ {5*tper+0.625n-edge/2} {vdd} {5*tper+0.625n+edge/2} 0 {5*tper+1.875n} 0 {5*tper+1.875n+edge} {vdd}
+ {6*tper+0.625n-edge/2} {vdd} {6*tper+0.625n+edge/2} 0 {6*tper+1.875n} 0 {6*tper+1.875n+edge} {vdd}
+ {7*tper+0.625n-edge/2} {vdd} {7*tper+0.625n+edge/2} 0 {7*tper+1.875n} 0 {7*tper+1.875n+edge} {vdd}
+ {8*tper+0.625n-edge/2} {vdd} {8*tper+0.625n+edge/2} 0 {8*tper+1.875n} 0 {8*tper+1.875n+edge} {vdd}
+ {9*tper+0.625n-edge/2} {vdd} {9*tper+0.625n+edge/2} 0 {9*tper+1.875n} 0 {9*tper+1.875n+edge} {vdd}
+ {10*tper+0.625n-edge/2} {vdd} {10*tper+0.625n+edge/2} 0 {10*tper+1.875n} 0 {10*tper+1.875n+edge} {vdd}
+ {11*tper+0.625n-edge/2} {vdd} {11*tper+0.625n+edge/2} 0 {11*tper+1.875n} 0 {11*tper+1.875n+edge} {vdd}
+ {12*tper+0.625n-edge/2} {vdd} {12*tper+0.625n+edge/2} 0 {12*tper+1.875n} 0 {12*tper+1.875n+edge} {vdd}
+ {13*tper+0.625n-edge/2} {vdd} {13*tper+0.625n+edge/2} 0 {13*tper+1.875n} 0 {13*tper+1.875n+edge} {vdd}
+ {14*tper+0.625n-edge/2} {vdd} {14*tper+0.625n+edge/2} 0 {14*tper+1.875n} 0 {14*tper+1.875n+edge} {vdd}
+ {15*tper+0.625n-edge/2} {vdd} {15*tper+0.625n+edge/2} 0 {15*tper+1.875n} 0 {15*tper+1.875n+edge} {vdd}
+ {16*tper+0.625n-edge/2} {vdd} {16*tper+0.625n+edge/2} 0 {16*tper+1.875n} 0 {16*tper+1.875n+edge} {vdd}
+ {17*tper+0.625n-edge/2} {vdd} {17*tper+0.625n+edge/2} 0 {17*tper+1.875n} 0 {17*tper+1.875n+edge} {vdd}
+ {start_c+lead_c-edge/2} {vdd} {start_c+lead_c+edge/2} 0 {start_c+lead_c+1n} 0 {start_c+lead_c+1n+edge} {vdd}
+ {start_d+lead_d-edge/2} {vdd} {start_d+lead_d+edge/2} 0 {start_d+lead_d+1n} 0 {start_d+lead_d+1n+edge} {vdd}
+ {start_e+lead_e-edge/2} {vdd} {start_e+lead_e+edge/2} 0 {start_e+lead_e+1n} 0 {start_e+lead_e+1n+edge} {vdd})
xbm  bm src_m vdd 0 sg13g2_buf_4
xrm  bm mst 0 rppd w=1u l=1.6u
xcm  mst 0 cap_cmim w=7u l=7u
xbl  bl src_l vdd 0 sg13g2_buf_4
xrl  bl lead 0 rppd w=1u l=1.6u
xcl  lead 0 cap_cmim w=7u l=7u

* ---------------------------------------------------------------- pin loads
* clk_t carries a start and a stop input. Each other source gets one more
* inverter here, so that every pin edge is alike and the skew is the front end's.
.subckt pin_load in vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn out in vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
.ends pin_load
xlc  clk_c vdd 0 pin_load
xlm  mst   vdd 0 pin_load
xll  lead  vdd 0 pin_load

* ---------------------------------------------------------------- logic side
* Settings change 0.1 ns after a clk_t fall, one every two periods from cycle
* 2: full conversions with sel 0 to 3, then window conversions with sel 0 to 3.
* The slots follow: window reference, window master, full conversions of lead.
vw   src_w 0 pwl(0 0 {10*tper+0.1n} 0 {10*tper+0.1n+edge} {vdd} {end_b+0.5n} {vdd} {end_b+0.5n+edge} 0)
vs0  src_s0 0 pwl(0 0 {4*tper+0.1n} 0 {4*tper+0.1n+edge} {vdd} {6*tper+0.1n} {vdd} {6*tper+0.1n+edge} 0
+ {8*tper+0.1n} 0 {8*tper+0.1n+edge} {vdd} {10*tper+0.1n} {vdd} {10*tper+0.1n+edge} 0
+ {12*tper+0.1n} 0 {12*tper+0.1n+edge} {vdd} {14*tper+0.1n} {vdd} {14*tper+0.1n+edge} 0
+ {16*tper+0.1n} 0 {16*tper+0.1n+edge} {vdd} {18*tper+0.1n} {vdd} {18*tper+0.1n+edge} 0
+ {end_a+0.5n} 0 {end_a+0.5n+edge} {vdd} {end_b+0.5n} {vdd} {end_b+0.5n+edge} 0)
vs1  src_s1 0 pwl(0 0 {6*tper+0.1n} 0 {6*tper+0.1n+edge} {vdd} {10*tper+0.1n} {vdd} {10*tper+0.1n+edge} 0
+ {14*tper+0.1n} 0 {14*tper+0.1n+edge} {vdd} {18*tper+0.1n} {vdd} {18*tper+0.1n+edge} 0
+ {end_b+0.5n} 0 {end_b+0.5n+edge} {vdd})
va   src_a 0 pwl(0 0 {arm_a} 0 {arm_a+edge} {vdd*window} {end_a} {vdd*window} {end_a+edge} 0
+ {arm_b} 0 {arm_b+edge} {vdd*window} {end_b} {vdd*window} {end_b+edge} 0
+ {arm_c} 0 {arm_c+edge} {vdd} {end_c} {vdd} {end_c+edge} 0
+ {arm_d} 0 {arm_d+edge} {vdd} {end_d} {vdd} {end_d+edge} 0
+ {arm_e} 0 {arm_e+edge} {vdd} {end_e} {vdd} {end_e+edge} 0)
xbw  win  src_w  vdd 0 sg13g2_buf_1
xbs0 sel0 src_s0 vdd 0 sg13g2_buf_1
xbs1 sel1 src_s1 vdd 0 sg13g2_buf_1
xba  arm  src_a  vdd 0 sg13g2_buf_1
vt0  t0 0 {vdd*(trim-2*floor(trim/2))}
vt1  t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2  t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3  t3 0 {vdd*floor(trim/8)}

* ---------------------------------------------------------------- device under test
xdut clk_d clk_t clk_c mst lead arm sel0 sel1 win t0 t1 t2 t3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd_dut 0 tdc
xwq0 q0 0 cparasitic c=3f
xwq1 q1 0 cparasitic c=3f
xwq2 q2 0 cparasitic c=3f
xwq3 q3 0 cparasitic c=3f
xwq4 q4 0 cparasitic c=3f
xwq5 q5 0 cparasitic c=3f
xwq6 q6 0 cparasitic c=3f
xwq7 q7 0 cparasitic c=3f
xwq8 q8 0 cparasitic c=3f
xwq9 q9 0 cparasitic c=3f
xwo  ovf 0 cparasitic c=3f
xwd  done 0 cparasitic c=3f

* count as a voltage, a probe that draws no current from the pins
bcount count 0 v = u(v(q0)-vdd/2) + 2*u(v(q1)-vdd/2) + 4*u(v(q2)-vdd/2) + 8*u(v(q3)-vdd/2)
+ + 16*u(v(q4)-vdd/2) + 32*u(v(q5)-vdd/2) + 64*u(v(q6)-vdd/2) + 128*u(v(q7)-vdd/2)
+ + 256*u(v(q8)-vdd/2) + 512*u(v(q9)-vdd/2)

* ---------------------------------------------------------------- stop and start legs
* Each setting's source fall in its second period and the stop flop's clock
* (smk) rising after it
.meas tran f0 when v(clk_c)='vdd/2' fall=1 td={3*tper+1.25n-0.1n}
.meas tran k0 when v(xdut.xfront.smk)='vdd/2' rise=1 td={3*tper+1.25n-0.1n}
.meas tran f1 when v(mst)='vdd/2' fall=1 td={5*tper+1.25n-0.1n}
.meas tran k1 when v(xdut.xfront.smk)='vdd/2' rise=1 td={5*tper+1.25n-0.1n}
.meas tran f2 when v(lead)='vdd/2' fall=1 td={7*tper+0.625n-0.1n}
.meas tran k2 when v(xdut.xfront.smk)='vdd/2' rise=1 td={7*tper+0.625n-0.1n}
.meas tran f3 when v(clk_t)='vdd/2' fall=1 td={9*tper-0.1n}
.meas tran k3 when v(xdut.xfront.smk)='vdd/2' rise=1 td={9*tper-0.1n}
.meas tran f4 when v(clk_c)='vdd/2' fall=1 td={11*tper+1.25n-0.1n}
.meas tran k4 when v(xdut.xfront.smk)='vdd/2' rise=1 td={11*tper+1.25n-0.1n}
.meas tran f5 when v(mst)='vdd/2' fall=1 td={13*tper+1.25n-0.1n}
.meas tran k5 when v(xdut.xfront.smk)='vdd/2' rise=1 td={13*tper+1.25n-0.1n}
.meas tran f6 when v(lead)='vdd/2' fall=1 td={15*tper+0.625n-0.1n}
.meas tran k6 when v(xdut.xfront.smk)='vdd/2' rise=1 td={15*tper+0.625n-0.1n}
.meas tran f7 when v(clk_t)='vdd/2' fall=1 td={17*tper-0.1n}
.meas tran k7 when v(xdut.xfront.smk)='vdd/2' rise=1 td={17*tper-0.1n}
.meas tran stop_full_c param='k0-f0'
.meas tran stop_full_m param='k1-f1'
.meas tran stop_full_l param='k2-f2'
.meas tran stop_full_t param='k3-f3'
.meas tran stop_win_c  param='k4-f4'
.meas tran stop_win_m  param='k5-f5'
.meas tran stop_win_l  param='k6-f6'
.meas tran stop_win_t  param='k7-f7'
.meas tran skew_full param='max(max(stop_full_c,stop_full_m),max(stop_full_l,stop_full_t))-min(min(stop_full_c,stop_full_m),min(stop_full_l,stop_full_t))'
.meas tran skew_win  param='max(max(stop_win_c,stop_win_m),max(stop_win_l,stop_win_t))-min(min(stop_win_c,stop_win_m),min(stop_win_l,stop_win_t))'
.meas tran skew_win_cm param='abs(stop_win_c-stop_win_m)'
.meas tran d_c param='stop_win_c-stop_full_c'
.meas tran d_m param='stop_win_m-stop_full_m'
.meas tran d_l param='stop_win_l-stop_full_l'
.meas tran d_t param='stop_win_t-stop_full_t'

* start leg, clk_t in full conversions and clk_c in window conversions
.meas tran g0 when v(clk_t)='vdd/2' fall=1 td={3*tper-0.1n}
.meas tran h0 when v(xdut.xfront.dmk)='vdd/2' rise=1 td={3*tper-0.1n}
.meas tran g1 when v(clk_c)='vdd/2' fall=1 td={11*tper+1.15n}
.meas tran h1 when v(xdut.xfront.dmk)='vdd/2' rise=1 td={11*tper+1.15n}
.meas tran start_full param='h0-g0'
.meas tran start_win  param='h1-g1'

* ---------------------------------------------------------------- conversions
* a: window reference, b: window master, c to e: full conversions of lead
.meas tran ts_a when v(clk_c)='vdd/2' fall=1 td={start_a-0.3n}
.meas tran tp_a when v(clk_c)='vdd/2' fall=1 td={start_a-0.3n}
.meas tran ts_b when v(clk_c)='vdd/2' fall=1 td={start_b-0.3n}
.meas tran tp_b when v(mst)='vdd/2' fall=1 td={start_b-early-0.3n}
.meas tran ts_c when v(clk_t)='vdd/2' fall=1 td={start_c-0.3n}
.meas tran tp_c when v(lead)='vdd/2' fall=1 td={start_c-0.3n}
.meas tran ts_d when v(clk_t)='vdd/2' fall=1 td={start_d-0.3n}
.meas tran tp_d when v(lead)='vdd/2' fall=1 td={start_d-0.3n}
.meas tran ts_e when v(clk_t)='vdd/2' fall=1 td={start_e-0.3n}
.meas tran tp_e when v(lead)='vdd/2' fall=1 td={start_e-0.3n}
.meas tran interval_a param='tp_a-ts_a'
.meas tran interval_b param='tp_b-ts_b'
.meas tran interval_c param='tp_c-ts_c'
.meas tran interval_d param='tp_d-ts_d'
.meas tran interval_e param='tp_e-ts_e'

* ring enables, as the rings see the interval
.meas tran gs_a when v(xdut.go_slow)='vdd/2' rise=1 td={arm_a}
.meas tran gf_a when v(xdut.go_fast)='vdd/2' rise=1 td={arm_a}
.meas tran gs_b when v(xdut.go_slow)='vdd/2' rise=1 td={arm_b}
.meas tran gf_b when v(xdut.go_fast)='vdd/2' rise=1 td={arm_b}
.meas tran gs_c when v(xdut.go_slow)='vdd/2' rise=1 td={arm_c}
.meas tran gf_c when v(xdut.go_fast)='vdd/2' rise=1 td={arm_c}
.meas tran gs_d when v(xdut.go_slow)='vdd/2' rise=1 td={arm_d}
.meas tran gf_d when v(xdut.go_fast)='vdd/2' rise=1 td={arm_d}
.meas tran gs_e when v(xdut.go_slow)='vdd/2' rise=1 td={arm_e}
.meas tran gf_e when v(xdut.go_fast)='vdd/2' rise=1 td={arm_e}
.meas tran ring_a param='gf_a-gs_a'
.meas tran ring_b param='gf_b-gs_b'
.meas tran ring_c param='gf_c-gs_c'
.meas tran ring_d param='gf_d-gs_d'
.meas tran ring_e param='gf_e-gs_e'

* The window start flop samples armq on the clk_c fall that comes with the
* clk_d rise retiming arm, so armq must settle before that fall reaches dmk.
.meas tran armq_a when v(xdut.xfront.armq)='vdd/2' rise=1 td={arm_a}
.meas tran dmk_a when v(xdut.xfront.dmk)='vdd/2' rise=1 td={start_a-0.3n}
.meas tran race_a param='dmk_a-armq_a'

* count, overflow, conversion time and readiness
.meas tran n_a find v(count) at={end_a-0.2n}
.meas tran n_b find v(count) at={end_b-0.2n}
.meas tran n_c find v(count) at={end_c-0.2n}
.meas tran n_d find v(count) at={end_d-0.2n}
.meas tran n_e find v(count) at={end_e-0.2n}
.meas tran ovf_a find v(ovf) at={end_a-0.2n}
.meas tran ovf_b find v(ovf) at={end_b-0.2n}
.meas tran ovf_c find v(ovf) at={end_c-0.2n}
.meas tran ovf_d find v(ovf) at={end_d-0.2n}
.meas tran ovf_e find v(ovf) at={end_e-0.2n}
.meas tran dn_a when v(done)='vdd/2' rise=1 td={start_a}
.meas tran dn_b when v(done)='vdd/2' rise=1 td={start_b}
.meas tran dn_c when v(done)='vdd/2' rise=1 td={start_c}
.meas tran dn_d when v(done)='vdd/2' rise=1 td={start_d}
.meas tran dn_e when v(done)='vdd/2' rise=1 td={start_e}
.meas tran conv_a param='dn_a-ts_a'
.meas tran conv_b param='dn_b-ts_b'
.meas tran conv_c param='dn_c-ts_c'
.meas tran conv_d param='dn_d-ts_d'
.meas tran conv_e param='dn_e-ts_e'
.meas tran rd_a when v(done)='vdd/2' fall=1 td={end_a}
.meas tran rd_b when v(done)='vdd/2' fall=1 td={end_b}
.meas tran rd_c when v(done)='vdd/2' fall=1 td={end_c}
.meas tran rd_d when v(done)='vdd/2' fall=1 td={end_d}
.meas tran rd_e when v(done)='vdd/2' fall=1 td={end_e}
.meas tran ready_a param='rd_a-end_a'
.meas tran ready_b param='rd_b-end_b'
.meas tran ready_c param='rd_c-end_c'
.meas tran ready_d param='rd_d-end_d'
.meas tran ready_e param='rd_e-end_e'
.meas tran done_e_late find v(done) at={end_e+7.5n}

* ---------------------------------------------------------------- run
.option method=trap
.tran 1p {tstop} 0 {tmax}

.end
