* pfd: phase-frequency detector with pedestal pulses

.subckt pfd vdd vss ib ref div en ped_en up upb dn dnb upp uppb dnp dnpb win

* enable
xeninv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xpedinv ped_en vss vss vdd vdd pedoff sky130_fd_sc_hd__inv_1

* U and D flip-flops
* Q and Q_N each drive one inverter and nothing else, so both see the same load whichever
* edge came last. The reset, idle and pedestal reset logic hang on the buffered copy u and
* d, and the drivers on the regenerated copy u_nc and d_nc. Driven from Q, that logic moved
* Q_N by a few ps with the edge order, which put a step into the pump's charge at zero lead.
xffu ref vdd rstb vss vss vdd vdd uq u_n sky130_fd_sc_hd__dfrbp_1 $ drive 1, the drive-2 cell doubled the charge step
xffd div vdd rstb vss vss vdd vdd dq d_n sky130_fd_sc_hd__dfrbp_1 $ same as xffu
xbqu1 uq vss vss vdd vdd ub sky130_fd_sc_hd__inv_1
xbqu2 ub vss vss vdd vdd u sky130_fd_sc_hd__inv_1 $ drive 1, an inv_2 here shortened T_D and brought the step back
xbqd1 dq vss vss vdd vdd db sky130_fd_sc_hd__inv_1
xbqd2 db vss vss vdd vdd d sky130_fd_sc_hd__inv_1 $ same as xbqu2
xbnu1 u_n vss vss vdd vdd u_nb sky130_fd_sc_hd__inv_1 $ the only load on Q_N
xbnu2 u_nb vss vss vdd vdd u_nc sky130_fd_sc_hd__inv_1
xbnd1 d_n vss vss vdd vdd d_nb sky130_fd_sc_hd__inv_1 $ same as xbnu1
xbnd2 d_nb vss vss vdd vdd d_nc sky130_fd_sc_hd__inv_1

* reset
* Two gates with their stack inputs swapped drive rstb, so its falling edge has the same
* shape whichever of u and d came last. One gate alone left about 1 ps of edge-order
* dependence in the flip-flops' reset to Q_N.
xrst u d enb vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_1 $ drive 1 for the same reason as xbqu2
xrst2 d u enb vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_1 $ same as xrst, stack inputs swapped

* pedestal flip-flops
xffup ref vdd pedrstb vss vss vdd vdd upedq uped_n sky130_fd_sc_hd__dfrbp_1 $ same as xffu
xffdp div vdd pedrstb vss vss vdd vdd dpedq dped_n sky130_fd_sc_hd__dfrbp_1 $ same as xffu
xbqup1 upedq vss vss vdd vdd upedb sky130_fd_sc_hd__inv_1
xbqup2 upedb vss vss vdd vdd uped sky130_fd_sc_hd__inv_1
xbqdp1 dpedq vss vss vdd vdd dpedb sky130_fd_sc_hd__inv_1
xbqdp2 dpedb vss vss vdd vdd dped sky130_fd_sc_hd__inv_1
xbnup1 uped_n vss vss vdd vdd uped_nb sky130_fd_sc_hd__inv_1 $ same as xbnu1
xbnup2 uped_nb vss vss vdd vdd uped_nc sky130_fd_sc_hd__inv_1
xbndp1 dped_n vss vss vdd vdd dped_nb sky130_fd_sc_hd__inv_1 $ same as xbnu1
xbndp2 dped_nb vss vss vdd vdd dped_nc sky130_fd_sc_hd__inv_1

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
xrramp nsrc ramp vss sky130_fd_pr__res_high_po_0p35 l=11.2 $ sets T_ped, 1.05 to 1.51 ns over the corners on the schematic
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
xmep expired cmpo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed to rise early, 1 um because only win and the flip-flop reset follow it
xmen expired cmpo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only the idle fall uses it

* pedestal end
* ped_end = !cmpo and idle and ped_en. It ends the pedestal outputs in their first driver
* stage, so the pulse end waits for neither the expired inverter, nor the reset gate, nor
* the flip-flop's reset to Q_N (about 200 ps at tt, twice that at slow), whose spread
* would add to the ramp's. The flip-flops still reset through pedrstb, and ped_end holds
* until the ramp has emptied, which starts only once they have.
xendx idle ped_en vss vss vdd vdd endhold sky130_fd_sc_hd__nand2_1
xmendp1 endp endhold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide pair in series, so ped_end rises early on the falling cmpo
xmendp2 ped_end cmpo endp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xmendp1, on the output side so endp is already high
xmendn1 ped_end cmpo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the release is not timed
xmendn2 ped_end endhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xmendn1

