PFD layout: the drawn edge-order-independent PFD
================================================

layout/pfd.tcl draws the PFD of pfd_edge_order.rst and pfd_pedestal_end.rst. Each
flip-flop has its four buffer inverters in the row right after its Q_N pin (Q_N reaches the
first on li, Q crosses to the third on m1), the two reset gates sit between the U and D
flip-flops, and the idle_ped gate between the pedestal flip-flops. Row 1 holds the enable
inverters, the idle and endhold gates, the ped_end nor gate, the lock window flip-flop and
the four driver chains. The nor gates of the pedestal chains and of ped_end are drawn from
the kit's device generators with each device turned so that its width runs along the row.
Each driver chain sits at the same offset from its flip-flop as its partner, so the Q_N
lines of U and D (4.26 and 4.07 fF) and of U_ped and D_ped (5.15 and 4.96 fF) have one
shape. The block is clean in DRC and LVS (``signoff run signoff/pfd_pump.toml --only
drc,lvs,pex``), 124.0 x 45.9 um (5685.7 um2) with 502.9 fF of wiring.

What failed
-----------

Simulated from its extraction, the first drawing was far slower than its schematic. The
``pfd_cp`` bench with the PFD's layout key in a working copy of
signoff/coil_pedestal.toml (``--samples 0``, pump of d2ec904) read:

======  =================  ===============  =================
Corner  T_D (ps)           T_ped (ps)       static phase (ps)
======  =================  ===============  =================
fast    582.4 (290)        1361.8 to 1381   40.4 (31.0)
tt      741.7 (357.6)      1632.8 to 1647   63.8 (42.8)
slow    1017.2 (497)       2042.6 to 2113   72.7 (57.7)
======  =================  ===============  =================

Schematic figures are in parentheses. T_ped at slow is past 1.6 ns and T_D is twice the
schematic's at every corner.

Cause
-----

The wiring, not the kit cells. In the first deck of ``pfd_cp`` at tt (zero skew, 0.825 V)
with parts of the extracted capacitance left out, T_D reads 741 ps with all of it, 419 ps
with only the capacitance inside the kit cells and 384 ps with none (schematic 353 ps), and
T_ped 1646, 1264 and 1274 ps (schematic 1254 ps). Leaving out one group at a time:

==============================================  ===============  =================
Capacitance left out                            T_D (ps)         T_ped (ps)
==============================================  ===============  =================
none                                            741              1646
u and d (20 fF each)                            547              1615
reset loop (u, d, rstb, Q, Q_N, ref, div)       417              1584
pedestal path (idle_ped, cmpo, ped_end, ...)    680              1278
ped_end only (20.6 fF)                          731              1513
cmpo only (14.6 fF)                             739              1596
idle_ped only (15.3 fF)                         731              1601
==============================================  ===============  =================

Every long net crosses the 11 um channel between the analog part (west) and the rows, and
reaches the comparator and the pedestal reset devices, whose n and p halves lie 24 um apart
on either side of the channel. The stubs to the tracks make up about half of each net
(u has 43 um of track and 64 um of stubs).

With the layout key, the extracted block also broke the fractional spur. The model bench at
slow (sized variant below, before any shields) read -14.2 dBc in pedestal mode and -11.8 dBc
in conventional mode, against -42 dBc. Its charge against lead has steps of 1 to 3 fC within
100 ps of zero lead, because nets of the U and D sides were coupled: ref to div 8.4 fF (side
by side over 75 um), u to d 4.8 fF, dn to upb 2.3 fF and dnb to upp 1.2 fF (the output
lines). Whether one of a coupled pair moves while the other switches depends on which edge
came last, which is what the schematic's buffering removed.

Fixes in the drawing
--------------------

* ped_end runs on m4 over row 1, straight above the gate columns it drives (20.6 to
  11.5 fF, 59 ps off T_ped at tt).
* A vdd line separates ref and div, tied to the threshold divider's vdd end (8.4 to
  0.06 fF).
* ref and div start at their first flip-flop, where their ports now are, instead of at the
  west edge. From the edge div carried 18.2 fF against 15.5 fF on ref, behind a weaker
  driver in the benches, and the D flip-flop switched 34 ps after the U flip-flop at zero
  skew. Both now carry about 9 fF.
* vss lines separate the output pairs of the four chains (dn to upb 2.3 fF to below
  0.06 fF), and every output line starts under the U chain's bank, with a vss line above
  up and below dnpb, so that all eight carry 12.0 to 12.6 fF (2.2 to 11.7 fF before).
* u and d run 2.6 um apart with static tracks beside u. Their coupling only fell from 4.8
  to 4.3 fF in the sized variant below (4.7 fF in the committed drawing), so most of it
  sits in the reset gates, the idle gate and the pedestal reset stubs.
* The ramp resistor's terminals stay where 11.2 um puts them, and a shorter resistor reaches
  them on m1, so that the planted ramp fault moves no other wire.

