* pfd_cp: PFD, split pump and loop filter

.options klu

.param vhold=0.825 skew=0 tref=2n rhold=1m pre=0 pace=1 stat=0

* kit capacitor parameters
* A .if in the deck makes ngspice keep every kit model, and the unused metal, li and RDL
* capacitor models then read these parameters, which the kit defines nowhere. No device
* here uses them. The kept models also draw mismatch before the cells do, so each sample
* is another draw than the same seed gave the deck without a .if.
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

* supply and bias
vdd vdd 0 {vdd}
* The dc sweeps hold the static pump alone, so each analysis solves only the blocks that
* its figures read.
.if (stat == 0)
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
.endif
vmm mmsw 0 {MC_MM_SWITCH}

* time-step pacer, on its own node
* The sine on the pacer's capacitor holds the step near 5 ps from just before each
* reference edge until the pedestal has ended (about 15 ps in the first cycle, which only
* settles the pump), and lets the quiet rest of each cycle take up to 200 ps. Breakpoints
* can't do this cheaply, since ngspice cuts the step to a tenth after each one and
* restarts with a backward Euler step.
vpenv penv 0 pulse(0 {pace} {tref+min(skew,0)-0.1n} 0.1n 0.1n {3n+abs(skew)} 10n)
bpace pace 0 v = v(penv)*sin(2*pi*(time < {tref+8n} ? 10G : 30G)*time)
cpace pace 0 1p

* oscillator for its gain, band 7, with the first two divider cells and the quadrature
* divider as load
* It is in the circuit only for the gain runs, which leave out the PFD and pump (with
* them in, Kvco read 0.08% lower at tt). Cells left out by a .if still draw their
* mismatch, so every other device draws the same in each sample either way.
.param osc=0 vkv=0.75 cmic=0 kick=0 vgic=0 gpic=0 gnic=0
.if (osc == 1)
vosc vdd_osc 0 {osc*vdd}
vkv kvs 0 {vkv}
rkv kvs vctrl_osc 1k
vband bandhi 0 {osc*vdd}
rb0 bandhi b0 1k
rb1 bandhi b1 1k
rb2 bandhi b2 1k
rb3 0 b3 1k
xosc vdd_osc 0 vctrl_osc b0 b1 b2 b3 ib_vco outp outn vco
xkdiv vdd_osc 0 ib_cml outp outn kdivmod2 0 kdivp kdivn kdivmod div23_cml
xkquad vdd_osc 0 ib_cml outp outn kip kin kqp kqn quad_div
cwkdivmod kdivmod 0 2f
cwkip kip 0 20f
cwkin kin 0 20f
cwkqp kqp 0 20f
cwkqn kqn 0 20f
ikick 0 outp pulse(0 {osc*100u} 0.2n 50p 50p 0.3n 1)
* start state of the gain runs from a settling run
.ic v(outp)={cmic+kick} v(outn)={cmic-kick} v(xosc.vgate)={vgic} v(xosc.gp)={gpic} v(xosc.gn)={gnic}
.endif

* reference through 50 ohm into the pad and receiver, 300 ps 10-90% edges
.if (stat == 0 && osc == 0)
vref refs 0 pulse(0 {vdd} {tref} 375p 375p 4.625n 10n)
rref refs refpad 50
cpad refpad 0 1p
xrx vdd 0 refpad ref ref_rx

* logic clock load on ref
xfflog ref 0 vdd 0 0 vdd vdd qlog sky130_fd_sc_hd__dfrtp_1
xclkbuf ref 0 0 vdd vdd clklog sky130_fd_sc_hd__buf_4
cwref ref 0 20f
cwclk clklog 0 20f

* divider output through 50 ohm into the divider's own output buffer
vdiv divs 0 pulse(0 {vdd} {tref+skew} 375p 375p 4.625n 10n)
rdiv divs divin 50
xdivbuf divin 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cwdiv div 0 10f

