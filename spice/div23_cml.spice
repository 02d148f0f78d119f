* First 2/3 cell of the divider, current-mode logic

.subckt div23_cml vdd vss ib inp inn modin p outp outn modout

* Latch names follow the cell: L1 and L2 make the toggle flip-flop whose
* output is outp/outn, L3 makes modout, and L4 holds the swallow request.
* L1 and L3 track while inp is low, L2 and L4 while inp is high.

* clock coupling and gate bias
* The clock is AC coupled to gates at 0.64 vdd. At the tank's own common mode
* the tails fell to 65 mV at the slow corner and the latches ran at half
* their current.
XCp   inp gp sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mf=1  $ 160 fF, five times the clock gates
XCn   inn gn sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mf=1  $ matches XCp
XRbt  vdd vbg vss sky130_fd_pr__res_high_po_0p35 l=32  $ about 33 kohm, with XRbb sets 0.64 vdd
XRbb  vbg vss vss sky130_fd_pr__res_high_po_0p35 l=57  $ about 58 kohm
XRgp  vbg gp  vss sky130_fd_pr__res_high_po_0p35 l=40  $ about 41 kohm, 9 ns with the coupling cap
XRgn  vbg gn  vss sky130_fd_pr__res_high_po_0p35 l=40  $ same as XRgp

* modin to a CML pair
* modin is compared with a reference half a swing below vdd, so it takes the
* next CML cell's single-ended modout inside the modulus loop, and CMOS levels
* as well. A pair of inverters here took 143 ps at the slow corner, which the
* loop could not spare.
XMmt  tailm  ib     vss   vss sky130_fd_pr__nfet_01v8 L=0.5 W=12.5 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74  $ 125 uA, the loop has time for half the latch current
XMm1  modinb modin  tailm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ full steering at half a CML swing
XMm2  modinc vrefm  tailm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ matches XMm1
XRm1  modinb vdd vss sky130_fd_pr__res_high_po_0p35 l=2.5  $ 3.34 kohm, 0.42 V swing at 125 uA like the latches
XRm2  modinc vdd vss sky130_fd_pr__res_high_po_0p35 l=2.5  $ same as XRm1
XMrt  vrefm  ib     vss   vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 25 uA
XRrf  vrefm  vdd vss sky130_fd_pr__res_high_po_0p35 l=7.1  $ about 8.0 kohm, vdd less half a swing, tracks the loads

* p to full-swing pairs
XMpi1 pb p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ p is static for most of a cycle
XMpi2 pb p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice n for mobility
XMpi3 pc pb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one 8 um gate
XMpi4 pc pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n for mobility

* L1, q1 = not (q2 or q4)
* The two-high series branch must beat two parallel gates that sit one swing
* lower, so it is twice as wide.
XMt1  tail1  ib   vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=25 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7  $ 250 uA at 10 uA per um
XMc1a hold1  gp   tail1  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ lvt for tail headroom, small tank load
XMc1b track1 gn   tail1  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ matches XMc1a
XMd1a q1p    outp track1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ switches 250 uA on a 0.4 V swing
XMd1b q1p    q4p  track1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMd1c q1n    outn mid1   vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ series branch, twice XMd1a
XMd1d mid1   q4n  track1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ same as XMd1c
XMh1a q1p    q1n  hold1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ loop gain near 1.5, light load
XMh1b q1n    q1p  hold1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XR1p  q1p vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ about 2.0 kohm, 0.49 V swing at 250 uA
XR1n  q1n vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p

* L2, outp = q1
XMt2  tail2  ib   vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=25 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7  $ 250 uA at 10 uA per um
XMc2a track2 gp   tail2  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMc2b hold2  gn   tail2  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMd2a outn   q1p  track2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMd2b outp   q1n  track2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMh2a outp   outn hold2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XMh2b outn   outp hold2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XR2p  outp vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p
XR2n  outn vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p

* L3, modout = modin and outp
XMt3  tail3  ib     vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=25 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7  $ 250 uA at 10 uA per um
XMc3a hold3  gp     tail3  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMc3b track3 gn     tail3  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMd3a q3n    outp   mid3   vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ same as XMd1c
XMd3b mid3   modinc track3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ same as XMd1c
XMd3c modout outn   track3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMd3d modout modinb track3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMh3a modout q3n    hold3  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XMh3b q3n    modout hold3  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XR3p  modout vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p
XR3n  q3n    vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p

* L4, q4 = modout and p
XMt4  tail4  ib     vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=25 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7  $ 250 uA at 10 uA per um
XMc4a track4 gp     tail4  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMc4b hold4  gn     tail4  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMd4a q4n    modout mid4   vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ same as XMd1c
XMd4b mid4   pc     track4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ same as XMd1c
XMd4c q4p    q3n    track4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMd4d q4p    pb     track4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMh4a q4p    q4n    hold4  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XMh4b q4n    q4p    hold4  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XR4p  q4p vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p
XR4n  q4n vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p

* wiring
Cwinp   inp    vss 6f  $ wire estimate, tank to the coupling caps
Cwinn   inn    vss 6f  $ wire estimate
Cwgp    gp     vss 3f  $ wire estimate, four clock pairs
Cwgn    gn     vss 3f  $ wire estimate
Cwq1p   q1p    vss 3f  $ wire estimate
Cwq1n   q1n    vss 3f  $ wire estimate
Cwoutp  outp   vss 6f  $ wire estimate, includes the run to the converter
Cwoutn  outn   vss 6f  $ wire estimate
Cwq3    modout vss 3f  $ wire estimate
Cwq3n   q3n    vss 3f  $ wire estimate
Cwq4p   q4p    vss 3f  $ wire estimate
Cwq4n   q4n    vss 3f  $ wire estimate
Cwmodin modin  vss 2f  $ wire estimate
Cwmib   modinb vss 2f  $ wire estimate
Cwmic   modinc vss 2f  $ wire estimate
Cwp     p      vss 2f  $ wire estimate

.ends div23_cml
