gate bench, lane pulses from the quadrature divider through power-up, reset, enable, disable and loss of reference

.options method=trap klu
.param fosc=2.625g
.param period={2/fosc}
.param step={3*period + period/16}
.param powerup=0
.param ton={16n + powerup*1u}
.param trst={ton + 16*step + 3*period}
.param tclr={trst + 5*period}

* supply, ramped only in the power-up runs
Vdd vdd 0 pwl(0 {vdd*(1-powerup)} 10n {vdd})

* bias cell, with the other clients' inputs as estimates
Xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
XMcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMdly ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cwcml ib_cml 0 100f  $ wire estimate to the CML cells
Cwvm  vmid 0 50f  $ wire estimate to the pump

* oscillator, 1.2 V differential around vdd/2
* Sines stand in for the tank's swing. Each side comes through 160 ohm, half the 4 nH
* tank's parallel resistance per side at Q 10. Both start at their mean, so that the
* operating point leaves the divider's clock coupling capacitors charged as they are in
* steady state.
* A pulse source puts four breakpoints in every oscillator cycle, and ngspice cuts the
* step to a tenth after each one, so trapezoids took 1.7 times the points of the sine in
* the power-up runs. In 5 ps steps, trapezoids with 35% edges read the narrowest pulse
* 0.00002 wider at tt and 0.00019 wider at -40 C and 1.71 V.
Vop sop 0 sin({vdd/2} 0.3 {fosc})
Von son 0 sin({vdd/2} -0.3 {fosc})
Rop sop clkp 160
Ron son clkn 160

Xquad vdd 0 ib_cml clkp clkn ip in qp qn quad_div

* converters
Xc0   vdd 0 ib_cml ip in c0   cml2cmos
Xc90  vdd 0 ib_cml qp qn c90  cml2cmos
Xc180 vdd 0 ib_cml in ip c180 cml2cmos
Xc270 vdd 0 ib_cml qn qp c270 cml2cmos

* reset and enable from the logic through 50 ohm
* The run starts cleared, as after a reset. rst_n rises 1 ns in, the delayed clear
* follows 5 to 11 ns later, and en rises 15 ns after rst_n, so the gate must open
* cleanly from the cleared state. en then toggles sixteen times, each edge T/16
* further into the lane period than the last, so rising and falling edges fall
* across the whole period. The synchroniser and the last lane follow an en edge
* about three lane periods later, so each state lasts just over three, and every
* lane runs or rests three or four periods between changes. The last fall stands for
* a loss of reference, which drops gate_en at once. The reset then drops en and
* rst_n together while the gate runs, as the logic does, and the clear must land
* after the synchronous close. It leaves the gate in the state the run started from.
Vrst srst 0 pwl(0 0 {ton-15n} 0 {ton-15n+100p} {vdd} {tclr} {vdd} {tclr+100p} 0)
Rrst srst rst_n 50
Ven sen 0 pwl(0 0 {ton} 0 {ton+100p} {vdd}
+ {ton+1*step} {vdd} {ton+1*step+100p} 0 {ton+2*step} 0 {ton+2*step+100p} {vdd}
+ {ton+3*step} {vdd} {ton+3*step+100p} 0 {ton+4*step} 0 {ton+4*step+100p} {vdd}
+ {ton+5*step} {vdd} {ton+5*step+100p} 0 {ton+6*step} 0 {ton+6*step+100p} {vdd}
+ {ton+7*step} {vdd} {ton+7*step+100p} 0 {ton+8*step} 0 {ton+8*step+100p} {vdd}
+ {ton+9*step} {vdd} {ton+9*step+100p} 0 {ton+10*step} 0 {ton+10*step+100p} {vdd}
+ {ton+11*step} {vdd} {ton+11*step+100p} 0 {ton+12*step} 0 {ton+12*step+100p} {vdd}
+ {ton+13*step} {vdd} {ton+13*step+100p} 0 {ton+14*step} 0 {ton+14*step+100p} {vdd}
+ {ton+15*step} {vdd} {ton+15*step+100p} 0 {trst} 0 {trst+100p} {vdd}
+ {tclr} {vdd} {tclr+100p} 0)
Ren sen en 50

Xgate vdd 0 en rst_n c0 c90 c180 c270 g0 g90 g180 g270 gate

