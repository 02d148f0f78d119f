Model bench: oscillator table read before the gates settled, pump table at the wrong spacing
============================================================================================

The model bench builds the model's oscillator table from a sweep of 16 bands at five control
voltages, and its pump error table from two runs of 19 leads. Both tables were taken in a way
that the loop never sees, and the kick runs that give the impulse sensitivity inherited the
error of the first.

Oscillator table
----------------

Each sweep point started from the operating point and read the frequency over the last 8
cycles of a 17 ns run. The varactor gates gp and gn settle through 5 kohm and vgate with a time
constant of 10 to 15 ns, so the frequency was still falling by about 5e-4 from one block of 8
cycles to the next when it was read. We ran the old deck for 100 to 120 ns at bands 0, 7 and 15
(tt, schematic) and took the last 16 cycles as the settled frequency:

====  =======  ===============  ==================  ==================
Band  vctrl    Settled (GHz)    17 ns from op       Settled start
====  =======  ===============  ==================  ==================
0     0.45 V   2.342873         +8.6e-4             -7.6e-5
0     1.2 V    2.430981         +8.9e-4             +0.6e-5
7     0.45 V   2.496803         +1.07e-3            -2.5e-5
7     0.825 V  2.546696         +1.88e-3            +5.8e-5
7     1.2 V    2.598321         +9.2e-4             -6.7e-5
15    0.45 V   2.714116         +1.28e-3            -2.2e-5
15    1.2 V    2.834088         +8.8e-4             -1.0e-4
====  =======  ===============  ==================  ==================

The error is largest in the middle of the control range, so it also bent the gain. At band 7
the gain from 0.45 to 0.825 V read 138.7 MHz/V where the settled frequencies give 133.0 MHz/V.

The sweep now works as the oscillator bench does. One deck runs a control voltage and sweeps
the bands upwards. Three opening runs from the operating point come first, and every later
run starts from the state that the run before it ended in (tank common mode, vgate, the gates
lifted by the drop of their mean that the run before measured, and a kick sized to give the
swing at once). A kept run lasts 17.2 periods plus 1.2 ns. The last column above is from these
runs. Every band frequency of the tt table moved down, by 0.09 to 0.13 % at the ends of the
control range and by 0.15 to 0.19 % in the middle. The sweep's timepoints fell from about
170,000 to about 94,000.

With the corrected table at tt the smallest gain over the lock points went from 106.1 to
114.0 MHz/V, the mean loop gain from 3.025 to 3.058 MHz (now the bench's typical value), the
step run's bandwidth from 795.6 to 775.1 kHz and its phase margin from 64.5 to 67.7 deg. Put
into the model with the old pump table, the new oscillator table alone moves the pedestal
margin from 265.9 to 251.8 ps and the lock time from 19.99 to 19.91 us.

The pedestal margin is the pedestal width less the largest lead that any scenario sees while
locked, so it follows the single worst transient. At fast it fell from 312.5 to 150.4 ps. With
the new oscillator table alone the drift scenario's largest locked lead rose from 437 to 724 ps
(149.3 ps of margin), and with the new pump table alone the reference_loss scenario's rose from
437 to 644 ps (228.9 ps of margin). The old figures at fast are from a run of the previous
bench on the same fast header and netlist.

Kick spacing
------------

The two kick runs place 24 kicks 6 + 1/24 periods apart, with the period taken from the sweep
at band 7. The kick runs themselves start from the operating point, and their period grows
from 390.3 to 392.1 ps over the run. The old sweep's 391.9 ps happened to be close to that, and
its kicks covered 1.12 cycles. The settled 392.6 ps made them cover 1.37 cycles, and the mean of
the sensitivity over those phases moved from 8.8e-5 to 3.2e-5 rad/fC, since phases taken twice
were counted twice. The kicked run now takes the mean period of the reference run (which has no
kicks), 391.5 ps at tt, and its kicks cover 0.00 to 0.97 of a cycle once. The mean sensitivity
then reads -3.2e-5 rad/fC and the rms 6.22e-4 rad/fC (6.35e-4 before). Starting the kick runs
from the settled state as well would give evenly spaced phases.

Pump error deck
---------------

The deck spaced its cycles 8 ns apart to save time, which moved the table by up to 0.25 fC,
because each cycle's charge leaves a tail of about 2 % into the next ones. It is back at the
reference period of 10 ns with one warm cycle. A run in 5 ps steps throughout then took 41,045
timepoints and 232 s of CPU.

Current flows only while the pulses are on. At tt the pump current rises about 0.4 ns after the
earlier source edge and has ended 2.5 ns after the later one, at every lead. The deck now has
the pacer of the pfd_cp bench: a 30 GHz sine on a capacitor of its own node, switched on by a
PWL window from 0.1 ns before the earlier of each cycle's two source edges to 3 ns after the
later one. The windows follow the leads of the divider edges, up to 1 ns either way. Outside
them the step runs up to 200 ps. The run took 17,043 timepoints and 161 s of CPU at the same
time as the 232 s run. About 30 % of the attempted steps are rejected inside the windows, so
the CPU falls less than the timepoints.

Against the run in 5 ps steps throughout (tt, pedestal mode), the charges agree within
0.011 fC from -50 to +40 ps of lead (0.002 fC at -20 ps and 0.006 fC at +10 ps) and within
0.037 fC over the sweep (at +180 ps), and the leads within 0.05 ps. Against the 8 ns table, the
charges moved by -0.31 fC at -1020 ps and +0.28 fC at +980 ps of lead, and by at most 0.01 fC
within 20 ps of zero. At slow and fast we ran the first eleven cycles (up to zero lead) in 5 ps
steps throughout. At zero lead the bench's charges agree with them within 0.001 fC at slow and
0.012 fC at fast, and over the negative leads within 0.063 fC at slow (at -600 ps, 0.006 fC
elsewhere) and 0.020 fC at fast. Put into the model alone, the 10 ns table moves the pedestal margin from
265.9 to 267.7 ps and leaves the lock time at 19.99 us.

The deck runs above were filled by the model bench's own code from its tt header and netlist
and run in ngspice with signoff's start-up file. The other figures are from ``signoff sim``
runs of the model bench at tt on the schematic.
