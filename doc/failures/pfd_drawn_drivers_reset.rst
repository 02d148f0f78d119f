PFD layout: driver chains, reset loop and pedestal of the drawn block
=====================================================================

This note follows the extracted PFD after the fractional-spur change (flip-flops with Q_N,
each switch driver started from Q_N). Every figure comes from the extracted netlist of the
drawn block (capacitance only), either from ``signoff sim`` of a bench or from a reduced
deck with the PFD, the pump schematic, the bias cell and the ``pfd_cp`` bench's reference
and divider drivers, which measures the up pulse (T_D), the pedestal pulse (T_ped) and the
time from ``idle`` rising to ``expired`` rising at zero skew (called the margin below).

Complement pulses
-----------------

With the output inverters in one bank at the east end, the inner driver nets (``u1``,
``u2`` and their kin) ran 20 to 35 um from each front end to the bank and carried 6 to 7 fF
each. Dropping only their wiring capacitance from the extracted netlist took the
``pfd_pump`` figure at tt from 107 ps to 51 ps, the same as dropping all of the block's
wiring, while dropping the flip-flop outputs' wiring gained 3 ps and the output lines'
wiring 3 ps. Larger transmission gates made it worse (107 to 128 ps), because the
complement was late at the start of the pulse and early at its end.

The two inv_2 of each chain now sit right after its transmission gate, so the inner nets
are under 5 um long and the inv_2 outputs carry the long lines to the ports. The
``pfd_pump`` figure went from 107.2 to 74.0 ps at tt (85.2 ps at slow, 69.2 ps at fast).

Reset loop
----------

Q of each flip-flop drives 15 to 16 fF of drawn wire (the reset gate, the idle gate and
the pedestal reset devices in the analog part). With dfrbp_1, T_D was 587 ps at tt and
841 ps at slow, and the margin 368 ps at tt and 286 ps at slow, against 681 and 745 ps on
the schematic. The flip-flops are now dfrbp_2 and the reset gate a21oi_2: T_D 438 / 660 /
312 ps and the margin 496 / 465 / 466 ps at tt / slow / fast.

Pedestal width
--------------

The ramp resistor can't take T_ped back to the schematic's value. T_ped ends only when both
``expired`` and ``idle`` are high, and with a shorter resistor ``expired`` arrives before
``idle``: at l = 6.0 um (dfrbp_1 netlist) the margin was 32 ps at tt and -74 ps at slow, and
T_ped at slow stayed near 1.89 ns, so the pedestal then ends at the U and D reset and no
longer a fixed time after the earlier edge. The resistor stays at 9.8 um.

Dropping one group's wiring capacitance at a time (tt / slow, dfrbp_2 netlist, T_ped
1714 / 2170 ps with all of it) shortens the pedestal by 106 / 122 ps (``expired``), 87 /
122 ps (``pedrstb``), 73 / 94 ps (``cmpo``, ``cmpd``), 73 / 89 ps (``ramp``, ``nsrc``),
70 / 97 ps (``uped``, ``dped`` and their complements) and 48 / 65 ps (``idle_ped``).
Without any wiring capacitance T_ped is 1316 / 1652 ps with a margin of 691 / 754 ps. So
the pedestal rows need the floor plan that puts the comparator, the ramp and the pedestal
reset devices beside the pedestal flip-flops, and then a shorter ramp resistor for the slow
corner. Until then pedestal_width_max is missed at tt and slow.

Figures of the committed block
------------------------------

``signoff sim`` on the drawn PFD (extracted, no mismatch, tt / slow / fast):

==================================  =========================  ==========================
Figure                              Before                     Now
==================================  =========================  ==========================
``pfd_pump`` static phase error     111.7 / 138.4 / 97.0 ps    68.9 / 77.0 / 65.8 ps
``pfd_cp`` static phase error       100.2 / 118.1 / 91.7 ps    59.7 / 60.0 / 61.0 ps
``pfd_cp`` T_D                      482 / 737 / 334 ps         438 / 668 / 307 ps
``pfd_cp`` T_ped (widest)           1696 / 2128 / 1388 ps      1715 / 2177 / 1390 ps
``pfd_cp`` reference spur           -97.6 / -96.8 / -98.0 dBc  -101.8 / -101.7 / -101.0 dBc
==================================  =========================  ==========================

Over 10 mismatch samples at tt, ``pfd_pump`` reads 50.5 to 93.1 ps (met) and ``pfd_cp``
reads 55.9 to 123.0 ps, with sample 2 outside the 100 ps limit. In the two worst samples of
``pfd_cp`` the two pedestal pulses differ by 72 and 78 ps (12 ps without mismatch), while
the U and D pulses and the pump currents are no further apart than in samples that pass.
The pedestal halves no longer cancel, so the pedestal chains' mismatch under the drawn
loads is the next thing to look at, together with their wiring.

On the schematic the pedestal is now 20 to 35 ps longer than before, because the pedestal
first stages are inv_1 cells where the spur study used a narrow 0.6 um pfet to delay the
pedestal start. ``pfd_cp`` on the schematic at slow reads T_ped 1596.6 to 1613.7 ps, just
over the 1.6 ns bound (1574 ps before).

Later change
------------

The drive-2 flip-flops and reset gate were taken back out. They shorten T_D on the schematic
to 242 ps at tt and 139 ps at fast, and with U and D pulses that short the pulse end moves with
the pulse's own width, which the model bench reads as a fractional spur of -34.4 / -34.6 /
-34.6 dBc at tt / slow / fast (runs final/model_*, extracted pump). With the drive-1 flip-flops
of the driver floor plan the spur is -42.0 / -42.3 / -41.8 dBc (runs final2/model_*), and the
drawn block still meets its static phase error (52.7 to 91.6 ps over the 10 samples at tt, run
final2/pfd_pump_run). The models configuration keeps the PFD's schematic until the pedestal
reset is drawn compactly.

A ramp resistor of 9.45 um was tried on the way, to centre the pedestal window for the drive-2
reset on the schematic. With the drive-1 flip-flops it left the shortest pedestal at 991.7 ps at
fast (pfd_cp, run final2/pfd_cp_fast), under the 1.0 ns limit, so the design keeps 9.8 um, which
gives 1019.4 ps at fast and 1570.3 ps at slow (runs final3/pfd_cp_fast and final3/pfd_cp_slow,
and the same figures in the clean-clone CI run).
