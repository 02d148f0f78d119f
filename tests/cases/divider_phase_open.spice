divider_phase_open: the settling deck's divider phase, open loop against divider_phase_behav
* Run from the repository root after `make rtl`, with init_phase and edges filled by the test.

.param supply=1.8
.param init_phase=0
.param edges=16

vctrl vctrl 0 sin(0.84 0.05 2meg 20n)
vripple ripple vctrl sin(0 5m 100meg 20n)

vreset reset_n 0 pwl(0 0 1n 0 1.1n {supply})
abridge_in [reset_n] [reset_d] bridge_in
.model bridge_in adc_bridge in_low=0.72 in_high=1.08 rise_delay=1e-12 fall_delay=1e-12

bmodulus modulus 0 v = 25 + (v(dm0) + 2*v(dm1) + 4*v(dm2) + 8*v(dm3) - 16*v(dm4)) / {supply}
brate rate 0 v = (2.497e9
+ + (2.536e9-2.497e9) / (0.75-0.45) * (min(max(v(ripple), 0.45), 0.75) - 0.45)
+ + (2.5475e9-2.536e9) / (0.825-0.75) * (min(max(v(ripple), 0.75), 0.825) - 0.75)
+ + (2.559e9-2.5475e9) / (0.9-0.825) * (min(max(v(ripple), 0.825), 0.9) - 0.825)
+ + (2.598e9-2.559e9) / (1.2-0.9) * (min(max(v(ripple), 0.9), 1.2) - 0.9)) * edges / 1e8 / v(modulus)
aphase rate phase_d phase_osc
.model phase_osc d_osc cntl_array=[1 2] freq_array=[1e8 2e8]
+ duty_cycle=0.5 init_phase={init_phase} rise_delay=1e-12 fall_delay=1e-12
adivider [phase_d reset_d] [div_d p3_d p2_d p1_d p0_d dm4_d dm3_d dm2_d dm1_d dm0_d] divider
.model divider d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["build/rtl/divider_phase.vvp" "+int_word=25" "+frac_word=39322" "+delay_ps=336.457"
+ "+high_ps=3125" "+edges=16"]

abridge_out [div_d] [div] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={supply} out_undef=0.9 t_rise=100p t_fall=100p input_load=1e-15
abridge_m [dm0_d dm1_d dm2_d dm3_d dm4_d] [dm0 dm1 dm2 dm3 dm4] bridge_out

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
tran 10p 1.3u 0 10p
wrdata divider_phase_open.dat v(div) v(modulus)
.endc
.end
