Oscillator drift with supply and temperature
============================================

The first cut had an nfet tail under the cross-coupled pairs. The tank common
mode then sits one pfet Vsg below the supply, so the varactor gate followed the
supply. At tt, band 7 and a fixed vctrl of 0.825 V, the common mode moved from
0.88 V to 1.03 V and the frequency by 0.7% between 1.71 V and 1.89 V.

The tail was moved to the top as a pfet mirror, so the common mode is the
nfet Vgs at the pair current and no longer tracks the supply. The supply term
at band 7 fell to about 0.15%.

The second cut used a large pfet_01v8_lvt pair (W=160u, L=0.35u) and an nfet
pair of W=40u. Its frequency at band 7 fell by 1.45% from -40 C to 125 C, and
by 1.8% with the varactors taken out, so the drift came from the pair's own
gate capacitance and not from the varactor. Shrinking the pairs to W=100u
(pfet) and W=16u (nfet) brought the fixed-band drift to about 0.4% with an
ideal 100 uA reference. Both cases were run as transients at tt, band 7 and
vctrl 0.825 V, at -40, 27 and 125 C and at 1.71 and 1.89 V.

With the bias cell in place the drift rose again, to 1.02% at tt in the vco
bench, and 1.40% at slow and 1.28% at fast. Most of the supply term came from
vgate and from the tail, which runs in triode with 0.11 to 0.14 V across it, so
the pair current rose by about 23% from 1.71 to 1.89 V. The third cut steadies
vgate and brings the bench's drift to 0.76% at tt, 1.25% at slow and 0.81% at
fast. This is not yet well under 1% at every corner, and the tail is what is
left (see the replica loop and reach margin notes).
