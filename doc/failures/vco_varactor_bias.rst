Varactor bias and pair size in the second cut
=============================================

The varactor gates are now AC coupled to the tank and biased from vgate, so
the C-V edge no longer rides on the tank common mode. Two attempts on the way
missed.

A wide pair (nfet_01v8_lvt W=24u, pfet_01v8_lvt W=160u) gave the tail its
headroom at slow and cold, but at tt, band 12 and a fixed vgate of 1.05 V the
frequency moved 3% over -40 to 125 C and 1.71 to 1.89 V, because the pair's own
capacitance follows its bias. The pfet pair went back to W=100u.

A vgate taken from a pfet mirror into a resistor and an nfet diode moved by
60 mV between 1.71 and 1.89 V, because the small mirror's current follows the
supply. vgate is now a resistor divider between vdd and the ib diode, whose
gate sits near 0.82 V at every corner and temperature. It still moves by 29%
of the supply, which adds to the drift.

The runs were standalone transients at tt, band 12 and vctrl 0.825 V with the
bias cell, div23_cml and quad_div attached. The vco bench at tt with the
present sizes prints a drift of 1.02% and a reach margin of 0.05%.
