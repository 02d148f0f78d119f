Model bench: divider word stepped by the divider itself, and the conventional pump window
========================================================================================

The divider delay run held each of its seven moduli for 2.5 of its own output periods, with
the word changed by PWL sources at times taken from the sweep's period. A change that landed
while the chain took in its modulus gave one period at some other modulus (16 at slow), and
2.5 periods were needed so that a clean period still followed it
(doc/failures/model_bench_block_runs.rst). The run lasted 184.7 ns at tt.

Word stepped by the divider's output
------------------------------------

The word now steps as the logic steps it, on each rising edge of the divider's own output. A
one-hot register of XSPICE flip-flops, clocked through an ADC bridge from divclk, drives the
four word bits through the kit buffers about 0.3 ns after the edge, inside the chain's safe
window (from the rising edge of out until 12 input cycles after it). A word that settles in
that window sets the period after the next one, so the first modulus holds for two steps and
every other modulus for one. The run ends three oscillator cycles after three periods of the
first modulus and one of each other, 92.3 ns at tt, and every corner now counts the seven
moduli with no mixed period:

======  ==========================================================  ===========
Corner  Counts after the 6 ns settling                              First edge
======  ==========================================================  ===========
tt      25 25 23 24 26 27 28 29                                     9.23 ns
slow    25 25 23 24 26 27 28 29                                     6.54 ns
fast    25 25 23 24 26 27 28 29                                     8.78 ns
======  ==========================================================  ===========

Two start-up problems came with the register. Clocked through the operating point, the
register looped the mixed operating point through the divider: every analog pass ended in
the transient fallback with the divider in another state, and after twelve passes ngspice ran
no analysis. The register now reads no clock until 1 ns, is held in its first state until
1.5 ns, and the word is the first modulus until 1.6 ns. With that, the fast corner's operating
point still failed its gmin stepping and fell back to a transient start, which the bench
rejects, while the same deck with constant word sources passed. A 10 kohm load on each stage
output of the register fixed it at all three corners.

Figures
-------

At tt the seven delays moved by -0.19 to +0.89 ps. Each new value lies inside the spread
that the old run gave over the periods of one modulus (25: 31.95, 29.66 and 29.29 ps, 23:
29.27 and 28.21 ps), so the move is the measure's own period-to-period scatter at the 7 ps
step. The model's step run reads that scatter strongly. With only the delays replaced in the
old parameter file, the bandwidth went from 775.1 to 715.7 kHz and the phase margin from 67.7
to 65.6 deg, and with all seven delays set to their mean, 778.1 kHz and 65.55 deg. The
bandwidth row therefore carries about 8 % of scatter from the divider run, and both values
are inside its 640 to 960 kHz. With the same delays the fractional spur moved from -42.22 to
-42.58 dBc and the pedestal margin from 253.6 to 250.5 ps. At slow the fractional spur moved
from -42.05 to -43.19 dBc, and with the seven new delays set to their mean it reads -43.77 dBc,
so the same scatter is worth about 0.6 dB there. At fast the bandwidth moved from 651.3 to
607.0 kHz and the phase margin from 67.4 to 66.3 deg.

The divider's timepoints fell from 26,428 to 13,675 at tt, but each costs about a quarter
more with the register's bridges and word sources: run side by side at fast, the old deck
took 120.5 s of CPU for 25,559 timepoints and the new one 81.5 s for 13,783.

Conventional pump window
------------------------

The pump error deck's pacer held the step near 5 ps until 3 ns after the later source edge
of each cycle in both modes. In conventional mode the pump current falls below 1 % of its
peak 1.15 ns after the later edge at tt and 1.52 ns at slow, so that window now ends at 1.8 ns.
Against the 3 ns window the 19 charges agree within 0.0025 fC at tt and 0.007 fC at slow, the
leads within 0.02 ps, and the run's timepoints fell from 17,042 to 11,880. In pedestal mode the
current runs until 2.13 ns at tt and 2.63 ns at slow, so that window keeps 3 ns.

Tried and not kept
------------------

- A second pacer in quadrature, to hold the step steadier through each sine period, gave
  25,202 timepoints against 24,014 and the same Newton iterations.
- Device bypass cut the conventional deck's CPU by a quarter but moved its charges by 0.1
  to 0.3 fC.
- Starting the kick runs from band 7's end state in the sweep did not settle them: the kick
  deck's vctrl settles through 22 kohm, the period still drifted from 390.7 to 392.1 ps, and
  the mean sensitivity moved from -3.2e-5 to -1.03e-4 rad/fC.

The deck comparisons were filled by the bench's own code from its tt and slow headers and run
in ngspice with signoff's start-up file, on the schematic. The bench figures are from
``signoff sim`` runs of the model bench at tt on the schematic.
