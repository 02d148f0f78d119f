divider swing testbench, smallest oscillator swing that the first cell and quad_div divide

.param fin=2.95e9 amp=0.6

vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
xbias vdda 0 ib_cp ib_vco ib_cml ib_dly vmid bias
xloadcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xloaddly ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* oscillator stand-in, amp is the differential peak amplitude
vclkp srcp 0 sin({vdd/2} {amp/2} {fin} 0 0 0)
vclkn srcn 0 sin({vdd/2} {amp/2} {fin} 0 0 180)
rclkp srcp inp 50
rclkn srcn inn 50

* first divider cell dividing by two, loaded by the second cell
xdiv vddd 0 ib_cml inp inn 0 0 d1p d1n mod0 div23_cml
xnext vddd 0 ib_cml d1p d1n 0 0 d2p d2n mod1 div23_cml_second
xconv vddd 0 ib_cml d2p d2n c2 cml2cmos
cc2 c2 0 15f

* quadrature divider with its four converters
xquad vddd 0 ib_cml inp inn ip in qp qn quad_div
xc0   vddd 0 ib_cml ip in c0   cml2cmos
xc90  vddd 0 ib_cml qp qn c90  cml2cmos
xc180 vddd 0 ib_cml in ip c180 cml2cmos
xc270 vddd 0 ib_cml qn qp c270 cml2cmos
cc0 c0 0 10f
cc90 c90 0 10f
cc180 c180 0 10f
cc270 c270 0 10f

.control
set num_threads=1
option method=trap

* Amplitudes run from the largest down, and a cell's figure is the smallest
* amplitude above which every run divided right. A cell divides right when its
* period is exactly two input cycles (four for the second cell) after 40 cycles,
* and for quad_div when a converter output also switches at half rate.
let amps = vector(10)
compose amps values 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6
let freqs = vector(2)
compose freqs values 2.8e9 2.95e9
let divmin = 0*vector(2)
let quadmin = 0*vector(2)
let fi = 0
while fi < 2
  let f = freqs[fi]
  let tin = 1/f
  let tstep = tin/50
  let tstop = 80*tin
  let tmeas = 40*tin
  let ai = 9
  let divok = 1
  let quadok = 1
  while ai >= 0
    let a = amps[ai]
    alterparam fin = $&f
    alterparam amp = $&a
    reset
    tran $&tstep $&tstop 0 $&tstep
    let d1 = v(d1p) - v(d1n)
    let dq = v(ip) - v(in)
    let di = v(qp) - v(qn)
    let d2 = v(d2p) - v(d2n)
    let vh = 0.5*v(vddd)[0]
    let p1 = -1
    let p2 = -1
    let pq = -1
    let pi = -1
    let pc = -1
    let s1 = 0
    let sq = 0
    meas tran p1 trig d1 val=0 td=$&tmeas rise=1 targ d1 val=0 td=$&tmeas rise=11
    meas tran pq trig dq val=0 td=$&tmeas rise=1 targ dq val=0 td=$&tmeas rise=11
    meas tran pi trig di val=0 td=$&tmeas rise=1 targ di val=0 td=$&tmeas rise=11
    meas tran p2 trig d2 val=0 td=$&tmeas rise=1 targ d2 val=0 td=$&tmeas rise=6
    meas tran pc trig v(c90) val=$&vh td=$&tmeas rise=1 targ v(c90) val=$&vh td=$&tmeas rise=11
    meas tran s1 pp d1 from=$&tmeas to=$&tstop
    meas tran sq pp dq from=$&tmeas to=$&tstop
    let r1 = p1/(20*tin)
    let rq = pq/(20*tin)
    let ri = pi/(20*tin)
    let r2 = p2/(20*tin)
    let rc = pc/(20*tin)
    echo "swing f=$&f amp=$&a div ratio=$&r1 $&r2 pp=$&s1 quad ratio=$&rq $&ri $&rc pp=$&sq"
    if divok = 1 and abs(r1 - 1) < 0.01 and abs(r2 - 1) < 0.01
      let divmin[fi] = a
    else
      let divok = 0
    end
    if quadok = 1 and abs(rq - 1) < 0.01 and abs(ri - 1) < 0.01 and abs(rc - 1) < 0.01
      let quadmin[fi] = a
    else
      let quadok = 0
    end
    let ai = ai - 1
  end
  let fi = fi + 1
end
let div_min_swing_2800 = divmin[0]
let div_min_swing_2950 = divmin[1]
let quad_min_swing_2800 = quadmin[0]
let quad_min_swing_2950 = quadmin[1]
echo "div_min_swing_2800 = $&div_min_swing_2800"
echo "div_min_swing_2950 = $&div_min_swing_2950"
echo "quad_min_swing_2800 = $&quad_min_swing_2800"
echo "quad_min_swing_2950 = $&quad_min_swing_2950"
shell sh $ROOT/benches/run_time.sh
.endc
.end
