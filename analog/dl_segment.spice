* ------------------------------------------------------------------------
* dl_segment.spice   eight-cell NAND delay segment with fine stage
* ------------------------------------------------------------------------

.subckt dl_segment in out c0 c1 c2 f0 f1 f2 f3 we rst_n hold vdd vss

* ---------------------------------------------------------------- supply filter
* The line and the fine stage run on vddf. The code registers, decoder and clock gates
* stay on vdd, so their switching does not move the line's supply.
xrf     vdd   vddf  vss  rppd w=2u l=2.9u                   $ 400 ohm, 13 MHz with the 30 pF
xcf0    vss   vddf  vss  vss  sg13_lv_nmos w=80u l=5u ng=2  ad=8.0e-12 as=8.0e-12 pd=1.6e-4 ps=1.6e-4   $ 5 pF each, two 40 um fingers gated at both ends
xcf1    vss   vddf  vss  vss  sg13_lv_nmos w=80u l=5u ng=2  ad=8.0e-12 as=8.0e-12 pd=1.6e-4 ps=1.6e-4
xcf2    vss   vddf  vss  vss  sg13_lv_nmos w=80u l=5u ng=2  ad=8.0e-12 as=8.0e-12 pd=1.6e-4 ps=1.6e-4
xcf3    vss   vddf  vss  vss  sg13_lv_nmos w=80u l=5u ng=2  ad=8.0e-12 as=8.0e-12 pd=1.6e-4 ps=1.6e-4
xcf4    vss   vddf  vss  vss  sg13_lv_nmos w=80u l=5u ng=2  ad=8.0e-12 as=8.0e-12 pd=1.6e-4 ps=1.6e-4
xcf5    vss   vddf  vss  vss  sg13_lv_nmos w=80u l=5u ng=2  ad=8.0e-12 as=8.0e-12 pd=1.6e-4 ps=1.6e-4

