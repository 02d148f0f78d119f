Fractional spur: a gain bump of the error term near zero lead
=============================================================

The model takes the pump's error term from the pump_error deck: the net charge of the PFD and
the extracted pump in one 10 ns cycle at each of 19 leads from -1000 to +1000 ps, interpolated.
Words next to an integer cross zero lead slowly, so any bend of that table near zero turns into
a tone inside the loop bandwidth.

What failed
-----------

With the schematic PFD of commit 6778489 and the extracted pump of c6faed7, the model bench's
spur sweep missed -42 dBc at the words next to an integer: -41.57 dBc at tt and -38.21 dBc at
slow, both at 97.7 kHz in pedestal mode at word 26 + 64/65536, and -39 to -40 dBc in
conventional mode at slow. At slow the table's local slope is 83 to 84.4 fC/ns between -100 and
+30 ps of lead and 80 to 81 fC/ns at 100 to 200 ps on both sides, in both modes. Against a
straight line fitted over the whole table, the residual runs from -0.14 fC at -100 ps to
+0.17 fC at +60 ps.

Attribution in the model
------------------------

The model alone (``build/model/loop_model +run=spur``, the project's spur measure, 65,536
cycles) was run on copies of the slow parameter file of the model bench with the pedestal table
replaced. It reproduces the bench's figures exactly.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Pedestal table (slow)
     - 26 + 64
     - 25 + 65472
   * - As measured
     - -38.21 dBc
     - -38.40 dBc
   * - Straight line over the whole table
     - -47.33 dBc
     - -47.27 dBc
   * - Straight line, measured points within 200 ps of zero
     - -38.58 dBc
     - -38.77 dBc

The points near zero cost about 9 dB. At tt the same three tables read -41.57, -48.35 and
-40.09 dBc at 26 + 64, and at fast -41.23, -47.35 and -40.98 dBc.

Runs that ruled out the deck, the bias and the supply
-----------------------------------------------------

Copies of the slow pedestal deck were run by hand with the header and cells of the model bench's
slow run. Each copy's table went back into the model at word 26 + 64 (pedestal mode), as measured
or, where its leads differ, as the committed table's straight line plus the copy's own residual
from its line.

.. list-table::
   :header-rows: 1
   :widths: 55 25 20

   * - Copy of the deck
     - Table against the committed deck
     - 26 + 64
   * - Pacer at 2 ps (75 GHz sine)
     - within 0.012 fC
     - -38.17 dBc
   * - 20 ns cycles
     - every local slope 0.8 to 1.1 fC/ns higher, same bump
     - -37.82 dBc
   * - nb and pb MIMs restored
     - within 0.042 fC
     - -38.05 dBc
   * - PFD on a bias cell of its own
     - within 0.001 fC
     - -38.21 dBc

The deck's supply is an ideal source, so it has no part in it.

Cause
-----

Two things together make the bump. The PFD's output widths still depend on the edge order by 1 to
2 ps, and the pump's steering pairs pass part of the dump node's own movement to the output.

The U and D pulses of the PFD are not exactly the lead apart. Timed at half supply at slow, the
U end less the D end is -11.40 ps when div comes first and -9.36 ps when ref comes first. That is
a 2.0 ps step, half of it between -60 and +30 ps of lead. The starts of U and D hold within 1 ps
at every lead, so the step is in the ends, which follow each flip-flop's own reset to Q_N. At tt
the step is 0.7 ps (-7.35 to -6.65 ps). The pedestal ends are timed by ``ped_end`` and stay
4.04 ps apart at every lead, while the pedestal starts move by about 1 ps with the edge order
(``upp`` rises 617.5 ps after ref when ref comes first, 618.7 to 619.1 ps when it comes 30 to
100 ps last). In conventional mode the pedestal flip-flops reset through their own path, and
their ends show the same 1.6 ps step as U and D.
T_D rises from 458 to 467 ps at 150 ps of lead and more to 472 to 477 ps within 30 ps, and T_ped
falls from 1535 ps (div first) and 1524 ps (ref first) to 1498 to 1504 ps at zero lead. Both
changes are common to the up and down halves and cost only the halves' mismatch: ideal pulses
with T_D or T_ped moved by 35 ps changed the charge by 0.4 to 0.85 uA times the move at every
lead.

