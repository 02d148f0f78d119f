Loop bench: wrong pump signs in the transistor cycles
=====================================================

What failed
-----------

At the slow corner the settling run met the lock measure (mean -20.1 ps, drift 1.9 ps over the
last 32 cycles, stopped at 8.1 us), and the ten transistor cycles counted right (0 wrong counts
in 11 cycles), but 3 of the 9 cycles judged showed a pump correction of the wrong sign, so
locked was 0 (loop bench, slow, schematic, run final_slow with R1 = 6.0 kohm, 4 nH oscillator,
bias with the bandgap pump reference, ratiometric pedestal PFD). The tt run on the same blocks
(final_tt) gave 2 wrong signs of 9 judged after a settling run with a mean of 56.6 ps and a
drift of 5.2 ps. The first loop, on the earlier PFD, pump, filter and oscillator, had none.

Cause
-----

The measure, not the pump. The judged step is the change of the filter input (cp_out) from
0.5 ns before to 4.5 ns after each reference edge. The transistor cycles start from .ic on
vctrl and cp_out, and cp_out then relaxes into C1 through R1 for tens of cycles, by up to a few
tenths of a millivolt per nanosecond. Over the 5 ns window that drift was larger than the
correction of a cycle whose edge difference was within about 100 ps of the lock point, and it
flipped the sign of such cycles. With the drift over the 2.5 ns before the pulses taken off,
the steps follow the edge difference through zero at the settling run's offset.

Fix
---

pump_signs takes off cp_out's drift before the pulses, extrapolated over the window. The same
saved waveforms of final_tt and final_slow, read again with the corrected measure (offset from
each settling run, enable time from each transistor deck), give 0 wrong signs of 9 judged at both
corners, with 0 wrong counts. That is a second reading of those runs, not a new run; the
runs themselves printed locked = 0.
