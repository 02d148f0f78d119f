* pfd_en: PFD and pump held off by en

.param ped=1

vdd vdd 0 {vdd}
xbias vdd 0 ibp ib_vco ib_cml ibd vmid bias
* estimate of the oscillator's reference diode on ib_vco
xmvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16

* reference and divider through 50 ohm, 300 ps apart
vref refs 0 pulse(0 {vdd} 2n 300p 300p 4.7n 10n)
rref refs ref 50
vdiv divs 0 pulse(0 {vdd} 2.3n 300p 300p 4.7n 10n)
rdiv divs div 50
ven en 0 0
vped ped_en 0 {ped*vdd}
vpre preset 0 0

xpfd vdd 0 ibd ref div en ped_en up upb dn dnb upp uppb dnp dnpb win pfd
xcp vdd 0 up upb dn dnb upp uppb dnp dnpb ibp preset vmid pout pump
vhold pout 0 0.825

.control
set num_threads=1
option method=trap
set bad = 0
set winmax = 0
set swmax = 0
set leak = 0

foreach p 1 0
  alterparam ped = $p
  reset
  tran 5p 60n 0 20p
  linearize v(win) v(up) v(dn) v(upp) v(dnp) i(vhold)
  let w = vecmax(v(win))
  let s = max(max(vecmax(v(up)), vecmax(v(dn))), max(vecmax(v(upp)), vecmax(v(dnp))))
  let l = vecmax(abs(i(vhold))[4000,11999])
  let winmax = max($winmax, w)
  let swmax = max($swmax, s)
  let leak = max($leak, l)
  set winmax = "$&winmax"
  set swmax = "$&swmax"
  set leak = "$&leak"
end

let win_max_v = $winmax
let switch_max_v = $swmax
let pump_leak_na = 1e9*$leak
print win_max_v switch_max_v pump_leak_na
shell sh $ROOT/benches/run_time.sh
.endc
.end
