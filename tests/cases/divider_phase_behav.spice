divider_phase_behav: 2.5 GHz d_osc and divider_behav, the reference for divider_phase_open
* Run from the repository root after `make rtl`. vctrl swings slowly and carries a 100 MHz
* ripple like the pump's kicks through the filter.

.param supply=1.8

vctrl vctrl 0 sin(0.84 0.05 2meg 20n)
vripple ripple vctrl sin(0 5m 100meg 20n)

vreset reset_n 0 pwl(0 0 1n 0 1.1n {supply})
abridge_in [reset_n] [reset_d] bridge_in
.model bridge_in adc_bridge in_low=0.72 in_high=1.08 rise_delay=1e-12 fall_delay=1e-12

aosc ripple osc_d oscillator
.model oscillator d_osc cntl_array=[0.45 0.75 0.825 0.9 1.2] freq_array=[2.497e9 2.536e9 2.5475e9 2.559e9 2.598e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
adivider [osc_d reset_d] [div_d p3_d p2_d p1_d p0_d] divider
.model divider d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["build/rtl/divider_behav.vvp" "+int_word=25" "+frac_word=39322" "+delay_ps=336.457"]

abridge_out [div_d] [div] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={supply} out_undef=0.9 t_rise=100p t_fall=100p input_load=1e-15

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
tran 10p 1.3u 0 10p
wrdata divider_phase_behav.dat v(div)
.endc
.end