* pedestal reset
* pedrstb = !(expired idle + u d pedoff + enb) drives the pedestal flip-flops' reset.
xidle u d vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1
xmnr pedrstb expired nr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider than the three-device path, it clears the flip-flops before the ramp empties
xmni nr1 idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmnr, in series with it
xmnu pedrstb u nu1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the U and D reset with ped_en low
xmnd nu1 d nu2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmnu
xmno nu2 pedoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmnu
xmnd3 pedrstb d nu3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ swapped copy of xmnu and xmnd, as for xrst2
xmnu3 nu3 u nu2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmnd3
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
* and complement cross together and the pump's steering pairs never both open. The
* transmission gate has a first stage of its own, drive 2, because the slower edge of a
* drive-1 stage into the gate's load turned the remaining edge-order difference into a
* larger one at the output.
xbufu u_nc vss vss vdd vdd ubuf sky130_fd_sc_hd__inv_1
xupa ubuf vss vss vdd vdd u1 sky130_fd_sc_hd__inv_1
xupt u1 vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xbufu2 u_nc vss vss vdd vdd ubuf2 sky130_fd_sc_hd__inv_2
xmupn ubuf2 vdd u2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ transmission gate standing for the second inverter of the true path
xmupp ubuf2 vss u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than its nfet for the hole mobility
xupc u2 vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xbufd d_nc vss vss vdd vdd dbuf sky130_fd_sc_hd__inv_1
xdna dbuf vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
xdnt d1 vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xbufd2 d_nc vss vss vdd vdd dbuf2 sky130_fd_sc_hd__inv_2
xmdnn dbuf2 vdd d2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ transmission gate standing for the second inverter of the true path
xmdnp dbuf2 vss d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than its nfet for the hole mobility
xdnc d2 vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

* pedestal switch drivers
* The first stages are nor gates of Q_N and ped_end, so the pedestal ends on ped_end.
xmupf1 upf1 ped_end vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two 2 um in series rise about as fast as the inv_1 of the U path
xmupf2 upedbuf uped_nc upf1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmupf1
xmunf1 upedbuf uped_nc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as in inv_1
xmunf2 upedbuf ped_end vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong, it times the pedestal end
xuppa upedbuf vss vss vdd vdd uped1 sky130_fd_sc_hd__inv_1
xuppt uped1 vss vss vdd vdd upp sky130_fd_sc_hd__inv_2
xmupf3 upf3 ped_end vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmupf1
xmupf4 upedbuf2 uped_nc upf3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmupf1
xmunf3 upedbuf2 uped_nc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same as xmunf1
xmunf4 upedbuf2 ped_end vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xmunf2
xmuppn upedbuf2 vdd uped2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ transmission gate standing for the second inverter of the true path
xmuppp upedbuf2 vss uped2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than its nfet for the hole mobility
xuppc uped2 vss vss vdd vdd uppb sky130_fd_sc_hd__inv_2
xmdpf1 dpf1 ped_end vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmupf1
xmdpf2 dpedbuf dped_nc dpf1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmupf1
xmdnf1 dpedbuf dped_nc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same as xmunf1
xmdnf2 dpedbuf ped_end vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xmunf2
xdnpa dpedbuf vss vss vdd vdd dped1 sky130_fd_sc_hd__inv_1
xdnpt dped1 vss vss vdd vdd dnp sky130_fd_sc_hd__inv_2
xmdpf3 dpf3 ped_end vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmupf1
xmdpf4 dpedbuf2 dped_nc dpf3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmupf1
xmdnf3 dpedbuf2 dped_nc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same as xmunf1
xmdnf4 dpedbuf2 ped_end vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xmunf2
xmdnpn dpedbuf2 vdd dped2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ transmission gate standing for the second inverter of the true path
xmdnpp dpedbuf2 vss dped2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than its nfet for the hole mobility
xdnpc dped2 vss vss vdd vdd dnpb sky130_fd_sc_hd__inv_2
.ends pfd
