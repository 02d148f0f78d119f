* coil-pedestal power: whole synthesiser with the lanes running into their loads
.include $ROOT/spice/divider.spice
.include $ROOT/spice/pll.spice

Vdd vdd 0 {vdd}

* The divider's latches make the operating point hard to find. Dynamic gmin stepping finds it,
* and the transient operating point is cut to 5 ns so that a deck fails instead of running on.
.options itl1=1000

* reference: 1.8 V square, 300 ps 10-90% edges, 50 ohm into 1 pF of pad
Vrefsrc refsrc 0 pulse(0 {vdd} 1n 375p 375p 4.625n 10n)
Rref refsrc ref_in 50
Cpad ref_in 0 1p

* band 8, modulus 25, pump held in preset; lanes enabled out of reset
* The logic's register outputs are kit buffers on their own supply, so that total_mw stays
* the synthesiser's and the pins see a real driver and edge.
Vlogic vdd_logic 0 {vdd}
Vrst rst_s 0 pwl(0 0 1n 0 1.1n {vdd})
Vhigh high 0 {vdd}
Vlow low 0 0
Xdrv_rst rst_s 0 0 vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_1
Xdrv_pfd low 0 0 vdd_logic vdd_logic pfd_en sky130_fd_sc_hd__buf_1
Xdrv_ped high 0 0 vdd_logic vdd_logic ped_en sky130_fd_sc_hd__buf_1
Xdrv_pre high 0 0 vdd_logic vdd_logic preset sky130_fd_sc_hd__buf_1
Xdrv_lane high 0 0 vdd_logic vdd_logic lane_en sky130_fd_sc_hd__buf_1
Xdrv_b0 low 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__buf_1
Xdrv_b1 low 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__buf_1
Xdrv_b2 low 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__buf_1
Xdrv_b3 high 0 0 vdd_logic vdd_logic b3 sky130_fd_sc_hd__buf_1
Xdrv_p0 high 0 0 vdd_logic vdd_logic p0 sky130_fd_sc_hd__buf_1
Xdrv_p1 low 0 0 vdd_logic vdd_logic p1 sky130_fd_sc_hd__buf_1
Xdrv_p2 low 0 0 vdd_logic vdd_logic p2 sky130_fd_sc_hd__buf_1
Xdrv_p3 high 0 0 vdd_logic vdd_logic p3 sky130_fd_sc_hd__buf_1

* wire estimates, logic to the synthesiser
Cwrst rst 0 20f
Cwpfd pfd_en 0 10f
Cwped ped_en 0 10f
Cwpre preset 0 10f
Cwlane lane_en 0 10f
Cwb0 b0 0 10f
Cwb1 b1 0 10f
Cwb2 b2 0 10f
Cwb3 b3 0 10f
Cwp0 p0 0 10f
Cwp1 p1 0 10f
Cwp2 p2 0 10f
Cwp3 p3 0 10f

Xpll vdd 0 ref_in rst pfd_en ped_en preset lane_en b0 b1 b2 b3 p0 p1 p2 p3
+ refclk divclk win ph0 ph90 ph180 ph270 pll

* four lanes on each phase, 100 ohm and 150 fF each
R0a ph0 l0a 100
C0a l0a 0 150f
R0b ph0 l0b 100
C0b l0b 0 150f
R0c ph0 l0c 100
C0c l0c 0 150f
R0d ph0 l0d 100
C0d l0d 0 150f
R1a ph90 l1a 100
C1a l1a 0 150f
R1b ph90 l1b 100
C1b l1b 0 150f
R1c ph90 l1c 100
C1c l1c 0 150f
R1d ph90 l1d 100
C1d l1d 0 150f
R2a ph180 l2a 100
C2a l2a 0 150f
R2b ph180 l2b 100
C2b l2b 0 150f
R2c ph180 l2c 100
C2c l2c 0 150f
R2d ph180 l2d 100
C2d l2d 0 150f
R3a ph270 l3a 100
C3a l3a 0 150f
R3b ph270 l3b 100
C3b l3b 0 150f
R3c ph270 l3c 100
C3c l3c 0 150f
R3d ph270 l3d 100
C3d l3d 0 150f

.ic v(xpll.outp)={vdd/2+0.1} v(xpll.outn)={vdd/2-0.1}

* KLU takes about 70% of the default solver's CPU time here, for the same total_mw
.options klu

.save i(Vdd) v(vdd) v(ph270)

.control
set num_threads=1
optran 1 1 1 10p 5n 0
option method=trap

* The lanes open at about 12 ns, after reset, the gate's 10 ns clear delay and its
* synchroniser. From 13 ns on, the supply current's mean over any 10 ns reference period
* stays within 0.25% of its mean from 40 to 50 ns, so one period from 15 ns is enough.
tran 2p 25n 0 8p

* lanes must be running before the supply current is averaged
let lane_edges = 0
meas tran lane_edges when v(ph270)=0.9 rise=10 from=15n
if lane_edges = 0
  echo "power bench: lanes are not running"
  quit 1
end
meas tran supply_avg avg i(Vdd) from=15n to=25n
meas tran supply_v avg v(vdd) from=15n to=25n
let total_mw = -supply_avg * supply_v * 1000
echo "total_mw = $&total_mw"
shell sh $ROOT/benches/run_time.sh
.endc
.end
