block_noise: noise of the pump and the filter

.include header.spice
.include cells.spice

.param vhold=0.825
.param s1=1 s2=1 s3=1 s4=1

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

* Filter with its input left to the pump, which is high impedance between pulses
rfin fin fhold 1t
vfhold fhold 0 {vhold}
xlf 0 fin fout filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* spectra in the loop's band
noise v(pump_sense) vac dec 10 10k 100meg
setplot previous
wrdata pump_noise_all.dat onoise_spectrum
noise v(fout) vac dec 10 10k 100meg
setplot previous
wrdata filter_noise.dat onoise_spectrum

* pump with the pedestal halves alone on
alterparam s1 = 0
alterparam s3 = 0
reset
noise v(pump_sense) vac dec 10 10k 100meg
setplot previous
wrdata pump_noise_ped.dat onoise_spectrum
shell sh $ROOT/benches/run_time.sh
.endc

.end
