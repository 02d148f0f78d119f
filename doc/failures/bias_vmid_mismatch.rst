vmid spread in the mismatch run
===============================

With the nfet_01v8_lvt pair at W=10u L=2u, the seeded mismatch run of the bias
testbench (`--corner tt --samples 10`) spread vmid over 0.808 to 0.879 V. The
amplifier offset adds to the PTAT voltage across R0 and is gained about nine
times at vmid, so a 1.4 mV offset sigma gives about 13 mV.

A second cut with the pair at four times the area (four W=10u L=4u devices)
and the pfet branch sources and loads at W=16u L=4u regulated in a bench with
resistive loads, but in the bias testbench with the filter load it lost
regulation at tt (vmid 0.637 V at 1.71 V and 0.744 V at 1.89 V) and at fast.
The larger gate capacitance on pbg and on the Vbe nodes was not compensated
again, and the cause was not pinned down. The W=10u L=2u pair was kept.

The spread is still open. The corner figures hold within 6 mV, but the
mismatch run misses 30 mV.
