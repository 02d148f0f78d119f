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
* The slow state of a run is the charge on the varactor gates gp and gn, which settles
* through 5 kohm and vgate with a time constant of about 15 ns. A start from averaged node
* voltages with the 0.2 V kick leaves that charge several mV off, because the kick itself
* moves the gates through the coupling capacitors and the growing swing pulls their mean
* down on the nonlinear varactor. The frequency then creeps by 3e-4 to 5e-4 over the next
* 40 ns. So every run starts from the state of the run before it: tank common mode and
* vgate as it ended, a kick sized to give its swing at once, the gates moved with the kick
* by their share of it (the ratio of gate to tank swing), and the gates lifted by rho, the
* drop of their mean over the first cycles that the run before it measured.
.param cmic=0.9 vgic=1.1 gic=1.1 kick=0.1 share=0.8
.ic v(outp)={cmic+kick} v(outn)={cmic-kick} v(xdut.vgate)={vgic}
+ v(xdut.gp)={gic+share*kick} v(xdut.gn)={gic-share*kick}

* KLU runs these transients 5 to 8% faster than the default solver, to within 1 mV
.options klu

.save v(outp) v(outn) v(divp) v(divn) v(ip) v(in) v(qp) v(qn) v(vctrl) i(vosc) i(vctl)
+ v(xdut.vgate) v(xdut.gp) v(xdut.gn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* vctrl capacitance at band 7 and vmid
alter vctl ac = 1
ac lin 1 100k 100k
let cval = abs(imag(i(vctl)))/(2*pi*100e3)
let vctrl_cap_ff = cval*1e15
print vctrl_cap_ff
destroy $curplot
alter vctl ac = 0

* Runs and their order
* Bands are swept up and down in turn at each control point, so that each run follows a
* neighbour whose state differs little, and the kick follows the swing from band to band.
* A control point opens with two short runs that are not kept, because vctrl moves rho,
* the swing and the common mode, and the sweep opens with three from the operating point,
* the first 30 periods long. A kept run lasts 17.2 periods of the run before it plus
* 0.4 ns (1.2 ns at the first control point, where the swing of the next band is least
* known), which gives vco_figures.py 8 cycles to time after 8 that it checks them against.
* At each drift point (0 to 3 at the ends of temperature and supply, 4 at 27 C and 1.8 V)
* every band opens with one short run, and the kept run waits 1.6 ns, since the swing
* differs most from the corner's sweep there (ss, -40 C and 1.89 V). Band 0 starts from
* that point's own operating point, moved by the offsets that band 0 had at vmid in the
* corner's sweep, and bands 7 and 15 from the band before, moved by the differences that
* the sweep found between those bands at vmid.
set upward = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set downward = ( 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 )
set sweep = 1
set first_control = 1
setplot new
set store = $curplot
foreach point 5 0 1 2 3 4
  if $point = 5
    set controls = ( 0.45 0.75 0.825 0.90 1.20 )
    set first_opening = 3
    set next_opening = 2
    set settle = 1.2n
  else
    set controls = ( 0.825 )
    set first_opening = 1
    set next_opening = 1
    set settle = 1.6n
  end
  let celsius = 125 - 165*floor(($point)/2)
  let supply = 1.71 + 0.18*(($point) - 2*floor(($point)/2))
  if $point = 4
    let celsius = 27
    let supply = 1.8
  end
  set celsius = $&celsius
  set supply = $&supply

  * starting state from this point's operating point
  alterparam code = 0
  alterparam control = 0.825
  reset
  if $point < 5
    option temp = $celsius
    alter vsup dc = $supply
    alter vosc dc = $supply
  end
  op
  let cm_op = (v(outp) + v(outn))/2
  let vg_op = v(xdut.vgate)
  set cm_op = $&cm_op
  set vg_op = $&vg_op
  if $point = 5
    set cmi = $cm_op
    set vgi = $vg_op
    set rho = 0
    set kk = 0.1
    set share = 0.8
    set period = 400e-12
    set learn = 30
  else
    let cmi = ($cm_op) + ($dcm0)
    let vgi = ($vg_op) + ($dvg0)
    set cmi = $&cmi
    set vgi = $&vgi
    set rho = $rho0
    set kk = $kk0
    set period = $per0
    set learn = 11.4
  end
  destroy $curplot

  foreach control $controls
    alterparam control = $control
    set opening = $first_opening
    set first_opening = $next_opening
    set trend = 1
    set step_last = 0
    set have_kept = 0
    if $point < 5
      set bands = ( 0 7 15 )
    else
      if $sweep = 1
        set bands = ( $upward )
        set sweep = 0
      else
        set bands = ( $downward )
        set sweep = 1
      end
    end
    set lastband = -1
    foreach code $bands
      alterparam code = $code

      * drift points jump bands, so carry the sweep's differences between them
      if $lastband >= 0
        if $point < 5
          if $code = 7
            let cmi = ($cmi) + ($dcm7) - ($dcm0)
            let vgi = ($vgi) + ($dvg7) - ($dvg0)
            let rho = ($rho) + ($rho7) - ($rho0)
            let kk = ($kk)*(($sw7)/($sw0))*(($per7)/($per0))
            let period = ($period)*($per7)/($per0)
          else
            let cmi = ($cmi) + ($dcm15) - ($dcm7)
            let vgi = ($vgi) + ($dvg15) - ($dvg7)
            let rho = ($rho) + ($rho15) - ($rho7)
            let kk = ($kk)*(($sw15)/($sw7))*(($per15)/($per7))
            let period = ($period)*($per15)/($per7)
          end
          set cmi = $&cmi
          set vgi = $&vgi
          set rho = $&rho
          set kk = $&kk
          set period = $&period
        end
      end
      set lastband = $code
      if $point < 5
        set opening = 1
      end

      * Along the first control point the swing steps as it did two bands before (bit 0
      * makes every other step smaller), and after it the swing keeps its ratio to the
      * swing that the band had at the control point before.
      if $opening = 0
        if $first_control = 1
          let kk = ($kk)*($trend)
        else
          let kk = ($kk)*({$store}.swing_{$code})*($control_ratio)/($swing_kept)
        end
        set kk = $&kk
      end

      * opening runs, then the kept one
      let runs = ($opening) + 1
      set runs = $&runs
      set opening = 0
      while $runs > 0
        let runs = ($runs) - 1
        set runs = $&runs
        let gi = ($vgi) + ($rho)
        set gi = $&gi
        alterparam cmic = $cmi
        alterparam vgic = $vgi
        alterparam gic = $gi
        alterparam kick = $kk
        alterparam share = $share
        reset
        if $point < 5
          option temp = $celsius
          alter vsup dc = $supply
          alter vosc dc = $supply
        end
        if $runs > 0
          let tstop = 0.4n + ($learn)*($period)
          set learn = 11.4
        else
          let tstop = ($settle) + 17.2*($period)
        end
        tran 8p $&tstop 0 8p

        let vd = v(outp) - v(outn)
        let cm = (v(outp) + v(outn))/2
        let g = (v(xdut.gp) + v(xdut.gn))/2
        meas tran rise1 when vd=0 rise=1
        meas tran rise2 when vd=0 rise=2
        meas tran rise4 when vd=0 rise=4
        meas tran rise_last when vd=0 rise=last
        meas tran rise3 when vd=0 rise=3
        meas tran first_max max vd from=rise1 to=rise3
        meas tran first_min min vd from=rise1 to=rise3
        meas tran g_early avg g from=rise1 to=rise4
        let per = (rise4 - rise1)/3
        let block = rise_last - 8*per
        meas tran cm_end avg cm from=block to=rise_last
        meas tran vg_end avg v(xdut.vgate) from=block to=rise_last
        let tail = rise_last - 2*per
        meas tran end_max max vd from=tail to=rise_last
        meas tran end_min min vd from=tail to=rise_last
        let gd = v(xdut.gp) - v(xdut.gn)
        meas tran gd_max max gd from=tail to=rise_last
        meas tran gd_min min gd from=tail to=rise_last
        let swing = (end_max - end_min)/2
        let ratio = ($kk)/((first_max - first_min)/2*per)
        let rho = ($gi) - g_early - ($share)*(($cmi) - cm_end)
        let kk = ratio*swing*per
        let share = (gd_max - gd_min)/(end_max - end_min)
        set cmi = $&cm_end
        set vgi = $&vg_end
        set rho = $&rho
        set kk = $&kk
        set share = $&share
        set period = $&per

        * offsets at vmid for the drift points
        if $point = 5
          if $control = 0.825
            let dcm = cm_end - ($cm_op)
            let dvg = vg_end - ($vg_op)
            if $code = 0
              set dcm0 = $&dcm
              set dvg0 = $&dvg
              set rho0 = $rho
              set kk0 = $kk
              set sw0 = $&swing
              set per0 = $period
            end
            if $code = 7
              set dcm7 = $&dcm
              set dvg7 = $&dvg
              set rho7 = $rho
              set sw7 = $&swing
              set per7 = $period
            end
            if $code = 15
              set dcm15 = $&dcm
              set dvg15 = $&dvg
              set rho15 = $rho
              set sw15 = $&swing
              set per15 = $period
            end
          end
        end

        if $runs = 0
          if $have_kept = 1
            let step = swing/($swing_kept)
            if $step_last = 0
              set trend = $&step
            else
              set trend = $step_last
            end
            set step_last = $&step
          end
          set swing_kept = $&swing
          set have_kept = 1
          if $point = 5
            set tran_plot = $curplot
            if $first_control = 0
              let control_ratio = swing/{$store}.swing_{$code}
              set control_ratio = $&control_ratio
            end
            setplot $store
            let swing_{$code} = $swing_kept
            setplot $tran_plot
          end
          let vdiv = v(divp) - v(divn)
          let vqi = v(ip) - v(in)
          let vqq = v(qp) - v(qn)
          let vc = v(vctrl)
          let iosc = i(vosc)
          if $point = 5
            wrdata osc_b{$code}_v{$control}.dat vd vdiv vqi vqq vc iosc
          else
            wrdata drift_b{$code}_p{$point}.dat vd vdiv vqi vqq vc iosc
          end
        end
        destroy $curplot
      end
    end
    if $point = 5
      set first_control = 0
      set settle = 0.4n
    end
  end
end
shell sh $ROOT/benches/run_time.sh
.endc

.end
