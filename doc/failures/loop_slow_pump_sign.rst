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

What is known
-------------

The judged step is the change of the filter input (cp_out) from 0.5 ns before to 4.5 ns after
each reference edge, against the edge difference less the settling run's offset. Across the
cycles the steps line up with the edge difference at about 6.7 uV/ps, but they cross zero near
+120 ps instead of the settling run's offset, and most of them are negative (-0.1 to -2.2 mV).
Three cycles with edge differences of +40 to +105 ps gave small negative steps. The cause is
not found yet. Two candidates are a drift of cp_out into C1 through R1 within the 5 ns window,
which a smaller C2 makes larger, and a zero-charge point of the transistor loop that differs
from the settling run's. A run that reads the pump's charge per cycle directly, instead of
cp_out's step, would tell them apart.