* logic controls through their buffers
* en rises just before the first edge, as when the sequencer closes the loop, so every
* flip-flop starts reset and the pump starts tri-stated. With en high at the operating
* point a flip-flop can settle set, and the dump node then takes some 40 ns to come back.
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
vped peds 0 {vdd}
vpre pres 0 pwl(0 {pre*vdd} 1.5n {pre*vdd} 1.6n 0)
xbufen ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufped peds 0 0 vdd vdd ped_en sky130_fd_sc_hd__buf_2
xbufpre pres 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* PFD and pump, output held by the bench or left on the filter
xpfd vdd 0 ib_dly ref div en ped_en up upb dn dnb upp uppb dnp dnpb win pfd
xcp vdd 0 up upb dn dnb upp uppb dnp dnpb ib_cp preset vmid pout pump
vmeas pout vpump 0
rhold vpump hold {rhold}
vhold hold 0 {vhold}
xfilt 0 vpump vctrl filter
* The oscillator's load on vctrl as the loop bench measures it at tt with the oscillator
* running (692 fF, and 643 and 791 fF at slow and fast). The filter is set for this value.
* The oscillator here is a separate one, out of the circuit while the pump runs, because
* its second harmonic on vctrl would swamp the microvolt ripple that the spur is read from.
cvco vctrl 0 0.69p
.endif

* static halves, one pump on its own bias cell, in the circuit only for the dc sweeps
* The four halves share one ib_cp, as in the loop, so half_mismatch_pct is the
* mismatch inside a pump and leaves out the spread of ib_cp from one bias cell to the
* next, which moves up and down together.
.param s1=0 s2=0 s3=0 s4=0
.if (stat == 1)
vsu su 0 {s1*vdd}
vsub sub 0 {(1-s1)*vdd}
vsp sp 0 {s2*vdd}
vspb spb 0 {(1-s2)*vdd}
vsd sd 0 {s3*vdd}
vsdb sdb 0 {(1-s3)*vdd}
vsdp sdp 0 {s4*vdd}
vsdpb sdpb 0 {(1-s4)*vdd}
vsw_off off 0 0
xbs vdd 0 ibs ibvs ibcs ibds vms bias
xhs vdd 0 su sub sd sdb sp spb sdp sdpb ibs off vms hs pump
vhs hs dc 0
vdc dc 0 0.825
.endif

* second divider cell on the gain oscillator's first cell
* It is placed last, so that every other device draws the same mismatch in each sample as
* before the cell was added.
.if (osc == 1)
xkdiv2 vdd_osc 0 ib_cml kdivp kdivn 0 0 kdiv2p kdiv2n kdivmod2 div23_cml_second
cwkdiv2p kdiv2p 0 10f
cwkdiv2n kdiv2n 0 10f
.endif

.save i(vmeas) v(ref) v(div) v(up) v(dn) v(upp) v(dnp) v(vdd) v(mmsw) v(vctrl) i(vhs)
.save v(outp) v(outn) v(vctrl_osc) v(xosc.vgate) v(xosc.gp) v(xosc.gn)

.control
set num_threads=1
option method=trap

* Every tran makes a new plot, so results are carried in variables.
set bad = 0
set spe = 0
set tzero_mid = 0
set td_max = 0
set tped_min = 1
set tped_max = 0

