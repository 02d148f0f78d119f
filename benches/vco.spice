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
.param control=0.825
vctl vfilt 0 dc {control} ac 0
rfilt vfilt vctrl 1k

* band code through 1 kohm drivers
.param code=7
vb0 d0 0 {vdd*(code-2*floor(code/2))}
vb1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 d3 0 {vdd*floor(code/8)}
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k

xdut vdd_osc 0 vctrl b0 b1 b2 b3 ib_vco outp outn vco

* first divider cell, dividing by two, loaded by the second cell as in the divider, and the
* quadrature divider
xdiv vdd 0 ib_cml outp outn divmod2 0 divp divn divmod div23_cml
xdiv2 vdd 0 ib_cml divp divn 0 0 div2p div2n divmod2 div23_cml_second
xquad vdd 0 ib_cml outp outn ip in qp qn quad_div
Cwdivmod divmod 0 2f ; wire estimate, left open as in the divider
Cwdiv2p div2p 0 10f ; wire estimate, with the converter input
Cwdiv2n div2n 0 10f ; wire estimate, with the converter input
Cwip ip 0 20f ; wire estimate, with two converter inputs
Cwin in 0 20f ; wire estimate, with two converter inputs
Cwqp qp 0 20f ; wire estimate, with two converter inputs
Cwqn qn 0 20f ; wire estimate, with two converter inputs

* start from the settled state
* A start from the operating point leaves the varactor gate bias 20 mV (tt) to 35 mV
* (ss, -40 C) below its running value, and vgate with the two coupling capacitors then
* settles over 30 ns or more, moving the frequency by up to 5e-3. Each group of runs
* therefore starts from the tank common mode and gate biases that a long run at band 7
* and vmid ends with. The swing can't be preset that way, because a differential .ic
* drives a DC current through the coil at the operating point, so the usual 0.2 V kick
* starts each run.
.param cmic=0.9 vgic=1.1 gpic=1.1 gnic=1.1
.ic v(outp)={cmic+0.1} v(outn)={cmic-0.1} v(xdut.vgate)={vgic} v(xdut.gp)={gpic} v(xdut.gn)={gnic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* starting values from the operating point
op
let cmic = (v(outp) + v(outn))/2
let vgic = v(xdut.vgate)
let gpic = v(xdut.gp)
let gnic = v(xdut.gn)
alterparam cmic = $&cmic
alterparam vgic = $&vgic
alterparam gpic = $&gpic
alterparam gnic = $&gnic

* vctrl capacitance at band 7 and vmid
alter vctl ac = 1
ac lin 1 100k 100k
let cval = abs(imag(i(vctl)))/(2*pi*100e3)
let vctrl_cap_ff = cval*1e15
print vctrl_cap_ff
destroy $curplot
alter vctl ac = 0

* Every group of runs opens with a 44 ns run, whose last 12 ns give the starting state of
* the others. Those run for 16 ns and keep the last 14 ns. vco_figures.py times the last 8
* cycles and checks swing and frequency against the 8 before. At ss and 125 C the smallest
* swings (band 0 and 1 at 0.45 V) still fall by 3% between the two blocks of a 13 ns run.

* every band at five control points
alterparam code = 7
alterparam control = 0.825
reset
tran 8p 44n 26n 8p
let cm = (v(outp) + v(outn))/2
let vd = v(outp) - v(outn)
meas tran cms avg cm from=32n to=44n
meas tran vgs avg v(xdut.vgate) from=32n to=44n
meas tran gps avg v(xdut.gp) from=32n to=44n
meas tran gns avg v(xdut.gn) from=32n to=44n
let vdiv = v(divp) - v(divn)
let vqi = v(ip) - v(in)
let vqq = v(qp) - v(qn)
let vc = v(vctrl)
let iosc = i(vosc)
wrdata osc_b7_v0.825.dat vd vdiv vqi vqq vc iosc
alterparam cmic = $&cms
alterparam vgic = $&vgs
alterparam gpic = $&gps
alterparam gnic = $&gns
destroy $curplot
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  foreach control 0.45 0.75 0.825 0.90 1.20
    set again = 0
    if $code = 7
      if $control = 0.825
        set again = 1
      end
    end
    if $again = 0
      alterparam control = $control
      reset
      tran 8p 16n 2n 8p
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
end

* Fixed-band drift at vmid at the four ends of temperature and supply and at 27 C and
* 1.8 V (points 0 to 4). This runs last because it moves the temperature away from the
* corner's own. Band 0 opens each point with the long run.
alterparam control = 0.825
foreach point 0 1 2 3 4
  let celsius = 125 - 165*floor($point/2)
  let supply = 1.71 + 0.18*($point - 2*floor($point/2))
  if $point = 4
    let celsius = 27
    let supply = 1.8
  end

  * starting values from this point's operating point
  alterparam code = 0
  reset
  option temp = $&celsius
  alter vsup dc = $&supply
  alter vosc dc = $&supply
  op
  let cms = (v(outp) + v(outn))/2
  let vgs = v(xdut.vgate)
  let gps = v(xdut.gp)
  let gns = v(xdut.gn)
  alterparam cmic = $&cms
  alterparam vgic = $&vgs
  alterparam gpic = $&gps
  alterparam gnic = $&gns
  destroy $curplot

  foreach code 0 7 15
    alterparam code = $code
    reset
    option temp = $&celsius
    alter vsup dc = $&supply
    alter vosc dc = $&supply
    if $code = 0
      tran 8p 44n 26n 8p
      let cm = (v(outp) + v(outn))/2
      let vd = v(outp) - v(outn)
      meas tran cms avg cm from=32n to=44n
      meas tran vgs avg v(xdut.vgate) from=32n to=44n
      meas tran gps avg v(xdut.gp) from=32n to=44n
      meas tran gns avg v(xdut.gn) from=32n to=44n
      alterparam cmic = $&cms
      alterparam vgic = $&vgs
      alterparam gpic = $&gps
      alterparam gnic = $&gns
    else
      tran 8p 16n 2n 8p
    end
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
