PFD layout: pedestal and reset delays of the extracted block
============================================================

The drawn PFD is clean in DRC and LVS, but its extracted netlist (capacitance only) is much
slower than the schematic in the ``pfd_cp`` bench at tt with every other block from its
schematic:

=========================  =========  ================  ==================
Figure                     Schematic  Extracted, m3     Extracted, m3/m4
=========================  =========  ================  ==================
T_D (ps)                   238.6      472.1             482.3
T_ped (ps)                 1261-1275  1688-1705         1688-1696
static phase error (ps)    42.1       108.1             100.2
reference spur (dBc)       -113.7     -98.2             -97.6
=========================  =========  ================  ==================

The first column is the README's run, the others come from ``signoff sim`` of ``pfd_cp`` at
tt with ``--samples 0`` on the drawn block, first with every channel track on m3, then with
every other long track on m4. With these figures the pedestal width (at most 1.6 ns) and
the static phase error are missed at tt.

We found the cause with a reduced deck (PFD, pump, bias, the bench's reference and divider
drivers) in which the extracted capacitance of a few nets at a time is left out. The
pedestal pulse at tt measures 1246 ps with the schematic, 1282 ps with the extracted
devices and no wiring capacitance, and 1696 ps with all of it. So the kit cells' junction
areas, which the kit's SPICE netlists of the hd cells leave out, add only 36 ps, and the
block's own wiring adds the rest. Leaving out one group of nets at a time shortens the
pulse by 106 ps (``expired``), 92 ps (``uped``, ``dped``), 89 ps (``pedrstb``), 76 ps
(``ramp``, ``nsrc``), 74 ps (``cmpo``, ``cmpd``) and 58 ps (``idle_ped``). Each of these
nets carries 8 to 18 fF in the layout where the schematic estimated 1 to 2 fF, because the
n and p devices of the comparator and the pedestal reset lie on either side of the 11 um
routing channel, and the flip-flops they reset are 20 to 45 um away. A third to a half of
that was coupling between neighbouring m3 tracks (``u`` to ``d`` 6.2 fF), which the m4
tracks halve. T_D follows ``u`` and ``d`` (18 fF each): leaving their capacitance out
takes T_D from 457 to 323 ps.

At the slow corner the drawn block gives a pedestal of 2.09 to 2.13 ns (schematic 1.55 to
1.57 ns), T_D 737 ps and a static phase error of 118 ps, so the layout alone can't bring
the pulse back inside 1.6 ns there. Over 10 mismatch samples at tt (the same bench with
``--samples 10``) the static phase error reaches 159.6 ps, against 65.1 ps from the
schematic. The pedestal timing has to be set again against the drawn
block's delays (the ramp resistor, and the drive of the comparator's output inverter and
of the pedestal reset), and the analog part redrawn with each n device under its p partner
next to the rows, so that the pedestal nets stay short. Both are open.
