pump_error: net charge of the PFD and split pump per cycle against the edge lead

.include header.spice
.include cells.spice

* ped = 1 for pedestal mode, 0 for the conventional PFD
.param ped=1
.param vhold=0.825
.param tref=2n
.param tcycle=8n

vdd vdd 0 {vdd}
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Reference through 50 ohm into the pad and receiver, 300 ps 10-90% edges. The cycles
* come every 8 ns rather than every 10 ns to shorten the run, with both edges high for
* 5 ns as before. A cycle's charge leaves a tail of about 2% that decays over about 10 ns
* into the next cycles, so the shorter spacing moves the table by up to 0.25 fC over the
* sweep and by at most 0.05 fC within 100 ps of zero (tt, against the 10 ns spacing).
vref refs 0 pulse(0 {vdd} {tref} 375p 375p 4.625n {tcycle})
rref refs refpad 50
cpad refpad 0 1p
xrx vdd 0 refpad ref ref_rx

* logic clock load on ref
xfflog ref 0 vdd 0 0 vdd vdd qlog sky130_fd_sc_hd__dfrtp_1
xclkbuf ref 0 0 vdd vdd clklog sky130_fd_sc_hd__buf_4
cwref ref 0 20f
cwclk clklog 0 20f

* Divider edges through 50 ohm into the divider's own output buffer. One cycle in step
* comes first, then one cycle at each phase error in ps (divider edge later by that
* much, so a positive error is a leading reference). The first two cycles of a run in
* step take charges 0.02 fC apart, so one is enough to start from.
* -1000 -600 -400 -300 -200 -150 -100 -60 -30 0 30 60 100 150 200 300 400 600 1000
vdiv divs 0 pwl(0 0
+ {tref+0*tcycle} 0 {tref+0*tcycle+375p} {vdd} {tref+0*tcycle+5000p} {vdd} {tref+0*tcycle+5375p} 0
+ {tref+1*tcycle-1000p} 0 {tref+1*tcycle-1000p+375p} {vdd} {tref+1*tcycle-1000p+5000p} {vdd} {tref+1*tcycle-1000p+5375p} 0
+ {tref+2*tcycle-600p} 0 {tref+2*tcycle-600p+375p} {vdd} {tref+2*tcycle-600p+5000p} {vdd} {tref+2*tcycle-600p+5375p} 0
+ {tref+3*tcycle-400p} 0 {tref+3*tcycle-400p+375p} {vdd} {tref+3*tcycle-400p+5000p} {vdd} {tref+3*tcycle-400p+5375p} 0
+ {tref+4*tcycle-300p} 0 {tref+4*tcycle-300p+375p} {vdd} {tref+4*tcycle-300p+5000p} {vdd} {tref+4*tcycle-300p+5375p} 0
+ {tref+5*tcycle-200p} 0 {tref+5*tcycle-200p+375p} {vdd} {tref+5*tcycle-200p+5000p} {vdd} {tref+5*tcycle-200p+5375p} 0
+ {tref+6*tcycle-150p} 0 {tref+6*tcycle-150p+375p} {vdd} {tref+6*tcycle-150p+5000p} {vdd} {tref+6*tcycle-150p+5375p} 0
+ {tref+7*tcycle-100p} 0 {tref+7*tcycle-100p+375p} {vdd} {tref+7*tcycle-100p+5000p} {vdd} {tref+7*tcycle-100p+5375p} 0
+ {tref+8*tcycle-60p} 0 {tref+8*tcycle-60p+375p} {vdd} {tref+8*tcycle-60p+5000p} {vdd} {tref+8*tcycle-60p+5375p} 0
+ {tref+9*tcycle-30p} 0 {tref+9*tcycle-30p+375p} {vdd} {tref+9*tcycle-30p+5000p} {vdd} {tref+9*tcycle-30p+5375p} 0
+ {tref+10*tcycle} 0 {tref+10*tcycle+375p} {vdd} {tref+10*tcycle+5000p} {vdd} {tref+10*tcycle+5375p} 0
+ {tref+11*tcycle+30p} 0 {tref+11*tcycle+30p+375p} {vdd} {tref+11*tcycle+30p+5000p} {vdd} {tref+11*tcycle+30p+5375p} 0
+ {tref+12*tcycle+60p} 0 {tref+12*tcycle+60p+375p} {vdd} {tref+12*tcycle+60p+5000p} {vdd} {tref+12*tcycle+60p+5375p} 0
+ {tref+13*tcycle+100p} 0 {tref+13*tcycle+100p+375p} {vdd} {tref+13*tcycle+100p+5000p} {vdd} {tref+13*tcycle+100p+5375p} 0
+ {tref+14*tcycle+150p} 0 {tref+14*tcycle+150p+375p} {vdd} {tref+14*tcycle+150p+5000p} {vdd} {tref+14*tcycle+150p+5375p} 0
+ {tref+15*tcycle+200p} 0 {tref+15*tcycle+200p+375p} {vdd} {tref+15*tcycle+200p+5000p} {vdd} {tref+15*tcycle+200p+5375p} 0
+ {tref+16*tcycle+300p} 0 {tref+16*tcycle+300p+375p} {vdd} {tref+16*tcycle+300p+5000p} {vdd} {tref+16*tcycle+300p+5375p} 0
+ {tref+17*tcycle+400p} 0 {tref+17*tcycle+400p+375p} {vdd} {tref+17*tcycle+400p+5000p} {vdd} {tref+17*tcycle+400p+5375p} 0
+ {tref+18*tcycle+600p} 0 {tref+18*tcycle+600p+375p} {vdd} {tref+18*tcycle+600p+5000p} {vdd} {tref+18*tcycle+600p+5375p} 0
+ {tref+19*tcycle+1000p} 0 {tref+19*tcycle+1000p+375p} {vdd} {tref+19*tcycle+1000p+5000p} {vdd} {tref+19*tcycle+1000p+5375p} 0)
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
save i(vmeas) v(ref) v(div) v(up) v(dn) v(upp) v(dnp)
tran 2p 162n 0 5p
wrdata pump_error.dat i(vmeas) v(ref) v(div) v(up) v(dn) v(upp) v(dnp)
shell sh $ROOT/benches/run_time.sh
.endc

.end
