vctrl_load: the oscillator's load on vctrl, from a charge step

.include header.spice
.include cells.spice

.param band=7
.param vctrl=0.825
.param charge=50f

vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The control node is held through 100 Mohm, which leaks under 0.1 % of the step over
* the run, and takes a 1 ns current pulse of the given charge at 8 ns.
vctl vfilt 0 {vctrl}
rfilt vfilt vctrl 100meg
istep 0 vctrl pulse(0 {charge/1.1n} 8n 100p 100p 1n 1)

vb0 d0 0 {vdd*(band-2*floor(band/2))}
vb1 d1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 d2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 d3 0 {vdd*floor(band/8)}
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k
xdut vdd_osc 0 vctrl b0 b1 b2 b3 ib_vco outp outn vco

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
option method=trap
save v(vctrl)
tran 7p 14n 0 7p
let before = 0
let after = 0
meas tran before avg v(vctrl) from=6n to=7.9n
meas tran after avg v(vctrl) from=11n to=14n
let vctrl_step_v = after - before
print vctrl_step_v
shell sh $ROOT/benches/run_time.sh
.endc

.end