The pump was driven by ideal sources in copies of the deck with the PFD removed:

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Drive of the pump (slow, pedestal table)
     - 26 + 64
   * - Ideal pulses, widths exactly the lead apart, T_D and T_ped fixed
     - -47.14 dBc
   * - Same, with each lead's measured T_D and T_ped
     - -47.84 dBc
   * - Same as the first, with each lead's measured width errors (U and D, pedestal)
     - -42.65 dBc
   * - Only the U and D width errors
     - -46.93 dBc
   * - Only the pedestal width errors
     - -44.35 dBc
   * - Every measured crossing of the eight drives replayed with 100 ps ramps
     - -39.42 dBc
   * - Replayed, complements made exactly complementary
     - -43.01 dBc
   * - Replayed, dump node held at 0.825 V
     - -41.81 dBc

The pump turns ideal timing into charge without a bump. The replay shows the rest of it in the
true and complement skew of the steering pairs and in the dump node. Where a drive and its
complement overlap (``dnp`` rises 32.5 ps before ``dnpb`` falls, ``upp`` 16 ps before ``uppb``),
out and dump are joined through the steering node. The dump node sits about 5 mV above out at
slow, moves about 35 mV for each ns of lead while only one side is on out, and does not settle
within the 10 ns cycle. The same dump movement lowers the table's gain from the dc halves'
83.5 fC/ns to 81.5 fC/ns, and with dump held ideally the gain is 83.65 fC/ns.

With the committed PFD, a larger dump capacitor takes out most of the pump's share. A copy of the
extracted pump with three more 2 pF kit MIMs on dump (no wiring drawn for them) gave tables whose
worst word of the 25 read -43.46 dBc in pedestal mode and -45.40 dBc in conventional mode at
slow, and -47.66 dBc in pedestal mode at tt. Its conventional table at tt and both tables at fast
were not run. Doubling the dump follower's tail currents read -37.88 dBc, so the follower's speed
does not help. The larger capacitor keeps more memory from cycle to cycle, though. With it the
residual at -1000 ps moved from 0.01 to -0.55 fC, which a table of single cycles does not
describe.

Next step
---------

No netlist or layout was changed. The fix belongs in the PFD first:

* End U and D in their first driver stage from one net, as ``ped_end`` already ends the
  pedestal pulses, so their ends no longer follow each flip-flop's own reset to Q_N.
* Match the true and complement crossings of each steering pair, the ``dnp`` and ``dnpb`` pair
  first.
* Trace the 1 ps move of the pedestal starts stage by stage, as was done for the ends in the
  edge-order note (that timing was not run here).

If a PFD with equal ends still leaves the words next to an integer short of -42 dBc, the dump
capacitor can be raised to about 8 pF (about 3000 um2 more MIM). That change must then be checked
in the loop bench's transistor cycles as well, because of the memory.

The split at tt is not settled. There the ideal drive (T_D 340 ps, T_ped 1400 ps) gave a table
bent down at both ends (-0.37 and -0.54 fC from its line at -1000 and +1000 ps), worth
-43.10 dBc at 26 + 64 by itself, which the measured tt table does not show. With the measured
width errors added it read -45.44 dBc.

Runs
----

Every figure above comes from the schematic PFD and the extracted pump, through the model fed
with the deck's table. The deck copies and their tables are in build/h_cause_* and the model
runs in build/h_cause_model. Each slow deck copy took 77 to 98 s of CPU (172 s at the 2 ps
pacer), an ideal-drive copy 20 to 27 s, and a model record 0.6 to 1.2 s (7.4 s at 1 LSB).
