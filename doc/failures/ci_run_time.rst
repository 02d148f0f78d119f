CI run time
===========

The clean-clone CI of the design with the extracted pump took 4004 s on 8 cores, and a rerun of
the same commit on another 8-core machine of this kind took 9514 s, past CI's 120 minutes,
because that machine's cores ran the loop bench 2.35 times slower. CI printed no bench's run
time, so the cost of each bench was read from the rerun's run folders.

Cause
-----

The benches had grown by accretion. Every deck carried the idle blocks of its other analyses in
its matrix, saved every node, and ran every analysis in every mismatch sample whether or not a
sampled row read it. Several decks ran far longer than their measures needed, or at steps that
their error control never tightened where a charge was integrated. The settling run's 2.5 GHz
behavioural oscillator was thought to set the loop bench's cost.

The single-run times of the rerun, divided by its slowdown, put the whole run at about 410
CPU-minutes at the landing machine's speed:

=========  =====  ==================================================
Bench      Runs   CPU-minutes, rerun divided by 2.35
=========  =====  ==================================================
loop       3      103
pfd_cp     13     94
gate       15     66
model      3      38, and about as much again in its planted fault
vco        4      32
divider    3      28
quad       13     10
power      1      6
=========  =====  ==================================================

Fix
---

Each deck now prints its own CPU and wall time (benches/run_time.sh), and CI tabulates every run
with the run's total CPU time (benches/run_times.py). The benches were then cut one by one,
each against its own figures before and after at every corner, with no row, corner, mismatch
sample or sweep point dropped. The CPU times below are each bench's own figures in design runs
on a loaded machine, one corner at a time (seconds a run).

=========  ==========================  ==========================  ================================
Bench      Before                      After                       What changed
=========  ==========================  ==========================  ================================
pfd_cp     365 at tt, each sample too  118 / 155 / 141, samples    Charge runs stop after the
                                       67 to 106                   second cycle and step near 5 ps
                                                                   only at the pump's edges, each
                                                                   analysis holds only its blocks,
                                                                   a sample runs only the charge
                                                                   runs (pfd_cp_charge_step.rst)
gate       285 at tt                   146 / 129 / 141, sweep      Runs start from the settled
                                       110 to 128                  operating point, three-period
                                                                   enable states, short power-up
                                                                   runs, KLU
vco        454 at tt                   273 / 223 / 261, cold 243   Each run starts from its
                                                                   neighbour's settled state and
                                                                   lasts about 7 ns
                                                                   (vco_start_charge.rst)
power      308                         110                         25 ns, 8 ps step, KLU
quad       59 at tt                    about 35 a run              200 steps a lane cycle
model      876 at tt                   719 / 765 / 851             Pump error deck with a step
                                                                   pacer at 10 ns cycles, settled
                                                                   oscillator sweep
                                                                   (model_bench_settled_sweep.rst)
loop       2886 at tt                  3005 at tt, 2511 at slow    Settling run in the phase
                                                                   domain, block runs side by side
                                                                   (loop_settling_time.rst)
=========  ==========================  ==========================  ================================

The clean-clone CI run of 464faed took 3777 s of wall time and 409.2 CPU-minutes in all, with
every run beside seven or more others on 8 cores. Its bench runs printed these CPU-minutes:

=============================  ==========
Bench                          CPU-minutes
=============================  ==========
loop, three corners            147.7
model, three corners           47.9
fault pfd_ramp_resistor        37.6 (the model bench again)
divider, three corners         40.9
gate, 15 runs                  38.0
pfd_cp, 13 runs                29.6
pfd_pump, 10 samples           20.2
vco, 4 runs                    18.4
every other bench and fault    18.2
=============================  ==========

The loop bench's CPU did not come down. Its settling run is set by the transistor PFD, pump,
filter and bias at about 9 ms a time point, not by the oscillator's events, so the phase-domain
run saves only about 15 % of it, and the ten transistor cycles cost about 16 CPU-minutes a
corner on their own. They now run beside the settling run from its start, which takes them off
the bench's wall time (doc/failures/loop_cycles_start.rst). The divider bench is set by its step
count over 300 ns passes. These two and the model bench with its planted fault hold two thirds of
the CPU time, and the budget of 200 CPU-minutes and 40 minutes wall is not met (pending row
ci_run_time).

