Oscillator runs that started with the wrong charge on the varactor gates
========================================================================

The vco bench timed each point 14 to 16 ns after its start and read frequencies 1e-5 to
4.4e-4 above the settled ones. At tt, band 10 and vmid it read 2.62768 GHz after 16 ns, where
a 100 ns run of the same point settles at 2.62654 GHz. Cutting the runs shorter to save time
made the error larger, so the cause had to be found first.

Cause
-----

We ran the bench's tt deck outside signoff (schematic, one point at a time, up to 100 ns) and
averaged vgate, the varactor gates gp and gn and the tank common mode over every two cycles.
vgate at the operating point equals its running value at tt (1.0829 V), so vgate itself was
not the problem. The gates were. They sit between the 1.6 pF coupling capacitors and the
varactors, and their mean can only return to vgate through 5 kohm, with a time constant of
about 15 ns. Three things moved their charge at each start:

- the .ic kick of 0.1 V on each tank node also held the gates at vgate, so each gate's
  coupling capacitor started 0.1 V off, and the gates then moved by about 80 mV each, in
  opposite directions;
- the tank common mode falls by about 60 mV from its operating point once the tank swings,
  and drags both gates with it (the first long run of each group started from there);
- the growing swing on the nonlinear varactor lowers the gates' mean by 9 to 15 mV even when
  everything else starts right.

The first and third also gave a swing overshoot, because a 0.2 V kick stores about three
times the tank's running energy in the coil (the coil carries the kick over its 6.4 ohm at
the operating point). A gate mean 1 mV low raises the frequency by about 8.5e-5.

Fix
---

Each run now starts from the state that the run before it ended in, at a neighbouring band
and the same control voltage: tank common mode and vgate as they ended, a kick scaled from
the measured ratio of first swing to kick so that the swing starts at its running value, the
gates moved with the kick by their measured share of the tank swing, and the gates' mean
lifted by rho, the drop that the run before it saw over its first cycles (corrected for its
own common-mode error). The runs then last 17.2 periods plus 0.4 ns.

The swing was the harder part at the slow corner. At ss it settles with a time constant of
2 to 3 ns and grows by up to 4.5% from one band to the next, and at 0.45 V and -40 C the
steps alternate between about 1.6% and 3% because bit 0 switches the smallest capacitor.
A kick taken from the band before left the two 8-cycle blocks up to 2.6% apart, against the
2% that the measure allows. The kick now comes from the swing over the second and third
cycles, not the first peak. At the first control point it follows the step that the swing
made two bands before, and those runs wait 0.8 ns more. At the other control points it
keeps each band's ratio to the swing that the band had at the control point before. The
drift points were worst, because their swing pattern over the bands differs from the
corner's own (at ss, -40 C and 1.89 V bands 0, 7 and 15 swing 0.98, 1.08 and 1.23 V,
against 0.75, 0.92 and 1.14 V at ss and 125 C). Every drift band therefore opens with one
short run that is not kept, and its kept run waits 1.2 ns more. A control point opens with
two such runs, and the sweep with three.

The table gives the relative error of the bench's runs at tt (schematic) before and after
this change, against runs of the same points that were kept 60 ns long:

=============  ============  ===========  ===========
Point          Settled, GHz  New runs     Old runs
=============  ============  ===========  ===========
b0, 0.45 V     2.342878      -8.0e-05     +6.8e-05
b0, 0.75 V     2.375281      +5.8e-05     +3.3e-04
b0, 0.90 V     2.395734      +3.9e-05     +3.8e-04
b0, 1.20 V     2.430977      -6.6e-05     +1.2e-04
b15, 0.45 V    2.714108      -3.1e-05     +1.6e-04
b15, 0.75 V    2.761312      -1.2e-07     +3.8e-04
b15, 0.90 V    2.788396      +2.4e-05     +3.6e-04
b15, 1.20 V    2.834052      -1.3e-04     +9.2e-06
=============  ============  ===========  ===========

Kvco of band 0 reads 135.99 MHz/V against a settled 136.40 (137.18 before), and band 15
reads 180.91 against 180.49 (180.10 before), so the gain is about as close as it was while
the frequencies are closer. The largest remaining error, -1.3e-4 at band 15 and 1.2 V,
comes at the end of the upward sweep at the top of the control window. Its cause has not
been traced yet.

The bench now simulates about 840 ns at a corner against 1690 ns before, in 121 transient
runs against 96. Each run costs about 0.45 s of CPU in reset and operating point whatever
its length, so the CPU time at tt fell from 454 s to 273 s in the final form (216 s in an
earlier form with fewer opening runs, which missed the swing check at the slow corner),
not to half.
