Model bench: block runs that could not simply be shortened
===========================================================

The model bench spends most of its CPU time in four transients: the pump error deck (two
runs), the oscillator sweep (16 bands of five points), the divider delay run and the two kick
runs. Every one of them steps at its largest step for the whole run (5 ps, 8 ps, 7 ps and 2 ps),
so its cost follows its simulated time. We tried to shorten each, and three of them showed
why the obvious cut changes the result.

Pump charge tail
----------------

The pump error deck sweeps 19 leads, one reference cycle each, and integrates the charge of
each cycle. After a cycle the current into the held output does not stop when the pulses end.
About 2% of the cycle's charge follows with the same sign and decays with a time constant of
about 10 ns (tt, pedestal mode, 0.22 uA 3 ns after the reference edge of a 101 fC cycle and
0.12 uA at 9.5 ns). So each cycle's window also collects part of the tails of the cycles before it, and
with the leads swept upwards those come from smaller leads.

Spacing the cycles closer therefore lowers the table's slope. Against the 10 ns spacing at tt,
8 ns moved the charges by at most 0.25 fC over the sweep and by at most 0.05 fC within
100 ps of zero, 7 ns by 0.40 fC and 0.08 fC, and 6 ns by 0.89 fC and 0.09 fC. With each table
put into the model on the tt parameters of the 10 ns run, the bandwidth moved by -0.20%,
-0.31% and -0.35% and the fractional spur by -0.08, -0.08 and +0.06 dB (the 6 ns figures with
the pedestal table alone). The deck spaced its cycles 8 ns apart for a while, and is back
at the loop's own 10 ns, since that is the tail the loop sees (doc/failures/model_bench_settled_sweep.rst). One warm cycle replaces two, since the first two cycles of a run took
charges 0.02 fC apart and the table moved by under 0.001 fC.

Divider moduli held too briefly
-------------------------------

The divider delay run holds each of its seven moduli for 2.5 of its own output periods. With
1.5 periods (2.5 for the first) the run is a third shorter and the tt delays moved by up to
0.8 ps, which is the size of their spread from one period to the next. At the slow corner the
run failed: the counts were 25, 25, 25, 23, 16, 24, 26, 26, 27, 28, 28 and no period counted
29. A change of p that lands while the chain takes in its modulus gives one period at some
other modulus (16 here, between 23 and 24, where all four bits change). After such a period
the next one must still fit in the hold, and the last modulus must also finish its period
before the run stops. The run keeps 2.5 periods.

Oscillator sweep start
----------------------

Each sweep point starts from the operating point and reads the frequency over the last 16
cycles of a 17 ns run. The varactor gates are still settling then. In a 120 ns run at band 7
(tt) the frequency kept falling after 17 ns and settled 0.107% lower at 0.45 V and 0.092%
lower at 1.2 V, so the gain over that span read 0.3% low. Shortening the run would read the
frequency further from its settled value, so the points keep 17 ns. A start from the settled
gate bias, as the oscillator bench does, would correct the table and allow much shorter runs,
but it moves every frequency of the table by about 0.1%.
