PFD: gate delay in the pedestal end path
========================================

What failed
-----------

The R C part of T_ped spreads 1.41 from fast to slow, and the window of 1.0 to 1.6 ns with 3 %
kept at both ends allows 1.50. The gates in the pedestal path spread about 2, so their share
widens T_ped's spread, and wiring on the drawn cell adds to every one of them. Timed stage by
stage at tt in a short deck (the pump_error deck's sources and loads, leads of 0 and 300 ps,
schematic, Q buffered as in pfd_edge_order.rst), the pedestal end took:

==========================================  ==========
Stage                                       tt
==========================================  ==========
ramp crossing to ``cmpo`` at half supply    37 ps
``cmpo`` to ``expired``                     73 ps
``expired`` to ``pedrstb``                  31 ps
``pedrstb`` to Q_N (flip-flop reset)        204 ps
==========================================  ==========

Cause
-----

The flip-flop's reset to Q_N is the largest gate delay in T_ped, and it is not cancelled by
anything at the pulse start.

Fix
---

The pedestal now ends in the first stage of its drivers. ``ped_end`` is a nor of ``cmpo`` and
``endhold`` (a nand of ``idle`` and ``ped_en``), with 3 um pfets in series so that it rises early
on the falling ``cmpo``. The first driver stages of the pedestal chains are nor gates of the
regenerated Q_N and ``ped_end``. The flip-flops still reset through ``pedrstb``, and ``ped_end``
holds until the ramp has emptied, which starts only after they have reset, so the output cannot
pulse again. With ``ped_en`` low ``ped_end`` stays low and the pedestal outputs end with the
flip-flops' reset, as U and D do, about 60 ps after them.

The two stages added in front of the nor gates (pfd_edge_order.rst) start the pedestal outputs
later while the ramp starts as before, so they shorten T_ped and offset part of the end path.

T_ped and T_D, mean of the lead +300 ps and -300 ps cycles of the short deck, schematic PFD,
extracted pump, with the ramp resistor at two lengths:

========  =====================  =====================  ==================
Corner    T_ped at 10.35 um      T_ped at 10.95 um      T_D at 10.95 um
========  =====================  =====================  ==================
fast      1028 ps                1072 ps                260 to 270 ps
tt        1212 ps                1264 ps                332 to 339 ps
slow      1442 ps                1503 ps                456 to 460 ps
========  =====================  =====================  ==================

The spread from fast to slow is 1.40, that of the ramp alone. The straight line through the two
lengths meets zero length at 270, 320 and 388 ps, a spread of 1.44. That intercept holds the
resistor's end resistance and the charger's on-resistance as well as the gates, so the gates add
no spread of their own to T_ped any more. With Q buffered but the pedestal still ended through
the flip-flops' reset, the same deck gave 1094 / 1334 / 1656 ps at 9.8 um, a spread of 1.51,
with intercepts of 478 / 592 / 840 ps.

The resistor is 11.2 um. The ``pfd_cp`` bench (schematic PFD, extracted pump, no mismatch) then
reads T_ped of 1054.8 to 1091.5 ps at fast, 1248.1 to 1275.0 ps at tt and 1493.8 to 1505.7 ps at
slow, whose ends sit about 5 % inside the window, and T_D + T_ped reaches 2002.6 ps at slow.

Wiring allowance
----------------

A copy of the subcircuit with 3 fF on every internal net (5 fF on each flip-flop's Q and Q_N)
gives, in the same deck at 10.95 um:

========  ============  =============
Corner    T_ped         T_D
========  ============  =============
fast      1198 ps       388 to 397 ps
tt        1408 ps       483 to 489 ps
slow      1677 ps       648 to 651 ps
========  ============  =============

T_ped keeps its spread of 1.40, so the drawn cell can be centred by the resistor's length alone,
about 9.3 um for this allowance. No single length centres both the schematic and the allowance
case, and the schematic is the one that CI simulates, so it keeps 10.95 um. T_D with the
allowance is over the 500 ps allowed at slow. The reset loop has six stages (clock to Q, two
buffers, the reset gate, reset to Q_N and the regenerating pair), and the allowance adds about
190 ps to them at slow.

Planted ramp fault
------------------

With the ramp resistor at a quarter length (2.8 um) the comparator trips before U and D end, so
the pedestal ends through ``idle``, about 300 ps after U and D. The model's loop then never
locks, and the model bench gives no pedestal margin at all, which signoff counts as an error of
the row rather than a catch. The planted fault therefore shortens the resistor to half its length
(5.6 um). The model bench then reads T_ped 780 ps and a pedestal margin of +32.9 ps at tt, and
T_ped 663 ps and -1.2 ps at fast, where the fault is caught (design runs of a1264a0 with the patch
applied). A ramp fault is caught only narrowly, because the lock detector declares
lock only while both edges fall inside the pedestal, so the largest locked lead shrinks with T_ped
and the margin settles near zero.
