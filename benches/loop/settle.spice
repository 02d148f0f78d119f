* loop settling run, transistor core with the divider phase integrated from the fitted oscillator
.include header.spice
.include cells.spice
.include spice/pll.spice
.options method=trap itl1=1000

* KLU runs this deck about 15% faster than the default solver, with divider edges within 0.01 ps
* over 300 ns at tt.
.options klu

* oscillator fit in the preset band (tt of the CI run until filled)
.param v_p0=0.45
.param v_p1=0.75
.param v_p2=0.825072
.param v_p3=0.9
.param v_p4=1.2
.param f_p0=2.47e9
.param f_p1=2.5357e9
.param f_p2=2.54745e9
.param f_p3=2.5589e9
.param f_p4=2.60e9
.param cvctrl=692.358f
.param edges=16

* start and reference placement
.param vinit=0.825072
.param init_phase=0.0
.param ref_delay=0
.param enable_at=1
.param stop=60n

Vdd vdd 0 {vdd}

* 100 MHz reference with 375 ps edges, 50 ohm into 1 pF of pad and wiring
Vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 375p 375p 4.625n 10n)
Rref refsrc ref_in 50
Cpad ref_in 0 1p

* The preset holds vctrl at vmid until just before the PFD is enabled
Vpfd pfd_en 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})
Vped ped_en 0 {vdd}
Vpre preset 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vrst rst 0 pwl(0 0 1n 0 1.1n {vdd})

Xcore vdd 0 ref_in refclk divclk pfd_en ped_en preset vctrl win ib_vco ib_cml pll_core
Xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
Xload_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5

* behavioural oscillator load on vctrl, as measured
Cvco vctrl 0 {cvctrl}

* Divider phase at f(vctrl) / modulus, into a d_osc scaled 1 V to 100 MHz that makes 16 edges
* a divider cycle. The d_osc reads its input once a half period and sets the half period from
* that reading, so the fit is sampled 32 times a divider cycle and not integrated. The fit is
* read linear between its points and held at its ends, as oscillator_at() reads it.
Bmodulus modulus 0 v = 25 + (v(dm0) + 2*v(dm1) + 4*v(dm2) + 8*v(dm3) - 16*v(dm4)) / {vdd}
Brate rate 0 v = (f_p0
+ + (f_p1-f_p0) / (v_p1-v_p0) * (min(max(v(vctrl), v_p0), v_p1) - v_p0)
+ + (f_p2-f_p1) / (v_p2-v_p1) * (min(max(v(vctrl), v_p1), v_p2) - v_p1)
+ + (f_p3-f_p2) / (v_p3-v_p2) * (min(max(v(vctrl), v_p2), v_p3) - v_p2)
+ + (f_p4-f_p3) / (v_p4-v_p3) * (min(max(v(vctrl), v_p3), v_p4) - v_p3)) * edges / 1e8 / v(modulus)
Aphase rate phase_d divider_phase
.model divider_phase d_osc(cntl_array=[1 2] freq_array=[1e8 2e8] duty_cycle=0.5 init_phase={init_phase}
+ rise_delay=1e-12 fall_delay=1e-12)

* divider edges and the RTL modulator; sim_args takes no .param, so the delay is filled in place
Arst [rst] [rst_d] to_digital
Adiv [phase_d rst_d] [div_d pd3 pd2 pd1 pd0 dmd4 dmd3 dmd2 dmd1 dmd0] divider_model
.model divider_model d_cosim(simulation="ivlng" delay=1e-12 sim_args=["rtl/divider_phase.vvp"
+ "+int_word=25" "+frac_word=39322" "+delay_ps=336.457" "+high_ps=3125" "+edges=16"])
Aout [div_d pd0 pd1 pd2 pd3] [div_a p0 p1 p2 p3] to_analog
Xdivbuf div_a 0 0 vdd vdd divclk sky130_fd_sc_hd__buf_2

* The modulus bits switch in 1 ps, because the rate changes only once they have settled
Amodulus [dmd0 dmd1 dmd2 dmd3 dmd4] [dm0 dm1 dm2 dm3 dm4] to_modulus

.model to_digital adc_bridge(in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=100e-12 t_fall=100e-12)
.model to_modulus dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=1e-12 t_fall=1e-12)

.ic v(vctrl)={vinit} v(xcore.cp_out)={vinit}
.save v(refclk) v(divclk) v(vctrl) v(p0) v(p1) v(p2) v(p3) v(modulus)

.control
set num_threads=1
optran 1 1 1 10p 5n 0
set wr_singlescale
set wr_vecnames
tran 5p {stop} 0 1n
wrdata settle.dat v(refclk) v(divclk) v(vctrl) v(p0) v(p1) v(p2) v(p3) v(modulus)
shell sh $ROOT/benches/run_time.sh
.endc
.end
