Charge runs of the pfd_cp bench that shared a start
===================================================

The ``pfd_cp`` bench reads the static phase error as the skew of zero net charge over the
second reference cycle, at held voltages of 0.45, 0.825 and 1.2 V. Each voltage took three runs
of 21 ns (zero skew, 50 ps, and one secant step), and these nine runs are all of a mismatch
sample and about 70% of a corner run. A run at tt costs about 1,560 time points, more than a
quarter of them rejected, and nearly three quarters of its CPU goes into loading the devices,
so only fewer points or fewer runs save time. Three ways of sharing a start were tried on the
tt corner deck (schematic PFD, extracted pump) and dropped.

Cause
-----

A cycle's charge remembers the cycle before. In one 41 ns run whose div source was moved by
``alter`` between cycles (zero skew in the second, 50 ps in the third and the secant step in
the fourth), the 50 ps charge at 0.825 V read 0.026 fC below its own run, and the zero at 0.45
V moved from -28.90 to -28.59 ps. The first cycle must also be stepped as finely as it is now.
Without the pacer in the first cycle the second cycle's charge moved by 0.010 fC, and with the
pacer at 3 GHz there by 0.004 fC (0.04 ps of skew).

The pacer window can't start later. The pump's first current comes 0.79 ns after the reference
edge at tt, but the PFD times its edges from the receiver's, 0.37 ns after the reference edge.
With the window from 0.2 ns after the edge, T_D read 250.53 against 248.36 ps, the pedestal
widths moved by 1.5 ps and the zero-charge skews by up to 2.7 ps. Its end is needed too: at
slow with div 50 ps early the pedestal ends 2.52 ns after the reference edge, and the charge
settles within 0.001 fC only 2.9 ns after it.

Runs moved by ``alter`` with no reset save about 0.8 s each, but every operating point then
starts from the last run's solution. The zeros moved by up to 0.05 ps, and Kvco by 0.04%
because the pacer's breakpoints in the gain runs no longer followed the last skew.

Fix
---

The first held voltage keeps its run at 50 ps, and the other two take their first secant step
on its slope and read the zero on the line through zero skew and that step, so a sample runs
seven charge runs in place of nine. The deck also uses KLU, which read the same charge to 1e-7.
Run back to back on the tt corner deck, the bench took 121.1 s of CPU before, 88.6 s with KLU
alone and 65.0 s with both. At tt the zero-charge skews read -28.90, 3.75 and 26.22 ps, against
-28.90, 3.65 and 26.22 ps before, and the reference spur -111.94 against -111.97 dBc (``signoff
sim`` of the bench at tt before and after). Over the ten mismatch samples at tt the static
phase error read 28.87 to 50.12 ps, against 28.84 to 50.14 ps, and moved by at most 0.14 ps
(sample 6, 35.81 to 35.67 ps), in the samples whose largest zero is at 0.825 or 1.2 V. The
0.825 V zero at tt moved because the line from zero skew crosses the PFD's charge step at zero
lead (19.96 ps of skew at tt), so where the step lands matters. The two steps of the runs
before and after, both past the charge step, put that zero at 3.53 ps, so both readings are
high, by 0.12 and 0.22 ps. tests/cases/pfd_cp_zero_search.spice shows the same on ideal
currents: a step that lands past a bend reads 2.8 ps short of the zero.

Later change
------------

The search now takes up to three secant steps (pfd_cp_zero_bracket.rst), and the shared first
step was kept. Over the ten samples and the three corners, it and a 50 ps run at every held
voltage each left 2 of the 39 points unbracketed, and the shared step ran 14 fewer charge runs
over the ten samples.