* net charge per cycle at two to five skews, at each held voltage
* The skew that gives zero charge is taken back to the PFD pins, where the ref and div
* paths differ by the receiver and the divider buffer.
set charge_slope = 0
foreach v 0.45 0.825 1.2
  alterparam vhold = $v
  alterparam skew = 0
  reset
  tran 2p 21n 0 200p
  let sample = v(mmsw)[0]
  set sample = "$&sample"

  * charge of the cycle from 11 to 21 ns, by the trapezoid rule on the simulator's own steps
  * meas integ turns to Simpson's rules wherever two or three steps are equal, and across
  * the pump's steep edges that misplaces up to 1 fC. The window's ends are quiet. At tt,
  * in 1.9 ps steps, the second cycle's charge is within 0.002 fC of the third's (0.02 ps
  * of skew), so the runs stop after the second. With the pacer the zero-charge skews at
  * tt are within 0.04 ps of runs in 5 ps steps throughout, while 20 ps steps put them
  * up to 2.3 ps off.
  let nt = length(time)
  let tl = time[0,nt-2]
  let tr = time[1,nt-1]
  let iw = i(vmeas)
  let seg = 0.5*(iw[0,nt-2] + iw[1,nt-1])*(tr - tl)*(tl ge 11n)*(tr le 21n)
  let q0 = mean(seg)*length(seg)

  let pin0 = 1e30
  let tu = 1e30
  let tdn = 1e30
  let tup = 1e30
  let tdp = 1e30
  let vhalf = v(vdd)[0]/2
  meas tran pin0 trig v(ref) val=vhalf rise=2 targ v(div) val=vhalf rise=2
  meas tran tu trig v(up) val=vhalf rise=2 targ v(up) val=vhalf fall=2
  meas tran tdn trig v(dn) val=vhalf rise=2 targ v(dn) val=vhalf fall=2
  meas tran tup trig v(upp) val=vhalf rise=2 targ v(upp) val=vhalf fall=2
  meas tran tdp trig v(dnp) val=vhalf rise=2 targ v(dnp) val=vhalf fall=2
  let worst = max(max(abs(pin0), tu), max(max(tdn, tup), tdp))
  if worst > 1e29
    set bad = 1
  end
  set q0 = "$&q0"
  set pin0 = "$&pin0"
  let td_max = max($td_max, max(tu, tdn))
  let tped_min = min($tped_min, min(tup, tdp))
  let tped_max = max($tped_max, max(tup, tdp))
  set td_max = "$&td_max"
  set tped_min = "$&tped_min"
  set tped_max = "$&tped_max"

  * zero of the charge, secant steps
  * The charge is not a straight line in the skew near its zero, so the line through 0 and
  * 50 ps alone can miss the zero by tens of picoseconds. Each step keeps a pair of opposite
  * sign once there is one, otherwise the point nearer the zero, and steps go on until the
  * pair brackets the zero, three at most. After one step a zero extrapolated from one side
  * reads short where the charge flattens. A step within 1e-6 fC of zero also ends the
  * search, because the next one would land on it again and leave the pair without a slope.
  * Only the first held voltage runs at 50 ps. The later ones take their first step on its
  * slope, which lies within 2% of their own at tt, and pair that step with zero skew. The
  * search was checked on ideal currents with a known zero
  * (tests/cases/pfd_cp_zero_search.spice).
  set sa = 0
  set qa = $q0
  set paired = 0
  if $charge_slope = 0
    alterparam skew = 50p
    reset
    tran 2p 21n 0 200p
    let nt = length(time)
    let tl = time[0,nt-2]
    let tr = time[1,nt-1]
    let iw = i(vmeas)
    let seg = 0.5*(iw[0,nt-2] + iw[1,nt-1])*(tr - tl)*(tl ge 11n)*(tr le 21n)
    let q1 = mean(seg)*length(seg)
    let tline = -5e-11*$q0/(q1-$q0) + $pin0
    echo "held $v V: line through 0 and 50 ps gives $&tline s at the pins"
    set sb = 5e-11
    set qb = "$&q1"
    let charge_slope = (q1 - $q0)/5e-11
    set charge_slope = "$&charge_slope"
    set paired = 1
  end
  set step = 0
  while $step < 3
    if $paired = 1
      let sn = $sa - ($qa)*(($sb) - ($sa))/(($qb) - ($qa))
    else
      let sn = 0 - ($q0)/($charge_slope)
    end
    set sn = "$&sn"
    alterparam skew = $sn
    reset
    tran 2p 21n 0 200p
    let nt = length(time)
    let tl = time[0,nt-2]
    let tr = time[1,nt-1]
    let iw = i(vmeas)
    let seg = 0.5*(iw[0,nt-2] + iw[1,nt-1])*(tr - tl)*(tl ge 11n)*(tr le 21n)
    let qn = mean(seg)*length(seg)
    set qn = "$&qn"
    if $paired = 1
      let across = ($qa)*($qb) lt 0
      let newside = ($qn)*($qa) lt 0
      let fara = abs($qa) gt abs($qb)
      if across
        if newside
          set sb = $sn
          set qb = $qn
        else
          set sa = $sn
          set qa = $qn
        end
      else
        if fara
          set sa = $sn
          set qa = $qn
        else
          set sb = $sn
          set qb = $qn
        end
      end
    else
      set sb = $sn
      set qb = $qn
      set paired = 1
    end
    let across = ($qa)*($qb) lt 0
    let hit = abs($qn) lt 1e-21
    let found = across + hit - across*hit
    let step = $step + 1 + 3*found
    set step = "$&step"
  end
  if found = 0
    echo "held $v V: zero charge not bracketed, read from the two nearest skews"
  end
  let tzero = $sa - ($qa)*(($sb) - ($sa))/(($qb) - ($qa))
  let tpin = tzero + $pin0
  set tzero = "$&tzero"
  set tpin = "$&tpin"
  echo "held $v V: zero-charge skew $tpin s at the pins"
  let spe = max($spe, abs(tpin))
  set spe = "$&spe"
  if $v = 0.825
    set tzero_mid = "$&tzero"
  end
