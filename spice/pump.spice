* pump: split charge pump, four cascoded 50 uA halves

.subckt pump vdd vss up upb dn dnb upp uppb dnp dnpb ib preset vmid out

* nfet reference, self-biased cascode
* ib flows through rcn, so the cascode gate sits 0.25 V above the mirror gate and the
* mirror keeps about 0.2 V across it down to the bottom of the control window.
xrcn ib nb vss sky130_fd_pr__res_high_po_0p69 l=25.4
xmcn0 nb ib nr1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn0 nr1 nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pfet reference fed by an nfet copy
xmref1 nm1 nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrefc1 cp ib nm1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcp pb cp vss sky130_fd_pr__res_high_po_0p69 l=25.4
xmcp0 pb cp pr1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp0 pr1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Each half is steered between out and dump. The dump node follows out, so the
* steering node never changes voltage and shares no charge with out at an edge.

* Ip1, steered by U
xmsp1 cp1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=5 ad=29.0 as=29.0 pd=202.9 ps=202.9 $ 2.5 times xmp0, 50 uA from the 20 uA ib, long for matching
xmkp1 dp1 cp cp1 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=7.25 as=7.25 pd=57.9 ps=57.9 $ 2.5 times xmcp0
xmop1 out upb dp1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small drop at out of 1.2 V
xmdp1 dump up dp1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Ip2, steered by U_ped
xmsp2 cp2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=5 ad=29.0 as=29.0 pd=202.9 ps=202.9
xmkp2 dp2 cp cp2 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=7.25 as=7.25 pd=57.9 ps=57.9
xmop2 out uppb dp2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdp2 dump upp dp2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* In1, steered by D
xmsn1 cn1 nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 2.5 times xmn0, 50 uA
xmkn1 dn1 ib cn1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=46.32 ps=46.32 $ 2.5 times xmcn0
xmon1 out dn dn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pfet, equal drive
xmdn1 dump dnb dn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* In2, steered by D_ped
xmsn2 cn2 nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmkn2 dn2 ib cn2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=46.32 ps=46.32
xmon2 out dnp dn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn2 dump dnpb dn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dump follower
* Two unity-gain OTAs share the dump node. Neither pair alone covers 0.45 to 1.2 V at
* 1.71 V, so the nfet pair holds the top of the window and the pfet pair the bottom,
* and both work near vmid. Each is a 20 uA copy of the pump reference.
xmtailn tn nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xmn0, 20 uA
xmn1 an out tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps the tail on down to vmid
xmn2 dump dump tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmln1 an an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, the plain pfet needs 1.2 V here
xmln2 dump an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xmtailp tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of xmp0, 20 uA
xmp1 ap out tp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt pair, on up past vmid
xmp2 dump dump tp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlp1 ap ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, long for gain
xmlp2 dump ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF takes the short dump imbalance at the edges

* cascode gate decoupling
* The steering nodes kick the cascode gates through their gate-drain capacitance at each
* edge. Without these, ib moves 12 mV and the net charge a cycle 0.3 fC (3 ps of static
* phase error) at tt. The mirror gates nb and pb need none.
xdcib ib vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdccp cp vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* preset switch to vmid
xmpi presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpip presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn out preset vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtp out presetb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends pump
