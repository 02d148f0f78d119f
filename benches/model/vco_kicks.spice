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


* Kick k moves charge from outn to outp at tset + k (7 + 1/24) tvco, so the 24 kicks
* step once round the cycle. Each is a 20 ps triangle, well under a period.
ikick outn outp pwl(0 0
+ {tset+0*tvco} 0 {tset+0*tvco+10p} {charge/10p} {tset+0*tvco+20p} 0
+ {tset+7.04167*tvco} 0 {tset+7.04167*tvco+10p} {charge/10p} {tset+7.04167*tvco+20p} 0
+ {tset+14.0833*tvco} 0 {tset+14.0833*tvco+10p} {charge/10p} {tset+14.0833*tvco+20p} 0
+ {tset+21.125*tvco} 0 {tset+21.125*tvco+10p} {charge/10p} {tset+21.125*tvco+20p} 0
+ {tset+28.1667*tvco} 0 {tset+28.1667*tvco+10p} {charge/10p} {tset+28.1667*tvco+20p} 0
+ {tset+35.2083*tvco} 0 {tset+35.2083*tvco+10p} {charge/10p} {tset+35.2083*tvco+20p} 0
+ {tset+42.25*tvco} 0 {tset+42.25*tvco+10p} {charge/10p} {tset+42.25*tvco+20p} 0
+ {tset+49.2917*tvco} 0 {tset+49.2917*tvco+10p} {charge/10p} {tset+49.2917*tvco+20p} 0
+ {tset+56.3333*tvco} 0 {tset+56.3333*tvco+10p} {charge/10p} {tset+56.3333*tvco+20p} 0
+ {tset+63.375*tvco} 0 {tset+63.375*tvco+10p} {charge/10p} {tset+63.375*tvco+20p} 0
+ {tset+70.4167*tvco} 0 {tset+70.4167*tvco+10p} {charge/10p} {tset+70.4167*tvco+20p} 0
+ {tset+77.4583*tvco} 0 {tset+77.4583*tvco+10p} {charge/10p} {tset+77.4583*tvco+20p} 0
+ {tset+84.5*tvco} 0 {tset+84.5*tvco+10p} {charge/10p} {tset+84.5*tvco+20p} 0
+ {tset+91.5417*tvco} 0 {tset+91.5417*tvco+10p} {charge/10p} {tset+91.5417*tvco+20p} 0
+ {tset+98.5833*tvco} 0 {tset+98.5833*tvco+10p} {charge/10p} {tset+98.5833*tvco+20p} 0
+ {tset+105.625*tvco} 0 {tset+105.625*tvco+10p} {charge/10p} {tset+105.625*tvco+20p} 0
+ {tset+112.667*tvco} 0 {tset+112.667*tvco+10p} {charge/10p} {tset+112.667*tvco+20p} 0
+ {tset+119.708*tvco} 0 {tset+119.708*tvco+10p} {charge/10p} {tset+119.708*tvco+20p} 0
+ {tset+126.75*tvco} 0 {tset+126.75*tvco+10p} {charge/10p} {tset+126.75*tvco+20p} 0
+ {tset+133.792*tvco} 0 {tset+133.792*tvco+10p} {charge/10p} {tset+133.792*tvco+20p} 0
+ {tset+140.833*tvco} 0 {tset+140.833*tvco+10p} {charge/10p} {tset+140.833*tvco+20p} 0
+ {tset+147.875*tvco} 0 {tset+147.875*tvco+10p} {charge/10p} {tset+147.875*tvco+20p} 0
+ {tset+154.917*tvco} 0 {tset+154.917*tvco+10p} {charge/10p} {tset+154.917*tvco+20p} 0
+ {tset+161.958*tvco} 0 {tset+161.958*tvco+10p} {charge/10p} {tset+161.958*tvco+20p} 0)

.ic v(outp)=1.0 v(outn)=0.8

* KLU runs the model bench's transients 2 to 24% faster than the default solver, and their
* figures agree within 2e-4. The .noise decks keep the default solver, which KLU breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* stop at tset + 172 tvco, filled in by the bench; 200 steps a cycle
tran 2p 75n 0 2p
let vd = v(outp) - v(outn)
wrdata vco_kicks.dat vd v(outp) v(outn)
.endc

.end
