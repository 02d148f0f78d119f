Model bench: band override scenario waiting without a limit
===========================================================

What failed
-----------

With the planted ramp fault (ramp resistor at a quarter of its length) the model bench at tt ran
its scenarios until the bench's 300 s limit, so every model row was left without a figure and the
fault cost five extra CPU-minutes a corner.

Cause
-----

The fault ends the pedestal through ``idle`` at about 660 ps, and the loop never locks. The
band override scenario then waits for the falling edge of ``preset`` with no limit, while the
sequencer stays in the preset state (the trace of the run shows ``preset`` high at 35 ms of
simulated time). Every other wait of the bench already has a limit in reference cycles or
microseconds.

Fix
---

``wait_preset_end`` waits for the falling edge with the bench's 60 us lock limit beside it, and
the scenario fails when the limit comes first. On the fault's own tt parameters the whole
scenario run now ends in 0.9 s of CPU with 15 failed scenarios and 7 failed invariants, and no
ped_margin_ps is printed, because the loop never locked. The logic bench on the typical
parameters still reads 0 failures.
