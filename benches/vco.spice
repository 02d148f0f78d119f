vco bench: band coverage, overlap, gain, reach and drift

* supplies
vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd}

* bias, with the other outputs loaded by their next stage's diode
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* control voltage through the filter's output resistor
vctl vfilt 0 dc 0.825 ac 0
rfilt vfilt vctrl 28k

* band code through 1 kohm drivers
vb0 d0 0 0
vb1 d1 0 0
vb2 d2 0 0
vb3 d3 0 0
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k

xdut vdd_osc 0 vctrl b0 b1 b2 b3 ib_vco outp outn vco

* first divider cell, dividing by two, and the quadrature divider
xdiv vdd 0 ib_cml outp outn 0 0 divp divn divmod div23_cml
xquad vdd 0 ib_cml outp outn ip in qp qn quad_div
Cwdivp divp 0 10f ; wire estimate, with the converter input
Cwdivn divn 0 10f ; wire estimate, with the converter input
Cwdivmod divmod 0 5f ; wire estimate, with the next 2/3 cell
Cwip ip 0 20f ; wire estimate, with two converter inputs
Cwin in 0 20f ; wire estimate, with two converter inputs
Cwqp qp 0 20f ; wire estimate, with two converter inputs
Cwqn qn 0 20f ; wire estimate, with two converter inputs

* start-up kick
.ic v(outp)=1.0 v(outn)=0.8

.control
set num_threads=1
option method=trap

* results in the const plot, zero until measured
op
let vnom_op = v(vdd)
set pl = $curplot
setplot const
let vnom = {$pl}.vnom_op
destroy $pl
let fl = 0*vector(16)
let fm = 0*vector(16)
let fh = 0*vector(16)
let am = 0*vector(16)
let aw = 0*vector(16)
let kv = 0*vector(3)
let fd = 0*vector(27)
let idd = 0
let cv = 0
let dq = 0*vector(2)
let dw = 0*vector(2)

* vctrl capacitance at band 7 and vmid
alter vb0 dc = $&vnom
alter vb1 dc = $&vnom
alter vb2 dc = $&vnom
alter vctl ac = 1
ac lin 1 100k 100k
let cval = abs(imag(i(vctl)))/(2*pi*100e3)
set pl = $curplot
setplot const
let cv = {$pl}.cval
alter vctl ac = 0

* every band at the window ends and vmid
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = vnom*($code - 2*floor($code/2))
  let level1 = vnom*(floor($code/2) - 2*floor($code/4))
  let level2 = vnom*(floor($code/4) - 2*floor($code/8))
  let level3 = vnom*floor($code/8)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  foreach point 0 1 2
    if $point = 0
      alter vctl dc = 0.45
    end
    if $point = 1
      alter vctl dc = 0.825
    end
    if $point = 2
      alter vctl dc = 1.2
    end
    tran 7p 26n 0 7p
    let vd = v(outp) - v(outn)
    meas tran per trig vd val=0 td=16n rise=1 targ vd val=0 td=16n rise=21 > /dev/null
    meas tran vhi max vd from=16n to=26n > /dev/null
    meas tran vlo min vd from=16n to=26n > /dev/null
    meas tran iosc avg i(vosc) from=16n to=26n > /dev/null
    let vdiv = v(divp) - v(divn)
    let dper = 0
    let dhi = 0
    let dlo = 0
    meas tran dper trig vdiv val=0 td=16n rise=1 targ vdiv val=0 td=16n rise=9 > /dev/null
    meas tran dhi max vdiv from=16n to=26n > /dev/null
    meas tran dlo min vdiv from=16n to=26n > /dev/null
    let fval = 20/per/1e9
    let dratio = 0
    if dper > 0
      let dratio = 8/dper/1e9/fval
    end
    let dswing = (dhi - dlo)/2
    let aval = (vhi - vlo)/2
    let ival = abs(iosc)*1e3
    set pl = $curplot
    setplot const
    if $point = 0
      let fl[$code] = {$pl}.fval
    end
    if $point = 1
      let fm[$code] = {$pl}.fval
      let am[$code] = {$pl}.aval
      if $code = 7
        let idd = {$pl}.ival
      end
      if $code = 0
        let dq[0] = {$pl}.dratio
        let dw[0] = {$pl}.dswing
      end
      if $code = 15
        let dq[1] = {$pl}.dratio
        let dw[1] = {$pl}.dswing
      end
    end
    if $point = 2
      let fh[$code] = {$pl}.fval
    end
    let anow = {$pl}.aval
    if $point = 0
      let aw[$code] = anow
    end
    if anow < aw[$code]
      let aw[$code] = anow
    end
    destroy $pl
  end
end