* ---------------------------------------------------------------- coarse register
* Master-slave flip-flops, clocked by the input falling edge, when every entry NAND is
* idle. The master shuts two to three gates after the edge, so the bus may move once the
* edge has passed. Bits are stored binary and decoded below.
* clock gate, we latched while the input is high
xcgip   inbb   inb    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xcgin   inbb   inb    vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xcgln   we     inbb   cgen   vss  sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06   $ latch is open while the input is high, wide so we settles before it shuts
xcglp   we     inb    cgen   vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xcgep   cgenb  cgen   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xcgen   cgenb  cgen   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xcgkp   cgen   cgenb  vdd    vdd  sg13_lv_pmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07   $ weak keeper, we overrides it
xcgkn   cgen   cgenb  vss    vss  sg13_lv_nmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xcggp1  cclkb  inb    vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06   $ rst_n holds the clock low in reset
xcggp2  cclkb  cgen   vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xcggp3  cclkb  rst_n  vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xcggn1  cclkb  inb    cgg1   vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06   $ wide, so the clock pair is skewed by one fast gate
xcggn2  cgg1   cgen   cgg2   vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xcggn3  cgg2   rst_n  vss    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xcgcp   cclk   cclkb  vdd    vdd  sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.020e-12 as=1.020e-12 pd=6.680e-06 ps=6.680e-06   $ drives nine pass gates and the drawn clock wire
xcgcn   cclk   cclkb  vss    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
* bit 0
xc0mn   c0     cclkb  cm0    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06   $ master open while cclk is low
xc0mp   c0     cclk   cm0    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc0ap   cmb0   cm0    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xc0an   cmb0   cm0    vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc0bp   cm0x   cmb0   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06   $ full-strength feedback, so a late change resolves fast
xc0bn   cm0x   cmb0   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc0fn   cm0x   cclk   cm0    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06   $ feedback shut while the master is open
xc0fp   cm0x   cclkb  cm0    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc0sn   cmb0   cclk   cs0    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06   $ slave open while cclk is high
xc0sp   cmb0   cclkb  cs0    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc0op   q0     cs0    vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06   $ drives four decoder inputs over the drawn wire
xc0on   q0     cs0    vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06
xc0kp   cs0    q0     vdd    vdd  sg13_lv_pmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07   $ weak keeper, 2 um long: at 0.5 um it held the node near mid-rail
xc0kn   cs0    q0     vss    vss  sg13_lv_nmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xc0rs   cs0    rst_n  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06   $ reset to coarse 0, beats the keeper
xc0np   qn0    q0     vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06   $ qn from q, so the storage node carries no decoder load
xc0nn   qn0    q0     vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06
* bit 1
xc1mn   c1     cclkb  cm1    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc1mp   c1     cclk   cm1    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc1ap   cmb1   cm1    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xc1an   cmb1   cm1    vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc1bp   cm1x   cmb1   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xc1bn   cm1x   cmb1   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc1fn   cm1x   cclk   cm1    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc1fp   cm1x   cclkb  cm1    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc1sn   cmb1   cclk   cs1    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc1sp   cmb1   cclkb  cs1    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc1op   q1     cs1    vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06
xc1on   q1     cs1    vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06
xc1kp   cs1    q1     vdd    vdd  sg13_lv_pmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xc1kn   cs1    q1     vss    vss  sg13_lv_nmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xc1rs   cs1    rst_n  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc1np   qn1    q1     vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06
xc1nn   qn1    q1     vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06
* bit 2
xc2mn   c2     cclkb  cm2    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc2mp   c2     cclk   cm2    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc2ap   cmb2   cm2    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xc2an   cmb2   cm2    vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc2bp   cm2x   cmb2   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xc2bn   cm2x   cmb2   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc2fn   cm2x   cclk   cm2    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc2fp   cm2x   cclkb  cm2    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc2sn   cmb2   cclk   cs2    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc2sp   cmb2   cclkb  cs2    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc2op   q2     cs2    vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06
xc2on   q2     cs2    vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06
xc2kp   cs2    q2     vdd    vdd  sg13_lv_pmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xc2kn   cs2    q2     vss    vss  sg13_lv_nmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xc2rs   cs2    rst_n  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xc2np   qn2    q2     vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06
xc2nn   qn2    q2     vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06

* ---------------------------------------------------------------- entry decoder
* Decoding after the register keeps every stored word one-hot. hold high deselects every
* entry, which parks each e_k high and leaves the line and out static. The gate sits in the
* decoder rather than the line because sel is a static level, so the delay path is untouched.
xd0     sel0  q2    q1    q0    hold  vdd  vss  sg13g2_nor4_1   $ nor4, sel still settles at vdd, only its rise is slower
xd1     sel1  q2    q1    qn0   hold  vdd  vss  sg13g2_nor4_1
xd2     sel2  q2    qn1   q0    hold  vdd  vss  sg13g2_nor4_1
xd3     sel3  q2    qn1   qn0   hold  vdd  vss  sg13g2_nor4_1
xd4     sel4  qn2   q1    q0    hold  vdd  vss  sg13g2_nor4_1
xd5     sel5  qn2   q1    qn0   hold  vdd  vss  sg13g2_nor4_1
xd6     sel6  qn2   qn1   q0    hold  vdd  vss  sg13g2_nor4_1
xd7     sel7  qn2   qn1   qn0   hold  vdd  vss  sg13g2_nor4_1

