pump_error: net charge of the PFD and split pump per cycle against the edge lead

.include header.spice
.include cells.spice

* ped = 1 for pedestal mode, 0 for the conventional PFD
.param ped=1
.param vhold=0.825
.param tref=2n

vdd vdd 0 {vdd}
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reference through 50 ohm into the pad and receiver, 300 ps 10-90% edges
vref refs 0 pulse(0 {vdd} {tref} 375p 375p 4.625n 10n)
rref refs refpad 50
cpad refpad 0 1p
xrx vdd 0 refpad ref ref_rx

* logic clock load on ref
xfflog ref 0 vdd 0 0 vdd vdd qlog sky130_fd_sc_hd__dfrtp_1
xclkbuf ref 0 0 vdd vdd clklog sky130_fd_sc_hd__buf_4
cwref ref 0 20f
cwclk clklog 0 20f

* Divider edges through 50 ohm into the divider's own output buffer. Two cycles in
* step come first, then one cycle at each phase error in ps (divider edge later by
* that much, so a positive error is a leading reference):
* -1000 -600 -400 -300 -200 -150 -100 -60 -30 0 30 60 100 150 200 300 400 600 1000
vdiv divs 0 pwl(0 0
+ {tref+0n} 0 {tref+0n+375p} {vdd} {tref+0n+5000p} {vdd} {tref+0n+5375p} 0
+ {tref+10n} 0 {tref+10n+375p} {vdd} {tref+10n+5000p} {vdd} {tref+10n+5375p} 0
+ {tref+20n+-1000p} 0 {tref+20n+-625p} {vdd} {tref+20n+4000p} {vdd} {tref+20n+4375p} 0
+ {tref+30n+-600p} 0 {tref+30n+-225p} {vdd} {tref+30n+4400p} {vdd} {tref+30n+4775p} 0
+ {tref+40n+-400p} 0 {tref+40n+-25p} {vdd} {tref+40n+4600p} {vdd} {tref+40n+4975p} 0
+ {tref+50n+-300p} 0 {tref+50n+75p} {vdd} {tref+50n+4700p} {vdd} {tref+50n+5075p} 0
+ {tref+60n+-200p} 0 {tref+60n+175p} {vdd} {tref+60n+4800p} {vdd} {tref+60n+5175p} 0
+ {tref+70n+-150p} 0 {tref+70n+225p} {vdd} {tref+70n+4850p} {vdd} {tref+70n+5225p} 0
+ {tref+80n+-100p} 0 {tref+80n+275p} {vdd} {tref+80n+4900p} {vdd} {tref+80n+5275p} 0
+ {tref+90n+-60p} 0 {tref+90n+315p} {vdd} {tref+90n+4940p} {vdd} {tref+90n+5315p} 0
+ {tref+100n+-30p} 0 {tref+100n+345p} {vdd} {tref+100n+4970p} {vdd} {tref+100n+5345p} 0
+ {tref+110n} 0 {tref+110n+375p} {vdd} {tref+110n+5000p} {vdd} {tref+110n+5375p} 0
+ {tref+120n+30p} 0 {tref+120n+405p} {vdd} {tref+120n+5030p} {vdd} {tref+120n+5405p} 0
+ {tref+130n+60p} 0 {tref+130n+435p} {vdd} {tref+130n+5060p} {vdd} {tref+130n+5435p} 0
+ {tref+140n+100p} 0 {tref+140n+475p} {vdd} {tref+140n+5100p} {vdd} {tref+140n+5475p} 0
+ {tref+150n+150p} 0 {tref+150n+525p} {vdd} {tref+150n+5150p} {vdd} {tref+150n+5525p} 0
+ {tref+160n+200p} 0 {tref+160n+575p} {vdd} {tref+160n+5200p} {vdd} {tref+160n+5575p} 0
+ {tref+170n+300p} 0 {tref+170n+675p} {vdd} {tref+170n+5300p} {vdd} {tref+170n+5675p} 0
+ {tref+180n+400p} 0 {tref+180n+775p} {vdd} {tref+180n+5400p} {vdd} {tref+180n+5775p} 0
+ {tref+190n+600p} 0 {tref+190n+975p} {vdd} {tref+190n+5600p} {vdd} {tref+190n+5975p} 0
+ {tref+200n+1000p} 0 {tref+200n+1375p} {vdd} {tref+200n+6000p} {vdd} {tref+200n+6375p} 0)
rdiv divs divin 50
xdivbuf divin 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cwdiv div 0 10f

* logic controls through their buffers
ven ens 0 {vdd}
vped peds 0 {ped*vdd}
vpre pres 0 0
xbufen ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufped peds 0 0 vdd vdd ped_en sky130_fd_sc_hd__buf_2
xbufpre pres 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* PFD and pump, output held at the lock point
xpfd vdd 0 ib_dly ref div en ped_en up upb dn dnb upp uppb dnp dnpb win pfd
xcp vdd 0 up upb dn dnb upp uppb dnp dnpb ib_cp preset vmid pout pump
vmeas pout hold 0
vhold hold 0 {vhold}

* KLU runs the model bench's transients 2 to 24% faster than the default solver, and their
* figures agree within 2e-4. The .noise decks keep the default solver, which KLU breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* A 20 ps largest step left about 0.2 fC of scatter in each cycle's charge, which the spur
* records read as error term. 5 ps brings it to 0.05 fC.
tran 2p 212n 0 5p
wrdata pump_error.dat i(vmeas) v(ref) v(div) v(up) v(dn) v(upp) v(dnp)
.endc

.end
