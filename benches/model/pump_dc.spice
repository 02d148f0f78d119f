pump_dc: the four half currents of the pump against its output voltage

.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* pump on its own bias cell, the other bias outputs loaded by their next stage's diode
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* static switch levels, one half on at a time
.param s1=0 s2=0 s3=0 s4=0
vsu su 0 {s1*vdd}
vsub sub 0 {(1-s1)*vdd}
vsp sp 0 {s2*vdd}
vspb spb 0 {(1-s2)*vdd}
vsd sd 0 {s3*vdd}
vsdb sdb 0 {(1-s3)*vdd}
vsdp sdp 0 {s4*vdd}
vsdpb sdpb 0 {(1-s4)*vdd}
vpre pre 0 0
xcp vdd 0 su sub sd sdb sp spb sdp sdpb ib_cp pre vmid out pump
vmeas out hold 0
vhold hold 0 0.825

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vmid) i(vmeas)
op
let vmid_v = v(vmid)
print vmid_v
alterparam s1 = 1
reset
dc vhold 0.45 1.2 0.125
let up1 = i(vmeas)
alterparam s1 = 0
alterparam s2 = 1
reset
dc vhold 0.45 1.2 0.125
let up2 = i(vmeas)
alterparam s2 = 0
alterparam s3 = 1
reset
dc vhold 0.45 1.2 0.125
let dn1 = -i(vmeas)
alterparam s3 = 0
alterparam s4 = 1
reset
dc vhold 0.45 1.2 0.125
let dn2 = -i(vmeas)
let up1 = dc1.up1
let up2 = dc2.up2
let dn1 = dc3.dn1
wrdata pump_dc.dat up1 up2 dn1 dn2
shell sh $ROOT/benches/run_time.sh
.endc

.end
