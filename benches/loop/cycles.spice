* loop on transistors, with the RTL modulator clocked by the transistor divider
.include header.spice
.include cells.spice
.include spice/divider.spice
.include spice/pll.spice
.options method=trap itl1=1000

* KLU took 24% less CPU than the default solver over the operating point and the first 6 ns at
* tt, run side by side, with the same time points and oscillator edges within 1 fs. At fast both
* found the operating point by gmin stepping, with the same edges after 3 ns.
.options klu

* preset band (7 = 0111) and start
.param band0=1
.param band1=1
.param band2=1
.param band3=0
.param vinit=0.907117
.param ref_delay=0
.param enable_at=1
.param preset_on=0
.param preset_until=20n

Vdd vdd 0 {vdd}

* 100 MHz reference with 375 ps edges, 50 ohm into 1 pF of pad and wiring
Vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 375p 375p 4.625n 10n)
Rref refsrc ref_in 50
Cpad ref_in 0 1p

* A pulse source can be moved by alter in a stopped run, where a pwl cannot. Runs from the
* preset hold vctrl at vmid until just before the PFD is enabled; runs started in lock keep
* the preset open.
Vpfd pfd_en 0 pulse(0 {vdd} {enable_at} 100p 100p 1 2)
Vped ped_en 0 {vdd}
Vpre preset 0 pwl(0 {vdd*preset_on} {preset_until} {vdd*preset_on} {preset_until+100p} 0)
Vrst rst 0 pwl(0 0 1n 0 1.1n {vdd})

Vb0 b0 0 {vdd*band0}
Vb1 b1 0 {vdd*band1}
Vb2 b2 0 {vdd*band2}
Vb3 b3 0 {vdd*band3}
Vlane lane_en 0 {vdd}
Xpll vdd 0 ref_in rst pfd_en ped_en preset lane_en b0 b1 b2 b3 p0 p1 p2 p3
+ refclk divclk win ph0 ph90 ph180 ph270 pll

* four lanes of 100 ohm and 150 fF on each phase
Rl_ph0_0 ph0 l_ph0_0 100
Cl_ph0_0 l_ph0_0 0 150f
Rl_ph0_1 ph0 l_ph0_1 100
Cl_ph0_1 l_ph0_1 0 150f
Rl_ph0_2 ph0 l_ph0_2 100
Cl_ph0_2 l_ph0_2 0 150f
Rl_ph0_3 ph0 l_ph0_3 100
Cl_ph0_3 l_ph0_3 0 150f
Rl_ph90_0 ph90 l_ph90_0 100
Cl_ph90_0 l_ph90_0 0 150f
Rl_ph90_1 ph90 l_ph90_1 100
Cl_ph90_1 l_ph90_1 0 150f
Rl_ph90_2 ph90 l_ph90_2 100
Cl_ph90_2 l_ph90_2 0 150f
Rl_ph90_3 ph90 l_ph90_3 100
Cl_ph90_3 l_ph90_3 0 150f
Rl_ph180_0 ph180 l_ph180_0 100
Cl_ph180_0 l_ph180_0 0 150f
Rl_ph180_1 ph180 l_ph180_1 100
Cl_ph180_1 l_ph180_1 0 150f
Rl_ph180_2 ph180 l_ph180_2 100
Cl_ph180_2 l_ph180_2 0 150f
Rl_ph180_3 ph180 l_ph180_3 100
Cl_ph180_3 l_ph180_3 0 150f
Rl_ph270_0 ph270 l_ph270_0 100
Cl_ph270_0 l_ph270_0 0 150f
Rl_ph270_1 ph270 l_ph270_1 100
Cl_ph270_1 l_ph270_1 0 150f
Rl_ph270_2 ph270 l_ph270_2 100
Cl_ph270_2 l_ph270_2 0 150f
Rl_ph270_3 ph270 l_ph270_3 100
Cl_ph270_3 l_ph270_3 0 150f

* RTL modulator, int_word 25 = 11001 and frac_word 39322 = 1001 1001 1001 1010, MSB first
Aclk [divclk rst] [divclk_d rst_d] to_digital
Aint4 int4_d one
Aint3 int3_d one
Aint2 int2_d zero
Aint1 int1_d zero
Aint0 int0_d one
Afrac15 frac15_d one
Afrac14 frac14_d zero
Afrac13 frac13_d zero
Afrac12 frac12_d one
Afrac11 frac11_d one
Afrac10 frac10_d zero
Afrac9 frac9_d zero
Afrac8 frac8_d one
Afrac7 frac7_d one
Afrac6 frac6_d zero
Afrac5 frac5_d zero
Afrac4 frac4_d one
Afrac3 frac3_d one
Afrac2 frac2_d zero
Afrac1 frac1_d one
Afrac0 frac0_d zero
.model one d_pullup(load=0)
.model zero d_pulldown(load=0)
Amash [divclk_d rst_d int4_d int3_d int2_d int1_d int0_d frac15_d frac14_d frac13_d frac12_d frac11_d
+ frac10_d frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d frac3_d frac2_d frac1_d frac0_d]
+ [pd3 pd2 pd1 pd0] mash_model
.model mash_model d_cosim(simulation="ivlng" delay=1e-12 sim_args=["rtl/mash_cosim.vvp"])
Aout [pd0 pd1 pd2 pd3] [p0 p1 p2 p3] to_analog

.model to_digital adc_bridge(in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=100e-12 t_fall=100e-12)

.ic v(xpll.vctrl)={vinit} v(xpll.xcore.cp_out)={vinit} v(xpll.outp)={vdd/2+0.1} v(xpll.outn)={vdd/2-0.1}
.save v(refclk) v(divclk) v(xpll.vctrl) v(xpll.xcore.cp_out) v(xpll.outp) v(xpll.outn)
+ v(p0) v(p1) v(p2) v(p3)

.control
set num_threads=1

* The bridges and the co-simulated modulator would cut trtol to 1 for the whole deck. The
* oscillator fits and the vco bench run at 7 with the same 8 ps largest step, so this deck does
* too (the bench sends the same line to its session). Over 16 ns at tt from the same start,
* the oscillator edges at 7 and at 1 moved apart by 3.4 ps (2e-4), inside trap's own frequency
* error at 50 steps a cycle.
set xtrtol=7

optran 1 1 1 10p 5n 0
set wr_singlescale
set wr_vecnames
tran 2p 45n 0 8p
wrdata cycles.dat v(refclk) v(divclk) v(xpll.vctrl) v(xpll.xcore.cp_out) v(xpll.outp) v(xpll.outn) v(p0) v(p1) v(p2) v(p3)
shell sh $ROOT/benches/run_time.sh
.endc
.end
