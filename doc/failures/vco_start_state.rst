Oscillator runs timed before the varactor gate bias had settled
===============================================================

At ss, -40 C and 1.71 V the pfd_cp bench printed no figures. Its two oscillator-gain runs
started from the operating point, waited 19 ns and then found two 16-cycle periods 1.05e-3
apart (6.4503 and 6.4570 ns), against the 1e-3 that the measure allows. The vco bench times
its runs the same way and passed its own check there, but only just.

Cause
-----

We ran the vco bench's fixture for 60 ns at bands 0, 7 and 15 and vctrl 0.45 and 1.2 V, at tt
and at ss, -40 C, 1.71 V, and looked at the frequency and the inner nodes over the whole run.
The swing settles within 4 ns of the kick. The frequency then keeps moving with the varactor
gate bias. vgate sits at 1.062 V at the operating point at tt and 1.095 V at the cold crossing,
but runs at 1.083 V and 1.128 V once the tank swings. It is held by 0.8 pF, and the two 1.6 pF
coupling capacitors charge through it as well, so it settles with a time constant of 10 to
15 ns, slower when cold. At the cold crossing band 15 at 1.2 V was still 1.6e-3 off its 60 ns
frequency at 25 ns and 1e-4 off at 50 ns. The start-up overshoot of the swing pulls vgate down
another 40 mV for the first 3 ns, which a preset vgate alone does not avoid.

Fix
---

Each group of oscillator runs now opens with one long run (44 ns in the vco bench, 40 ns in
pfd_cp), and the tank common mode, vgate and both varactor gates averaged over its end become
the .ic of the runs that follow. The usual 0.2 V kick still starts the tank, because a held
differential voltage would drive a DC current through the coil at the operating point. From
that start at the cold crossing, band 15 at 1.2 V is within 1e-3 of its 30 ns frequency after
3 ns and within 4e-4 after 15 ns, and bands 0 and 15 at the other ends of vctrl are within
2e-4 after 4 ns.
The vco bench's runs last 16 ns and are timed in blocks of 8 cycles (13 ns left the smallest
swings at ss and 125 C still falling by 3% between the two blocks). pfd_cp keeps blocks of
16 cycles in 20 ns runs, because with blocks of 8 its gain read 2% higher at the cold
crossing, where the gate bias still moves 4 ns after the start.
In the vco bench the drift runs take their start from a long run at their own temperature and
supply, because vgate moves by about 0.4 mV/K.

In the pfd_cp run at ss, -40 C and 1.71 V the two 16-cycle blocks now agree within 2.9e-4
and 4.0e-4, and the bench prints all its figures there (Kvco 163.0 MHz/V, T_ped 1421.6 to
1466.6 ps, schematic). At tt, slow and fast the gain blocks agree within 2.7e-4, 1.5e-4 and
3.0e-4, against up to 5.5e-4 before, and Kvco reads 0.4%, 2.0% and 0.5% higher than it did.