* ---------------------------------------------------------------- line
* Cell k enters at e_k, returns through r_k and t_k. The t NANDs have one input tied high
* so the return path sees the same gate as the r NANDs. r_k and t_k must stay identical,
* because a cell passes one edge as r falling and t rising and the other edge the other way
* round, so any difference between them skews the two CLK90 edges by the coarse code.
* The chain's switching devices are 2.3 times the first cut's gate area and its static
* stack devices twice, and the output stage with its fine capacitors 1.7 times, since the
* segment's mismatch spread falls as the root of the gate area. The entry devices on in are not, so
* the input capacitance seen by clk_rx and path_rep grows by about 8 %.
xentry  in    inb   sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  e0  e1  e2  e3  e4  e5  e6  e7  vddf  vdd  vss  dl_entry
* cell 7
xpr7a   r7    vddf  vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06   $ Lmin, twice Lmin would double the step
xpr7b   r7    e7    vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnr7a   r7    vddf  nr7   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06   $ chain input next to the output
xnr7b   nr7   e7    vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
xpt7a   t7    r7    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpt7b   t7    vddf  vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnt7a   t7    r7    nt7   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06   $ tied input at the bottom
xnt7b   nt7   vddf  vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
* cell 6
xpr6a   r6    t7    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpr6b   r6    e6    vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnr6a   r6    t7    nr6   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnr6b   nr6   e6    vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
xpt6a   t6    r6    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpt6b   t6    vddf  vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnt6a   t6    r6    nt6   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnt6b   nt6   vddf  vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
* cell 5
xpr5a   r5    t6    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpr5b   r5    e5    vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnr5a   r5    t6    nr5   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnr5b   nr5   e5    vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
xpt5a   t5    r5    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpt5b   t5    vddf  vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnt5a   t5    r5    nt5   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnt5b   nt5   vddf  vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
* cell 4
xpr4a   r4    t5    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpr4b   r4    e4    vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnr4a   r4    t5    nr4   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnr4b   nr4   e4    vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
xpt4a   t4    r4    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpt4b   t4    vddf  vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnt4a   t4    r4    nt4   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnt4b   nt4   vddf  vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
* cell 3
xpr3a   r3    t4    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpr3b   r3    e3    vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnr3a   r3    t4    nr3   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnr3b   nr3   e3    vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
xpt3a   t3    r3    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpt3b   t3    vddf  vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnt3a   t3    r3    nt3   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnt3b   nt3   vddf  vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
* cell 2
xpr2a   r2    t3    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpr2b   r2    e2    vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnr2a   r2    t3    nr2   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnr2b   nr2   e2    vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
xpt2a   t2    r2    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpt2b   t2    vddf  vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnt2a   t2    r2    nt2   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnt2b   nt2   vddf  vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
* cell 1
xpr1a   r1    t2    vddf  vddf sg13_lv_pmos w=1.93u  l=0.13u  ng=1 ad=6.569e-13 as=6.569e-13 pd=4.544e-06 ps=4.544e-06
xpr1b   r1    e1    vddf  vddf sg13_lv_pmos w=1.43u  l=0.13u  ng=1 ad=4.862e-13 as=4.862e-13 pd=3.54e-06 ps=3.54e-06
xnr1a   r1    t2    nr1   vss  sg13_lv_nmos w=2.53u   l=0.13u  ng=1 ad=8.602e-13 as=8.602e-13 pd=5.74e-06 ps=5.74e-06
xnr1b   nr1   e1    vss   vss  sg13_lv_nmos w=2.2u   l=0.13u  ng=1 ad=7.48e-13 as=7.48e-13 pd=5.08e-06 ps=5.08e-06
xpt1a   t1    r1    vddf  vddf sg13_lv_pmos w=2.28u  l=0.13u  ng=1 ad=7.752e-13 as=7.752e-13 pd=5.24e-06 ps=5.24e-06   $ drives the output stage
xpt1b   t1    vddf  vddf  vddf sg13_lv_pmos w=2.28u  l=0.13u  ng=1 ad=7.752e-13 as=7.752e-13 pd=5.24e-06 ps=5.24e-06
xnt1a   t1    r1    nt1   vss  sg13_lv_nmos w=3u  l=0.13u  ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06
xnt1b   nt1   vddf  vss   vss  sg13_lv_nmos w=3u  l=0.13u  ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06
* cell 0
xpr0a   out   t1    vddf  vddf sg13_lv_pmos w=5u  l=0.13u  ng=1 ad=1.7e-12 as=1.7e-12 pd=1.068e-05 ps=1.068e-05   $ pull-up against the stacked pull-down, same fine LSB on both edges
xpr0b   out   e0    vddf  vddf sg13_lv_pmos w=5u  l=0.13u  ng=1 ad=1.7e-12 as=1.7e-12 pd=1.068e-05 ps=1.068e-05
xnr0a   out   t1    nr0   vss  sg13_lv_nmos w=3.74u   l=0.13u  ng=1 ad=1.272e-12 as=1.272e-12 pd=8.16e-06 ps=8.16e-06   $ drives the fine stage
xnr0b   nr0   e0    vss   vss  sg13_lv_nmos w=3.74u   l=0.13u  ng=1 ad=1.272e-12 as=1.272e-12 pd=8.16e-06 ps=8.16e-06

