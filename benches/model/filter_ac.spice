filter_ac: admittances of the loop filter cell, for its R1, C1, C2, R3 and C3

.include header.spice
.include cells.spice

.param vhold=0.825

* Port admittances at the lock point: A is driven at in with out held, B at out
* with in held.
iina 0 ina dc 0 ac 1
rdca ina hina 1g
vhina hina 0 {vhold}
vouta outa 0 {vhold}
xfa 0 ina outa filter

iinb 0 outb dc 0 ac 1
rdcb outb houtb 1g
vhoutb houtb 0 {vhold}
vinb inb 0 {vhold}
xfb 0 inb outb filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(outb)
ac dec 20 1k 100meg
let ya = 1/v(ina)
let yb = 1/v(outb)
wrdata filter_ac.dat real(ya) imag(ya) real(yb) imag(yb)
shell sh $ROOT/benches/run_time.sh
.endc

.end
