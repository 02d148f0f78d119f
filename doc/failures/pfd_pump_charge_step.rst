Charge of a cycle misread at a 20 ps step in the drawn PFD and pump
===================================================================

The ``pfd_pump`` bench finds the static phase error of the extracted PFD and pump with the
same zero-charge search as the ``pfd_cp`` bench, reading each run's charge over the second
reference cycle by the trapezoid rule on the simulator's own steps. Its runs used
``tran 2p 21n 0 20p``, and the default charge tolerance lets the step stay at 20 ps through
the pump's edges, the fault described in pfd_cp_charge_step.rst.

Cause
-----

At 20 ps the second cycle's charge comes out 0.03 to 0.06 fC off at zero skew. Taking over
the ``pfd_cp`` pacer as it stands did not correct it, for two reasons.

The drawn PFD's pedestal ends about 3.0 ns after the reference edge at tt, while the
``pfd_cp`` pacer stops holding the step 2.9 ns after it. Also, the second cycle's charge
depends on how the first cycle is stepped, even though no charge is read there. Crossing
the first cycle's falling clock edges in 200 ps steps moves it by 0.023 fC, and crossing
its rising edges in 200 ps steps by 0.012 fC, because the PFD's internal nodes carry the
difference into the second cycle. The pacer must cover those edges as well.

The charge of the second cycle at zero skew on one mismatch draw at tt is given below. It
comes from sample 1's run deck with the bench's control block replaced, run in plain
ngspice. Without signoff's start-up file (``set ngbehavior=hsa``) that deck draws other
mismatch values than signoff's sample 1, so these are figures of another instance.

==========================================================  ===========  ===========
Steps                                                       0.45 V (fC)  1.2 V (fC)
==========================================================  ===========  ===========
20 ps maximum (the bench before)                            8.9566       -0.4748
5 ps maximum                                                9.0164       -0.4393
1.5 ps maximum                                              9.0194       -0.4432
``pfd_cp`` pacer (3 ns window, first cycle near 15 ps)      8.9928       -0.4612
near 5 ps at both cycles' rising edges (4 ns)               8.9930       -0.4608
same (3.8 ns), and at the first cycle's falling edges       9.0159       -0.4389
the bench's pacer (below), with KLU                         9.0133       -0.4389
==========================================================  ===========  ===========

Fix
---

The pacer holds the step near 5 ps in the second cycle from 0.1 ns after the earlier input
edge starts until 3.5 ns after the later one (about 0.5 ns after the pedestal ends at tt).
It paces the first cycle's rising edges at a sixth of that rate and its falling clock edges
(4.9 to 5.6 ns after the edge) at the full rate. The rest of each cycle steps at up to
200 ps. The deck also solves with KLU, which reads each charge within 0.001 fC of the
default solver in about two thirds of its CPU time.

On signoff's own sample 1 (run with the start-up file), the 1.5 ps runs read -0.005 fC at
the new zero at 1.2 V (44.75 ps of skew, 0.05 ps off) and -0.081 fC at the old one
(44.24 ps, 0.5 ps off). On sample 5 at 0.45 V the new pacer and 1.5 ps steps agree within
0.003 fC.

The figures below come from ``signoff sim signoff/pfd_pump.toml pfd_pump --samples 10`` at
tt on the extracted PFD and pump, runs ``pfd_pump_r3_before`` and ``pfd_pump_r3_after``.
Each cell gives the zero-charge skew at the pins before and after, in ps:

======  ===============  ===============  =============  =============  ========
Sample  0.45 V           0.825 V          1.2 V          Figure         CPU (s)
======  ===============  ===============  =============  =============  ========
1       -3.90 / -2.60    51.90 / 50.15    89.42 / 89.93  89.42 / 89.93  65 / 90
2       -23.26 / -24.31  35.09 / 34.23    72.74 / 73.48  72.74 / 73.48  63 / 81
3       -12.24 / -12.76  46.70 / 45.21    84.61 / 85.06  84.61 / 85.06  88 / 89
4       -61.68 / -59.70  5.18 / 4.89      40.85 / 41.33  61.68 / 59.70  65 / 100
5       -89.55 / -90.75  -26.66 / -27.77  14.34 / 15.15  89.55 / 90.75  62 / 83
6       -25.40 / -25.34  37.80 / 37.58    76.21 / 76.41  76.21 / 76.41  82 / 68
7       -54.09 / -56.21  9.13 / 8.08      48.05 / 48.37  54.09 / 56.21  75 / 71
8       -18.78 / -18.37  31.91 / 30.83    60.35 / 61.21  60.35 / 61.21  76 / 74
9       -37.59 / -37.39  31.20 / 31.31    66.18 / 67.13  66.18 / 67.13  92 / 91
10      -50.15 / -49.92  17.78 / 15.88    56.23 / 57.38  56.23 / 57.38  98 / 102
======  ===============  ===============  =============  =============  ========

