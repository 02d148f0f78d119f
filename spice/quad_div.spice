* CML master-slave divide-by-two

.subckt quad_div vdd vss ib clkp clkn ip in qp qn

* master latch, transparent while clkp is high
XMmt  mt  ib   vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28  $ 1.5 mA tail
XMmc1 ms  gp   mt  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ steers 1.5 mA with 0.25 V of clock
XMmc2 mh  gn   mt  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ matches XMmc1
XMms1 in  qn   ms  vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ sense pair, takes the inverted slave output
XMms2 ip  qp   ms  vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ matches XMms1
XMmh1 in  ip   mh  vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ hold pair, twice the sense pair so the ring starts from balance
XMmh2 ip  in   mh  vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ matches XMmh1
XRmp  vdd ip   vss sky130_fd_pr__res_high_po_2p85 l=2  $ 490 ohm, hold loop gain above one at the slow corner
XRmn  vdd in   vss sky130_fd_pr__res_high_po_2p85 l=2  $ matches XRmp

* slave latch, transparent while clkn is high
XMst  st  ib   vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28  $ same as XMmt
XMsc1 ss  gn   st  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ same as XMmc1
XMsc2 sh  gp   st  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ same as XMmc1
XMss1 qn  ip   ss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ same as XMms1
XMss2 qp  in   ss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ same as XMms1
XMsh1 qn  qp   sh  vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ same as XMmh1
XMsh2 qp  qn   sh  vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ same as XMmh1
XRsp  vdd qp   vss sky130_fd_pr__res_high_po_2p85 l=2  $ same as XRmp
XRsn  vdd qn   vss sky130_fd_pr__res_high_po_2p85 l=2  $ same as XRmp

* clock coupling and gate bias
* The clock is AC coupled and its gates sit at 0.64 vdd. At the tank's own
* common mode of vdd/2 the tail and clock pair had no headroom left.
XCcp  clkp gp  sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1  $ 0.8 pF, five times the gate load
XCcn  clkn gn  sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1  $ matches XCcp
XRgp  vcb  gp  vss sky130_fd_pr__res_high_po_0p35 l=6  $ 20 kohm, corner far below the clock
XRgn  vcb  gn  vss sky130_fd_pr__res_high_po_0p35 l=6  $ matches XRgp
XRb1  vdd  vcb vss sky130_fd_pr__res_high_po_0p35 l=3.7  $ 13 kohm
XRb2  vcb  vss vss sky130_fd_pr__res_high_po_0p35 l=6.9  $ 23 kohm, gates at 0.64 vdd
XCb   vcb  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1  $ holds vcb against clock feedthrough

Cwip ip vss 8f  $ wire estimate, two converters and the slave
Cwin in vss 8f  $ wire estimate
Cwqp qp vss 8f  $ wire estimate
Cwqn qn vss 8f  $ wire estimate
Cwcp clkp vss 5f  $ wire estimate, tank to both latches
Cwcn clkn vss 5f  $ wire estimate

.ends quad_div
