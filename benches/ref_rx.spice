ref_rx bench: delay, duty and edge of the reference receiver
.option method=trap

* 100 MHz, 1.8 V, 300 ps 10-90% edges through 50 ohm into the pad
vref src 0 pulse(0 1.8 1n 375p 375p 4.625n 10n)
Rsrc src in 50
Cwpad in 0 1p  $ wire estimate, pad and routing

vddrx vddrx 0 {vdd}
vddld vddld 0 {vdd}
xrx vddrx 0 in out ref_rx

* Load: the two PFD flip-flops clocked by ref, and the logic clock
* (a flip-flop and a buffer), with 20 fF of wiring.
xffu   out 0 vddld 0 0 vddld vddld qu   sky130_fd_sc_hd__dfrtp_1
xffped out 0 vddld 0 0 vddld vddld qped sky130_fd_sc_hd__dfrtp_1
xfflog out 0 vddld 0 0 vddld vddld qlog sky130_fd_sc_hd__dfrtp_1
xbuf   out 0 0 vddld vddld clkbuf sky130_fd_sc_hd__buf_4
Cwout out 0 20f  $ wire estimate
Cwbuf clkbuf 0 20f  $ wire estimate

.control
set num_threads=1
tran 1p 62n 0 1p

let vmid_in = 0.9
let vmid_out = 0.5 * v(vddrx)[0]
let v10 = 0.1 * v(vddrx)[0]
let v90 = 0.9 * v(vddrx)[0]

* fifth and sixth cycles, after the flip-flops have settled
meas tran tin_rise   when v(in)=vmid_in rise=5
meas tran tout_rise  when v(out)=vmid_out rise=5
meas tran tout_fall  when v(out)=vmid_out fall=5
meas tran tout_next  when v(out)=vmid_out rise=6
meas tran t10r when v(out)=v10 rise=5
meas tran t90r when v(out)=v90 rise=5
meas tran t90f when v(out)=v90 fall=5
meas tran t10f when v(out)=v10 fall=5
meas tran irx avg i(vddrx) from=40n to=60n

let ref_delay_ps = (tout_rise - tin_rise) * 1e12
let ref_duty = (tout_fall - tout_rise) / (tout_next - tout_rise)
let rise_ps = (t90r - t10r) * 1e12
let fall_ps = (t10f - t90f) * 1e12
let ref_edge_ps = (rise_ps gt fall_ps) * rise_ps + (rise_ps le fall_ps) * fall_ps
let ref_supply_ua = abs(irx) * 1e6

print ref_delay_ps ref_duty ref_edge_ps rise_ps fall_ps ref_supply_ua
shell sh $ROOT/benches/run_time.sh
.endc
.end
