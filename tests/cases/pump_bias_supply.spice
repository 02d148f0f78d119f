* pump_bias_supply: pump current against a supply step and ripple, and the bias nets at the pump's edges

* Run by hand in a folder holding header.spice (the corner's kit header from a pfd_cp run
* folder, up to its cells line) and cells.spice (that run's cells, with the pump extracted).
.include header.spice
.include cells.spice
.options klu

* kit capacitor parameters, unused, which ngspice asks for once a deck holds a .if
.param cl1d=0 cl1dsw=0 cl1f=0 cl1fsw=0 cl1p1=0 cl1p1sw=0 cp1f=0 cp1fsw=0 rcrdlcon=0 rrdl=0 tol_rdl=0
.param cm1d=0 cm1dsw=0 cm1f=0 cm1fsw=0 cm1l1=0 cm1l1sw=0 cm1p1=0 cm1p1sw=0
.param cm2d=0 cm2dsw=0 cm2f=0 cm2fsw=0 cm2l1=0 cm2l1sw=0 cm2m1=0 cm2m1sw=0 cm2p1=0 cm2p1sw=0
.param cm3d=0 cm3dsw=0 cm3f=0 cm3fsw=0 cm3l1=0 cm3l1sw=0 cm3m1=0 cm3m1sw=0 cm3m2=0 cm3m2sw=0
+ cm3p1=0 cm3p1sw=0
.param cm4d=0 cm4dsw=0 cm4f=0 cm4fsw=0 cm4l1=0 cm4l1sw=0 cm4m1=0 cm4m1sw=0 cm4m2=0 cm4m2sw=0
+ cm4m3=0 cm4m3sw=0 cm4p1=0 cm4p1sw=0
.param cm5d=0 cm5dsw=0 cm5f=0 cm5fsw=0 cm5l1=0 cm5l1sw=0 cm5m1=0 cm5m1sw=0 cm5m2=0 cm5m2sw=0
+ cm5m3=0 cm5m3sw=0 cm5m4=0 cm5m4sw=0 cm5p1=0 cm5p1sw=0
.param crdld=0 crdldsw=0 crdlf=0 crdlfsw=0 crdll1=0 crdll1sw=0 crdlm1=0 crdlm1sw=0 crdlm2=0
+ crdlm2sw=0 crdlm3=0 crdlm3sw=0 crdlm4=0 crdlm4sw=0 crdlm5=0 crdlm5sw=0 crdlp1=0 crdlp1sw=0

.param edges=0 su=0 sp=0 sd=0 sdp=0 skew=0 tref=2n

* supply, with a 5% step at 20 ns and 1% ripple at the reference rate from 150 ns
* Only the static runs take the step and the ripple.
vdd vdd sa {vdd}
vstep sa sb pulse(0 {(1-edges)*0.05*vdd} 20n 100p 100p 1 1)
vripple sb 0 sin(0 {(1-edges)*0.01*vdd} 100Meg 150n)
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* static switch states through kit inverters on the same supply
.if (edges == 0)
vsu su 0 {(1-su)*1.8}
vsub sub 0 {su*1.8}
vsp sp 0 {(1-sp)*1.8}
vspb spb 0 {sp*1.8}
vsd sd 0 {(1-sd)*1.8}
vsdb sdb 0 {sd*1.8}
vsdp sdp 0 {(1-sdp)*1.8}
vsdpb sdpb 0 {sdp*1.8}
xiu su 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiub sub 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xip sp 0 0 vdd vdd upp sky130_fd_sc_hd__inv_2
xipb spb 0 0 vdd vdd uppb sky130_fd_sc_hd__inv_2
xid sd 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidb sdb 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xidp sdp 0 0 vdd vdd dnp sky130_fd_sc_hd__inv_2
xidpb sdpb 0 0 vdd vdd dnpb sky130_fd_sc_hd__inv_2
.endif

* PFD at lock, reference and divider through 50 ohm as in the pfd_cp bench
.if (edges == 1)
vref refs 0 pulse(0 {vdd} {tref} 375p 375p 4.625n 10n)
rref refs refin 50
cwrefin refin 0 10f
xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_16
cwref ref 0 20f
vdiv divs 0 pulse(0 {vdd} {tref+skew} 375p 375p 4.625n 10n)
rdiv divs divin 50
xdivbuf divin 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cwdiv div 0 10f
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
xbufen ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufped vdd 0 0 vdd vdd ped_en sky130_fd_sc_hd__buf_2
xpfd vdd 0 ib_dly ref div en ped_en up upb dn dnb upp uppb dnp dnpb win pfd
cwwin win 0 10f
.endif

* pump, output held at vmid
vpre pre 0 0
xcp vdd 0 up upb dn dnb upp uppb dnp dnpb ib_cp pre vmid pout pump
vmeas pout hold 0
vhold hold 0 0.825

.save i(vmeas) v(vdd) v(ib_cp) v(xcp.nb) v(xcp.pb) v(xcp.cp)

.control
set num_threads=1
option method=trap

* supply step and ripple, one state of the switches a run
* dI_step is the largest move of the pump current in the 130 ns after the step, dI_dc
* its move 120 ns on, and dI_ripple the current's 100 MHz amplitude over eight cycles.
* states 1 to 3: up halves on, down halves on, all four on
foreach state 1 2 3
  let upon = $state ne 2
  let dnon = $state ne 1
  alterparam su = $&upon
  alterparam sp = $&upon
  alterparam sd = $&dnon
  alterparam sdp = $&dnon
  reset
  tran 10p 250n 0 50p
  linearize i(vmeas)
  let i0 = 0
  let idc = 0
  meas tran i0 avg i(vmeas) from=15n to=19.5n
  meas tran idc avg i(vmeas) from=140n to=149n
  let iw = i(vmeas)
  let dev = abs(iw - i0)*(time ge 20n)*(time le 150n)
  let di_step_ua = 1e6*vecmax(dev)
  let di_dc_ua = 1e6*abs(idc - i0)
  let win = (time ge 170n)*(time lt 250n)
  let n = mean(win)
  let im = mean(iw*win)/n
  let ca = 2*mean((iw - im)*cos(2*pi*1e8*time)*win)/n
  let sa = 2*mean((iw - im)*sin(2*pi*1e8*time)*win)/n
  let di_ripple_ua = 1e6*sqrt(ca*ca + sa*sa)
  let i0_ua = 1e6*i0
  echo "supply $state: i0_ua = $&i0_ua di_step_ua = $&di_step_ua di_dc_ua = $&di_dc_ua di_ripple_ua = $&di_ripple_ua"
end

* bias nets at the pump's edges, PFD driven at lock
* Each bias net's largest move from its value just before the reference edge, over the
* cycle from 12 to 22 ns, and the cycle's net charge.
alterparam edges = 1
alterparam su = 0
alterparam sp = 0
alterparam sd = 0
alterparam sdp = 0
foreach sk 0 200p
  alterparam skew = $sk
  reset
  tran 2p 22n 0 5p
  linearize i(vmeas) v(vdd) v(ib_cp) v(xcp.nb) v(xcp.pb) v(xcp.cp)
  let win = (time ge 12n)*(time le 22n)
  let q_fc = 1e15*mean(i(vmeas)*win)*length(win)*2e-12
  let pbr = v(xcp.pb) - v(vdd)
  let cpr = v(xcp.cp) - v(vdd)
  let pb0 = 0
  let cp0 = 0
  let nb0 = 0
  let ib0 = 0
  meas tran pb0 avg pbr from=11.5n to=11.9n
  meas tran cp0 avg cpr from=11.5n to=11.9n
  meas tran nb0 avg v(xcp.nb) from=11.5n to=11.9n
  meas tran ib0 avg v(ib_cp) from=11.5n to=11.9n
  let dpb_mv = 1e3*vecmax(abs(pbr - pb0)*win)
  let dcp_mv = 1e3*vecmax(abs(cpr - cp0)*win)
  let dnb_mv = 1e3*vecmax(abs(v(xcp.nb) - nb0)*win)
  let dib_mv = 1e3*vecmax(abs(v(ib_cp) - ib0)*win)
  echo "edges skew $sk: q_fc = $&q_fc dpb_mv = $&dpb_mv dcp_mv = $&dcp_mv dnb_mv = $&dnb_mv dib_mv = $&dib_mv"
end
shell sh $ROOT/benches/run_time.sh
.endc
.end
