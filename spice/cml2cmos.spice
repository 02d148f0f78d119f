* CML to CMOS converter

.subckt cml2cmos vdd vss ib inp inn out

* ib is not connected inside. The input inverters bias themselves, and the
* port stays so that every CML-facing cell has the same bias pin.

* input coupling
XCp  inp xa  sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mf=1  $ 160 fF, six times the inverter gate
XCn  inn xb  sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mf=1  $ matches XCp

* self-biased input inverters
XMa1 ya  xa  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ wide for delay matching
XMa2 ya  xa  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ twice n
XRa  xa  ya  vss sky130_fd_pr__res_high_po_0p35 l=31  $ 100 kohm bias feedback
XMb1 yb  xb  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XMa1
XMb2 yb  xb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ same as XMa2
XRb  xb  yb  vss sky130_fd_pr__res_high_po_0p35 l=31  $ same as XRa

* second inverters
XMa3 sa  ya  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XMa1
XMa4 sa  ya  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ twice n
XMb3 sb  yb  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XMa1
XMb4 sb  yb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ twice n

* cross-coupled keepers
XMc1 sa  sb  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ weak, half the second inverter
XMc2 sa  sb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ weak, half the second inverter
XMc3 sb  sa  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as XMc1
XMc4 sb  sa  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XMc2

* output and its dummy
XMo1 out sb  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives a gate lane or a 2/3 cell
XMo2 out sb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ twice n
XMd1 dum sa  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ loads sa like sb
XMd2 dum sa  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ loads sa like sb

Cwxa xa  vss 1f  $ wire estimate
Cwxb xb  vss 1f  $ wire estimate
Cwo  out vss 3f  $ wire estimate
Cwd  dum vss 3f  $ wire estimate

.ends cml2cmos