* gain at vmid, bands 0, 7 and 15
let slot = 0
foreach code 0 7 15
  let level0 = vnom*($code - 2*floor($code/2))
  let level1 = vnom*(floor($code/2) - 2*floor($code/4))
  let level2 = vnom*(floor($code/4) - 2*floor($code/8))
  let level3 = vnom*floor($code/8)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vctl dc = 0.775
  tran 7p 26n 0 7p
  let vd = v(outp) - v(outn)
  meas tran per trig vd val=0 td=16n rise=1 targ vd val=0 td=16n rise=21 > /dev/null
  let flo = 20/per/1e9
  set plo = $curplot
  alter vctl dc = 0.875
  tran 7p 26n 0 7p
  let vd = v(outp) - v(outn)
  meas tran per trig vd val=0 td=16n rise=1 targ vd val=0 td=16n rise=21 > /dev/null
  let fhi = 20/per/1e9
  set phi = $curplot
  setplot const
  let kv[slot] = ({$phi}.fhi - {$plo}.flo)*1e3/0.1
  let slot = slot + 1
  destroy $plo
  destroy $phi
end

* Fixed-band drift at vmid over temperature and supply. This runs last because it moves
* the temperature away from the corner's own.
alter vctl dc = 0.825
let slot = 0
foreach code 0 7 15
  let level0 = vnom*($code - 2*floor($code/2))
  let level1 = vnom*(floor($code/2) - 2*floor($code/4))
  let level2 = vnom*(floor($code/4) - 2*floor($code/8))
  let level3 = vnom*floor($code/8)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  foreach celsius -40 27 125
    option temp = $celsius
    foreach supply 1.71 1.8 1.89
      alter vsup dc = $supply
      alter vosc dc = $supply
      tran 7p 26n 0 7p
      let vd = v(outp) - v(outn)
      meas tran per trig vd val=0 td=16n rise=1 targ vd val=0 td=16n rise=21 > /dev/null
      let fval = 20/per/1e9
      set pl = $curplot
      setplot const
      let fd[slot] = {$pl}.fval
      let slot = slot + 1
      destroy $pl
    end
  end
end

* figures
setplot const
let lowest = vecmin(fl)
let measured = lowest
if vecmin(fm) < measured
  let measured = vecmin(fm)
end
if vecmin(fh) < measured
  let measured = vecmin(fh)
end
if vecmin(fd) < measured
  let measured = vecmin(fd)
end
if vecmin(kv) le 0
  let measured = 0
end
if measured le 0
  echo "vco bench: a frequency measurement failed, no figures printed"
  quit 1
end

let f_min_ghz = vecmin(fl)
if vecmin(fh) < f_min_ghz
  let f_min_ghz = vecmin(fh)
end
let f_max_ghz = vecmax(fh)
if vecmax(fl) > f_max_ghz
  let f_max_ghz = vecmax(fl)
end

let overlap_min = 100
let reach_up_steps = 100
let reach_down_steps = 100
let reach_pct = 100
let reach_up_pct = 100
let reach_down_pct = 100
let k = 0
while k < 16
  if k = 0
    let step = fm[1] - fm[0]
  else
    if k = 15
      let step = fm[15] - fm[14]
    else
      let step = (fm[k+1] - fm[k-1])/2
    end
  end
  let up = (fh[k] - fm[k])/step
  let down = (fm[k] - fl[k])/step
  if up < reach_up_steps
    let reach_up_steps = up
  end
  if down < reach_down_steps
    let reach_down_steps = down
  end
  let up_pct = 100*(fh[k]/fm[k] - 1)
  let down_pct = 100*(1 - fl[k]/fm[k])
  if up_pct < reach_up_pct
    let reach_up_pct = up_pct
  end
  if down_pct < reach_down_pct
    let reach_down_pct = down_pct
  end
  if k < 15
    let overlap = (fh[k] - fl[k+1])/(fm[k+1] - fm[k])
    if overlap < overlap_min
      let overlap_min = overlap
    end
  end
  let k = k + 1
end

let drift_pct = 0
let slot = 0
while slot < 3
  let first = 9*slot
  let band_max = vecmax(fd[first,first+8])
  let band_min = vecmin(fd[first,first+8])
  let change = 100*(band_max/band_min - 1)
  if change > drift_pct
    let drift_pct = change
  end
  let slot = slot + 1
end
let reach_pct = reach_up_pct
if reach_down_pct < reach_pct
  let reach_pct = reach_down_pct
end
let reach_margin_pct = reach_pct - 0.7 - drift_pct

let kvco_b0_mhz_v = kv[0]
let kvco_b7_mhz_v = kv[1]
let kvco_b15_mhz_v = kv[2]
let vctrl_cap_ff = cv*1e15
let swing_v = am[7]
let swing_min_v = vecmin(aw)
if vecmin(am) < swing_min_v
  let swing_min_v = vecmin(am)
end
let idd_ma = idd
let kvco_spread = vecmax(kv)/vecmin(kv)

* first divider cell at half rate, bands 0 and 15
let div_toggle_ok = 1
let k = 0
while k < 2
  if abs(2*dq[k] - 1) > 0.005
    let div_toggle_ok = 0
  end
  if dw[k] < 0.2
    let div_toggle_ok = 0
  end
  let k = k + 1
end

print f_min_ghz f_max_ghz overlap_min
print kvco_b0_mhz_v kvco_b7_mhz_v kvco_b15_mhz_v kvco_spread
print reach_up_steps reach_down_steps reach_up_pct reach_down_pct
print drift_pct reach_margin_pct
print vctrl_cap_ff swing_v swing_min_v idd_ma
print div_toggle_ok
.endc

.end
