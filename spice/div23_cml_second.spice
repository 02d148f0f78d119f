* Second 2/3 cell of the divider, current-mode logic at a fifth of the current

.subckt div23_cml_second vdd vss ib inp inn modin p outp outn modout

* Same latches as div23_cml at a fifth of the current and five times the
* load, so the swing is close (0.40 V against 0.49 V) while the cell runs at half rate. At 125 uA the
* coupled clock of about 0.3 V differential did not steer the tails fully and
* the cell stopped dividing. A buffer drives the converter. The
* clock comes from the first cell's CML outputs, which sit at the level of
* the data pairs, so it is AC coupled down to gates at 0.64 vdd.
* L1 and L3 track while inp is low, L2 and L4 while inp is high.

* clock coupling and gate bias
XCp   inp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1  $ 128 fF, four times the clock gates
XCn   inn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1  $ matches XCp
XRbt  vdd vbg vss sky130_fd_pr__res_high_po_0p35 l=32  $ about 33 kohm, with XRbb sets 0.64 vdd
XRbb  vbg vss vss sky130_fd_pr__res_high_po_0p35 l=57  $ about 58 kohm
XRgp  vbg gp  vss sky130_fd_pr__res_high_po_0p35 l=40  $ about 41 kohm, 7 ns with the coupling cap
XRgn  vbg gn  vss sky130_fd_pr__res_high_po_0p35 l=40  $ same as XRgp

* modin and p to full-swing pairs
XMmi1 modinb modin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load on the CMOS cell's modout
XMmi2 modinb modin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice n for mobility
XMmi3 modinc modinb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one 4 um gate
XMmi4 modinc modinb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n for mobility
XMpi1 pb p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ p is static for most of a cycle
XMpi2 pb p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice n for mobility
XMpi3 pc pb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one 4 um gate
XMpi4 pc pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n for mobility

* L1, q1 = not (q2 or q4)
XMt1  tail1  ib   vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ 50 uA at 10 uA per um
XMc1a hold1  gp   tail1  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ lvt for tail headroom, full steering at the coupled swing
XMc1b track1 gn   tail1  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ matches XMc1a
XMd1a q1p    lp track1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switches 50 uA on a 0.42 V swing
XMd1b q1p    q4p  track1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMd1a
XMd1c q1n    ln mid1   vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ series branch, twice XMd1a
XMd1d mid1   q4n  track1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1c
XMh1a q1p    q1n  hold1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ loop gain near 1.7
XMh1b q1n    q1p  hold1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMh1a
XR1p  q1p vdd vss sky130_fd_pr__res_high_po_0p35 l=7.1  $ about 8.0 kohm, 0.40 V swing at 50 uA
XR1n  q1n vdd vss sky130_fd_pr__res_high_po_0p35 l=7.1  $ same as XR1p

* L2, lp = q1
XMt2  tail2  ib   vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ same as XMt1
XMc2a track2 gp   tail2  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMc2b hold2  gn   tail2  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMd2a ln   q1p  track2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMd1a
XMd2b lp   q1n  track2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMd1a
XMh2a lp   ln hold2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMh1a
XMh2b ln   lp hold2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMh1a
XR2p  lp vdd vss sky130_fd_pr__res_high_po_0p35 l=7.1  $ same as XR1p
XR2n  ln vdd vss sky130_fd_pr__res_high_po_0p35 l=7.1  $ same as XR1p

* L3, modout = modin and lp
XMt3  tail3  ib     vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ same as XMt1
XMc3a hold3  gp     tail3  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMc3b track3 gn     tail3  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMd3a q3n    lp   mid3   vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1c
XMd3b mid3   modinc track3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1c
XMd3c modout ln   track3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMd1a
XMd3d modout modinb track3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMd1a
XMh3a modout q3n    hold3  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMh1a
XMh3b q3n    modout hold3  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMh1a
XR3p  modout vdd vss sky130_fd_pr__res_high_po_0p35 l=7.1  $ same as XR1p
XR3n  q3n    vdd vss sky130_fd_pr__res_high_po_0p35 l=7.1  $ same as XR1p

* L4, q4 = modout and p
XMt4  tail4  ib     vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ same as XMt1
XMc4a track4 gp     tail4  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMc4b hold4  gn     tail4  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMc1a
XMd4a q4n    modout mid4   vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1c
XMd4b mid4   pc     track4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ same as XMd1c
XMd4c q4p    q3n    track4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMd1a
XMd4d q4p    pb     track4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMd1a
XMh4a q4p    q4n    hold4  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMh1a
XMh4b q4n    q4p    hold4  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMh1a
XR4p  q4p vdd vss sky130_fd_pr__res_high_po_0p35 l=7.1  $ same as XR1p
XR4n  q4n vdd vss sky130_fd_pr__res_high_po_0p35 l=7.1  $ same as XR1p

* output buffer to the converter
XMbt  tailb  ib   vss    vss sky130_fd_pr__nfet_01v8 L=0.5  W=12.5 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74  $ 125 uA at 10 uA per um
XMb1  outn   lp   tailb  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ light load on the latch
XMb2  outp   ln   tailb  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ matches XMb1
XRbp  outp vdd vss sky130_fd_pr__res_high_po_0p35 l=2.5  $ 3.34 kohm, 0.42 V swing, 140 ps with the converter
XRbn  outn vdd vss sky130_fd_pr__res_high_po_0p35 l=2.5  $ same as XRbp

* wiring
Cwinp   inp    vss 4f  $ wire estimate, from the first cell
Cwinn   inn    vss 4f  $ wire estimate
Cwgp    gp     vss 3f  $ wire estimate, four clock pairs
Cwgn    gn     vss 3f  $ wire estimate
Cwq1p   q1p    vss 2f  $ wire estimate
Cwq1n   q1n    vss 2f  $ wire estimate
Cwlp    lp     vss 2f  $ wire estimate
Cwln    ln     vss 2f  $ wire estimate
Cwoutp  outp   vss 5f  $ wire estimate, includes the run to the converter
Cwoutn  outn   vss 5f  $ wire estimate
Cwq3    modout vss 4f  $ wire estimate, back to the first cell
Cwq3n   q3n    vss 2f  $ wire estimate
Cwq4p   q4p    vss 2f  $ wire estimate
Cwq4n   q4n    vss 2f  $ wire estimate
Cwmodin modin  vss 2f  $ wire estimate
Cwp     p      vss 2f  $ wire estimate

.ends div23_cml_second
