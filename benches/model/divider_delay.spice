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

* Seven moduli in turn, one output period each, as p = modulus - 16 through the logic's
* output buffers. As in the logic, the word steps on each rising edge of the divider's own
* output and sets the period after the next one. The first modulus holds for two steps,
* since the first edge can come as early as 6.5 ns (slow), just after the 6 ns settling.
.func bit(m, k) {floor((m-16)/2**k) - 2*floor((m-16)/2**(k+1))}
azero zero pulled_low
.model pulled_low d_pulldown(load=0)

* The register reads no clock until 1 ns and is held in its first state until 1.5 ns,
* and the word is the first modulus until 1.6 ns. A register that the operating point
* can reach loops the mixed operating point through the divider.
vstart starts 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
vclken clkens 0 pwl(0 0 1n 0 1.1n 1)
bclk divsample 0 v = v(divclk)*v(clkens)
aclk [divsample] [dclk] clock_in
astart [starts] [start] clock_in
.model clock_in adc_bridge(in_low={vdd/2-0.1} in_high={vdd/2+0.1} rise_delay=1p fall_delay=1p)

* modulus register, one-hot, the last stage holds
ast0 zero dclk start null st0 null stage
ast1 st0 dclk null start st1 null stage
ast2 st1 dclk null start st2 null stage
ast3 st2 dclk null start st3 null stage
ast4 st3 dclk null start st4 null stage
ast5 st4 dclk null start st5 null stage
ast6 st5 dclk null start st6 null stage
ahold [st6 st7] last_in hold_or
ast7 last_in dclk null start st7 null stage
.model hold_or d_or(rise_delay=1p fall_delay=1p)
* clock to word about 0.3 ns, one input cycle into the 12-cycle window
.model stage d_dff(clk_delay=200p set_delay=200p reset_delay=200p ic=0 rise_delay=1p fall_delay=1p)
aword [st0 st1 st2 st3 st4 st5 st6 st7] [w0 w1 w2 w3 w4 w5 w6 w7] word_out
.model word_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
* Without a load on the stage outputs the fast corner's operating point failed its gmin
* stepping and fell back to a transient start.
rw0 w0 0 10k
rw1 w1 0 10k
rw2 w2 0 10k
rw3 w3 0 10k
rw4 w4 0 10k
rw5 w5 0 10k
rw6 w6 0 10k
rw7 w7 0 10k
bp0 s0 0 v = time < 1.6e-9 ? {vdd*bit(m1,0)} : {vdd*bit(m1,0)}*(v(w0)+v(w1)) + {vdd*bit(m2,0)}*v(w2)
+ + {vdd*bit(m3,0)}*v(w3) + {vdd*bit(m4,0)}*v(w4) + {vdd*bit(m5,0)}*v(w5) + {vdd*bit(m6,0)}*v(w6) + {vdd*bit(m7,0)}*v(w7)
bp1 s1 0 v = time < 1.6e-9 ? {vdd*bit(m1,1)} : {vdd*bit(m1,1)}*(v(w0)+v(w1)) + {vdd*bit(m2,1)}*v(w2)
+ + {vdd*bit(m3,1)}*v(w3) + {vdd*bit(m4,1)}*v(w4) + {vdd*bit(m5,1)}*v(w5) + {vdd*bit(m6,1)}*v(w6) + {vdd*bit(m7,1)}*v(w7)
bp2 s2 0 v = time < 1.6e-9 ? {vdd*bit(m1,2)} : {vdd*bit(m1,2)}*(v(w0)+v(w1)) + {vdd*bit(m2,2)}*v(w2)
+ + {vdd*bit(m3,2)}*v(w3) + {vdd*bit(m4,2)}*v(w4) + {vdd*bit(m5,2)}*v(w5) + {vdd*bit(m6,2)}*v(w6) + {vdd*bit(m7,2)}*v(w7)
bp3 s3 0 v = time < 1.6e-9 ? {vdd*bit(m1,3)} : {vdd*bit(m1,3)}*(v(w0)+v(w1)) + {vdd*bit(m2,3)}*v(w2)
+ + {vdd*bit(m3,3)}*v(w3) + {vdd*bit(m4,3)}*v(w4) + {vdd*bit(m5,3)}*v(w5) + {vdd*bit(m6,3)}*v(w6) + {vdd*bit(m7,3)}*v(w7)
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
* stop after the seventh modulus, filled in by the bench
save v(outp) v(outn) v(divclk) v(xdiv.clk3) v(xdiv.q2p) v(xdiv.q2n) v(xdiv.sync)
tran 7p 93n 0 7p
let vd = v(outp) - v(outn)
let vq2 = v(xdiv.q2p) - v(xdiv.q2n)
wrdata divider_delay.dat vd v(divclk) v(xdiv.clk3) vq2 v(xdiv.sync)
shell sh $ROOT/benches/run_time.sh
.endc

.end
