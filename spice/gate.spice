* Synchronous clock gate for the four lane phases

* one lane, latch transparent while c is low
.subckt gate_lane vdd vss clr c d e g cb
XMi1 cb  c   vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local clock inverse, also clocks the synchroniser in lane 0
XMi2 cb  c   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n
XMt1 x   cb  d   vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input gate, fast enough for half a period at the slow corner
XMt2 x   c   d   vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input gate
XMy1 y   x   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand with clr
XMy2 y   clr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand with clr
XMy3 y   x   ny  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ series pair, wider
XMy4 ny  clr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ series pair, wider
XMe1 e   y   vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the next lane and the keeper
XMe2 e   y   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n
XMk1 x   c   e   vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper gate, minimum
XMk2 x   cb  e   vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper gate, minimum
XMg1 gn  c   ng  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clock nand, clock on top for the fast edge, wide for matching
XMg2 ng  e   vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clock nand
XMg3 gn  c   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ clock nand
XMg4 gn  e   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ clock nand
XMo1 g   gn  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ wide for delay matching between lanes
XMo2 g   gn  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ twice n
Cwx x vss 1f  $ wire estimate
Cwe e vss 3f  $ wire estimate, to the next lane
Cwg g vss 3f  $ wire estimate
.ends gate_lane

.subckt gate vdd vss en clr c0 c90 c180 c270 g0 g90 g180 g270

* clear delay
* rst_n is slowed by about 10 ns, so a running gate has closed through the
* synchroniser before the latches and flip-flops are cleared asynchronously.
XRc  clr  rc   vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ 100 kohm at 325 ohm per square
XCc  rc   vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1  $ 100 fF, 10 ns with XRc
XMr1 rcb  rc   vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ minimum
XMr2 rcb  rc   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ twice n
XMr3 clri rcb  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four lanes and two flip-flops
XMr4 clri rcb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n

* synchroniser on phase 0
* The flip-flops take the falling edge of lane 0's local clock inverse, which
* is the rising edge of phase 0. On c0 itself their load made phase 0 late
* by 5 ps against the other three.
Xs1 cb0 en clri vss vss vdd vdd s1 sky130_fd_sc_hd__dfrtn_1
Xs2 cb0 s1 clri vss vss vdd vdd s2 sky130_fd_sc_hd__dfrtn_1

* Lane 90 takes its enable from lane 0, not from the synchroniser. e0 moves
* only while phase 0 is low, when lane 90's latch is either shut or has a
* quarter period of phase 90 low ahead of it, so no hand-off depends on the
* flip-flop delay landing clear of the rising edge of phase 90.
X0   vdd vss clri c0   s2  e0   g0   cb0   gate_lane
X90  vdd vss clri c90  e0  e90  g90  cb90  gate_lane
X180 vdd vss clri c180 e0  e180 g180 cb180 gate_lane
X270 vdd vss clri c270 e90 e270 g270 cb270 gate_lane

Cws1 s1 vss 2f  $ wire estimate
Cws2 s2 vss 2f  $ wire estimate
Cwr clri vss 10f  $ wire estimate, across the cell

.ends gate
