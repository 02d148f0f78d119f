quad bench, quadrature spacing and duty at the lane loads

.options method=trap
.param freq=2.625g

* supplies by block
Vbias vbias 0 {vdd}
Vquad vquad 0 {vdd}
Vconv vconv 0 {vdd}
Vgate vgate 0 {vdd}
Vbuf  vbuf  0 {vdd}

* bias, with the other blocks' input diodes as estimates
Xbias vbias 0 ib_cp ib_vco ib_cml ib_dly vmid bias
XMcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMdly ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* oscillator output, 1.2 V differential around vdd/2, through 50 ohm
Vop sop 0 sin({vdd/2} 0.3 {freq} 0 0 0)
Von son 0 sin({vdd/2} 0.3 {freq} 0 0 180)
Rop sop clkp 50
Ron son clkn 50

Xquad vquad 0 ib_cml clkp clkn ip in qp qn quad_div

* converters
Xc0   vconv 0 ib_cml ip in c0   cml2cmos
Xc90  vconv 0 ib_cml qp qn c90  cml2cmos
Xc180 vconv 0 ib_cml in ip c180 cml2cmos
Xc270 vconv 0 ib_cml qn qp c270 cml2cmos

* gate, enabled once reset is released
Vrst srst 0 pwl(0 0 1n 0 1.1n {vdd})
Rrst srst rst_n 50
Ven sen 0 pwl(0 0 2n 0 2.1n {vdd})
Ren sen en 50
Xgate vgate 0 en rst_n c0 c90 c180 c270 g0 g90 g180 g270 gate

* buffers and lanes
Xb0   vbuf 0 g0   b0   buffer
Xb90  vbuf 0 g90  b90  buffer
Xb180 vbuf 0 g180 b180 buffer
Xb270 vbuf 0 g270 b270 buffer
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

* Save only what the edge pass reads. With every node saved, the run took
* nearly three times the CPU for the same figures.
save v(vquad) v(vconv) v(vgate) v(vbuf) i(vquad) i(vconv) i(vgate) i(vbuf)
save v(l0_0) v(l90_0) v(l180_0) v(l270_0)

* 200 steps a lane cycle over the whole run, as for jitter. Steps of 1.9 ps moved
* the spacing by less than 0.02 ps and took 1.6 times the CPU.
let lane_period = 2/2.625e9
let tmax = lane_period/200
tran $&tmax 32n 0 $&tmax

* one pass over the settled stretch from 20 ns
* Rising edges must arrive in the order 0, 90, 180, 270, and each gap is
* held against a quarter of the lane period.
let nv = length(time)
let th = v(vquad)[nv-1]/2
let period = lane_period
let quarter = period/4
let tstart = 20e-9
let spacing = 0
let duty = 0
let edges = 0
let order_ok = 1
let last_phase = -1
let last_rise = -1
let rise = vector(4)*0 - 1
let settling = time le tstart
let kfirst = mean(settling)*length(settling)

* steps where some lane crosses, so the loop below skips the others
let crossing = 0*time[kfirst,nv-1]
foreach lane l0_0 l90_0 l180_0 l270_0
  let crossing = crossing + ((v($lane)[kfirst-1,nv-2] - th)*(v($lane)[kfirst,nv-1] - th) lt 0)
end

let k = kfirst
while k lt nv
  if crossing[k - kfirst] eq 0
    let k = k + 1
    continue
  end
  let dt = time[k] - time[k-1]
  let p = 0
  foreach lane l0_0 l90_0 l180_0 l270_0
    let a = v($lane)[k-1] - th
    let b = v($lane)[k] - th
    if a*b lt 0
      let tc = time[k-1] + dt*a/(a - b)
      if a lt 0
        if last_phase ge 0
          if p ne (last_phase + 1) % 4
            let order_ok = 0
          end
          let err = abs(tc - last_rise - quarter)
          if err gt spacing
            let spacing = err
          end
        end
        let last_phase = p
        let last_rise = tc
        let edges = edges + 1
        let rise[p] = tc
      else
        let rp = rise[p]
        if rp gt 0
          let derr = abs((tc - rp)/period - 0.5)
          if derr gt duty
            let duty = derr
          end
        end
      end
    end
    let p = p + 1
  end
  let k = k + 1
end

* supply energy over the same stretch, right-hand rectangles
let steps = time[kfirst,nv-1] - time[kfirst-1,nv-2]
let e_quad = -mean(i(vquad)[kfirst,nv-1]*steps)*length(steps)
let e_conv = -mean(i(vconv)[kfirst,nv-1]*steps)*length(steps)
let e_gate = -mean(i(vgate)[kfirst,nv-1]*steps)*length(steps)
let e_buf = -mean(i(vbuf)[kfirst,nv-1]*steps)*length(steps)

* Figures only from a run whose lanes all ran, in order.
let span = time[nv-1] - tstart
if edges gt 40 and order_ok eq 1
  let spacing_error_ps = spacing*1e12
  let duty_err_pct = duty*100
  let quad_mw = 1e3*v(vquad)[nv-1]*e_quad/span
  let conv_mw = 1e3*v(vconv)[nv-1]*e_conv/span
  let gate_mw = 1e3*v(vgate)[nv-1]*e_gate/span
  let buffers_mw = 1e3*v(vbuf)[nv-1]*e_buf/span
  print spacing_error_ps duty_err_pct quad_mw conv_mw gate_mw buffers_mw
else
  echo quad bench: lanes missing or out of order
end
shell sh $ROOT/benches/run_time.sh
.endc

.end
