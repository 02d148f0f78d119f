PFD reset through a three-input AND-OR gate
===========================================

To make the pedestal outputs an exact copy of U and D with ``ped_en`` low, both reset
gates were first the same ``a311oi`` cell. In the ``pfd_en`` probe deck T_D came out at
322 ps at tt and 460 ps at the slow corner (``a311oi_2``: 305 and 446 ps), over the
400 ps limit, because of the three-high nfet stack.

The U and D reset is now an ``a21oi_1`` and only the pedestal reset keeps the
``a311oi_1``. T_D is 233 ps at tt and 328 ps at slow at the flip-flops. With
``ped_en`` low the pedestal pulses end about 55 ps after U and D instead of with them.
Moving the output drivers off a ``mux2_1`` also removed 50 ps (tt) to 100 ps (slow) of
pulse widening from that cell's unequal edges.
