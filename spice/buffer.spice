* Lane clock buffer

.subckt buffer vdd vss in out
XMa1 mid in  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ fanout of two from the gate
XMa2 mid in  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ twice n
XMb1 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ 600 fF of lanes with edges near 60 ps
XMb2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9  $ twice n
Cwm mid vss 3f  $ wire estimate
Cwo out vss 20f  $ wire estimate, the trunk to four lanes
.ends buffer
