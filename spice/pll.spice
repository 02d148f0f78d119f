* coil-pedestal top level: loop core, synthesiser and lane clock path

* Loop core: bias, reference receiver, PFD, split pump and filter. The settling run of the
* loop bench uses it alone, with a behavioural oscillator and dividers around it.
.subckt pll_core vdd vss ref_in refclk divclk pfd_en ped_en preset vctrl win ib_vco ib_cml
Xbias vdd vss ib_cp ib_vco ib_cml ib_dly vmid bias
Xrx vdd vss ref_in refclk ref_rx

* logic outputs
Xbuf_en pfd_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xbuf_ped ped_en vss vss vdd vdd ped sky130_fd_sc_hd__buf_2
Xbuf_pre preset vss vss vdd vdd pre sky130_fd_sc_hd__buf_2

Xpfd vdd vss ib_dly refclk divclk en ped up upb dn dnb upp uppb dnp dnpb win pfd
Xcp vdd vss up upb dn dnb upp uppb dnp dnpb ib_cp pre vmid cp_out pump
Xlf vss cp_out vctrl filter
.ends pll_core

* Whole synthesiser. Lane loads are outside, on ph0 to ph270.
.subckt pll vdd vss ref_in rst_n pfd_en ped_en preset lane_en b0 b1 b2 b3 p0 p1 p2 p3
+ refclk divclk win ph0 ph90 ph180 ph270
Xcore vdd vss ref_in refclk divclk pfd_en ped_en preset vctrl win ib_vco ib_cml pll_core

* logic outputs
Xbuf_b0 b0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
Xbuf_b1 b1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
Xbuf_b2 b2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
Xbuf_b3 b3 vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
Xbuf_p0 p0 vss vss vdd vdd mod0 sky130_fd_sc_hd__buf_2
Xbuf_p1 p1 vss vss vdd vdd mod1 sky130_fd_sc_hd__buf_2
Xbuf_p2 p2 vss vss vdd vdd mod2 sky130_fd_sc_hd__buf_2
Xbuf_p3 p3 vss vss vdd vdd mod3 sky130_fd_sc_hd__buf_2
Xbuf_lane lane_en vss vss vdd vdd gate_en sky130_fd_sc_hd__buf_2

Xvco vdd vss vctrl band0 band1 band2 band3 ib_vco outp outn vco
Xdiv vdd vss ib_cml outp outn mod0 mod1 mod2 mod3 divclk divider

* lane clock path
Xquad vdd vss ib_cml outp outn ip in qp qn quad_div
Xconv0 vdd vss ib_cml ip in c0 cml2cmos
Xconv90 vdd vss ib_cml qp qn c90 cml2cmos
Xconv180 vdd vss ib_cml in ip c180 cml2cmos
Xconv270 vdd vss ib_cml qn qp c270 cml2cmos
Xgate vdd vss gate_en rst_n c0 c90 c180 c270 g0 g90 g180 g270 gate
Xlane0 vdd vss g0 ph0 buffer
Xlane90 vdd vss g90 ph90 buffer
Xlane180 vdd vss g180 ph180 buffer
Xlane270 vdd vss g270 ph270 buffer
.ends pll