end

* A mismatch sample feeds only static_phase_error, so it stops here.
if $sample = 0

* static half currents over the control window
alterparam stat = 1
alterparam s1 = 1
reset
dc vdc 0.45 1.2 0.075
let ip1 = i(vhs)
set ip1_plot = "$curplot"
alterparam s1 = 0
alterparam s2 = 1
reset
dc vdc 0.45 1.2 0.075
let ip2 = i(vhs)
set ip2_plot = "$curplot"
alterparam s2 = 0
alterparam s3 = 1
reset
dc vdc 0.45 1.2 0.075
let in1 = -i(vhs)
set in1_plot = "$curplot"
alterparam s3 = 0
alterparam s4 = 1
reset
dc vdc 0.45 1.2 0.075
let in2 = -i(vhs)
alterparam s4 = 0
alterparam stat = 0
let ip1 = {$ip1_plot}.ip1
let ip2 = {$ip2_plot}.ip2
let in1 = {$in1_plot}.in1
let mis1 = 200*abs(ip1-in1)/(ip1+in1)
let mis2 = 200*abs(ip2-in2)/(ip2+in2)
let half_mismatch = max(vecmax(mis1), vecmax(mis2))
let icp_up = 1e30
let ip2_mid = 1e30
let icp_dn = 1e30
let in2_mid = 1e30
meas dc icp_up find ip1 at=0.825
meas dc ip2_mid find ip2 at=0.825
meas dc icp_dn find in1 at=0.825
meas dc in2_mid find in2 at=0.825
let worst = max(max(icp_up, ip2_mid), max(icp_dn, in2_mid))
if worst > 1e29
  set bad = 1
end
let icp_up_ua = 1e6*(icp_up + ip2_mid)
let icp_dn_ua = 1e6*(icp_dn + in2_mid)
let half_mismatch_pct = half_mismatch
set icp_up_ua = "$&icp_up_ua"
set icp_dn_ua = "$&icp_dn_ua"
set half_mismatch_pct = "$&half_mismatch_pct"

* oscillator gain at band 7 from two settled points around vmid
* The method follows the vco bench: 1 kohm to vctrl, and 16 cycles timed against the mean
* of the measured vctrl after the 16 cycles before have agreed within 1e-3. Both points
* start from the tank and gate bias state that a 40 ns run at vmid ends with, because from
* the operating point the varactor gate bias takes over 30 ns to settle at ss and -40 C.
* Blocks of 8 cycles, as in the vco bench, read Kvco 2% higher at ss and -40 C, where the
* gate bias is still moving 4 ns after the start.
alterparam rhold = 1m
alterparam pre = 0
alterparam osc = 1
alterparam pace = 0
alterparam vkv = 0.825
reset
op
let cms = (v(outp) + v(outn))/2
let vgs = v(xosc.vgate)
let gps = v(xosc.gp)
let gns = v(xosc.gn)
alterparam cmic = $&cms
alterparam kick = 0.1
alterparam vgic = $&vgs
alterparam gpic = $&gps
alterparam gnic = $&gns
reset
tran 8p 40n 26n 8p
let cm = (v(outp) + v(outn))/2
let vd = v(outp) - v(outn)
let cms = 1e30
let vgs = 1e30
let gps = 1e30
let gns = 1e30
meas tran cms avg cm from=28n to=40n
meas tran vgs avg v(xosc.vgate) from=28n to=40n
meas tran gps avg v(xosc.gp) from=28n to=40n
meas tran gns avg v(xosc.gn) from=28n to=40n
if cms > 1e29
  set bad = 1
