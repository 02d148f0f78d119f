divider testbench

.include $ROOT/spice/divider.spice

.options klu
.param fin=2.625e9 pace=0

* supplies
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}

* bias, with bench loads on the outputs that this bench does not use
xbias vdda 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xloadcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* oscillator stand-in
* Each side swings 0.6 V peak to peak around vdd/2 (1.2 V differential) through
* 50 ohm, like the tank.
vclkp srcp 0 sin({vdd/2} 0.3 {fin} 0 0 0) ac 0.5
vclkn srcn 0 sin({vdd/2} 0.3 {fin} 0 0 180) ac 0.5 180
rclkp srcp inp 50
rclkn srcn inn 50

* divider under test
xdiv vddd 0 ib_cml inp inn p0 p1 p2 p3 out divider

* PFD as the load on out, held disabled
rref 0 ref 50
xpfd vdda 0 ib_dly ref out 0 0 up upb dn dnb upp uppb dnp dnpb win pfd

* modulator stand-in
* A ring of 24 flip-flops, clocked by out, steps through the moduli below. Each
* p bit is the OR of the states that set it and reaches the divider through a
* kit buffer about 0.5 ns after out rises, as from the modulator. The ring starts
* in state 2, so the operating point holds 25 and the first output period is
* already counted. States 0 and 1 come after the last counted edge.
*   states 0 to 2     25 25 25
*   states 3 to 16    23 23 24 24 25 25 26 26 27 27 28 28 29 29
*   states 17 to 23   25 27 23 29 26 24 28
aclk [out] [outd] clkbridge
.model clkbridge adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
a0  s23 outd null null s0  null ring
a1  s0  outd null null s1  null ring
a2  s1  outd null null s2  null ringset
a3  s2  outd null null s3  null ring
a4  s3  outd null null s4  null ring
a5  s4  outd null null s5  null ring
a6  s5  outd null null s6  null ring
a7  s6  outd null null s7  null ring
a8  s7  outd null null s8  null ring
a9  s8  outd null null s9  null ring
a10 s9  outd null null s10 null ring
a11 s10 outd null null s11 null ring
a12 s11 outd null null s12 null ring
a13 s12 outd null null s13 null ring
a14 s13 outd null null s14 null ring
a15 s14 outd null null s15 null ring
a16 s15 outd null null s16 null ring
a17 s16 outd null null s17 null ring
a18 s17 outd null null s18 null ring
a19 s18 outd null null s19 null ring
a20 s19 outd null null s20 null ring
a21 s20 outd null null s21 null ring
a22 s21 outd null null s22 null ring
a23 s22 outd null null s23 null ring
.model ringset d_dff(clk_delay=350p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model ring d_dff(clk_delay=350p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
abit0 [s0 s1 s2 s3 s4 s7 s8 s11 s12 s15 s16 s17 s18 s19 s20] m0 bitor
abit1 [s3 s4 s9 s10 s11 s12 s18 s19 s21] m1 bitor
abit2 [s3 s4 s13 s14 s15 s16 s19 s20 s23] m2 bitor
abit3 [s0 s1 s2 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s20 s21 s22 s23] m3 bitor
.model bitor d_or(rise_delay=1p fall_delay=1p)
adac [m0 m1 m2 m3] [pa0 pa1 pa2 pa3] pdac
.model pdac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
rp0 pa0 pi0 50
rp1 pa1 pi1 50
rp2 pa2 pi2 50
rp3 pa3 pi3 50
xbuf0 pi0 0 0 vdda vdda p0 sky130_fd_sc_hd__buf_2
xbuf1 pi1 0 0 vdda vdda p1 sky130_fd_sc_hd__buf_2
xbuf2 pi2 0 0 vdda vdda p2 sky130_fd_sc_hd__buf_2
xbuf3 pi3 0 0 vdda vdda p3 sky130_fd_sc_hd__buf_2

* time-step pacer, on its own node
* In the delay pass the sine and cosine on the pacer's capacitors hold the step
* under tin/50 (6.3 ps on average at 2.625 GHz and trtol 7) over the last four input
* cycles or more of each period that ends in a delay edge, and the rest of the pass
* runs at up to tin/25. The window opens 18 input cycles after the ring enters
* states 5, 7, ..., 17 and closes when it leaves them, just after the delay edge.
* Breakpoints can't do this cheaply, since ngspice cuts the step to a tenth after
* each one and restarts with a backward Euler step.
aodd [s5 s7 s9 s11 s13 s15 s17] sodd bitor
alate sodd slate late
.model late d_buffer(rise_delay={18/fin} fall_delay=1p)
awin [sodd slate] swin both
.model both d_and(rise_delay=1p fall_delay=1p)
aenv [swin] [env] envdac
.model envdac dac_bridge(out_low=0 out_high={pace} out_undef=0 t_rise=50p t_fall=50p)
bpace1 pace1 0 v = v(env)*sin({2*pi*7.5*fin}*time)
bpace2 pace2 0 v = v(env)*cos({2*pi*7.5*fin}*time)
cpace1 pace1 0 1p
cpace2 pace2 0 1p

* end of pass
* The ring enters state 1 at the 23rd output edge, the last that a measure reads,
* and the pass stops there.
adone [s1] [done] flagdac
.model flagdac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p)

.control
set num_threads=1
option method=trap

* The XSPICE devices of the modulator stand-in would make ngspice cut trtol from 7
* to 1 for the whole circuit, and every deck without them runs at 7. At 7 the count
* passes' edges move by less than 3 ps (2.2 GHz, tt) and the delays by less than
* 0.3 ps against trtol 1 with 50 steps a cycle throughout.
set xtrtol = 7

* input capacitance, one side of the tank, at the balanced operating point
ac lin 1 2.625e9 2.625e9
let input_capacitance_ff = abs(imag(i(vclkp)/v(inp)))/(2*pi*2.625e9)*1e15
echo "input_capacitance_ff = $&input_capacitance_ff"
destroy all

* Every frequency the oscillator reaches at vmid in any band at any corner
* lies between the first and the last input frequency, and the band search
* counts through the divider at all of them.
let nfreq = 3
let fsweep = vector(3)
let fsweep[0] = 2.2e9
let fsweep[1] = 2.625e9
let fsweep[2] = 2.95e9
let nwords = 24
let words = vector(24)
compose words values 25 25 25 23 23 24 24 25 25 26 26 27 27 28 28 29 29 25 27 23 29 26 24 28
let paces = vector(3)
compose paces values 0 1 0
let delays = vector(7)
let errors = vector(3)
let pass = 0
let valid = 1
let supply_current_ma = 0

while pass < nfreq
  let f = fsweep[pass]
  let tin = 1/f

  * A pass only runs to tstop when the 23rd edge never comes.
  let tstop = 660*tin

  * time step
  * Every pass counts at 25 steps a cycle, where the output edges land within 3 ps
  * (at tt) of those at 50 steps and the count allows a quarter of a cycle. Only the
  * 2.625 GHz pass measures delays, at 50 steps a cycle or more in the pacer's windows.
  let tstep = tin/25
  let pace = paces[pass]

  alterparam fin = $&f
  alterparam pace = $&pace
  reset
  save v(vddd) i(vddd) v(out) v(inp) v(inn) v(xdiv.clk3)
  save v(xdiv.q1p) v(xdiv.q1n) v(xdiv.q2p) v(xdiv.q2n) v(env) v(done)
  stop when v(done) > 0.5
  tran $&tstep $&tstop 0 $&tstep
  delete all
  let vhalf = 0.5*v(vddd)[0]
  let dq1 = v(xdiv.q1p) - v(xdiv.q1n)
  let dq2 = v(xdiv.q2p) - v(xdiv.q2n)
  let din = v(inp) - v(inn)

  * count check
  * State k + 1 of the ring sets the period from edge k to k + 1.
  let nerr = 0
  let k = 1
  while k <= nwords - 2
    let k2 = k + 1
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=$&vhalf rise=$&k
    meas tran tb when v(out)=$&vhalf rise=$&k2
    let cycles = (tb - ta)*f
    let expected = words[k+1]
    if ta < 0 or tb < 0 or abs(cycles - expected) > 0.25
      let nerr = nerr + 1
      echo "miscount at $&f Hz, edge $&k: $&cycles cycles for $&expected"
    end
    let k = k + 1
  end
  let errors[pass] = nerr

  * delay per modulus
  * Taken at 2.625 GHz at the end of the second period of each constant
  * modulus. Each step walks back to the edge that caused the last one (clk3
  * falling, the second cell's output falling, the first cell's output rising,
  * then the input rising), and each look-back window is longer than that
  * stage's delay and shorter than its signal's period.
  if pass = 1
    let m = 0
    while m < 7
      let edge = 4 + 2*m
      let tout = -1
      let tclk = -1
      let tq2 = -1
      let tq1 = -1
      let tedge = -1
      meas tran tout when v(out)=$&vhalf rise=$&edge
      let tw = tout - 0.8e-9
      meas tran tclk when v(xdiv.clk3)=$&vhalf fall=1 td=$&tw
      let tw = tclk - 0.9e-9
      meas tran tq2 when dq2=0 fall=1 td=$&tw
      let tw = tq2 - 1.5*tin
      meas tran tq1 when dq1=0 rise=1 td=$&tw
      let tw = tq1 - tin
      meas tran tedge when din=0 rise=1 td=$&tw

      * the pacer's window must hold the whole walk
      let paced = 0
      let tw = tedge - tin
      meas tran paced find v(env) at=$&tw
      if tout < 0 or tclk < 0 or tq2 < 0 or tq1 < 0 or tedge < 0 or paced < 0.99
        let valid = 0
      end
      let delays[m] = (tout - tedge)*1e12
      let m = m + 1
    end

    * supply current over the 22 counted periods
    let tfirst = -1
    let tlast = -1
    let idiv = 0
    meas tran tfirst when v(out)=$&vhalf rise=1
    meas tran tlast when v(out)=$&vhalf rise=23
    if tfirst < 0 or tlast < 0
      let valid = 0
    else
      meas tran idiv avg i(vddd) from=$&tfirst to=$&tlast
    end
    if idiv = 0
      let valid = 0
    end
    let supply_current_ma = abs(idiv)*1e3
  end
  let pass = pass + 1
end

if valid = 0
  echo "divider bench: a timing measure failed, no figures printed"
  quit 1
end
let count_errors = errors[0] + errors[1] + errors[2]
let count_errors_2200 = errors[0]
let count_errors_2625 = errors[1]
let count_errors_2950 = errors[2]
let delay_23_ps = delays[0]
let delay_24_ps = delays[1]
let delay_25_ps = delays[2]
let delay_26_ps = delays[3]
let delay_27_ps = delays[4]
let delay_28_ps = delays[5]
let delay_29_ps = delays[6]
let delay_spread_ps = vecmax(delays) - vecmin(delays)
echo "count_errors = $&count_errors"
echo "count_errors_2200 = $&count_errors_2200"
echo "count_errors_2625 = $&count_errors_2625"
echo "count_errors_2950 = $&count_errors_2950"
echo "delay_23_ps = $&delay_23_ps"
echo "delay_24_ps = $&delay_24_ps"
echo "delay_25_ps = $&delay_25_ps"
echo "delay_26_ps = $&delay_26_ps"
echo "delay_27_ps = $&delay_27_ps"
echo "delay_28_ps = $&delay_28_ps"
echo "delay_29_ps = $&delay_29_ps"
echo "delay_spread_ps = $&delay_spread_ps"
echo "supply_current_ma = $&supply_current_ma"
shell sh $ROOT/benches/run_time.sh
.endc

.end
