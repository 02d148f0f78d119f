* Divider chain, moduli 16 to 31 (modulus = 16 + p)

* Safe window for p: from the rising edge of out until 12 input cycles after it.
* Every cell has taken its bit of the word about one input cycle before out
* rises, and the last cell starts to take p3 for the next word about 10 input
* cycles before the following rising edge (slow corner, 2.95 GHz), which at
* modulus 23 leaves 12 input cycles. A word that settles inside the window sets
* the next output cycle, the one that starts at the following rising edge of out.
* The two CML cells close the first cell's modulus loop without leaving CML,
* and the converter sits in the second cell's loop, which has twice the time.

.subckt divider vdd vss ib inp inn p0 p1 p2 p3 out

* 2/3 chain
X1 vdd vss ib inp inn mod1 p0 q1p q1n mod0 div23_cml
X2 vdd vss ib q1p q1n mod2 p1 q2p q2n mod1 div23_cml_second
Xconv vdd vss ib q2p q2n clk3 cml2cmos
X3 vdd vss clk3 mod3 p2 clk4 mod2 div23_cmos
X4 vdd vss clk4 vdd p3 last mod3 div23_cmos

* retiming
* The flip-flop samples the third cell's modout on the falling edge of clk3,
* the edge on which that modout itself changes. The buffer delays the data by
* about 100 ps to hold it past the sampling edge.
Xhold mod2 vss vss vdd vdd mod2d sky130_fd_sc_hd__buf_1
Xretime clk3 mod2d vdd vss vss vdd vdd sync sky130_fd_sc_hd__dfrtn_1
Xout sync vss vss vdd vdd out sky130_fd_sc_hd__buf_2

* wiring
Cwmod0 mod0 vss 2f  $ wire estimate, first cell modout left open
Cwlast last vss 2f  $ wire estimate, last cell output left open
Cwclk3 clk3 vss 6f  $ wire estimate, converter to third cell and flip-flop
Cwsync sync vss 2f  $ wire estimate
Cwout  out  vss 10f  $ wire estimate, run to the PFD

.ends divider
