Phase-domain divider sampled the oscillator twice a cycle
=========================================================

The settling run's divider was first built as one d_osc edge a divider cycle: a B source gives
the fitted frequency at vctrl over the cycle's modulus, a d_osc runs at that rate, and each of its
rising edges ends a divider cycle in the co-simulated module (model/divider_phase.sv). The d_osc
of ngspice 45 does not integrate its input. It reads the input once in each half period, at about
three quarters of it, and sets the length of that half period from that one reading. At one edge
a cycle the oscillator's frequency was therefore sampled twice a divider cycle, and the kick that
the pump leaves on vctrl through R3 and C3 (a time constant near one reference period) was read
at two points instead of being averaged.

Against the 2.5 GHz behavioural run from the same start at tt, with the same reference placement,
its divider edges moved away by up to 4.3 ps (1.9 ps on average) over the first 0.3 us of
acquisition. Open loop, with vctrl swinging 50 mV at 2 MHz and carrying a 5 mV ripple at 100 MHz
(tests/cases/divider_phase_open.spice), it was off by up to 3.9 ps over 1.3 us.

The d_osc now makes 16 edges a divider cycle and the module counts them, so the frequency is read
32 times a cycle. Open loop it stays within 0.10 ps of the 2.5 GHz run over 1.3 us
(tests/test_divider_phase.py). In the closed loop the first 0.3 us agree within 1.6 ps, while two
runs of the new deck that differ only in their step limit (1 ns and 0.2 ns) differ by up to 3.0 ps
there, so the rest is the transient's own noise. The extra edges cost no analog time points,
because the d_osc drives only the co-simulation: 5960 points over 300 ns at 16 edges against 5952
at one.

Over the whole settling run at tt (670 divider edges, 6.7 us, from the same start with the
reference placed 0.35 ps apart), the divider edges of the bench's phase-domain run differ from
those of the 2.5 GHz run of commit 14e68f9 by at most 5.0 ps, and by -0.53 ps on average. The
2.5 GHz deck run in one batch and the same deck stopped and resumed in the bench differ by up to
4.1 ps over their first 1 us, so this is the transient's own spread. After the phase step the two
step records differ by 0.91 ps RMS, with no trend over the 151 cycles.

Two smaller faults were met on the way. The bridges put every co-simulation output at zero at the
operating point, so a modulus sent as its own bits read 16 until the first event and moved the
first edge. The module now sends the modulus less 25, in two's complement, which reads 25 at the
operating point. And two d_cosim instances of Icarus in one ngspice run crash it, so the open-loop
comparison runs its two decks as two ngspice runs.