Second round
------------

The settling run's time points were counted first. Over 300 ns at tt each reference cycle takes
about 204: 48 at the reference's rising edge and the receiver, 86 in the PFD, pump and pedestal,
26 at the divider's edge, 38 at the reference's falling edge and 6 in the quiet part. Dropping the
divider phase bits' bridges left the count at 5938, so the run is set by the transistor core, not
by its events. Each deck with XSPICE devices also ran at trtol 1, because ngspice cuts it from 7
for the whole circuit when such devices are present. The benches were then cut again, each
against its own figures at every corner:

========  ==================================================================  ============================
Bench     What changed                                                        Note
========  ==================================================================  ============================
loop      KLU in the transistor and block decks, the transistor session        loop_solver_and_points.rst
          stopped once its tenth pump step is read and run at trtol 7 like
          the oscillator fits
model     The divider word stepped by the divider's own edges, one period     model_bench_divider_word.rst
          of each modulus; the conventional pump window ends 1.8 ns after
          the later edge
divider   KLU, trtol 7, the delay pass at 25 steps a cycle with a pacer over  divider_bench_time.rst
          each delay walk, each pass stopped at its last read edge
gate      Sine oscillator sources, which put no breakpoints in each cycle,    (comments in gate.spice)
          gating runs at a hundredth of the lane period that stop three lane
          periods after the clear
pfd_cp    KLU, the later held voltages starting on the first one's slope,     pfd_cp_shared_start.rst,
          and a zero search that steps until it brackets the zero             pfd_cp_zero_bracket.rst
pfd_pump  Charge paced near 5 ps at the pump's edges in both cycles, KLU,     pfd_pump_charge_step.rst
          and the bracketing search; this costs more, and corrects the
          charge and the zeros that one secant step left unbracketed
========  ==================================================================  ============================

CI now gives signoff one slot over the cores, because signoff shares its slots among the three
faults, and on 8 cores nine slots run the model bench's fault at its three corners at once. The
faults took 212 s against 650 s before.

Three clean-clone CI runs were made of the same benches, which read the same figures in each:

==========  ==================================  ========  ============  ==============================
Commit      Drawn block's configuration         Wall      CPU-minutes   Result
==========  ==================================  ========  ============  ==============================
85fc056     lower priority, 5-minute limit      2153 s    224.4         pfd_pump samples past their
                                                                        limit, SIGNOFF FAIL there
80692f4     normal priority, 15-minute limit    2479 s    262.6         exit 0
027e543     lower priority, 30-minute limit     1373 s    148.2         exit 0
==========  ==================================  ========  ============  ==============================

The run of 027e543 is inside the budget, but its runs took about 0.55 of the CPU time of the same
runs an hour earlier, and the ratio is the same for the 4-second bias runs as for the loop bench,
so most of the difference is the machine's own speed at the time and not the priority. Its bench runs printed these
CPU-minutes, beside those of 80692f4 and of 464faed:

=============================  ===========  ===========  ===========
Bench                          CI 464faed   CI 80692f4   CI 027e543
=============================  ===========  ===========  ===========
loop, three corners            147.7        85.1         46.8
model, three corners           47.9         35.5         17.7
fault pfd_ramp_resistor        37.6         21.1         15.7
divider, three corners         40.9         16.5         9.6
gate, 15 runs                  38.0         22.0         11.9
pfd_cp, 13 runs                29.6         15.6         9.4
pfd_pump, 10 samples           20.2         29.1         13.6
vco, 4 runs                    18.4         15.1         9.4
every other bench and fault    18.2         13.4         7.9
packages and make test         7.4          6.3          4.4
=============================  ===========  ===========  ===========

The budget is not met with margin: at the speed of the run of 80692f4 it is missed. The settling
run (789 to 927 CPU-s a corner in that run) cannot take trtol 7: its largest step is 1 ns, so between edges only trtol holds the step, and a copy at 7 drifted
away over 300 ns at tt (loop_solver_and_points.rst). Each run's CPU time also grows with the
load: in design runs on a lighter load the loop bench took 1458 CPU-s at tt against 1728 s in
CI, and the model bench 458 against 690.
