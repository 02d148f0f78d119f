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
