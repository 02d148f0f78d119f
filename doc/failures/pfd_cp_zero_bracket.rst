Zero-charge skews of the pfd_cp bench read from one side
=======================================================

The ``pfd_cp`` bench reads the static phase error as the skew of zero net charge over the
second reference cycle, at held voltages of 0.45, 0.825 and 1.2 V. The first held voltage
runs at zero skew and 50 ps, and the later two take their first step on the slope of that
pair (pfd_cp_shared_start.rst). The search then took a single secant step and, where the pair
still had one sign, extrapolated the zero from its two nearest skews.

Cause
-----

In ``signoff sim signoff/coil_pedestal.toml pfd_cp --samples 10`` at tt (run
``pfdcp_r3_after_samples``, extracted pump, schematic PFD), seven of the 30 sample points were
left on one side, all at 1.2 V (samples 1, 2, 3, 5, 6, 7 and 9), and so was the 1.2 V point of
the run without mismatch. The ``pfd_pump`` bench met the same fault, where the extrapolated
zeros read up to 6 ps short (pfd_pump_charge_step.rst). Here the points lay closer to their
zero, and the extrapolation read up to 0.17 ps short on the bench's own steps (sample 6
below).

Fix
---

The search now takes up to three secant steps and stops once the pair brackets the zero, as
in the ``pfd_pump`` bench, or once a step lands within 1e-6 fC of zero. Without that stop a
step on the zero is taken again, the pair loses its slope, and the zero can't be read (the
straight case of the test deck failed that way). tests/test_pfd_cp_zero_search.py adds a
second bend at 70 ps to the first case of tests/cases/pfd_cp_zero_search.spice, which moves
its zero to 178 ps. One step lands at 79.4 ps, where the search before read 111.8 ps, and the
new one reads 178.0 ps.

The later held voltages still take their first step on the first one's slope. With a 50 ps run
at every held voltage in its place (run ``pfdcp_r4_own50_samples`` for the samples and
``pfdcp_r4_final_samples`` for the corners), the search left sample 6 at 1.2 V and fast at
1.2 V unbracketed, against samples 6 and 7 at 1.2 V with the shared step, so 2 of the 39
points either way. It ran 97 charge runs over the ten samples against 83. Its skews lay within
0.05 ps of the shared step's, except at 0.825 V at tt, at fast and in sample 7 (0.10 to
0.14 ps, where the PFD's charge step at zero lead lies between the points), and at 1.2 V at
fast and in sample 10 (0.07 ps). The shared step was kept.

The figures below come from ``signoff sim signoff/coil_pedestal.toml pfd_cp --samples 10``
before and after (runs ``pfdcp_r3_after_samples`` and ``pfdcp_r4_shared_samples``), extracted
pump and schematic PFD at tt. Each cell gives the zero-charge skew at the pins in ps, with U
where the pair was left on one side. The runs shared the machine with other runs, so their CPU
times differ by more than the charge runs that the search added. Run ``pfdcp_r4_samples``,
whose search differs only in the stop on a step that lands on the zero, read the same skews
in 467 s of CPU over the ten samples, against 479 s before and 583 s in the run below.

======  ===============  ===============  ===================  =============  ===========  =======
Sample  0.45 V           0.825 V          1.2 V                Figure         Charge runs  CPU (s)
======  ===============  ===============  ===================  =============  ===========  =======
1       -7.12 / -7.12    24.55 / 24.55    50.12 U / 50.13      50.12 / 50.13  7 / 9        48 / 61
2       -19.98 / -19.98  13.10 / 13.10    41.05 U / 41.06      41.05 / 41.06  7 / 9        41 / 61
3       -20.58 / -20.58  10.68 / 10.68    32.26 U / 32.29      32.26 / 32.29  7 / 9        49 / 63
4       -41.70 / -41.70  -8.72 / -8.72    9.88 / 9.88          41.70 / 41.70  7 / 7        52 / 44
5       -35.36 / -35.36  0.78 / 0.78      25.12 U / 25.09      35.36 / 35.36  7 / 8        44 / 56
6       -20.41 / -20.41  12.46 / 12.46    35.67 U / 35.84 U    35.67 / 35.84  7 / 9        46 / 60
7       -24.17 / -24.17  7.12 / 7.12      28.87 U / 28.87 U    28.87 / 28.87  7 / 9        49 / 65
8       -13.68 / -13.68  19.53 / 19.53    36.39 / 36.39        36.39 / 36.39  7 / 7        52 / 53
9       -25.69 / -25.69  6.12 / 6.12      30.33 U / 30.40      30.33 / 30.40  7 / 9        55 / 68
10      -18.79 / -18.79  15.19 / 15.19    40.87 / 40.87        40.87 / 40.87  7 / 7        42 / 52
======  ===============  ===============  ===================  =============  ===========  =======

