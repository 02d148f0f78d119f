pump_error: net charge of the PFD and split pump per cycle against the edge lead

.include header.spice
.include cells.spice

* ped = 1 for pedestal mode, 0 for the conventional PFD
.param ped=1
.param vhold=0.825
.param tref=2n
.param tcycle=10n
.param wend=3n

vdd vdd 0 {vdd}
xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Reference through 50 ohm into the pad and receiver, 300 ps 10-90% edges. The cycles
* keep the loop's 10 ns, because a cycle's charge leaves a tail of about 2% that decays
* over about 10 ns into the next ones (8 ns moved the table by up to 0.25 fC at tt).
vref refs 0 pulse(0 {vdd} {tref} 375p 375p 4.625n {tcycle})
rref refs refpad 50
cpad refpad 0 1p
xrx vdd 0 refpad ref ref_rx

* logic clock load on ref
xfflog ref 0 vdd 0 0 vdd vdd qlog sky130_fd_sc_hd__dfrtp_1
xclkbuf ref 0 0 vdd vdd clklog sky130_fd_sc_hd__buf_4
cwref ref 0 20f
cwclk clklog 0 20f

* time-step pacer, on its own node
* The sine on the pacer's capacitor holds the step near 5 ps from 0.1 ns before the
* earlier of each cycle's two edges until wend after the later one, when the pulses have
* ended, and lets the quiet rest of the cycle take up to 200 ps. Breakpoints can't do this
* cheaply, since ngspice cuts the step to a tenth after each one and restarts with a
* backward Euler step. The windows follow the leads of the divider edges below.
vpenv penv 0 pwl(0 0
+ {tref+0*tcycle-100p} 0 {tref+0*tcycle+0p} 1 {tref+0*tcycle+wend} 1 {tref+0*tcycle+wend+100p} 0
+ {tref+1*tcycle-1100p} 0 {tref+1*tcycle-1000p} 1 {tref+1*tcycle+wend} 1 {tref+1*tcycle+wend+100p} 0
+ {tref+2*tcycle-700p} 0 {tref+2*tcycle-600p} 1 {tref+2*tcycle+wend} 1 {tref+2*tcycle+wend+100p} 0
+ {tref+3*tcycle-500p} 0 {tref+3*tcycle-400p} 1 {tref+3*tcycle+wend} 1 {tref+3*tcycle+wend+100p} 0
+ {tref+4*tcycle-400p} 0 {tref+4*tcycle-300p} 1 {tref+4*tcycle+wend} 1 {tref+4*tcycle+wend+100p} 0
+ {tref+5*tcycle-300p} 0 {tref+5*tcycle-200p} 1 {tref+5*tcycle+wend} 1 {tref+5*tcycle+wend+100p} 0
+ {tref+6*tcycle-250p} 0 {tref+6*tcycle-150p} 1 {tref+6*tcycle+wend} 1 {tref+6*tcycle+wend+100p} 0
+ {tref+7*tcycle-200p} 0 {tref+7*tcycle-100p} 1 {tref+7*tcycle+wend} 1 {tref+7*tcycle+wend+100p} 0
+ {tref+8*tcycle-160p} 0 {tref+8*tcycle-60p} 1 {tref+8*tcycle+wend} 1 {tref+8*tcycle+wend+100p} 0
+ {tref+9*tcycle-130p} 0 {tref+9*tcycle-30p} 1 {tref+9*tcycle+wend} 1 {tref+9*tcycle+wend+100p} 0
+ {tref+10*tcycle-100p} 0 {tref+10*tcycle+0p} 1 {tref+10*tcycle+wend} 1 {tref+10*tcycle+wend+100p} 0
+ {tref+11*tcycle-100p} 0 {tref+11*tcycle+0p} 1 {tref+11*tcycle+30p+wend} 1 {tref+11*tcycle+30p+wend+100p} 0
+ {tref+12*tcycle-100p} 0 {tref+12*tcycle+0p} 1 {tref+12*tcycle+60p+wend} 1 {tref+12*tcycle+60p+wend+100p} 0
+ {tref+13*tcycle-100p} 0 {tref+13*tcycle+0p} 1 {tref+13*tcycle+100p+wend} 1 {tref+13*tcycle+100p+wend+100p} 0
+ {tref+14*tcycle-100p} 0 {tref+14*tcycle+0p} 1 {tref+14*tcycle+150p+wend} 1 {tref+14*tcycle+150p+wend+100p} 0
+ {tref+15*tcycle-100p} 0 {tref+15*tcycle+0p} 1 {tref+15*tcycle+200p+wend} 1 {tref+15*tcycle+200p+wend+100p} 0
+ {tref+16*tcycle-100p} 0 {tref+16*tcycle+0p} 1 {tref+16*tcycle+300p+wend} 1 {tref+16*tcycle+300p+wend+100p} 0
+ {tref+17*tcycle-100p} 0 {tref+17*tcycle+0p} 1 {tref+17*tcycle+400p+wend} 1 {tref+17*tcycle+400p+wend+100p} 0
+ {tref+18*tcycle-100p} 0 {tref+18*tcycle+0p} 1 {tref+18*tcycle+600p+wend} 1 {tref+18*tcycle+600p+wend+100p} 0
+ {tref+19*tcycle-100p} 0 {tref+19*tcycle+0p} 1 {tref+19*tcycle+1000p+wend} 1 {tref+19*tcycle+1000p+wend+100p} 0)
bpace pace 0 v = v(penv)*sin(2*pi*30G*time)
cpace pace 0 1p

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
* A 20 ps step through the pump's edges left about 0.2 fC of scatter in each cycle's
* charge, which the spur records read as error term. The pacer holds it near 5 ps there.
save i(vmeas) v(ref) v(div) v(up) v(dn) v(upp) v(dnp)
tran 2p 202n 0 200p
wrdata pump_error.dat i(vmeas) v(ref) v(div) v(up) v(dn) v(upp) v(dnp)
shell sh $ROOT/benches/run_time.sh
.endc

.end
