edge_noise: noise of the reference receiver and the divider's output stages

.include header.spice
.include cells.spice

.param vref_in=0.9
.param vdiv_in=0.9

vdd vdd 0 {vdd}

* Reference receiver from 50 ohm and the pad, at its switching point for .noise and
* with a 300 ps edge for its output slope. It drives the PFD's and the logic's clock pins.
vrefs refs 0 dc {vref_in} ac 0 pulse(0 {vdd} 1n 375p 375p 4.625n 10n)
rref refs refpad 50
cpad refpad 0 1p
xrx vdd 0 refpad refout ref_rx
xrxload1 refout vdd vdd 0 0 vdd vdd qr1 sky130_fd_sc_hd__dfrtp_1
xrxload2 refout vdd vdd 0 0 vdd vdd qr2 sky130_fd_sc_hd__dfrtp_1
xrxload3 refout 0 vdd 0 0 vdd vdd qr3 sky130_fd_sc_hd__dfrtp_1
xrxload4 refout 0 0 vdd vdd clkr sky130_fd_sc_hd__buf_4
cwref refout 0 20f
cwclkr clkr 0 20f

* Divider output buffer at its switching point, into the PFD's divider pins
vdivs divs 0 dc {vdiv_in} ac 0
rdivs divs divbuf_in 1k
xdivbuf divbuf_in 0 0 vdd vdd divout sky130_fd_sc_hd__buf_2
xdivload1 divout vdd vdd 0 0 vdd vdd qd1 sky130_fd_sc_hd__dfrtp_1
xdivload2 divout vdd vdd 0 0 vdd vdd qd2 sky130_fd_sc_hd__dfrtp_1
cwdiv divout 0 20f

* Converter behind the CML cells, self-biased, into the first CMOS cell's clock
vcm cmlp 0 1.4
vcmn cmln 0 dc 1.4 ac 0
rcmp cmlp convp 1k
rcmn cmln convn 1k
xconv vdd 0 ib_cml convp convn clk3 cml2cmos
xthird vdd 0 clk3 0 0 s3out s3mod div23_cmos
cwclk3 clk3 0 6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Switching points, first in 50 mV steps and then in 10 mV steps from one coarse step below
* the crossing to one above it. At the fast corner every point of this deck needs gmin
* stepping, and one fine sweep over the whole range took 50 s there. The fine sweep starts a
* step early because meas misreads a crossing in a sweep's first interval (0.8716 for 0.9001 V
* at fast).
save v(refout) v(refpad) v(divout)
dc vrefs 0.5 1.3 0.05
meas dc vref_coarse when v(refout)=0.9 rise=1
let ref_from = 0.45 + 0.05*floor((vref_coarse - 0.5)/0.05)
let ref_to = ref_from + 0.15
set ref_range = "$&ref_from $&ref_to"
dc vrefs $ref_range 0.01
meas dc vref_th when v(refout)=0.9 rise=1
set ref_th = "$&vref_th"
dc vdivs 0.5 1.3 0.05
meas dc vdiv_coarse when v(divout)=0.9 rise=1
let div_from = 0.45 + 0.05*floor((vdiv_coarse - 0.5)/0.05)
let div_to = div_from + 0.15
set div_range = "$&div_from $&div_to"
dc vdivs $div_range 0.01
meas dc vdiv_th when v(divout)=0.9 rise=1
set div_th = "$&vdiv_th"
alter vrefs dc = $ref_th
alter vdivs dc = $div_th

* receiver output edge, for its slope at the crossing
tran 5p 3n 0 5p
wrdata ref_edge.dat v(refout) v(refpad)

* .noise writes nothing under a save list
save all

* Edge stages: output and input-referred spectra up to well past their bandwidth,
* because the sampling at each edge folds their white noise into the loop's band.
noise v(refout) vrefs dec 10 10k 20g
setplot previous
wrdata ref_rx_noise.dat onoise_spectrum inoise_spectrum
noise v(divout) vdivs dec 10 10k 20g
setplot previous
wrdata div_buffer_noise.dat onoise_spectrum inoise_spectrum
noise v(clk3) vcmn dec 10 10k 20g
setplot previous
wrdata converter_noise.dat onoise_spectrum inoise_spectrum

shell sh $ROOT/benches/run_time.sh
.endc

.end
