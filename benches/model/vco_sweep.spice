vco_sweep: oscillator frequency of every band at one vctrl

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

* Control voltage through 1 kohm, as in the oscillator bench: the filter's own 22 kohm
* with the varactor load would take about 35 ns to settle.
vctl vfilt 0 {vctrl}
rfilt vfilt vctrl 1k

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

* start from the settled state
* The varactor gates gp and gn settle through 5 kohm and vgate with a time constant of 10 to
* 15 ns, so a run from the operating point reads the frequency high for tens of ns. As in
* the oscillator bench, every run starts from the state of the run before it: tank common
* mode and vgate as it ended, a kick sized to give its swing at once, the gates moved with
* the kick by their share of it, and lifted by rho, the drop of their mean over the first
* cycles that the run before measured.
.param cmic=0.9 vgic=1.1 gic=1.1 kick=0.1 share=0.8
.ic v(outp)={cmic+kick} v(outn)={cmic-kick} v(xdut.vgate)={vgic}
+ v(xdut.gp)={gic+share*kick} v(xdut.gn)={gic-share*kick}

* KLU runs the model bench's transients 2 to 24% faster than the default solver, and their
* figures agree within 2e-4. The .noise decks keep the default solver, which KLU breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* Runs and their order
* The bands are swept upwards, so that each run follows a neighbour whose state differs
* little. Three opening runs from the operating point come first (the first 30 periods
* long) and are not kept. A kept run lasts 17.2 periods of the run before it plus 1.2 ns,
* which gives the settled-frequency measure shared with the oscillator bench
* (benches/osc_measure.py) 8 cycles to time after 8 that it checks them against.
save v(outp) v(outn) v(xdut.vgate) v(xdut.gp) v(xdut.gn)
alterparam band = 0
reset
op
let cm_op = (v(outp) + v(outn))/2
let vg_op = v(xdut.vgate)
set cmi = $&cm_op
set vgi = $&vg_op
destroy $curplot
set rho = 0
set kk = 0.1
set share = 0.8
set period = 400e-12
set learn = 30
set opening = 3
set trend = 1
set step_last = 0
set have_kept = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam band = $code

  * the swing steps as it did two bands before, since bit 0 makes every other step smaller
  if $opening = 0
    let kk = ($kk)*($trend)
    set kk = $&kk
  end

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
    if $runs > 0
      let tstop = 0.4n + ($learn)*($period)
      set learn = 11.4
    else
      let tstop = 1.2n + 17.2*($period)
    end
    tran 8p $&tstop 0 8p

    * end state, swing and kick response for the next run
    let vd = v(outp) - v(outn)
    let cm = (v(outp) + v(outn))/2
    let g = (v(xdut.gp) + v(xdut.gn))/2
    meas tran rise1 when vd=0 rise=1
    meas tran rise3 when vd=0 rise=3
    meas tran rise4 when vd=0 rise=4
    meas tran rise_last when vd=0 rise=last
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
      wrdata vco_sweep_b{$code}.dat vd
    end
    destroy $curplot
  end
end
shell sh $ROOT/benches/run_time.sh
.endc

.end