Static phase error of the drawn block
-------------------------------------

``signoff sim signoff/pfd_pump.toml pfd_pump --corner tt --samples 10``, pump of c6faed7.
No device moved between the two runs, so each sample has the same mismatch draw in both:

=================================  ========================  ===================
Drawing                            10 samples at tt (ps)     worst sample
=================================  ========================  ===================
ref and div from the west edge     33.1 to 100.8             sample 1, 100.8
ref and div from their flip-flops  22.5 to 86.3              sample 8, 86.3
output lines of one length         24.7 to 90.2              sample 8, 90.2
=================================  ========================  ===================

Moving ref and div lowered every sample by 7 to 16 ps. The output lines of one length
moved them by -1.7 to +5.9 ps, and are kept because the pump's switch pairs must see the
same load. The row (at most 100 ps) holds by 9.8 ps on this draw, against a standard
deviation of about 21 ps over the samples, so a new placement could still miss it.

With the layout key in a working copy, the committed drawing (ramp resistor 11.2 um, as the
schematic) reads in ``pfd_cp`` (``--samples 0``, pump of c6faed7):

======  ========  =================  =================
Corner  T_D (ps)  T_ped (ps)         static phase (ps)
======  ========  =================  =================
fast    587.9     1326.5 to 1333.9   40.8
tt      750.9     1584.7 to 1614.5   57.8
slow    1030.2    2028.5 to 2104.0   66.0
======  ========  =================  =================

With the output lines of one length it reads 742.6 ps, 1565.2 to 1594.9 ps and 61.8 ps at
tt, but that run's oscillator transient (the oscillator gain for the reference spur) then
stopped at 20 ns with a time step too small at vband, so the bench gave no row figures.

``pfd_pump`` without samples reads 80.8 ps at slow and 39.7 ps at fast (75.3 and 39.1 ps
before the output lines were made one length), and ``pfd_en`` at tt
holds win below 56 uV and every switch below 1 uV. The model bench at tt with the same key
reads a fractional spur of -42.50 dBc in pedestal mode and -32.94 dBc in conventional mode
(word 25 + 64/65536), a pedestal margin of 278.0 ps, a jitter estimate of 1.403 ps and a
lock time of 20.0 us (run ``h_pfdlay_model_tt``).

Sized variant
-------------

To see whether the block can be centred, a variant was drawn and run with the layout key in
a working copy and not committed: u and d driven by inv_2 (xbqu2, xbqd2), the reset gates
a21oi_2, the idle gate nor2_2 (which otherwise held the pedestal end at slow, because
ped_end waits for idle), and the ramp resistor at 7.6 um. ``pfd_cp`` (``--samples 0``, pump
of c6faed7) read:

======  ========  =================  =================
Corner  T_D (ps)  T_ped (ps)         static phase (ps)
======  ========  =================  =================
fast    472.9     1027.1 to 1044.1   37.0
tt      613.0     1221.9 to 1238.8   59.3
slow    855.4     1490.2 to 1544.0   87.2
======  ========  =================  =================

So T_ped fits the window, but T_D is 355 ps over its 500 ps at slow and T_D + T_ped reaches
2.40 ns there. The model bench at slow with the resistor at 7.65 um, the vdd line between
ref and div, the vss lines between the output pairs and u and d apart (but ref and div
still from the west edge and the output lines of different lengths) read a pedestal margin
of 143.9 ps, a jitter estimate of 1.478 ps and a lock time of 22.5 us, but a fractional spur
of -42.02 dBc in pedestal mode and -23.15 dBc in conventional mode (run
``h_pfdlay_model3_slow``). The conventional-mode charge still jumps by 1 to 2 fC between
neighbouring leads all over the sweep. With the layout key the model bench would miss the
fractional spur row, and the committed drawing would also miss the pedestal width at tt and
slow, so the key stays out and the committed schematic is the merged one, which the drawing
matches.

What is open
------------

A contribution run on the committed drawing at tt (the model bench's conventional-mode
pump error deck, run by hand with the extracted netlist, once as extracted and once without
the 4.7 fF between u and d) points at more than the coupling. Against a straight line over
-700 to 700 ps of lead, the conventional-mode charge sits 0.2 to 0.4 fC low from -190 to
-20 ps of lead and 0.2 to 0.35 fC high from 37 to 157 ps. Without the u to d coupling the low
part shrinks to at most 0.23 fC, but residuals of 0.15 to 0.47 fC remain from 37 to 307 ps,
where the two edges are far apart. In pedestal mode the same fit leaves at most 0.16 fC within
700 ps.

The drawn block needs a floor plan in which the comparator, the ramp and the pedestal reset
devices sit beside the pedestal flip-flops, and the pedestal reset's u and d devices beside
the U and D buffers, so that no timing net crosses the channel. The coupling left between u
and d, and the conventional-mode steps, have to be found on the extracted netlist first
(one pair of nets at a time), because the spur row is the one the extraction misses worst.
