block_noise: noise of the pump, reference receiver, filter and divider output stages

.include header.spice
.include cells.spice

.param vhold=0.825
.param s1=1 s2=1 s3=1 s4=1
.param vref_in=0.9
.param vdiv_in=0.9

vdd vdd 0 {vdd}
vac ac_in 0 dc 0 ac 1
rac ac_in 0 1k

* Pump with its switches held, output at the lock point. The noise current into the
* hold reads as v(pump_sense) at 1 V/A.
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsu su 0 {s1*vdd}
vsub sub 0 {(1-s1)*vdd}
vsp sp 0 {s2*vdd}
vspb spb 0 {(1-s2)*vdd}
vsd sd 0 {s3*vdd}
vsdb sdb 0 {(1-s3)*vdd}
vsdp sdp 0 {s4*vdd}
vsdpb sdpb 0 {(1-s4)*vdd}
vpre pre 0 0
xcp vdd 0 su sub sd sdb sp spb sdp sdpb ib_cp pre vmid pout pump
vpump pout 0 {vhold}
hpump pump_sense 0 vpump 1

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

* Filter with its input left to the pump, which is high impedance between pulses
rfin fin fhold 1t
vfhold fhold 0 {vhold}
xlf 0 fin fout filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* switching points
dc vrefs 0.5 1.3 0.01
meas dc vref_th when v(refout)=0.9 rise=1
set ref_th = "$&vref_th"
dc vdivs 0.5 1.3 0.01
meas dc vdiv_th when v(divout)=0.9 rise=1
set div_th = "$&vdiv_th"
alter vrefs dc = $ref_th
alter vdivs dc = $div_th

* receiver output edge, for its slope at the crossing
tran 5p 3n 0 5p
wrdata ref_edge.dat v(refout) v(refpad)

* spectra in the loop's band
noise v(pump_sense) vac dec 10 10k 100meg
setplot previous
wrdata pump_noise_all.dat onoise_spectrum
noise v(fout) vac dec 10 10k 100meg
setplot previous
wrdata filter_noise.dat onoise_spectrum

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

* pump with the pedestal halves alone on
alterparam s1 = 0
alterparam s3 = 0
reset
alter vrefs dc = $ref_th
alter vdivs dc = $div_th
noise v(pump_sense) vac dec 10 10k 100meg
setplot previous
wrdata pump_noise_ped.dat onoise_spectrum
.endc

.end
