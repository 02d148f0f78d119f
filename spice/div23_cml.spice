* First 2/3 cell of the divider, current-mode logic

.subckt div23_cml vdd vss ib inp inn modin p outp outn modout

* Latch names follow the cell: L1 and L2 make the toggle flip-flop whose
* output is outp/outn, L3 makes modout, and L4 holds the swallow request.
* L1 and L3 track while inp is low, L2 and L4 while inp is high.

* modin and p to full-swing pairs
XMmi1 modinb modin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load on the CMOS cell's modout
XMmi2 modinb modin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice n for mobility
XMmi3 modinc modinb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one 8 um gate
XMmi4 modinc modinb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n for mobility
XMpi1 pb p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ p is static for most of a cycle
XMpi2 pb p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice n for mobility
XMpi3 pc pb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one 8 um gate
XMpi4 pc pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n for mobility

* L1, q1 = not (q2 or q4)
* The two-high series branch must beat two parallel gates that sit one swing
* lower, so it is twice as wide.
XMt1  tail1  ib   vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=25 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7  $ 250 uA at 10 uA per um
XMc1a hold1  inp  tail1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ full steering at the tank swing, small tank load
XMc1b track1 inn  tail1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ matches XMc1a
XMd1a q1p    outp track1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ switches 250 uA on a 0.4 V swing
XMd1b q1p    q4p  track1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMd1c q1n    outn mid1   vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ series branch, twice XMd1a
XMd1d mid1   q4n  track1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ same as XMd1c
XMh1a q1p    q1n  hold1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ loop gain near 1.5, light load
XMh1b q1n    q1p  hold1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XR1p  q1p vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ 1.7 kohm, 0.43 V swing at 250 uA
XR1n  q1n vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p

* L2, outp = q1
XMt2  tail2  ib   vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=25 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7  $ 250 uA at 10 uA per um
XMc2a track2 inp  tail2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMc2b hold2  inn  tail2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMd2a outn   q1p  track2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMd2b outp   q1n  track2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMh2a outp   outn hold2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XMh2b outn   outp hold2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XR2p  outp vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p
XR2n  outn vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p

* L3, modout = modin and outp
XMt3  tail3  ib     vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=25 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7  $ 250 uA at 10 uA per um
XMc3a hold3  inp    tail3  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMc3b track3 inn    tail3  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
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
XMc4a track4 inp    tail4  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMc4b hold4  inn    tail4  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMd4a q4n    modout mid4   vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ same as XMd1c
XMd4b mid4   pc     track4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ same as XMd1c
XMd4c q4p    q3n    track4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMd4d q4p    pb     track4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1a
XMh4a q4p    q4n    hold4  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XMh4b q4n    q4p    hold4  vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ same as XMh1a
XR4p  q4p vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p
XR4n  q4n vdd vss sky130_fd_pr__res_high_po_0p35 l=1  $ same as XR1p

* wiring
Cwinp   inp    vss 8f  $ wire estimate, tank to four clock pairs
Cwinn   inn    vss 8f  $ wire estimate
Cwq1p   q1p    vss 3f  $ wire estimate
Cwq1n   q1n    vss 3f  $ wire estimate
Cwoutp  outp   vss 6f  $ wire estimate, includes the run to the converter
Cwoutn  outn   vss 6f  $ wire estimate
Cwq3    modout vss 3f  $ wire estimate
Cwq3n   q3n    vss 3f  $ wire estimate
Cwq4p   q4p    vss 3f  $ wire estimate
Cwq4n   q4n    vss 3f  $ wire estimate
Cwmodin modin  vss 2f  $ wire estimate
Cwp     p      vss 2f  $ wire estimate

.ends div23_cml
