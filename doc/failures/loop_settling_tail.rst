Loop bench: settling tail of the first settling run
===================================================

What failed
-----------

The first settling run at tt lasted 6 us. The loop started 0.47% off in frequency (the preset
band at vmid), and its 16-cycle means of the corrected edge difference fell from 750 ps to 70 ps
over the run with a time constant of about 1.5 us. The run passed (mean 72 ps, drift 7.9 ps) only
because the drift limit is 10 ps.

Cause
-----

A type-2 loop settles a frequency step with a tail set by the filter's zero, R1 C1, which is
about 1.8 us here. Acquiring a 0.5% step moves vctrl by about 0.07 V, and the phase error that
builds up meanwhile decays with that tail.

Fix
---

The settling run lasts 10 us, the budget for acquisition from 0.7% off in the lock-time estimate, so the
last 32 cycles are judged well after the tail. The bench picks the preset band nearest the target
at vmid, as the sequencer's search does, so no corner starts more than half a band step off.

Later change
------------

The fixed 10 us run cost more than half of the bench's time, and most of it was spent after the
loop had locked. The settling run now runs in ngspice's pipe mode and is looked at every 0.5 us.
It stops once the last 32 cycles meet the lock measure again after the 100 ps phase step that
follows the first lock. With the 4 nH oscillator the preset band sits 0.5% from the target at
tt and slow, the edge difference peaks at 1.3 ns and the loop first locks at 5.6 us (tt) and
6.6 us (slow), so those runs stopped at 7.1 and 8.1 us (loop bench, schematic, runs final_tt
and final_slow with R1 = 6.0 kohm).

The run now also starts at the vctrl where the fitted oscillator gives 25.6 f_ref, so only the
phase has to be acquired. It is looked at from 1.0 us after the PFD is enabled and every 0.25 us
after that, and it locks at 1.0 to 1.3 us and stops at 2.5 to 2.8 us at tt, slow and fast (loop
bench, schematic, runs tt2, slow2 and fast2 on the commit that opened the preset switch).

The start at the fitted lock vctrl was later dropped again, because the specification starts the
loop from preset voltages. From vmid the run locks first at 4.1 to 6.0 us and stops at 5.7 to
7.5 us over the corners (doc/failures/loop_preset_start.rst).
