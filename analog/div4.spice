* ------------------------------------------------------------------------
* div4.spice   Johnson counter dividing the clock by four
* ------------------------------------------------------------------------
.subckt div4 clk clk_q vdd vss

* Every one of the four states lies on the count cycle, so the counter needs no reset.
xf1  q1 q1n clk q2n vdd vdd vss sg13g2_dfrbp_1
xf2  q2 q2n clk q1  vdd vdd vss sg13g2_dfrbp_1

xbuf clk_q q1 vdd vss sg13g2_buf_2

.ends div4