* ---------------------------------------------------------------- fine register
* The same flip-flops, clocked by the output falling edge, when the fine node is static
xoutb   outb  out   vdd  vss  sg13g2_inv_1
* clock gate, we latched while the output is high
xfgip   outbb  outb   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xfgin   outbb  outb   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xfgln   we     outbb  fgen   vss  sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xfglp   we     outb   fgen   vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xfgep   fgenb  fgen   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xfgen   fgenb  fgen   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xfgkp   fgen   fgenb  vdd    vdd  sg13_lv_pmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xfgkn   fgen   fgenb  vss    vss  sg13_lv_nmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xfggp1  fclkb  outb   vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xfggp2  fclkb  fgen   vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xfggp3  fclkb  rst_n  vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xfggn1  fclkb  outb   fgg1   vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xfggn2  fgg1   fgen   fgg2   vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xfggn3  fgg2   rst_n  vss    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xfgcp   fclk   fclkb  vdd    vdd  sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.020e-12 as=1.020e-12 pd=6.680e-06 ps=6.680e-06   $ drives twelve pass gates and the drawn clock wire
xfgcn   fclk   fclkb  vss    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
* bit 0
xf0mn   f0     fclkb  fm0    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf0mp   f0     fclk   fm0    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf0ap   fmb0   fm0    vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xf0an   fmb0   fm0    vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf0bp   fm0x   fmb0   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xf0bn   fm0x   fmb0   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf0fn   fm0x   fclk   fm0    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf0fp   fm0x   fclkb  fm0    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf0sn   fmb0   fclk   gn0    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06   $ slave open while fclk is high, wide enough to turn the output driver
xf0sp   fmb0   fclkb  gn0    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf0op   g0     gn0    vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06   $ drives up to eight switches over the drawn wire to the fine stage
xf0on   g0     gn0    vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06
xf0kp   gn0    g0     vdd    vdd  sg13_lv_pmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xf0kn   gn0    g0     vss    vss  sg13_lv_nmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xf0rs   gn0    rst_n  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06   $ reset to fine 0
* bit 1
xf1mn   f1     fclkb  fm1    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf1mp   f1     fclk   fm1    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf1ap   fmb1   fm1    vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xf1an   fmb1   fm1    vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf1bp   fm1x   fmb1   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xf1bn   fm1x   fmb1   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf1fn   fm1x   fclk   fm1    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf1fp   fm1x   fclkb  fm1    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf1sn   fmb1   fclk   gn1    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf1sp   fmb1   fclkb  gn1    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf1op   g1     gn1    vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06
xf1on   g1     gn1    vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06
xf1kp   gn1    g1     vdd    vdd  sg13_lv_pmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xf1kn   gn1    g1     vss    vss  sg13_lv_nmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xf1rs   gn1    rst_n  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
* bit 2
xf2mn   f2     fclkb  fm2    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf2mp   f2     fclk   fm2    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf2ap   fmb2   fm2    vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xf2an   fmb2   fm2    vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf2bp   fm2x   fmb2   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xf2bn   fm2x   fmb2   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf2fn   fm2x   fclk   fm2    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf2fp   fm2x   fclkb  fm2    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf2sn   fmb2   fclk   gn2    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf2sp   fmb2   fclkb  gn2    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf2op   g2     gn2    vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06
xf2on   g2     gn2    vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06
xf2kp   gn2    g2     vdd    vdd  sg13_lv_pmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xf2kn   gn2    g2     vss    vss  sg13_lv_nmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xf2rs   gn2    rst_n  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
* bit 3
xf3mn   f3     fclkb  fm3    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf3mp   f3     fclk   fm3    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf3ap   fmb3   fm3    vdd    vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=3.060e-13 as=3.060e-13 pd=2.480e-06 ps=2.480e-06
xf3an   fmb3   fm3    vss    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf3bp   fm3x   fmb3   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.530e-13 as=1.530e-13 pd=1.580e-06 ps=1.580e-06
xf3bn   fm3x   fmb3   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf3fn   fm3x   fclk   fm3    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf3fp   fm3x   fclkb  fm3    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06
xf3sn   fmb3   fclk   gn3    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf3sp   fmb3   fclkb  gn3    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=2.040e-13 as=2.040e-13 pd=1.880e-06 ps=1.880e-06
xf3op   g3     gn3    vdd    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=6.120e-13 as=6.120e-13 pd=4.280e-06 ps=4.280e-06
xf3on   g3     gn3    vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=4.080e-13 as=4.080e-13 pd=3.080e-06 ps=3.080e-06
xf3kp   gn3    g3     vdd    vdd  sg13_lv_pmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xf3kn   gn3    g3     vss    vss  sg13_lv_nmos w=0.15u l=2.00u ng=1 ad=5.100e-14 as=5.100e-14 pd=9.800e-07 ps=9.800e-07
xf3rs   gn3    rst_n  vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.020e-13 as=1.020e-13 pd=1.280e-06 ps=1.280e-06

