* pfd_pump: PFD and split pump alone, static phase error over the control window

.param vhold=0.825 skew=0 tref=2n

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias

* time-step pacer, on its own node
* The sine on the pacer's capacitor holds the step near 5 ps in the second cycle, from
* just after the reference edge until about 0.6 ns after the pedestal has ended (3 ns
* after the edge at tt), and lets the quiet rest of each cycle take up to 200 ps.
* Breakpoints can't do this cheaply, since ngspice cuts the step to a tenth after each one
* and restarts with a backward Euler step. The first cycle only settles the pump, but the
* state it leaves carries into the second, so its edges are paced too, the rising ones at
* 5 GHz and the falling clock edges at 30 GHz. Left at 200 ps, the falling edges put the
* second cycle's charge 0.023 fC low in a mismatch draw at tt and 0.45 V.
vpenv penv 0 pulse(0 1 {tref+min(skew,0)+0.1n} 0.1n 0.1n {3.4n+abs(skew)} 10n)
vpfall pfall 0 pulse(0 1 {tref+min(skew,0)+4.9n} 0.1n 0.1n {0.6n+abs(skew)} 1)
bpace pace 0 v = (v(penv) + v(pfall))*sin(2*pi*(time < {tref+4.5n} ? 5G : 30G)*time)
cpace pace 0 1p

* the oscillator's and the CML reference's diodes on the bias outputs this bench leaves unused
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reference through 50 ohm into a kit buffer, 300 ps 10-90% edges
* buf_16 gives ref the reference receiver's edge (31 against 32 ps, 20-80% at tt). The
* figure at the pins moves with the ref edge: a buf_4 edge of 83 ps reads 20 ps later.
vref refs 0 pulse(0 {vdd} {tref} 375p 375p 4.625n 10n)
rref refs refin 50
cwrefin refin 0 10f
xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_16

* logic clock load on ref, and the lock detector's flip-flop sampling win
xfflog ref win vdd 0 0 vdd vdd qlog sky130_fd_sc_hd__dfrtp_1
xclkbuf ref 0 0 vdd vdd clklog sky130_fd_sc_hd__buf_4
cwref ref 0 20f
cwclk clklog 0 20f
cwwin win 0 10f

* divider output through 50 ohm into the divider's own output buffer
vdiv divs 0 pulse(0 {vdd} {tref+skew} 375p 375p 4.625n 10n)
rdiv divs divin 50
xdivbuf divin 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cwdiv div 0 10f

* logic controls through their buffers
* en rises just before the first edge, so every flip-flop starts reset and the pump
* starts tri-stated, as when the sequencer closes the loop.
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
vped peds 0 {vdd}
vpre pres 0 0
xbufen ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufped peds 0 0 vdd vdd ped_en sky130_fd_sc_hd__buf_2
xbufpre pres 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* PFD and pump, output held by the bench
xpfd vdd 0 ib_dly ref div en ped_en up upb dn dnb upp uppb dnp dnpb win pfd
xcp vdd 0 up upb dn dnb upp uppb dnp dnpb ib_cp preset vmid pout pump
vmeas pout hold 0
vhold hold 0 {vhold}

* KLU reads each cycle's charge within 0.001 fC of the default solver, in about two thirds
* of the CPU time
.options klu

.control
set num_threads=1
option method=trap
save i(vmeas) v(ref) v(div) v(vdd)

* Every tran makes a new plot, so results are carried in variables. A failed let leaves a
* variable from the run before, so each result starts at 1e30 in its own plot and is checked.
set bad = 0
set spe = 0

