Loop model: oscillator tuned past its measured window
=====================================================

What failed
-----------

A logic slip that never restarts the sequencer from its hold state (tried by
hand on a scratch copy of the logic, not in the product) still passed the
drift scenario, in which the oscillator runs 3 % slow while locked, three band
steps. Lock came back without a new band search.

Cause
-----

The oscillator model extended its end segments outside the measured control
voltages, 0.45 to 1.20 V. The loop drove vctrl to about 1.55 V and found
2.56 GHz in the old band on that extension, which the oscillator cannot do
because the varactor flattens out there.

Fix
---

The oscillator model now holds the frequency of the first and last measured
points outside the window, with zero gain there. At typical parameters the
drift scenario then loses lock at 27.4 us, waits out the hold, searches again
and locks at 55.9 us, so it needs the restart that the slip removes.
