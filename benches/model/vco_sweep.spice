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

.ic v(outp)=1.0 v(outn)=0.8

* KLU runs the model bench's transients 2 to 24% faster than the default solver, and their
* figures agree within 2e-4. The .noise decks keep the default solver, which KLU breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* Each point is written out for the settled-frequency measure shared with the
* oscillator bench (benches/osc_measure.py).
save v(outp) v(outn)
foreach point 0.45 0.6375 0.825 1.0125 1.2
  alterparam vctrl = $point
  reset
  tran 8p 17n 8n 8p
  let vd = v(outp) - v(outn)
  wrdata vco_sweep_{$point}.dat vd
  destroy $curplot
end
shell sh $ROOT/benches/run_time.sh
.endc

.end
