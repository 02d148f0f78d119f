gate bench, lane pulses through power-up, reset, enable and disable

.options method=trap
.param freq=1.3125g

* supply ramp
Vdd vdd 0 pwl(0 0 10n {vdd})

* bias fixture in place of the bias cell
Ibias vdd ib 50u
XMbias ib ib 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* quadrature divider outputs, 490 ohm each like its loads
Vip sip 0 sin(1.45 0.25 {freq} 0 0 0)
Vin sin 0 sin(1.45 0.25 {freq} 0 0 180)
Vqp sqp 0 sin(1.45 0.25 {freq} 0 0 -90)
Vqn sqn 0 sin(1.45 0.25 {freq} 0 0 90)
Rip sip ip 490
Rin sin in 490
Rqp sqp qp 490
Rqn sqn qn 490

* converters
Xc0   vdd 0 ib ip in c0   cml2cmos
Xc90  vdd 0 ib qp qn c90  cml2cmos
Xc180 vdd 0 ib in ip c180 cml2cmos
Xc270 vdd 0 ib qn qp c270 cml2cmos

* reset and enable from the logic through 50 ohm
* en steps T/32 further into the period at each edge, so the sixteen rising
* and sixteen falling edges cover the whole period. The reset at 137 ns drops
* en and rst_n together, as the logic does.
Vrst srst 0 pwl(0 0 20n 0 20.1n {vdd} 137n {vdd} 137.1n 0 150n 0 150.1n {vdd})
Rrst srst rst_n 50
Ven sen 0 pwl(
+ 0.0000n 0 30.0000n 0 30.1000n {vdd} 33.0714n {vdd}
+ 33.1714n 0 36.1429n 0 36.2429n {vdd} 39.2143n {vdd} 39.3143n 0
+ 42.2857n 0 42.3857n {vdd} 45.3571n {vdd} 45.4571n 0 48.4286n 0
+ 48.5286n {vdd} 51.5000n {vdd} 51.6000n 0 54.5714n 0 54.6714n {vdd}
+ 57.6429n {vdd} 57.7429n 0 60.7143n 0 60.8143n {vdd} 63.7857n {vdd}
+ 63.8857n 0 66.8571n 0 66.9571n {vdd} 69.9286n {vdd} 70.0286n 0
+ 73.0000n 0 73.1000n {vdd} 76.0714n {vdd} 76.1714n 0 79.1429n 0
+ 79.2429n {vdd} 82.2143n {vdd} 82.3143n 0 85.2857n 0 85.3857n {vdd}
+ 88.3571n {vdd} 88.4571n 0 91.4286n 0 91.5286n {vdd} 94.5000n {vdd}
+ 94.6000n 0 97.5714n 0 97.6714n {vdd} 100.6429n {vdd} 100.7429n 0
+ 103.7143n 0 103.8143n {vdd} 106.7857n {vdd} 106.8857n 0
+ 109.8571n 0 109.9571n {vdd} 112.9286n {vdd} 113.0286n 0
+ 116.0000n 0 116.1000n {vdd} 119.0714n {vdd} 119.1714n 0
+ 122.1429n 0 122.2429n {vdd} 125.2143n {vdd} 125.3143n 0
+ 131.0000n 0 131.1000n {vdd} 137.0000n {vdd} 137.1000n 0
+ 160.0000n 0 160.1000n {vdd})
Ren sen en 50

Xgate vdd 0 en rst_n c0 c90 c180 c270 g0 g90 g180 g270 gate

* buffers and lanes
Xb0   vdd 0 g0   b0   buffer
Xb90  vdd 0 g90  b90  buffer
Xb180 vdd 0 g180 b180 buffer
Xb270 vdd 0 g270 b270 buffer
Rl0_0 b0 l0_0 100
Cl0_0 l0_0 0 150f
Rl0_1 b0 l0_1 100
Cl0_1 l0_1 0 150f
Rl0_2 b0 l0_2 100
Cl0_2 l0_2 0 150f
Rl0_3 b0 l0_3 100
Cl0_3 l0_3 0 150f
Rl90_0 b90 l90_0 100
Cl90_0 l90_0 0 150f
Rl90_1 b90 l90_1 100
Cl90_1 l90_1 0 150f
Rl90_2 b90 l90_2 100
Cl90_2 l90_2 0 150f
Rl90_3 b90 l90_3 100
Cl90_3 l90_3 0 150f
Rl180_0 b180 l180_0 100
Cl180_0 l180_0 0 150f
Rl180_1 b180 l180_1 100
Cl180_1 l180_1 0 150f
Rl180_2 b180 l180_2 100
Cl180_2 l180_2 0 150f
Rl180_3 b180 l180_3 100
Cl180_3 l180_3 0 150f
Rl270_0 b270 l270_0 100
Cl270_0 l270_0 0 150f
Rl270_1 b270 l270_1 100
Cl270_1 l270_1 0 150f
Rl270_2 b270 l270_2 100
Cl270_2 l270_2 0 150f
Rl270_3 b270 l270_3 100
Cl270_3 l270_3 0 150f

.control
set num_threads=1
tran 15p 168n 0 15p

* narrowest pulse at one lane load per phase
* The four loads of a buffer are identical, so one of them stands for all.
let nv = length(time)
let th = v(vdd)[nv-1]/2
let period = 1/1.3125e9
let wmin = 1
let cmin = 1e9
foreach lane l0_0 l90_0 l180_0 l270_0
  let y = v($lane)
  let k = 1
  let tprev = -1
  let ncross = 0
  while k lt nv
    let a = y[k-1] - th
    let b = y[k] - th
    if a*b lt 0
      let tc = time[k-1] + (time[k] - time[k-1])*a/(a - b)
      if tprev gt 0
        let w = tc - tprev
        if w lt wmin
          let wmin = w
        end
      end
      let tprev = tc
      let ncross = ncross + 1
    end
    let k = k + 1
  end
  if ncross lt cmin
    let cmin = ncross
  end
end

* Every lane must have run through most of its enable windows.
if cmin gt 100
  let min_pulse_ratio = wmin/period
  print min_pulse_ratio
else
  echo gate bench: a lane did not run
end
.endc

.end
