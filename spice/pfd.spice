* pfd: phase-frequency detector with pedestal pulses

.subckt pfd vdd vss ib ref div en ped_en up upb dn dnb upp uppb dnp dnpb win

* enable
xeninv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xpedinv ped_en vss vss vdd vdd pedoff sky130_fd_sc_hd__inv_1

* U and D flip-flops
xffu ref vdd rstb vss vss vdd vdd u sky130_fd_sc_hd__dfrtp_1
xffd div vdd rstb vss vss vdd vdd d sky130_fd_sc_hd__dfrtp_1

* reset
* The reset loop has no added delay. The gate and the flip-flop's own reset path already
* give T_D near 230 ps, and the slow corner would take any more towards 400 ps.
xrst u d enb vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_1

* pedestal flip-flops
xffup ref vdd pedrstb vss vss vdd vdd uped sky130_fd_sc_hd__dfrtp_1
xffdp div vdd pedrstb vss vss vdd vdd dped sky130_fd_sc_hd__dfrtp_1

* bias termination
* ib_dly is only terminated here. The pedestal delay is an RC, so it does not move
* with the bias current.
xmbd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps ib_dly below 1.2 V

* pedestal ramp
* The ramp charges from vdd through a poly resistor, so T_ped follows R C and not the
* bias current. The capacitor is an lvt nfet held in inversion by vdd, because its gate
* oxide moves by a few percent over the corners where a MIM moves by 14 %.
xpedor uped dped vss vss vdd vdd idle_ped sky130_fd_sc_hd__nor2_1
xmchg nsrc idle_ped vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, so its slow-corner resistance stays out of the ramp
xrramp nsrc ramp vss sky130_fd_pr__res_high_po_0p35 l=10.4 $ about 11 kohm, centres T_ped between the fast and slow corners
xmdis ramp idle_ped vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the ramp well inside one cycle
xmcramp ramp vdd ramp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 fF, inverted down to 0.85 V of gate drive

* pedestal reset
* The ramp drives its own transistors in the reset gate, so only this gate and the
* flip-flops' reset path follow the RC. The gate is pedrstb = !(ramp idle + u d pedoff
* + enb). Its ramp nfets are wide against a weak pfet stack, so it switches low on the
* ramp, where the slope is steep and a slow process adds little delay.
xidle u d vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1
xmnr pedrstb ramp nr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold on the ramp
xmni nr1 idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnu pedrstb u nu1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the U and D reset with ped_en low
xmnd nu1 d nu2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmno nu2 pedoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne pedrstb enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmpe pe1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, it only has to release the reset before the next edge
xmpu pe2 u pe1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd pe2 d pe1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpo pe2 pedoff pe1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr pedrstb ramp pe2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpi pedrstb idle pe2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lock window
* win is decided at the rising edge of late, T_ped after the earlier of the ref and div
* edges, and holds until that point of the next cycle. At lock it changes about 1.2 ns
* after the reference edge, so it is valid at every reference rising edge.
xrampinv ramp vss vss vdd vdd rampb sky130_fd_sc_hd__inv_1
xlate rampb vss vss vdd vdd late sky130_fd_sc_hd__inv_1
xwin late idle en vss vss vdd vdd win sky130_fd_sc_hd__dfrtp_1

* switch drivers
* The complement passes a transmission gate in place of a second inverter, so that true
* and complement cross together and the pump's steering pairs never both open. A buffer
* drives each pair of paths, so the gate's load stays off the flip-flop output and the
* reset loop.
xbufu u vss vss vdd vdd ubuf sky130_fd_sc_hd__buf_1
xupa ubuf vss vss vdd vdd u1 sky130_fd_sc_hd__inv_1
xupt u1 vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xmupn ubuf vdd u2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmupp ubuf vss u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupc u2 vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xbufd d vss vss vdd vdd dbuf sky130_fd_sc_hd__buf_1
xdna dbuf vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
xdnt d1 vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xmdnn dbuf vdd d2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmdnp dbuf vss d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnc d2 vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
xbufuped uped vss vss vdd vdd upedbuf sky130_fd_sc_hd__buf_1
xuppa upedbuf vss vss vdd vdd uped1 sky130_fd_sc_hd__inv_1
xuppt uped1 vss vss vdd vdd upp sky130_fd_sc_hd__inv_2
xmuppn upedbuf vdd uped2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmuppp upedbuf vss uped2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuppc uped2 vss vss vdd vdd uppb sky130_fd_sc_hd__inv_2
xbufdped dped vss vss vdd vdd dpedbuf sky130_fd_sc_hd__buf_1
xdnpa dpedbuf vss vss vdd vdd dped1 sky130_fd_sc_hd__inv_1
xdnpt dped1 vss vss vdd vdd dnp sky130_fd_sc_hd__inv_2
xmdnpn dpedbuf vdd dped2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmdnpp dpedbuf vss dped2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnpc dped2 vss vss vdd vdd dnpb sky130_fd_sc_hd__inv_2

* wire estimates
cwu u vss 2f
cwd d vss 2f
cwramp ramp vss 1f
cwpedrst pedrstb vss 2f
.ends pfd
