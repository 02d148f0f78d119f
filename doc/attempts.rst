Rows worked on three times or more
==================================

Each row below was worked on three times or more. Those that still miss stay in signoff/pending
with the best figure below until the whole specification is built, and each attempt's detail is in
the failure notes named beside it. Every figure is from the schematic, in ``signoff sim`` runs of the
row's bench.

Static phase error (pfd_cp, 10 mismatch samples at tt, at most 100 ps)
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - Design
     - Result
   * - 1
     - Halves steered between out and vmid, 200 uA pump.
     - 125.6 ps at tt with no mismatch (126 ps at out = 1.20 V), 224 ps at slow. Charge sharing on
       the steering nodes (pump_source_switching.rst).
   * - 2
     - Dump node held at out by two unity-gain amplifiers, 100 uA pump, RC pedestal delay.
     - 49 / 38 / 62 ps at tt / slow / fast; 29.9 to 122.9 ps over the 10 samples, one over.
       The up current's spread (sigma 8.3 uA against 3.1 uA down) sets the worst sample.
   * - 3
     - Pedestal reset driven straight from the ramp detector.
     - 28 / 36 / 40 ps at tt / slow / fast; 26 to 187 ps over the 10 samples, two over. The two
       worst samples also showed a mis-paired pulse width in the bench, which is not explained yet
       (pfd_pedestal_delay.rst, pump_steering_crossing.rst).

   * - 4
     - The bench raises en after the start, as the sequencer does when it closes the loop
       (pump_dump_start.rst), and the pedestal ramp is read by a ratiometric comparator. The pump
       is unchanged.
     - 40.7 / 32.5 / 46.1 ps at tt / slow / fast; 28.8 to 59.2 ps in nine of the 10 samples and
       120.5 ps in sample 9, at 0.45 V. That sample's charge slope reads 2.8 fC per 50 ps where
       the halves give 5 fC, and another integral of the same waveforms gives 5.5 fC
       (pfd_cp_low_end.rst).

   * - 5
     - Design unchanged. The bench's charge is now a trapezoid sum over the quiet part of the
       cycle, with one more run at the estimated zero so that the zero is bracketed. ngspice's
       ``meas integ`` used Simpson's rules over runs of equal steps that crossed the pump's
       current edges and misplaced about 1 fC a cycle, which judged attempts 1 to 4
       (pfd_cp_low_end.rst).
     - 42.0 / 36.1 / 39.0 ps at tt / slow / fast without mismatch; 27.3 to 65.1 ps over the 10
       samples at tt. Met.

Met at attempt 5 (pfd_cp bench, tt with 10 samples). The zero skews quoted in
pump_steering_crossing.rst and pump_dump_start.rst were taken with the Simpson integral and may
be off by about 10 ps each; they were not rerun.

Band reach after calibration (vco, band_reach row, at least 0)
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - Design
     - Result
   * - 1
     - Varactor gates on the tank, nfet tail.
     - reach_margin_pct -0.76 at tt; reach up only 0.9 band step (vco_reach_margin.rst).
   * - 2
     - Varactors AC-coupled, gates biased from a supply divider.
     - +0.05 at tt, drift 1.02% (vco_varactor_bias.rst). Corners not run.
   * - 3
     - Gate bias from a scaled nfet Vgs, stiffer tail bias.
     - +0.14 / -0.61 / +0.08 at tt / slow / fast, -1.03 slow cold. The tail runs in triode at
       1.71 V, so the current and the drift follow the supply (vco_supply_drift.rst,
       vco_slow_cold_headroom.rst).

   * - 4
     - Coil 4 nH, tank capacitors halved, tail as a current source, lvt pairs (nfet 12 um,
       pfet 80 um), vgate ratio 1.61.
     - Fast band 0 reaches 2.01% up and 1.02% down, under zero at fast. Bands 0 to 3 only.
   * - 5
     - Attempt 4 with a vgate ratio of 1.47.
     - Fast band 0 1.39% down, fast band 7 drift 0.88%, about -0.2% at fast.
   * - 6
     - Attempt 5 with the tail, its diode and the vgate feed at L = 1 um and twice the width.
     - +0.23 / -0.29 / +0.07 at tt / slow / fast. At slow the reach up is 1.25% (band 0) and
       the drift 0.84% (band 15, where every bank capacitor is out and the pairs' capacitance
       sets the drift). Each corner wants its own vgate, about 1.05 V at fast and 1.22 V at slow
       (vco_reach_margin.rst).

