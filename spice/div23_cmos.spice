* Static CMOS 2/3 cell

.subckt div23_cmos vdd vss clk modin p out modout

* Each latch is a clocked gate into a storage node with a weak clocked keeper.
* L1 and L3 are transparent while clk is low, L2 and L4 while clk is high.
* Storage nodes: s1 = q2 or q4 (the next q2 inverted), s2 = q2, s3 = not modout, s4 = not q4.

* local clock
XMk1 clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one inverter of skew against clk
XMk2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice n for mobility

* L1, s1 = nand(q2b, s4)
XM1a s1  q2b  x1a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three-high stack, wider than a plain inverter
XM1b x1a s4   x1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1a
XM1c x1b clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1a
XM1d s1  q2b  y1  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two-high with the clock device
XM1e s1  s4   y1  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1d
XM1f y1  clk  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ carries both pull-ups
XM1g k1  s1   vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper sense, minimum
XM1h k1  s1   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper sense, minimum
XM1i s1  k1   z1a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, weak against the gate
XM1j z1a clk  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper on while L1 holds
XM1k s1  k1   z1b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, weak against the gate
XM1l z1b clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper on while L1 holds

* L2, s2 = not s1
XM2a s2  s1   x2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ s2 carries the largest fan-out
XM2b x2  clk  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XM2a
XM2c s2  s1   y2  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XM1f
XM2d y2  clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XM1f
XM2e q2b s2   vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ feeds L1, the keeper and the output
XM2f q2b s2   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice n for mobility
XM2g s2  q2b  z2a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, weak against the gate
XM2h z2a clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper on while L2 holds
XM2i s2  q2b  z2b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, weak against the gate
XM2j z2b clk  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper on while L2 holds

* L3, s3 = nand(modin, s2)
XM3a s3  s2    x3a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1a
XM3b x3a modin x3b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1a
XM3c x3b clkb  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1a
XM3d s3  s2    y3  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1d
XM3e s3  modin y3  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1d
XM3f y3  clk   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XM1f
XM3g q3  s3    vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feeds L4 and the keeper
XM3h q3  s3    vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n for mobility
XM3i s3  q3    z3a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, weak against the gate
XM3j z3a clk   vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper on while L3 holds
XM3k s3  q3    z3b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, weak against the gate
XM3l z3b clkb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper on while L3 holds

* L4, s4 = nand(q3, p)
XM4a s4  q3   x4a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1a
XM4b x4a p    x4b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1a
XM4c x4b clk  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1a
XM4d s4  q3   y4  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1d
XM4e s4  p    y4  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XM1d
XM4f y4  clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XM1f
XM4g k4  s4   vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper sense, minimum
XM4h k4  s4   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper sense, minimum
XM4i s4  k4   z4a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, weak against the gate
XM4j z4a clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper on while L4 holds
XM4k s4  k4   z4b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, weak against the gate
XM4l z4b clk  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper on while L4 holds

* outputs
XMo1 out    q2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clocks the next cell, about 15 fF
XMo2 out    q2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ twice n for mobility
XMo3 modout s3  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one gate pair and a wire
XMo4 modout s3  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n for mobility

* wiring
Cwclk  clk    vss 4f  $ wire estimate
Cwclkb clkb   vss 3f  $ wire estimate
Cws2   s2     vss 2f  $ wire estimate
Cwout  out    vss 4f  $ wire estimate, to the next cell
Cwmod  modout vss 4f  $ wire estimate, to the previous cell

.ends div23_cmos
