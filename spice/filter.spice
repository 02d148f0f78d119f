* filter: third-order passive loop filter

* Set for 800 kHz closed-loop bandwidth and 65 degrees at tt, from the loop bench's own figures
* there: Kvco 154.5 MHz/V, Icp 100.2 uA and 0.69 pF of oscillator load on vctrl. C3 with that
* load stays under C2/10. Every device below takes its size from these parameters.
.subckt filter vss in out r1=5.67k c1=320p c2=12p r3=12k c3=0.1p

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