* zero of the net charge per cycle, at each held voltage
* Three to five runs a point: skews of 0 and 50 ps give a line, as in the pfd_cp bench, and
* secant steps from the pair refine it. The skew that gives zero charge is then taken back
* to the PFD pins, where the ref and div paths differ by their buffers. The charge is read
* over the second cycle (11 to 21 ns), which is not yet fully settled. The stack nodes of
* the pedestal reset gate creep from their operating point for some 50 ns, and in a
* mismatch draw at tt and 0.45 V the charge reads 0.07 fC above that of the seventh cycle.
foreach v 0.45 0.825 1.2
  alterparam vhold = $v
  alterparam skew = 0
  reset
  tran 2p 21n 0 200p

  * charge by the trapezoid rule on the simulator's own steps
  * meas integ turns to Simpson's rules where two or three steps are equal, which
  * misplaces up to 1 fC across the pump's steep edges. Each run stops where the
  * window ends, at 21 ns.
  let q = 1e30
  let nt = length(time)
  let tl = time[0,nt-2]
  let tr = time[1,nt-1]
  let iw = i(vmeas)
  let seg = 0.5*(iw[0,nt-2] + iw[1,nt-1])*(tr - tl)*(tl ge 11n)*(tr le 21n)
  let q = mean(seg)*length(seg)

  let pin0 = 1e30
  let vhalf = v(vdd)[0]/2
  meas tran pin0 trig v(ref) val=vhalf rise=2 targ v(div) val=vhalf rise=2
  if max(abs(pin0), abs(q)) > 1e29
    set bad = 1
  end
  set q0 = "$&q"
  set pin0 = "$&pin0"

  alterparam skew = 50p
  reset
  tran 2p 21n 0 200p
  let q = 1e30
  let nt = length(time)
  let tl = time[0,nt-2]
  let tr = time[1,nt-1]
  let iw = i(vmeas)
  let seg = 0.5*(iw[0,nt-2] + iw[1,nt-1])*(tr - tl)*(tl ge 11n)*(tr le 21n)
  let q = mean(seg)*length(seg)
  if abs(q) > 1e29
    set bad = 1
  end
  set q1 = "$&q"
  let tline = -5e-11*($q0)/(($q1) - ($q0)) + $pin0
  echo "held $v V: line through 0 and 50 ps gives $&tline s at the pins"

  * secant steps
  * The charge bends near its zero, so each step keeps a pair of opposite sign once there
  * is one, otherwise the point nearer the zero. Steps go on until the pair brackets the
  * zero, three at most, because most points are not bracketed after the first, and a
  * zero extrapolated from there can read several ps short (-90.75 against about -96.7 ps
  * in sample 5 at 0.45 V).
  set sa = 0
  set qa = $q0
  set sb = 5e-11
  set qb = $q1
  set step = 0
  while $step < 3
    let sn = $sa - ($qa)*(($sb) - ($sa))/(($qb) - ($qa))
    set sn = "$&sn"
    alterparam skew = $sn
    reset
    tran 2p 21n 0 200p
    let q = 1e30
    let nt = length(time)
    let tl = time[0,nt-2]
    let tr = time[1,nt-1]
    let iw = i(vmeas)
    let seg = 0.5*(iw[0,nt-2] + iw[1,nt-1])*(tr - tl)*(tl ge 11n)*(tr le 21n)
    let q = mean(seg)*length(seg)
    if abs(q) > 1e29
      set bad = 1
    end
    set qn = "$&q"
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
    let across = ($qa)*($qb) lt 0
    let step = $step + 1 + 3*across
    set step = "$&step"
  end
  let across = ($qa)*($qb) lt 0
  if across = 0
    echo "held $v V: zero charge not bracketed, read from the two nearest skews"
  end
  let tpin = 1e30
  let tpin = $sa - ($qa)*(($sb) - ($sa))/(($qb) - ($qa)) + $pin0
  if abs(tpin) > 1e29
    set bad = 1
  end
  set tpin = "$&tpin"
  echo "held $v V: zero-charge skew $tpin s at the pins"
  let spe = max($spe, abs(tpin))
  set spe = "$&spe"
end

if $bad = 0
  let static_phase_error_ps = 1e12*$spe
  print static_phase_error_ps
else
  echo "pfd_pump: a measurement failed, no figures printed"
end
shell sh $ROOT/benches/run_time.sh
.endc
.end
