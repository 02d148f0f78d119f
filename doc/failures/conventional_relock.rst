Conventional mode never locked again after a restart
====================================================

What failed
-----------

The logic drove the PFD's ped_en input straight from the register. In conventional mode (ped_en
low) a restart never reached lock. We ran the model bench's new scenarios against that wiring
(the PFD's input taken from ped_en alone), built in a private copy and run at the typed typical
parameters (tests/cases/model_tt.params, model, not transistors):

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Scenario
     - Result with the old wiring
   * - conventional_write
     - ped_en low while locked, then frac_word 52429: no lock within 60 us of the restart
   * - conventional_reference_loss
     - ped_en low while locked, then the reference off for 5 us: no lock within 60 us of its
       return
   * - conventional_relock
     - ped_en low while locked, then a 5 ns reference step: lock falls and does not return, the
       restart does not lock either, and cal_fail rises
   * - conventional
     - ped_en low from reset: no lock within 60 us, then cal_fail

That run printed invariant_failures = 3 and scenario_failures = 4. The bench used to enter
conventional mode only from lock and never left lock there, so it never saw a restart or a hold.

Cause
-----

With ped_en low the PFD's pedestal flip-flops reset with U and D. The ramp then reaches T_ped
only for a pulse longer than T_ped, so expired rises only then, and win, which expired clocks
with "U and D both low", can only fall. Once a restart cleared the lock count, win stayed low,
the lock detector never counted to 128, and the sequencer restarted once and then raised
cal_fail.

Fix
---

The logic now drives the PFD from its own output pfd_ped_en, a reference-domain flip-flop that
takes ped_en or not lock, so the search, acquisition and hold after a lost lock always run with
the pedestal. Conventional mode takes effect one reference cycle after lock rises and ends one
cycle after it falls. One flip-flop keeps the PFD's input free of glitches when lock and the
register change on the same edge. The ped_en output still gives the register as written.
The PFD netlist and its ports are unchanged.

With the fix every scenario passes in the logic bench, and the lock time (21.817 us) and
pedestal margin (335.5 ps) at the typed parameters are what they were before. The first lock
from reset comes 22.02 us into the run in both the cold_start and the conventional scenario
(scenario traces of the same build). tests/test_coil_logic.sv checks pfd_ped_en against ped_en
or not lock on every reference edge, and a restart in conventional mode.