* buffers and lanes
Xb0   vdd 0 g0   b0   buffer
Xb90  vdd 0 g90  b90  buffer
Xb180 vdd 0 g180 b180 buffer
Xb270 vdd 0 g270 b270 buffer
Rl0_0 b0 l0_0 100
Cl0_0 l0_0 0 150f
Rl0_1 b0 l0_1 100
Cl0_1 l0_1 0 150f
Rl0_2 b0 l0_2 100
Cl0_2 l0_2 0 150f
Rl0_3 b0 l0_3 100
Cl0_3 l0_3 0 150f
Rl90_0 b90 l90_0 100
Cl90_0 l90_0 0 150f
Rl90_1 b90 l90_1 100
Cl90_1 l90_1 0 150f
Rl90_2 b90 l90_2 100
Cl90_2 l90_2 0 150f
Rl90_3 b90 l90_3 100
Cl90_3 l90_3 0 150f
Rl180_0 b180 l180_0 100
Cl180_0 l180_0 0 150f
Rl180_1 b180 l180_1 100
Cl180_1 l180_1 0 150f
Rl180_2 b180 l180_2 100
Cl180_2 l180_2 0 150f
Rl180_3 b180 l180_3 100
Cl180_3 l180_3 0 150f
Rl270_0 b270 l270_0 100
Cl270_0 l270_0 0 150f
Rl270_1 b270 l270_1 100
Cl270_1 l270_1 0 150f
Rl270_2 b270 l270_2 100
Cl270_2 l270_2 0 150f
Rl270_3 b270 l270_3 100
Cl270_3 l270_3 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The four loads of a buffer are identical, so one of them stands for all, and
* benches/gate_pulses.py reads the files and prints min_pulse_ratio.

* power-up at each end of the oscillator range
* The supply ramps from zero with reset held, and the bias starts the divider 40 to
* 90 ns in, latest at the slow corner. Each run stops ten lane periods after the
* first full clock pulse (c0 above 1.2 V) reaches the gate. Nothing is timed here,
* since a lane must stay below a tenth of the supply, so the error control sets the
* step up to 20 ps.
alterparam powerup=1
alterparam fosc=2.625g
reset
save v(vdd) v(l0_0) v(l90_0) v(l180_0) v(l270_0) v(c0)
stop when v(c0) > 1.2
tran 20p 300n 0 20p
let tail = time[length(time)-1] + 20/2.625e9
delete all
stop when time > $&tail
resume
delete all
let lane_period = 0*time + 2/2.625e9
wrdata gate_powerup_2625.txt v(vdd) lane_period v(l0_0) v(l90_0) v(l180_0) v(l270_0) v(c0)
destroy all

alterparam fosc=2.5g
reset
save v(vdd) v(l0_0) v(l90_0) v(l180_0) v(l270_0) v(c0)
stop when v(c0) > 1.2
tran 20p 300n 0 20p
let tail = time[length(time)-1] + 20/2.5e9
delete all
stop when time > $&tail
resume
delete all
let lane_period = 0*time + 2/2.5e9
wrdata gate_powerup_2500.txt v(vdd) lane_period v(l0_0) v(l90_0) v(l180_0) v(l270_0) v(c0)
destroy all

* gating at each end of the oscillator range, from the operating point
* The runs start at the operating point, where the bias is settled. After a supply
* ramp its bandgap takes over 200 ns to settle, and the bias current swings by up to
* 12% while it does. Each run stops three lane periods after the reset's clear has
* reached the gate, or 15 ns after the reset if it never does.
* The step is a hundredth of the lane period. At 2.625 GHz the narrowest pulse reads
* 0.49288 at tt and 0.47903 at -40 C and 1.71 V, against 0.49299 and 0.47928 at 3 ps. It
* is an ordinary lane pulse in steady running, and the larger step scatters single widths
* by about 0.1 ps, so the narrowest reads a little low.
alterparam powerup=0
alterparam fosc=2.625g
reset
let period = 2/2.625e9
let reset_time = 16e-9 + 16*(3*period + period/16) + 8*period
let finish = reset_time + 15e-9
save v(vdd) v(l0_0) v(l90_0) v(l180_0) v(l270_0) v(c0) v(xgate.clri)
stop when time > $&reset_time
tran 7.62p $&finish 0 7.62p
let cleared = 0.1*v(vdd)[length(time)-1]
delete all
stop when v(xgate.clri) < $&cleared
resume
let tail = time[length(time)-1] + 3*period
delete all
stop when time > $&tail
resume
delete all
let lane_period = 0*time + 2/2.625e9
wrdata gate_lanes_2625.txt v(vdd) lane_period v(l0_0) v(l90_0) v(l180_0) v(l270_0) v(c0) v(xgate.clri)
destroy all

alterparam fosc=2.5g
reset
let period = 2/2.5e9
let reset_time = 16e-9 + 16*(3*period + period/16) + 8*period
let finish = reset_time + 15e-9
save v(vdd) v(l0_0) v(l90_0) v(l180_0) v(l270_0) v(c0) v(xgate.clri)
stop when time > $&reset_time
tran 8p $&finish 0 8p
let cleared = 0.1*v(vdd)[length(time)-1]
delete all
stop when v(xgate.clri) < $&cleared
resume
let tail = time[length(time)-1] + 3*period
delete all
stop when time > $&tail
resume
delete all
let lane_period = 0*time + 2/2.5e9
wrdata gate_lanes_2500.txt v(vdd) lane_period v(l0_0) v(l90_0) v(l180_0) v(l270_0) v(c0) v(xgate.clri)

shell sh $ROOT/benches/run_time.sh
.endc

.end
