Loop bench: the Icarus shim and rejected time steps
===================================================

What failed
-----------

The first settling run of the loop bench (tt, behavioural oscillator and divider around the
transistor PFD, pump and filter) printed about a thousand lines of
``Error: time reversal (1.1356727e-08->1.13472571e-08) in Icarus Shim VPI!`` and the bench stopped
on the first of them.

Cause
-----

ngspice backs up and retries a time step whenever the transistor PFD or pump fails to converge
within it. The logic in ``d_cosim`` has already advanced to the rejected time by then and cannot
go back, so the shim reports each retry. The reversals seen were 1 to 40 ps. The logic's inputs
are digital events from the d_osc oscillator, which the rejection does not move, so the divider
edges come out where they belong.

Fix
---

The bench accepts that one message, and only in runs that contain the co-simulated logic. It
checks the logic's timing in the same run instead: every behavioural divider period must be a
whole number of oscillator cycles (from the fitted table at the measured vctrl) within a quarter
cycle, and the cycles must match the modulator's p at one fixed latency, or the run fails. In the
first tt runs the periods sat within 0.015 cycles (6 ps) of whole numbers.