Best figure: -0.23% at slow, the design of attempt 6 in the vco bench that starts its runs from
the settled varactor bias and loads the first divider cell with the second (+0.29 / -0.23 /
+0.12% at tt / slow / fast, vco bench, schematic). The earlier bench read -0.29% at slow for the
same design, because its runs began before the varactor gate bias had settled
(vco_start_state.rst). The analysis of attempt 6 stands: one vgate for every corner leaves the
slow corner short by a quarter of a percent, so a corner-following gate bias is the next design.

Pedestal width (pfd_cp, 1.0 to 1.6 ns at every corner)
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - Design
     - Result
   * - 1
     - Ramp charged by the bias current.
     - 1.29 / 1.55 / 1.05 ns at tt / slow / fast, and it follows the bias current, which moves from
       0.68 to 1.46 of nominal at the crossings.
   * - 2
     - RC delay of res_high_po and a MOS gate capacitor.
     - 1.33 / 1.70 / 1.05 ns; slow over the limit (pfd_pedestal_delay.rst).
   * - 3
     - Ramp detector drives the pedestal reset directly.
     - 1.23 / 1.57 / 0.956 ns; fast under the limit. The spread of slow over fast is 1.64, more
       than the window's 1.6, so no resistor fits both ends until the gate delay spread shrinks.
   * - 4
     - The ramp is read against half its own supply by an lvt comparator, so only R C spreads.
     - 1.26 to 1.27 / 1.55 to 1.57 / 1.03 to 1.06 ns at tt / slow / fast, and 1.42 to 1.47 ns
       (slow, -40 C, 1.71 V) and 1.15 to 1.18 ns (fast, 125 C, 1.71 V) at the crossings. Met.

Met at attempt 4 (pfd_cp bench, every corner).

Best figure: 0.956 ns at fast (attempt 3).

Fractional spur (model bench, at most -42 dBc)
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - Design
     - Result
   * - 1
     - Flip-flops with Q_N (dfrbp_1), every switch driver from Q_N through an inv_1, so Q drives
       only the reset, idle and pedestal reset logic.
     - -44.56 dBc at tt; at slow the widest pedestal 1607.7 ps (limit 1600) and T_D 419.8 ps.
   * - 2
     - Attempt 1 with a narrow hand-drawn first driver stage on every path.
     - Widths met at slow, but the charge step at zero lead is back to 0.78 fC and the spur reads
       -40.4 dBc at tt, because the pulse end then moves with the pulse's own width.
   * - 3
     - Attempt 1 with only the pedestal first stages narrowed (0.6 um pfet).
     - -44.9 / -46.3 dBc at tt / slow; T_D 420 ps at slow.
   * - 4
     - nor2_2 first stages, tied or delayed, and larger drivers.
     - Charge steps 0.74 to 1.41 fC at tt, all worse than attempt 1.
   * - 5
     - The pump error deck at a 5 ps largest step, on the design before attempt 1.
     - -44.2 / -43.9 / -44.0 dBc at tt / slow / fast. About 0.2 fC of the charge scatter in each
       cycle was the deck's 20 ps step, which the spur record read as error term.

   * - 6
     - Q and Q_N each drive one inverter only, the reset logic on the buffered Q, the drivers on a
       regenerated Q_N, a reset gate pair with swapped stack inputs, and a drive-2 first stage of
       its own for each transmission-gate complement.
     - Charge step at zero lead 0.071 / 0.157 / 0.048 fC in pedestal mode and 0.196 / 0.248 /
       0.153 fC in conventional mode at tt / slow / fast, against 1.27 and 1.64 fC at tt before
       (pump_error deck, schematic PFD, doc/failures/pfd_edge_order.rst). The model bench reads
       -50.92 / -49.19 / -51.45 dBc in pedestal mode and -51.0 / -49.7 / -51.7 dBc in
       conventional mode at tt / slow / fast over its five-word sweep, against -42.58 and
       -40.85 dBc at tt before.

