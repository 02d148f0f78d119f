cosim_mash: MASH in d_cosim at 100 MHz through kit buffers, N = 25 + 39322/65536
* Run from the repository root after `make rtl`, because vvp opens the
* sim_args path relative to the working folder of ngspice.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.option temp=27
.param supply=1.8

vdd vdd 0 {supply}

* Divider clock, a CMOS node
vclock clock_source 0 pulse(0 {supply} 7.5n 100p 100p 4.9n 10n)
rclock clock_source clock_in 50
xclock clock_in 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cwdiv div 0 5f $ wire estimate

vreset reset_n 0 pwl(0 0 23n 0 23.1n {supply})
vhigh high 0 {supply}
vlow low 0 0

* Into the logic
abridge_in [div reset_n high low] [div_d reset_d one zero] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

* int_word 25 = 11001, frac_word 39322 = 1001 1001 1001 1010
amash [div_d reset_d
+      one one zero zero one
+      one zero zero one one zero zero one one zero zero one one zero one zero]
+     [p3_d p2_d p1_d p0_d] mash
.model mash d_cosim simulation="ivlng" sim_args=["build/rtl/mash_cosim.vvp"] delay=1e-12

* Out of the logic into kit buffers
abridge_out [p3_d p2_d p1_d p0_d] [p3_a p2_a p1_a p0_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={supply} out_undef=0.9 t_rise=100p t_fall=100p
xp3 p3_a 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xp2 p2_a 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xp1 p1_a 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xp0 p0_a 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
cwp3 p3 0 10f $ wire estimate with the divider input
cwp2 p2 0 10f $ wire estimate with the divider input
cwp1 p1 0 10f $ wire estimate with the divider input
cwp0 p0 0 10f $ wire estimate with the divider input

* Probe of the logic outputs, no load
abridge_probe [p3_d p2_d p1_d p0_d] [p3_v p2_v p1_v p0_v] bridge_out

.control
set num_threads=1
option method=trap

* The clock edges fall 2.5 ns before every 10 ns point, so the linearized
* samples show each cycle 2.5 ns after its edge. Cycle 0 follows the first
* edge after reset, at sample 3.
tran 10n 41u
linearize v(p3) v(p2) v(p1) v(p0) v(p3_v) v(p2_v) v(p1_v) v(p0_v)

let modulus_all = 16 + 8 * (v(p3) gt 0.9) + 4 * (v(p2) gt 0.9) + 2 * (v(p1) gt 0.9) + (v(p0) gt 0.9)
let logic_all = 16 + 8 * (v(p3_v) gt 0.9) + 4 * (v(p2_v) gt 0.9) + 2 * (v(p1_v) gt 0.9) + (v(p0_v) gt 0.9)
if length(modulus_all) < 4099
  echo FAIL cosim_mash: the run stopped early
  quit 1
end

let modulus = modulus_all[3,4098]
let logic = logic_all[3,4098]
let cycles = length(modulus)
let mismatches = mean(modulus ne logic) * cycles
let mean_modulus = mean(modulus)
let target = 25 + 39322 / 65536
let modulus_error = abs(mean_modulus - target)
let modulus_low = vecmin(modulus)
let modulus_high = vecmax(modulus)

echo "cycles = $&cycles"
echo "mismatches = $&mismatches"
echo "mean_modulus = $&mean_modulus"
echo "modulus_error = $&modulus_error"
echo "modulus_range = $&modulus_low to $&modulus_high"

let failures = 0
if mismatches > 0
  echo FAIL cosim_mash: buffered p differs from the logic in $&mismatches cycles
  let failures = failures + 1
end
if modulus_error > 1e-3
  echo FAIL cosim_mash: mean modulus $&mean_modulus against $&target
  let failures = failures + 1
end
if modulus_low < 24
  echo FAIL cosim_mash: modulus below 24
  let failures = failures + 1
end
if modulus_high > 27
  echo FAIL cosim_mash: modulus above 27
  let failures = failures + 1
end
if modulus_high = modulus_low
  echo FAIL cosim_mash: the modulus never moves
  let failures = failures + 1
end
if failures > 0
  quit 1
end
echo PASS cosim_mash
quit 0
.endc

.end
