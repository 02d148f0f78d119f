PFD layout: compact floor plans against the mismatch run
========================================================

The drawn PFD loses most of its pedestal and reset timing to wiring (344.6 fF in all), so we
tried floor plans that put the pedestal reset devices and the pedestal flip-flops next to
each other. The three compact ones shortened T_ped and T_D on the extraction, and each of
them missed the static phase error row of the drawn block in its ten-sample run. The block
keeps its committed placement, with rstb moved onto m4 (a wiring change only) and the ramp
resistor's ends tied to its length.

Placements tried
----------------

All of them keep the device sizes of the committed schematic and are clean in DRC and LVS.

========  ==================================================================================
Name      Change from the committed placement
========  ==================================================================================
rows      Pedestal flip-flops and the idle_ped gate in a third row above the U and D row,
          beside the pedestal pull-ups, with pedrstb on m4 over that row; U and D mirrored
          about the reset gate; pull-downs and the comparator's output nfet as in L
L         The six pedestal pull-downs in the channel right under their pull-ups, each gate
          taken from its pull-up's stub and pedrstb on a short line; the comparator's output
          nfet under its pfet on the expired stub; rstb on m4
L3        L, plus three spare sites beside each flip-flop's Q for the planned inverter, the
          idle_ped gate between the pedestal flip-flops with D_ped mirrored, and ref run out
          to the length of div
W         rstb on m4 over row 2's vdd rail, away from the ref line on m3 (committed)
========  ==================================================================================

Wiring from the extracted netlists, in fF (coupling counted on both nets, total as the pex
figure ``pfd.wiring_fF``):

=========  =====  =======  =======  ===========  ==========  ============  ========  =====  ====
Placement  Total  expired  pedrstb  cmpo, cmpd   ramp, nsrc  U_ped, D_ped  idle_ped  u, d   rstb
=========  =====  =======  =======  ===========  ==========  ============  ========  =====  ====
before     344.6  12.9     18.1     14.2         11.7        24.0          9.6       31.1   7.9
rows       331.6  9.2      12.6     12.8         11.6        19.3          10.3      22.8   7.4
L          332.4  10.0     15.7     12.8         11.6        24.0          9.7       27.6   7.0
L3         334.1  9.8      14.6     12.8         11.6        11.3          12.2      26.3   7.3
W          344.0  12.9     18.1     14.2         11.7        24.0          9.6       31.1   7.0
=========  =====  =======  =======  ===========  ==========  ============  ========  =====  ====

The U_ped, D_ped column holds uped, dped and their Q_N nets. The timing comes from a reduced
deck with the extracted PFD and pump, the bias cell and the ``pfd_cp`` bench's reference and
divider drivers, at zero skew (T_D and T_ped are the wider of the two pulses, the margin is
the time from ``idle`` rising to ``expired`` rising):

=========  ==================  =====================  =================
Placement  T_D (ps)            T_ped (ps)             margin (ps)
=========  ==================  =====================  =================
before     578 / 840 / 424     1730 / 2186 / 1412     369 / 297 / 368
rows       543 at tt           1645 at tt             391 at tt
L          547 at tt           1694 at tt             421 at tt
L3         566 / 822 / 416     1650 / 2085 / 1345     365 / 299 / 359
W          567 / 824 / 416     1731 / 2186 / 1412     382 / 316 / 378
=========  ==================  =====================  =================

Figures are tt / slow / fast. The schematic reads T_D 246 / 379 / 182 ps and T_ped 1273 /
1568 / 1054 ps in the same deck.

Static phase error
------------------

``signoff sim signoff/pfd_pump.toml pfd_pump`` on each placement:

=========  =============================  ================  ===================
Placement  No mismatch, tt / slow / fast  10 samples at tt  Samples over 100 ps
=========  =============================  ================  ===================
before     58.1 / 65.8 / 58.4             57.4 to 96.7      0
rows       61.4 / 69.9 / 60.6             68.2 to 118.0     3
L          57.7 / 64.8 / 58.2             56.1 to 107.4     1
L3         not run                        61.9 to 150.2     2
W          57.5 / 65.4 / 58.0             56.8 to 97.1      0
=========  =============================  ================  ===================

The ten samples of the before row are those of the CI run of 80692f4 as the README gives
them. Every other figure comes from runs of the bench on the extracted block, one placement
at a time.

In the rows placement the pedestal flip-flops' Q_N lines ran about 47 um down to their
driver chains (7.4 fF each against 2.5 fF), which delayed the pedestal pulses against U and
D and moved the zero-charge skew 3.2 to 4.0 ps later at every held voltage. With that wiring
left out of the netlist the bench read 57.4 ps at tt. Matching the U and D Q_N lines to the same length gave
56.6 ps but lengthened T_D by 24 ps, because the flip-flop's Q_N output is weak.

The mismatch run is the real limit. Magic numbers the extracted devices in an order that
changes whenever any device moves, and the draws follow that order, so each placement gives
the PFD's devices new draws (W, which moves no device, keeps the committed order and reads
within 1 ps of it sample by sample). Over the ten samples the zero-charge skew at 0.825 V
has a standard deviation of 23.5, 26.1, 37.2 and 36.6 ps (before, L, L3, rows) about a mean
of 6 to 31 ps, while the spread between 0.45 and 1.2 V stays near 100 ps. A sample whose
offset passes about 50 ps therefore misses 100 ps. Taken as normal, these figures put that
at about one sample in seven, so ten samples pass together only about one time in five, and
the committed placement holds the row by its draw rather than by margin.
L3's sample 6 also shows a charge curve far from its straight line (zero at -150 ps at 0.45 V
where the line through 0 and 50 ps gives -78 ps), which looks like the pedestal race of the
second review.

A second wiring change was tried on top of W: pedrstb on m4 above row 2 and the clock
tracks, away from the uped and dped tracks that it had 3 fF to. It kept the device order
and shortened T_ped by 8 / 10 / 9 ps at tt / slow / fast, but its ten samples read 56.2 to
98.1 ps (97.1 ps with W), so it is left out while the row has so little margin.

The compact placements are kept out until the PFD's timing mismatch is reduced in the
schematic. The planned inverters after Q will renumber every device as well, so the
ten-sample row has to be judged again on that schematic whatever the floor plan.
