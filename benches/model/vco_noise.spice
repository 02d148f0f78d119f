vco_noise: noise current of the oscillator's devices at one point of its cycle

.include header.spice
.include cells.spice

.param band=7
.param vctrl=0.825
.param vp=0.9
.param vn=0.9

vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

vctl vfilt 0 dc {vctrl} ac 0
rfilt vfilt vctrl 22k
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

* The tank nodes are held at the cycle's point, and the differential noise current
* into the holds is read as a voltage of 1 V/A. The controlled sources are noiseless.
vholdp outp 0 {vp}
vholdn outn 0 {vn}
hsensep sensep 0 vholdp 0.5
hsense sense sensep vholdn -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) vctl dec 10 10k 100meg
setplot previous
wrdata vco_noise_lf.dat onoise_spectrum
* white noise round the carrier
noise v(sense) vctl lin 7 2.2g 3.1g
setplot previous
wrdata vco_noise_hf.dat onoise_spectrum
shell sh $ROOT/benches/run_time.sh
.endc

.end
