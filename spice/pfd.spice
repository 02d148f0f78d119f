* pfd: phase-frequency detector with pedestal pulses

.subckt pfd vdd vss ib ref div en ped_en up upb dn dnb upp uppb dnp dnpb win

* enable
xeninv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xpedinv ped_en vss vss vdd vdd pedoff sky130_fd_sc_hd__inv_1

* U and D flip-flops
xffu ref vdd rstb vss vss vdd vdd u u_n sky130_fd_sc_hd__dfrbp_1 $ Q_N feeds the switch driver alone
xffd div vdd rstb vss vss vdd vdd d d_n sky130_fd_sc_hd__dfrbp_1 $ same as xffu

* reset
* The reset loop has no added delay. The gate and the flip-flop's own reset path already
* give T_D near 230 ps, and the slow corner would take any more towards 400 ps.
xrst u d enb vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_1

* pedestal flip-flops
xffup ref vdd pedrstb vss vss vdd vdd uped uped_n sky130_fd_sc_hd__dfrbp_1 $ same as xffu
xffdp div vdd pedrstb vss vss vdd vdd dped dped_n sky130_fd_sc_hd__dfrbp_1 $ same as xffu

* bias termination and comparator tail
xmbd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps ib_dly below 1.2 V
xmtail ctail ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten times xmbd, 200 uA for a fast decision

* pedestal ramp
* The ramp charges from vdd through a poly resistor and is read against a fixed
* fraction of vdd, so T_ped is R C ln 2 and moves with neither the supply nor a gate
* threshold. The capacitor is an lvt nfet with its gate on vdd, inverted over the whole
* ramp, because its oxide moves by a few percent over the corners where a MIM moves 14 %.
xpedor uped dped vss vss vdd vdd idle_ped sky130_fd_sc_hd__nor2_1
xmchg nsrc idle_ped vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, so its slow-corner resistance stays out of the ramp
xrramp nsrc ramp vss sky130_fd_pr__res_high_po_0p35 l=9.8 $ sets T_ped
xmdis ramp idle_ped vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the ramp well inside one cycle
xmcramp ramp vdd ramp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 fF, still inverted with vdd/2 across it at the threshold

* threshold at half of vdd
xrtop vdd vhalf vss sky130_fd_pr__res_high_po_0p35 l=47 $ 50 kohm pair, 18 uA
xrbot vhalf vss vss sky130_fd_pr__res_high_po_0p35 l=47 $ same as xrtop
xcht vdd vhalf sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ equal caps to both rails keep the ratio through supply steps
xchb vhalf vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF each, holds vhalf against the pair's kickback

* ramp comparator
* cmpo falls when the ramp passes vhalf.
xmc1 cmpo ramp ctail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, the most gm for the output's capacitance
xmc2 cmpd vhalf ctail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmc1
xmlo cmpo cmpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, short to keep cmpo light
xmld cmpd cmpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmlo
xmep expired cmpo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pfet, so expired rises early on the falling cmpo
xmen expired cmpo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only the idle fall uses it

* pedestal reset
* pedrstb = !(expired idle + u d pedoff + enb) drives the pedestal flip-flops' reset
* directly, so that only this gate and the flip-flops follow the comparator.
xidle u d vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1
xmnr pedrstb expired nr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider than the three-device path, because the pedestal end takes this path
xmni nr1 idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmnr, in series with it
xmnu pedrstb u nu1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the U and D reset with ped_en low
xmnd nu1 d nu2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmnu
xmno nu2 pedoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmnu
xmne pedrstb enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ small, the disable is static
xmpe pe1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, it only has to release the reset before the next edge
xmpu pe2 u pe1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmpe
xmpd pe2 d pe1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmpe
xmpo pe2 pedoff pe1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmpe
xmpr pedrstb expired pe2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmpe
xmpi pedrstb idle pe2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmpe

* lock window
* win is decided when expired rises, T_ped after the earlier of the ref and div edges,
* and holds until that point of the next cycle. At lock it changes about 1.3 ns after
* the reference edge, so it is valid at every reference rising edge.
xwin expired idle en vss vss vdd vdd win sky130_fd_sc_hd__dfrtp_1

* switch drivers
* The complement passes a transmission gate in place of a second inverter, so that true
* and complement cross together and the pump's steering pairs never both open. Each driver
* starts from the flip-flop's Q_N through an inverter, because Q also drives the reset, idle
* and pedestal reset logic, and whether those switch during a Q edge depends on which edge
* came last. Driven from Q the edges moved by several ps with the edge order, which put a
* step into the pump's charge at zero lead (the fractional spur).
xbufu u_n vss vss vdd vdd ubuf sky130_fd_sc_hd__inv_1
xupa ubuf vss vss vdd vdd u1 sky130_fd_sc_hd__inv_1
xupt u1 vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xmupn ubuf vdd u2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ transmission gate standing for the second inverter of the true path
xmupp ubuf vss u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than its nfet for the hole mobility
xupc u2 vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xbufd d_n vss vss vdd vdd dbuf sky130_fd_sc_hd__inv_1
xdna dbuf vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
xdnt d1 vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xmdnn dbuf vdd d2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ transmission gate standing for the second inverter of the true path
xmdnp dbuf vss d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than its nfet for the hole mobility
xdnc d2 vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
xbufuped uped_n vss vss vdd vdd upedbuf sky130_fd_sc_hd__inv_1
xuppa upedbuf vss vss vdd vdd uped1 sky130_fd_sc_hd__inv_1
xuppt uped1 vss vss vdd vdd upp sky130_fd_sc_hd__inv_2
xmuppn upedbuf vdd uped2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ transmission gate standing for the second inverter of the true path
xmuppp upedbuf vss uped2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than its nfet for the hole mobility
xuppc uped2 vss vss vdd vdd uppb sky130_fd_sc_hd__inv_2
xbufdped dped_n vss vss vdd vdd dpedbuf sky130_fd_sc_hd__inv_1
xdnpa dpedbuf vss vss vdd vdd dped1 sky130_fd_sc_hd__inv_1
xdnpt dped1 vss vss vdd vdd dnp sky130_fd_sc_hd__inv_2
xmdnpn dpedbuf vdd dped2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ transmission gate standing for the second inverter of the true path
xmdnpp dpedbuf vss dped2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than its nfet for the hole mobility
xdnpc dped2 vss vss vdd vdd dnpb sky130_fd_sc_hd__inv_2
.ends pfd
