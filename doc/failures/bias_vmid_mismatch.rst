vmid spread in the mismatch run
===============================

With the nfet_01v8_lvt pair at W=10u L=2u, the seeded mismatch run of the bias
testbench (`--corner tt --samples 10`) spread vmid over 0.808 to 0.879 V. The
amplifier offset adds to the PTAT voltage across R0 and is gained about nine
times at vmid.

A second cut with the pair at four times the area (four W=10u L=4u devices)
and the pfet branch sources and loads at W=16u L=4u regulated in a bench with
resistive loads, but in the bias testbench with the filter load it lost
regulation at tt and at fast. The larger gate capacitance on pbg and on the
Vbe nodes was not compensated again.

A contribution run then took the worst samples (3, +51 mV, and 8, -20 mV)
and kept one device's mismatch at a time, with every other device given
mult=1e12 so that its random draw stays in sequence but has no effect. The
contributions add up to the full sample within 0.6 mV. No single device
dominates: the three pfet branch sources (up to 19 mV each), the amplifier
load pair (up to 20 mV), the input pair (up to 7 mV), the follower pair of
the vmid buffer (up to 5 mV) and the narrow resistors R0, R1b and R2 (2 to
6 mV each) all count. The pfet_01v8_lvt has the kit's largest threshold
mismatch (10.9 mV um), and the W=8u L=2u branch devices carry 2.7 mV each.
Devices drawn with m=4 are also simulated as a single finger, since the
kit's mismatch scales with its mult parameter, not with the instance count.

The fix takes all three routes:

* Q2 is now 24 units around Q1 (a 5 by 5 array), so the PTAT voltage is
  Vt ln 24 and the offset and current errors are gained 1.5 times less.
* The branch sources and the amplifier load are W=16u L=4u, the input pair
  W=20u L=4u, the follower pair W=80u L=1u as one eight-finger device, its
  mirror W=20u L=2u, and the bandgap resistors 0.69 um wide.
* The compensation capacitor went from 0.5 pF to 2 pF (see
  bias_bandgap_oscillation.rst).

The same mismatch run now spreads vmid over 0.814 to 0.843 V, a worst error
of 18.3 mV, on the schematic.
