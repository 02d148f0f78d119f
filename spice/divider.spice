* Divider chain, moduli 16 to 31 (modulus = 16 + p)

* Safe window for p: from the rising edge of out until 20 input cycles, less the
* divider delay, after it. At 2.625 GHz and moduli of 23 and up that is 0 to
* 6.5 ns, and the modulator's update at 0.5 ns sits well inside it. The first
* cell closes its sample of p0 about 0.4 ns before out rises, and the last cell
* takes p3 three input cycles before the falling edge of clk2 that starts the
* next cycle. A word that settles inside the window sets the next output cycle,
* the one that starts at the following rising edge of out.

.subckt divider vdd vss ib inp inn p0 p1 p2 p3 out

* 2/3 chain
X1 vdd vss ib inp inn mod1 p0 q1p q1n mod0 div23_cml
Xconv vdd vss ib q1p q1n clk2 cml2cmos
X2 vdd vss clk2 mod2 p1 clk3 mod1 div23_cmos
X3 vdd vss clk3 mod3 p2 clk4 mod2 div23_cmos
X4 vdd vss clk4 vdd p3 last mod3 div23_cmos

* retiming
* The flip-flop samples the second cell's modout on the falling edge of clk2,
* the edge on which that modout itself changes. The buffer delays the data by
* about 100 ps to hold it past the sampling edge.
Xhold mod1 vss vss vdd vdd mod1d sky130_fd_sc_hd__buf_1
Xretime clk2 mod1d vdd vss vss vdd vdd sync sky130_fd_sc_hd__dfrtn_1
Xout sync vss vss vdd vdd out sky130_fd_sc_hd__buf_2

* wiring
Cwmod0 mod0 vss 2f  $ wire estimate, first cell modout left open
Cwlast last vss 2f  $ wire estimate, last cell output left open
Cwclk2 clk2 vss 6f  $ wire estimate, converter to second cell and flip-flop
Cwsync sync vss 2f  $ wire estimate
Cwout  out  vss 10f  $ wire estimate, run to the PFD

.ends divider