Only the 1.2 V points moved, by at most 0.17 ps (sample 6), and the static phase error reads
28.87 to 50.13 ps, against 28.87 to 50.12 ps. Two points are still left on one side after three
steps (samples 6 and 7 at 1.2 V), because the third step lands within 0.001 fC of the zero,
which is below the scatter of the charge itself. Without mismatch the 1.2 V point at tt is
bracketed now and moved from 26.2237 to 26.2194 ps, and slow and fast read as before.

Check on fine steps
-------------------

Sample 6 at 1.2 V was rerun in ngspice from its own run deck and signoff's start-up file
(``set ngbehavior=hsa``). The same way, sample 1's deck gave its line through 0 and 50 ps at
0.45 V within 0.0001 ps of the bench's, so the draw is signoff's. The charge of the second
cycle at four skews, with the bench's pacer and with 1.5 ps steps throughout, was:

==============  ============  ==========  ============
Skew (ps)       At the pins   Pacer (fC)  1.5 ps (fC)
==============  ============  ==========  ============
66.684                        -0.2012     -0.2161
68.513          35.67 (old)   -0.0165     -0.0292
68.684          35.84 (new)   0.0000      -0.0116
70.684                        0.2040      0.1931
==============  ============  ==========  ============

On the bench's own steps the new zero holds no charge, and the old one was 0.17 ps short. With
1.5 ps steps the zero lies at 68.80 ps of skew, 35.96 ps at the pins, so the pacer reads
0.011 to 0.015 fC high there, about 0.12 ps of skew.

Pacer cover at the corners
--------------------------

Each corner's run deck from ``pfdcp_r4_tt``, ``pfdcp_r4_slow`` and ``pfdcp_r4_fast`` was rerun
at its own zeros at 0.45 and 1.2 V with other steps: the pacer window held 0.5 ns longer and
the first cycle's falling clock edges (4.9 to 5.9 ns after the reference edge) paced near
5 ps, each alone and both together, then 5 ps and 1.5 ps steps throughout. The added pacer sources change the matrix and so the steps, and that alone moved
the charge by up to 0.023 fC (fast, 0.45 V), so the columns below come from the same deck
with the added sources held at zero, except where marked. Charges are in fC:

=======  ======  ==========  ============  ============  ==========  ========  ========
Corner   Held    Pacer       Window        Falling       Both        5 ps      1.5 ps
=======  ======  ==========  ============  ============  ==========  ========  ========
tt       0.45 V  -0.0050                   -0.0050       -0.0056               0.0000
tt       1.2 V   -0.0068                   -0.0142       -0.0062     -0.0120   -0.0260
slow     0.45 V  -0.0046                                 -0.0022               0.0006
slow     1.2 V   0.0003                                  0.0020                -0.0016
fast     0.45 V  0.0167      0.0166        -0.0149       -0.0150     -0.0134   -0.0199
fast     1.2 V   -0.0073                   0.0069        -0.0075               -0.0338
=======  ======  ==========  ============  ============  ==========  ========  ========

The 5 ps run at tt and 1.2 V comes from the deck without the added sources, where the pacer
reads 0.0000 fC. At fast and 0.45 V the same deck reads -0.0064 fC with the pacer.

The window's end covers the pedestal at every corner. Alone, the longer window was run only
at fast and 0.45 V, where it moved the charge by 0.0001 fC, and with the falling edges paced as
well the charge moved by at most 0.0024 fC from the pacer's at tt and slow. The first cycle's
falling edges matter at fast and 0.45 V. Left at 200 ps there, they let the charge swing by
0.023 fC with the steps that unrelated sources cause, and paced they bring it within 0.005 fC
of the 5 ps and 1.5 ps runs, about 0.3 ps of skew at fast's slope. At 1.2 V the paced variants
scatter by up to 0.014 fC among themselves in no order (tt and fast), so there the pacer's own
scatter is about 0.01 fC, or 0.1 ps of skew. Pacing the falling edges costs 1413 time points a
charge run against 1197 at fast, about 18% more, so it was not taken into the bench.

Open
----

The bench does not pace the first cycle's falling edges, so its zeros at fast and 0.45 V can
move by about 0.3 ps with the steps. At 1.2 V, 1.5 ps steps throughout read 0.011 to 0.027 fC
below the pacer at tt, at fast and in sample 6 (0.1 to 0.3 ps of skew), and 0.002 fC below at
slow. Pacing the falling edges does not close that, and its cause has not been traced.
