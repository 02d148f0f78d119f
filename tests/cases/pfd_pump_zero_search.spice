* pfd_pump zero search on currents with a known zero
* Ideal current pulses into a held node stand in for the pump, so the charge of a cycle is
* known in closed form, and ideal ref and div edges 10 ps apart stand in for the pins. Case 1
* bends at a skew of 20 ps and has its zero at 88 ps, 98 ps at the pins. Case 2 bends at
* -20 ps and has its zero at -28.71 ps, -18.71 ps at the pins, with the bend between the
* search's last two points. The loop and the figure below are the bench's, read over the
* same second cycle, and its "held" lines print the case (1 or 0) in place of a voltage.
* Charge of pulse(0 I td 10p 10p pw) is I (pw + 10 ps).
* case 1: 100 uA (1 ns + skew) - 100 uA 1.04 ns - 60 uA max(2 ps, skew - 18 ps)
* case 2: 100 uA (1 ns + skew) - 100 uA 0.963 ns - 40 uA max(2 ps, -skew - 18 ps)

.param skew=0 cs=1 wd={cs*1.04n + (1-cs)*0.963n} ik={cs*60u + (1-cs)*40u}
.param wk={max(2p, cs*(skew-18p) + (1-cs)*(-skew-18p))}
vdd vdd 0 1.8
vref ref 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)
vdiv div 0 pulse(0 1.8 2.01n 100p 100p 4.9n 10n)
iu 0 a pulse(0 100u 12n 10p 10p {1n+skew} 10n)
id a 0 pulse(0 100u 12n 10p 10p {wd} 10n)
ik a 0 pulse(0 {ik} 13.5n 10p 10p {wk} 10n)
vmeas a hold 0
vhold hold 0 0.45

.control
set num_threads=1
option method=trap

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
foreach v 1 0
  alterparam cs = $v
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
.endc
.end
