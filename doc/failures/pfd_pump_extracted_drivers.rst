Static phase error of the drawn PFD and pump
============================================

On the extracted netlists of the drawn PFD and pump, the ``pfd_pump`` bench reads
118.6 ps at tt without mismatch, against 38.1 ps on the schematic, so the
static_phase_error row of the drawn block is missed. The zero-charge skew moved later by
about 100 ps at every held voltage (+79, +102 and +119 ps at 0.45, 0.825 and 1.2 V, against
-38, -2 and +17 ps).

Contribution runs
-----------------

Each run swaps one part of the extracted netlist back to the schematic (tt, no mismatch,
whole bench):

===========================================================  =========  =====================
PFD / pump                                                   Figure     0.45 / 0.825 / 1.2 V
===========================================================  =========  =====================
schematic / schematic                                        38.1 ps    -38 / -2 / +17
extracted / extracted                                        118.6 ps   +79 / +102 / +119
extracted / schematic                                        95.2 ps    -84 / +61 / +95
schematic / extracted                                        12.2 ps    +12 / +5 / +8
extracted, wiring capacitance off the switch drivers only    80.2 ps    -80 / -6 / +19
extracted, wiring capacitance on the switch drivers only     92.1 ps    -34 / +72 / +92
===========================================================  =========  =====================

The extracted pump alone does no harm, and the extracted PFD alone nearly fails. Both
groups of the PFD's wiring capacitance move the figure, and the two cells together are
worse than either.

Cause
-----

The waveforms at 0.825 V and zero skew show it. The flip-flop output ``u`` rises 479 ps
after ``ref`` in the extracted PFD against 234 ps on the schematic, and with the wiring
capacitance removed from the extracted netlist it is back at 255 ps, so the devices match
and the delay comes from the drawn wires. ``u`` carries 18.9 fF of wiring (6.2 fF of it to
``d``) on a ``dfrtp_1`` output, where the schematic estimate was 2 fF. Every stage after it
(``buf_1``, the inverters and the transmission gate) slows by two to three times.

The reset pulse T_D is about 250 ps wide, and the slower driver chains no longer carry it
whole. With both cells extracted, ``upb`` falls only to 0.73 V and ``dnb`` to 0.62 V during
the pulse, while ``up`` and ``dn`` swing fully. The pfet half is switched to ``out`` by
``upb`` and the nfet half by ``dn``, so the pfet half delivers much less charge than the
nfet half. The cycle's charge at zero skew goes from +5.1 fC to -19.2 fC, which takes about
100 ps of reference lead to cancel. With only the drivers' wiring capacitance in place,
the ``dn``, ``upb`` and ``dnb`` pulses at zero skew fail to cross half the supply at all
three held voltages.

The deeper cause shows once the pulses are made wide enough to swing fully. The pump
switches its pfet half to ``out`` with the complement ``upb`` and its nfet half with the
true ``dn``, so a complement pulse shorter than the true one starves the pfet half. Widths
of the second cycle's pulses at 0.825 V and zero skew, at half the supply (ps):

=========================================================  =====  =====  =====  =====
Netlist                                                    up     upb    dn     dnb
=========================================================  =====  =====  =====  =====
schematic                                                  270    260    198    175
extracted, layouts of 94dc499                              458    132    377    143
extracted, layouts of 246242b                              525    351    422    288
same, drivers twice as wide                                513    437    421    345
same, 20 fF more on ``rstb`` (longer T_D)                  753    579    659    522
=========================================================  =====  =====  =====  =====

On the schematic the complement path (``buf_1``, transmission gate, ``inv_2``) tracks the
true path (``buf_1``, ``inv_1``, ``inv_2``) within 25 ps. Under the drawn loads the
complement pulse is 130 to 175 ps shorter, and a longer T_D does not close the gap: with
20 fF on ``rstb`` the figure is still +65 ps at 0.825 V. The transmission gate is the
slow element: with both cells extracted (94dc499), ``u2`` rises 195 ps after ``ubuf``
through the gate, while ``u1`` falls 114 ps after it through ``inv_1``, against 42 and
45 ps on the schematic.

Fix
---

Not yet made. The complement path has to match the true path's delay at both edges under
the drawn loads, for example a stronger transmission gate and less wire on its output, and
the four switch lines need drivers that carry T_D to full swing. The row stays pending
until the PFD is changed and the bench passes on its extracted netlist.

Two further runs bound the task. The layouts of commit 246242b, with shorter driver tracks in the
pump and the PFD's long tracks on met4, read 111.7 ps at tt (-47.3 / +61.0 / +111.7 ps),
138.4 ps at slow and 97.0 ps at fast. On that extracted PFD, doubling the width of every
device that drives ``u``, ``d``, the driver buffers, the transmission gates and the switch
lines, with the wiring capacitance kept, reads 92.3 ps at tt (-92.3 / +17.4 / +78.5 ps).
That is within the limit by 7.7 ps without mismatch, but it spreads 171 ps over the control
window, three times the schematic's spread, and the complement pulses are still 76 ps
short, so wider drivers alone leave no room for the mismatch samples.

All figures are from ``signoff sim`` runs of the ``pfd_pump`` bench, at tt unless named,
on netlists extracted by signoff (capacitance only), and from copies of the bench that also record the PFD's inner
nets. The contribution table and the waveforms are from the layouts of commit 94dc499, the
later runs from those of 246242b. The bench's final form, with ``win`` on the logic
flip-flop's data pin, moved the figures by under 2 ps; only the three corner figures of
246242b were rerun with it. The wider drivers and the 20 fF on ``rstb`` are trials
on a copy of the extracted netlist, never a change to the design.
