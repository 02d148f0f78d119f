divider_delay: divider chain delay for each modulus, driven by the oscillator

.include header.spice
.include cells.spice
.include spice/divider.spice

.param band=7
.param vctrl=0.825
.param m1=25
.param m2=23
.param m3=24
.param m4=26
.param m5=27
.param m6=28
.param m7=29
.param tvco=390p
.param tset=6n

vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd}

* bias, other outputs loaded by their next stage's diode
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* oscillator at its lock point
vctl vfilt 0 {vctrl}
rfilt vfilt vctrl 22k
vb0 d0 0 {vdd*(band-2*floor(band/2))}
vb1 d1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 d2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 d3 0 {vdd*floor(band/8)}
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k
xvco vdd_osc 0 vctrl b0 b1 b2 b3 ib_vco outp outn vco

* Seven moduli in turn, each held for 2.5 of its own output periods, as p = modulus - 16
* through the logic's output buffers
.param hold=2.5
.func bit(m, k) {floor((m-16)/2**k) - 2*floor((m-16)/2**(k+1))}
.param t1={tset+hold*m1*tvco}
.param t2={t1+hold*m2*tvco}
.param t3={t2+hold*m3*tvco}
.param t4={t3+hold*m4*tvco}
.param t5={t4+hold*m5*tvco}
.param t6={t5+hold*m6*tvco}
vp0 s0 0 pwl(0 {vdd*bit(m1,0)}
+ {t1} {vdd*bit(m1,0)} {t1+100p} {vdd*bit(m2,0)}
+ {t2} {vdd*bit(m2,0)} {t2+100p} {vdd*bit(m3,0)}
+ {t3} {vdd*bit(m3,0)} {t3+100p} {vdd*bit(m4,0)}
+ {t4} {vdd*bit(m4,0)} {t4+100p} {vdd*bit(m5,0)}
+ {t5} {vdd*bit(m5,0)} {t5+100p} {vdd*bit(m6,0)}
+ {t6} {vdd*bit(m6,0)} {t6+100p} {vdd*bit(m7,0)})
vp1 s1 0 pwl(0 {vdd*bit(m1,1)}
+ {t1} {vdd*bit(m1,1)} {t1+100p} {vdd*bit(m2,1)}
+ {t2} {vdd*bit(m2,1)} {t2+100p} {vdd*bit(m3,1)}
+ {t3} {vdd*bit(m3,1)} {t3+100p} {vdd*bit(m4,1)}
+ {t4} {vdd*bit(m4,1)} {t4+100p} {vdd*bit(m5,1)}
+ {t5} {vdd*bit(m5,1)} {t5+100p} {vdd*bit(m6,1)}
+ {t6} {vdd*bit(m6,1)} {t6+100p} {vdd*bit(m7,1)})
vp2 s2 0 pwl(0 {vdd*bit(m1,2)}
+ {t1} {vdd*bit(m1,2)} {t1+100p} {vdd*bit(m2,2)}
+ {t2} {vdd*bit(m2,2)} {t2+100p} {vdd*bit(m3,2)}
+ {t3} {vdd*bit(m3,2)} {t3+100p} {vdd*bit(m4,2)}
+ {t4} {vdd*bit(m4,2)} {t4+100p} {vdd*bit(m5,2)}
+ {t5} {vdd*bit(m5,2)} {t5+100p} {vdd*bit(m6,2)}
+ {t6} {vdd*bit(m6,2)} {t6+100p} {vdd*bit(m7,2)})
vp3 s3 0 pwl(0 {vdd*bit(m1,3)}
+ {t1} {vdd*bit(m1,3)} {t1+100p} {vdd*bit(m2,3)}
+ {t2} {vdd*bit(m2,3)} {t2+100p} {vdd*bit(m3,3)}
+ {t3} {vdd*bit(m3,3)} {t3+100p} {vdd*bit(m4,3)}
+ {t4} {vdd*bit(m4,3)} {t4+100p} {vdd*bit(m5,3)}
+ {t5} {vdd*bit(m5,3)} {t5+100p} {vdd*bit(m6,3)}
+ {t6} {vdd*bit(m6,3)} {t6+100p} {vdd*bit(m7,3)})
xbp0 s0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbp1 s1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp2 s2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp3 s3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2

* divider into the PFD's divider pins
xdiv vdd 0 ib_cml outp outn p0 p1 p2 p3 divclk divider
xffu divclk vdd vdd 0 0 vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xffp divclk vdd vdd 0 0 vdd vdd qp sky130_fd_sc_hd__dfrtp_1
cwdiv divclk 0 20f

* quadrature divider on the same tank, its converters as wire and gate load
xquad vdd 0 ib_cml outp outn ip in qp qn quad_div
cwip ip 0 20f
cwin in 0 20f
cwqp qp 0 20f
cwqn qn 0 20f

.ic v(outp)=1.0 v(outn)=0.8

* KLU runs the model bench's transients 2 to 24% faster than the default solver, and their
* figures agree within 2e-4. The .noise decks keep the default solver, which KLU breaks.
.options klu

.control
set num_threads=1
* The divider's latches can leave the fast corner without an operating point, so
* dynamic gmin and source stepping are allowed and the transient fallback is cut to 5 ns.
optran 1 1 1 10p 5n 0
set wr_singlescale
set wr_vecnames
option method=trap
* stop at t6 + hold m7 tvco, filled in by the bench
save v(outp) v(outn) v(divclk) v(xdiv.clk3) v(xdiv.q2p) v(xdiv.q2n) v(xdiv.sync)
tran 7p 184n 0 7p
let vd = v(outp) - v(outn)
let vq2 = v(xdiv.q2p) - v(xdiv.q2n)
wrdata divider_delay.dat vd v(divclk) v(xdiv.clk3) vq2 v(xdiv.sync)
shell sh $ROOT/benches/run_time.sh
.endc

.end
