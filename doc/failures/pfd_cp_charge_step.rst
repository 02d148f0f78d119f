Charge of a cycle misread at a 20 ps step
=========================================

The ``pfd_cp`` bench reads the static phase error as the skew at which the pump's net charge
over one reference cycle is zero, summing trapezoids of ``i(vmeas)`` over the simulator's own
steps. Its charge runs used ``tran 2p 32n 0 20p``. ngspice's truncation check hardly limits
the step here, because the default charge tolerance (10 fC) is larger than the charge on any
node of the PFD or the pump's switches, so the step stayed at its 20 ps maximum straight
through the pump's edges.

Cause
-----

At 20 ps the edges of the U, D and pedestal pulses are crossed in one or two steps, and the
cycle's charge comes out 0.07 fC too positive. That error depends on where the steps fall
against the edges, so it changes with the skew and with the held voltage, and the zero moves
with it. On the tt corner deck (extracted pump, schematic PFD, held at 0.825 V, zero skew),
the second cycle's charge read:

==========================================  ==============
Steps                                       Charge (fC)
==========================================  ==============
20 ps maximum                               -2.5455
10 ps maximum                               -2.6169
5 ps maximum                                -2.6219
1.9 ps maximum                              -2.6185
near 5 ps at the edges, 200 ps quiet        -2.6184
==========================================  ==============

The zero-charge skews at the pins moved accordingly. At tt, 20 ps steps gave -27.25, 5.95
and 24.34 ps at 0.45, 0.825 and 1.2 V, where 5 ps steps throughout give -28.87 and 3.69 ps
at 0.45 and 0.825 V. At slow and 0.45 V they give -31.83 ps, and at fast and 1.2 V 26.83 ps.

Fix
---

A sine on a capacitor of its own (the pacer) now holds the step near 5 ps from just before
each reference edge until the pedestal has ended, and lets the quiet part of the cycle run at
up to 200 ps. Breakpoints can't do this cheaply, because ngspice cuts the step to a tenth
after each one and restarts with a backward Euler step, which cost accuracy in a trial with
breakpoints every 20 ps (-2.6004 fC). The charge runs also stop after the second cycle, whose
charge is within 0.002 fC of the third's in 1.9 ps steps at tt.

With the pacer the bench reads -28.90, 3.65 and 26.22 ps at tt, -31.87 ps at slow and 0.45
V, and 26.88 ps at fast and 1.2 V, within 0.05 ps of the 5 ps runs. The static phase error
reads 28.9 / 31.9 / 26.9 ps at tt / slow / fast, where the 20 ps steps gave 27.3 / 32.8 /
24.8 ps in the last CI run. The pedestal widths moved with the steps as well. At fast, 0.45
V and zero skew, the pedestal pulse on D reads 1052.1 ps wide in 20 ps steps and 1056.6 ps
in 5 ps steps and with the pacer, in the second cycle as in the third. All figures are from
``signoff sim`` decks of the bench at each corner, rerun in ngspice with signoff's start-up
file.
