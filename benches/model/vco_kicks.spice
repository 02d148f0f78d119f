vco_kicks: impulse sensitivity of the oscillator from small charge kicks

.include header.spice
.include cells.spice

.param band=7
.param vctrl=0.825
.param tvco=390p
.param tset=8n
.param charge=20f

vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
xdut vdd_osc 0 vctrl b0 b1 b2 b3 ib_vco outp outn vco

xdiv vdd 0 ib_cml outp outn 0 0 divp divn divmod div23_cml
xquad vdd 0 ib_cml outp outn ip in qp qn quad_div
cwdivp divp 0 10f
cwdivn divn 0 10f
cwdivmod divmod 0 5f
cwip ip 0 20f
cwin in 0 20f
cwqp qp 0 20f
cwqn qn 0 20f


* Kick k moves charge from outn to outp at tset + k (spacing + 1/24) tvco, so the 24 kicks
* step once round the cycle. Each is a 20 ps triangle, well under a period.
.param spacing=6
.param kstep={spacing+1/24}
ikick outn outp pwl(0 0
+ {tset+0*kstep*tvco} 0 {tset+0*kstep*tvco+10p} {charge/10p} {tset+0*kstep*tvco+20p} 0
+ {tset+1*kstep*tvco} 0 {tset+1*kstep*tvco+10p} {charge/10p} {tset+1*kstep*tvco+20p} 0
+ {tset+2*kstep*tvco} 0 {tset+2*kstep*tvco+10p} {charge/10p} {tset+2*kstep*tvco+20p} 0
+ {tset+3*kstep*tvco} 0 {tset+3*kstep*tvco+10p} {charge/10p} {tset+3*kstep*tvco+20p} 0
+ {tset+4*kstep*tvco} 0 {tset+4*kstep*tvco+10p} {charge/10p} {tset+4*kstep*tvco+20p} 0
+ {tset+5*kstep*tvco} 0 {tset+5*kstep*tvco+10p} {charge/10p} {tset+5*kstep*tvco+20p} 0
+ {tset+6*kstep*tvco} 0 {tset+6*kstep*tvco+10p} {charge/10p} {tset+6*kstep*tvco+20p} 0
+ {tset+7*kstep*tvco} 0 {tset+7*kstep*tvco+10p} {charge/10p} {tset+7*kstep*tvco+20p} 0
+ {tset+8*kstep*tvco} 0 {tset+8*kstep*tvco+10p} {charge/10p} {tset+8*kstep*tvco+20p} 0
+ {tset+9*kstep*tvco} 0 {tset+9*kstep*tvco+10p} {charge/10p} {tset+9*kstep*tvco+20p} 0
+ {tset+10*kstep*tvco} 0 {tset+10*kstep*tvco+10p} {charge/10p} {tset+10*kstep*tvco+20p} 0
+ {tset+11*kstep*tvco} 0 {tset+11*kstep*tvco+10p} {charge/10p} {tset+11*kstep*tvco+20p} 0
+ {tset+12*kstep*tvco} 0 {tset+12*kstep*tvco+10p} {charge/10p} {tset+12*kstep*tvco+20p} 0
+ {tset+13*kstep*tvco} 0 {tset+13*kstep*tvco+10p} {charge/10p} {tset+13*kstep*tvco+20p} 0
+ {tset+14*kstep*tvco} 0 {tset+14*kstep*tvco+10p} {charge/10p} {tset+14*kstep*tvco+20p} 0
+ {tset+15*kstep*tvco} 0 {tset+15*kstep*tvco+10p} {charge/10p} {tset+15*kstep*tvco+20p} 0
+ {tset+16*kstep*tvco} 0 {tset+16*kstep*tvco+10p} {charge/10p} {tset+16*kstep*tvco+20p} 0
+ {tset+17*kstep*tvco} 0 {tset+17*kstep*tvco+10p} {charge/10p} {tset+17*kstep*tvco+20p} 0
+ {tset+18*kstep*tvco} 0 {tset+18*kstep*tvco+10p} {charge/10p} {tset+18*kstep*tvco+20p} 0
+ {tset+19*kstep*tvco} 0 {tset+19*kstep*tvco+10p} {charge/10p} {tset+19*kstep*tvco+20p} 0
+ {tset+20*kstep*tvco} 0 {tset+20*kstep*tvco+10p} {charge/10p} {tset+20*kstep*tvco+20p} 0
+ {tset+21*kstep*tvco} 0 {tset+21*kstep*tvco+10p} {charge/10p} {tset+21*kstep*tvco+20p} 0
+ {tset+22*kstep*tvco} 0 {tset+22*kstep*tvco+10p} {charge/10p} {tset+22*kstep*tvco+20p} 0
+ {tset+23*kstep*tvco} 0 {tset+23*kstep*tvco+10p} {charge/10p} {tset+23*kstep*tvco+20p} 0)

.ic v(outp)=1.0 v(outn)=0.8

* KLU runs the model bench's transients 2 to 24% faster than the default solver, and their
* figures agree within 2e-4. The .noise decks keep the default solver, which KLU breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* stop at tset + 148 tvco, filled in by the bench; 200 steps a cycle
save v(outp) v(outn)
tran 2p 66n 0 2p
let vd = v(outp) - v(outn)
wrdata vco_kicks.dat vd v(outp) v(outn)
shell sh $ROOT/benches/run_time.sh
.endc

.end
