vco bench: band coverage, overlap, gain, reach, drift, swing and divider toggling

* supplies
vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd}

* bias, with the other outputs loaded by their next stage's diode
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Control voltage through 1 kohm. The filter's 12 kohm output resistor and the varactor
* load settle in about 10 ns, a pole of the loop that leaves the static curve alone, so
* the static points are taken with a stiffer source and timed against the measured vctrl.
vctl vfilt 0 dc 0.825 ac 0
rfilt vfilt vctrl 1k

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
set wr_singlescale
set wr_vecnames
option method=trap

op
let vnom = v(vdd)
let vnom_const = vnom
set pl = $curplot
setplot const
let vnom = {$pl}.vnom_const
destroy $pl

* vctrl capacitance at band 7 and vmid
alter vb0 dc = $&vnom
alter vb1 dc = $&vnom
alter vb2 dc = $&vnom
alter vctl ac = 1
ac lin 1 100k 100k
let cval = abs(imag(i(vctl)))/(2*pi*100e3)
let vctrl_cap_ff = cval*1e15
print vctrl_cap_ff
destroy $curplot
alter vctl ac = 0

* Every run settles for 18 ns and keeps the last 18 ns, which osc_measure.py times
* over a fixed count of cycles after checking that swing and frequency have settled.

* every band at five control points
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = vnom*($code - 2*floor($code/2))
  let level1 = vnom*(floor($code/2) - 2*floor($code/4))
  let level2 = vnom*(floor($code/4) - 2*floor($code/8))
  let level3 = vnom*floor($code/8)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  foreach control 0.45 0.75 0.825 0.90 1.20
    alter vctl dc = $control
    tran 8p 36n 18n 8p
    let vd = v(outp) - v(outn)
    let vdiv = v(divp) - v(divn)
    let vqi = v(ip) - v(in)
    let vqq = v(qp) - v(qn)
    let vc = v(vctrl)
    let iosc = i(vosc)
    wrdata osc_b{$code}_v{$control}.dat vd vdiv vqi vqq vc iosc
    destroy $curplot
  end
end

* Fixed-band drift at vmid at the four ends of temperature and supply and at 27 C and
* 1.8 V (points 0 to 4). This runs last because it moves the temperature away from the
* corner's own.
alter vctl dc = 0.825
foreach code 0 7 15
  let level0 = vnom*($code - 2*floor($code/2))
  let level1 = vnom*(floor($code/2) - 2*floor($code/4))
  let level2 = vnom*(floor($code/4) - 2*floor($code/8))
  let level3 = vnom*floor($code/8)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  foreach point 0 1 2 3 4
    let celsius = 125 - 165*floor($point/2)
    let supply = 1.71 + 0.18*($point - 2*floor($point/2))
    if $point = 4
      let celsius = 27
      let supply = 1.8
    end
    option temp = $&celsius
    alter vsup dc = $&supply
    alter vosc dc = $&supply
    tran 8p 36n 18n 8p
    let vd = v(outp) - v(outn)
    let vdiv = v(divp) - v(divn)
    let vqi = v(ip) - v(in)
    let vqq = v(qp) - v(qn)
    let vc = v(vctrl)
    let iosc = i(vosc)
    wrdata drift_b{$code}_p{$point}.dat vd vdiv vqi vqq vc iosc
    destroy $curplot
  end
end
.endc

.end
