gate: clear delay three times too short
=======================================

The new gate testbench drops en and rst_n together while the lanes run, as
the logic does at a reset. At the fast corner and 2.5 GHz it gave a lane 270
pulse of 0.450 of the period (run `--corner fast`, schematic), where every
other pulse was 0.493.

On the waveforms rst_n fell at 188.45 ns and the delayed clear clri fell at
190.62 ns, only 2.2 ns later. The synchronous close had not reached lane 270
by then (e270 would have fallen at the next low phase), so the asynchronous
clear pulled e270 low while c270 was high and cut that pulse short.

The RC delay was meant to be about 10 ns with 100 kohm and 100 fF, but the
resistor was sized as if res_high_po were 1 kohm per square. At its real
325 ohm per square, l=31 gives 31.8 kohm (27.3 kohm at the fast corner and
-40 C), so the delay was about 2 ns. The resistor is now l=99.5 (100 kohm at
tt, 86 kohm at the fast corner and -40 C). By the RC estimate the clear then
comes about 6 ns behind rst_n at the fast corner, well after the three lane
periods the synchronous close takes, and the same testbench at the fast corner
gives 0.493.
