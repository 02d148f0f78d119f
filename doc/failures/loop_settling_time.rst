Where the loop bench's time goes
================================

At each corner the loop bench first measures the blocks it needs: vmid, the band search (four
oscillator runs of 14 ns at vmid), the oscillator against vctrl at five points of the preset band
(36 ns each), the gain in the vco bench's fixture (two runs), the divider delay and vctrl load
(one run of 92 ns), the pump currents and the loaded filter. It then runs the whole transistor
deck to 30 ns, whose rate projects the full run and which is also the start of the ten transistor
cycles, the settling run's placing run (60 ns), the settling run to its second lock (6.7 us at
tt), the ten transistor cycles beside it from its first lock, and the model's step run.

The two runs below are `signoff sim signoff/coil_pedestal.toml loop --corner tt` on the
schematic with the pump extracted, made one after the other on the same 8-core machine, which
other benches shared: the bench at commit 14e68f9 (2.5 GHz behavioural oscillator and
divider_behav.sv in the settling run, every run one at a time) and the bench with the settling
run in the phase domain and the block runs side by side. Every deck and session of the second
run logs its own CPU and wall time (benches/run_time.sh). The first printed none per deck, so
its wall times are read from its run folder's file times, and its transistor session's CPU from
/proc shortly before the session ended.

.. list-table::
   :header-rows: 1

   * - Run
     - Before: wall (s)
     - After: CPU (s)
     - After: wall (s)
   * - vmid and band search (5 runs)
     - 93
     - 113
     - 116
   * - Oscillator fit, fixture gain, divider delay and load (8 runs)
     - 319, one at a time
     - 523
     - 242, three at a time
   * - Probe, transistor deck to 30 ns
     - 230 (227 CPU)
     - counted in the session
     - beside the settling run
   * - Settling placing run
     - 15
     - 13
     - 13
   * - Settling run, 6.7 us
     - 1666
     - 1383
     - 1526
   * - Transistor session, probe and ten cycles
     - about 980 CPU
     - 970
     - beside the settling run
   * - Whole bench (cpu_s, wall_s)
     - 2886 CPU, 2737 wall
     - 3005
     - 2351

At slow the phase-domain bench took 2511 s of CPU and 1903 s wall: 574 s in the block runs,
1254 s in the settling run to 7.7 us and 673 s in the transistor session.

The machine's load rose from about 4 to about 9 runnable processes between the two runs, and
the CPU time of a run grows with it (the same 36 ns oscillator run took 43 s alone in the first
run and 66 s beside two others in the second), so the two totals do not compare. A fair
comparison of the settling decks was made side by side from the same start and placement at tt,
1 us of each in batch: the 2.5 GHz deck took 219 s of CPU for 30,662 time points, and the
phase-domain deck 185 s for 20,284 points.

The settling run is therefore set by the transistor core, not by the oscillator's events. Its
time points gather where the reference receiver, the PFD and the pump switch (about 6 ns of every
10 ns cycle at steps of 5 to 40 ps), and each point costs about 9 ms, most of it evaluating the
core's transistors (25 of 35 s in a 300 ns run, with 4 Newton iterations a point and one point
rejected for every three kept). Neither the bridges of the modulus and p bits nor the number of
d_osc edges a cycle change that count, the step limit of 1 ns against 0.2 ns changes it by 10%,
and KLU saves about 15%.

What brought the wall time down is running the block runs three at a time and the probe beside
the settling run, and the phase-domain deck saves about 15% of the settling run's CPU. The
transistor session (145 ns of the whole transistor deck at 7 ps steps, about 7 s of CPU a
nanosecond here) and the settling run together stay near 40 CPU-minutes a corner on this
machine, so a loop bench of about 12 CPU-minutes a corner is out of reach while the settling run
keeps the transistor PFD, pump, filter and bias.

The ten transistor cycles have since moved to the settling run's start, at an 8 ps largest step
(doc/failures/loop_cycles_start.rst), so the times above are those of the placement at the first
lock and the 7 ps step.
