bias bench: start-up, output currents, pump reference and vmid over supply
.option method=trap

* supply ramp, then steps to both supply limits
vsup vdd 0 pwl(0 0 1u {vdd} 40u {vdd} 42u 1.71 50u 1.71 52u 1.89 60u 1.89)

xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias

* pump reference input, as in the pump cell
vmcp  ib_cp  dcp  0
XRcn  dcp  ncp  0 sky130_fd_pr__res_high_po_0p69 l=25.4
XMcc  ncp  dcp  scp 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcm  scp  ncp  0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* client diodes, each behind an ammeter
vmvco ib_vco dvco 0
XMvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmdly ib_dly ddly 0
XMdly ddly ddly 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CML tail, 100 um as twenty fingers, drain held at 0.6 V
vtail dtail 0 0.6
XMtail dtail ib_cml 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cwcml ib_cml 0 100f  $ wire estimate to the CML cells

* Estimate of the pump preset switch and the loop filter (C2 12.5 pF, R1 5.7 kohm,
* C1 320 pF), because vmid must charge them after every power-up.
XMpn vmid vdd vctrl 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpp vmid 0   vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC2  vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XR1  vctrl r1c 0 sky130_fd_pr__res_high_po w=1 l=17
XC1  r1c 0 sky130_fd_pr__cap_mim_m3_1 w=400 l=400
Cwvm vmid 0 50f  $ wire estimate to the pump

* loop filter R1 alone (res_high_po 1.41 um wide, 5.67 kohm), read with 0.5 V across it
* Its length and the 0.567 V design value below must follow R1 in the filter cell.
vr1 r1top 0 0.5
XR1ref r1top 0 0 sky130_fd_pr__res_high_po_1p41 l=23.38

.control
set num_threads=1
tran 2n 60u

* currents after start-up
meas tran icp   avg i(vmcp)  from=35u to=40u
meas tran ivco  avg i(vmvco) from=35u to=40u
meas tran idly  avg i(vmdly) from=35u to=40u
meas tran itail avg i(vtail) from=35u to=40u
meas tran isup  avg i(vsup)  from=35u to=40u
meas tran ir1   avg i(vr1)   from=35u to=40u
let icp90 = 0.9 * icp
meas tran tstart when i(vmcp)=icp90 rise=1

* vmid at the corner supply and at both limits
meas tran vm_nom  avg v(vmid) from=38u to=40u
meas tran vm_low  avg v(vmid) from=48u to=50u
meas tran vm_high avg v(vmid) from=58u to=60u
meas tran vm_filter avg v(r1c) from=38u to=40u
let near_vmid = vm_nom - 0.005
meas tran tpreset when v(r1c)=near_vmid rise=1
meas tran tvctrl when v(vctrl)=near_vmid rise=1

let ib_cp_ua  = icp * 1e6

* Icp R1 against its design value of 100 uA times 5.67 kohm
* The pump's halves are each 2.5 times its reference, so Icp is five times ib_cp.
let r1_kohm = 0.5 / abs(ir1) / 1000
let icp_r1_v = 5 * icp * r1_kohm * 1000
let icp_r1_error_pct = 100 * abs(icp_r1_v / 0.567 - 1)
let ib_vco_ua = ivco * 1e6
let ib_dly_ua = idly * 1e6
let cml_tail_ua = abs(itail) * 1e6
let bias_supply_ua = abs(isup) * 1e6
let startup_us = tstart * 1e6
let vmid_v = vm_nom
let err_nom  = abs(vm_nom - 0.825)
let err_low  = abs(vm_low - 0.825)
let err_high = abs(vm_high - 0.825)
let err_limits = (err_low gt err_high) * err_low + (err_low le err_high) * err_high
let err_worst = (err_nom gt err_limits) * err_nom + (err_nom le err_limits) * err_limits
let vmid_error_mv = 1000 * err_worst
let vmid_low_supply_v = vm_low
let vmid_high_supply_v = vm_high
let filter_preset_error_mv = 1000 * abs(vm_filter - vm_nom)
let filter_preset_us = tpreset * 1e6
let vctrl_preset_us = tvctrl * 1e6

print ib_cp_ua ib_vco_ua ib_dly_ua cml_tail_ua
print r1_kohm icp_r1_v icp_r1_error_pct
print startup_us bias_supply_ua
print vmid_v vmid_low_supply_v vmid_high_supply_v vmid_error_mv filter_preset_error_mv filter_preset_us vctrl_preset_us
shell sh $ROOT/benches/run_time.sh
.endc
.end
