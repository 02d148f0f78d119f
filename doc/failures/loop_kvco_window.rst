Loop bench: oscillator gain read before the oscillator settled
==============================================================

What failed
-----------

The loop bench's oscillator fit read 144 MHz/V at vmid in the preset band at tt, while the vco
bench read 157 MHz/V at the same band and vctrl. The loop's .ac figures and its behavioural
oscillator used the lower figure.

Cause
-----

Neither bench timed a settled oscillator. The loop bench drove vctrl from an ideal source and
timed the cycles from 6 to 14 ns. The vco bench fed vctrl through 28 kohm and timed 16 to 26 ns.
After start-up the varactor gate bias settles with a time constant of about 15 ns, and the
rectified varactor charge pushes vctrl off its source for tens of nanoseconds behind a large
feed resistor, so each bench read a different point of the same settling.

Fix
---

Both benches now use one measurement (benches/osc_measure.py). vctrl is fed through 1 kohm,
each run lasts 36 ns, the last 16 cycles are timed and must agree with the 16 before within
4e-4, and the control voltage is the mean of v(vctrl) over the timed cycles. The loop bench
also runs the vco bench's own fixture at the preset band and prints both gains and their
difference (kvco_agree_pct). On the previous oscillator at tt the two read 143.08 and
143.04 MHz/V, a difference of 0.02 % (loop bench, tt, schematic).
