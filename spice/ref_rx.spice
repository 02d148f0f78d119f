* Reference receiver

.subckt ref_rx vdd vss in out

* input stage
XMn1  mid in  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ adds about 10 fF to the 1 pF pad
XMp1  mid in  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ three times n puts the threshold near 0.9 V, for duty

* output stage
XMn2  out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 50 fF of PFD and logic clock pins, one finger because the kit bin for W=6 nf=2 fails at ff and -40 C
XMp2  out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=3 ad=2.9 as=2.9 pd=11.16 ps=11.16  $ 2.5 times n, equal rise and fall

Cwmid mid vss 2f  $ wire estimate

.ends ref_rx