end
alterparam cmic = $&cms
alterparam vgic = $&vgs
alterparam gpic = $&gps
alterparam gnic = $&gns
set fkv = 0
set vkvm = 0
foreach vk 0.75 0.90
  alterparam vkv = $vk
  reset
  tran 8p 20n 0 8p
  let vd = v(outp) - v(outn)
  let per_a = 1e30
  let per_b = 1e30
  let t_b = 1e30
  meas tran per_a trig vd val=0 td=4n rise=1 targ vd val=0 td=4n rise=17
  meas tran t_b when vd=0 td=4n rise=17
  meas tran per_b trig vd val=0 td=t_b rise=1 targ vd val=0 td=t_b rise=17
  let vkm = 0
  let t_c = t_b + per_b
  meas tran vkm avg v(vctrl_osc) from=t_b to=t_c
  if max(per_a, per_b) > 1e29
    set bad = 1
  end
  if abs(per_a/per_b - 1) > 1e-3
    echo "oscillator not settled at $vk V"
    set bad = 1
  end
  let fk = 16/per_b
  echo "oscillator at $&vkm V: $&fk Hz"
  let fkv = fk - $fkv
  let vkvm = vkm - $vkvm
  set fkv = "$&fkv"
  set vkvm = "$&vkvm"
end
let kvco = $fkv/$vkvm
if kvco le 0
  set bad = 1
end
set kvco = "$&kvco"
alterparam osc = 0
alterparam cmic = 0
alterparam kick = 0
alterparam vgic = 0
alterparam gpic = 0
alterparam gnic = 0

* locked ripple on the filter, preset to vmid, at the zero-charge skew
* The first harmonic read over 30 to 70 ns is within 4% (0.3 dB) of the one over 40 to 100 ns.
alterparam rhold = 1g
alterparam pre = 1
alterparam skew = $tzero_mid
reset
tran 5p 70n 0 20p
linearize v(vctrl)
let tw = time[6000,13999]
let yw = v(vctrl)[6000,13999]
let tm = mean(tw)
let ym = mean(yw)
let slope = mean((tw-tm)*(yw-ym))/mean((tw-tm)*(tw-tm))
let yd = yw - ym - slope*(tw-tm)
let ca = 2*mean(yd*cos(2*pi*1e8*tw))
let sa = 2*mean(yd*sin(2*pi*1e8*tw))
let a1 = sqrt(ca*ca + sa*sa)

end

if $bad = 0
  let static_phase_error_ps = 1e12*$spe
  let t_d_ps = 1e12*$td_max
  let t_ped_min_ps = 1e12*$tped_min
  let t_ped_max_ps = 1e12*$tped_max
  let t_on_ps = t_d_ps + t_ped_max_ps
  if $sample = 0
    let icp_up_ua = $icp_up_ua
    let icp_dn_ua = $icp_dn_ua
    let half_mismatch_pct = $half_mismatch_pct
    * narrowband FM, sideband over carrier is Kvco A1 / (2 f_ref)
    let kvco_mhz_v = $kvco/1e6
    let ref_spur_dbc = 20*log10($kvco*a1/2e8)
    print static_phase_error_ps t_d_ps t_ped_min_ps t_ped_max_ps t_on_ps icp_up_ua icp_dn_ua half_mismatch_pct kvco_mhz_v ref_spur_dbc
  else
    print static_phase_error_ps t_d_ps t_ped_min_ps t_ped_max_ps t_on_ps
  end
else
  echo "pfd_cp: a measurement failed, no figures printed"
end
shell sh $ROOT/benches/run_time.sh
.endc
.end
