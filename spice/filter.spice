* filter: third-order passive loop filter

* Values are for Kvco = 157 MHz/V at vmid and Icp = 100 uA, for about 750 kHz and 61 degrees.
* The oscillator's varactor wells put about 1.4 pF on vctrl, so that load is most of C3 and
* the MIM here only tops it up.
* Every device below takes its size from these parameters.
.subckt filter vss in out r1=4.84k c1=375p c2=14.6p r3=22k c3=0.1p

* MIM at 2 fF/um^2 with 0.15 um edge growth, C1 as 16 squares
.param c1side={sqrt(c1/16/2e-15)-0.15}
.param c2side={sqrt(c2/2e-15)-0.15}
.param c3side={sqrt(c3/2e-15)-0.15}

* res_high_po 1.41 um wide at 325 ohm/sq, with 221 ohm of heads
.param r1len={(r1-221)*1.409/325-0.247}
.param r3len={(r3-221)*1.409/325-0.247}

* zero
xr1 in mid vss sky130_fd_pr__res_high_po_1p41 l={r1len}
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w={c1side} l={c1side} m=16

* ripple
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w={c2side} l={c2side}

* third pole
xr3 in out vss sky130_fd_pr__res_high_po_1p41 l={r3len}
xc3 out vss sky130_fd_pr__cap_mim_m3_1 w={c3side} l={c3side}
.ends filter
