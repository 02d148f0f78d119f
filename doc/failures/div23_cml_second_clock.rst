div23_cml_second: the coupled clock did not steer the tails
===========================================================

The first cut of the second CML cell ran its four latches at 125 uA with 3.34 kohm loads and
W=4 lvt clock pairs, its clock AC coupled from the first cell through 128 fF. In a transient of
the whole divider at the slow corner and 2.95 GHz the cell did not divide. Its latch outputs
stayed within 70 mV of balance while the coupled clock swung about 0.3 V differential at the
gates.

Driven alone from a clean sinusoid of 0.4 V differential at 1.475 GHz, the same cell swung
only 0.27 V at its output. At 125 uA the clock pairs need about 0.35 V to steer the whole tail,
so both sides of each latch stayed on and the ring had too little gain to leave balance. At
50 uA and 8.47 kohm the cell divided from 0.3 V of clock, but loaded by the converter (about
33 fF on each output with the latch's own devices) its output node took about 330 ps against
the 339 ps half period, and it stopped again.

The latches now run at 50 uA, and a 125 uA CML buffer with 3.34 kohm loads drives the
converter. The same transient then counted 25, 23, 23, 24 and 24 input cycles for the words
25, 23, 23, 24 and 24.

The failing runs were transients of the divider bench's netlist at the slow corner (ss, 1.71 V,
125 C) and 2.95 GHz, and of the cell alone with and without a cml2cmos load.
