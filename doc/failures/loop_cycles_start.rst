Transistor cycles that waited for the settling run's first lock
===============================================================

The loop bench runs ten reference cycles of the whole transistor deck, started in lock at the
fitted lock vctrl, to check the divider's count and the sign of each pump correction. Their
session first runs to 30 ns with the PFD off, which is also the probe that projects the full
run. Until now it then stood still until the settling run first locked (5.19 us of run time
at tt, about 20 minutes of wall), because its first reference edge was placed at the settling
run's offset there plus 100 ps. The cycles then ran beside the step response and ended close
to the end of the bench, so the session's 970 s of CPU set the bench's wall time with the
settling run.

Cause
-----

The placement carried a figure of the settling run over to the transistor deck, and the checks
no longer use it. Every pump sign is judged against the lead at which the cycles' own charge is
zero (loop_preset_start.rst), and the settling run's offset holds the phase-domain divider's
fitted delay and the modulator's mean term. The settled offsets were 62.4, -17.9 and 50.8 ps at
tt, slow and fast in the CI run, while the cycles' own zero-charge lead was 7.7 ps at tt and
-2.9 ps at slow in the runs of commit ece9426 (loop bench, schematic with the pump extracted),
and between -2.6 and 4.7 ps in the earlier runs that loop_preset_start.rst names.

Fix
---

The first edge of the cycles is now placed 100 ps ahead of its divider edge at every corner,
and the cycles start as soon as the probe has run. The modulator moves the later edges by up to
about 240 ps below and 70 ps above the first, so the ten cycles sit on both sides of the zero-
charge lead, most of them well beyond the 30 ps threshold, and every one inside the pump's
linear range (at tt the step of cp_out lies within 0.07 mV of one straight line of
7.9 mV/ns from -137 to 178 ps). The start is otherwise unchanged: vctrl at the fitted lock point with the preset
switch open, the PFD enabled 3 ns ahead of the placed edge, and the first edge difference
checked against its placement to within a quarter of an oscillator period.

The transistor deck now steps at 8 ps at most (50 steps an oscillator cycle) instead of 7 ps.
Both were run from the same start and placement at tt, the 8 ps deck in the bench and the 7 ps
deck on its own beside it:

.. list-table::
   :header-rows: 1

   * - Figure
     - 7 ps
     - 8 ps
   * - Time points, 145 ns
     - 23,138
     - 21,884
   * - Session CPU (s)
     - 958
     - 1016
   * - First lead (ps)
     - 104.6
     - 104.6
   * - Zero-charge lead (ps)
     - 10.4
     - 10.5
   * - Wrong counts, latency
     - 0, 2 cycles
     - 0, 2 cycles
   * - Wrong signs of judged
     - 0 of 9
     - 0 of 9

The 8 ps deck has only 5.4% fewer time points, so most steps of either deck are set by
ngspice's own error control and not by the limit. Its CPU time was higher only because it shared the
machine with more runs. The edge differences of the two decks part by up to 16 ps by the tenth
cycle, as a frequency difference of about 1.6e-4 would give, and that moves no cycle across
the threshold.

The bench at tt (`signoff sim signoff/coil_pedestal.toml loop --corner tt`, schematic with the
pump extracted) then printed the same settling figures as the run of commit ece9426, since the
settling run did not change: locked 1, settle mean 62.12 ps, drift 1.66 ps, first lock at
5.19 us, stop at 6.70 us, step error 2.54%, bandwidth error 2.12%, phase margin error 0.06%.
The cycles read 0 wrong counts and 0 wrong signs of 9 judged, with the first lead at 104.6 ps.
The transistor session ended 24 minutes into the bench, 7 minutes ahead of the settling run. The bench's
wall time fell from 2351 s to 1879 s, and its CPU time read 3135 s against 3005 s, on a machine
whose load changed between the runs. The settling run (1489 s of CPU, 1543 s wall) now sets
the bench's wall time after the block runs.
