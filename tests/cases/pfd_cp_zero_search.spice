* pfd_cp zero search on currents with a known zero
* Ideal current pulses into a held node stand in for the pump, so the charge of a cycle is
* known in closed form. The cases run in turn like the bench's held voltages, so only the
* first runs at 50 ps and the later two step from 0 on its slope (6.4e-5 C/s).
* Case 1 bends at a skew of 20 ps and has its zero at 88 ps, where the line through 0 and
* 50 ps gives 73.75 ps and the search 88.0 ps. Case 0 bends at -20 ps and has its zero at
* -28.71 ps. Its step lands at -50.31 ps, past the bend, so the line through 0 and that
* step reads -25.95 ps. Case 2 is case 0 without the bend, a straight line with its zero at
* -37 ps, which the search reads exactly. The search is a copy of the one in
* benches/pfd_cp.spice, with the same trapezoid sum for the charge. Its "held" lines print
* the case in place of a voltage.
* Charge of pulse(0 I td 10p 10p pw) is I (pw + 10 ps).
* case 1: 100 uA (1 ns + skew) - 100 uA 1.04 ns - 60 uA max(2 ps, skew - 18 ps)
* case 0: 100 uA (1 ns + skew) - 100 uA 0.963 ns - 40 uA max(2 ps, -skew - 18 ps)
* case 2: 100 uA (1 ns + skew) - 100 uA 0.963 ns

.param skew=0 cs=1 kink=1 wd={cs*1.04n + (1-cs)*0.963n} ik={kink*(cs*60u + (1-cs)*40u)}
.param wk={max(2p, cs*(skew-18p) + (1-cs)*(-skew-18p))}
iu 0 a pulse(0 100u 12n 10p 10p {1n+skew} 10n)
id a 0 pulse(0 100u 12n 10p 10p {wd} 10n)
ik a 0 pulse(0 {ik} 13.5n 10p 10p {wk} 10n)
vmeas a hold 0
vhold hold 0 0.45

.control
set num_threads=1
option method=trap
set charge_slope = 0
foreach v 1 0 2
  if $v = 2
    alterparam cs = 0
    alterparam kink = 0
  else
    alterparam cs = $v
  end
  alterparam skew = 0
  reset
  tran 2p 21n 0 200p
  let nt = length(time)
  let tl = time[0,nt-2]
  let tr = time[1,nt-1]
  let iw = i(vmeas)
  let seg = 0.5*(iw[0,nt-2] + iw[1,nt-1])*(tr - tl)*(tl ge 11n)*(tr le 21n)
  let q0 = mean(seg)*length(seg)
  set q0 = "$&q0"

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
    let tline = -5e-11*$q0/(q1-$q0) + 0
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
  let tpin = tzero + 0
  set tzero = "$&tzero"
  set tpin = "$&tpin"
  echo "held $v V: zero-charge skew $tpin s at the pins"
end
.endc
.end
