Static phase error at the bottom of the control window
======================================================

With the bench's start state mended and the ratiometric pedestal comparator in the PFD, the
10-sample run of ``pfd_cp`` at tt gave 28.8 to 59.2 ps in nine samples and 120.5 ps in
sample 9. Every sample is worst at 0.45 V, and so are the corners without mismatch (40.7 ps
at tt, 32.5 ps at slow, 46.1 ps at fast), which is the pfet steering loss described in
``pump_steering_crossing.rst``.

Sample 9 is not a PFD race either. Its pulses are the same in every cycle, U and D_ped pair
correctly, and the dump node sits a steady 40 mV above ``out``. The bench's two charges at
0.45 V were 5.07 fC at zero skew and 7.85 fC at 50 ps, a slope of 2.8 fC where 50 uA halves
over 50 ps give 5 fC, so the zero was extrapolated 91 ps beyond the zero-skew point. A 100
ohm hold in place of 1 mohm gave the same two charges (5.05 and 7.82 fC), so the held node
is not the cause.

The same two runs integrated from the waveform linearised onto a 2 ps grid gave 4.73 and
10.27 fC, a slope of 5.5 fC that agrees with the halves, which would put the zero near
-72 ps at the pins. The two integrals of one current disagree by up to 2.4 fC, and the
bench's extrapolation from one side of the zero turns that into tens of picoseconds. Which
integral is right was not settled. The next step is to take each cycle's charge from the
voltage step on a capacitor in place of the ideal hold, and to add a third skew near the
estimated zero so that the zero is bracketed, before anything in the pump is resized.

The runs were ``signoff sim signoff/coil_pedestal.toml pfd_cp --corner tt --samples 10
-j 2`` and sample 9's own deck rerun with waveforms, schematic.
