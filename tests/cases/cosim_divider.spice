cosim_divider: behavioural divider in d_cosim on a 2.56 GHz d_osc, N = 25 + 39322/65536
* Run from the repository root after `make rtl`, because vvp opens the
* sim_args path relative to the working folder of ngspice.

.param supply=1.8

* Oscillator at 2.56 GHz from vctrl through its table
vctrl vctrl 0 0.825
aosc vctrl osc_d oscillator
.model oscillator d_osc cntl_array=[0.45 1.2] freq_array=[2.51e9 2.61e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12

vreset reset_n 0 pwl(0 0 2n 0 2.1n {supply})
abridge_in [reset_n] [reset_d] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

* sim_args is lowercased by ngspice, so every plusarg name is lowercase
adivider [osc_d reset_d] [div_d p3_d p2_d p1_d p0_d] divider
.model divider d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["build/rtl/divider_behav.vvp" "+int_word=25" "+frac_word=39322" "+delay_ps=180"]

abridge_out [div_d p3_d p2_d p1_d p0_d osc_d] [div p3 p2 p1 p0 osc] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={supply} out_undef=0.9 t_rise=20p t_fall=20p

.control
set num_threads=1
option method=trap

* Skip the first 16 cycles, then 1024 whole periods
tran 10p 10.6u

* A failed meas keeps the value it had, so start from zero
let first = 0
let last = 0
let osc_edge = 0
meas tran first when v(div)=0.9 rise=16
meas tran last when v(div)=0.9 rise=1040
meas tran osc_edge when v(osc)=0.9 rise=1
if osc_edge = 0
  echo FAIL cosim_divider: no oscillator edge
  quit 1
end
if last = 0
  echo FAIL cosim_divider: fewer than 1040 divider edges
  quit 1
end

let period_ns = (last - first) / 1024 * 1e9
let target_ns = (25 + 39322 / 65536) / 2.56
let period_error = abs(period_ns / target_ns - 1)

* The divider edge lags its counting oscillator edge by delay_ps plus the
* 1 ps of d_cosim, so its phase within the oscillator period shows the delay.
let osc_period = 1 / 2.56e9
let lag = first - osc_edge
let delay_ps = (lag / osc_period - floor(lag / osc_period)) * osc_period * 1e12

echo "period_ns = $&period_ns"
echo "target_ns = $&target_ns"
echo "period_error = $&period_error"
echo "delay_ps = $&delay_ps"

let failures = 0
if period_error > 1e-3
  echo FAIL cosim_divider: period $&period_ns ns against $&target_ns ns
  let failures = failures + 1
end
if abs(delay_ps - 181) > 2
  echo FAIL cosim_divider: edge delay $&delay_ps ps against 181 ps
  let failures = failures + 1
end
if failures > 0
  quit 1
end
echo PASS cosim_divider
quit 0
.endc

.end
