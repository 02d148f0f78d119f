Pedestal delay from a resistor and a MIM capacitor
==================================================

The starved pedestal delay set T_ped by the bias current over a MIM, which gave 1287 ps at
tt, 1553 ps at slow and 1050 ps at fast in the ``pfd_cp`` bench. The bias currents move
from 0.68 to 1.46 times nominal at the crossings, so the same ramp would leave the 1.0 to
1.6 ns window there.

The first replacement charged a 7 um by 7 um MIM from vdd through a 13 um
``res_high_po_0p35`` and ended the ramp at the inverter's switching point. A probe of the
PFD alone, with 20 fF on each output, gave T_ped of 1548 ps at tt, 2160 ps at slow and
1092 ps at fast. The resistor moves by +16 % and -14 % over the corners and the MIM by
+14 % and -13 %, and both move the same way as the gate delays, so the ramp alone spread
from 0.75 to 1.33 times its tt value.

The capacitor is now an lvt nfet held in inversion by vdd. Its gate capacitance moves by
less than 3 % over the corners, so the ramp spreads from 0.86 to 1.17 times tt and only
the resistor is left in it. The same probe, with the resistor at 9.8 um, gave 1380 ps at
tt, 1751 ps at slow, 1076 ps at fast, 1727 ps at slow process cold and 1288 ps at fast
process hot on 1.71 V.

What remains is the gate delay in the reset path, about 350 ps at tt, 560 ps at slow and
180 ps at fast. Its largest parts are the ramp inverter answering a slow edge (-33 to
127 ps), the ``nor2`` that forms ``expired`` (116 to 159 ps) and the flip-flop's reset to
Q (101 to 193 ps). A ratio of 1.6 between slow and fast therefore cannot be reached with
a resistor whose own spread is 1.36, and the resistor is set at 8.8 um to put fast at
1.0 ns and slow near 1.65 ns.

In the ``pfd_cp`` bench, with the pump's switches as load, T_ped is 1.33 ns at tt,
1.04 ns at fast and 1.70 ns at slow, where T_D + T_ped is 2.04 ns. The slow corner
is still over the 1.6 ns and 2.0 ns bounds, and fast has no room left to trade. Closing
it needs less gate delay between the ramp and the pedestal flip-flops' reset, for
example a ramp detector that drives the reset directly.

The reset path was then shortened. The ramp now drives two nfets of a transistor-level
gate, pedrstb = !(ramp idle + u d pedoff + enb), which drives the pedestal flip-flops'
reset directly, so the ``inv_1``, ``nor2_1`` and ``a311oi_1`` in that path are gone. The
first sizing of this gate had a strong pfet stack (three 2 um pfets in series against
two 0.5 um nfets), meant to detect the ramp near vdd - |Vtp|. With the pump as load it
gave T_ped of 1.58 ns at tt, 1.95 ns at slow and 1.34 ns at fast, a spread of 1.45. A
high threshold sits where the ramp is flat, and at 1.71 V and 125 C it moved later, not
earlier. A 4 um pfet stack made the slow corner worse (1.93 ns at the shorter resistor
that gave 1.71 ns).

Widening the ramp's pfet charger from 2 um to 6 um, so that its slow-corner
on-resistance no longer adds to the RC, and turning the ratio round (2 um nfets against
1 um pfets, so the ramp is detected low where it is steep) brought the spread down to
1.33. With the resistor at 10.4 um the same probe gave 1.43 ns at slow, 1.08 ns at fast,
1.40 ns at slow process cold and 1.27 ns at fast process hot on 1.71 V.
