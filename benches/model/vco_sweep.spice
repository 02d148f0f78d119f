vco_sweep: oscillator frequency against vctrl in one band

.include header.spice
.include cells.spice

.param band=7
.param vctrl=0.825

* supplies
vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd}

* bias, other outputs loaded by their next stage's diode
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* control voltage through the filter's output resistor
vctl vfilt 0 {vctrl}
rfilt vfilt vctrl 22k

* band code through 1 kohm drivers
vb0 d0 0 {vdd*(band-2*floor(band/2))}
vb1 d1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 d2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 d3 0 {vdd*floor(band/8)}
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k

xdut vdd_osc 0 vctrl b0 b1 b2 b3 ib_vco outp outn vco

* first divider cell dividing by two, and the quadrature divider
xdiv vdd 0 ib_cml outp outn 0 0 divp divn divmod div23_cml
xquad vdd 0 ib_cml outp outn ip in qp qn quad_div
cwdivp divp 0 10f
cwdivn divn 0 10f
cwdivmod divmod 0 5f
cwip ip 0 20f
cwin in 0 20f
cwqp qp 0 20f
cwqn qn 0 20f

.ic v(outp)=1.0 v(outn)=0.8

.control
set num_threads=1
option method=trap

* The varactor bias and the amplitude settle within 10 ns to 0.02 %, so ten periods
* are timed from there, by the zero crossings of the differential output as in the
* oscillator bench.
foreach point 0.45 0.6375 0.825 1.0125 1.2
  alterparam vctrl = $point
  reset
  tran 7p 14.5n 0 7p
  let vd = v(outp) - v(outn)
  let per = 0
  meas tran per trig vd val=0 td=10n rise=1 targ vd val=0 td=10n rise=11
  if per <= 0
    echo "vco_sweep: no oscillation at vctrl $point"
    quit 1
  end
  let f_hz = 10/per
  echo "vctrl = $point"
  print f_hz
end
.endc

.end
