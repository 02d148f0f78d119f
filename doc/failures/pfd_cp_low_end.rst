Static phase error at the bottom of the control window
======================================================

The ``pfd_cp`` bench finds the static phase error as the skew at which the pump's net
charge over one cycle is zero. With the bench's start state mended and the ratiometric
pedestal comparator in the PFD, the 10-sample run at tt gave 28.8 to 59.2 ps in nine
samples and 120.5 ps in sample 9, at 0.45 V. That sample's charge rose by only 2.8 fC
between a skew of 0 and 50 ps, where two 50 uA halves give 5 fC, so its zero was
extrapolated 91 ps beyond the zero-skew point.

Cause
-----

The pump was right and the charge was wrong. The bench took each cycle's charge with
``meas tran ... integ``, and ngspice's integral switches to Simpson's 3/8 or 1/3 rule
wherever three or two consecutive time steps are equal, keeping the trapezoid rule only
where they differ. Away from the breakpoints the simulator runs at its 20 ps maximum step,
so long runs of equal steps cross the pump's edges, which are far steeper than one step.
Simpson's weights then count a sample on an edge at anywhere from 2/3 to 4/3 of its
trapezoid share, and about 1 fC of the cycle's charge is misplaced. How much depends on where the steps fall against the
edges, so it changes from one skew to the next, and a line through two such charges can
point anywhere.

On sample 9's own deck (tt, 0.45 V, zero skew, held output) ``meas integ`` gave 3.688 fC
over 31 to 41 ns, while the trapezoid sum over the same stored points gave 2.654 fC. The
Simpson integral did not even add up over its own sub-windows (31, 32, 33, 34, 36 and
41 ns), which summed to 0.571 fC. On ideal current pulses with straight edges (76.0 fC
known) ``meas integ`` is exact, which is why the fault went unnoticed.

The charge was then taken a second way, from the voltage step on a 10 pF capacitor in
place of the held output (with 100 kohm to the hold source, and that resistor's current
added). The trapezoid sum of the pump current and the capacitor's charge agreed within
0.005 fC at every skew tried, while the Simpson integral missed by up to 1.0 fC.

Sample 9, trapezoid sum, 0.45 V, charge against the skew at the PFD pins (schematic):

========================  ==========================  ==========================
Skew at the pins (ps)     Charge, draw of the          Charge, draw of the
                          120.5 ps run (fC)            present bench (fC)
========================  ==========================  ==========================
-129.0 / -120.6           -5.93                       -8.02
-89.1 / -70.8             -1.82                       -2.43
-58.5 / -45.4             1.27                        -0.10
-29.1 / -20.7             4.73                        2.65
21.0 / 29.2               10.27                       8.90
========================  ==========================  ==========================

The first figure of each skew pair belongs to the first column. The slope is now 92 to
125 uA everywhere, close to the 100 uA that two 50 uA halves give, where the Simpson
charges had given 56 to 139 uA. The zero lies between two measured
points, at -71 ps for the draw of the 120.5 ps run and at -44.5 ps for the present bench's
draw. The bench's mismatch draws moved when the oscillator and its dividers were added to
the deck, so sample 9 of the present bench is another circuit than sample 9 of that run.

Fix
---

The bench now sums the trapezoids of ``i(vmeas)`` over the simulator's own steps between
31 and 41 ns, where the current is quiet at both ends. It no longer extrapolates from one
side: after the charges at 0 and 50 ps it runs one more skew at the estimated zero and
reads the zero between the two points of opposite sign, or between the two points nearest
the zero when all three share a sign. The search was checked on ideal currents with a
bent charge curve and a known zero (``tests/cases/pfd_cp_zero_search.spice``): 88.0 ps
against 88 ps, and -27.96 ps against -28.71 ps where the bend lies between the points.

With the mended bench the 10 samples at tt gave 27.3 to 65.1 ps (worst sample 2, at
0.45 V), and the corners without mismatch 42.0 ps at tt, 36.1 ps at slow and 39.0 ps at
fast. Nine samples and all three corners are still worst at 0.45 V, which is the pfet
steering loss described in ``pump_steering_crossing.rst``, now well inside the limit.

The charge comparisons ran on sample 9's own deck, written by ``signoff sim`` and rerun
with signoff's start-up file. The 10 samples at tt and the tt corner ran on the whole
``pfd_cp`` bench. The slow and fast corners ran without mismatch on a copy of the bench cut
to the static phase error, with the same circuit and the same search. All figures are from
the schematic.
