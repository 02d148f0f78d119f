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
supply. The second cut then took vgate from a resistor divider between vdd and
the ib diode. The runs were standalone transients at tt, band 12 and vctrl
0.825 V with the bias cell, div23_cml and quad_div attached, and the vco bench
at tt printed a drift of 1.02% and a reach margin of 0.05%.

The divider did worse than its ratio suggests. In a transient at tt, band 7 and
vctrl 0.825 V, vgate averaged 1.046 V at 1.71 V and 1.150 V at 1.89 V over the
bench's 16 to 26 ns window, and band 7 moved by 0.87%. Two things add up. The
divider passes about a third of the supply step, and the varactor gates had
not settled. Each gate sits behind 3.2 pF with 19 kohm to vgate, about 60 ns,
and a growing swing pulls their mean down through the curved C-V, by more at
the higher supply. At 150 ns the gates were still 30 mV below vgate.

In the third cut vgate is the Vgs of an nfet multiplied by 1.49 through two
res_high_po resistors, fed with 100 uA from a long pfet on pbias, and the gate
resistors are 2 kohm. The feed's current moves with pbias only, and xmsink is
now L=1 so that pbias moves less. The nfet runs below the density of the ib
diode, which gives vgate a small positive tempco, close to the one the divider
had and the varactor needs. The same transient gives vgate of
1.086 V and 1.106 V at the two supplies, and band 7 moves by 0.44% with the
supply and 0.29% from -40 to 125 C. The vco bench at tt prints a drift of
0.76% and a reach margin of 0.14%.

What is left of the supply term is mostly the tail current, which still rises
by about 23% over the supply range because the tail pfet runs with 0.11 to
0.14 V across it (see the replica loop note).