The skews moved by up to 2.1 ps, and the static phase error from 89.55 to 90.75 ps
(sample 5). The 20 ps error depends on where the steps fall against the edges, so it
differs between the three runs of a point, and the secant carries that into the zero.
The points at 1.2 V all moved up, by 0.2 to 1.1 ps. The 10 runs took 766 CPU-seconds
before and 850 after, with other runs sharing the machine. The pacer needs about 1280 time
points a run against about 1110 at 20 ps, and KLU takes back only part of the added cost.

Zero search
-----------

The search took one secant step from the skews of 0 and 50 ps and, where that did not
bracket the zero, extrapolated from its two nearest skews. That was the case at 20 of the 30
points (every sample at 0.45 V, eight at 0.825 V and two at 1.2 V). At 0.45 V the charge
flattens towards its zero, so the extrapolation read short. On sample 5 at 0.45 V the reported zero (-125.66 ps of skew,
-90.75 ps at the pins) still held +0.426 fC, and two more runs with the pacer (-0.240 fC at
-135 ps) put the zero near -131.6 ps of skew, which is -96.7 ps at the pins.

The search now takes up to three secant steps, stopping once the pair brackets the zero,
and a case with a second bend checks it (tests/test_pfd_pump_zero_search.py). Where three
steps still leave the pair on one side (15 of the 30 points), the two nearest skews are
close enough that the extrapolation holds. At the reported zeros of samples 4 and 5 at
0.45 V, runs with the pacer read -0.0003 and -0.0007 fC (signoff's draw, with its start-up
file).

Figures before and after the extra steps, both with the pacer, runs ``pfd_pump_r3_after``
and ``pfd_pump_r3_search``:

======  ===============  ===============  =============  =============  =========
Sample  0.45 V           0.825 V          1.2 V          Figure         CPU (s)
======  ===============  ===============  =============  =============  =========
1       -2.60 / -3.24    50.15 / 50.15    89.93 / 89.93  89.93 / 89.93  90 / 87
2       -24.31 / -26.29  34.23 / 34.19    73.48 / 73.48  73.48 / 73.48  81 / 116
3       -12.76 / -13.16  45.21 / 45.21    85.06 / 85.06  85.06 / 85.06  89 / 106
4       -59.70 / -65.30  4.89 / 4.53      41.33 / 41.30  59.70 / 65.30  100 / 141
5       -90.75 / -96.74  -27.77 / -28.69  15.15 / 15.10  90.75 / 96.74  83 / 140
6       -25.34 / -27.61  37.58 / 37.57    76.41 / 76.41  76.41 / 76.41  68 / 131
7       -56.21 / -59.67  8.08 / 7.92      48.37 / 48.37  56.21 / 59.67  71 / 102
8       -18.37 / -19.88  30.83 / 30.73    61.21 / 61.21  61.21 / 61.21  74 / 117
9       -37.39 / -39.95  31.31 / 31.31    67.13 / 67.13  67.13 / 67.13  91 / 122
10      -49.92 / -53.65  15.88 / 15.75    57.38 / 57.38  57.38 / 57.38  102 / 104
======  ===============  ===============  =============  =============  =========

Only the 0.45 V points and a few at 0.825 V moved, all to more negative skews, by up to
6.0 ps. The static phase error is now 96.74 ps (sample 5) against the 100 ps limit. The 10
runs took 1165 CPU-seconds, against 850 with one step and 766 before the pacer.

Open
----

The second cycle is not yet settled with the drawn PFD. In one run of the bench's circuit
over 8 cycles (the plain-ngspice mismatch draw of the first table, 0.45 V, zero skew, fine
steps at every edge), cycles 2 to 8 read 9.0151, 8.9874, 8.9678, 8.9561, 8.9455, 8.9459 and 8.9413 fC. The
second cycle therefore reads about 0.07 fC (about 0.7 ps of skew) above the settled value.
The nodes that move most from cycle to cycle are the stack nodes of the pedestal reset gate
(``nu1`` and ``nu2``, by 45, 21 and 14 mV over the first three cycles) and an internal node
of the ``win`` flip-flop. They settle by leakage from their operating point.
