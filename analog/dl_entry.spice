* ------------------------------------------------------------------------
* dl_entry.spice   entry stage of a delay segment
* ------------------------------------------------------------------------

* The input stage on its own, so that a parked copy loads the second replica and clk_c
* exactly as a segment loads lead and slv. A parked copy has every sel low.
.subckt dl_entry in inb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 e0 e1 e2 e3 e4 e5 e6 e7 vddf vdd vss

* input pin
xinb    inb   in    vdd  vss  sg13g2_inv_1

* entries
xpe7a   e7    in    vddf  vddf sg13_lv_pmos w=1.7u  l=0.13u  ng=1 ad=5.78e-13 as=5.78e-13 pd=4.08e-06 ps=4.08e-06   $ entry, in-pin devices held to the first cut's gate area
xpe7b   e7    sel7  vddf  vddf sg13_lv_pmos w=0.6u  l=0.13u  ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06   $ only holds an idle entry high
xne7a   e7    in    ne7   vss  sg13_lv_nmos w=1.25u  l=0.13u  ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06   $ select input at the bottom
xne7b   ne7   sel7  vss   vss  sg13_lv_nmos w=2.3u  l=0.13u  ng=1 ad=7.82e-13 as=7.82e-13 pd=5.28e-06 ps=5.28e-06   $ sel's load held to the first cut's, its nor4 rises slowly
xpe6a   e6    in    vddf  vddf sg13_lv_pmos w=1.7u  l=0.13u  ng=1 ad=5.78e-13 as=5.78e-13 pd=4.08e-06 ps=4.08e-06
xpe6b   e6    sel6  vddf  vddf sg13_lv_pmos w=0.6u  l=0.13u  ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xne6a   e6    in    ne6   vss  sg13_lv_nmos w=1.25u  l=0.13u  ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06
xne6b   ne6   sel6  vss   vss  sg13_lv_nmos w=2.3u  l=0.13u  ng=1 ad=7.82e-13 as=7.82e-13 pd=5.28e-06 ps=5.28e-06
xpe5a   e5    in    vddf  vddf sg13_lv_pmos w=1.7u  l=0.13u  ng=1 ad=5.78e-13 as=5.78e-13 pd=4.08e-06 ps=4.08e-06
xpe5b   e5    sel5  vddf  vddf sg13_lv_pmos w=0.6u  l=0.13u  ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xne5a   e5    in    ne5   vss  sg13_lv_nmos w=1.25u  l=0.13u  ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06
xne5b   ne5   sel5  vss   vss  sg13_lv_nmos w=2.3u  l=0.13u  ng=1 ad=7.82e-13 as=7.82e-13 pd=5.28e-06 ps=5.28e-06
xpe4a   e4    in    vddf  vddf sg13_lv_pmos w=1.7u  l=0.13u  ng=1 ad=5.78e-13 as=5.78e-13 pd=4.08e-06 ps=4.08e-06
xpe4b   e4    sel4  vddf  vddf sg13_lv_pmos w=0.6u  l=0.13u  ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xne4a   e4    in    ne4   vss  sg13_lv_nmos w=1.25u  l=0.13u  ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06
xne4b   ne4   sel4  vss   vss  sg13_lv_nmos w=2.3u  l=0.13u  ng=1 ad=7.82e-13 as=7.82e-13 pd=5.28e-06 ps=5.28e-06
xpe3a   e3    in    vddf  vddf sg13_lv_pmos w=1.7u  l=0.13u  ng=1 ad=5.78e-13 as=5.78e-13 pd=4.08e-06 ps=4.08e-06
xpe3b   e3    sel3  vddf  vddf sg13_lv_pmos w=0.6u  l=0.13u  ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xne3a   e3    in    ne3   vss  sg13_lv_nmos w=1.25u  l=0.13u  ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06
xne3b   ne3   sel3  vss   vss  sg13_lv_nmos w=2.3u  l=0.13u  ng=1 ad=7.82e-13 as=7.82e-13 pd=5.28e-06 ps=5.28e-06
xpe2a   e2    in    vddf  vddf sg13_lv_pmos w=1.7u  l=0.13u  ng=1 ad=5.78e-13 as=5.78e-13 pd=4.08e-06 ps=4.08e-06
xpe2b   e2    sel2  vddf  vddf sg13_lv_pmos w=0.6u  l=0.13u  ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xne2a   e2    in    ne2   vss  sg13_lv_nmos w=1.25u  l=0.13u  ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06
xne2b   ne2   sel2  vss   vss  sg13_lv_nmos w=2.3u  l=0.13u  ng=1 ad=7.82e-13 as=7.82e-13 pd=5.28e-06 ps=5.28e-06
xpe1a   e1    in    vddf  vddf sg13_lv_pmos w=1.7u  l=0.13u  ng=1 ad=5.78e-13 as=5.78e-13 pd=4.08e-06 ps=4.08e-06
xpe1b   e1    sel1  vddf  vddf sg13_lv_pmos w=0.6u  l=0.13u  ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xne1a   e1    in    ne1   vss  sg13_lv_nmos w=1.25u  l=0.13u  ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06
xne1b   ne1   sel1  vss   vss  sg13_lv_nmos w=2.3u  l=0.13u  ng=1 ad=7.82e-13 as=7.82e-13 pd=5.28e-06 ps=5.28e-06
xpe0a   e0    in    vddf  vddf sg13_lv_pmos w=3.2u  l=0.13u  ng=1 ad=1.088e-12 as=1.088e-12 pd=7.08e-06 ps=7.08e-06   $ entry, 2x for the minimum delay
xpe0b   e0    sel0  vddf  vddf sg13_lv_pmos w=0.6u  l=0.13u  ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xne0a   e0    in    ne0   vss  sg13_lv_nmos w=1.6u   l=0.13u  ng=1 ad=5.44e-13 as=5.44e-13 pd=3.88e-06 ps=3.88e-06
xne0b   ne0   sel0  vss   vss  sg13_lv_nmos w=3.3u   l=0.13u  ng=1 ad=1.122e-12 as=1.122e-12 pd=7.28e-06 ps=7.28e-06

.ends dl_entry