* ---------------------------------------------------------------- fine stage
* Unit: a MIM capacitor on out whose bottom plate is grounded by a switch. Bit i repeats
* the unit 2^i times. The switch sits on the ground side, so it sees full gate drive
* and adds no junction to out. An nmos capacitor was used first, but it is off below its
* threshold, so it delayed the rising output by 0.43 of the falling output's LSB.
* bit 0
xk0     out    k0   cap_cmim w=3.19u l=3.19u   $ unit capacitor
xs0     k0    g0    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06   $ switch, its resistance barely moves the span
* bit 1
xk1     out    k1   cap_cmim w=3.19u l=3.19u
xs1     k1    g1    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk2     out    k2   cap_cmim w=3.19u l=3.19u
xs2     k2    g1    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
* bit 2
xk3     out    k3   cap_cmim w=3.19u l=3.19u
xs3     k3    g2    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk4     out    k4   cap_cmim w=3.19u l=3.19u
xs4     k4    g2    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk5     out    k5   cap_cmim w=3.19u l=3.19u
xs5     k5    g2    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk6     out    k6   cap_cmim w=3.19u l=3.19u
xs6     k6    g2    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
* bit 3
xk7     out    k7   cap_cmim w=3.19u l=3.19u
xs7     k7    g3    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk8     out    k8   cap_cmim w=3.19u l=3.19u
xs8     k8    g3    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk9     out    k9   cap_cmim w=3.19u l=3.19u
xs9     k9    g3    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk10    out   k10   cap_cmim w=3.19u l=3.19u
xs10    k10   g3    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk11    out   k11   cap_cmim w=3.19u l=3.19u
xs11    k11   g3    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk12    out   k12   cap_cmim w=3.19u l=3.19u
xs12    k12   g3    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk13    out   k13   cap_cmim w=3.19u l=3.19u
xs13    k13   g3    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
xk14    out   k14   cap_cmim w=3.19u l=3.19u
xs14    k14   g3    vss   vss  sg13_lv_nmos w=0.71u  l=0.13u  ng=1 ad=2.414e-13 as=2.414e-13 pd=2.1e-06 ps=2.1e-06
.ends dl_segment
