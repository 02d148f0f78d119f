Pump error at the bottom of the control window
==============================================

Without mismatch the ``pfd_cp`` bench gave a zero-charge skew of -49 ps at 0.45 V,
against -2 ps at 0.825 V and 16 ps at 1.20 V, so the seeded mismatch spread was added to
a large fixed error at the low end of the window. In a reduced copy of the bench the dump
node sat 25 mV above ``out`` at 0.45 V, because the nfet follower's tail runs out there
and the static up-down difference of the halves flows into the dump node. Replacing the
followers by an ideal copy of ``out`` in that diagnostic deck only moved the error to
-36 ps, so most of it does not come from the dump node.

The rest comes from the pfet steering pairs. At 0.45 V their sources sit near 0.8 V, so
both pfets are off when their true and complement gates cross at mid-supply, and the up
current is lost for part of each edge. lvt switches (nfet 4 um by 0.15 um, pfet 12 um by
0.35 um, the shortest lvt pfet in the kit) moved the error at 1.20 V from 16 ps to -3 ps
but left -38 ps at 0.45 V.

Skewed final drivers were then tried in the PFD, with falling edges fast on the pfet
switch gates and rising edges fast on the nfet switch gates, so that each pair makes
before it breaks. The up and down pulses then differed in width by 70 ps at the pump, and
the error grew to -82 ps at 0.45 V. The PFD keeps its balanced ``inv_2`` drivers, and
this error is still open.