Over the whole sweep of 25 words in both modes, which takes the words 1 to 1024 LSB from
integer words 25 and 26, attempt 6 reads -41.57 / -38.21 / -41.23 dBc at tt / slow / fast, worst
at 26 + 64/65536 in pedestal mode (97.7 kHz), against -30.17 / -31.02 / -29.09 dBc with the
design before it (model bench design runs lead_model_* and h_spur_after_*). What is left is a
gain about 5 % higher within 60 ps of zero lead, worth 9 dB at slow: the U and D ends still
follow each flip-flop's own reset to Q_N and move by 2.0 ps with the edge order at slow, the
pedestal starts by about 1 ps, and the pump's steering pairs pass the dump node's movement to the
output where a drive and its complement overlap (doc/failures/spur_near_integer_gain.rst). The
next design ends U and D in their first driver stage from one net, as ped_end ends the pedestal,
and matches each steering pair's crossings.

Attempt 1 went in with drive-1 flip-flops and reset gate and the ramp resistor at 9.8 um. The
design now carries attempt 6, and the bench carries attempt 5. Runs of the model bench (schematic,
folders spur/model_* of the design work) and the details of attempts 1 to 5 are in
doc/failures/pump_fractional_spur.rst.

Pedestal width and reset delay of the drawn PFD (pfd_cp on the extracted PFD)
--------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - Design
     - Result
   * - 1
     - First floor plan, every long track between the analog part and the rows on metal3, then
       every other one on metal4.
     - Widest pedestal 1696 / 2128 / 1388 ps and T_D 482 / 737 / 334 ps at tt / slow / fast,
       against 1275 / 1574 / 1062 ps and 239 ps at tt from the schematic.
   * - 2
     - Ramp resistor shortened to 4.6 to 7.2 um on the extracted netlist.
     - 1373 to 1514 ps at tt, but slow stays at 1855 to 1940 ps, and at 6.0 um the ramp expires
       32 ps (tt) and -74 ps (slow) after the U and D reset, so the pedestal no longer ends a fixed
       time after the earlier edge. Not taken.
   * - 3
     - Drivers from Q_N, each driver chain's output inverters beside its front end, drive-2
       flip-flops and reset gate.
     - 1715 / 2177 / 1390 ps, T_D 438 / 668 / 307 ps; static phase error met (59.7 / 60.0 /
       61.0 ps without mismatch), one of 10 samples at 123 ps.

Contribution runs on attempt 3 (one net group's wiring taken off at a time) name the pedestal
reset nets: expired 106 ps, pedrstb 87 ps, the comparator outputs 73 ps, the ramp 73 ps and the
pedestal flip-flop outputs 70 ps at tt. With no wiring at all the pedestal is 1316 to 1324 ps at tt
and 1636 to 1652 ps at slow, with about 700 ps between the U and D reset and the ramp's end. The
next design places the comparator, ramp and pedestal reset devices beside the pedestal flip-flops
and then shortens the ramp resistor for the slow corner (doc/failures/pfd_drawn_drivers_reset.rst).
Runs are the pfd_cp and pfd_pump benches on the extracted PFD, folders pfd2/cp_s4_* and pp_s4_*
of the design work.

Before the compact floor plan, the schematic was changed so that the gate delays in the pedestal
path no longer widen T_ped's spread (doc/failures/pfd_pedestal_end.rst). The pedestal now ends in
the first stage of its drivers, straight from the comparator, instead of through the flip-flops'
reset to Q_N. On the schematic T_ped spreads 1.40 from fast to slow, as its ramp does, and
``pfd_cp`` reads 1054.8 to 1505.7 ps over the corners with the resistor at 11.2 um. With 3 fF on
every internal net and 5 fF on each flip-flop's Q and Q_N, T_ped reads 1198 / 1408 / 1677 ps at
fast / tt / slow at 10.95 um, still a spread of 1.40, so the drawn cell can be centred by the
resistor's length alone (about 9.3 um for that allowance). T_D with the allowance reads 648 ps at
slow, over the 500 ps allowed, which the floor plan has to bring down.
