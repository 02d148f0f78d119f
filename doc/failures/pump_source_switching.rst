Pump halves switched at their sources
=====================================

The first pump put a triode switch between each current source and its rail. In the
``pfd_cp`` bench at tt (no mismatch) every held voltage showed about 55 fC of surplus up
charge per cycle, a static phase error of 362 ps, although the static half currents
matched within 1.7 %.

The sources are 200 um by 2 um (pfet) and 80 um by 2 um (nfet) for matching. When a
switch opened, the charge on the source node and its gate capacitance kept flowing into
``out`` while the node fell, and the switch recharged it from the rail on the next cycle.
Bias decoupling alone did not help.

The halves are now steered at the cascode drain between ``out`` and ``vmid``, using the
true and complement switch signals, so the sources never stop conducting. The same run
then gave 29 ps at 0.825 V. The error still grows to 113 ps at 0.45 V and 126 ps at
1.20 V, because the steering node swings between ``vmid`` and ``out`` and shares its
charge with ``out`` at every edge.

The dump side of every steering pair now goes to its own node, held at ``out`` by a
unity-gain follower, in place of ``vmid``. A single input pair cannot follow 0.45 to
1.20 V at 1.71 V, since the lvt pfet pair's tail runs out above about 0.9 V and the nfet
pair's below about 0.7 V, so two five-transistor OTAs, one of each kind, drive the node
together. With the halves at 50 uA the bench at tt gave 49 ps at 0.45 V, 2 ps at 0.825 V
and 16 ps at 1.20 V.
